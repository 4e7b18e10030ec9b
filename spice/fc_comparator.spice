.subckt fc_comparator VDD VSS EN INP INM PG OUT
* Sizes of the pair and the load come from scripts/size_comparator.py.

* ENABLE
XMenn ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMenp ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* LOCAL BIAS LINE
* PG reaches the tails through a pass gate, and PGL is pulled to VDD while EN
* is low, so a disabled comparator never loads the shared bias line.
XMpgn PG EN PGL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpgp PG ENB PGL VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpgu PGL EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* FIRST STAGE
* Tail of 100 units (5.2 uA at tt). Units are w=1 with a multiplier, because a
* single wide device runs about a third below its unit count from narrow-width effects.
XMtail TAIL PGL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 mult=100 m=100 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Pair in moderate inversion (gm/ID 12) with area for a low flicker corner.
* Narrow enough that its VSG keeps it out of triode while its input rests at
* 0 V at ff, 125 C and 1.62 V: its gate charge is a part of the timing node,
* and a pair in triode draws three times more of it when hot than when cold.
* Bodies go to VDD, whose body effect adds to that VSG.
XMinp D1 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMinm V1 INM TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* lvt mirror at low gm/ID (gm2/gm1 near 0.4): lvt for its lower flicker and
* for a VGS that leaves the pair its Vsd at ff, 125 C and 1.62 V; 14 um long,
* the shortest that keeps the flicker corner under 10 kHz at ss and -40 C,
* since its gate area sets the mirror pole, the largest part of the delay.
XMld D1 D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=14 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMlo V1 D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=14 ad=1.74 as=1.74 pd=12.58 ps=12.58

* SECOND STAGE
* lvt and short, for a small gate load on V1
XMcs V2 V1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsl V2 PGL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 mult=32 m=32 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 32 units

* OUTPUT
* NOR of V2 and ENB holds OUT low while EN is low
XMop1 NX ENB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMop2 OUT V2 NX VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMon1 OUT V2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMon2 OUT ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends fc_comparator
