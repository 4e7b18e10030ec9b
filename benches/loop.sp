* bias loop stability
* OTA loop broken for AC at the pass-device gate, closed for DC

* SUPPLIES
Vladder vdd_ladder 0 {vdd}
Vota vdd_ota 0 {vdd}
Viref vdd_iref 0 {vdd}
Vfixture vdd_fixture 0 {vdd}
Ven en_source 0 {vdd}
Ren en_source en 1k

* BIAS CORE
Xladder vdd_ladder 0 en vref fc_ladder
Xota vdd_ota 0 vref fb vg_return pg fc_ota
Xiref vdd_iref 0 en vg_drive fb pg fc_iref

* LOOP BREAK
* The inductor closes the loop at DC and opens it from 1 Hz up. The
* capacitor drives the pass-device gate with the test signal.
Lbreak vg_return vg_drive 1e9
Cinject vg_drive vg_test 1
Vtest vg_test 0 dc 0 ac 1

* OTA OUTPUT LOAD
* A second fc_iref gives the OTA output the gate load of the pass device and
* the start-up sensor that it drives in the closed loop. Its PG gets a diode
* of its own, so its pass device sits at its working point.
Vreplica vdd_replica 0 {vdd}
Xreplica vdd_replica 0 en vg_return fb_replica pg_replica fc_iref
XMreplica pg_replica pg_replica vdd_replica vdd_replica sky130_fd_pr__pfet_01v8_lvt w=1 l=8 mult=104 m=104 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PG LOAD
* The trim mirror with its PG diode, at code 100000, into IOUT at mid-ramp
Vcode code_drive 0 {vdd}
Rcode5 code_drive t5 1k
Rcode0 0 t0 1k
Rcode1 0 t1 1k
Rcode2 0 t2 1k
Rcode3 0 t3 1k
Rcode4 0 t4 1k
Xtrim vdd_fixture 0 en pg t0 t1 t2 t3 t4 t5 pgload fc_trim
Vpgload pgload 0 {vdd/6}

* VREF LOAD
XMcompa vdd_fixture vref vdd_fixture vdd_fixture sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMcompb vdd_fixture vref vdd_fixture vdd_fixture sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

.nodeset v(vref)={vdd / 3} v(fb)={vdd / 3}

.control
set num_threads=1
save vg_return vg_drive fb vref
op

* FALSE OPERATING POINT
* The res_xhigh_po body has false solutions at hundreds of volts. The node set
* above starts the loop near its own solution, and a run that still lands
* elsewhere fails here.
if abs(v(fb) - v(vref)) > 0.01
  echo "Error: bias loop off its operating point"
end
let op_fb_minus_vref_mv = (v(fb) - v(vref)) * 1e3
print op_fb_minus_vref_mv
ac dec 40 1 1g

let gain = vdb(vg_return) - vdb(vg_drive)
let phase = cph(v(vg_return) / v(vg_drive)) * 180 / pi
meas ac loop_gain_db find gain at=1
meas ac phase_dc find phase at=1
meas ac ugf when gain=0 fall=1
meas ac phase_ugf find phase at=$&ugf

* PHASE MARGIN
* The two-stage OTA's dominant pole sits near 10 to 20 Hz, so the phase at
* 1 Hz has already turned by a few degrees. The margin is taken from the
* ideal inverting phase, the multiple of 180 degrees nearest the 1 Hz phase.
let ugf_khz = ugf / 1e3
let phase_ideal = 180 * floor(phase_dc / 180 + 0.5)
let phase_margin_deg = 180 - (phase_ideal - phase_ugf)
print loop_gain_db ugf_khz phase_margin_deg
.endc
.end
