.subckt fc_latch VDD VSS EN SETA SETB PHA PHA_B PHB PHB_B Q RUN
* Logic devices are minimum length. The two delay pairs use l=1.8 so that
* the dead time between PHA and PHB lands near 3.5 ns at tt in the drawn
* cell, whose wiring adds about 0.6 ns to stages of l=2. A capacitor's
* discharge waits for the same delay after its phase ends, so the
* comparator holds its set input that long and the latch always completes
* its flip. Started with the phase, the discharge ended the set pulse before
* QB fell in one mismatch sample at 125 C and 1.62 V, and the latch fell back.
*
* The RUN latch and driver, the PAP and PBP gates and the phase outputs use
* hvt PMOS, because with EN low most of them are off at VGS = 0 and a
* pfet_01v8 of l=0.15 leaks about 220 nA/um at ff and 125 C, against
* 1.2 nA/um for the hvt device. The SR core keeps standard PMOS, because Q
* and QB rising are in the loop delay, where an hvt pull-up is slowest at ss,
* -40 C and 1.62 V. Its two Q pull-ups leak most of the latch's 0.3 uA at ff
* and 125 C.

* SET INPUT INVERTERS
XMsap SAN SETA VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMsan SAN SETA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsbp SBN SETB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMsbn SBN SETB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SR CORE
* Q = NAND(SBN, QB) and QB = NAND(SAN, Q, RUNL). RUNL low forces QB high and
* so Q low, which gives the latch a defined state before the first edge.
XMq1p Q SBN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMq2p Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMq1n Q SBN nq VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two in series
XMq2n nq QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMqb1p QB SAN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMqb2p QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMqb3p QB RUNL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMqb1n QB SAN nqb1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ three in series
XMqb2n nqb1 Q nqb2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMqb3n nqb2 RUNL VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1

* RUN LATCH
* Transparent only while Q is low, so EN falling during a high phase waits
* for that phase to end and no runt reaches CLK.
XMgp QN Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMgn QN Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMebp ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMebn ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMs1p S1 EN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMs2p S1 QN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMs1n S1 EN ns VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMs2n ns QN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMr1p R1 ENB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMr2p R1 QN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMr1n R1 ENB nr VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMr2n nr QN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMl1p RUNL S1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMl2p RUNL RUNB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMl1n RUNL S1 nl VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMl2n nl RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMm1p RUNB R1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMm2p RUNB RUNL VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMm1n RUNB R1 nm VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMm2n nm RUNL VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* RUN DRIVER
* RUN fans out to the EN pin of every block.
XMrdp RUN RUNB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrdn RUN RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PHASE A
* PAP = NOR(QB, PBD): high only once PHB has been low for the delay.
XMpa1p npa QB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ two in series
XMpa2p PAP PBD npa VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMpa1n PAP QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpa2n PAP PBD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpaxp PAX PAP VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMpaxn PAX PAP VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMpap PHA PAX VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMpan PHA PAX VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* PHA_B = NOR(PAP, PAD): the discharge stops one gate after PAP rises, ahead
* of PHA, and starts only once PHA has been low for the delay
XMpab1p npab PAP VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ two in series
XMpab2p PHA_B PAD npab VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
XMpab1n PHA_B PAP VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMpab2n PHA_B PAD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* PHASE B
* PBP = NOR(Q, PAD, RUNB): RUNB holds PHB low while disabled, so both
* capacitors are discharged.
XMpb1p npb1 Q VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ three in series
XMpb2p npb2 PAD npb1 VDD sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
XMpb3p PBP RUNB npb2 VDD sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
XMpb1n PBP Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpb2n PBP PAD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpb3n PBP RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpbxp PBX PBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMpbxn PBX PBP VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMpbp PHB PBX VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMpbn PHB PBX VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* PHB_B = NOR(PBP, PBD), as PHA_B
XMpbb1p npbb PBP VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ two in series
XMpbb2p PHB_B PBD npbb VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
XMpbb1n PHB_B PBP VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMpbb2n PHB_B PBD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* DEAD-TIME DELAYS
XMda1p da PHA VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1.8 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMda1n da PHA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMda2p PAD da VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1.8 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMda2n PAD da VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMdb1p db PHB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1.8 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMdb1n db PHB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMdb2p PBD db VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1.8 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMdb2n PBD db VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends fc_latch
