# feldspar-clock datasheet

feldspar-clock is a 1 MHz RC relaxation oscillator for SKY130 that clocks a
sensor readout without a host clock. Two MIM timing capacitors are charged in
turn by a trimmed copy of I = VREF/R, where VREF is a third of the supply and R
is a network of poly resistors sized to cancel the rest of the loop's
temperature dependence. Each ramp is compared with VREF by its own
long-channel PMOS-input comparator, biased from a cell whose current rises
with temperature and hardly follows VDD, which keeps flicker noise and offset
drift off the threshold crossing and the loop delay steady. Each half period
is

    t_half = C_node * VREF / I(code) + t_d

so the supply cancels, and a 6-bit code sets the charging current from 0.70 to
1.30 of nominal in steps of 0.97% at every corner. With mismatch, a step at a
binary carry can exceed 1%. After one trim at 27 C and 1.8 V the
frequency holds within ±1.5% from 1.62 to 1.98 V and from -40 to 125 C, at
every corner and over mismatch (the specification asks ±4%).

A separate test-mode block, fc_freq_check, counts CLK cycles over one period of
a tester's reference clock and raises PASS when the count lies inside limits
set on pins.

## Ports

### Oscillator (feldspar_clock)

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | |
| EN | input | High runs the oscillator. Low lets a high phase that is under way run to its end, then holds CLK low, discharges both capacitors and powers every block down. |
| TRIM0 to TRIM5 | input | Trim code, binary, TRIM0 is the LSB. Static while EN is high. |
| CLK | output | Full-swing clock, designed into 200 fF |

### Test-mode logic (fc_freq_check)

| Port | Direction | Function |
|---|---|---|
| CLK | input | oscillator clock |
| RST_N | input | asynchronous reset, active low |
| EN | input | oscillator enable; low resets the checker |
| REF | input | tester reference (1 kHz nominal), asynchronous to CLK, through a two-flop synchroniser |
| LIMIT_LO[11:0], LIMIT_HI[11:0] | input | pass window in CLK cycles per REF period |
| COUNT[11:0] | output | count of the last full REF period, saturating at 4095 |
| VALID | output | a full REF period has been counted since reset or EN rising |
| PASS | output | VALID and LIMIT_LO <= COUNT <= LIMIT_HI |

EN low stops CLK, so EN low and RST_N low reset the whole checker
asynchronously, and two flops clocked by CLK synchronise the release. The REF
flops reset to 1, so a reference that is high at release is not taken for an
edge. The first window opens at the first accepted REF edge, and VALID rises at
the second.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 125 | C |
| CLK load | | 200 | | fF |
| Trim conditions | | 27 C, 1.8 V | | |
| REF (test mode) | 318 | 1000 | | Hz |

Below 318 Hz a 1.3 MHz clock fills the 12-bit count, which then saturates at
4095 and never passes a window that ends below it.

## Characteristics

Every cell is drawn, and every figure below comes from its extracted netlist
(capacitance only) unless the source says otherwise. The figures come from
the clean-clone run of `.ci/run` at commit 281a019, with an empty HOME. The worst value is taken over
the three corners (tt at 1.8 V and 27 C, slow_cold at ss, 1.62 V, -40 C with
high R and C, fast_hot at ff, 1.98 V, 125 C with low R and C) and over each
row's temperatures, supplies and mismatch samples.

| Row | Limit | Worst | Range | Worst at | Source |
|---|---|---|---|---|---|
| Untrimmed frequency, code 100000 (function_typ) | 0.9 to 1.1 MHz | 1.035 MHz | | tt | extracted |
| Valid CLK cycles in 14 us (function_corners) | at least 5 | 6 | 6 to 9 | slow_cold | extracted |
| Trim accuracy, best of the model's code and its neighbours (trim_accuracy) | ±1% | -0.50% | -0.50 to +0.26% | fast_hot | model code, extracted |
| Trim code predicted by the model (trim_code_margin) | 2 to 61 | 60 | 4, 29 and 60 | slow_cold | model, block fits |
| Drift after trim (drift) | ±4% | +1.08% | -1.06 to +1.08% | slow_cold, 125 C, 1.98 V | extracted |
| Drift after trim, 8 mismatch samples (drift_mismatch) | ±4% | +0.80% | -0.57 to +0.80% over 32 runs | tt, -40 C, 1.98 V, sample 1 | extracted |
| Drift, corrected design (drift_corrected, drift_corrected_mismatch) | ±1.5% | +1.08% | as the two rows above | slow_cold, 125 C, 1.98 V | extracted |
| Drift, stretch (drift_stretch) | ±1.5% | +1.08% | | slow_cold, 125 C, 1.98 V | met |
| Period jitter, estimate (jitter) | at most 0.05% | 0.0146% | 0.0145 to 0.0146% | tt | .noise, extracted |
| Period jitter, stretch (jitter_stretch) | at most 0.02% | 0.0146% | | tt | met |
| Period jitter of every source, estimate (total_jitter) | at most 0.05% | 0.0308% | 0.0298 to 0.0308% | fast_hot | .noise, extracted |
| Duty cycle (duty) | 45 to 55% | 50.01% | 49.99 to 50.01% | slow_cold | extracted |
| Duty cycle, 8 mismatch samples (duty_mismatch) | 45 to 55% | 50.52% | 49.80 to 50.52% | tt, sample 8 | extracted |
| Supply current, enabled (supply_current) | at most 60 uA | 34.8 uA | | tt | extracted |
| First valid edge after EN (startup) | at most 10 us | 3.43 us | 0.81 to 3.43 us | slow_cold | extracted |
| Model against transistors (model_agreement) | ±1% | +0.24% | -0.12 to +0.24% | slow_cold, 1.62 V | model against extracted |
| Loop delay of the model's fit (loop_delay_window) | 13.5 to 16.5 ns | 17.93 ns, missed | 15.86 to 17.93 ns | slow_cold, 1.62 V | block fit, extracted |
| Reference loop phase margin (loop_stability) | at least 45 deg | 65.0 deg | 65.0 to 75.6 deg | fast_hot | extracted, mirror on PG |
| Reference start-up (bias_startup) | at most 5 us | 3.71 us | 2.70 to 3.71 us | slow_cold | extracted, mirror on PG |
| Comparator bias start-up (comparator_bias_startup) | at most 5 us | 4.68 us | 3.67 to 4.68 us | tt | extracted |
| Trim span, code 63 over code 0 (trim_span) | at least 1.857 | 1.875 | | every corner | extracted |
| Largest trim step (trim_step) | at most 1% | 0.967% | 0.967% at every corner, without mismatch. With mismatch a carry step exceeds 1%: the largest step of 24 fixed-seed samples, 8 at each of tt, slow_cold and fast_hot, is 0.99 to 1.43%, above 1% in 23 (dac bench, clean-clone run at commit 0310abf) | slow_cold | extracted |
| Smallest trim step (trim_monotonic) | at least 0 | 0.961% | 0.961 to 0.965% | slow_cold | extracted |
| Smallest trim step, 8 mismatch samples (trim_monotonic_mismatch) | at least 0 | 0.66% | 0.66 to 0.94% | tt, sample 8 | extracted |
| Comparator flicker corner (flicker_corner) | at most 10 kHz | 6.4 kHz | 5.9 to 6.4 kHz | slow_cold | .noise, extracted comparator |
| Test-mode logic bench failures (logic_bench) | 0 | 0 | | | RTL, Icarus |
| Unknown outputs after reset (logic_reset) | 0 | 0 | | | RTL, Icarus |
| Setup slack, slow corner, 5% derate (flow_setup_slow) | at least 0 | 8.91 ns | | ss, 100 C, 1.60 V | routed sky130hd |
| Hold slack, slow corner (flow_hold_slow) | at least 0 | 0.427 ns | | ss, 100 C, 1.60 V | routed sky130hd |
| Setup slack, fast corner (flow_setup_fast) | at least 0 | 9.60 ns | | ff, -40 C, 1.95 V | routed sky130hd |
| Hold slack, fast corner (flow_hold_fast) | at least 0 | 0.107 ns | | ff, -40 C, 1.95 V | routed sky130hd |
| Detailed-route violations (flow_route) | 0 | 0 | | | routed sky130hd |

Each cell's own row, from its configuration of kind analog in the same
clean-clone run, is in the README's layout section.

The model's parameters at each corner, at 27 C, 1.8 V and the trim code
(trim bench, same run):

| Corner | Predicted code | Estimate | C_node | t_d | Best code on transistors |
|---|---|---|---|---|---|
| tt | 29 | 28.66 | 4.120 pF | 16.8 ns | 29 (+0.26%) |
| slow_cold | 60 | 59.72 | 4.634 pF | 16.2 ns | 60 (+0.08%) |
| fast_hot | 4 | 4.26 | 3.637 pF | 16.5 ns | 4 (-0.50%) |

The model's full 64-code sweep and its agreement with the transistors are in
doc/model_sweep.rst and doc/model_sweep.csv (`make sweep`, run at an earlier
commit with the series timing resistor and the comparators on PG; it was not
run again for this design).

## Drift and its correction

The timing resistor is a network, sized by `scripts/size_timing_resistor.py`
from the drift stack of the model's block fits so that R cancels what the
rest of the loop does over temperature: 114.8 kohm at 27 C, 0.38% lower at
-40 C and 0.24% lower at 125 C at the typical sheet resistance, by the kit's
model card. The
comparators' tail current comes from fc_cbias, whose current rises about 1.7
times from -40 to 125 C and 2% from 1.62 to 1.98 V (cbias bench and operating
points of the cell on the schematic, signoff sim on the design of commit
aca8b56), so their delay no longer follows VDD. The plot shows the drift of the model's equation at each stage
(`make drift-stack`), and the second plot the transistors' drift after trim
in the clean-clone run at commit 281a019, every cell extracted (drawn by
`make datasheet-plots` from that run's values table).

![Drift stack before and after the correction](drift_stack.png)

## Supply current

With EN high the oscillator draws 34.8 uA at 1.8 V, 27 C and typical process,
averaged over whole periods of a transient (osc bench, clean-clone run at
commit 281a019). Of it, fc_cbias and each comparator take 5.8 uA (cbias
bench, same run).

With EN low the oscillator finishes its high phase, holds CLK low and turns
every bias off, so the supply draws leakage only. The idle bench holds EN low
for 250 us, because the ladder's decoupling charges through the ladder once
its foot switch opens, averages the supply current from 200 to 250 us, and
reads each block's share from a copy of the top cell with one supply source
a block (same run):

| Block | tt, 1.8 V, 27 C | slow_cold, 1.62 V, -40 C | fast_hot, 1.98 V, 125 C |
|---|---|---|---|
| fc_latch | 0.55 nA | 0.053 nA | 297 nA |
| fc_trim | 0.41 nA | 0.068 nA | 239 nA |
| fc_comparator, both | 0.48 nA | 0.278 nA | 164 nA |
| fc_cbias | 0.14 nA | 0.097 nA | 45 nA |
| fc_ota | 0.05 nA | 0.035 nA | 17 nA |
| fc_iref | 0.02 nA | 0.007 nA | 8.7 nA |
| fc_outbuf | 0.02 nA | 0.014 nA | 2.9 nA |
| fc_ladder | 0.003 nA | 0.002 nA | 0.56 nA |
| Total | 1.67 nA | 0.55 nA | 774 nA |

The latch and the output buffer use hvt PMOS wherever a device is held off
at VGS = 0 with EN low, which took their share at fast_hot from 5.5 uA to
0.3 uA. The SR core keeps standard PMOS, because Q and QB rising are in the
loop delay; its two Q pull-ups leak about 0.3 uA of what remains. The
project's idle_current row holds the typical value under 1 uA, and the
stretch row that prints the other corners is met.

## Notes

- The jitter figures are estimates. ngspice has no periodic noise analysis,
  so the jitter row divides the rms noise at the comparator input, ladder
  included, from 10 Hz to 10 MHz, by the ramp slope, with two independent
  crossings in each period. The total_jitter row adds the charging current's
  own noise over both ramps of a period, with the res_xhigh_po bodies' 4kT/R
  added because ngspice's behavioural body makes none. The frequency wander
  from 10 Hz to 10 kHz is 69 to 71 ppm rms against a design budget of 100 ppm
  (charge_noise bench, clean-clone run at commit 281a019, every cell extracted).
- ngspice runs the res_xhigh_po body as a behavioural resistor without the
  model card's temperature coefficient. Every trim, drift and model run
  restores it at the run's temperature through the kit's sheet-resistance
  parameter, and checks a lone resistor against the card's formula within
  0.1%. Without the correction the frequency would move by several percent
  more over temperature (`make drift-uncorrected`, doc/drift_uncorrected.rst,
  run at an earlier commit).
- Every leaf cell is drawn, and every bench simulates the extracted cells
  (capacitance only). The wires between the cells are estimated loads in the
  top netlist until the cells are placed as one macro.
- The trim code comes from the phase-integrator model. Its parameters are
  fitted from block simulations at the same corner and supply, and the
  transistors then run at the predicted code and its two neighbours.

## What is not met

Every row of the specification is met, and so are the stretch rows for drift
and jitter. These stay open, each in `signoff/pending` with its figures:

- The loop delay of the model's fit, with the latch's edges resolved, is
  15.86 to 17.93 ns over the model bench's nine points, above the project's
  16.5 ns window at seven of them. The fit had under-read it by up to 2.5 ns
  before, which is how the window was met.
- The loop delay moves by more than the 2 ns goal over temperature, supply
  and corners.
- The ±1.0% aim of the corrected drift is missed at two points: -1.06% at
  fast_hot, 125 C, 1.62 V and +1.08% at slow_cold, 125 C, 1.98 V.
- The charging current's noise still outweighs the comparator's, so the
  total jitter estimate is 0.030 to 0.031% against a 0.02% aim.
- The supply term at 27 C is 0.64 to 0.80% from 1.62 to 1.98 V (drift bench,
  clean-clone run at commit 281a019), against a target of 0.18%.
- The leaves are not yet assembled as one macro with a LEF, and the
  integrator's pin-level view is not built.
- Simulation time: one 14 us whole-circuit transient with every cell
  extracted took about 194 s of wall time a run, single-threaded on a shared
  core, in the osc bench of the clean-clone run at
  commit 281a019, against the 40 s that the design review set, and that
  run's 23,035 s of CPU are over the 10,000 s budget.

## Plots

![Frequency against code, model and transistors](frequency_code.png)

![Drift after trim, transistors](drift.png)

![Comparator input noise](comparator_noise.png)

## Layout

| Cell | Size | Row of its own |
|---|---|---|
| fc_ladder | 118.0 x 37.9 um | VREF/VDD within 0.5% of 1/3 |
| fc_ota | 158.0 x 35.9 um | loop gain at least 60 dB |
| fc_iref | 215.9 x 122.3 um | drawn timing resistor within 1% of the schematic's at 27 C |
| fc_trim | 122.7 x 126.3 um | trim step at most 1%, span at least 1.857, monotonic |
| fc_cbias | 93.6 x 51.2 um | start-up within 5 us |
| fc_comparator (two) | 91.2 x 56.0 um | delay on the standard ramp at most 22 ns |
| fc_caps | 108.4 x 114.4 um | CA/CB within 0.2% of 1 |
| fc_switches | 2.5 x 6.5 um | discharge to 1 mV within 100 ns |
| fc_latch | 39.6 x 7.7 um | dead time 1.5 to 6 ns |
| fc_outbuf | 8.6 x 9.2 um | CLK edges at most 5 ns into 200 fF |

Each cell passes DRC in the kit's KLayout deck and in Magic and matches its
schematic in LVS, in its own configuration. The cells are not yet placed as
one macro, so no total area is given.

![fc_trim layout](layout_fc_trim.png)
![fc_iref layout](layout_fc_iref.png)
![fc_cbias layout](layout_fc_cbias.png)
![fc_ota layout](layout_fc_ota.png)
![fc_comparator layout](layout_fc_comparator.png)
![fc_caps layout](layout_fc_caps.png)
![fc_ladder layout](layout_fc_ladder.png)
![fc_latch layout](layout_fc_latch.png)
![fc_outbuf layout](layout_fc_outbuf.png)
![fc_switches layout](layout_fc_switches.png)
