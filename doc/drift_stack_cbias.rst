Drift stack
===========

The drift of the model's equation at each drift point with the comparators
biased from fc_cbias and the series timing resistor, before the resistor
network, split into the parts that move it, from make drift-stack
(sweeps/drift_stack.toml) at commit aca8b56, with the comparator, switches and
capacitors extracted. Each part moves one parameter of the block fits from its
value at 27 C and 1.8 V and holds the rest. R_eff is VREF over I(code), the
timing resistor over the mirror ratio, so VREF's own change cancels. Rest is
what the sum of the parts leaves of the drift.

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
     - 27
     - -1.53
     - -1.35
     - -0.05
     - -0.13
     - +0.004
     - 14.89
   * - tt
     - -40
     - 1.98
     - 27
     - -1.14
     - -0.94
     - +0.01
     - -0.22
     - +0.004
     - 15.34
   * - tt
     - 27
     - 1.62
     - 27
     - -0.41
     - -0.16
     - -0.04
     - -0.21
     - +0.001
     - 15.31
   * - tt
     - 27
     - 1.98
     - 27
     - +0.16
     - +0.15
     - +0.03
     - -0.02
     - -0.000
     - 14.32
   * - tt
     - 125
     - 1.62
     - 27
     - -1.35
     - -0.55
     - -0.33
     - -0.48
     - +0.010
     - 16.65
   * - tt
     - 125
     - 1.98
     - 27
     - -0.81
     - -0.34
     - -0.08
     - -0.39
     - +0.004
     - 16.21
   * - slow_cold
     - -40
     - 1.62
     - 57
     - -1.94
     - -1.64
     - -0.06
     - -0.25
     - +0.009
     - 14.85
   * - slow_cold
     - -40
     - 1.98
     - 57
     - -1.15
     - -1.18
     - +0.00
     - +0.03
     - -0.001
     - 13.43
   * - slow_cold
     - 27
     - 1.62
     - 57
     - -0.61
     - -0.18
     - -0.03
     - -0.40
     - +0.002
     - 15.58
   * - slow_cold
     - 27
     - 1.98
     - 57
     - +0.13
     - +0.17
     - +0.03
     - -0.06
     - -0.000
     - 13.90
   * - slow_cold
     - 125
     - 1.62
     - 57
     - -0.99
     - -0.25
     - -0.16
     - -0.60
     - +0.005
     - 16.58
   * - slow_cold
     - 125
     - 1.98
     - 57
     - -0.28
     - -0.01
     - -0.00
     - -0.27
     - +0.000
     - 14.91
   * - fast_hot
     - -40
     - 1.62
     - 3
     - -0.89
     - -0.94
     - -0.03
     - +0.08
     - -0.001
     - 14.86
   * - fast_hot
     - -40
     - 1.98
     - 3
     - -0.57
     - -0.59
     - +0.04
     - -0.02
     - +0.000
     - 15.38
   * - fast_hot
     - 27
     - 1.62
     - 3
     - -0.02
     - -0.13
     - -0.07
     - +0.19
     - -0.001
     - 14.33
   * - fast_hot
     - 27
     - 1.98
     - 3
     - +0.49
     - +0.13
     - +0.05
     - +0.32
     - +0.001
     - 13.68
   * - fast_hot
     - 125
     - 1.62
     - 3
     - -1.84
     - -0.85
     - -0.72
     - -0.29
     - +0.015
     - 16.70
   * - fast_hot
     - 125
     - 1.98
     - 3
     - -1.01
     - -0.69
     - -0.28
     - -0.04
     - +0.003
     - 15.46
