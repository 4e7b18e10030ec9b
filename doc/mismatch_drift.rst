Drift over mismatch at the slow and fast corners
================================================

Eight fixed-seed mismatch samples of the drift bench at slow_cold and
fast_hot, at -40 and 125 C on 1.62 V, on the schematic, from make mismatch-
corners at commit 9bb8483. Sample N draws with seed N.

Values
------

.. list-table::
   :header-rows: 1

   * - Row
     - Where
     - Value
     - Unit
     - Netlist
   * - drift
     - slow_cold temp=-40.0 vdd=1.62
     - -0.5941
     - %
     - schematic
   * - drift
     - slow_cold temp=125.0 vdd=1.62
     - 0.3312
     - %
     - schematic
   * - drift
     - fast_hot temp=-40.0 vdd=1.62
     - -0.0269
     - %
     - schematic
   * - drift
     - fast_hot temp=125.0 vdd=1.62
     - -1.1743
     - %
     - schematic
   * - drift_mismatch
     - slow_cold temp=-40.0 vdd=1.62 sample 1
     - -0.7136
     - %
     - schematic
   * - drift_mismatch
     - slow_cold temp=-40.0 vdd=1.62 sample 2
     - -0.4497
     - %
     - schematic
   * - drift_mismatch
     - slow_cold temp=-40.0 vdd=1.62 sample 3
     - -0.7723
     - %
     - schematic
   * - drift_mismatch
     - slow_cold temp=-40.0 vdd=1.62 sample 4
     - -0.4227
     - %
     - schematic
   * - drift_mismatch
     - slow_cold temp=-40.0 vdd=1.62 sample 5
     - -0.5613
     - %
     - schematic
   * - drift_mismatch
     - slow_cold temp=-40.0 vdd=1.62 sample 6
     - -0.4082
     - %
     - schematic
   * - drift_mismatch
     - slow_cold temp=-40.0 vdd=1.62 sample 7
     - -0.6155
     - %
     - schematic
   * - drift_mismatch
     - slow_cold temp=-40.0 vdd=1.62 sample 8
     - -0.8081
     - %
     - schematic
   * - drift_mismatch
     - slow_cold temp=125.0 vdd=1.62 sample 1
     - 0.4496
     - %
     - schematic
   * - drift_mismatch
     - slow_cold temp=125.0 vdd=1.62 sample 2
     - 0.3014
     - %
     - schematic
   * - drift_mismatch
     - slow_cold temp=125.0 vdd=1.62 sample 3
     - 0.5004
     - %
     - schematic
   * - drift_mismatch
     - slow_cold temp=125.0 vdd=1.62 sample 4
     - 0.4937
     - %
     - schematic
   * - drift_mismatch
     - slow_cold temp=125.0 vdd=1.62 sample 5
     - 0.4387
     - %
     - schematic
   * - drift_mismatch
     - slow_cold temp=125.0 vdd=1.62 sample 6
     - 0.1945
     - %
     - schematic
   * - drift_mismatch
     - slow_cold temp=125.0 vdd=1.62 sample 7
     - 0.3895
     - %
     - schematic
   * - drift_mismatch
     - slow_cold temp=125.0 vdd=1.62 sample 8
     - 0.2335
     - %
     - schematic
   * - drift_mismatch
     - fast_hot temp=-40.0 vdd=1.62 sample 1
     - -0.0041
     - %
     - schematic
   * - drift_mismatch
     - fast_hot temp=-40.0 vdd=1.62 sample 2
     - -0.1029
     - %
     - schematic
   * - drift_mismatch
     - fast_hot temp=-40.0 vdd=1.62 sample 3
     - -0.3424
     - %
     - schematic
   * - drift_mismatch
     - fast_hot temp=-40.0 vdd=1.62 sample 4
     - -0.1852
     - %
     - schematic
   * - drift_mismatch
     - fast_hot temp=-40.0 vdd=1.62 sample 5
     - 0.0949
     - %
     - schematic
   * - drift_mismatch
     - fast_hot temp=-40.0 vdd=1.62 sample 6
     - 0.0298
     - %
     - schematic
   * - drift_mismatch
     - fast_hot temp=-40.0 vdd=1.62 sample 7
     - -0.179
     - %
     - schematic
   * - drift_mismatch
     - fast_hot temp=-40.0 vdd=1.62 sample 8
     - -0.415
     - %
     - schematic
   * - drift_mismatch
     - fast_hot temp=125.0 vdd=1.62 sample 1
     - -1.1563
     - %
     - schematic
   * - drift_mismatch
     - fast_hot temp=125.0 vdd=1.62 sample 2
     - -1.131
     - %
     - schematic
   * - drift_mismatch
     - fast_hot temp=125.0 vdd=1.62 sample 3
     - -0.9925
     - %
     - schematic
   * - drift_mismatch
     - fast_hot temp=125.0 vdd=1.62 sample 4
     - -0.9055
     - %
     - schematic
   * - drift_mismatch
     - fast_hot temp=125.0 vdd=1.62 sample 5
     - -1.2385
     - %
     - schematic
   * - drift_mismatch
     - fast_hot temp=125.0 vdd=1.62 sample 6
     - -1.1749
     - %
     - schematic
   * - drift_mismatch
     - fast_hot temp=125.0 vdd=1.62 sample 7
     - -1.0672
     - %
     - schematic
   * - drift_mismatch
     - fast_hot temp=125.0 vdd=1.62 sample 8
     - -0.798
     - %
     - schematic
   * - drift_stretch
     - slow_cold temp=-40.0 vdd=1.62
     - -0.5941
     - %
     - schematic
   * - drift_stretch
     - slow_cold temp=125.0 vdd=1.62
     - 0.3312
     - %
     - schematic
   * - drift_stretch
     - fast_hot temp=-40.0 vdd=1.62
     - -0.0269
     - %
     - schematic
   * - drift_stretch
     - fast_hot temp=125.0 vdd=1.62
     - -1.1743
     - %
     - schematic
   * - drift_corrected
     - slow_cold temp=-40.0 vdd=1.62
     - -0.5941
     - %
     - schematic
   * - drift_corrected
     - slow_cold temp=125.0 vdd=1.62
     - 0.3312
     - %
     - schematic
   * - drift_corrected
     - fast_hot temp=-40.0 vdd=1.62
     - -0.0269
     - %
     - schematic
   * - drift_corrected
     - fast_hot temp=125.0 vdd=1.62
     - -1.1743
     - %
     - schematic
   * - drift_corrected_mismatch
     - slow_cold temp=-40.0 vdd=1.62 sample 1
     - -0.7136
     - %
     - schematic
   * - drift_corrected_mismatch
     - slow_cold temp=-40.0 vdd=1.62 sample 2
     - -0.4497
     - %
     - schematic
   * - drift_corrected_mismatch
     - slow_cold temp=-40.0 vdd=1.62 sample 3
     - -0.7723
     - %
     - schematic
   * - drift_corrected_mismatch
     - slow_cold temp=-40.0 vdd=1.62 sample 4
     - -0.4227
     - %
     - schematic
   * - drift_corrected_mismatch
     - slow_cold temp=-40.0 vdd=1.62 sample 5
     - -0.5613
     - %
     - schematic
   * - drift_corrected_mismatch
     - slow_cold temp=-40.0 vdd=1.62 sample 6
     - -0.4082
     - %
     - schematic
   * - drift_corrected_mismatch
     - slow_cold temp=-40.0 vdd=1.62 sample 7
     - -0.6155
     - %
     - schematic
   * - drift_corrected_mismatch
     - slow_cold temp=-40.0 vdd=1.62 sample 8
     - -0.8081
     - %
     - schematic
   * - drift_corrected_mismatch
     - slow_cold temp=125.0 vdd=1.62 sample 1
     - 0.4496
     - %
     - schematic
   * - drift_corrected_mismatch
     - slow_cold temp=125.0 vdd=1.62 sample 2
     - 0.3014
     - %
     - schematic
   * - drift_corrected_mismatch
     - slow_cold temp=125.0 vdd=1.62 sample 3
     - 0.5004
     - %
     - schematic
   * - drift_corrected_mismatch
     - slow_cold temp=125.0 vdd=1.62 sample 4
     - 0.4937
     - %
     - schematic
   * - drift_corrected_mismatch
     - slow_cold temp=125.0 vdd=1.62 sample 5
     - 0.4387
     - %
     - schematic
   * - drift_corrected_mismatch
     - slow_cold temp=125.0 vdd=1.62 sample 6
     - 0.1945
     - %
     - schematic
   * - drift_corrected_mismatch
     - slow_cold temp=125.0 vdd=1.62 sample 7
     - 0.3895
     - %
     - schematic
   * - drift_corrected_mismatch
     - slow_cold temp=125.0 vdd=1.62 sample 8
     - 0.2335
     - %
     - schematic
   * - drift_corrected_mismatch
     - fast_hot temp=-40.0 vdd=1.62 sample 1
     - -0.0041
     - %
     - schematic
   * - drift_corrected_mismatch
     - fast_hot temp=-40.0 vdd=1.62 sample 2
     - -0.1029
     - %
     - schematic
   * - drift_corrected_mismatch
     - fast_hot temp=-40.0 vdd=1.62 sample 3
     - -0.3424
     - %
     - schematic
   * - drift_corrected_mismatch
     - fast_hot temp=-40.0 vdd=1.62 sample 4
     - -0.1852
     - %
     - schematic
   * - drift_corrected_mismatch
     - fast_hot temp=-40.0 vdd=1.62 sample 5
     - 0.0949
     - %
     - schematic
   * - drift_corrected_mismatch
     - fast_hot temp=-40.0 vdd=1.62 sample 6
     - 0.0298
     - %
     - schematic
   * - drift_corrected_mismatch
     - fast_hot temp=-40.0 vdd=1.62 sample 7
     - -0.179
     - %
     - schematic
   * - drift_corrected_mismatch
     - fast_hot temp=-40.0 vdd=1.62 sample 8
     - -0.415
     - %
     - schematic
   * - drift_corrected_mismatch
     - fast_hot temp=125.0 vdd=1.62 sample 1
     - -1.1563
     - %
     - schematic
   * - drift_corrected_mismatch
     - fast_hot temp=125.0 vdd=1.62 sample 2
     - -1.131
     - %
     - schematic
   * - drift_corrected_mismatch
     - fast_hot temp=125.0 vdd=1.62 sample 3
     - -0.9925
     - %
     - schematic
   * - drift_corrected_mismatch
     - fast_hot temp=125.0 vdd=1.62 sample 4
     - -0.9055
     - %
     - schematic
   * - drift_corrected_mismatch
     - fast_hot temp=125.0 vdd=1.62 sample 5
     - -1.2385
     - %
     - schematic
   * - drift_corrected_mismatch
     - fast_hot temp=125.0 vdd=1.62 sample 6
     - -1.1749
     - %
     - schematic
   * - drift_corrected_mismatch
     - fast_hot temp=125.0 vdd=1.62 sample 7
     - -1.0672
     - %
     - schematic
   * - drift_corrected_mismatch
     - fast_hot temp=125.0 vdd=1.62 sample 8
     - -0.798
     - %
     - schematic

Verdicts
--------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Status
   * - frequency against its value trimmed at 27 C and 1.8 V (extracted)
     - at least -4, at most 4
     - -1.1743
     - %
     - fast_hot temp=125.0 vdd=1.62
     - met on the schematic
   * - as drift, each mismatch sample trimmed on its own (extracted)
     - at least -4, at most 4
     - -1.2385
     - %
     - fast_hot temp=125.0 vdd=1.62 sample 5
     - met on the schematic
   * - stretch goal for drift
     - at least -1.5, at most 1.5
     - -1.1743
     - %
     - fast_hot temp=125.0 vdd=1.62
     - met on the schematic (stretch)
   * - drift after trim with the curvature-corrected timing resistor and the comparator bias, on the drift row's own runs
     - at least -1.5, at most 1.5
     - -1.1743
     - %
     - fast_hot temp=125.0 vdd=1.62
     - met on the schematic
   * - as drift_corrected, over the drift_mismatch row's own samples
     - at least -1.5, at most 1.5
     - -1.2385
     - %
     - fast_hot temp=125.0 vdd=1.62 sample 5
     - met on the schematic
