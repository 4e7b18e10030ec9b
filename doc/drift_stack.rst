Drift stack
===========

The drift of the model's equation at each drift point with the corrected
timing resistor and the comparators on fc_cbias, split into the parts that
move it, from make drift-stack (sweeps/drift_stack.toml) at commit 57782e0,
with the comparator, switches and capacitors extracted. Each part moves one
parameter of the block fits from its value at 27 C and 1.8 V and holds the
rest. R_eff is VREF over I(code), the timing resistor over the mirror ratio,
so VREF's own change cancels. Rest is what the sum of the parts leaves of the
drift.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temp (C)
     - VDD (V)
     - Code
     - Drift (%)
     - R_eff (%)
     - C_node (%)
     - t_d (%)
     - Rest (%)
     - t_d (ns)
   * - tt
     - -40
     - 1.62
     - 28
     - -0.11
     - -0.00
     - -0.05
     - -0.05
     - +0.000
     - 14.92
   * - tt
     - -40
     - 1.98
     - 28
     - +0.26
     - +0.41
     - +0.01
     - -0.15
     - -0.001
     - 15.40
   * - tt
     - 27
     - 1.62
     - 28
     - -0.18
     - -0.16
     - -0.04
     - +0.01
     - +0.000
     - 14.59
   * - tt
     - 27
     - 1.98
     - 28
     - +0.17
     - +0.15
     - +0.03
     - -0.00
     - +0.000
     - 14.67
   * - tt
     - 125
     - 1.62
     - 28
     - -0.40
     - +0.35
     - -0.33
     - -0.42
     - -0.001
     - 16.75
   * - tt
     - 125
     - 1.98
     - 28
     - +0.32
     - +0.56
     - -0.08
     - -0.16
     - -0.002
     - 15.44
   * - slow_cold
     - -40
     - 1.62
     - 59
     - -0.57
     - -0.33
     - -0.06
     - -0.19
     - +0.002
     - 15.33
   * - slow_cold
     - -40
     - 1.98
     - 59
     - +0.34
     - +0.14
     - +0.00
     - +0.20
     - +0.001
     - 13.38
   * - slow_cold
     - 27
     - 1.62
     - 59
     - -0.29
     - -0.18
     - -0.03
     - -0.08
     - +0.000
     - 14.81
   * - slow_cold
     - 27
     - 1.98
     - 59
     - +0.37
     - +0.17
     - +0.03
     - +0.18
     - +0.001
     - 13.49
   * - slow_cold
     - 125
     - 1.62
     - 59
     - +0.38
     - +0.97
     - -0.16
     - -0.43
     - -0.008
     - 16.53
   * - slow_cold
     - 125
     - 1.98
     - 59
     - +1.08
     - +1.20
     - -0.00
     - -0.12
     - -0.003
     - 14.98
   * - fast_hot
     - -40
     - 1.62
     - 4
     - +0.09
     - +0.21
     - -0.03
     - -0.09
     - -0.000
     - 15.18
   * - fast_hot
     - -40
     - 1.98
     - 4
     - +0.48
     - +0.57
     - +0.04
     - -0.12
     - -0.001
     - 15.34
   * - fast_hot
     - 27
     - 1.62
     - 4
     - -0.32
     - -0.13
     - -0.07
     - -0.12
     - +0.001
     - 15.33
   * - fast_hot
     - 27
     - 1.98
     - 4
     - +0.12
     - +0.13
     - +0.05
     - -0.05
     - -0.000
     - 15.00
   * - fast_hot
     - 125
     - 1.62
     - 4
     - -0.98
     - +0.05
     - -0.72
     - -0.32
     - +0.004
     - 16.34
   * - fast_hot
     - 125
     - 1.98
     - 4
     - -0.31
     - +0.21
     - -0.28
     - -0.25
     - -0.000
     - 15.96
