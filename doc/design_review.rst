Design review
=============

The plan was reviewed before design by readers who had no part in it. They
worked concrete cases through it and reported faults with a failing case. A
second reading of the plan added the cases marked R2. The table keeps each
fault, what was done about it and the run that covers it now. A third
reading, of the layout, model, logic and CI-time plan, added the cases marked
R3.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DR1
     - Standard-threshold pfet_01v8 needs 1.18 to 1.28 V of VSG at -40 C, which
       does not fit above VREF = 0.54 V at 1.62 V.
     - blocks
     - Every PMOS on the analog path is pfet_01v8_lvt.
     - bias bench ``tail_vsd_mv`` at every corner and at 1.62 V (rows
       ``ota_tail_headroom`` and ``ota_tail_headroom_low_supply``);
       comparator_noise ``tail_vsd_mv``
   * - DR2
     - The OTA output rises only 0.2 to 0.3 V above VREF at ff, 125 C and
       1.62 V, too little for an lvt or regular NMOS pass gate.
     - blocks
     - Native nfet_03v3_nvt pass device. The OTA has a second stage, so VG
       is driven from a PG current source and is no longer held under the
       input pair's tail.
     - bias bench ``fb_minus_vref_mv`` and ``ota_out_vsd_mv`` at every corner
       and at 1.62 V (rows ``bias_fb_error``, ``bias_fb_error_low_supply``,
       ``ota_output_headroom``, ``ota_output_headroom_low_supply``)
   * - DR3
     - A PMOS steering switch turns the mirror into a common-gate stage on the
       ramp, and a dac bench at IOUT = VREF/2 would hide it.
     - blocks
     - NMOS steering switches gated to VDD. The dac bench drives IOUT through
       fc_switches from 0 to VREF + 50 mV at the corner's supply.
     - dac bench ``code63_ramp_change_pct`` at every corner (row
       ``trim_ramp_change``)
   * - DR4
     - R = 120 kohm and C = 4.12 pF put typical near code 34, and the kit's
       passive spread leaves the slow corner short of 1 MHz at code 63.
     - blocks
     - R is centred from whole-circuit runs with the real loop delay and
       timing node, res_generic_po is 2 um wide and MIM units are 15.66 um.
       With the comparator, switches and capacitors extracted, R is 113.6
       kohm at 27 C and the trim bench finds codes 3, 28 and 58 at the fast,
       typical and slow corners (fitted 3.41, 27.50 and 58.34, ``signoff
       sim`` at commit 8a62c6c). The spread of 55 codes leaves one code at
       the bottom of the 2 to 61 window and three at the top, an equal share
       of the mirror ratio at each end.
     - trim bench prints ``code``; row ``trim_code_margin`` holds it from 2 to
       61 at every corner
   * - DR5
     - ngspice drops the res_xhigh_po body coefficient, so the drift rows
       would fail at both ends for a simulator reason.
     - blocks
     - The drift bench restores the card's coefficient with ``alterparam``,
       checks a lone resistor against the card formula in the same run and
       fails beyond 0.1%. The uncorrected drift, which gates nothing, is
       made outside CI by ``make drift-uncorrected``.
     - drift bench (``lone_resistor_error_pct``); doc/drift_uncorrected.rst
   * - DR6
     - The drift stack is 3.2 to 3.8% one-sided at 125 C and 1.62 V, and 40 dB
       of OTA gain leaves a 1% current error.
     - costs margin
     - Lengths from the card. A two-stage Miller OTA gives 88 to 93 dB of
       loop gain. The comparator was slow (61 to 82 ns) and its delay grew
       as the supply fell, which alone moved the frequency by 4.7% between
       1.62 and 1.98 V at ss and -40 C (drift run at commit 5af4ad8). A
       clamp on its output node and a degenerated load bring it to 13 to
       20 ns. The slope of R(T) is then nulled at 50 C (R_generic/R_xhigh of
       2.50), which splits the worst of the cold and hot ends, and R's
       curvature is what remains (see doc/failures.rst). The gain, delay and
       drift figures now come from the clean-clone run at commit 236e416.
     - loop bench ``loop_gain_db`` (row ``ota_gain``); bias bench
       ``fb_minus_vref_mv``; drift rows
   * - DR7
     - Block-only model parameters miss the timing node's extra capacitance
       and the latch and driver delay.
     - costs margin
     - C_node is taken from a fit of the timing node that holds the MIM bank,
       the switches, one comparator input and the wire load, and t_d from
       comparator B with fc_trim, fc_latch and the switches behind it, so
       both carry what the blocks alone would miss. The delay is read at the
       code in use. The two-code charge-path fit of the plan was replaced by
       these block fits (R3-2).
     - model bench prints ``c_node_pf`` and ``t_d_ns`` beside ``error_pct``
       at every corner and at 1.62, 1.8 and 1.98 V (row ``model_agreement``)
   * - DR8
     - At EN rising a symmetric NAND latch can sit at mid-rail, and EN falling
       3 ns after a CLK rise sends a runt to the readout.
     - costs margin
     - The latch's enable input forces Q low. The latch also makes RUN, an
       enable that follows EN only while Q is low, and every other block takes
       RUN as its enable, so a high phase always runs to its end.
     - startup bench ``latch_resolve_ns`` (row ``latch_resolve``) and
       ``shortest_pulse_ratio`` (row ``no_runt``)
   * - DR9
     - fc_freq_check released from reset while REF is high sees a false edge;
       windows across EN low report short counts; a 12-bit counter wraps below
       318 Hz.
     - costs margin
     - The REF synchroniser and edge flops reset to 1, the first window opens
       at the first accepted edge and VALID rises at the second, EN low
       clears the checker, and the counter saturates at 4095.
     - logic bench cases: reset released with REF high and with REF low, EN
       low for 2.5 REF periods, REF at 196 Hz (row ``logic_bench``); the
       planted fault ``ref_sync_reset_low`` resets the REF flops to 0 and
       the bench catches it
   * - DR10
     - The jitter estimate at slow_cold is over the 0.02% stretch row with
       180 uV of comparator noise and a 1.26 V/us slope.
     - minor
     - The jitter bench takes the slope from the corner's VREF and charge time.
     - jitter bench at every corner
   * - DR11
     - Extracted whole-circuit transients could take over 20 s of CPU each.
     - costs margin
     - Trim and drift transients stop three periods after each code settles,
       and a whole search runs in one transient. One 14 us osc transient
       still takes more than the 40 s set here, so the item stays open with
       its figures, while the whole CI run stays inside its CPU budget.
     - README (simulation time); pending (``transient_time``)
   * - R2-1
     - In fc_freq_check, EN low stops CLK, so a synchroniser clocked by CLK
       never sees EN low. PASS and the open window survive a trim change, and
       a window that spans EN low can pass a clock 22% fast.
     - costs margin
     - EN low and RST_N low reset the whole checker asynchronously (count,
       window, VALID and the REF flops to 1), and two flops clocked by CLK
       synchronise the release. The testbench stops CLK while EN is low.
     - logic bench cases: EN low for 2.5 REF periods with CLK stopped, a trim
       change across EN low, limits changed mid-window (row ``logic_bench``);
       reset test with every input at X (row ``logic_reset``)

   * - R3-1
     - Magic's deck counts met4 over a MIM top plate as more capacitance,
       which the cap_mim_m3_1 model already holds. Eight units covered by
       met4 would add about 190 fF a bank, which does not follow the cap
       corner and pushes slow_cold past code 63.
     - blocks
     - Each top plate is contacted by a 0.8 um met4 strap over one column of
       via3. One 15.66 um unit, drawn both ways and extracted with
       ``signoff extract``, gave 23.7 fF from the top plate to VSS with met4
       over the whole plate and 3.1 fF with the strap. R is centred from the
       trim codes with the cells extracted.
     - fc_caps configuration prints ``ca_wiring_ff`` and ``cb_wiring_ff``;
       trim bench ``code`` with the cells extracted (row
       ``trim_code_margin``)
   * - R3-2
     - A single charge-path ramp cannot give the oscillator's C_node and t_d,
       because the IOUT network's charge makes it 1.5% long or 12.6% short.
     - blocks
     - Each parameter comes from its own block simulation with the real bias
       in the bench's ngspice session: I(code) and VREF from the dac circuit
       (harmonic mean of the current over a quasi-static ramp from 0 to VREF),
       C_node from the charge that CA takes from 0 to VREF with its steering
       switch held off, and t_d from the crossing to the steering phase's
       mid-rail fall. Nothing is fitted from a whole-circuit run.
     - model bench prints ``current_ua``, ``vref_v``, ``c_node_pf`` and
       ``t_d_ns`` beside ``error_pct`` (row ``model_agreement``)
   * - R3-3
     - A trim-group fault moves the model and the transistors alike, so the
       model's agreement cannot catch it.
     - blocks
     - The planted circuit fault ``timing_resistor_short`` drops three of the
       33 res_generic_po segments from fc_iref, as a short paste of the typed-out
       segment list would. In the fault run of ``signoff run`` at commit fb80f62
       the model then predicted codes 0 to 50, with code 0 at fast_hot. A
       wrong count of fixed units in ``scripts/gen_trim.py`` was not used.
       By the mirror ratio alone, 69 fixed units move the slow code from 58
       to 61, still inside the window, and 68 make the LSB 1.005% of
       nominal, so ``trim_step`` would fail first.
     - ``[[fault]]`` with ``fails = "spec:trim_code_margin"``
   * - R3-4
     - Benches share no results, so every trim, drift and model run would fit
       the model afresh, and a 64-code sweep costs about 170 s of CPU.
     - costs margin
     - The fits and the transients of a bench share one ngspice session, each
       fit loaded in turn with the card's coefficient restored by
       ``alterparam`` and ``reset``. The trim and drift benches take I(code)
       at the two fit codes, a first guess and the neighbours of the
       estimate only. The trim code's neighbours run in one transient,
       changed through the trim pins' source resistance once each has
       settled, and each code stops three periods after it settles. The
       64-code sweep is ``make sweep`` and the uncorrected drift
       ``make drift-uncorrected``.
     - README (simulation time)
   * - R3-5
     - Stopping every transient three periods after it settles would leave the
       osc bench two whole cycles at slow_cold, against the five that
       ``function_corners`` needs.
     - blocks
     - The osc bench keeps its fixed 14 us. Only the trim, drift and model
       transients stop after they settle.
     - osc bench ``valid_cycles`` at slow_cold (row ``function_corners``)

Cases that were worked and hold: the charge shared between IOUT and the next
capacitor cancels over a half period; the comparator kickback on VREF mostly
cancels against the gate-charge release on the timing node; the bias loop's
phase margin is 71.6 to 81.0 degrees in the loop bench (run at commit
236e416).

Beyond the specification
------------------------

A fourth reading, of the plan for the corrected charging current, every block
drawn and the macro, added the cases marked R4. A fifth reading, by a
reviewer with no part in the work, broke the built comparator bias, the
corrected timing resistor and the settled-bias start of the trim, drift and
model transients, and added the cases marked R5; its runs are signoff sim
runs at commit 57782e0 and the cases of R4 that this stage builds are kept
with them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R4-5
     - A drift point cost about 100 s of CPU, 5,000 s for the 50 locked
       points, before any further extraction.
     - blocks the CI target
     - The transients start from the settled bias of the block fits, last a
       fixed six periods and run with KLU; the delay and node fits start from
       the same guided operating point.
     - README (simulation time); a drift point now takes about 55 s
   * - R5-1
     - fc_cbias settles to 1% in 5.26 us at ff, 125 C, 1.62 V and 5.20 us at
       ss, 125 C, 1.62 V, over the 5 us of its own row, which runs at the
       three corners only.
     - blocks (crossing)
     - Listed. The core creeps from about 60% of its current once the
       injector lets go, on about 18 pF of tail gates; the oscillator's first
       edge at ff, 1.62 V still comes at 2.15 us.
     - ``signoff/pending`` (``comparator_bias_crossings``)
   * - R5-2
     - The guided operating point put the res_xhigh_po pair on its false
       branch in 2 of 16 mismatch runs (split node at -962 V); the FB check
       caught both and fell back to a start from EN rising.
     - costs margin
     - The guided start now holds the resistor's inner nodes at the fit's
       values for the operating point, and only guides the others. The same
       eight samples then needed no fallback.
     - drift_mismatch at tt, 125 C, 1.62 V (run at commit d05be59)
   * - R5-3
     - The fallback, a transient stopped and resumed every 0.5 us, read
       0.16% low at ff, 125 C, 1.62 V against a 19-period mean.
     - costs margin
     - The fallback from EN rising is now a fixed-length run too, read after
       6 us, and is never resumed.
     - ``tests/test_trim_bench.py`` (start offset); drift rows
   * - R5-4
     - PGC gives the comparator tails 8.4 uA at ff, 125 C, 1.62 V against
       5.3 uA from PG, so the input pair at rest sits deeper in triode and its
       gate charge adds to C_node: the C_node part of the drift there grew
       from -0.25% to -0.72%, and it differs by process.
     - costs margin
     - Accepted. The resistor network is sized from the stack that holds this
       term, and the corrected drift there is -1.17% against the ±1.5% row.
     - doc/drift_stack.rst; row ``drift_corrected``

Cases that were worked and hold: fc_cbias has no zero-current operating point
while its pull-up is on, and its injector carries 6.9 pA once settled; its
mirror and the comparator tails on PGC keep Vsd well above Vdsat at ss,
-40 C and ff, 125 C on 1.62 V; its current rises 2% from 1.62 to 1.98 V; over
8 mismatch samples its core current spreads 2.82 to 2.95 uA, a constant that
the trim removes; a current circulating in the parallel res_xhigh_po pair
needs about 640 V on each body and cannot leave FB at VREF, so the FB check
sees it; from the guided start PGC stays within 0.1 mV, and four periods read
within 0.007% of a 19-period mean.

Every block drawn
-----------------

A sixth reading, of the plan to draw the remaining leaves, and a reading of
the charge-noise bench against it, added the cases marked R6; the cases of R4
that this stage builds are kept with them. R4-3 and R4-4 apply to the macro
and its pin-level view, the next stage of the plan, and stay open until then.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R4-1
     - Once fc_iref is extracted, nothing may reach into it by an instance
       name; the trim bench read the res_xhigh_po sizes from the simulated
       netlist, and with the PG diode in the mirror cell the bias, loop and
       C_node decks had nothing sourcing PG.
     - blocks
     - fc_iref labels ``rsplit``, ``rx1`` and ``pass_drain`` in its layout and
       every hold names those nets. The trim and drift benches read the
       resistor pieces from ``spice/fc_iref.spice``. The bias and loop benches
       load the drawn mirror cell on PG (the loop bench's replica fc_iref gets
       a 104-unit diode of its own), and the C_node fit sinks the reference
       current in a 104-unit diode.
     - bias, loop, trim, charge_noise and model at slow_cold with fc_iref,
       fc_ota and fc_trim extracted (signoff sim at commit 80d1a1e, the
       charge_noise run again at commit e6bccab), and drift at slow_cold's
       six points with every cell drawn (-0.58 to +1.13%, signoff run at
       commit 619d68f, stopped before its end); ``tests/test_trim_bench.py``
   * - R4-2
     - The two circuit faults patched schematics, which a drawn cell no
       longer simulates.
     - blocks CI
     - ``layout/fc_trim.py`` places its units from ``group_units()`` in
       ``scripts/gen_trim.py``, which also writes the netlist, and
       ``layout/fc_iref.py`` reads its segment table from
       ``spice/fc_iref.spice``. ``trim_group_count`` patches ``group_units()``.
     - both circuit faults caught in the clean-clone run at commit 281a019,
       with LVS clean
   * - R4-3
     - The top netlist keeps ideal wire-load capacitors, which LVS of a drawn
       macro refuses.
     - blocks the macro
     - Applies to the macro. The loads stay in the top netlist, which no
       configuration of kind analog reads.
     - open until the macro is drawn
   * - R4-4
     - A pin-level view fitted at tt misses slow_cold and fast_hot by 24 to
       30%, and dropping CLK as soon as EN falls makes a runt.
     - blocks the view's row
     - Applies to the pin-level view of the macro stage.
     - open until the view is built
   * - R6-1
     - The charge-noise bench grouped its sources by device names inside
       fc_iref, fc_trim and fc_ota and read the res_xhigh_po current from a
       device; once extracted, the resistor group read zero and its own check
       stopped total_jitter.
     - blocks a project row
     - ``measure/jitter_total.py`` groups by cell (ota, iref, mirror, ladder,
       switches) and tells the timing resistor from the rest of fc_iref by
       device kind; a drawn cell's shorted dummy segments, found in the run's
       netlist, are not taken for silent resistors. The chain current is read by a 0 V source on fc_iref's PG
       pin, and the res_xhigh_po share from the labelled nets FB, rsplit and
       rx1 with the segment table of the schematic. The device split of the
       earlier runs stays in the README as a schematic record.
     - charge_noise at the three corners in the clean-clone run at commit
       281a019;
       ``tests/test_jitter_total.py``
   * - R6-2
     - A fault copy keeps its ``build/``, so an unpatched GDS would be
       simulated and neither circuit fault caught.
     - blocks CI
     - Each circuit fault's ``build`` redraws its cell
       (``make netlists layout CELLS=fc_trim``, ``make layout CELLS=fc_iref``).
     - both circuit faults caught in the clean-clone run at commit 281a019
   * - R6-3
     - A hold on a node that a layout lost is only a warning in ngspice, so
       the command benches could run without the hold that keeps the timing
       resistor off its false branch.
     - silent loss of a guard
     - ``scripts/spice_session.py`` counts "IC on non-existent node" and
       "Nodeset on non-existent node" as errors.
     - ``tests/test_spice_session.py``
   * - R6-4
     - The model's fit decks type their own wire loads, which a macro
       extraction would not update.
     - blocks a locked row once the macro is drawn
     - Applies to the macro stage.
     - open until the macro is drawn
   * - R6-5
     - Drawing turns every multiplied unit into a device of its own, and CI
       must stay under 10,000 s of CPU.
     - blocks the CI budget
     - Timed after the mirror was drawn: one osc transient went from 219 to
       256 s with the mirror extracted, and with every cell drawn a drift
       point took about 350 s in a full run. The cuts: KLU in the plain
       whole-circuit and dac transients (a third off the osc run), a
       one-instance diode in the C_node fit in place of the mirror, and one
       switch pair for each trim group instead of one for each unit, which
       took the drawn mirror from 651 to 403 MOSFETs. The cells'
       configurations run side by side. The budget is still missed on this
       machine, which runs the benches of commit 560d8ff 2.3 to 2.7 times
       slower than the one that measured 8,076 s; it is listed as
       ``ci_time``.
     - per-bench CPU of the clean-clone run at commit 281a019 (23,035 s of
       user CPU on 8 cores), in the README
