* comparator noise, headroom, input capacitance and delay
* one fc_comparator at its trip point with its latch input as load

.param vin = {vdd/3}
.param slope = 1.2e6

* SUPPLIES
Vcmp vdd_cmp 0 {vdd}
Vfixture vdd_fixture 0 {vdd}

* ENABLE
Ven en_source 0 {vdd}
Ren en_source en 1k

* REFERENCE
* Low-impedance res_high_po ladder of three 1 kohm units, so its own noise stays
* a decade under the comparator's. The oscillator's ladder is in the jitter bench.
XRtop1 vdd_fixture tap 0 sky130_fd_pr__res_high_po w=1 l=3
XRtop2 tap inm 0 sky130_fd_pr__res_high_po w=1 l=3
XRbottom inm 0 0 sky130_fd_pr__res_high_po w=1 l=3

* BIAS
Xbias vdd_fixture 0 en pgc fc_cbias

* RAMP INPUT
* DC and AC for the trip point and noise, the standard ramp in the transient
Vin in_source 0 dc {vin} ac 1 pwl(0 0 10n 0 {10n + vdd / 2 / slope} {vdd / 2})
Rin in_source inp_node 1k
Xcaps inp_node cb 0 fc_caps
Vsense inp_node inp 0
Rcb cb 0 1k

* DEVICE UNDER TEST
Xdut vdd_cmp 0 en inp inm pgc out fc_comparator

* LATCH INPUT LOAD
XMloadp load out vdd_fixture vdd_fixture sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMloadn load out 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.control
set num_threads=1
set sparse
save vdd_cmp inp inm out i(Vcmp) i(Vsense) xdut.v2 xdut.tail xdut.v1 xdut.d1

* TRIP POINT
* Sweeps of 5 mV, 50 uV and 1 uV steps, each around the answer of the one before
* Plot vectors do not outlive their plot, so values pass on as variables.
dc Vin 0.4 0.8 0.005
let half = v(vdd_cmp)[0] / 2
set half = $&half
meas dc trip_coarse when v(xdut.v2)=$half fall=1
let start = trip_coarse - 0.005
let stop = trip_coarse + 0.005
dc Vin $&start $&stop 5e-5
meas dc trip_middle when v(xdut.v2)=$half fall=1
let start = trip_middle - 1e-4
let stop = trip_middle + 1e-4
dc Vin $&start $&stop 1e-6
meas dc trip when v(xdut.v2)=$half fall=1
set trip = $&trip
alterparam vin = $trip
reset

* HEADROOM
op
let supply = v(vdd_cmp)
let tail_vsd_mv = (supply - v(xdut.tail)) * 1e3
let load_vsd_mv = (supply - v(xdut.v2)) * 1e3
if load_vsd_mv < tail_vsd_mv
  let tail_vsd_mv = load_vsd_mv
end
let offset_mv = (v(inp) - v(inm)) * 1e3
let v2_at_trip = v(xdut.v2)
let pair_vsd_mv = (v(xdut.tail) - v(xdut.d1)) * 1e3
echo "tail_vsd_mv = $&tail_vsd_mv"
echo "pair_vsd_mv = $&pair_vsd_mv"
echo "offset_mv = $&offset_mv"
echo "v2_at_trip = $&v2_at_trip"

* NOISE
* Input-referred spectrum for measure.noise, which finds the corner and the rms
noise v(xdut.v2) Vin dec 20 1 1e8
setplot previous
wrdata comparator_noise.txt inoise_spectrum

* DELAY AND CURRENT
* Back to a DC input of 0 V, so the transient starts from the ramp's own start
alterparam vin = 0
reset
tran 0.1n 900n
meas tran t_cross when v(inp)=v(inm) rise=1
let half_out = v(vdd_cmp)[0] / 2
meas tran t_out when v(out)=$&half_out rise=1
let after_start = t_cross + 150e-9
let after_stop = t_cross + 300e-9
let before_start = t_cross - 300e-9
let before_stop = t_cross - 150e-9
meas tran idd_after avg i(Vcmp) from=$&after_start to=$&after_stop
meas tran idd_before avg i(Vcmp) from=$&before_start to=$&before_stop
let delay_ns = (t_out - t_cross) * 1e9
let idd_ua = -idd_after * 1e6
if -idd_before > -idd_after
  let idd_ua = -idd_before * 1e6
end
echo "delay_ns = $&delay_ns"

* INPUT CAPACITANCE
* Charge drawn by INP over the ramp up to the crossing, as the timing node sees it
meas tran q_in integ i(Vsense) from=10n to=$&t_cross
meas tran v_cross find v(inp) at=$&t_cross
let cin_ff = q_in / v_cross * 1e15
echo "cin_ff = $&cin_ff"
echo "idd_ua = $&idd_ua"

* RECOVERY
* As in the oscillator: the input has settled 50 mV above the threshold, the
* switch discharges it in about 10 ns, it rests at 0 V for the other half
* period, then ramps again. OUT must fall well inside that rest, and the
* delay on the next ramp is the one the loop sees.
set halfv = $&half_out
alterparam vin = 0
reset
let vhigh = v(inm)[0] + 0.05
set vhigh = $&vhigh
let rampend = 610e-9 + v(vdd_cmp)[0] / 2 / 1.2e6
set rampend = $&rampend
let vramp = v(vdd_cmp)[0] / 2
set vramp = $&vramp
alter @Vin[pwl] = [ 0 $vhigh 100n $vhigh 110n 0 610n 0 $rampend $vramp ]
tran 0.1n 1.5u
meas tran t_fall when v(out)=$halfv fall=1
meas tran t_cross2 when v(inp)=v(inm) rise=1 from=600n
meas tran t_out2 when v(out)=$halfv rise=1 from=600n
let recovery_ns = (t_fall - 100e-9) * 1e9
let delay_after_rest_ns = (t_out2 - t_cross2) * 1e9
echo "recovery_ns = $&recovery_ns"
echo "delay_after_rest_ns = $&delay_after_rest_ns"
.endc
.end
