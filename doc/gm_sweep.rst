OTA1 gm sweep
=============

This page is written by ``make gm-sweep`` (lahmon/gm_sweep.py) from the block figures in
``tests/cases/blocks_tt.json`` (corner tt), with the loop model's record of 65,536 clocks.
The file says of itself: typed in for the tests and the first gm sweep, not simulated.
Only OTA1's pair gm is swept. At a fixed Cc it sets the unity-gain frequency and the DC gain, the
white noise density goes as 1/gm and the flicker density stays. The trim step is ΔI/gm, scaled
from 0.5 mV at the corner's own gm. Every other figure is held at the corner.
The model holds no large-signal transfer of the input pair and no slew limit of its tail, so
where OTA1's input peaks at tens of millivolts the pair leaves its linear range and the row
overstates the SNDR.

.. list-table::
   :header-rows: 1

   * - gm (µS)
     - UGBW (MHz)
     - gain (dB)
     - white noise (nV/√Hz)
     - trim step (mV)
     - OTA1 noise in band (V²)
     - OTA1 input peak (mV)
     - SNDR (dB)
   * - 1.7
     - 0.15
     - 30.0
     - 250.0
     - 50
     - 4.63e-09
     - 1.5e+02
     - 73.0
   * - 3.4
     - 0.30
     - 36.0
     - 176.8
     - 25
     - 2.45e-09
     - 1.3e+02
     - 75.3
   * - 5.1
     - 0.45
     - 39.5
     - 144.3
     - 16.7
     - 1.72e-09
     - 1.2e+02
     - 76.7
   * - 8.6
     - 0.75
     - 44.0
     - 111.8
     - 10
     - 1.13e-09
     - 94
     - 77.9
   * - 17.1
     - 1.50
     - 50.0
     - 79.1
     - 5
     - 6.97e-10
     - 58
     - 78.6
   * - 34.3
     - 3.00
     - 56.0
     - 55.9
     - 2.5
     - 4.79e-10
     - 32
     - 79.3
   * - 85.8
     - 7.50
     - 64.0
     - 35.4
     - 1
     - 3.47e-10
     - 14
     - 79.5
   * - 171.5
     - 15.00
     - 70.0
     - 25.0
     - 0.5
     - 3.04e-10
     - 7.1
     - 79.5
   * - 240.1
     - 21.00
     - 72.9
     - 21.1
     - 0.357
     - 2.91e-10
     - 5.2
     - 79.9

The least gm that keeps 77 dB at this corner is 5.9 µS.

.. image:: gm_sweep.png
   :width: 60 %
