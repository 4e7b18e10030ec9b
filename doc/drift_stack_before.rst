Drift stack
===========

The drift of the model's equation at each drift point before the correction,
with the series timing resistor and the comparators biased from PG, split into
the parts that move it, from make drift-stack (sweeps/drift_stack.toml) at
commit 69dcc72, with the comparator, switches and capacitors extracted. Each
part moves one parameter of the block fits from its value at 27 C and 1.8 V
and holds the rest. R_eff is VREF over I(code), the timing resistor over the
mirror ratio, so VREF's own change cancels. Rest is what the sum of the parts
leaves of the drift.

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
     - -1.16
     - -1.34
     - -0.05
     - +0.24
     - -0.006
     - 14.55
   * - tt
     - -40
     - 1.98
     - 27
     - -0.13
     - -0.94
     - +0.01
     - +0.81
     - -0.015
     - 11.73
   * - tt
     - 27
     - 1.62
     - 27
     - -0.41
     - -0.15
     - -0.04
     - -0.22
     - +0.001
     - 16.87
   * - tt
     - 27
     - 1.98
     - 27
     - +0.57
     - +0.15
     - +0.03
     - +0.40
     - +0.001
     - 13.77
   * - tt
     - 125
     - 1.62
     - 27
     - -1.93
     - -0.55
     - -0.08
     - -1.32
     - +0.017
     - 22.43
   * - tt
     - 125
     - 1.98
     - 27
     - -0.91
     - -0.34
     - +0.01
     - -0.58
     - +0.004
     - 18.67
   * - slow_cold
     - -40
     - 1.62
     - 58
     - -1.68
     - -1.63
     - -0.06
     - +0.01
     - +0.001
     - 15.73
   * - slow_cold
     - -40
     - 1.98
     - 58
     - -0.39
     - -1.17
     - +0.00
     - +0.79
     - -0.019
     - 11.85
   * - slow_cold
     - 27
     - 1.62
     - 58
     - -0.61
     - -0.18
     - -0.03
     - -0.41
     - +0.002
     - 17.84
   * - slow_cold
     - 27
     - 1.98
     - 58
     - +0.42
     - +0.17
     - +0.03
     - +0.22
     - +0.001
     - 14.68
   * - slow_cold
     - 125
     - 1.62
     - 58
     - -1.69
     - -0.25
     - -0.02
     - -1.43
     - +0.008
     - 23.04
   * - slow_cold
     - 125
     - 1.98
     - 58
     - -0.64
     - -0.01
     - +0.04
     - -0.68
     - -0.000
     - 19.19
   * - fast_hot
     - -40
     - 1.62
     - 3
     - -0.76
     - -0.94
     - -0.04
     - +0.22
     - -0.004
     - 13.15
   * - fast_hot
     - -40
     - 1.98
     - 3
     - -0.26
     - -0.59
     - +0.04
     - +0.29
     - -0.003
     - 12.80
   * - fast_hot
     - 27
     - 1.62
     - 3
     - -0.46
     - -0.13
     - -0.05
     - -0.28
     - +0.001
     - 15.64
   * - fast_hot
     - 27
     - 1.98
     - 3
     - +0.13
     - +0.13
     - +0.04
     - -0.04
     - -0.000
     - 14.45
   * - fast_hot
     - 125
     - 1.62
     - 3
     - -2.47
     - -0.85
     - -0.25
     - -1.41
     - +0.033
     - 21.39
   * - fast_hot
     - 125
     - 1.98
     - 3
     - -1.54
     - -0.70
     - -0.08
     - -0.77
     - +0.013
     - 18.15
