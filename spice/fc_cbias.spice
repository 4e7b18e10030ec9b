.subckt fc_cbias VDD VSS EN PGC
* Beta multiplier in strong inversion, I = 2 (1 - 1/sqrt(K))^2 / (beta R^2).
* The current follows 1/mobility, so it rises 1.73 times from -40 to 125 C
* and only 2% from 1.62 to 1.98 V. The comparators' delay at a fixed current
* rises by half over the same range, and their tails mirror PGC.

* ENABLE
XMenp enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMenn enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpgoff PGC EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMngoff NG enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT DIODE AND MIRROR
* 52 units of the comparators' tail device, 56 nA each at tt against 51 nA
* in the old 104-unit PG diode. Half the units, to save current.
XMdiode PGC PGC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 mult=52 m=52 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmirror NG PGC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 mult=52 m=52 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CORE
* Narrow and long for strong inversion at 2.9 uA a branch: the slope over
* temperature falls as the core nears moderate inversion. K = 8 is set by
* width, not by repeated units. The narrow diode's threshold moves with the
* process, and the current at 27 C then spreads -3.5/+11% between ss and ff,
* close to the -7/+9% that holds the delay, against -18/+30% with K = 4 in
* repeated w=1 units.
XMn1 NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 mult=2 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn2 PGC NG NS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=8 mult=2 m=2 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* 106 kohm sets 2.9 uA into 52 units at tt, 10% over the old PG density
XRc0 NS rc1 VSS sky130_fd_pr__res_high_po w=1 l=65
XRc1 rc1 rc2 VSS sky130_fd_pr__res_high_po w=1 l=65
XRc2 rc2 rc3 VSS sky130_fd_pr__res_high_po w=1 l=65
XRc3 rc3 rc4 VSS sky130_fd_pr__res_high_po w=1 l=65
XRc4 rc4 VSS VSS sky130_fd_pr__res_high_po w=1 l=65

* START-UP
* While NG is low the pull-up holds SENSE high and the injector draws current
* from PGC, which turns the mirror on and lifts NG. Once NG is up the
* detector pulls SENSE to VSS and the injector is off. The pull-up is long
* and gated by NG to keep its standing current small.
* The detector is a long standard device, so the injector lets go near the
* settled current. PGC carries about 20 pF of tail gates, and the loop
* closes on it slowly: an lvt w=4 l=0.5 detector let go early and settled
* in 6.3 us at fast_hot, l=8 overshot and settled in 4.0 us at tt.
XMsen supply enb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsup SENSE NG supply VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsdet SENSE NG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsoff SENSE enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Long injector to limit the start-up kick
XMsinj PGC SENSE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends fc_cbias
