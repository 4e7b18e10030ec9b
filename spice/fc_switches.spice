.subckt fc_switches VDD VSS IOUT CA CB PHA PHA_B PHB PHB_B
* The steering switches are NMOS gated to VDD. A PMOS steering switch would
* sit a VSG above the ramp and take the trim mirror out of saturation at
* 1.62 V. Both sides are the same devices, so CA and CB carry equal
* junction capacitance.

* STEERING
* Shortest length for the least junction on CA and CB. The drop is 35 mV at
* the top of the ramp at ss, -40 C and 1.62 V.
XMsa IOUT PHA CA VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsb IOUT PHB CB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DISCHARGE
* w=2 empties 4.6 pF from 0.6 V to 1 mV in 13 ns at ss, -40 C and 1.62 V,
* against 100 ns allowed, which leaves room for wiring resistance.
XMda CA PHA_B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdb CB PHB_B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends fc_switches
