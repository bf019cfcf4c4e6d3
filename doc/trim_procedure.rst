Production trim
===============

Every part is trimmed once, at 27 °C and 1.8 V, by the trim logic (rtl/trim_search.sv) running on the
modulator's own clock. The logic finds the code at which the ones density with shorted inputs is
nearest one half, and the host stores that code and drives the trim pins from it at every power-up. The
offset bench chooses its codes under the same conditions, so the trimmed offset over temperature and
supply in the results tables is the one that a part trimmed this way will show.

Conditions
----------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Temperature
     - 27 °C ± 2 °C at the die
   * - Supply
     - 1.80 V ± 10 mV
   * - References
     - vrefp 1.4 V, vrefn 0.4 V, from the host's own reference buffers
   * - Bias
     - 5 µA into ibias
   * - Clock
     - 2 MHz, 50 % ± 0.25 % duty
   * - Inputs
     - vinp and vinn tied together to 0.9 V through the host's normal source impedance

The references, bias and clock must be the ones the part will use in the product, because the trim
cancels the offset of the whole first integrator as it is driven.

Steps
-----

1. Apply the supply, references, bias and clock, and tie the inputs. Wait 100 µs, which is more than
   ten times the modulator's start-up of at most 8 µs.
2. Hold rst_n low for at least two clocks and release it. trim reads 16, busy and done read 0.
3. Raise start for at least one clock. busy rises at the next rising clock edge.
4. Wait for done, 99,840 clocks (49.92 ms) after start. A part whose busy is still high after 100,000
   clocks is rejected.
5. Read trim[4:0]. A code of 0 or 31 means the offset lies at or beyond the end of the ±8 mV range, and
   the part is rejected.
6. Store the five bits in the host's non-volatile memory, and drive trim4 to trim0 from it from then on.
7. Check the stored code, as below.

The whole sequence takes about 85 ms a part, of which 50 ms is the search and 33 ms the check.

Check after trim
----------------

With the stored code driving the trim pins and the inputs still tied, the tester counts ones in dout
over 65,536 clocks after 256 settling clocks. The offset at the inputs is (2 × ones / 65,536 − 1) × 1 V.
The part passes if the count lies within 15 of 32,768, which is ±0.46 mV. The limit holds the
rounding residual of at most 0.3 mV (an offset near a step boundary, as the trim logic's notes give),
the loop's own count error of about two counts, and the modulator's noise over the window.

One more count at +0.5 FS (0.5 V differential at the inputs, 65,536 clocks) checks the DAC gain. Its
ones density must lie within 0.75 ± 0.01, the specification's 2 %FS ones-density error.

What is stored
--------------

- the five-bit code (trim4 to trim0)
- for the part's record, the ones counts of both checks.
