OTA1 gm sweep
=============

This page is written by ``make gm-sweep`` (lahmon/gm_sweep.py) from the block figures in
``build/gm_sweep/ss_hot/blocks.json`` (corner ss_hot), with the loop model's record of 65,536 clocks.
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
   * - 1.6
     - 0.13
     - 31.6
     - 182.7
     - 50
     - 2.35e-09
     - 1.2e+02
     - 74.4
   * - 3.1
     - 0.26
     - 37.6
     - 129.2
     - 25
     - 1.18e-09
     - 1.1e+02
     - 76.8
   * - 4.7
     - 0.38
     - 41.2
     - 105.5
     - 16.7
     - 7.95e-10
     - 95
     - 77.4
   * - 7.8
     - 0.64
     - 45.6
     - 81.7
     - 10
     - 4.84e-10
     - 76
     - 79.2
   * - 15.7
     - 1.28
     - 51.6
     - 57.8
     - 5
     - 2.50e-10
     - 50
     - 79.7
   * - 31.4
     - 2.56
     - 57.6
     - 40.9
     - 2.5
     - 1.34e-10
     - 29
     - 79.6
   * - 78.5
     - 6.41
     - 65.6
     - 25.8
     - 1
     - 6.35e-11
     - 12
     - 79.8
   * - 156.9
     - 12.82
     - 71.6
     - 18.3
     - 0.5
     - 4.01e-11
     - 6.3
     - 79.9
   * - 219.7
     - 17.95
     - 74.5
     - 15.4
     - 0.357
     - 3.35e-11
     - 4.6
     - 79.8

The least gm that keeps 77 dB at this corner is 3.7 µS.

.. image:: gm_sweep.png
   :width: 60 %
