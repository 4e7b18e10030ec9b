.subckt fc_caps CA CB VSS
* Each bank is eight 15.66 um square units of 0.4999 pF (2.0 fF/um2 on the
* card's 15.81 um effective side), 4.00 pF in all. Units of A and B alternate
* as they are placed in the array, and each is its own instance so that each
* draws its own mismatch.

* INTERLEAVED UNITS
XCa0 CA VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCb0 CB VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCa1 CA VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCb1 CB VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCb2 CB VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCa2 CA VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCb3 CB VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCa3 CA VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCa4 CA VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCb4 CB VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCa5 CA VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCb5 CB VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCb6 CB VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCa6 CA VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCb7 CB VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCa7 CA VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
.ends fc_caps
