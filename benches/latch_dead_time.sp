* fc_latch dead time between the phases, set inputs from comparator-like pulses

* SUPPLIES
Vdd vdd 0 {vdd}
Vfixture vdd_fixture 0 {vdd}

* ENABLE
Ven en_source 0 pwl(0 0 50n 0 51n {vdd})
Ren en_source en 1k

* SET PULSES
* Each comparator output rises at its crossing and falls once its node has been
* discharged, about 25 ns later. The NOR output stage is modelled as 5 kohm.
Vseta seta_source 0 pwl(0 0 200n 0 202n {vdd} 225n {vdd} 227n 0 400n 0 402n {vdd} 425n {vdd} 427n 0)
Vsetb setb_source 0 pwl(0 0 100n 0 102n {vdd} 125n {vdd} 127n 0 300n 0 302n {vdd} 325n {vdd} 327n 0)
Rseta seta_source seta 5k
Rsetb setb_source setb 5k
Cseta seta 0 10f
Csetb setb 0 10f

Xdut vdd 0 en seta setb pha pha_b phb phb_b q run fc_latch

* SWITCH GATES
* Steering switches w=1 and discharge switches w=2, channels at VREF
Vchannel channel 0 {vdd / 3}
XMsa channel pha channel 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsb channel phb channel 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMda 0 pha_b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdb 0 phb_b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cpha pha 0 10f
Cphb phb 0 10f
Cpha_b pha_b 0 10f
Cphb_b phb_b 0 10f

* Q AND RUN LOADS
* The output buffer's gate input on Q, and the wiring to every block's EN on RUN
XMqp qn q vdd_fixture vdd_fixture sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMqn qn q 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Cq q 0 5f
Crun run 0 100f

* LATCH STATE AT THE OPERATING POINT
* With EN low the RUN latch holds whatever Q gave it, so Q and RUN start low,
* as in the whole-circuit benches
.ic v(q)=0 v(run)=0

.control
set num_threads=1
save pha phb q run vdd seta setb
tran 0.02n 500n 0 0.05n
let half = v(vdd)[0] / 2

* A failed measure keeps its old value, so each starts negative
let ab1 = -1
let ab2 = -1
let ba1 = -1
let ba2 = -1
meas tran ab1 trig v(phb) val=$&half fall=1 targ v(pha) val=$&half rise=1
meas tran ab2 trig v(phb) val=$&half fall=2 targ v(pha) val=$&half rise=2
meas tran ba1 trig v(pha) val=$&half fall=1 targ v(phb) val=$&half rise=2
meas tran ba2 trig v(pha) val=$&half fall=2 targ v(phb) val=$&half rise=3
meas tran run_high find v(run) at=90n

* SET TO PHASE FALL
* Part of the loop delay, printed to compare with the schematic
let set_a = -1
let set_b = -1
meas tran set_a trig v(seta) val=$&half rise=2 targ v(pha) val=$&half fall=2
meas tran set_b trig v(setb) val=$&half rise=2 targ v(phb) val=$&half fall=2
meas tran q_end find v(q) at=480n

* FIGURES
let dead_ab_ns = 1e9 * min(ab1, ab2)
let dead_ba_ns = 1e9 * min(ba1, ba2)
echo "dead_ab_ns = $&dead_ab_ns"
echo "dead_ba_ns = $&dead_ba_ns"
if (set_a > 0) & (set_b > 0)
  let set_to_pha_ns = 1e9 * set_a
  let set_to_phb_ns = 1e9 * set_b
  echo "set_to_pha_ns = $&set_to_pha_ns"
  echo "set_to_phb_ns = $&set_to_phb_ns"
end
if (ab1 > 0) & (ab2 > 0) & (ba1 > 0) & (ba2 > 0) & (run_high > half) & (q_end < half)
  let dead_time_ns = min(dead_ab_ns, dead_ba_ns)
  echo "dead_time_ns = $&dead_time_ns"
end
.endc

.end
