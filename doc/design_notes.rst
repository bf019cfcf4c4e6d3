Design notes
============

Each entry is a failure met while the first cut was built, with its cause and the fix now in the design
or its testbenches.

OTA1 and OTA2
-------------

- **Integrator latched at start-up.** From a 1 µs supply ramp, integrator 1's output common mode sat at
  vdd until 12 µs, fell to 0 V and settled only at 21 µs. The load bias came up 2 µs after ibias, so the
  outputs ran to vdd, and the CMFB steered only 1.3 µA of the tail, so it slewed for 10 µs. The fall
  then overshot, and Ci1 pulled the summing nodes below the pair's threshold until Rin1 and Rdac1
  recharged them. The CMFB now sets the whole tail (0 to twice nominal) through two mirrors, the loads
  are fixed, and the load bias follows ibias within 0.3 µs. Both integrators settle in 2.8 µs to
  3.4 µs at every corner, and starts from either rail recover.
- **Hidden common-mode loop through the sink bias.** With the sinks' bias resistor fed from ibias, the
  first stage's common mode reached ibias through the coupling capacitor and fed back positively. The
  sinks now have their own bias from load_bias.
- **Output common mode 20 mV to 60 mV off.** Mirror fingers of different widths sat in different model
  bins, and a short PMOS mirror saw unequal drain voltages. Mirror fingers are now 7 µm or wider, the
  PMOS mirror has L = 2, and the error amplifier's tails come from the same feed finger.
- **Wrong operating point at ss_hot.** An error pair pushed into strong inversion to lower the CM loop
  gain lost its headroom, and the operating point landed with int1 at 0 V. The pair is back in weak
  inversion, and a resistor between its sources sets the gain.
- **OTA2 undershoot at tt.** Its tail mirror discharged while the output common mode was high, and Ci2
  moves the summing nodes almost one to one with the output, so the pair's tail collapsed. A one-finger
  floor current keeps the mirror alive. OTA1 has none, because there the floor turned the tail on before
  the loads.

- **Phase margin at ff_hot.** With a plain second stage, OTA1's integrator loop had 52° at ff_hot,
  because the output drives Ci1 in series with the input pair's 2.4 pF of gate capacitance. The NMOS
  sinks are now driven from the first stage through 0.8 pF (push-pull), which doubles the second stage's
  gm into that load.
- **Nulling resistor too long.** An Rz of 12 squares or more collapsed the margin at ss_cold to 5° to
  30°. Rz is now 9 squares (3.3 kΩ).
- **Output common-mode error.** Mismatch in the CMFB mirror's drain voltages moved the output common
  mode by 13 mV to 21 mV. L = 3 on the error amplifier's diodes brings it to 0 mV to 18 mV.
- **Duplicate instance names.** Two devices shared a name and ngspice accepted it silently. They were
  renamed, and the netlists are now checked device for device against the intended list.

Loop-gain testbenches
---------------------

- **DC closure closed the common mode too.** An inductor from each output to its summing node also
  closed the common-mode loop through the outputs, which gave a dead state with the pair off at the ss
  corners. The DC closure now acts on the differential output only.
- **Opened CM loop is not minimum phase.** With the CMFB cut, the loop through Ci, the summing nodes
  and the tail has a gain near 6, so grounding the summing nodes hid it. The CMFB loop is now measured
  with the OTA's gates held, and the loop through Ci is measured with the CMFB working (cm_input_db,
  held below -10 dB).
- **CMFB loop gain changed sign at low frequency.** Reading the loop as v(cm_sense)/(v(vcm) -
  v(cm_sense)) assumes an error amplifier that sees only the difference, and its common-mode rejection
  is smaller than the loop gain. The loop is now cut at the error amplifier's output with two runs.
- **Voltage injection alone read 35° too high.** The OTA's gate capacitance is comparable to the
  summing node's impedance near the crossover, so the differential loop uses double injection (voltage
  and current).
- **Transient stalled.** The 1 GH closure inductors stopped ngspice's timestep in the common-mode step.
  They are set to 10 kH before the transient.

Comparator, RZ logic and DAC switches
-------------------------------------

- **Reference switch too weak.** A 24 µm PMOS to vrefp measured 240 Ω at tt. The switches are now sized
  from a sweep of one device at each corner.
- **Switch spread at ss_hot.** Switches matched at ss_cold differed by 63 Ω at ss_hot, because the PMOS
  improves and the NMOS weakens when hot. Both were widened (50 µm and 14 µm).
- **Comparator offset.** The first StrongARM (pair 4/0.5, latch 1/0.15) had an offset sigma near 9.5 mV
  against a 10 mV budget. Larger pair and latch devices bring it to about 4.4 mV.
- **Hysteresis bench under mismatch.** Fixed ±1 mV inputs failed on every seed with more than 1 mV of
  offset. The bench now finds the trip point first and steps around it.
- **Timestep too small.** The comparator deck stopped at a clock edge with a 0.2 ns step. It runs with
  0.25 ns.

Offset testbench
----------------

- **Open-loop DC sweep.** Sweeping the input across ±20 mV with integrator 1 open at DC needed gmin
  stepping at every point and had not finished one sweep after 16 minutes. A testbench servo now feeds
  integrator 1's differential output back to the input at DC, so one operating point gives the offset
  (6 s for a whole corner and sample).

Whole modulator
---------------

- **Start-up measured on the raw waveform.** The comparator's kickback moves int2's common mode by
  ±12 mV at every clock edge, so a 10 mV band on the raw waveform never closed. Start-up is now judged
  on the common mode averaged over each clock period.
- **Run time.** With reltol = 1e-4 a 288-clock run took 4.9 minutes at tt. The modulator decks use
  ngspice's default reltol, 1e-3, which took 2.9 minutes with trap and 3.2 minutes with gear (`make sim`
  at tt). At tt and 0.5 FS the count moved by one (193 against 192) when reltol was relaxed.
- **Wrong DAC pulses at ff_hot were a simulator artifact.** At ff_hot the count erred by +7 %FS at
  0 FS, because in about 10 clocks of 256 rzlogic's q latch flipped at the falling clock edge and that
  DAC pulse took the wrong sign. The comparator held its decision, and the latch changed state within one
  0.28 ns step with no device able to pull it, while sn and or rang above and below the rails. Trap
  integration was ringing across the edge. With 25 ps steps through each falling edge trap gives 128 of
  128, and so does gear at the usual step, so the modulator decks now use gear. No circuit was changed.
- **Parameter name clash.** `.csparam vdd` clashes with the node vdd in `$&vdd`, so the deck failed to
  write its parameters. The supply is exported as `supply`.
- **Raised in-band floor at ss_cold on the long sine record.** A record of 8,192 clocks on the
  transistors (-6 dBFS sine on bin 5, Hann window, gear, reltol 1e-4) was reported at 75.8 dB at
  ss_cold against about 84 dB for ideal integrators, with a raised floor and no large harmonic. We
  found no cause in the circuits. The floor belongs to the loop at the corner's RC, and the rest is the
  spread of a single record. No circuit was changed.

  The transistors were compared clock by clock with the ideal loop (lahmon.model) driven by the same
  bits and input. The testbench was the long_sine deck cut to 1,024 clocks, with integrators of the
  voltage across Rin1, Rdac1, Rin2 and Rdac2 added in the testbench. It was run at tt, and at ss_cold
  once with each sign of the sine so that both peaks are covered. Each clock's change of int1 was
  referred to the input and its error regressed on the present, previous and next bits, the states
  and the input:

  - After the gain and delay terms, the error left is 7.3e-6 FS rms and -119 dBFS in band at ss_cold
    (-123 dBFS with the sine inverted, and 2.8e-6 FS and -133 dBFS at tt), 35 dB or more under the
    ideal loop's quantization noise. Its terms in the product of the present and previous bits are
    below 5e-6 FS.
  - DAC1's charge changes by at most 1e-5 of a pulse with the product of the present and previous
    bits, so the rz short (2.4 kΩ at ss_cold) leaves no charge from one pulse to the next that matters.
  - The comparator took the sign of int2 at the rising edge in 2,048 of 2,048 clocks at ss_cold.
  - int1 stayed within 0.72 V to 1.06 V and int2 within 0.77 V to 1.02 V on each output, and the
    summing nodes within 5 mV, so neither OTA leaves its range at ss_cold (1.62 V).

  At ss_cold the resistors are 9.4 % and Ci1 and Ci2 12.1 % above nominal, so a1, c1 and a2 fall by
  18.5 % and k2/k1 = a2/(a1 c1) rises from 2.0 to 2.45. On the same record the ideal loop gives
  82.9 dB with the nominal coefficients and 77.8 dB with the ss_cold values, where the in-band noise
  rises from -91.1 dBFS to -84.4 dBFS near the band edge. The figure of one record also depends on
  where the input falls among the tones of a second-order one-bit loop. The table gives the ideal
  loop on this record with each corner's RC, and over 100 draws of 1 % error on each coefficient and
  up to 0.2 dB on the amplitude (`python3 -m lahmon.model` gives the first column).

  .. list-table::
     :header-rows: 1

     * - RC of corner
       - k2/k1
       - SNDR (dB)
       - median of 100 (dB)
       - lowest 10 % below (dB)
       - least (dB)
     * - tt
       - 2.00
       - 82.7
       - 83.2
       - 81.3
       - 79.5
     * - ss_cold
       - 2.45
       - 77.8
       - 82.1
       - 80.2
       - 78.4
     * - ss_hot
       - 2.61
       - 81.1
       - 81.4
       - 79.5
       - 75.7
     * - ff_hot
       - 1.58
       - 81.7
       - 82.5
       - 80.3
       - 79.0

  The resistances and capacitances came from an operating point and a 10 kHz AC run of int1_rc and
  int2_rc at each corner. The transistor runs were made at commit 8c36874, whose circuits are those
  of c06738f. The 1,088.5-clock comparison runs took 33 minutes at tt and 68 and 73 minutes at
  ss_cold on one thread, on a shared machine.

  `make long-spectrum` (CORNER, CLOCKS and BIN, default ss_cold, 8,192 and 5, with 64 settling
  clocks) repeats the long record on the transistors. It uses benches/long.toml, which is kept out of
  signoff/ so that CI does not run it, and it prints the SNDR, the in-band noise, the floor and the
  largest harmonic, and writes build/long_spectrum_CORNER.png. The long_sine deck repeats the host
  lines of mod_dc and mod_sine.
