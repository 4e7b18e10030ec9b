.subckt fc_iref VDD VSS EN VG FB PG
* The OTA holds FB at VREF, so I_R = VREF/R flows through the native pass
* device from PG, whose 104-unit diode sits in the mirror array of fc_trim.
* EN low pulls PG to VDD and VG to VSS, which turns off every mirror on PG
* and the OTA tail.

* PASS DEVICE
* Native, so VG sits within 0.2 V of FB at every corner and the OTA output
* keeps its headroom at ff, 125 C and 1.62 V. Wide for weak inversion.
XMpass pass_drain VG FB VSS sky130_fd_pr__nfet_03v3_nvt w=20 l=0.9 ad=5.8 as=5.8 pd=40.58 ps=40.58

* TIMING RESISTOR
* res_generic_po in series with res_xhigh_po in parallel with res_generic_po.
* The series generic bows R(T) upward and the parallel pair bows it downward,
* so the three lengths set R, its slope and its curvature. They are chosen so
* that R cancels what the rest of the loop does over temperature (the drift
* stack of the model's block fits at every corner), not so that R alone is
* flat: R is 114.8 kohm at 27 C, 0.38% lower at -40 C and 0.24% lower at
* 125 C. The segment lines are typed out by
* scripts/size_timing_resistor.py 114.8e3 --stack doc/drift_stack_cbias.csv
* --baseline aca8b56 --netlist, from the stack made with the series pair of that commit.
XRG0 FB rt1 sky130_fd_pr__res_generic_po w=2 l=95.325
XRG1 rt1 rt2 sky130_fd_pr__res_generic_po w=2 l=95.325
XRG2 rt2 rt3 sky130_fd_pr__res_generic_po w=2 l=95.325
XRG3 rt3 rt4 sky130_fd_pr__res_generic_po w=2 l=95.325
XRG4 rt4 rt5 sky130_fd_pr__res_generic_po w=2 l=95.325
XRG5 rt5 rt6 sky130_fd_pr__res_generic_po w=2 l=95.325
XRG6 rt6 rt7 sky130_fd_pr__res_generic_po w=2 l=95.325
XRG7 rt7 rt8 sky130_fd_pr__res_generic_po w=2 l=95.325
XRG8 rt8 rt9 sky130_fd_pr__res_generic_po w=2 l=95.325
XRG9 rt9 rt10 sky130_fd_pr__res_generic_po w=2 l=95.325
XRG10 rt10 rt11 sky130_fd_pr__res_generic_po w=2 l=95.325
XRG11 rt11 rt12 sky130_fd_pr__res_generic_po w=2 l=95.325
XRG12 rt12 rt13 sky130_fd_pr__res_generic_po w=2 l=95.325
XRG13 rt13 rt14 sky130_fd_pr__res_generic_po w=2 l=95.325
XRG14 rt14 rsplit sky130_fd_pr__res_generic_po w=2 l=95.325
XRPX0 rsplit rx1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=72.22
XRPX1 rx1 VSS VSS sky130_fd_pr__res_xhigh_po w=1.41 l=72.22
XRPG0 rsplit rg1 sky130_fd_pr__res_generic_po w=2 l=98.245
XRPG1 rg1 rg2 sky130_fd_pr__res_generic_po w=2 l=98.245
XRPG2 rg2 rg3 sky130_fd_pr__res_generic_po w=2 l=98.245
XRPG3 rg3 rg4 sky130_fd_pr__res_generic_po w=2 l=98.245
XRPG4 rg4 rg5 sky130_fd_pr__res_generic_po w=2 l=98.245
XRPG5 rg5 rg6 sky130_fd_pr__res_generic_po w=2 l=98.245
XRPG6 rg6 rg7 sky130_fd_pr__res_generic_po w=2 l=98.245
XRPG7 rg7 rg8 sky130_fd_pr__res_generic_po w=2 l=98.245
XRPG8 rg8 rg9 sky130_fd_pr__res_generic_po w=2 l=98.245
XRPG9 rg9 rg10 sky130_fd_pr__res_generic_po w=2 l=98.245
XRPG10 rg10 rg11 sky130_fd_pr__res_generic_po w=2 l=98.245
XRPG11 rg11 rg12 sky130_fd_pr__res_generic_po w=2 l=98.245
XRPG12 rg12 rg13 sky130_fd_pr__res_generic_po w=2 l=98.245
XRPG13 rg13 rg14 sky130_fd_pr__res_generic_po w=2 l=98.245
XRPG14 rg14 rg15 sky130_fd_pr__res_generic_po w=2 l=98.245
XRPG15 rg15 rg16 sky130_fd_pr__res_generic_po w=2 l=98.245
XRPG16 rg16 rg17 sky130_fd_pr__res_generic_po w=2 l=98.245
XRPG17 rg17 rg18 sky130_fd_pr__res_generic_po w=2 l=98.245
XRPG18 rg18 rg19 sky130_fd_pr__res_generic_po w=2 l=98.245
XRPG19 rg19 rg20 sky130_fd_pr__res_generic_po w=2 l=98.245
XRPG20 rg20 rg21 sky130_fd_pr__res_generic_po w=2 l=98.245
XRPG21 rg21 rg22 sky130_fd_pr__res_generic_po w=2 l=98.245
XRPG22 rg22 rg23 sky130_fd_pr__res_generic_po w=2 l=98.245
XRPG23 rg23 rg24 sky130_fd_pr__res_generic_po w=2 l=98.245
XRPG24 rg24 rg25 sky130_fd_pr__res_generic_po w=2 l=98.245
XRPG25 rg25 rg26 sky130_fd_pr__res_generic_po w=2 l=98.245
XRPG26 rg26 rg27 sky130_fd_pr__res_generic_po w=2 l=98.245
XRPG27 rg27 rg28 sky130_fd_pr__res_generic_po w=2 l=98.245
XRPG28 rg28 rg29 sky130_fd_pr__res_generic_po w=2 l=98.245
XRPG29 rg29 rg30 sky130_fd_pr__res_generic_po w=2 l=98.245
XRPG30 rg30 rg31 sky130_fd_pr__res_generic_po w=2 l=98.245
XRPG31 rg31 rg32 sky130_fd_pr__res_generic_po w=2 l=98.245
XRPG32 rg32 rg33 sky130_fd_pr__res_generic_po w=2 l=98.245
XRPG33 rg33 rg34 sky130_fd_pr__res_generic_po w=2 l=98.245
XRPG34 rg34 rg35 sky130_fd_pr__res_generic_po w=2 l=98.245
XRPG35 rg35 rg36 sky130_fd_pr__res_generic_po w=2 l=98.245
XRPG36 rg36 rg37 sky130_fd_pr__res_generic_po w=2 l=98.245
XRPG37 rg37 rg38 sky130_fd_pr__res_generic_po w=2 l=98.245
XRPG38 rg38 rg39 sky130_fd_pr__res_generic_po w=2 l=98.245
XRPG39 rg39 rg40 sky130_fd_pr__res_generic_po w=2 l=98.245
XRPG40 rg40 rg41 sky130_fd_pr__res_generic_po w=2 l=98.245
XRPG41 rg41 rg42 sky130_fd_pr__res_generic_po w=2 l=98.245
XRPG42 rg42 rg43 sky130_fd_pr__res_generic_po w=2 l=98.245
XRPG43 rg43 rg44 sky130_fd_pr__res_generic_po w=2 l=98.245
XRPG44 rg44 rg45 sky130_fd_pr__res_generic_po w=2 l=98.245
XRPG45 rg45 rg46 sky130_fd_pr__res_generic_po w=2 l=98.245
XRPG46 rg46 rg47 sky130_fd_pr__res_generic_po w=2 l=98.245
XRPG47 rg47 rg48 sky130_fd_pr__res_generic_po w=2 l=98.245
XRPG48 rg48 rg49 sky130_fd_pr__res_generic_po w=2 l=98.245
XRPG49 rg49 rg50 sky130_fd_pr__res_generic_po w=2 l=98.245
XRPG50 rg50 rg51 sky130_fd_pr__res_generic_po w=2 l=98.245
XRPG51 rg51 VSS sky130_fd_pr__res_generic_po w=2 l=98.245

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
