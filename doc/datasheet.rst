Lahmon datasheet
================

Lahmon is a second-order continuous-time delta-sigma modulator for the diagnostics monitor of an
optical transceiver. It converts a ±1 V differential input around 0.9 V into a 1-bit stream at 2 MHz,
for 74 dB SNDR in a 7.8125 kHz band (OSR 128). Two active-RC integrators, a StrongARM comparator and
two return-to-zero resistive DACs make the loop, and a 5-bit trim on the first OTA cancels the input
offset. The trim code is found in production by the trim logic from the ones density with shorted
inputs, and is then held on the trim pins by the host. Lahmon is built in SKY130 with 1.8 V devices only.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.62 V to 1.98 V
   * - vinp, vinn
     - analog input
     - ±1 V differential full scale around 0.9 V, 451 kΩ to each summing node
   * - vrefp, vrefn
     - analog input
     - DAC references, 1.4 V and 0.4 V, from low-impedance host buffers
   * - ibias
     - analog input
     - 5 µA sourced into the pin; an open pin in power-down and while the supply ramps, so the
       host's source must tolerate it and must not drive the pin above vdd
   * - clk
     - digital input
     - 2 MHz, 50 % duty
   * - trim4 … trim0
     - digital input
     - offset trim code, offset binary, code 16 gives no correction and the density rises with the
       code
   * - pd
     - digital input
     - power-down, 1.8 V CMOS, high = off; clk may keep running
   * - dout
     - digital output
     - bitstream, valid from 20 ns after each rising clk edge until the next, low in power-down

The trim logic (rtl/trim_search.sv) is delivered as RTL for the host's digital block. Its ports are
clk, rst_n, start, dout, trim[4:0], busy and done, as the design document gives.

Macro
-----

Lahmon is delivered as one drawn macro, build/layout/lahmon.gds with its abstract
build/layout/lahmon.lef, both written by Magic from layout/lahmon.tcl. The macro is 934.6 µm wide and
434.9 µm high (0.406 mm²). vdd, vss, vrefp and vrefn are metal5 straps that reach the left edge; the
analog inputs enter on metal2 at the left edge beside integrator 1, and the digital pins and ibias
are metal4 on the top and bottom edges. A substrate tap ring surrounds the analog part and a second
one the comparator and rzlogic. The pin map below is generated from the LEF by
``make pictures``:

.. include:: macro_pins.rst

.. image:: lahmon_layout.png
   :width: 90 %

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply vdd
     - 1.62
     - 1.80
     - 1.98
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - °C
   * - Clock frequency
     -
     - 2.0
     -
     - MHz
   * - Clock duty
     - 49.75
     - 50
     - 50.25
     - %
   * - Bias current into ibias
     - 4
     - 5
     - 6
     - µA
   * - vrefp, vrefn
     -
     - 1.4, 0.4
     -
     - V
   * - Input common mode
     -
     - 0.9
     -
     - V

Full scale is 1 V × 2 (1 − D) for a clock duty D, because each DAC pulse fills the clock's low half.
A duty error of 0.25 % therefore moves the gain by 0.5 %. At 48 % and 52 % duty the ones-density error
at ±0.5 FS reached 1.6 %FS and 3.1 %FS on transistors, against 0.8 %FS at 50 % (``make crossings``,
commit 16193b9). The bias range is the one that ``make crossings`` ran: at 4 µA OTA1's unity gain falls
to 12.7 MHz at tt, and at 6 µA the OTA currents rise to 139 µA and 57 µA, above their typical budgets,
with every other block row met at both.

Power-down and overload
-----------------------

In the CI run of commit 5bd0410, with every leaf extracted: with pd high, every bias current is off
and the DACs rest in their return-to-zero state, so the current from vdd, vrefp and vrefn together
is leakage, at most 0.35 µA (ff, 85 °C, 1.98 V) with the clock running at 2 MHz. vcm rises to vrefp, the integrators' outputs are held at vss and dout is low.
After pd falls, both integrators' output common modes, each averaged over a clock period, settle
within 10 mV in 4.4 µs at most (ss, -40 °C), and the ones density of the 256 clocks after 32 that
follow is within 0.47 %FS at 0.3 FS.

An input beyond full scale does not upset the loop. After +1.25 FS for 64 clocks and -1.25 FS for 64
clocks, both integrators are back within ±0.5 V differential 37 clocks at most after the input
returns, less than one 128-clock word of a decimator, and the ones density counted from the 64th clock
after the return is within 0.47 %FS at 0.3 FS. The host needs no reset of the modulator.

Supply rejection
----------------

The supply ripple referred to the input is at least 100 dB below the ripple at 1 kHz at every corner
with the drawn first integrator, and at least 88.2 dB over 30 mismatch samples at tt (rows psrr and
psrr_mismatch, CI run of commit 5bd0410). A 10 mV ripple at 1 kHz therefore stays more than 120 dB
below full scale. The rejection falls by 20 dB a decade, as the first integrator's gain does, and is
86.8 dB at the band edge, 7.8125 kHz, at tt (``make psrr-curve`` at commit eab7f9b, before comp and
rzlogic were drawn; the curve's integrator 1 is drawn in both):

.. image:: psrr_tt.png
   :width: 60 %

Results
-------

The table gives each row of the specification and of the project over the four corners (tt; ss at
1.62 V and -40 °C and 85 °C with high RC; ff at 1.98 V and 85 °C with low RC). Min and max are taken over
the corners and their DC inputs, typ at tt. The last column says where each figure comes from: the
loop model, fed by block simulations at the same corner, or the transistors. In every transistor run
all eight leaves are their extracted layouts, with the wiring between them from the drawn macro's
extraction, and the row macro_density runs the whole extracted macro. The offset rows give
|mean| + 3σ of 30 mismatch samples as the bounds mean - 3σ and mean + 3σ. Each OTA's common-mode
loop phase margin is read with its integrator whole, the CMFB loop cut at the gate of its sense
device and the OTA's gates on the summing nodes. The start-up and wake-up rows average each
integrator's output common mode over each clock period, because the second integrator's common mode
carries a ripple of tens of millivolts at the clock rate (39 mV peak to peak at tt, CI run of commit
5bd0410) and on the raw waveform never stays within 10 mV. The logic rows come from
Icarus and the OpenROAD flow, not from a corner. The noise figures inside the model are estimates from
.noise, because ngspice's devices are silent in transient.

.. include:: datasheet_results.rst

Curves
------

The model curves were made by ``make model-curves`` and ``make gm-sweep`` with the ss_hot block
figures of the model bench (commit 12e2763). SNDR peaks at 81.4 dB at -3 dBFS and is 79.9 dB at
-6 dBFS. It falls to 75.2 dB at -1 dBFS, where the loop starts to overload.

.. image:: model_sndr_amplitude.png
   :width: 48 %

.. image:: model_spectrum.png
   :width: 48 %

SNDR at -6 dBFS against OTA1's pair gm, other figures held (design document, gm choice):

.. image:: gm_sweep.png
   :width: 48 %

Offset at the inputs before and after trim, each mismatch sample at each corner, with the code chosen
at 27 °C and 1.8 V (drawn by lahmon/datasheet.py from the sign-off run that the results table names):

.. image:: offset_trim.png
   :width: 48 %

The drawn leaves, ota1, int1_rc, ota2, int2_rc, dac_sw, bias, comp and rzlogic (``make pictures``):

.. image:: ota1_layout.png
   :width: 45 %

.. image:: int1_rc_layout.png
   :width: 45 %

.. image:: ota2_layout.png
   :width: 30 %

.. image:: int2_rc_layout.png
   :width: 30 %

.. image:: dac_sw_layout.png
   :width: 30 %

.. image:: bias_layout.png
   :width: 30 %

.. image:: comp_layout.png
   :width: 30 %

.. image:: rzlogic_layout.png
   :width: 30 %
