.subckt fc_ladder VDD VSS EN VREF
* Six equal res_high_po units, four above the tap and two below, so the tap
* sits at VDD/3 by unit count alone. About 633 kohm in all, 2.8 uA at 1.8 V.

* UPPER 2R
XRu1 VDD ru1 VSS sky130_fd_pr__res_high_po w=0.35 l=105
XRu2 ru1 ru2 VSS sky130_fd_pr__res_high_po w=0.35 l=105
XRu3 ru2 ru3 VSS sky130_fd_pr__res_high_po w=0.35 l=105
XRu4 ru3 VREF VSS sky130_fd_pr__res_high_po w=0.35 l=105

* LOWER R
XRl1 VREF rl1 VSS sky130_fd_pr__res_high_po w=0.35 l=105
XRl2 rl1 foot VSS sky130_fd_pr__res_high_po w=0.35 l=105

* ENABLE SWITCH
* About 250 ohm against 211 kohm below the tap, which moves VREF by under 0.1%
XMen foot EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DECOUPLING
* One unit to VDD and two to VSS, the same 1:2 split as the resistors, so a
* supply step reaches VREF divided by three at every frequency. Bottom plates
* go to the rails to keep their substrate capacitance off VREF. 3 pF with
* 141 kohm gives a 0.42 us time constant.
XCdd VREF VDD sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1 m=1
XCss1 VREF VSS sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1 m=1
XCss2 VREF VSS sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1 m=1
.ends fc_ladder
