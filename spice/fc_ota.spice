.subckt fc_ota VDD VSS INP INM OUT PG
* Five-transistor OTA. The diode side of the load mirror faces INP, so OUT
* rises when INP is above INM.

* TAIL
* 20 mirror units, about 1 uA
XMtail tail PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 mult=20 m=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INPUT PAIR
* Moderate inversion at 0.5 uA, long for output resistance. The wells are
* tied to the tail, which takes the body effect off VSG and keeps the tail
* in saturation at ss, -40 C.
XMinp mirror INP tail tail sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMinm OUT INM tail tail sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58

* LOAD MIRROR
* Longer load gains little more, because the pair's own output conductance
* then dominates
XMload1 mirror mirror VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMload2 OUT mirror VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* COMPENSATION
* 1.5 pF on OUT sets the loop crossover near 1 MHz, below the load-mirror
* pole near 4 MHz. MIM keeps it linear over the output swing.
XCcomp OUT VSS sky130_fd_pr__cap_mim_m3_1 W=27.4 L=27.4 MF=1 m=1
.ends fc_ota
