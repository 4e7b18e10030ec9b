.subckt fc_outbuf VDD VSS EN Q CLK
* EN is the latch's RUN, which only falls while Q is low, so the gate
* below never cuts a high phase short.

* GATE
XMg1p CN Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMg2p CN EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMg1n CN Q ng VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMg2n ng EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* TAPERED CHAIN, fan-out of about four into 200 fF
* hvt PMOS: with EN low the first and last stages are off at VGS = 0, and the
* w=16 output device alone leaked 3 uA at ff and 125 C as a pfet_01v8.
XMi1p C1 CN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi1n C1 CN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMi2p C2 C1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMi2n C2 C1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMi3p CLK C2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMi3n CLK C2 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends fc_outbuf
