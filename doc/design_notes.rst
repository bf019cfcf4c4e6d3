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
  30°. Rz was cut to about 9 squares then, and later to 5 squares for the gain margin (below).
- **Output common-mode error.** Mismatch in the CMFB mirror's drain voltages moved the output common
  mode by 13 mV to 21 mV. L = 3 on the error amplifier's diodes brings it to 0 mV to 18 mV.
- **Duplicate instance names.** Two devices shared a name and ngspice accepted it silently. They were
  renamed, and the netlists are now checked device for device against the intended list.
- **Gain margin short at the slow corners.** Integrator 1's loop had 5.3 dB of gain margin at ss_cold
  and 5.8 dB at ss_hot against 6 dB. Its gain fell only from -2.3 dB to -5.6 dB between 30 MHz and
  100 MHz, and the phase crossed -180° at 100 MHz on that shelf. The shelf is the nulling resistor's
  path. Above 1/(2π Rz Cc), 26 MHz at ss_cold, Cc no longer isolates Rz, so the first stage's current
  reaches the output through Rz and the loop gain tends to β gm1 (Rz - 1/gm2). We changed one value at
  a time in a copy of ota1_ac at ss_cold (commit ecb69b9). The gain margin followed Rz and, through
  gm2, the push-pull coupling CA. Cc moved mainly the phase margin, and Ci1 and the pair's gate-drain
  capacitance hardly moved either.

  ====================================================  ===========  ============  ===================
  Change                                                Gain margin  Phase margin  Loop gain at 50 MHz
  ====================================================  ===========  ============  ===================
  none (Rz 0.69/5.21, Cc 29 x 29, CA 20 x 20)           5.3 dB       70.9°         -3.9 dB
  Rz length x 0.5                                       9.5 dB       60.0°         -7.5 dB
  Rz length x 1.5                                       2.0 dB       70.1°         -0.6 dB
  Cc area x 0.7                                         4.8 dB       51.7°         -3.0 dB
  Cc area x 1.3                                         5.4 dB       81.8°         -4.3 dB
  CA area x 0.5                                         6.2 dB       69.4°         -4.6 dB
  CA area x 2                                           4.7 dB       71.8°         -3.4 dB
  Ci1 x 0.8                                             5.5 dB       73.1°         -4.1 dB
  Ci1 x 1.2                                             5.2 dB       69.3°         -3.7 dB
  50 fF from each gate to the other side's first stage  5.9 dB       71.5°         -4.2 dB
  ====================================================  ===========  ============  ===================

  Rz is now 0.69/3.5 (2.17 kΩ at tt, was 2.98 kΩ), which lowers the shelf, and Cc is 30 x 30 (1.82 pF,
  was 1.70 pF) to win back part of the phase margin that the zero gave at ff_hot. A shorter Rz trades
  gain margin at ss_cold for phase margin at ff_hot, because Rz - 1/gm2 is largest at ss_cold
  (2.1 kΩ) and smallest at ff_hot (1.6 kΩ). The current is unchanged (113.07 µA at tt). Figures from
  `signoff sim signoff/lahmon.toml ota1_ac` at commit ecb69b9 (before) and 9c28673 (after):

  ========  ================  ================  ================
  Corner    Gain margin (dB)  Phase margin (°)  Unity gain (MHz)
  ========  ================  ================  ================
  tt        6.27 → 9.01       67.1 → 63.8       18.55 → 16.88
  ss_cold   5.29 → 8.39       70.9 → 66.9       18.61 → 16.56
  ss_hot    5.76 → 8.87       73.7 → 69.5       15.27 → 13.75
  ff_hot    7.41 → 9.19       61.5 → 59.2       18.58 → 17.22
  ========  ================  ================  ================

  With 50 fF more on each first-stage node and 100 fF more on each output, in a copy of the deck at
  commit 9c28673, the worst figures of the four corners are 8.65 dB (ss_cold), 58.1° (ff_hot) and
  13.7 MHz (ss_hot). The unity gain and the phase margin now sit below the 15 MHz and 60° budgeted for them, though well above 12 MHz and 45°.
  The trim steps are unchanged, 0.5185 mV and 0.5199 mV at 27 °C and 0.4528 mV and 0.5845 mV at the
  corners' own conditions (`signoff sim signoff/lahmon.toml offset`, ss_cold and ff_hot, commit
  9c28673).

Loop-gain testbenches
---------------------

- **DC closure closed the common mode too.** An inductor from each output to its summing node also
  closed the common-mode loop through the outputs, which gave a dead state with the pair off at the ss
  corners. The DC closure now acts on the differential output only.
- **Opened CM loop is not minimum phase.** With the CMFB cut, the loop through Ci, the summing nodes
  and the tail is positive with a gain near 6, so grounding the summing nodes hid it. Closed inside the
  cut CMFB loop, it gives that loop's open loop a pair of right-half-plane poles, and the phase rises
  by 360° below unity. lahmon.loopgain reads such a lead 360° lower for a loop that starts within 45°
  of zero. The loop through Ci is also measured alone with the CMFB working (cm_input_db, held below
  -10 dB).
- **CMFB loop gain changed sign at low frequency.** Reading the loop as v(cm_sense)/(v(vcm) -
  v(cm_sense)) assumes an error amplifier that sees only the difference, and its common-mode rejection
  is smaller than the loop gain. The loop is now cut at the sense device's gate, in a copy of the
  corner's OTA that lahmon.loopbench writes beside the deck, with a voltage and a current run there.
- **CM margin read with the gates held.** The CMFB runs held the OTA's gates at AC ground, which
  opened the loop through Ci, the summing nodes and the tail, and the bench comment took the two loops
  together to be as stable as the CMFB loop. In the integrator that loop is closed and costs about 9°
  at the CMFB crossing. Cut at the sense gate at ff_hot, OTA1 read 53.3° with the gates held and
  44.0° with them on the summing nodes (commit be7992c), against the 45° of ota1_cm_pm, where the
  bench had printed 56.6°. The benches now keep the gates on the summing nodes. OTA1's RE went from
  400 kΩ to 600 kΩ, which moves the crossing at ff_hot from 1.63 MHz to 1.22 MHz and gives 53.3°
  (commit 5bd0410). In copies of the extracted cell at ff_hot, RE at 1.25 and 2 times read 49.3° and
  58.7°, CS1 and CS2 at 10 µm a side 50.0°, and the tail devices at L = 2 µm 38.3°, because
  cm_gate's pole fell. OTA2 reads 59.2° at ff_hot with its gates free and is unchanged.
- **Voltage injection alone read 35° too high.** The OTA's gate capacitance is comparable to the
  summing node's impedance near the crossover, so the differential loop uses double injection (voltage
  and current).
- **Transient stalled.** The 1 GH closure inductors stopped ngspice's timestep in the common-mode step.
  They are set to 10 kH before the transient.
- **Tail margin read from the tail device.** The OTA testbenches took Vds and Vdsat from the tail
  transistor's own instance, which an extracted netlist renames. They now read the tail net and a
  replica of one tail finger (nfet_01v8 7/1) in the testbench, whose gate and drain follow cm_gate and
  tail through controlled sources, so it draws no current from the OTA. OTA1's margin at ss_cold reads
  0.2991 V against 0.2988 V before.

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
- **Run time doubled on the extracted integrator 1.** With ota1 and int1_rc extracted, a 288-clock
  mod_dc at tt took 9.0 minutes of one thread (commit 798dfc0), against 4.5 minutes on the schematics.
  On the first 25 µs, the extracted ota1 alone took the run from 56 s to 110 s: about a third of that
  is its extra devices (finger groups of the pair and the dummies, 249 against 149) and the rest its
  wiring capacitance. KLU in place of ngspice's default solver and a 10 ns ceiling on the time step
  bring those 25 µs to 52 s. The counts at tt stayed within one of the earlier runs (65, 167 and 191
  ones at -0.5, 0.3 and 0.5 FS, commit c0b6f8d).
- **KLU failed mod_sine's first time point.** With KLU the sine deck stopped at its first time point
  with a singular matrix (every supply starts at 0 V), while mod_dc ran at every corner and crossing.
  mod_sine keeps ngspice's Sparse solver, so only the ceiling on its time step is raised.
- **DAC2 pulse delayed by its own resistor.** Rdac2 (939.6 kΩ) was 16 units of res_high_po 1.41 µm
  wide and 254 µm long, and the PDK's model puts about 68 fF of poly-to-substrate capacitance on each
  unit, 1.1 pF in all. A line of that kind delays the current at its shorted end by about RC/6, 170 ns
  here, so nearly half of each DAC2 pulse reached integrator 2 in the next clock's rz half. Fitting the
  integrator 2 steps of a 288-clock mod_dc at tt and 0.3 FS (commit 31abe50) gave the DAC2 weight in its
  own half as 0.53 of the design and a tail of 0.72 of the design's weight in the first quarter of the
  next clock. That is excess delay in the k2 path, the direct path that makes the noise transfer
  second order, and an ideal loop with first-order lags of 10 ns, 41 ns and 170 ns on DAC1, Rin2 and
  DAC2 lost about 10 dB of SNDR on an 8,192-clock record. It was the cause of the weak noise
  shaping first seen on the long record at ss_cold: the 8,192-clock record at tt and reltol 1e-4 read
  78.2 dB before the change and 83.2 dB after it, where the ideal loop gives 82.9 dB. Rin2 and Rdac2 now use 0.35 µm units of the same
  resistance (L 50.07 µm and 52.18 µm), with about 7.8 fF a unit, and the same fit on the new netlist
  (commit 224360a) gives 1.11 of the design weight in the pulse's half and a tail of 0.16. Integrator 1
  keeps its 1.41 µm units, because Rdac1 is four units (about 10 ns) and its path is integrated twice.

Model and trim logic
--------------------

- **Long record refused by its own post.** The first 8,192-clock record (tt, reltol 1e-3, commit
  224360a) ran for 72 minutes and then failed in lahmon/spectrum.py, because ngspice's echo writes fin
  to five figures (1220.7 for 1220.703125) and the coherence check allowed 1e-6. The check now allows
  1e-4, still far inside one bin (1/5 of the signal's frequency here), and a test feeds it fin as
  ngspice prints it. The post was rerun on the same folder.
- **Model short of the DAC resistors' delay.** With the model bench at commit 2ffad74, the model's
  noiseless SNDR on the long record's sine was 83.9 dB against 82.1 dB on transistors (reltol 1e-3).
  The DAC pulses of the model arrived at once, while the poly resistors' own capacitance delays them.
  The block bench now measures each DAC's charge-centroid delay (5 ns to 10 ns) and the model lags each
  pulse by it (commit 12e2763), which gives 81.3 dB on that record. The model is now held to the circuit by the pulse response
  in CI, which one record cannot do (design document, Long record on transistors).
- **Trim count cannot resolve a boundary.** An offset 0.05 mV from a step boundary leaves the two last
  counts 0.8 count apart, and the search kept the farther code (+2.20 mV, residual -0.30 mV). No change
  of the logic fixes this within 16,384 clocks a step, so the case stays in the testbench as a listed
  miss (trim_listed_miss).
- **gm sweep below the pair's range.** At a tenth of OTA1's gm and below, the model's OTA1 input peaks
  at tens of millivolts, where the pair is no longer linear, and the model has no large-signal pair.
  The sweep page says so, and the gm choice does not rest on those points.

Power-down, overload and supply rejection
-----------------------------------------

- **Power-down current was leakage of 0.15 µm PMOS.** The first mod_pd run at ff_hot read 1.38 µA
  with pd high and clk running, against the 1 µA row (schematics, commit 909d38c). A run with each leaf
  on its own supply put 0.95 µA in rzlogic, 0.18 µA in integrator 1, 0.15 µA in the comparator and
  0.10 µA in the bias, and the device currents showed the off PMOS of every driver that rests low. At
  ff, 85 °C and 1.98 V a 0.15 µm pfet_01v8 leaks 57 nA/µm, a 0.18 µm one 1.4 nA/µm with 7 % less on
  current, and a 0.15 µm nfet_01v8 47 pA/µm. Every PMOS of rzlogic, the comparator's latch and buffer
  PMOS and the PMOS pulls of the OTAs and the bias are now 0.18 µm long (commit 9884a30). mod_pd at
  ff_hot then read 0.34 µA, and rzlogic's pulse edges at ss_cold moved from 0.98 ns to 1.21 ns.
- **Host bias source with no compliance.** In power-down the ibias pin is opened, and the testbench's
  ideal 5 µA source then drove the pin towards 50 V through its 10 MΩ. The host source now loses its
  current as its output nears vdd, as a PMOS mirror does.
- **OTA1's gain in the model read 2.2 dB high.** The model bench measured OTA1's DC gain at 1 Hz with
  integrator 2 closed through Ci2 and 1 GH, and at 1 Hz OTA2 does not hold sum2 at a virtual ground,
  so OTA1 saw a lighter load than Rin2. The OTA that the loop built from that gain had a gm 1.29 times
  the one its own DC sweep gives (ota1_gm_ratio, tt, commit 357fc06). The OTA1 run now grounds sum2
  through 1 F; the gain fell from 71.6 dB to 70.6 dB at tt and the ratio to 1.15 (commit a0a2089). The
  rest of the ratio is left as it is, because the SNDR does not depend on it (gm choice).

Layout
------

- **Devices off their planned places.** Magic's device generators put the new instance's corner,
  not its origin, at the cursor box, so every strap of the first int1_rc missed its resistor pad and
  LVS found 26 open resistors. The scripts now move each instance so that its origin lands on the
  planned point (place_device in layout/int1_rc.tcl).
- **Capacitor plates shorted by a metal3 sheet.** A metal3 rectangle drawn over a whole row of Ci1
  units merged with each unit's capm in the flattened layout and shorted the top plates to the
  bottom plates. Metal3 is now drawn only in the gaps between the units' bottom plates.
- **Ci1 larger than drawn.** The extracted int1_rc carries 0.40 pF between each summing node and
  its output beyond the MIM model's area term (fringe from the top plate and its straps to the
  bottom plate), 4.5 % of Ci1. The units were cut from 23.88 um to 23.32 um a side in the schematic
  and the script, and the extracted total is 9.22 pF against the 9.24 pF planned (signoff extract at
  commit 326adf7).
- **Port pads too close.** The metal2 pads of the left-hand ports, 0.6 um square on a 0.7 um track
  pitch, broke the 0.14 um metal2 spacing rule in both Magic and KLayout. The tracks are now 0.8 um
  apart.
- **Magic spun with no GDS.** The first script gave the port indices with `port NAME index` (refused,
  because the labels were not ports yet) and then called `port NAME make` for each port. Magic ran at
  full load for ten minutes and never reached `gds write`. Each port label is now made a port with
  `port make INDEX` while the box still sits on it, and the script runs in 4 s.
- **Dummies kept by LVS.** The pair's end dummies had source and drain on tail and the gate on vss,
  and the trim array's end dummies had the gate on vdd. LVS kept them as extra devices
  (nfet_01v8_lvt 5 against 4, pfet_01v8 19 against 16). Every dummy now has its gate, source and drain
  on one net, so that it is dropped as shorted.
- **Contact spacing between resistor rings (licon.2, 868 errors).** Resistor chains of unequal length
  were abutted, and the contact rows of their rings overlapped off grid. The chains are now 2 µm apart,
  each with its own ring tie. Bars of one chain still abut.
- **Metal1 area at the inverters (met1.6).** The unused lower gate contact of the 0.15 µm inverter
  devices carries 0.067 µm² of metal1. It is widened to 0.5 µm.
- **Metal1 spacing at the nulling resistors (met1.2).** The via on the upper end of RZ sat 0.115 µm from
  the ring's metal1. It now sits 0.4 µm from the bar's centre.
- **OTA1 slower once drawn.** With both cells extracted, OTA1's unity gain at ss_hot fell from
  13.75 MHz on the schematic to 12.56 MHz, 5 % above its row, and the phase margin at ff_hot from
  59.2° to 55.2°. The first-stage nets carry 176 fF and 193 fF of wiring (the metal3 channels run the
  cell's width and the trim array sits at the far end), and each Cc unit gains 0.08 pF of fringe to
  its bottom plate. Cc was cut to 29.31 µm a side, so that with the fringe it is again 1.82 pF, which
  gives 13.0 MHz at ss_hot and 53.3° at ff_hot (`signoff sim signoff/lahmon.toml ota1_ac`, four
  corners, commit 798dfc0). The wiring itself is left as drawn.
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
  largest harmonic, and writes build/long_spectrum_CORNER.png. The long_sine deck shares the host
  deck of mod_dc and mod_sine, and the netlists of signoff/lahmon.toml.
- **Metal3 below its least area at via stacks.** The first dac_sw had 20 KLayout m3.6 and 60 Magic
  met3.6 errors at the via stacks on the device centre lines, whose metal3 pad alone is 0.38 × 0.33 µm.
  Each stack now has a 0.5 µm square metal3 pad. int2_rc met the same rule at its summing-node stacks,
  mended with 0.8 µm pads.
- **Finger pitch of the PDK generator.** At L = 0.15 µm with more than one finger, the generator spreads
  the fingers to a 0.48 µm pitch and puts the gate contacts alternately below and above, so dac_sw's
  script joins them with a metal1 bar at each end and a link outside the ring.
- **Drawn DAC switches read 6 % to 10 % below the schematic.** The extraction writes each finger as its
  own device: at ss and -40 °C one pfet of W = 50 µm and nf = 10 gives 137.4 Ω, ten devices of 5 µm give
  131.3 Ω. The schematic's nrd and nrs add only milliohms.
- **Ci2 extracted 4.7 % high.** With 26.16 µm units the extraction added about 126 fF of plate fringe a
  side. The units are now 25.57 µm in both the schematic and the script, and the extracted Ci2 is within
  0.1 % of the schematic's 2.77 pF.
- **bias divider_low shorted to vdd.** In the first bias drawing the stubs that drop from the divider
  and those that rise from the PMOS row met in one channel, with met2.2 errors besides. The dropping
  nets now take the channel's upper tracks.
- **A failed script left an old GDS.** Magic exits 0 after a Tcl error, so a failed bias script left the
  previous GDS in place and one fault run judged that stale layout. The Makefile now deletes the GDS
  before Magic runs and stops when none is written.
- **LVS compares resistor lengths.** LVS sums each series chain of res_high_po and compares the total,
  so the Rdac2 unit-length fault fails lvs in a kind-analog configuration as well as the sndr row.
- **The drawn int2_rc tripled DAC2's delay.** With int2_rc extracted, the charge centroid of the DAC2
  pulse lagged the ideal pulse by 13.6 ns at tt against 5.4 ns on the schematic (model bench, commit
  741cb3e, with only int2_rc swapped back to its schematic for the second figure), and the model's
  SNDR at tt fell from 80.7 dB to 79.3 dB. Each 0.35 µm unit carries about 0.9 fF of its own poly
  capacitance, and each drawn joint between units (heads, stubs past the tap ring and a metal2 track)
  about 3 fF, so the 15 joints of a chain held three quarters of its capacitance. Rdac2 is now 8
  units a side of twice the length, which gave 9.3 ns at tt before Rdac2 was reduced, and the SNDR at
  tt 80.6 dB (commit e03c49c).
- **int2 beyond review case R4 at -2 dBFS at ff_hot.** With Rdac2 at its first value the loop model put
  int2's peak at 1.07 V at -2 dBFS at ff_hot, where the RC spread lowers k2/k1 to 1.59, against the
  0.8 V of R4; at -6 dBFS it was 0.62 V. The Rdac2 sweep holds both integrators to R4 at both
  amplitudes, and Rdac2 at 0.85 of that value gives 0.51 V and 0.67 V there (Rdac2 choice).


Quantizer, macro and run time
-----------------------------

- **Comparator offset above 40 mV.** The first drawing of comp ran its tracks in the order dl dr ol or
  in every channel, so dr lay beside ol (6.4 fF against 0.5 fF for dl to or) and or beside vdd and clk,
  and the testbench's offset search ran into its 40 mV end. The track orders now read the same from
  either end with each pair's nets exchanged, the input gates leave below the pair and the clk trunk
  sits off the axis. The mean offset of the drawn cell is 1 mV to 2 mV, from ol carrying 1.6 fF more
  than or.
- **Comparator dummies seen as devices.** The input pair's dummy fingers shared a diffusion strip with
  the tail, so each was extracted as a tail-to-vss transistor with its gate on vss, which LVS does not
  drop. Every finger now has its own diffusion and the dummies are tied wholly to vss.
- **Gate stubs too close in the cross-coupled pairs.** At L = 0.3 µm with one diffusion per finger, a
  gate stub ran 0.29 µm from the strip stubs (met2.2). The NMOS gates now leave downward and the PMOS
  drains upward, each away from the strips.
- **Drawn comparator slower than its schematic.** Long parallel metal4 trunks put 5 fF from ol to dl,
  and a clk trunk on the axis 6 fF on each of ol and or, so a 1 mV decision took 8.2 ns at ss_cold.
  Moving the trunks apart and the reset devices beside the cross pairs gave 5.2 ns, and turning the
  cross pairs' sources to face each other 4.2 ns (1.58 ns on the schematic, limit 20 ns). With every
  extracted capacitor removed the drawn devices give the schematic's 1.53 ns again, so the rest is the
  wiring of dl, dr, ol, or and the logic nets, each 11 fF to 24 fF.
- **Drawn rzlogic slower than its schematic.** The first drawing put all eleven routing tracks in one
  channel between the rows, so every inverter's drain and gate line crossed the whole channel and the
  weak delay-chain nodes gained 5 fF to 10 fF each; rz and rzb ran side by side, switching in opposite
  directions, with 3.4 fF between them. The worst pulse edge read 2.71 ns at ss_cold against the 2 ns
  row. Nets between neighbouring columns now take a two-track band, long nets run over the NMOS row at
  1.2 µm pitch with quiet neighbours, the delay chain is turned so that ck stays short, and the gate
  lines leave through the lower edge, which gave 1.98 ns on the cell alone.
- **Metal2 notches in rzlogic.** A band track level with the NMOS gate pins left notches between the
  via1 and via2 pads on 0.2 µm stubs (met2.2). The stubs are now as wide as the pads, 0.28 µm.
- **Gate lines four times their estimate.** The bus that takes up, upb, dn, dnb, rz and rzb from
  rzlogic at the macro's far end to the dac_sw beside int1_rc is about 850 µm long, and Magic's
  extraction of the macro gives it 111 fF to 119 fF a line, against the 25 fF that spice/wires.spice
  had assumed. The first bus at 1.5 µm pitch with rzlogic low in its column gave 160 fF to 185 fF and
  90 fF between up and upb; a 3 µm pitch with rzlogic under the bus brought it down. With that load in
  the rzlogic testbench the drawn cell's worst pulse edge read 3.91 ns at ss_cold and the largest
  break-before-make gap 1.08 ns (rows of 2 ns and 1 ns), so rzlogic's output stages were resized for
  the bus: wider line drivers, and rzb taken from a local predriver beside rz. The drawn cell then read
  a worst edge of 1.58 ns and a largest gap of 0.56 ns at ss_cold with the bus (``signoff sim`` of the
  rzlogic bench on the drawn cell of commit 3a1aa9f). wires.spice now carries the macro's extracted wiring on every net that it lists, and the
  rzlogic and comparator testbenches place the bus on the gate lines.
- **Clock coupling in the macro.** clk and pd side by side coupled 21.6 fF, and clkc beside q 19.7 fF.
  The channel was reordered, which brought clk to pd to about 7 fF, and a vss track now runs between
  clkc and q (4.6 fF).
- **Metal3 least area on via stacks.** A via2 and via3 stack onto a strap left a metal3 landing below
  0.24 µm². The stack now paints a 0.6 µm pad on every metal that it passes.
- **Via4 pitch and metal5 slivers.** Two via4 on the side straps sat at 1.5 µm centres where 1.6 µm is
  needed, and via4 landings of 1.42 µm stood out of 3.0 µm metal5 straps as 0.01 µm slivers. The vias
  are 1.6 µm apart and the straps 3.2 µm wide.
- **Reference risers at dac_sw.** vrefp and vrefn rise through the 2 µm gap between the cell's own
  metal4 risers, and vrefp's via4 landing came within 0.11 µm of vrefn. vrefn now steps 3 µm aside on
  metal3 before it rises. The offsets follow today's dac_sw metal4 and must be checked again if dac_sw
  is redrawn.
- **LEF origin off the edge.** Routes that end at the lower edge overhung it by half a wire, and the
  LEF's origin moved to (0, 0.2). They now end half a wire inside the edge.
- **Gate pins moved under the macro.** When rzlogic's gate pins moved to its lower edge, the macro
  still took all six out sideways at one height and shorted them (LVS left up to rzb unmatched). The
  macro now reads each pin's position and layer from the leaf's labels and takes it out through its
  nearest edge.
- **Generated device cells read twice.** Eleven of Magic's generated device cells appear under the same
  name in two or three leaves. They are equal today, but Magic's default on reading a second GDS would
  keep only one, so the macro reads the leaves with ``gds unique true`` and each leaf keeps its own.
- **Pulse bench drove int2 into its limit.** The first pulse deck forced the alternating pattern from
  the supply ramp on, so the loop was open through the start-up. int1 settled about 77 mV off zero,
  int2 integrated that and reached 1.1 V by clock 30, and the last four samples of the response no
  longer followed the first. The deck now runs the loop closed until clock 20 and forces the pattern
  from there, so both integrators start it near zero.
- **Scaled numbers in the macro's extraction.** Magic writes large perimeters with a scale suffix
  (ps=1.04886k), which the first finger merger refused. lahmon/fingers.py reads SPICE suffixes.
- **Agree bench without its includes.** The first clean-clone CI run of this work (commit b3b3a04)
  gave no value for any agree row: the bench writes its own decks into the run folder, and ngspice
  found none of their relative includes (benches/host.sp and, inside it, spice/). The run folder's
  .spiceinit set ``sourcepath`` to the project, and the same .spiceinit and deck run by hand with
  ngspice-45 in batch mode still did not find the include. The bench now inlines every relative
  include from the project, nested ones too, as signoff writes its own decks.
- **Layout faults stopped by the macro's LVS.** The same run built the dac_sw and int2_rc layout
  faults with ``make layout merged``, which since the macro extracts it through its own LVS; a faulted
  leaf fails that, so the fault's build failed, which is no catch. Both faults now build the layouts
  alone, which is all the rows they name read.
- **Pulse deck crawling.** With the includes found, the agree bench's pulse deck ran for more than
  20 minutes at tt without reaching its end, where the whole 330-clock power-down run took 3.4
  minutes. Cut to its first 1.2 µs, the deck still had not finished after 100 s; with the
  behavioural source that selects q reading the comparator alone it took 1 s, and adding ``0*v(alt)``
  to that expression stalled it again, while ``0*time`` or ``0*v(vdd)`` did not. In this deck, with the
  drawn comparator and rzlogic (the same deck with both as schematics had run in 30 s), ngspice-45
  crawls when the behavioural source reads a node that an independent pulse or PWL source alone
  drives; why was not found. A 1 Ω resistor between each such source and its node makes the deck's
  two runs take 46 s together, and pulse_response then read 0.55 mV at tt (``signoff sim`` of the
  agree bench at commit 1d28119).

- **Pulse response 0.05 mV inside its row at ff_hot.** int1's plateau after one pulse read 0.2 %
  above the loop model's at every corner. Cause: the model takes each OTA's gain-bandwidth at the
  loop gain's unity crossing, 29 % below OTA1's mid band (15.7 MHz against 20.4 MHz at ff_hot), and
  it holds no capacitance on the summing nodes, where OTA1's input pair puts 2.6 pF a side. The two
  errors partly cancel at the end of the pulse. Fix: not made yet. Both figures, tried on the agree
  bench's folders of the CI run of commit 356af54, put int1 within 0.21 mV at every corner. The pulse
  pattern must also keep int2 within its swing first, or int2's last samples miss by up to 2.0 mV at
  tt (design document, Pulse response).
