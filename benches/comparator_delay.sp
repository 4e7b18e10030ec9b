* comparator delay on the standard ramp, with the latch input as load

.param slope = 1.2e6

* SUPPLIES
Vcmp vdd_cmp 0 {vdd}
Vfixture vdd_fixture 0 {vdd}

* ENABLE
Ven en_source 0 {vdd}
Ren en_source en 1k

* REFERENCE
XRtop1 vdd_fixture tap 0 sky130_fd_pr__res_high_po w=1 l=3
XRtop2 tap inm 0 sky130_fd_pr__res_high_po w=1 l=3
XRbottom inm 0 0 sky130_fd_pr__res_high_po w=1 l=3

* BIAS
* The comparator's own configuration lists no bias cell, so the deck includes it
.include ../spice/fc_cbias.spice
Xbias vdd_fixture 0 en pgc fc_cbias

* RAMP INPUT
* One timing node of eight 15.66 um MIM units, charged through 1 kohm
Vin in_source 0 pwl(0 0 10n 0 {10n + vdd / 2 / slope} {vdd / 2})
Rin in_source inp 1k
XC0 inp 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XC1 inp 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XC2 inp 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XC3 inp 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XC4 inp 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XC5 inp 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XC6 inp 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XC7 inp 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* DEVICE UNDER TEST
Xdut vdd_cmp 0 en inp inm pgc out fc_comparator

* LATCH INPUT LOAD
XMloadp load out vdd_fixture vdd_fixture sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMloadn load out 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.control
set num_threads=1
save inp inm out vdd_cmp
tran 0.1n 750n
let half_out = v(vdd_cmp)[0] / 2

* A failed measure keeps the value it had, so both start negative and the
* figure is printed only when OUT rose after a real crossing.
let t_cross = -1
let t_out = -1
meas tran t_cross when v(inp)=v(inm) rise=1
meas tran t_out when v(out)=$&half_out rise=1
if (t_cross > 0) & (t_out > t_cross)
  let delay_ns = (t_out - t_cross) * 1e9
  echo "delay_ns = $&delay_ns"
end
.endc
.end
