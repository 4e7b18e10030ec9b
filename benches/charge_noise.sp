* charging-current noise and the period-jitter estimate of every source
* fc_ladder, fc_ota, fc_iref and fc_trim at code 100000 into IOUT held at VREF/2

* Ramp time as in the jitter bench, the half period less the loop delay
.param t_charge = 480n
.param period = 1u
.param vin = {vdd/3}

* Control code cannot read a .param, so both times are carried on nodes
Vcharge charge_time 0 {t_charge}
Vperiod period_time 0 {period}

* SUPPLIES
Vbias vdd 0 {vdd}
Vcmp vdd_cmp 0 {vdd}
Vladder vdd_ladder 0 {vdd}
Vfixture vdd_fixture 0 {vdd}

* ENABLE
Ven en_source 0 {vdd}
Ren en_source en 1k

* BIAS CORE
Xladder_bias vdd 0 en vref fc_ladder
Xota vdd 0 vref fb vg pg fc_ota
Xiref vdd 0 en vg fb pg_iref fc_iref
* The whole chain's current, read where it enters fc_iref
Vchain pg pg_iref 0

* TRIM PINS
* Code 100000, through the pins' 1 kohm source resistance
Vt0 t0_drive 0 0
Vt1 t1_drive 0 0
Vt2 t2_drive 0 0
Vt3 t3_drive 0 0
Vt4 t4_drive 0 0
Vt5 t5_drive 0 {vdd}
Rt0 t0_drive t0 1k
Rt1 t1_drive t1 1k
Rt2 t2_drive t2 1k
Rt3 t3_drive t3 1k
Rt4 t4_drive t4 1k
Rt5 t5_drive t5 1k

* CHARGE PATH
* PHA is held on, so IOUT reaches CA through its steering switch, and CA is
* held at the middle of the ramp. The noise current into Vhold is IOUT's.
Xtrim vdd 0 en pg t0 t1 t2 t3 t4 t5 iout fc_trim
Xswitches vdd 0 iout ca cb pha pha_b phb phb_b fc_switches
Vpha pha_drive 0 {vdd}
Vphb phb_drive 0 0
Rpha pha_drive pha 1k
Rphab 0 pha_b 1k
Rphb phb_drive phb 1k
Rphbb pha_drive phb_b 1k
Vhold ca 0 {vdd / 6}
Hsense isense 0 Vhold 1

* TIMING RESISTOR PROBE
* ngspice runs the res_xhigh_po body as a behavioural source, which makes no
* noise (1.5 nV/rtHz for a 32 kohm piece against 23 nV/rtHz from 4kT/R).
* measure.jitter_total adds the body's 4kT/R through the reach of this probe,
* the noise input: a current across the whole timing resistor is the Norton
* form of a noise voltage anywhere in the chain. No current at DC.
Iprobe fb 0 dc 0 ac 1

* COMPARATOR FIXTURE
* As the jitter bench: one fc_comparator at its trip point on its own
* fc_ladder and its own fc_cbias
Xladder vdd_ladder 0 en vref_cmp fc_ladder
Xbias_cmp vdd_fixture 0 en pgc_cmp fc_cbias
Vin in_source 0 dc {vin} ac 1
Rin in_source ramp 1k
Xcaps ramp ramp_idle 0 fc_caps
Rramp_idle ramp_idle 0 1k
Xdut vdd_cmp 0 en ramp vref_cmp pgc_cmp out fc_comparator
Xidle vdd_cmp 0 en ramp_idle vref_cmp pgc_cmp out_idle fc_comparator
XMloadp load out vdd_fixture vdd_fixture sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMloadn load out 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMidlep load_idle out_idle vdd_fixture vdd_fixture sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMidlen load_idle out_idle 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* FALSE OPERATING POINT
* The res_xhigh_po body has false solutions at hundreds of volts. The bias
* loop starts near its own solution, and a run that lands elsewhere fails.
.nodeset v(vref)={vdd / 3} v(fb)={vdd / 3}

.control
set num_threads=1
set sparse
set filetype=binary
save all

* TRIP POINT
* Bisection on operating points. A DC sweep here takes gmin steps at every
* point and costs about 0.35 s of CPU a point with the charge path in the deck.
op
let half = v(vdd_cmp) / 2
set half = $&half
set low = 0.4
set high = 0.8
repeat 22
  let middle = ($low + $high) / 2
  set middle = $&middle
  alter Vin dc = $middle
  destroy all
  op
  if v(xdut.v2) > $half
    set low = $middle
  else
    set high = $middle
  end
end
if $low = 0.4
  echo "Error: no trip point above 0.4 V"
  quit 1
end
if $high = 0.8
  echo "Error: no trip point below 0.8 V"
  quit 1
end
let trip = ($low + $high) / 2
set trip = $&trip
echo "trip = $trip"
alter Vin dc = $trip
destroy all

* OPERATING POINT
op
if abs(v(fb) - v(vref)) > 0.01
  echo "Error: bias loop off its operating point"
  quit 1
end
let iout_a = abs(v(isense))
let vref_volts = v(vref_cmp)
let fb_volts = v(fb)
let split_volts = v(xiref.rsplit)
let middle_volts = v(xiref.rx1)
let chain_a = i(Vchain)
let ramp_s = v(charge_time)
let period_s = v(period_time)

* TIMING RESISTOR
* Labelled nets of fc_iref only, since its devices are renamed once it is
* drawn; measure.jitter_total splits the chain current between the two
* parallel branches from the schematic's segments.
write charge_noise_op.raw iout_a vref_volts fb_volts split_volts middle_volts chain_a ramp_s period_s
let iout_ua = iout_a * 1e6
echo "iout_ua = $&iout_ua"
echo "vref_v = $&vref_volts"

* COMPARATOR AND LADDER
noise v(xdut.v2) Vin dec 20 10 10meg
let vn_uvrms = inoise_total * 1e6
echo "vn_uvrms = $&vn_uvrms"
setplot previous
wrdata comparator_noise.txt inoise_spectrum

* CHARGING CURRENT
* One summary point per frequency, so the spectrum plot holds every source
noise v(isense) Iprobe dec 20 10 10meg 1
setplot previous
write charge_noise.raw
.endc
.end
