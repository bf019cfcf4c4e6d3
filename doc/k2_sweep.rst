Rdac2 sweep
===========

This page is written by ``make k2-sweep`` (lahmon/k2_sweep.py) from the block figures in
``build/gm_sweep/tt/blocks.json``,
``build/gm_sweep/ss_cold/blocks.json``,
``build/gm_sweep/ss_hot/blocks.json``,
``build/gm_sweep/ff_hot/blocks.json``.
Each point is the loop model's SNDR at -6 dBFS over 16 records of 65,536 clocks,
averaged from two sets of eight. The resolution is half the difference of the two sets. Only
Rdac2 moves: DAC2's charge goes as 1/Rdac2 and its delay as Rdac2. The peaks are each
integrator's differential output, at -6 dBFS and at -2 dBFS, held to 0.5 V and
0.8 V by review case R4.

.. list-table:: tt
   :header-rows: 1

   * - Rdac2 factor
     - k2/k1
     - SNDR (dB)
     - resolution (dB)
     - quantization (V²)
     - int1, int2 peak at -6 dBFS (V)
     - int1, int2 peak at -2 dBFS (V)
   * - 0.80
     - 2.52
     - 80.66
     - 0.02
     - 5.74e-10
     - 0.35, 0.30
     - 0.42, 0.36
   * - 0.85
     - 2.37
     - 80.92
     - 0.00
     - 5.70e-10
     - 0.35, 0.30
     - 0.40, 0.36
   * - 0.90
     - 2.24
     - 80.76
     - 0.03
     - 5.44e-10
     - 0.35, 0.30
     - 0.40, 0.37
   * - 0.95
     - 2.12
     - 80.68
     - 0.25
     - 6.31e-10
     - 0.35, 0.30
     - 0.39, 0.36
   * - 1.00
     - 2.01
     - 80.42
     - 0.06
     - 7.35e-10
     - 0.35, 0.30
     - 0.40, 0.40
   * - 1.10
     - 1.83
     - 79.89
     - 0.02
     - 8.56e-10
     - 0.35, 0.30
     - 0.41, 0.47

.. list-table:: ss_cold
   :header-rows: 1

   * - Rdac2 factor
     - k2/k1
     - SNDR (dB)
     - resolution (dB)
     - quantization (V²)
     - int1, int2 peak at -6 dBFS (V)
     - int1, int2 peak at -2 dBFS (V)
   * - 0.80
     - 3.09
     - 80.15
     - 0.06
     - 8.01e-10
     - 0.29, 0.22
     - 0.37, 0.27
   * - 0.85
     - 2.91
     - 80.33
     - 0.05
     - 7.95e-10
     - 0.28, 0.22
     - 0.36, 0.26
   * - 0.90
     - 2.75
     - 80.66
     - 0.05
     - 7.13e-10
     - 0.28, 0.22
     - 0.35, 0.25
   * - 0.95
     - 2.60
     - 81.00
     - 0.14
     - 6.08e-10
     - 0.29, 0.21
     - 0.34, 0.25
   * - 1.00
     - 2.47
     - 80.79
     - 0.05
     - 5.97e-10
     - 0.29, 0.21
     - 0.34, 0.25
   * - 1.10
     - 2.25
     - 80.81
     - 0.08
     - 7.03e-10
     - 0.29, 0.21
     - 0.32, 0.24

.. list-table:: ss_hot
   :header-rows: 1

   * - Rdac2 factor
     - k2/k1
     - SNDR (dB)
     - resolution (dB)
     - quantization (V²)
     - int1, int2 peak at -6 dBFS (V)
     - int1, int2 peak at -2 dBFS (V)
   * - 0.80
     - 3.29
     - 78.86
     - 0.16
     - 9.96e-10
     - 0.27, 0.21
     - 0.37, 0.24
   * - 0.85
     - 3.09
     - 79.13
     - 0.03
     - 8.80e-10
     - 0.27, 0.20
     - 0.35, 0.23
   * - 0.90
     - 2.92
     - 79.49
     - 0.04
     - 7.91e-10
     - 0.27, 0.20
     - 0.34, 0.23
   * - 0.95
     - 2.77
     - 79.73
     - 0.19
     - 7.07e-10
     - 0.28, 0.20
     - 0.33, 0.22
   * - 1.00
     - 2.63
     - 79.89
     - 0.14
     - 6.89e-10
     - 0.28, 0.20
     - 0.33, 0.22
   * - 1.10
     - 2.39
     - 79.66
     - 0.14
     - 7.35e-10
     - 0.28, 0.19
     - 0.31, 0.22

.. list-table:: ff_hot
   :header-rows: 1

   * - Rdac2 factor
     - k2/k1
     - SNDR (dB)
     - resolution (dB)
     - quantization (V²)
     - int1, int2 peak at -6 dBFS (V)
     - int1, int2 peak at -2 dBFS (V)
   * - 0.80
     - 1.98
     - 80.54
     - 0.02
     - 6.39e-10
     - 0.44, 0.46
     - 0.50, 0.58
   * - 0.85
     - 1.87
     - 80.15
     - 0.10
     - 6.98e-10
     - 0.44, 0.46
     - 0.51, 0.67
   * - 0.90
     - 1.76
     - 80.03
     - 0.05
     - 7.67e-10
     - 0.44, 0.46
     - 0.53, 0.85
   * - 0.95
     - 1.67
     - 79.85
     - 0.09
     - 8.49e-10
     - 0.47, 0.53
     - 0.55, 1.01
   * - 1.00
     - 1.59
     - 79.08
     - 0.06
     - 1.00e-09
     - 0.50, 0.62
     - 0.55, 1.07
   * - 1.10
     - 1.44
     - 78.13
     - 0.29
     - 1.51e-09
     - 0.50, 0.63
     - 0.61, 1.27

Within the swings, the worst corner's SNDR is highest at Rdac2 × 0.85 (79.13 dB).

.. image:: k2_sweep.png
   :width: 60 %
