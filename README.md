# feldspar-clock

feldspar-clock is a 1 MHz RC relaxation oscillator for SKY130. It clocks the
readout of a sensor chip, so the part runs without a host clock. Two MIM
capacitors are charged in turn by a trimmed copy of I = VREF/R, where VREF is a
third of the supply and R is a poly resistor network. Each ramp is compared
with the same VREF by its own long-channel PMOS-input comparator, which keeps
flicker noise and offset drift off the threshold crossing. Because the
charging current and the threshold both follow VREF, the supply cancels:

    t_half = R * C_node / k + t_d,    k = (72 + TRIM) / 104

The design now goes past its specification in two ways. The comparators take
their tail current from their own bias cell, whose current rises with
temperature and hardly follows VDD, so the comparator's delay moves by 3.0 ns
over temperature, supply and corners instead of 11.2 ns (extracted comparator,
fc_comparator configuration swept over -40, 27 and 125 C and 1.62 and 1.98 V,
signoff sim on the design of commit aca8b56 and of commit 95b626c). The timing resistor is res_generic_po in
series with a parallel pair of res_xhigh_po and res_generic_po, sized so that
R cancels what the rest of the loop does over temperature. After one trim at
27 C and 1.8 V the frequency then holds within ±1.5% over supply, temperature,
corners and mismatch, against the ±4% of the specification (drift rows,
Results below).

Every block is transistors on the kit's devices. All ten leaf cells are
drawn by `layout/draw.py`, each passes DRC and LVS in its own configuration,
and every bench simulates their extracted netlists (capacitance only). The
wires between the cells are still estimated loads in the top netlist, until
the cells are placed as one macro.

```
 VDD ─┬────────────┬───────────────┬─────────────────────────────────┐
      │            │               │                                 │
  ┌───┴─────┐ VREF ┌┴───────┐ VG ┌─┴───────┐  PG (bias line to the OTA and the trim mirror)
RUN┤fc_ladder├──┬─►┤ fc_ota ├───►┤ fc_iref ├──────┬──────────────────────────────┐
  └─────────┘  │   └───▲────┘    └───┬─────┘      │                              │
               │       └── FB ───────┘       ┌────┴────┐ TRIM[5:0]               │
               │                             │ fc_trim │◄──────────              │
               │   ┌──────────┐ PGC          └────┬────┘                         │
               │   │ fc_cbias ├──────┐            │ IOUT                         │
               │   └──────────┘      │    ┌───────┴──────┐◄── PHA, PHB           │
               │                     │    │ fc_switches  │    and complements    │
               │                     │    └──┬────────┬──┘                       │
               │                     │    CA │        │ CB   ┌─────────┐         │
               │                     │       ├────────┼──────┤ fc_caps │         │
               │   ┌────────────────┐▼       │        │      └─────────┘         │
               ├──►┤ fc_comparator A├◄───────┘        │                          │
               │   └───────┬────────┘                 │                          │
               │   ┌───────┴────────┐                 │                          │
               └──►┤ fc_comparator B├◄────────────────┘                          │
                   └───────┬────────┘                                            │
                   SETA, SETB ──► fc_latch ── Q ──► fc_outbuf ──► CLK            │
                        EN ─────► fc_latch ── RUN ──► EN of every other block ───┘
```

## Results

Every leaf cell is drawn, and every bench below simulates the extracted cells
(capacitance only). The figures come from the clean-clone run of `.ci/run` at
commit 281a019, with an empty HOME, where the ten cells' configurations ended
SIGNOFF PASS and the whole circuit's SIGNOFF OPEN, with loop_delay_window its
one failed row, on the pending list. The range runs over the
three corners (tt at 1.8 V and 27 C, slow_cold at ss, 1.62 V, -40 C with high
R and C, fast_hot at ff, 1.98 V, 125 C with low R and C) and over each row's
temperatures, supplies and mismatch samples. The datasheet,
`doc/datasheet.md`, has every row with its source.

| Row | Limit | Result | Worst at |
|---|---|---|---|
| function_typ, code 100000 | 0.9 to 1.1 MHz | 1.035 MHz | tt |
| function_corners | at least 5 cycles | 6 to 9 | slow_cold |
| trim_accuracy | ±1% | -0.50 to +0.26% (model codes 4, 29, 60) | fast_hot |
| drift | ±4% | -1.06 to +1.08% | slow_cold, 125 C, 1.98 V |
| drift_mismatch, 8 samples | ±4% | -0.57 to +0.80% over 32 runs | tt, -40 C, 1.98 V |
| jitter (estimate) | at most 0.05% | 0.0145 to 0.0146% | tt |
| duty | 45 to 55% | 49.99 to 50.01% | slow_cold |
| duty_mismatch, 8 samples (project row) | 45 to 55% | 49.80 to 50.52% | tt |
| supply_current | at most 60 uA | 34.8 uA | tt |
| startup | at most 10 us | 0.81 to 3.43 us | slow_cold |
| loop_stability | at least 45 deg | 65.0 to 75.6 deg | fast_hot |
| bias_startup | at most 5 us | 2.70 to 3.71 us | slow_cold |
| trim_span | at least 1.857 | 1.875 | all |
| trim_step | at most 1% | 0.967%, without mismatch | slow_cold |
| trim_monotonic | at least 0% | 0.961 to 0.965% | slow_cold |
| trim_monotonic_mismatch, 8 samples | at least 0% | 0.66 to 0.94% at tt, 0.55 to 0.94% at slow_cold and fast_hot | slow_cold |
| flicker_corner | at most 10 kHz | 5.9 to 6.4 kHz | slow_cold |
| model_agreement | ±1% | -0.12 to +0.24% | slow_cold, 1.62 V |
| logic_bench, logic_reset | 0 | 0 and 0 | |
| flow_setup_slow, flow_setup_fast | at least 0 | 8.91 and 9.60 ns | slow |
| flow_hold_slow, flow_hold_fast | at least 0 | 0.427 and 0.107 ns | fast |
| flow_route | 0 | 0 | |
| drift_stretch (stretch) | ±1.5% | -1.06 to +1.08%, met | slow_cold, 125 C, 1.98 V |
| jitter_stretch (stretch) | at most 0.02% | 0.0146%, met | tt |

The project's own rows keep the design review's cases and the work past the
specification:

| Row | Limit | Result |
|---|---|---|
| drift_corrected, drift_corrected_mismatch | ±1.5% | as drift and drift_mismatch |
| total_jitter, every source (estimate) | at most 0.05% | 0.0298 to 0.0308% |
| loop_delay_window, t_d of the model's fit | 13.5 to 16.5 ns | 15.86 to 17.93 ns, missed at seven of nine points (listed) |
| loop_delay_spread (stretch), the same in a 2 ns window | 14.1 to 16.1 ns | missed |
| comparator_bias_startup | at most 5 us | 3.67 to 4.68 us |
| ota_tail_headroom, also at 1.62 V | at least 150 mV | 345 mV and up |
| ota_output_headroom, also at 1.62 V | at least 150 mV | 279 mV and up |
| bias_fb_error, also at 1.62 V | ±3 mV | at most 0.17 mV |
| ota_gain | at least 60 dB | 84.9 to 91.5 dB |
| trim_ramp_change | at most 2.5% | 0.11 to 0.51% |
| trim_code_margin (model's code) | 2 to 61 | 4 to 60 |
| idle_current, EN low | at most 1000 nA | 1.7 nA at tt (774 nA at fast_hot, stretch row, met) |
| latch_resolve | at most 50 ns | 0.68 to 1.44 ns |
| no_runt | at least 0.9 | 0.999 and up |
| clock_stops_low | 1 | 1 |

loop_delay_window is missed, and listed in `signoff/pending`, because the
delay fit now resolves the latch's edges: at the 2 ns step the fit had read
the loop delay up to 2.5 ns short, and the window had been met only by that
error (doc/failures.rst). With every cell drawn the loop delay at slow_cold
and 1.62 V is 17.9 ns, of which the drawn latch adds about 0.35 ns and the
comparator gives most. In the clean-clone run the planted faults
`trim_group_count` (trim_step 1.92%), `timing_resistor_short` (the model's
code 0 at fast_hot, against trim_code_margin's 2), `ref_sync_reset_low`
(logic bench), `caps_long_route` (caps ratio 1.0035 against 1.002) and
`trim_vdd_line_li` (the mirror's own trim_step, 1.04 to 1.07%) were caught. Open items,
with their reasons, are listed in `signoff/pending`.

## Blocks

| Block | Circuit | Layout |
|---|---|---|
| fc_ladder | six res_high_po units, VREF = VDD/3, off when RUN is low | 118.0 x 37.9 um |
| fc_ota | two-stage Miller OTA, lvt PMOS pair, 12-unit tail and second stage from PG | 158.0 x 35.9 um |
| fc_iref | native NMOS pass device, timing resistor of 15 res_generic_po segments in series with 2 res_xhigh_po segments in parallel with 52 res_generic_po segments (114.8 kohm at 27 C), start-up injector | 215.9 x 122.3 um |
| fc_trim | 104-unit PG diode, 72 fixed and 63 binary-weighted PG units (w=1, l=8), one switch pair per group, selected by TRIM | 122.7 x 126.3 um |
| fc_cbias | beta multiplier in strong inversion (standard NMOS, K = 8 by width, 106 kohm of res_high_po), 52-unit lvt PGC diode for the comparator tails, start-up injector | 93.6 x 51.2 um |
| fc_switches | NMOS steering and discharge switches for CA and CB | 2.5 x 6.5 um |
| fc_caps | two MIM banks of eight 15.66 um units, 4.00 pF each | 108.4 x 114.4 um |
| fc_comparator | lvt PMOS pair (w=16, l=2), degenerated lvt NMOS mirror, replica-biased clamp on the first-stage output, common-source second stage, tails on PGC | 91.2 x 56.0 um |
| fc_latch | NAND SR latch with the RUN latch and non-overlapping phases, hvt PMOS where they are off with EN low | 39.6 x 7.7 um |
| fc_outbuf | CLK driver into 200 fF, hvt PMOS | 8.6 x 9.2 um |

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | |
| EN | input | High runs the oscillator. Low ends the current high phase, then holds Q and CLK low, discharges both capacitors and powers every block down. |
| TRIM0 to TRIM5 | input | Trim code, binary, TRIM0 is the LSB. Static while EN is high. |
| CLK | output | Full-swing clock, designed into 200 fF |

The latch makes RUN, an enable that follows EN only while Q is low, and every
block but the latch takes RUN as its own EN. A high phase that is under way when
EN falls therefore runs to its end, and no runt reaches the readout.

## Layout

`layout/draw.py` draws the ten leaf cells with klayout.db, one module each,
and writes their GDS under `build/gds` (`make layout`). Devices are placed and
the wires are drawn in the scripts. Where a cell repeats a unit, its module
takes the counts and sizes from the same place as the netlist:
`layout/fc_trim.py` from `group_units()` in `scripts/gen_trim.py`, and
`layout/fc_iref.py` and `layout/fc_cbias.py` from their schematics, so a
changed count redraws the layout and LVS still matches.

- fc_trim: the 104 PG diode units and the 135 output units in one array of
  9 columns by 27 rows inside a ring of 80 dummy units, placed point-symmetric
  about the centre. Bit 0 sits at the centre, bits 1 to 3 each keep to one
  pair of mirrored columns, and the diode, fixed, bit 4 and bit 5 units are
  interleaved over the rest, so k = (72 + code)/104 rests on neighbouring
  units. The units of a group share a summing node, and each group has one
  steering and one dump switch, sized to its unit count, in the channel above
  the array with the switch logic, so IOUT sees seven switch drains. Each
  unit column has an n-tap column beside it.
- fc_iref: one serpentine of straight segments with a dummy at each end, the
  15 series res_generic_po segments, the two res_xhigh_po segments and the 52
  parallel res_generic_po segments side by side on one axis. The native pass
  device is four fingers of w=5. rsplit, rx1 and pass_drain are labelled.
- fc_cbias: the 52 diode and 52 mirror units on a checkerboard in a ring of
  dummies, the NMOS pair as one l=8 gate column stacked n2, n1, n1, n2, and
  the res_high_po string in a p-tap ring. NG is labelled.
- fc_ota: the input pair ABBA over BAAB in its own well, the load mirror ABBA,
  the 12 tail and 12 source units in two strips about the VDD tap, and the
  Miller capacitor reached by a narrow met4 strap. tail and stage1 are
  labelled.
- fc_ladder: the six res_high_po units side by side with a dummy at each end,
  and the three MIM units with narrow met4 straps.
- fc_latch and fc_outbuf: rows of PMOS over NMOS islands with shared wells
  and taps. The dead-time inverters are l=1.8, which gives the schematic's
  3.5 ns at tt with the drawn wiring.
- fc_comparator: the input pair in w=4 fingers, ABBA over BAAB, with tied-off
  dummies at both ends and equal INP and INM wiring. The load mirror and its
  res_high_po resistors are mirrored about the pair's axis. The 100 tail and 2
  replica units sit in a block beside the pair, each its own w=1 l=8 device,
  and the 32 second-stage load units in a block of their own next to the
  second stage, so V2 stays short. D1, V1, V2 and TAIL are labelled.
- fc_caps: the sixteen units in a 4 x 4 checkerboard of A and B inside a ring
  of 20 dummy units tied to VSS. Each top plate is contacted by a 0.8 um met4
  strap over one column of via3, because met4 over the whole plate extracted
  with 23.7 fF more per unit against 3.1 fF with the strap. CA and CB leave on
  routes of equal length.
- fc_switches: the four NMOS devices mirrored about the CA/CB axis over one
  substrate tap row.

Each cell has a configuration of kind analog (`signoff/CELL.toml`) with DRC,
LVS and its own row on the extracted netlist:

| Cell | Row of its own | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| fc_trim | largest step between codes (trim_step) | at most 1% | 0.9685% | 0.9698% | 0.9681% |
| fc_trim | code 63 over code 0 (trim_span) | at least 1.857 | 1.8751 | 1.8751 | 1.8749 |
| fc_iref | drawn resistor over the schematic's network at 27 C (resistance) | 0.99 to 1.01 | 0.999986 | 0.999986 | 0.999986 |
| fc_cbias | start-up to 1% of the settled current (startup) | at most 5 us | 3.89 us | 3.49 us | 3.72 us |
| fc_ota | loop gain at 1 Hz in unity feedback (loop_gain) | at least 60 dB | 93.6 dB | 93.6 dB | 85.4 dB |
| fc_ladder | VREF/VDD (vref_ratio) | 0.33167 to 0.33500 | 0.33374 | 0.33372 | 0.33381 |
| fc_latch | dead time between the phases (dead_time) | 1.5 to 6 ns | 3.53 ns | 5.28 ns | 2.92 ns |
| fc_outbuf | CLK edge into 200 fF, the slower one (clk_edge) | at most 5 ns | 0.21 ns | 0.33 ns | 0.23 ns |
| fc_comparator | delay on the standard ramp (comparator_delay) | at most 22 ns | 15.6 ns | 15.4 ns | 17.0 ns |
| fc_caps | C(CA)/C(CB) (caps_ratio) | 0.998 to 1.002 | 0.99975 | 0.99978 | 0.99972 |
| fc_switches | discharge from VREF + 50 mV to 1 mV (switches_discharge) | at most 100 ns | 12.8 ns | 14.7 ns | 12.1 ns |

These figures come from `signoff run` on each cell's configuration in the
clean-clone run of `.ci/run` at commit 281a019 (extracted). The comparator's delay bench biases it from fc_cbias, as the
oscillator does. The mirror's configuration extracts wire resistance as well
as capacitance, so that its planted layout fault (one unit column's VDD line
drawn on li, `trim_vdd_line_li`) moves its output current; the caps
configuration carries the fault `caps_long_route` (CA routed the long way),
which its ratio row catches.

`make plots` draws the pictures below from the GDS.

![fc_trim](doc/layout_fc_trim.png)
![fc_iref](doc/layout_fc_iref.png)
![fc_cbias](doc/layout_fc_cbias.png)
![fc_ota](doc/layout_fc_ota.png)
![fc_comparator](doc/layout_fc_comparator.png)
![fc_caps](doc/layout_fc_caps.png)
![fc_ladder](doc/layout_fc_ladder.png)
![fc_latch](doc/layout_fc_latch.png)
![fc_outbuf](doc/layout_fc_outbuf.png)
![fc_switches](doc/layout_fc_switches.png)

## Running it

The project needs the tools of the machine image: ngspice and its shared
library, the SKY130 PDK under `$PDK_ROOT`, KLayout's Python module under
`$PYTHON_EXE`, Magic and Netgen, OpenVAF, Icarus Verilog, Yosys,
OpenROAD-flow-scripts under `$FLOW_HOME`, and `signoff`, the sign-off command
that judges every figure against the specification and runs DRC, LVS and
extraction. Python 3 with numpy, scipy, pytest, matplotlib and spicelib is installed
from `requirements.txt`.

| Command | What it does |
|---|---|
| `make osc` | draws the cells, then runs the oscillator at typical, code 100000, one transient |
| `make test` | the measurement tests, the layout, the model, then `signoff run` on each configuration in `signoff/` (the cells' side by side, then the whole circuit's) |
| `make layout` | draws the ten cells into `build/gds` (`CELLS=...` for some) |
| `make model` | compiles the phase-integrator model into `build/model` |
| `make netlists` | types out the trim mirror from `scripts/gen_trim.py` and the idle bench's split top cell from `scripts/gen_idle_split.py` |
| `make crossings` | each block's shortest bench at the crossing corners, into `doc/crossings.rst` |
| `make mismatch-corners` | 8 fixed-seed samples of the drift and dac benches at slow_cold and fast_hot, into `doc/mismatch_drift.rst` and `doc/mismatch_dac.rst` |
| `make drift-stack` | the model's block fits at every drift point, each drift split into its parts, into `doc/drift_stack.rst`, `doc/drift_stack.csv` and `doc/drift_stack.png` |
| `make drift-uncorrected` | the drift without the restored resistor coefficient, into `doc/drift_uncorrected.rst` |
| `make sweep` | the model's 64 codes at each corner against transistors, into `doc/model_sweep.rst`, `doc/model_sweep.csv` and `doc/frequency_code.png` |
| `make plots` | the layout pictures in `doc/` |
| `make datasheet-plots` | the drift and comparator noise plots in `doc/`, from the last `signoff run` of feldspar_clock in this tree |

`.ci/run` checks that the committed generated netlists are the generated ones, then
runs `make test` and prints the open items. The sweeps are too long for CI and
are run by hand. Their tables are committed with the commit they ran at.

## Sign-off

Only the last line `SIGNOFF PASS` of `signoff run` is signed off. While any row
is open, the run ends with `SIGNOFF OPEN`, and every open item is listed with
its reason in `signoff/pending`.

The locked limits are copied from the specification into
`signoff/feldspar_clock.limits.toml`. The project's own configuration
`signoff/feldspar_clock.toml` adds the benches, the rows that keep the design
review's cases, the layouts of the drawn cells and three planted faults: a
trim group one unit too large (`trim_group_count`, caught by trim_step), three
of the timing resistor's series segments dropped (`timing_resistor_short`,
caught by trim_code_margin through the model's predicted code) and the REF
synchroniser reset to 0 (`ref_sync_reset_low`, caught by the logic bench). The
two circuit faults patch what the netlist and the layout are both made from
(`group_units()` in `scripts/gen_trim.py`, the segment lines of
`spice/fc_iref.spice`), and each redraws its cell, because the fault's copy of
the project keeps the build folder. Each cell has a configuration of kind
analog (`signoff/CELL.toml`) with DRC, LVS and its own row. The caps and
mirror configurations carry the planted layout faults `caps_long_route` (CA
routed the long way round the array) and `trim_vdd_line_li` (one unit
column's VDD line on li), which their own rows catch.

## Benches

| Bench | Runs | Figures |
|---|---|---|
| osc | whole circuit, code 100000, 14 us | freq_mhz, duty_pct, idd_ua, valid_cycles |
| startup | whole circuit from EN low; a second run drops EN 3 ns after the fourth CLK rise | first_edge_us, latch_resolve_ns, shortest_pulse_ratio, clk_ends_low |
| bias | fc_ladder, fc_ota and fc_iref with the trim mirror and its PG diode on PG, EN step | settle_us, fb_minus_vref_mv, tail_vsd_mv, ota_out_vsd_mv, pass_vds_mv |
| loop | the reference loop with the trim mirror on PG, broken at the pass-device gate | phase_margin_deg, loop_gain_db |
| dac | fc_iref, fc_trim and fc_switches brought up from EN low once, then the 64 codes in turn in one transient, CA stepped from 0 to VREF in four steps and to VREF + 50 mV in each | span_ratio, max_step_pct, min_step_pct, code63_ramp_change_pct |
| comparator_noise | one comparator at its trip point, .noise | flicker_corner_khz, noise_uvrms, delay_ns |
| jitter | comparator and fc_ladder at the crossing, .noise 10 Hz to 10 MHz | period_jitter_pct (an estimate) |
| cbias | fc_cbias with both comparators on PGC, EN step | settle_us, icell_ua, icomp_ua |
| charge_noise | fc_ladder, fc_ota, fc_iref and fc_trim into IOUT held at VREF/2, and the jitter bench's comparator, .noise 10 Hz to 10 MHz | total_jitter_pct and each cell's share, wander_ppm (estimates) |
| idle | whole circuit with EN held low for 250 us, beside a copy of the top cell with one supply source a block (typed out by `scripts/gen_idle_split.py`) | idle_na, clk_max_v, idle_BLOCK_na |
| trim | command bench: the model's code at 27 C and 1.8 V, then transistors at it and its two neighbours | code, best_error_pct |
| drift | command bench: the model's code, then transistors at 27 C and 1.8 V and at the row's temperature and supply | drift_pct |
| model | command bench: block fits, the compiled model and the transistors at code 32, at the corner's temperature and the row's supply | vref_v, current_ua, c_node_pf, t_d_ns, model_freq_mhz, transistor_freq_mhz, error_pct |
| logic | command bench: the Icarus testbench of fc_freq_check and its reset test | failures, reset_unknown_outputs |
| flow | command bench: fc_freq_check through the stock OpenROAD flow on sky130hd, timed at the slow and fast corners | setup and hold slack at each, route_violations |
| comparator_delay | one comparator on the standard ramp (fc_comparator configuration) | delay_ns |
| caps_ratio | fc_caps driven through 1 kohm at 100 kHz (fc_caps configuration) | ratio, ca_wiring_ff, cb_wiring_ff |
| switches_discharge | fc_switches on 4.6 pF timing nodes (fc_switches configuration) | discharge_ns |
| trim_mirror | fc_trim with 5.2 uA drawn from PG, the 64 codes as a staircase on the trim pins, IOUT held at VDD/6 (fc_trim configuration) | span_ratio, max_step_pct, min_step_pct |
| iref_resistance | command bench: the drawn timing resistor beside a network typed from the schematic's segment lines, at 27 C (fc_iref configuration) | r_kohm, reference_kohm, ratio |
| cbias_startup | fc_cbias with 204 tail units on PGC, EN rising through 1 kohm (fc_cbias configuration) | settle_us, icell_ua |
| ota_gain | fc_ota in unity feedback at VREF, broken for AC at its output, PG from a 104-unit diode, OUT on the pass device's gate (fc_ota configuration) | loop_gain_db, phase_margin_deg |
| ladder_ratio | fc_ladder with two comparator inputs and the OTA input on VREF (fc_ladder configuration) | vref_ratio, vref_error_pct, vref_off_v |
| latch_dead_time | fc_latch with comparator-like set pulses through 5 kohm, phases loaded by the switches' gates (fc_latch configuration) | dead_time_ns, set_to_pha_ns, set_to_phb_ns |
| outbuf_edges | fc_outbuf into 200 fF (fc_outbuf configuration) | rise_ns, fall_ns, edge_ns |

The phase-integrator model `model/feldspar_clock.va` integrates the
instantaneous frequency 1/(2 t_half) with `ddt` on an internal node, and CLK
is a tanh of the phase's sine, so it has no events. OpenVAF compiles it
(`make model`) and the benches load it into their ngspice session. Its
parameters come from block simulations at the same corner, temperature and
supply, each loaded in turn into the bench's own ngspice session with the
resistor coefficient restored (`scripts/model_fit.py`):

| Parameter | Block simulation |
|---|---|
| I(code), VREF | fc_ladder, fc_ota, fc_iref, fc_trim and fc_switches with CA ramped slowly from 0 to VREF + 50 mV; the harmonic mean of the current from 0 to VREF |
| C_node | CA with fc_caps, fc_switches, one comparator input and the wire load, driven from 0 to VREF in 500 ns with the steering switch off; the charge over VREF |
| t_d | comparator B on the ramp from fc_trim, with fc_latch and fc_switches behind it; from the crossing to the mid-rail fall of the steering phase |

The trim and drift benches take I(code) at codes 16 and 48, place the
estimate on that line with the delay fitted at a first guess, fit the
estimate's code and its neighbours, and let the compiled model pick the code
nearest 1 MHz. The trim bench then runs the transistors at that code and its
two neighbours, and the drift bench runs the code at 27 C and 1.8 V and at the
row's temperature and supply.

Each whole-circuit run of these benches starts from the settled bias. The dac
fit at the same temperature and supply gives the voltages of VREF, FB, VG, PG
and PGC, which guide the operating point, and of the timing resistor's inner
nodes, which are held for the operating point only. EN is high from the
start, CA, CB and Q start at 0, and the run lasts 2 periods after the first at
the frequency the fits predict, plus 10%. The frequency is the mean of those
2 periods, and the run fails over to a start from EN rising, read after 6 us,
when FB misses VREF by 5 mV or the two periods differ by 0.2%.
The runs are never stopped and resumed, because each resumption restarts the
time-step control and moved the period by up to 0.16% (doc/failures.rst). The
largest time step stays at 2 ns, and the truncation tolerance is tightened to
1 in these runs and in the delay fit (``trtol=1``): at the default the loop's
edges were not resolved, the period wandered by 0.2% from cycle to cycle at
-40 C and 1.62 V and read 0.47% high there, and the fit's loop delay moved by
up to 2.5 ns with the placement of the time steps; at 2 the period still
wandered by 0.23% at fast_hot, 27 C, 1.98 V (doc/failures.rst). The
node and delay fits start from the same guided operating point.

The test-mode logic `rtl/fc_freq_check.sv` counts CLK cycles over one period
of the tester's REF and raises PASS inside LIMIT_LO and LIMIT_HI (ports in the
datasheet). Its testbench drives CLK at the model's tt frequencies at codes 0,
28 and 63 from `doc/model_sweep.csv`, and runs the cases of the design review:
reset released with REF high and with REF low, EN low for 2.5 REF periods with
CLK stopped, a trim change across EN low, REF at 196 Hz with the count
saturating, and limits changed mid-window. The flow script
`scripts/flow_bench.py` runs the stock OpenROAD-flow-scripts on sky130hd from
`flow/fc_freq_check/` with CORNERS = slow fast and a 5% derate.

The jitter figures are estimates. ngspice has no periodic noise analysis, so
the jitter row divides the rms noise at the comparator input, ladder included,
by the ramp slope, with two independent crossings in each period. The
charge_noise bench adds the charging current's own noise: the charge error
that its spectrum leaves over both ramps of a period, counted as correlated
because one mirror feeds both, over the current. The res_xhigh_po body makes
no noise in ngspice, so its 4kT/R is added through the reach of a probe across
the whole timing resistor, and the bench fails if any other resistor of the
charge path is silent or if the rest of the resistor reads off its 4kT/R.

ngspice runs the res_xhigh_po body as a behavioural resistor without the
card's temperature coefficient. The drift bench restores it: it sets the sheet
resistance at each run's temperature to the card's value (tc1 = -1.47e-3 -
5e-7 x Rsheet from the corner's own sheet resistance, tc2 = 2.7e-6, from 25 C),
checks a lone resistor against the card's formula in the same run and fails
beyond 0.1%. The corner's sheet resistance, head scale and poly CD are read
from the kit's parameter files that the corner's header includes, so any
process corner of the kit runs. `make drift-uncorrected` gives the drift
without the correction, for comparison.

## Drift stack

The model's equation splits each drift point into its parts. The block fits
give R_eff = VREF / I(code), the timing resistor over the mirror ratio, with
C_node and t_d, at 27 C and 1.8 V and at the point, and each part is the
frequency change with that one parameter moved and the others held. VREF
cancels inside R_eff. `make drift-stack` runs the fits at -40, 27 and 125 C
and 1.62 and 1.98 V at each corner, with no whole-circuit transient, and
writes `doc/drift_stack.rst`; the two earlier stages are kept as
`doc/drift_stack_before.rst` and `doc/drift_stack_cbias.rst`. All figures are
in % of frequency.

| Corner | Temp (C) | VDD (V) | Before: drift | R_eff | C_node | t_d | After: drift | R_eff | C_node | t_d |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1.62 | -1.16 | -1.34 | -0.05 | +0.24 | -0.11 | -0.00 | -0.05 | -0.05 |
| tt | -40 | 1.98 | -0.13 | -0.94 | +0.01 | +0.81 | +0.26 | +0.41 | +0.01 | -0.15 |
| tt | 125 | 1.62 | -1.93 | -0.55 | -0.08 | -1.32 | -0.40 | +0.35 | -0.33 | -0.42 |
| tt | 125 | 1.98 | -0.91 | -0.34 | +0.01 | -0.58 | +0.32 | +0.56 | -0.08 | -0.16 |
| slow_cold | -40 | 1.62 | -1.68 | -1.63 | -0.06 | +0.01 | -0.57 | -0.33 | -0.06 | -0.19 |
| slow_cold | -40 | 1.98 | -0.39 | -1.17 | +0.00 | +0.79 | +0.34 | +0.14 | +0.00 | +0.20 |
| slow_cold | 125 | 1.62 | -1.69 | -0.25 | -0.02 | -1.43 | +0.38 | +0.97 | -0.16 | -0.43 |
| slow_cold | 125 | 1.98 | -0.64 | -0.01 | +0.04 | -0.68 | +1.08 | +1.20 | -0.00 | -0.12 |
| fast_hot | -40 | 1.62 | -0.76 | -0.94 | -0.04 | +0.22 | +0.09 | +0.21 | -0.03 | -0.09 |
| fast_hot | -40 | 1.98 | -0.26 | -0.59 | +0.04 | +0.29 | +0.48 | +0.57 | +0.04 | -0.12 |
| fast_hot | 125 | 1.62 | -2.47 | -0.85 | -0.25 | -1.41 | -0.98 | +0.05 | -0.72 | -0.32 |
| fast_hot | 125 | 1.98 | -1.54 | -0.70 | -0.08 | -0.77 | -0.31 | +0.21 | -0.28 | -0.25 |

"Before" is the series resistor with the comparators on PG (commit 69dcc72),
"after" the corrected resistor with the comparators on fc_cbias (commit
57782e0). The 27 C points, which move with the supply only, are in the
tables. The stack told each step what to correct:

- The t_d part was the largest when hot, -1.3 to -1.4% at 125 C and 1.62 V,
  and followed the supply by up to 1%. With the comparators on fc_cbias it is
  -0.12 to -0.43% at 125 C and within ±0.2% elsewhere.
- The R_eff part then carried the resistor's curvature, about -1% at -40 C
  and -0.5% at 125 C. `scripts/size_timing_resistor.py --stack` sizes the
  network so that R moves by what centres every corner's remaining parts,
  -0.38% at -40 C and -0.24% at 125 C at the typical sheet resistance, and
  types out its segment lines.
- What is left is the spread between corners, because the res_xhigh_po
  coefficient follows its sheet resistance (the network moves R by -0.83% at
  125 C at the high-resistance corner and +0.21% at the low one), and the
  C_node part at fast_hot, 125 C and 1.62 V, where the input pair's gate
  charge grows with the larger tail current (-0.72%).

The stack is the equation's own drift. The transistors agree within 0.2%
(drift rows, below).

## Noise and wander

The charge_noise bench counts every source of period jitter at each corner,
grouped by cell, because the drawn cells' devices carry new names
(estimates from .noise, every cell extracted, clean-clone run at commit
28e7984; the bench is unchanged since, and the clean-clone run at commit
281a019 gave the same totals, 0.0298%, 0.0298% and 0.0308%):

| Source | tt | slow_cold | fast_hot |
|---|---|---|---|
| Comparator and ladder (the jitter row's method) | 0.0140% | 0.0140% | 0.0140% |
| fc_ota | 0.0195% | 0.0178% | 0.0216% |
| fc_trim (PG diode, units and switches) | 0.0166% | 0.0183% | 0.0157% |
| fc_ladder, through the current | 0.0041% | 0.0040% | 0.0044% |
| Timing resistor, simulated | 0.0040% | 0.0042% | 0.0039% |
| res_xhigh_po bodies, added from 4kT/R | 0.0024% | 0.0024% | 0.0024% |
| Rest of fc_iref | 0.0006% | 0.0007% | 0.0008% |
| Charging current, all | 0.0263% | 0.0263% | 0.0275% |
| Total | 0.0298% | 0.0298% | 0.0308% |

The charging current is the larger share. Within it the OTA's NMOS load
mirror gives most, then the mirror cell: on the schematic, at commit f92aee7,
the PG diode gave 0.0115% and the output units 0.0121% at tt. Both sit in
weak inversion, where the relative noise of a unit current is set by the
current and no area reduces it. The total is held at 0.05% by the project
row total_jitter; the 0.02% aim is missed and listed in `signoff/pending`.

The readout is sensitive to slow wander of the frequency. The same bench
integrates the relative current noise and the threshold noise over VREF from
10 Hz to 10 kHz. The design budget for it is 100 ppm rms; the bench reads
69 ppm at tt, 71 ppm at slow_cold and 69 ppm at fast_hot, of which the
charging current gives 67 to 69 ppm. It is printed as
`charge_noise.wander_ppm` and no row gates it.

## Simulation time

The clean-clone run of the whole `.ci/run` at commit 281a019, with an empty
HOME, on this machine's 8 cores (AMD EPYC of family 23, 2.0 GHz), took
3,320 s of wall time and 23,035 s of user CPU (138 s of system), measured with
`command time`; no other simulation ran beside it. The ten
cells' configurations took 2.5 minutes of it side by side, signoff's spec
check of the whole circuit 2,711 s and its planted faults 450 s. The
clean-clone run at commit 59a119e, which changed only documents and open
items, took 3,563 s of wall time and 25,023 s of user CPU on the same 8 cores
and gave the same values table; its spec check took 2,992 s. In that clone,
before `.ci/run` and with nothing built, `make osc` drew the cells and ran one
transient in 205 s of wall time and 205 s of user CPU (1.0346 MHz at code
100000). The clean-clone run at commit 0310abf, which changed only the
datasheet and README, took 2,729 s of wall time and 18,470 s of user CPU (147 s
of system) on the same 8 cores, with the same spec outcome and each row's
range as this README quotes it; its spec check took 2,195 s and its planted
faults 372 s. In that clone `make osc` ran first in 192 s of wall time and 191 s
of user CPU (1.0346 MHz). The clean-clone run at commit 724b229, which changed
only documents since, took 3,442 s of wall time and 22,841 s of user CPU on the
same 8 cores, with the same spec outcome (43 of 44, faults 3 of 3); its spec
check took 2,715 s and its planted faults 558 s. After it, in the same clone
cleaned with `git clean -xdf`, `make osc` ran in 236 s of wall time and 235 s
of user CPU (1.0346 MHz). No bench, cell or configuration changed between
these four runs, and no other simulation ran beside the last two.

This machine is slower than the one that measured the earlier runs: the
benches of commit 560d8ff, whose clean-clone run took 8,076 s there, take 2.3
to 2.7 times as long here (one osc transient 168 s against 72 s, a drift
point 151 s against 55 s, signoff sim at commit 560d8ff on this machine).
On the same machine the drawn cells add about a quarter to each whole-circuit
run: a drift point at tt, 125 C, 1.62 V takes 190 s against 151 s, and one osc
transient 206 s against 124 s with every cell a schematic. So the run misses
the 10,000 s budget here, and its 18,470 to 25,023 s of CPU would take 2.6 to
3.5 hours on two cores of this speed; `signoff/pending` lists it as `ci_time`.

Each bench's share of that run, from the first and last file times of each of
its run folders (wall time of single-threaded runs that shared the 8 cores, so
an estimate of their CPU):

| Bench | Runs | Seconds | Per run |
|---|---|---|---|
| drift | 50 | 11,183 | 224 |
| dac | 27 | 3,548 | 131 |
| osc | 11 | 2,133 | 194 |
| model | 9 | 1,018 | 113 |
| startup | 3 | 972 | 324 |
| trim | 3 | 848 | 283 |
| comparator_noise and jitter | 6 | 1,086 | 181 |
| charge_noise | 3 | 234 | 78 |
| flow | 1 | 146 | 146 |
| idle, cbias, bias, loop, logic | 16 | 259 | 16 |

The cuts made while the cells were drawn: the trim mirror steers each group
through one switch pair instead of one pair a unit (651 to 403 MOSFETs in
the drawn mirror, 248 fewer in every whole-circuit run), the osc, startup,
idle and dac transients use KLU (a third less CPU for the osc run), the C_node
fit sinks the reference current in a one-instance diode instead of the
mirror cell, and the cells' configurations run side by side. The trim, drift
and model transients now resolve the loop's edges (``trtol=1``): ``trtol=2`` took 24% more CPU than the default in the
deck at tt, -40 C, 1.62 V, and ``trtol=1`` 17% more time points than
``trtol=2`` in the deck at fast_hot, 27 C, 1.98 V (doc/failures.rst). They read two settled periods instead of four, which
shortens them by a third.

## Documents

- `doc/datasheet.md`: ports, operating conditions and every row with its
  worst value and source.
- `doc/drift_stack.rst`, `doc/drift_stack_cbias.rst` and
  `doc/drift_stack_before.rst`, with their `.csv` tables and
  `doc/drift_stack.png`: the drift split into its parts before, during and
  after the correction.
- `doc/model_sweep.rst` and `doc/model_sweep.csv`: the model's 64-code sweep
  at each corner against the transistors (commit of the sweep given there).
- `doc/design_review.rst`: the faults found in the plan and in the built work,
  their fixes and the runs that cover them.
- `doc/failures.rst`: design failures met on the way, with cause and fix.
- `doc/crossings.rst`, `doc/mismatch_drift.rst`, `doc/mismatch_dac.rst` and
  `doc/drift_uncorrected.rst`: the sweeps outside CI, misses included, each
  with the commit it ran at.
