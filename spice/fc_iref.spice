.subckt fc_iref VDD VSS EN VG FB PG
* The OTA holds FB at VREF, so I_R = VREF/R flows through the native pass
* device into the PG diode. EN low pulls PG to VDD and VG to VSS, which turns
* off every mirror on PG and the OTA tail.

* PG DIODE
* 104 mirror units, one instance so ngspice keeps the kit's multiplier
XMdiode PG PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 mult=104 m=104 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PASS DEVICE
* Native, so VG sits within 0.2 V of FB at every corner and the OTA output
* keeps its headroom at ff, 125 C and 1.62 V. Wide for weak inversion.
XMpass pass_drain VG FB VSS sky130_fd_pr__nfet_03v3_nvt w=20 l=0.9 ad=5.8 as=5.8 pd=40.58 ps=40.58

* TIMING RESISTOR
* Series res_xhigh_po and res_generic_po, lengths from the model card. The
* slope of R(T) is zero at 50 C, not 27 C. With the slope nulled at 90 C the
* drift bench read the rest of the loop, R's own change taken out, as -1.0
* to +1.6% at -40 C and -1.2 to +0.7% at 125 C, and a null at 50 C splits
* the worst of both ends. R is 113.6 kohm at 27 C, centred from the trim
* codes with the comparator, switches and capacitors extracted. The segment
* lines are typed out by
* scripts/size_timing_resistor.py 113.46e3 --null-temp 50 --netlist.
XRX0 FB rt1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=21.935
XRG0 rt1 rt2 sky130_fd_pr__res_generic_po w=2 l=99.305
XRG1 rt2 rt3 sky130_fd_pr__res_generic_po w=2 l=99.305
XRG2 rt3 rt4 sky130_fd_pr__res_generic_po w=2 l=99.305
XRG3 rt4 rt5 sky130_fd_pr__res_generic_po w=2 l=99.305
XRG4 rt5 rt6 sky130_fd_pr__res_generic_po w=2 l=99.305
XRG5 rt6 rt7 sky130_fd_pr__res_generic_po w=2 l=99.305
XRG6 rt7 rt8 sky130_fd_pr__res_generic_po w=2 l=99.305
XRG7 rt8 rt9 sky130_fd_pr__res_generic_po w=2 l=99.305
XRG8 rt9 rt10 sky130_fd_pr__res_generic_po w=2 l=99.305
XRG9 rt10 rt11 sky130_fd_pr__res_generic_po w=2 l=99.305
XRG10 rt11 rt12 sky130_fd_pr__res_generic_po w=2 l=99.305
XRG11 rt12 rt13 sky130_fd_pr__res_generic_po w=2 l=99.305
XRG12 rt13 rt14 sky130_fd_pr__res_generic_po w=2 l=99.305
XRG13 rt14 rt15 sky130_fd_pr__res_generic_po w=2 l=99.305
XRG14 rt15 rt16 sky130_fd_pr__res_generic_po w=2 l=99.305
XRG15 rt16 rt17 sky130_fd_pr__res_generic_po w=2 l=99.305
XRG16 rt17 rt18 sky130_fd_pr__res_generic_po w=2 l=99.305
XRG17 rt18 rt19 sky130_fd_pr__res_generic_po w=2 l=99.305
XRG18 rt19 rt20 sky130_fd_pr__res_generic_po w=2 l=99.305
XRG19 rt20 rt21 sky130_fd_pr__res_generic_po w=2 l=99.305
XRG20 rt21 rt22 sky130_fd_pr__res_generic_po w=2 l=99.305
XRG21 rt22 rt23 sky130_fd_pr__res_generic_po w=2 l=99.305
XRG22 rt23 rt24 sky130_fd_pr__res_generic_po w=2 l=99.305
XRG23 rt24 rt25 sky130_fd_pr__res_generic_po w=2 l=99.305
XRG24 rt25 rt26 sky130_fd_pr__res_generic_po w=2 l=99.305
XRG25 rt26 rt27 sky130_fd_pr__res_generic_po w=2 l=99.305
XRG26 rt27 rt28 sky130_fd_pr__res_generic_po w=2 l=99.305
XRG27 rt28 rt29 sky130_fd_pr__res_generic_po w=2 l=99.305
XRG28 rt29 rt30 sky130_fd_pr__res_generic_po w=2 l=99.305
XRG29 rt30 rt31 sky130_fd_pr__res_generic_po w=2 l=99.305
XRG30 rt31 rt32 sky130_fd_pr__res_generic_po w=2 l=99.305
XRG31 rt32 rt33 sky130_fd_pr__res_generic_po w=2 l=99.305
XRG32 rt33 VSS sky130_fd_pr__res_generic_po w=2 l=99.305

* DRAIN SWITCH
* The native pass device still conducts with VG at VSS, so EN low opens its
* drain instead. FB is then held at VSS, so the res_xhigh_po body never
* floats; left floating, ngspice can find it an operating point of kilovolts.
* lvt for a drop of a few mV at ss, -40 C with PG near 0.94 V. With EN low
* the lvt device alone has the whole supply across it at VSG = 0 and leaked
* 2.5 uA at ff, 125 C, so a standard NMOS in series opens the path as well.
XMdrain PG enb drain_mid VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdrainn drain_mid EN pass_drain VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMfboff FB enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ENABLE
XMenp enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMenn enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpgoff PG EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMvgoff VG enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* START-UP
* With no current VG stays low, so the pull-up holds sense high and the
* injector sinks current from PG until the OTA lifts VG. Once VG is up the
* lvt sensor pulls sense to VSS and the injector is off. The pull-up is long
* and gated by VG to keep its standing current small.
XMsen supply enb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsup sense VG supply VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsdet sense VG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsoff sense enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Long injector to limit the start-up kick
XMsinj PG sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends fc_iref
