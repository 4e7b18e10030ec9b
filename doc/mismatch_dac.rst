Trim DAC over mismatch at the slow and fast corners
===================================================

Eight fixed-seed mismatch samples of the dac bench at slow_cold and fast_hot,
on the schematic, from make mismatch-corners at commit 9bb8483. Sample N draws
with seed N.

Values
------

.. list-table::
   :header-rows: 1

   * - Row
     - Where
     - Value
     - Unit
     - Netlist
   * - trim_span
     - slow_cold
     - 1.87495
     -  
     - schematic
   * - trim_span
     - fast_hot
     - 1.87489
     -  
     - schematic
   * - trim_step
     - slow_cold
     - 0.969926
     - %
     - schematic
   * - trim_step
     - fast_hot
     - 0.966143
     - %
     - schematic
   * - trim_monotonic
     - slow_cold
     - 0.963058
     - %
     - schematic
   * - trim_monotonic
     - fast_hot
     - 0.965906
     - %
     - schematic
   * - trim_monotonic_mismatch
     - slow_cold sample 1
     - 0.256977
     - %
     - schematic
   * - trim_monotonic_mismatch
     - slow_cold sample 2
     - 0.570501
     - %
     - schematic
   * - trim_monotonic_mismatch
     - slow_cold sample 3
     - 0.762879
     - %
     - schematic
   * - trim_monotonic_mismatch
     - slow_cold sample 4
     - 0.549517
     - %
     - schematic
   * - trim_monotonic_mismatch
     - slow_cold sample 5
     - 0.693279
     - %
     - schematic
   * - trim_monotonic_mismatch
     - slow_cold sample 6
     - 0.582773
     - %
     - schematic
   * - trim_monotonic_mismatch
     - slow_cold sample 7
     - 0.830533
     - %
     - schematic
   * - trim_monotonic_mismatch
     - slow_cold sample 8
     - 0.804274
     - %
     - schematic
   * - trim_monotonic_mismatch
     - fast_hot sample 1
     - 0.561301
     - %
     - schematic
   * - trim_monotonic_mismatch
     - fast_hot sample 2
     - 0.741206
     - %
     - schematic
   * - trim_monotonic_mismatch
     - fast_hot sample 3
     - 0.849202
     - %
     - schematic
   * - trim_monotonic_mismatch
     - fast_hot sample 4
     - 0.728467
     - %
     - schematic
   * - trim_monotonic_mismatch
     - fast_hot sample 5
     - 0.80887
     - %
     - schematic
   * - trim_monotonic_mismatch
     - fast_hot sample 6
     - 0.751904
     - %
     - schematic
   * - trim_monotonic_mismatch
     - fast_hot sample 7
     - 0.885262
     - %
     - schematic
   * - trim_monotonic_mismatch
     - fast_hot sample 8
     - 0.858305
     - %
     - schematic
   * - trim_ramp_change
     - slow_cold
     - 0.113139
     - %
     - schematic
   * - trim_ramp_change
     - fast_hot
     - 0.557085
     - %
     - schematic
   * - trim_monotonic_mismatch_corners
     - slow_cold sample 1
     - 0.256977
     - %
     - schematic
   * - trim_monotonic_mismatch_corners
     - slow_cold sample 2
     - 0.570501
     - %
     - schematic
   * - trim_monotonic_mismatch_corners
     - slow_cold sample 3
     - 0.762879
     - %
     - schematic
   * - trim_monotonic_mismatch_corners
     - slow_cold sample 4
     - 0.549517
     - %
     - schematic
   * - trim_monotonic_mismatch_corners
     - slow_cold sample 5
     - 0.693279
     - %
     - schematic
   * - trim_monotonic_mismatch_corners
     - slow_cold sample 6
     - 0.582773
     - %
     - schematic
   * - trim_monotonic_mismatch_corners
     - slow_cold sample 7
     - 0.830533
     - %
     - schematic
   * - trim_monotonic_mismatch_corners
     - slow_cold sample 8
     - 0.804274
     - %
     - schematic
   * - trim_monotonic_mismatch_corners
     - fast_hot sample 1
     - 0.561301
     - %
     - schematic
   * - trim_monotonic_mismatch_corners
     - fast_hot sample 2
     - 0.741206
     - %
     - schematic
   * - trim_monotonic_mismatch_corners
     - fast_hot sample 3
     - 0.849202
     - %
     - schematic
   * - trim_monotonic_mismatch_corners
     - fast_hot sample 4
     - 0.728467
     - %
     - schematic
   * - trim_monotonic_mismatch_corners
     - fast_hot sample 5
     - 0.80887
     - %
     - schematic
   * - trim_monotonic_mismatch_corners
     - fast_hot sample 6
     - 0.751904
     - %
     - schematic
   * - trim_monotonic_mismatch_corners
     - fast_hot sample 7
     - 0.885262
     - %
     - schematic
   * - trim_monotonic_mismatch_corners
     - fast_hot sample 8
     - 0.858305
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
   * - charging current at code 63 over code 0 (1.30 over 0.70 of nominal)
     - at least 1.857
     - 1.8749
     -  
     - fast_hot
     - met on the schematic
   * - largest code step, in % of nominal (the mean of the code 0 and code 63 currents)
     - at most 1
     - 0.96993
     - %
     - slow_cold
     - met on the schematic
   * - smallest code step; no code step lowers the charging current
     - at least 0
     - 0.96306
     - %
     - slow_cold
     - met on the schematic
   * - as trim_monotonic, over mismatch
     - at least 0
     - 0.25698
     - %
     - slow_cold sample 1
     - met on the schematic
   * - fall of the code-63 current from IOUT at 0 to VREF + 50 mV through the steering switch (DR3)
     - at most 2.5
     - 0.55709
     - %
     - fast_hot
     - met on the schematic
   * - as trim_monotonic_mismatch, at the slow and fast corners
     - at least 0
     - 0.25698
     - %
     - slow_cold sample 1
     - met on the schematic
