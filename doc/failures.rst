Design failures
===============

Each entry is a failure met while building the design, with its cause and the fix.

alterparam could not reach the kit's sheet resistance
-----------------------------------------------------

The drift bench restores the res_xhigh_po body coefficient by changing
``sw_sky130_fd_pr__res_xhigh_po_rs`` at the run's temperature. ``alterparam``
reported the parameter as not found, and a ``.param`` of the same name in the
deck, before or after the kit's files, left the resistance unchanged.

- Cause: ngspice's ``alterparam`` matches ``name=`` with no space before the
  sign, and the kit's parameter file writes ``name = value``.
- Fix: the bench points its header at a run-time copy of the corner's resistor
  parameter file, in the run folder, that differs only in that spacing.
  ``alterparam`` then reaches the line, and a lone 0.35 x 10 um resistor read
  57.38 kohm at 125 C against 57.38 kohm from the card.

The timing resistor settled at hundreds of volts
------------------------------------------------

The first whole-circuit runs at codes 16 and 48 gave no clock. The operating
point had FB at 21 V and the res_generic_po chain at -447 V, with 5.4 mA
circulating through the timing resistor and the FB pull-down.

- Cause: the kit's res_xhigh_po body resistance is ``rbody`` times
  ``1 - bp2 + bp2*sqrt(1 + (bq2*|V|*Efac)^2)`` with a negative ``bp2``. Above
  about 130 V across a 20 um body the factor turns negative, and a direct Newton
  start can land on that branch of a loop that contains the resistor. With the
  resistor foot opened by EN the whole chain floated and FB read 27 kV.
- Fix: EN low now opens the pass device's drain and holds FB at VSS, so the
  chain never floats, and every simulation starts with gmin stepping
  (``noopiter``), which follows the low-voltage branch. The bias bench reports
  FB - VREF, so a false operating point shows as a missed figure.

Native pass device conducting with EN low
-----------------------------------------

With EN low and VG at VSS, about 0.95 uA still flowed from PG through the pass
device into the timing resistor.

- Cause: nfet_03v3_nvt has a negative threshold without body bias, so it
  conducts at VGS = 0.
- Fix: an lvt PMOS switch in the pass device's drain, off while EN is low. It
  drops 9 mV at tt and 23 mV at slow_cold.

Start-up pull-up current
------------------------

The first start-up pull-up (pfet_01v8, w=0.42, l=20, gate on the inverted
enable) drew about 0.5 uA while running. A longer device has no model in the
kit. The pull-up is now gated by VG through a series device, which brings the
standing current to about 30 nA.

OTA phase margin
----------------

With the larger OTA input pair the load-mirror pole sat near 4 MHz while the
loop crossed at 9 MHz, for 24 degrees of margin. A 1.5 pF MIM capacitor on the
OTA output brought the crossover to about 0.5 MHz and the margin to 81 to 85
degrees. That OTA has since been replaced by the two-stage one below.

OTA gain under 60 dB
--------------------

A five-transistor OTA reached 41 to 45 dB in the loop, against the 60 dB that
the drift budget assumes. Input pair lengths from 2 to 20 um and load lengths
from 4 to 20 um were tried. The output conductance of the kit's devices at the
drain voltages that headroom allows set the limit.

- Fix: a second, inverting stage (an NMOS drive of two load units against 12
  PG units), Miller compensation through about 140 kohm of res_high_po, and
  the first stage's inputs swapped to keep the loop's sign. In the
  clean-clone run at commit 236e416 the loop bench reads 88.3 to 93.2 dB and
  the bias bench at most 0.006 mV of FB - VREF.
- A first two-stage version, with a 20-unit tail, a 10-unit second stage and
  1.8 pF of Miller capacitance, settled in 5.5 us at slow_cold, against 5 us.
  The capacitor coupled the first stage's start-up swing into VG, and the
  0.5 uA second stage pulled VG back only slowly. A smaller w=8 pair and 12
  units in each stage settle in 3.8 us.
- Without a clamp, VG rails at VDD when the first stage saturates, and the
  loop bench's operating point then reached the resistor's false solution in
  10 of 135 perturbed runs, against 2 of 135 for the five-transistor OTA. A
  narrow, long lvt clamp from OUT to VSS, gated by the mirror node, brings it
  to 3 of 135. A shorter clamp leaked enough at ff and 125 C to cut the gain
  to 67.6 dB. The loop bench now also sets VREF and FB near VDD/3 before its
  operating point and fails when FB is off VREF.
- The loop bench took its reference phase at 1 Hz, where the two-stage OTA's
  phase has already turned by 1 to 3 degrees, so it overstated the margin by
  that much. It now measures from the nearest multiple of 180 degrees.

Wide mirror devices carry the wrong current
-------------------------------------------

A single ``w=56 l=4`` tail carried 1.78 uA instead of the 2.9 uA of 56 units,
about a third low, because of the kit's narrow-width terms. Every PG mirror is
now written as ``w=1`` units with the kit's multiplier, which gives the exact
ratio.

Comparator delay
----------------

The first comparator took 89 ns from the ramp crossing to its output. The load
mirror (nfet_01v8, w=4, l=20) has about 455 fF of gate capacitance at about
10 uS, so the mirrored side lags by tens of ns. A tail of 100 units brought the
delay to 63 to 72 ns. A shorter load raises the input-referred flicker noise of
the NMOS load, so the delay is kept and R is centred with it.

Comparator pair in triode at tt
-------------------------------

With w=2, l=20 loads the load diode sat at 0.97 V, leaving the input pair
62 mV of Vsd and a -19 mV offset. Loads of w=4 fix it at no flicker cost,
because gm squared over WL is unchanged in strong inversion.

Comparator without a trip point at fast_hot
-------------------------------------------

With the pair's wells on the tail node, the lvt pair needs only about 0.23 V of
VSG at ff and 125 C, so the tail sat at the mirror's gate voltage and the bench
found no trip point. The pair's wells now go to VDD, which leaves 189 mV of
pair Vsd at fast_hot and 329 mV of tail Vsd at slow_cold.

Off trim units leaking into IOUT
--------------------------------

With a single series switch per unit, an unselected unit's drain floated up to
VDD and the off lvt switch leaked 2.9 nA at tt and 0.87 uA at ff and 125 C, so
the span fell to 1.80 at tt. Each unit now has a second lvt switch that steers
it to VSS while its bit is off, so every off switch sees a negative VSG.

Trim monotonicity under mismatch
--------------------------------

With a ``w=1 l=4`` mirror unit (5.6 to 6.3% current mismatch at 52 nA) the
major-carry step had a sigma of about 0.48 LSB. At tt the smallest of 8 samples
was +0.042%, and one sample at slow_cold stepped backwards (-0.22%). The unit
is now ``w=1 l=8`` (3.7%) for the trim, the PG diode and every mirror on PG.

DAC bench convergence
---------------------

A DC sweep of the ramp voltage through the trim mirror and steering switch
needed gmin stepping at almost every point. The bench now ramps CA in a slow
transient, which is about six times cheaper. ``meas ... to=$&var`` is not
substituted inside ``.control``, so the window ends at a breakpoint at a
literal time instead.

Ringing and step size in whole-circuit transients
-------------------------------------------------

At ff and code 6 one trim run measured 1.31 MHz where codes 5 and 4 gave
0.99 and 0.98 MHz. Q fell for 2 ns half-way up a ramp, and the latch nodes
alternated by about 0.2 V from one time step to the next.

- Cause: trapezoidal integration rings on the fast latch and driver nodes.
- Fix: Gear integration for every run. The same deck then gave ten even periods
  and ran faster. The frequency still moves with the largest time step
  (1.0026, 1.0036, 1.0072 and 1.0091 MHz at 1, 2, 4 and 8 ns), so whole-circuit
  transients use a 2 ns limit, within 0.1% of the 1 ns result.

Comparator pair in triode while its input rests at 0 V
------------------------------------------------------

The drift runs at ss, 125 C, 1.62 V and at ff, 125 C, 1.62 V (crossings that
the corners alone do not reach) gave -5.1% and 6.4 MHz. In the comparator
bench at ff, 125 C, 1.62 V the pair had 43 mV of Vsd, an offset of -55 mV, and
OUT rose 245 ns before the crossing.

- Cause: the ``nfet_01v8`` mirror load, ``w=4 l=20``, needed a VGS of 0.89 V
  for the 9 uA tail at ff and 125 C, which put the D1 node level with the
  tail. With the input at 0 V the 70 um pair sat in triode, and its gate drew
  charge from the timing node that moved with temperature: the input
  capacitance was 354 fF at -40 C and 704 fF at 125 C at tt, a 4% swing of
  C_node on its own.
- Fix: an ``nfet_01v8_lvt`` load, ``w=6 l=14``, whose lower VGS and lower
  flicker noise allow a shorter device, and a ``w=16 l=2`` pair, whose larger
  VSG keeps it in saturation from 0 V up. The input capacitance is now 50 to
  81 fF over the three corners, the offset -1.1 to -2.3 mV, and the pair keeps
  385 mV of Vsd at ff, 125 C, 1.62 V. The bench now also rests the input at
  0 V after a discharge before its second ramp, as in the oscillator, and
  prints the recovery time and the delay after that rest.
- The smaller input capacitance made the timing node 0.5 pF smaller, so R was
  centred again, at 105.5 kohm.

Comparator delay against the loop-delay budget
----------------------------------------------

The plan's budget is 20 ns for comparator, latch, driver and switch
together. The comparator alone takes 61 to 68 ns on the standard ramp
(comparator_noise bench, schematic, three corners).

- Cause, as first read: the flicker corner of the mirror load, referred to
  the input, falls as 1/L^2, while its gate area grows as L^2. Doubling the
  tail current took the delay from 67.5 to 63.5 ns only. The delay was first
  kept, and R was centred with it.
- The drift failure below showed that the delay moves with the supply. The
  real cause is the state before the crossing: the mirror pulls V1 down to
  0.05 to 0.1 V, so the output side of the mirror sits in triode, its whole
  gate-to-channel capacitance hangs on the diode node, and V1 has about
  0.5 V to climb after the crossing.
- Degenerating a shorter load alone (lvt ``w=12 l=4``, 40 kohm of
  res_xhigh_po in each source) left the delay at 61 to 64 ns, since the
  output side stayed in triode, and a DC sweep at ss, -40 C, 1.98 V landed
  the res_xhigh_po body on its negative-resistance branch. The load
  resistors are res_high_po.
- A clamp from TAIL to V1 gated by V2 gave 8 to 15 ns, but V2 then settled
  at V1 plus the clamp's VGS, which at ff, 125 C, 1.98 V drifted to about
  1.57 V well before the crossing, so the output NOR drew 14 uA and OUT crept
  up early.
- Fix: a clamp from TAIL to V1 whose gate is a replica stack (a clamp replica
  on a replica of the second-stage device at a quarter of its trip density,
  fed by two PG units). It holds V1 just under the second stage's trip, so
  the mirror stays saturated. With the degenerated ``w=12 l=2`` load the
  comparator_noise bench in the clean-clone run at commit 236e416 reads 13.4
  to 19.8 ns over the three corners. A probe of the oscillator at slow_cold,
  with R still at 105 kohm, put the comparator at 18.5 ns at 1.62 V and
  11.8 ns at 1.98 V (it took 82.0 and 57.4 ns). The clamp still carries a little current at the
  trip, which sets the offset near -3.4 mV.

Sizing model against the comparator bench
-----------------------------------------

``scripts/size_comparator.py`` reads the flicker corner of the chosen sizes
(pair ``w=16 l=2``, lvt load ``w=6 l=14``, before the load was degenerated)
as 12.6 kHz at tt; the comparator_noise bench, whose ``.noise`` runs the
whole comparator, read 5.8 kHz at tt and 6.7 kHz at ss, -40 C. For the
degenerated ``w=12 l=2`` load the script reads 9.9 kHz and the bench, in the
clean-clone run at commit 236e416, 5.8 kHz at tt.

- Cause, in part: the model's white floor leaves out the second stage and
  the bias, so it is lower than the bench's (31.5 against 41.7 nV/rtHz), and
  its KF is fitted on lone devices with their bodies and drains at fixed
  voltages. The rest of the gap was not traced.
- Fix: none to the model. Its target, 13 kHz, is stated on its own scale,
  and the bench judges the specification's 10 kHz at every corner.

Drift at 125 C and 1.62 V
-------------------------

With the comparator above and the resistor's slope nulled at 27 C, the drift
bench (schematic, nominal) read -3.96% at tt, -4.41% at ff and -3.38% at ss
for 125 C, 1.62 V, and +1.29%, +1.79% and +1.45% for -40 C, 1.98 V.

- Cause: the supply alone moves the frequency by -1.1% at 1.62 V and +1.1%
  at 1.98 V (osc bench at tt, 27 C: 1.0277, 1.0393 and 1.0504 MHz), because
  the loop delay follows 1/VREF. The rest of the loop, with the resistor's
  curvature (+1.27% of R at 125 C), lowers the frequency by about 2.9% at
  125 C and raises it by about 0.2% at -40 C.
- Fix: the resistor's slope is nulled at 90 C instead (R_generic/R_xhigh of
  2.12). Its -179 ppm/K at 27 C moves R by -0.39% at 125 C and +1.84% at
  -40 C against 27 C, which the hand estimate puts at about -2.6% worst
  at 125 C and about -2.1% at -40 C and 1.62 V. The drift rows judge it.

Drift at -40 C and 1.62 V on the slow corner
--------------------------------------------

With the slope nulled at 90 C the whole signoff run at commit 5af4ad8
(schematic, nominal and eight mismatch samples at tt) met the drift row everywhere but one point: -4.48% at ss,
-40 C, 1.62 V, where the estimate had been about -2.1%. The worst hot point
became -3.00% (ff, 125 C, 1.62 V).

- Cause: at ss and -40 C the frequency moves 4.7% between 1.62 and 1.98 V,
  twice as much as at 27 C. A probe of the oscillator at that corner put the
  comparator at 82 ns from crossing to output at 1.62 V and 57 ns at 1.98 V.
  At the crossing, the mirror's diode node (1.4 pF of load gate) must move
  about 25 mV, and only the small differential current that the ramp has
  built up drives it. Both that current and the ramp slope follow VREF, so
  the delay grows as the supply falls.
- Putting the ramp on the pair's output side, with one more inverter, gave
  73.5 and 52.8 ns only.
- Fix: the clamped comparator (see the comparator delay entry) moves the
  supply term to about -0.4% at 1.62 V. With the smaller loop delay the rest
  of the loop drifts less, so the slope of R is nulled at 50 C instead of
  90 C and R is centred again at 116.5 kohm. The clean-clone run at commit
  236e416 reads -2.59 to +0.41% over the 18 nominal points (worst at ss,
  -40 C, 1.62 V) and -2.06 to -0.21% over the 32 mismatch points. What
  remains is mostly the resistor's curvature, which lowers the frequency at
  both ends, so the 1.5% stretch row is still missed.

False operating points of the timing resistor
---------------------------------------------

The res_xhigh_po body's resistance turns negative above about 155 V across
it, so the circuit has false operating points with the timing resistor's
nodes at hundreds of volts. They showed up in three ways.

- With the planted fault (one extra unit in the 32-unit trim group), the dac
  bench lost the bias loop at slow_cold, codes 9 and 56 to 58, with both gmin
  and source stepping, so the fault run gave no value. A node set of VDD/3 on
  VREF and FB cured slow_cold, but the next run failed at tt, code 0, and in
  one mismatch sample at code 4.
- In one mismatch sample of the drift run (tt, -40 C, 1.62 V) the whole
  oscillator at code 48 never started: its operating point with EN low had
  FB at -1.2 V and the resistor's first node at 480 V.
- Fix: the dac bench now brings every code up from EN low, as the chip does,
  and every deck that starts with EN low (osc, startup, bias, dac and the
  trim and drift runs) holds FB and the res_xhigh_po nodes at VSS with
  ``.ic`` for the operating point only. Their true values there are within
  20 uV of VSS. The fault run then reads a 1.92% step at tt and slow_cold,
  and every mismatch sample gives a value.
- With only the resistor held, the whole-circuit operating point often
  solved to a state with the latch set and RUN high while EN was low, a state
  that the clamp made consistent by starving the bias. Once, after a latch
  change, that state sent a 13 ns runt to CLK as EN rose. RUN and Q are now
  held low with the resistor, which is their true state with EN low. The
  loop bench, whose operating point has EN high, keeps a node set and fails
  when FB is off VREF.
- With R centred at 113.6 kohm, two of eight mismatch samples of the dac
  bench at slow_cold (seeds 3 and 5, ``make mismatch-corners`` at commit
  8a62c6c) lost the bias loop at codes 1 and 39. The operating point was
  right, but 2.2 us into the start-up transient a rejected step was retried
  with a tiny step that landed FB at 8.5 V, and FB then ran away to 14 kV
  along the resistor's false branch. The dac bench now runs with
  ``reltol=1e-4``, which ran both samples through all 64 codes and costs
  about 1.5 times the CPU of that bench (79 s against 53 s for one run).

Latch falling back after a short set pulse
------------------------------------------

In one mismatch sample of the drift run (tt, 125 C, 1.62 V) one period was
543 ns against 1016 ns for the others, and the row read +15.9%. SETB rose, Q
rose to 1.4 V, and then fell back without SETA, so CB charged a second time.

- Cause: the phase logic followed Q. Q rising ended PHB at once, CB was
  discharged, and the comparator, now fast, dropped SETB before QB had
  fallen through its three series NMOS. With SETB gone the latch returned to
  its old state.
- First fix: the phases followed the latch's second output to move (PHA
  ended on QN rising, PHB on QBN rising). That sample then ran at 1021 ns
  every period, but another (tt, -40 C, 1.98 V) stopped after three periods
  with Q at 0.85 V and QB at 0.89 V. QBN had switched while QB was still near
  the latch's metastable level, so the set pulse ended there and the latch
  stayed balanced, which ngspice, without noise, holds for ever.
- Second fix: QN and QBN from skewed inverters (weak ``w=0.42 l=1`` PMOS)
  that switch at 0.61 to 0.71 V, below the metastable level of 0.72 to
  0.93 V. Both samples then ran steadily, but at ss, -40 C, 1.62 V single
  periods came 130 ns long, and the drift run read -5.37% there.
- Fix: the phases follow Q and QB again, and a capacitor's discharge
  (PHA_B, PHB_B) starts only once its phase has been low for the dead-time
  delay, through a NOR of the phase and its delayed copy. The comparator
  holds its set input for that time, so the latch completes its flip. The
  discharge still stops one gate after its phase starts, ahead of the
  steering switch. Rerun with this latch, both samples run at a steady
  period, and the clean-clone run at commit 236e416 gives a value at all 32
  mismatch points of the drift rows (-2.06 to -0.21%).

Comparator bias line settling for microseconds at slow_cold
-----------------------------------------------------------

In a 14 us osc run at slow_cold (schematic, ``signoff sim`` at commit
dcc457c) the period was still falling by
0.25% a cycle at the end of the run, 1.261 us at 2.8 us and 1.220 us at
13.8 us, so no settled figure could be taken by stopping a few periods after
start-up.

- Cause: each comparator takes PG through a pass gate onto its own bias line
  PGL, which carries about 10 pF of tail, replica and load gates. The pass
  gate was a pair of minimum standard-threshold devices with only 0.75 to
  0.87 V of drive at ss, -40 C, 1.62 V. PGL started at VDD and was still
  11 mV above PG 14 us after EN, so both comparators ran short of tail
  current and slowed as PGL came down. The PG diode's current drifted by
  0.85% over the same time while FB stood still.
- Fix: an lvt pass gate, nfet_01v8_lvt w=2 and pfet_01v8_lvt w=4 l=0.35. In
  the same run the period is within 0.2% of its final value 6 us after EN.
  The drift bench at ss, -40 C, 1.62 V then read -1.70% (``signoff sim`` at
  slow_cold with fc_caps and fc_switches extracted), where the clean-clone
  run at commit 236e416 had read -2.59% on the schematic.

Comparator delay after extraction
---------------------------------

The first drawn comparator took 19.7, 17.9 and 24.0 ns at tt, slow_cold and
fast_hot (comparator_delay bench, extracted, ``signoff sim`` on the fc_comparator
configuration while it was drawn), against 15.5, 13.4 and 19.7 ns on the
schematic. That left nothing of the 20 ns loop-delay budget for the
latch, driver and switch at tt.

- Cause: wiring on the high-impedance nodes. V2 carried 13.4 fF, because the
  32 second-stage load units were spread through the unit array, and D1 and
  V1 carried 11.3 and 9.6 fF. Drain wires running along whole device widths
  also coupled to the PGL gate poly. The extracted netlist with its wiring
  capacitance removed read 19.3 ns at fast_hot, so the devices matched.
- Fix: the second-stage load is a block of its own beside XMcs and the output
  gate, with V2 on one short li line, and the pair, mirror and XMcs drains
  are contacted only at the end nearest their wire. V2, D1 and V1 now carry
  4.0, 6.6 and 5.9 fF, and the delay was 16.5, 14.6 and 21.0 ns in the same
  kind of run. With R centred again (below) the PG fixture current rose, and
  the clean-clone CI run at commit c90a688 reads 16.3, 14.4 and 20.7 ns. The
  cell's row holds it under 22 ns.

Slow corner past code 61 after extraction
-----------------------------------------

With the three cells extracted and R still at 116.5 kohm, the trim bench
(``signoff sim`` at each corner, commit f9f5f09) fitted codes 5.41, 30.06 and 61.81 at
fast_hot, tt and slow_cold, so ``trim_code_margin`` failed at slow_cold.

- Cause: the extracted cells add about 57 fF of wiring to each timing node
  and 10 fF of comparator input wiring, 1.6% of C_node, which moves every
  code up by about 1.5.
- Fix: R is centred again so that both ends keep the same share of the
  mirror ratio in hand, a factor of 0.975, which gives 113.6 kohm at 27 C.
  The trim bench then fitted 3.41, 27.50 and 58.34 (``signoff sim`` at commit
  8a62c6c), and the clean-clone CI run at commit c90a688 found codes 3, 28
  and 58.

Timing node measured with the steering switch on
------------------------------------------------

The first node fit gave C_node = 2.80 pF at tt, where the eight MIM units
alone hold about 4.0 pF (``signoff sim`` of a scratch fit bench before
commit 7fa6c2c).

- Cause: IOUT was driven by a copy of the ramp so that the IOUT network
  would take its charge from its own source. With the steering switch on,
  that source also fed CA through the switch, and only about 70% of CA's
  charge came through the source that was measured.
- Fix: the node fit holds the steering switch off with IOUT at VSS, so only
  the switch's CA-side junction and overlap stay on the node. The fit then
  read 4.12 pF at tt. The switch channel left out with it is about 1 fF.

Model loop delay read from the ramp's overshoot
-----------------------------------------------

The first delay fit took t_d as C_node times the overshoot of the ramp after
its crossing, divided by I(code). Against the transistors at code 32 and
1.8 V, the model read +0.59% at tt, +0.55% at slow_cold and +1.12% at
fast_hot (``signoff sim`` of the same scratch bench), so model_agreement
would have failed at fast_hot.

- Cause: as the comparator's input pair switches over, its gate charge
  moves onto the timing node, so the overshoot understates the charge that
  the steering switch passed after the crossing. The delays read 13.9, 15.2
  and 14.7 ns, where the transistors' half periods imply 16.7, 18.7 and
  18.8 ns.
- Fix: t_d runs from the crossing to the steering phase's mid-rail fall,
  which is where the current into that capacitor stops. The same runs then
  gave 16.0, 15.8 and 18.7 ns, and the model read +0.15, +0.46 and +0.05%.
  The time to the start of the other ramp (19.3, 20.7 and 21.5 ns) is
  printed beside it but not used, because the trim current charges the
  IOUT network during the dead time, and that charge passes to the next
  capacitor rather than being lost.

Model sweep cut short at slow_cold
----------------------------------

The first run of the sweep (``signoff sim sweeps/model_sweep.toml`` before
commit 7fa6c2c) stopped at slow_cold, reporting code 60 as not settled, while
tt and fast_hot finished.

- Cause: the whole-circuit transient had a fixed bound of 80 us, set when a
  trim search ran at most five codes. The sweep runs ten codes in one
  transient, and at slow_cold's 1.3 us period the tenth code started past
  the bound.
- Fix: the bound is 25 us for each code of the transient, the same time
  that each code already had to settle.

Resumed transients read the frequency 0.12% high
------------------------------------------------

The first cut of the settled-bias start kept the old stop-and-resume loop, in
which Python stops ngspice every 0.5 us to look at CLK. At tt, 27 C and code
27 it read 0.99609 MHz, where a straight 14 us run of the same circuit gives a
mean of 0.99462 MHz over twelve periods.

- Cause: every resumption restarts the time-step control, and with the largest
  step at 2 ns the period then locked onto a repeating step pattern that read
  0.99602 MHz for four periods running. The old start from EN rising hid the
  same error at 0.02 to 0.07%.
- Fix: a run from the settled bias now lasts a fixed length, set from the
  frequency that the fits predict, and is never resumed. It reads 0.99463 MHz
  for the same point, in 19 s of CPU against 43 s.

The delay fit's latch flipped at the comparator's enable
--------------------------------------------------------

With the bias started from a guided operating point, the model bench at
fast_hot and 1.62 V failed with "the ramp never crossed VREF".

- Cause: the delay fit enabled comparator B together with the latch. While its
  second stage comes up, the comparator's output is high for a few ns, and
  from the guided start that pulse set the latch, so CA charged instead of CB.
  From EN rising the same pulse came before the latch was released.
- Fix: the comparator in the delay fit takes the bias enable, as it does in the
  running oscillator, where it is never switched between ramps. t_d at tt
  moved from 15.48 to 15.75 ns, and both starts then gave the same crossing to
  5 ns.

Comparator bias: slow start-up and process spread
-------------------------------------------------

The comparators' tails now mirror fc_cbias, a beta multiplier in strong
inversion whose current goes as 1/(mobility R^2), instead of PG, which follows
VDD. Three attempts failed on the way (comparator_delay bench, extracted
comparator, and the cell's own start-up bench):

- A weak-inversion core gives only 1.48 times the current from -40 to 125 C,
  which left 6 ns of delay spread. A PMOS core gave 1.27 to 1.38 times.
- With K = 4 made of repeated w=1 units the current spread -18/+30% between ss
  and ff, about twice what holds the delay. K = 8 set by width, around a
  narrow w=0.42 diode, lets that diode's threshold offset the spread: -3.5/+11%.
- A 26-unit output diode with an lvt detector let the injector go before the
  loop had settled on about 20 pF of tail gates, and the current crept up for
  8.9 us at fast_hot. A 52-unit diode and a long standard detector (w=0.42,
  l=6) settle in 3.6 to 3.9 us.
- An extra lvt device at the resistor top, meant to add current when hot, sat
  inside the positive-feedback loop and ran away to 97 uA at 125 C.

The delay on the standard ramp now runs from 14.4 to 17.4 ns over -40, 27 and
125 C, 1.62 and 1.98 V and the three corners, against 11.9 to 23.0 ns before.
It still rises about 1.5 ns from 27 to 125 C, because the current that would
hold it must rise 2.2 times over the range and every reference tried flattens
when hot.

The resistor network's series chain ended in the air
----------------------------------------------------

The first netlist typed out for the corrected timing resistor ran its series
res_generic_po chain to ``rt15`` and hung the parallel pair from ``rsplit``, so
no current flowed through the pair.

- Cause: the script renamed the chain's last node to the split node after it
  had typed the series lines.
- Fix: the split node is named before the series lines are typed, and the
  script's test now checks that every inner node joins exactly two segments and
  the split node three. The runs made with the broken netlist were stopped and
  none of their figures is used.

Idle current through the reference's drain switch
-------------------------------------------------

With EN low the whole circuit drew 8.44 uA at fast_hot. The idle bench, which
now prints each block's share, put 2.47 uA of it in fc_iref.

- Cause: XMdrain, an lvt PMOS gated by ENB, had the whole supply across it at
  VSG = 0, because the native pass device still conducts into FB, which is
  held at VSS.
- Fix: a standard NMOS gated by EN in series with it. fc_iref then draws 9 nA
  at fast_hot. The rest of the idle current is leakage of off devices at
  VGS = 0, most of it in the CLK driver and the latch (datasheet).

Comparator sizing model against the bench
-----------------------------------------

The sizing script read a flicker corner of 10.08 kHz and held itself to 13 kHz
"on its own scale", 1.6 times the comparator_noise bench.

- Cause: its deck lost the pair's bias between plots, so an ``alter`` failed
  silently and KF was fitted at the wrong VSG. It simulated one unfingered
  device with its source at 1.2 V (the cell's is 1.258 V, in 4 um fingers, and
  the kit's models are binned by width), took the noise as 1/f (it falls as
  f^-0.88 for the lvt PMOS and f^-1.20 for the lvt NMOS), scaled the load's KF
  from l=6 to l=2, assumed a thermal excess factor of 1 (the kit gives 1.14 and
  2.20) and left out the clamp branch. Its tests used ``pytest.approx`` with the
  default absolute tolerance, under which any density passed.
- Fix: every device is fitted at its own bias and size from kit runs, the clamp
  is counted, and the tests set ``abs=0``. The script reads 6.14 kHz at tt
  against the bench's 5.45 kHz (extracted) and 5.96 kHz (schematic), and holds
  itself to 10 kHz.

ngspice's noise total read 4% high
----------------------------------

At 20 points a decade ngspice's ``inoise_total`` for the comparator read
134.4 uV, against 129.4 uV at 200 points a decade. The integral of the written
spectrum is 128.8 uV at both.

- Cause: ngspice integrates each source between points with its own
  interpolation.
- Fix: the total-jitter bench integrates the written spectrum on a fine
  power-law grid. The jitter bench keeps ngspice's total, which errs high.

A DC sweep for the trip point cost 245 s a corner
-------------------------------------------------

With the charge path in the same deck, every point of the trip-point DC sweep
of the total-jitter bench took gmin steps, about 0.35 s of CPU a point.

- Fix: a bisection on 22 operating points finds the same trip point in about
  11 s.

The dac bench's windows held no time point
------------------------------------------

The dac bench now counts through the 64 codes in one transient, with a
staircase on CA in each code, instead of bringing the bias up from EN low for
each code. Its first version read each level as the mean current over the
last 0.5 us of the level, and every such ``meas ... avg`` failed with "out of
interval".

- Cause: on a level the time step grows to its 1 us limit, so a 0.5 us window
  often holds no time point, and one that ends on a breakpoint of the
  staircase holds none either.
- Fix: each level is read with ``meas ... find`` 50 ns before its end, where
  the current has settled and the capacitors take none of it. At tt the
  staircase reads the same span to 1e-5 and the same steps to 4e-5 as the
  slow ramp of one run a code did, and the glitches of up to 0.016% that those
  runs left in single steps (largest step 0.982% at tt) are gone; the bench
  takes 40 s of CPU a run instead of about 90 s.

Degenerating the OTA's load put the reference on its false branch
-----------------------------------------------------------------

To cut the charging current's noise, the OTA's NMOS load mirror was
degenerated with res_high_po in a scratch copy of the netlist (not in the
tree). 100 kohm under each load and 50 kohm under the second-stage device cut
the total jitter estimate from 0.0300 to 0.0282% at tt. With 240 kohm the
operating point landed on the timing resistor's false branch, FB at -1.2 V,
even with node sets, and the FB - VREF check of the bench caught it.

- Cause: the larger source resistors slow the OTA's first stage and shift its
  operating point, and gmin stepping then followed the res_xhigh_po body onto
  its negative-resistance branch.
- Fix: none taken. The gain is small against the 0.02% aim, and any
  degeneration must first pass the bias and loop benches from EN rising; the
  item stays open in ``signoff/pending`` (charge_noise_share).

The guided start put the timing resistor on its false branch
------------------------------------------------------------

With the reference nodes and the timing resistor's inner nodes only guided by
``.nodeset``, 2 of 16 mismatch runs of the drift bench (tt, 125 C, 1.62 V)
found an operating point with the split node of the resistor network at
-962 V and FB at -1.73 V. The FB check caught both, and the runs fell back to
a start from EN rising, which cost a second transient each.

- Cause: gmin stepping is free to leave a node set, and it followed the
  res_xhigh_po bodies of the parallel pair onto their negative-resistance
  branch, as the EN-low operating point once did before its ``.ic`` holds.
- Fix: the guided start holds ``rsplit`` and ``rx1`` at the dac fit's
  settled voltages with ``.ic`` for the operating point only, and guides the
  other nodes. The same eight samples then needed no fallback (drift bench,
  signoff sim at commit d05be59).

Timing resistor segments shortened by the grid
----------------------------------------------

The first drawn fc_iref extracted its series res_generic_po segments at
l=95.32 against 95.325 in the schematic, and the via2 at FB's head lost its
met3 enclosure in DRC.

- Cause: each body was centred on y = 0, which put its ends at ±47.6625 um,
  off the 5 nm grid. Snapping each end shortened the body and moved the head
  contacts.
- Fix: both ends of each body are placed on the grid, so the drawn length is
  the schematic's exactly. The resistance row then reads 0.999986 of the
  schematic network at all three corners (``signoff run`` on fc_iref).

Narrow contacts on fc_iref's VDD tap
------------------------------------

The VDD tap rail of fc_iref took its height from an off-grid resistor length,
and its mcons snapped to 0.165 um wide, under the 0.17 um of the rule.

- Fix: the rail position is rounded to the grid before the contacts are cut.

Mirror bench ringing under the trapezoidal rule
-----------------------------------------------

The first run of the trim mirror's own bench read the IOUT current
alternating between 1.6 and 5.6 uA from one time point to the next after EN
rose, about the true 3.6 uA of code 0, so code 0 read low and a 4% step
appeared.

- Cause: trapezoidal integration rings on the stiff PG node, which carries
  about 1 pF of wiring and the gates of 239 units.
- Fix: the bench integrates with Gear, as the whole-circuit benches do. KLU
  then cut the run with wire resistance from 386 s to 85 s of CPU with the
  same figures.

Mirror codes read before PG settled
-----------------------------------

With 1 us a code the mirror bench read its largest step at 0.995% against
0.967%, because PG had not settled after the larger code changes. The bench
holds each code for 2 us and reads 100 ns before its end.

Floating diode drains in the drawn mirror
-----------------------------------------

LVS of the first drawn fc_trim found four diode units with floating drains:
the PG line started above the drain stubs of the lowest row. It now starts at
the stubs.

First DRC of the mirror array
-----------------------------

- The array's PSDM covered the ring's bottom side and turned it into a p-tap.
  The implant is now drawn per column.
- No n-tap was within the 15 um latch-up reach (LU.3) of the inner units. An
  n-tap column now runs beside every unit column.
- The switch gate contacts sat 0.2 um from the strip against 0.235 um
  (licon.9), and the logic rows broke the NSDM spacing. The contacts were moved
  out and each logic row has one merged implant.

A layout fault the mirror's own row could see
---------------------------------------------

The planted layout fault of the mirror has to move its DC current with the
layout still clean in DRC and LVS, so the mirror's configuration extracts wire
resistance. Two first choices moved nothing:

- A unit source tied straight to the n-tap column: Magic gives tap diffusion
  no resistance.
- Every column's VDD line drawn on li: the largest step moved by 0.009%,
  because the point-symmetric placement cancels a drop that every column shares.

One column's VDD line on li breaks the balance between bit 5 and the lower
bits, and trim_step reads 1.042 to 1.076% over the three corners
(``trim_vdd_line_li``).

Drawn dead time too long
------------------------

The first drawn fc_latch gave 4.2 ns of dead time at tt and 6.4 ns at
slow_cold, over the 6 ns of the cell's own row.

- Cause: the long-channel delay inverters drive their nodes weakly, so each
  femtofarad of drain or track adds 0.1 to 0.2 ns, and the first layout had
  long output drains and met3 tracks beside one another.
- Fix: each gate's output riser sits outside its island, so the drains match
  the schematic's, neighbouring gates connect in met1 along the gate-contact
  row, and the delay tracks run nearest that row with no neighbours. The
  delay inverters went from l=2 to l=1.8, which gives 3.5 ns at tt again
  (``signoff run`` on fc_latch).

Latch leakage with hvt on the obvious devices only
--------------------------------------------------

With hvt PMOS in the SR core and the RUN latch only, the latch still leaked
605 nA at fast_hot with EN low.

- Cause: the PAP and PBP NOR stacks each keep one series device off with EN
  low (gates QB and RUNB), and a stack whose other devices are on leaks as
  its one off device does: 146 and 460 nA.
- Fix: hvt in both stacks as well. The latch then leaks 8.7 nA and the output
  buffer 2.9 nA, and the whole circuit 487 nA, against 6.0 uA before (idle
  bench at fast_hot with the latch, driver and ladder drawn).

Dead-time bench settling with Q high
------------------------------------

The latch's own bench first read no dead time on the schematic: with EN low
the RUN latch holds whatever Q gives it, and the operating point settled with
Q high. The bench now holds Q and RUN low for the operating point, as the
whole-circuit benches do.

Comparator bias cell ringing in its own bench
---------------------------------------------

Under the trapezoidal rule the supply current of fc_cbias rang by 1% from one
time point to the next long after PGC had settled, and the cell's start-up
bench read 9.65 us at ss, 125 C, 1.62 V with high R. The bench integrates
with Gear, and then reads 3.40 us.

PGC coupled into NG in the drawn comparator bias
------------------------------------------------

The first drawn fc_cbias ran its NG drain tracks in met1 over the PGC gates
of the unit array, which coupled 138 fF from PGC to NG. The cell's own
start-up bench went from 3.35 us on the schematic to 4.00 us extracted, and
3.51 us with those capacitors removed. The NG tracks moved to met3, which
leaves 49.5 fF and reads 3.72 us.

Gate contacts too close to p-diffusion in the bias array
--------------------------------------------------------

Magic flagged licon.9 with psdm.5a on 402 gate contacts of the fc_cbias unit
array, placed 0.215 um from the diffusion against 0.235 um. They were moved to
0.35 um.

Comparator bias start-up at 125 C and 1.62 V
--------------------------------------------

fc_cbias settled to 1% in 5.26 us at ff and 5.20 us at ss, both at 125 C and
1.62 V, over the 5 us of comparator_bias_startup, and the drawn cell settled
slower in the oscillator than its schematic (4.74 against 3.79 us at tt with
the l=6 detector). Four changes were tried on the whole-circuit cbias bench:

.. list-table::
   :header-rows: 1

   * - Change
     - Run on
     - Result
   * - detector l=6 to 10
     - schematic
     - 4.87 and 4.78 us at the two crossings
   * - detector l=16
     - schematic, then extracted
     - 4.43 us worst on the schematic (tt, overshoot), 4.82 us at tt and
       4.98 us at ff, 125 C, 1.62 V extracted, too close
   * - detector l=16, injector l=4 to 6
     - schematic
     - 5.48 and 5.54 us at 125 C, worse
   * - detector l=12 (kept)
     - extracted
     - 4.20 and 3.94 us at the crossings, 4.68 us at tt, 4.27 us at
       slow_cold, 3.67 us at fast_hot

The settled current is unchanged (5.807 uA at tt) and the extracted
comparator's delay at fast_hot is 17.0 ns against its 22 ns row. The margin
at tt is 0.32 us; moving the NG tracks from met3 to met4 would take most of
the remaining 49.5 fF off NG.

Loop delay of the fit read 2.5 ns short at slow_cold
----------------------------------------------------

With the latch drawn, the model bench's delay fit read t_d = 17.87 ns at
slow_cold and 1.62 V, against 15.43 ns before and the 16.5 ns top of
loop_delay_window. The drawn latch adds only 0.33 to 0.38 ns to the path
from the crossing to the steering phase's fall, so the fit's delay deck was
run again outside the bench with the edges resolved:

.. list-table::
   :header-rows: 1

   * - Design
     - Largest step 2 ns (as the fit)
     - 2 ns with trtol=1
     - 0.25 ns
   * - before the latch was drawn
     - 15.90 ns
     - 18.34 ns
     - 18.41 ns
   * - latch drawn
     - 18.46 ns
     - 18.67 ns
     - 18.74 ns

- Cause: at the fit's 2 ns largest step and the default truncation tolerance,
  the latch's edges are not resolved. The crossing to the SETB rise reads
  within 0.2 ns of the fine-step value, but the SETB rise to the phase's fall
  comes out anywhere from below zero to 1.2 ns, so the fit's t_d moves by
  about 2.5 ns with the placement of the time steps, and a change anywhere in
  the deck can move it by a nanosecond either way.
- The loop delay at slow_cold and 1.62 V is about 18.4 ns with the edges
  resolved, and was so before the latch was drawn. loop_delay_window was met
  there only because the fit under-read it.
- Not fixed in this step: ``.options trtol=1`` in the delay fit reads within
  0.1 ns of the 0.25 ns step and costs about 3.4 s more a fit, some 600 s of
  CPU over a CI run, and the window would then be missed at slow_cold by
  about 2 ns. The fit, the window and the comparator's delay at the cold
  corner are listed in ``signoff/pending``.

Whole-circuit transients slowed by the drawn mirror
---------------------------------------------------

With every cell drawn, one osc transient took 206 s of CPU against 124 s
with every cell a schematic (four runs side by side on this machine), and the
drawn mirror alone held 651 MOSFETs: 80 dummies, 104 diode units, 135 output
units and a steering and a dump switch for each output unit, 270 in all.

- Fix: each trim group (the fixed units and each bit) steers its units'
  common drain node through one switch pair whose width is the unit count
  times 0.42 um, so every unit still sees the same drain voltage. The drawn
  mirror now extracts 403 MOSFETs, IOUT sees seven switch drains instead of
  135, and the dac bench reads the same span (1.875) and steps (0.963 to
  0.967%) at tt.

Drift samples whose periods never agreed
----------------------------------------

In the clean-clone run at commit 28e7984, two of the eight mismatch samples
of the drift bench at tt, -40 C and 1.62 V stopped the bench: neither the run
from the settled bias nor the one from EN rising gave two halves of four
periods within 0.2% of each other, so drift_mismatch could not be read.

- Cause: at the default truncation tolerance and the 2 ns largest step, the
  loop's edges are not resolved, as in the delay fit above. Run again outside
  the bench, the sample's transient from EN rising gave periods of 970.8,
  968.9, 968.6, 968.8 and 968.4 ns, a cycle-to-cycle wander of up to 0.2%,
  and 1.0323 MHz. With ``trtol=1`` the same run gave 973.3 ns within
  0.003% from the fourth period on, and 1.0274 MHz: the default read the
  frequency 0.47% high there.
- The same wander stopped the trim bench at slow_cold in the copy that
  plants ``timing_resistor_short``, so that fault's row gave an error there
  instead of failing, and the fault counted as not caught.
- Fix: the trim, drift and model benches run their whole-circuit transients
  with ``trtol=2``, which gave the same 973.26 ns as ``trtol=1`` with 10%
  fewer time points, and 24% more CPU than the default. Because the periods
  then agree within 0.005% once settled, the runs read two periods after the
  first instead of four, which shortens them by a third and keeps their CPU
  time about as before.

A drift point that wandered at the loosened tolerance
----------------------------------------------------

In the CI run of the commit that loosened the whole-circuit transients to
``trtol=2``, the drift bench stopped at fast_hot, 27 C, 1.98 V: neither the
run from the settled bias nor the one from EN rising gave two periods within
0.2% of each other, so the drift rows could not be read.

- Cause: ``trtol=2`` had been checked only at tt, -40 C, 1.62 V. The same
  guided-start deck run for 12 us outside the bench gave periods of 998.5,
  1001.3, 999.0, 1001.3, 1001.3 and 999.0 ns, a wander of 0.23% from cycle
  to cycle and a mean 0.27% below the settled period. With ``trtol=1`` it
  gave 1003.0 and then 1003.25 to 1003.30 ns, and with ``trtol=2`` at a
  0.5 ns largest step 1003.31 to 1003.33 ns.
- Fix: the trim, drift and model transients run at ``trtol=1`` again, which
  took 17% more time points than ``trtol=2`` in that deck.

Drawn dummy segments read as silent resistors
---------------------------------------------

With fc_iref drawn, the charge-noise bench stopped at slow_cold with
"resistors without noise" on two res_generic_po segments of fc_iref.

- Cause: they are the serpentine's dummy segments, drawn with both ends on
  VSS. Their noise current circulates in the short and reaches no node, so
  their density is exactly zero, which the bench's check reads as a resistor
  model without noise.
- Fix: ``measure/jitter_total.py`` reads the run's cell netlist and leaves
  out of that check the resistors whose two ends are one net. The bench then
  read 0.0298% at slow_cold, with the timing resistor at 1.00 of its 4kT/R.

Raw file read one trace at a time
---------------------------------

The first charge-noise run with the raw file read through spicelib was
killed before it printed a figure.

- Cause: spicelib reads a trace from a binary raw file by scanning the file
  again, about 30 ms a trace, and the noise file holds 13,569 traces, so the
  read would have taken some seven minutes.
- Fix: the reader asks spicelib for every trace in one pass
  (``traces_to_read="*"``), which takes 2 s.

Standard PMOS kept in the latch's SR core
-----------------------------------------

The first leakage cut put hvt PMOS in the SR core too. The model bench's
delay fit then read 17.7 ns at slow_cold and 1.62 V against 15.4 ns before,
over the 16.5 ns top of loop_delay_window, so the SR core went back to
standard PMOS. The fit read 17.9 ns again with the latch drawn, and the
delay fit's own error (above, loop delay of the fit read 2.5 ns short) was
found while looking for the cause: with the edges resolved, the drawn latch
with hvt outside its SR core adds 0.33 to 0.38 ns to the loop delay. The
SR core was not tried with hvt again, so its cost in the loop delay is not
known; its two Q pull-ups leak most of the latch's 0.3 uA at ff and 125 C.
