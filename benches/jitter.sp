* period jitter estimate from comparator and ladder noise
* one fc_comparator at its trip point on the oscillator's own fc_ladder

* Estimate only: ngspice has no periodic noise analysis, so the rms noise at
* the comparator input, ladder included, from a .noise run at the crossing is
* divided by the ramp slope. Two independent crossings make up one period.
* The timing resistor's noise reaches the period through the charging current
* and is not included.

.param t_charge = 480n
.param period = 1u
.param vin = {vdd/3}

* Control code cannot read a .param, so both times are carried on nodes
Vcharge charge_time 0 {t_charge}
Vperiod period_time 0 {period}

* SUPPLIES
Vcmp vdd_cmp 0 {vdd}
Vladder vdd_ladder 0 {vdd}
Vfixture vdd_fixture 0 {vdd}

* ENABLE
Ven en_source 0 {vdd}
Ren en_source en 1k

* REFERENCE
Xladder vdd_ladder 0 en vref fc_ladder

* BIAS
Xbias vdd_fixture 0 en pgc fc_cbias

* RAMP NODE
Vin in_source 0 dc {vin} ac 1
Rin in_source ramp 1k
Xcaps ramp cb 0 fc_caps
Rcb cb 0 1k

* COMPARATORS
* The second comparator loads VREF as in the oscillator, its input held low
Xdut vdd_cmp 0 en ramp vref pgc out fc_comparator
Xidle vdd_cmp 0 en cb vref pgc out_idle fc_comparator

* LATCH INPUT LOADS
XMloadp load out vdd_fixture vdd_fixture sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMloadn load out 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMidlep load_idle out_idle vdd_fixture vdd_fixture sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMidlen load_idle out_idle 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.control
set num_threads=1
set sparse
save vdd_cmp ramp vref xdut.v2 charge_time period_time

* TRIP POINT
* Sweeps of 5 mV, 50 uV and 1 uV steps, each around the answer of the one before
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

* SLOPE
op
let slope = v(vref) / v(charge_time)
set slope = $&slope
let period = v(period_time)
set period = $&period
let vref_v = v(vref)
let slope_v_per_us = slope * 1e-6
echo "vref_v = $&vref_v"
echo "slope_v_per_us = $&slope_v_per_us"

* NOISE
noise v(xdut.v2) Vin dec 20 10 10meg
let vn_uvrms = inoise_total * 1e6
let period_jitter_pct = sqrt(2) * inoise_total / $slope / $period * 100
echo "vn_uvrms = $&vn_uvrms"
echo "period_jitter_pct = $&period_jitter_pct"
.endc
.end
