* OTA loop gain in unity feedback at VREF
* loop broken for AC at INM, closed for DC through the inductor

* SUPPLIES
Vota vdd_ota 0 {vdd}
Vfixture vdd_fixture 0 {vdd}

* VREF
* A third of the supply from a res_high_po divider, as the ladder makes it
XRtop1 vdd_fixture tap 0 sky130_fd_pr__res_high_po w=1 l=30
XRtop2 tap vref 0 sky130_fd_pr__res_high_po w=1 l=30
XRbottom vref 0 0 sky130_fd_pr__res_high_po w=1 l=30
Cvref vref 0 2p

* PG
* A 104-unit reference diode carrying VREF/R of the timing resistor, as in
* the oscillator, so the tail runs at 12/104 of it
XMdiode pg pg vdd_fixture vdd_fixture sky130_fd_pr__pfet_01v8_lvt w=1 l=8 mult=104 m=104 ad=0.29 as=0.29 pd=2.58 ps=2.58
Ipg pg 0 {vdd / 3 / 114.8k}

* DEVICE UNDER TEST
Xdut vdd_ota 0 vref inm out pg fc_ota

* LOOP BREAK
Lbreak out inm 1e9
Cinject inm test 1
Vtest test 0 dc 0 ac 1

* OUTPUT LOAD
* The native pass device as a follower into the timing resistor's value
XMpass vdd_fixture out follower 0 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.9 ad=5.8 as=5.8 pd=40.58 ps=40.58
Rfollower follower 0 114.8k

.control
set num_threads=1
save out inm vref
op
if abs(v(out) - v(vref)) > 0.01
  echo "Error: OTA off its unity-feedback operating point"
end
ac dec 40 0.1 1g

let gain = vdb(out) - vdb(inm)
let phase = cph(v(out) / v(inm)) * 180 / pi

* A failed measure keeps the value it had, so each starts out of range.
let loop_gain_db = -1000
let phase_dc = -1000
let ugf = -1
let phase_ugf = -1000
meas ac loop_gain_db find gain at=1
meas ac phase_dc find phase at=1
meas ac ugf when gain=0 fall=1
meas ac phase_ugf find phase at=$&ugf

* PHASE MARGIN
* Taken from the ideal phase, the multiple of 180 degrees nearest the 1 Hz
* phase, as in the loop bench
if (loop_gain_db > -1000) & (phase_dc > -1000) & (ugf > 0) & (phase_ugf > -1000)
  let ugf_khz = ugf / 1e3
  let phase_ideal = 180 * floor(phase_dc / 180 + 0.5)
  let phase_margin_deg = 180 - (phase_ideal - phase_ugf)
  print loop_gain_db ugf_khz phase_margin_deg
end
.endc
.end
