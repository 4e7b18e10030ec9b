* bias core start-up and headroom
* fc_ladder, fc_ota and fc_iref from zero current, EN rising at 1 us

* SUPPLIES
* One source for each block to read its own current
Vladder vdd_ladder 0 {vdd}
Vota vdd_ota 0 {vdd}
Viref vdd_iref 0 {vdd}
Vfixture vdd_fixture 0 {vdd}

* ENABLE
Ven en_source 0 pulse(0 {vdd} 1u 1n 1n 1 2)
Ren en_source en 1k

* BIAS CORE
Xladder vdd_ladder 0 en vref fc_ladder
Xota vdd_ota 0 vref fb vg pg fc_ota
Xiref vdd_iref 0 en vg fb pg fc_iref

* PG LOAD
* The trim mirror with its PG diode, at code 100000, into IOUT held at
* mid-ramp. The output current is the mirrored copy of I_R that settles.
Vtrim vdd_trim 0 {vdd}
Vcode code_drive 0 {vdd}
Rcode5 code_drive t5 1k
Rcode0 0 t0 1k
Rcode1 0 t1 1k
Rcode2 0 t2 1k
Rcode3 0 t3 1k
Rcode4 0 t4 1k
Xtrim vdd_trim 0 en pg t0 t1 t2 t3 t4 t5 pgload fc_trim
Vpgload pgload 0 {vdd/6}

* VREF LOAD
* Input gates of the two comparators, inverted by their tail node
XMcompa vdd_fixture vref vdd_fixture vdd_fixture sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMcompb vdd_fixture vref vdd_fixture vdd_fixture sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* FALSE OPERATING POINT
* Timing resistor held at its EN-low value for the operating point only
* (doc/failures.rst, false operating points of the timing resistor)
.ic v(fb)=0 v(xiref.rsplit)=0 v(xiref.rx1)=0

.control
set num_threads=1
save vdd_ota en vref fb vg pg xota.tail xota.stage1 xiref.pass_drain i(Vpgload) i(Vladder) i(Vota) i(Viref)
tran 5n 10u

* SETTLED VALUES
let iload = i(Vpgload)
meas tran iload_end avg iload from=9u to=10u
meas tran vref_end avg v(vref) from=9u to=10u
meas tran fb_end avg v(fb) from=9u to=10u
meas tran vg_end avg v(vg) from=9u to=10u
meas tran pg_end avg v(pg) from=9u to=10u
meas tran drain_end avg v(xiref.pass_drain) from=9u to=10u
meas tran tail_end avg v(xota.tail) from=9u to=10u
meas tran stage1_end avg v(xota.stage1) from=9u to=10u
meas tran ladder_end avg i(Vladder) from=9u to=10u
meas tran ota_end avg i(Vota) from=9u to=10u
meas tran iref_end avg i(Viref) from=9u to=10u

* SETTLING
meas tran supply avg v(vdd_ota) from=9u to=10u
let half = supply / 2
meas tran ten when v(en)=$&half rise=1
let error = abs(iload / iload_end - 1)
meas tran tsettle when error=0.01 cross=last

let settle_us = (tsettle - ten) * 1e6
* Code 100000 mirrors I_R at a ratio of one
let iref_ua = iload_end * 1e6
let fb_minus_vref_mv = (fb_end - vref_end) * 1e3
let vref_v = vref_end
let tail_vsd_mv = (supply - tail_end) * 1e3

* OTA OUTPUT HEADROOM
* Least of the Vsd of the input device on the stage1 side and the Vds and Vsd
* of the two second-stage devices that drive VG
let headroom = unitvec(3)
let headroom[0] = tail_end - stage1_end
let headroom[1] = vg_end
let headroom[2] = supply - vg_end
let ota_out_vsd_mv = vecmin(headroom) * 1e3

let pass_vds_mv = (drain_end - fb_end) * 1e3
let drain_switch_mv = (pg_end - drain_end) * 1e3
let pass_vgs_mv = (vg_end - fb_end) * 1e3
let idd_ladder_ua = -ladder_end * 1e6
let idd_ota_ua = -ota_end * 1e6
let idd_iref_ua = -iref_end * 1e6
let idd_bias_ua = idd_ladder_ua + idd_ota_ua + idd_iref_ua
print settle_us iref_ua fb_minus_vref_mv vref_v tail_vsd_mv ota_out_vsd_mv pass_vds_mv drain_switch_mv pass_vgs_mv
print idd_ladder_ua idd_ota_ua idd_iref_ua idd_bias_ua
.endc
.end
