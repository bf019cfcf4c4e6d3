Loop model
==========

The loop model (lahmon/loop.py) runs the modulator in time from the block figures that the model bench
simulates at a corner (blocks.json). It holds the two active-RC integrators with their finite OTAs, the
comparator, both return-to-zero DACs with clock jitter, and the noise of Rin1, Rdac1 and OTA1. It gives
the SNDR of the sndr row, each noise term, and the integrators' peaks (review case R4).

Integrators
-----------

The state is the voltage across each Ci and each OTA's output, so each summing node sits at their
difference. Voltages are differential and currents are i(p) - i(n), so every per-side resistor and
capacitor enters the equations at its own value. The block figures must use the same convention for
currents (gm_out_s, g3_a_per_v3, iout_max_a, rout_ohm).

Each OTA is a two-stage Miller OTA seen from its ports:

- its output moves at 2π ugbw (v - u), where v is the OTA's input less its offset and u is the input
  that the output stage needs for its current,
- the output stage gives i = gm u + g3 (gm u / gm_out)³, so its cubic term stays the one measured with
  the outputs held, as a function of its own current,
- gm = gain (1/rout + 1/load), so the DC gain with the real load (Rin2 for OTA1, none for OTA2) is the
  simulated gain_db,
- the current is the one into rout and the loads plus Cc times the output's rate, and beyond iout_max
  (or the cubic's own turnover) the output slews at that current into Cc.

The summing nodes' own capacitance, the OTAs' load capacitance, the input pair's own large-signal
transfer and its tail's slew limit are not in the block figures, so they are left out.

The loop is linear apart from the cubic terms, the current limits and the comparator. The linear part is
integrated exactly over each substep (matrix exponential with the inputs held), and the cubic and slew
terms are added as a rate held over the substep. A half clock has 8 substeps. Every run also prints
step_error_v, the largest change of int1 or int2 at the clock edges over 256 clocks when the substeps
are halved with the decisions held.

Comparator and DACs
-------------------

The comparator decides on int2 at each rising edge, with its offset and with its threshold moved by half
the hysteresis towards the previous decision. Both DAC pulses fill [T/2, T] at vrefp - vrefn, each scaled
by its measured charge per pulse against the ideal 0.5 V (T/2)/Rdac. Every clock edge carries 10 ps rms
of jitter (fixed seed), and each pulse's width error scales its charge.

Noise
-----

Every noise source is drawn from fixed seeds and held over each substep, the flicker over each half clock.

.. list-table::
   :header-rows: 1

   * - Source
     - Placed
     - Density
   * - Rin1 and Rdac1
     - added to the input
     - resistor_noise_v2_hz, already referred to the input
   * - OTA1 white
     - at OTA1's input, with its offset
     - noise_white_v2_hz
   * - OTA1 flicker
     - at OTA1's input
     - (noise_1k_v2_hz − noise_white_v2_hz) × 1 kHz / f, white noise shaped in one FFT over the record
   * - jitter
     - on both DACs' pulse widths
     - 10 ps rms on each edge

The loop itself multiplies OTA1's noise by 1 + Rin1/Rdac1 on its way to the input, because Rdac1 is
always connected. Each term printed is the in-band power of its own source record, referred to the
input, so it carries that record's own spread. The jitter term is DAC1's, because DAC2's error is
shaped by the first integrator. OTA2's and the comparator's noise are not modelled. The noise figures
of the block benches are estimates from .noise, because ngspice's devices are silent in transient.

Record
------

The record is a −6 dBFS sine at bin 41 of 65,536 clocks (1.25 kHz) after 64 settling clocks, measured
with the periodic Hann window and the band of lahmon/spectrum.py. Four records (sine phases 0 to 3 rad, noise realizations 0 to 3)
run side by side, and their powers are averaged. Eight single records of the typed-in tt case spread by
0.52 dB rms, so the average of four resolves the SNDR to about 0.5 dB at two sigma. Each record is also
run without noise, which gives the quantization and distortion term. One model run at one corner takes
about 45 s on one core.

The transistor record's settings give the record that the long transistor record is held against::

    python3 -m lahmon.loop blocks.json --noise off --clocks 8192 --bin 5 --records 1

Figures
-------

``python3 -m lahmon.loop blocks.json`` prints these as ``name = value`` lines.

.. list-table::
   :header-rows: 1

   * - Name
     - Meaning
   * - sndr_db, snr_db
     - at −6 dBFS in 7.8125 kHz, with every noise source on
   * - sndr_noiseless_db
     - the same records with every noise source off
   * - harmonic_noiseless_dbc
     - the largest in-band harmonic of the noiseless records, with the shaped noise in its bins
   * - quantization_v2
     - quantization and distortion of the noiseless records, V² at the input
   * - resistors_v2, ota1_thermal_v2, ota1_flicker_v2, jitter_v2
     - each source's in-band power, V² at the input
   * - terms_v2
     - the sum of the five terms above
   * - total_v2
     - noise and distortion of the noisy records, V² at the input
   * - int1_peak_v, int2_peak_v
     - the largest differential output of each OTA over every substep
   * - ota1_input_peak_v
     - the largest input of OTA1 less its offset, which the model takes as linear in the pair
   * - a1, c1, a2
     - the coefficients of the passives at the corner
   * - ota1_gm_ratio
     - the model's gm against the simulated gm_out, near 1 when the figures agree
   * - step_error_v
     - the change at halved substeps

Agreement start
---------------

``agree(blocks, vin_fs, x1, x2, bit)`` starts the loop at a rising edge with int1 = x1 and int2 = x2 in
volts differential (the transistors' values at clock 32), with the summing nodes at their virtual
ground and the transistors' decision there, and counts the ones over the next 256 clocks with a DC input
and every noise source off (review case R1). The count includes that first decision.

gm sweep
--------

``make gm-sweep`` scales OTA1's pair gm at a fixed Cc and holds every other figure of one corner's
blocks.json (GM_BLOCKS, by default the model bench's at GM_CORNER, ss_hot). The unity-gain frequency,
the DC gain and the output stage's gm_out follow gm, g3 follows gm³, the white noise density goes as
1/gm and the flicker density stays. The trim step ΔI/gm is listed beside it. The sweep writes
doc/gm_sweep.rst and doc/gm_sweep.png and prints the least gm that keeps 77 dB. The page now in doc/ was
made from the typed-in tt case (tests/cases/blocks_tt.json), not from simulated block figures, so it
chooses no gm.
