Design review
=============

The plan was reviewed before any circuit was drawn, and a second set of cases was raised on the plan and
the specification later. Each row gives the failing case, its severity, the fix (or the reason for none)
and the test or run that covers it. The state column gives the figures of the last `signoff run` named in the README (the CI run of
commit 5bd0410) unless it names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 14 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - R1
     - At tt and 0.3 FS a perfect loop counts 165 to 168 ones in 256 clocks depending only on the
       integrator states at clock 32, a spread of 2.3 %FS against the agreement row's 1.6 %FS.
     - blocks a row
     - The agreement bench starts the model at clock 32 from the transistors' integrator voltages and
       decision.
     - agree bench (model_agreement)
     - met: the counts of model and transistors were equal at every corner (density_diff_pct 0,
       signoff sim at commit 224360a)
   * - R2
     - A PMOS input pair at 0.9 V and 1.62 V supply leaves its tail 10 mV to 80 mV at ss and -40 C.
     - blocks rows
     - nfet_01v8_lvt input pairs with PMOS loads in ota1, ota2 and the comparator.
     - ota1_ac, ota2_ac print tail_margin_v, held at 0.1 V or more by project rows
     - met: tail margin 0.30 V (OTA1) and 0.27 V (OTA2) at ss_cold
   * - R3
     - A small rz transmission gate at 0.9 V is off at ss_cold, so the DAC nodes' charge flows through
       Rdac1 at each pulse end and the DAC gain rises 2.8 % to 8.8 %.
     - blocks rows
     - lvt rz gate sized to 10 kohm or less at 0.9 V at ss_cold.
     - dac_sw bench (rz_ohm, charge_err_pct), mod_dc at +-0.5 FS at ss_cold
     - met: rz 2.42 kohm at ss_cold on the drawn dac_sw, charge within 0.16 %, mod_dc at ±0.5 FS at ss_cold within one count; the planted fault rz_standard_vt, now in the drawing, is caught
   * - R4
     - With a1 = 0.25 and c1 = 0.5 int1 peaks near 1 V and int2 at 2.2 V to 2.5 V at ff_hot.
     - degrades margin
     - a1 = 0.12 (Ci1 = 9.24 pF), c1 = 0.4, k2/k1 = 2.0 (Rdac2 = 2.083 Rin2).
     - mod_dc prints int1_peak_v and int2_peak_v at every corner, and the model bench prints both
       peaks at -6 dBFS at every corner
     - met: at -6 dBFS the model's int1 peaks at 0.49 V and int2 at 0.59 V at worst (ff_hot, commit
       12e2763); at ±0.5 FS DC on transistors int1 peaks at 0.44 V and int2 at 0.47 V (ff_hot); mod_sine
       was not run at the ff_hot crossing, where the model's peaks stand in
   * - R5
     - Keeping trim bits by sign leaves a one-sided residual, and the step drifts up to 22 % over
       temperature.
     - degrades margin
     - The offset bench picks the least offset among the nearest codes (rounding); the step drift is
       printed at every corner.
     - offset (trimmed_mv over 30 seeds, step_trim_mv, step_corner_mv); trim_bench with cases 0.2 mV
       either side of six step boundaries, three of them in both orders, and the last count at code + 1
     - met: trimmed |mean| + 3 sigma 0.66 mV at worst (ff_hot, 30 seeds a corner); trim_bench 0
       failures in 38 cases, with one listed miss 0.05 mV from a boundary, below what a 16,384-clock
       count resolves (signoff/pending, trim_listed_miss)
   * - R6
     - Quantization alone exceeds the first noise budget, and the hot resistors add 40 %.
     - degrades margin
     - k2/k1 = 2.0 and the revised noise budget (1.5e-9 V2, 79 dB).
     - the model bench prints each noise term at every corner
     - met: total 0.89e-9 V² to 1.29e-9 V² against the revised 1.5e-9 V²; quantization 5.5e-10 V² to
       8.0e-10 V², above the budget's 4e-10 V² to 5e-10 V², and OTA1 2.4e-11 V² to 4e-11 V², far under
       its 5e-10 V² (commit 12e2763)
   * - R7
     - If the common modes settle only at 16 us, the count at ss_cold errs by 3 ones.
     - degrades margin
     - Start-up bounded at 8 us.
     - mod_dc prints startup_us and int1_first_v at every corner
     - met: 3.5 us to 4.5 us
   * - R8
     - Trim units of a few nA with narrower fingers than the tail lose 15 % to 24 % of their ratio from
       27 C to -40 C.
     - degrades margin
     - An intermediate branch at 1/40 of the tail feeds the units' diode; tail, branch and units share
       one finger size, and each unit has W L of 7 um2 or more.
     - offset prints step_trim_mv and step_corner_mv
     - met: step 0.45 mV to 0.58 mV at the corners against 0.52 mV at 27 C
   * - R9
     - The DAC pulse is the clock's low half, so a 48 % or 52 % clock moves the density at +-0.5 FS by
       1.9 %FS.
     - product accuracy
     - The datasheet states the duty tolerance and gain against duty.
     - mod_dc at 48 % and 52 % duty in ``make crossings`` (doc/crossings.rst)
     - run: the density error at ±0.5 FS reaches 1.6 %FS at 48 % and 3.1 %FS at 52 % duty, against
       0.8 %FS at 50 %; the datasheet gives full scale against duty and the ±0.25 % window for 0.5 %
       gain (datasheet, Operating conditions)
   * - T1
     - Trim polarity was undefined between the trim array and the search logic. An array that lowers
       the density with the code and a search that expects the opposite end at code 31.
     - blocks a row
     - The ones density with shorted inputs rises with the trim code, so the offset at the input pins
       falls by 0.5 mV a code. The offset bench's search assumes that sign, and step_trim_mv is held
       positive by a project row.
     - offset (step_trim_mv, trim_step row); trim_bench's modulator model rises with the code
     - met: step_trim_mv 0.52 mV, positive, on transistors; the trim search keeps a bit while the count
       is below one half, and its bench's model has the same sign
   * - T2
     - OTA1's gain and bandwidth rows are judged only on the schematic, so a layout that loses 10 % of
       bandwidth would ship with every row met.
     - blocks a row
     - Integrator 1 is drawn (ota1, int1_rc), and every row of signoff/lahmon.toml that uses either
       cell simulates the extracted netlist. The configuration integ1, of kind analog, holds the two
       drawn cells to DRC, LVS and the locked ota1_gain row.
     - signoff run on both configurations; the model's OTA1 parameters come with the model (pending)
     - met on the extracted cells: integ1 SIGNOFF PASS, ota1_gain 70.2 dB at worst; the drawing cost
       1.2 MHz of unity gain at ss_hot, and trimming Cc for its fringe won back 0.45 MHz (13.05 MHz)
   * - V1
     - 48 res_high_po devices were 1 µm wide, a width the PDK does not draw, so they would extract as
       an uncharacterised generic device.
     - blocks a row
     - Every res_high_po uses the PDK's symbols at 0.35, 0.69 or 1.41 µm in equal units, keeping each
       ratio (Rin1 and Rdac1 share one 56.4 kΩ unit, 8 and 4 of it).
     - every block bench, rerun; int1_rc and ota1 extract under the PDK's resistor names (lvs)
     - met: ones density and power at tt unchanged (167 ones at 0.3 FS)
   * - V2
     - The Ci units were 33.83 µm and 37.06 µm a side, beyond the 30 µm generator.
     - blocks a row
     - Ci1 is 8 units a side and Ci2 2 units, each within 30 µm; Ci1's units are trimmed for the fringe
       that the extraction adds.
     - integ1 drc and lvs
     - met: int1_rc DRC- and LVS-clean, Ci1 9.22 pF extracted
   * - V3
     - Integrator 1's loop had 5.2 dB of gain margin at ss_cold against the 6 dB row, with the loop
       gain flat above 30 MHz.
     - degrades margin
     - The flat part is the nulling resistor's path (β gm1 (Rz - 1/gm2) above 1/(2π Rz Cc)). Rz is cut
       to 2.17 kΩ and Cc raised to 1.82 pF, within 113 µA.
     - ota1_gain_margin on the extracted cells at every corner
     - met: 9.3 dB at worst (ss_cold); phase margin 52.9° at ff_hot, below the 60° budget and above the
       45° row
   * - V4
     - mod_dc and mod_sine repeated their host section.
     - style
     - One included deck, benches/host.sp.
     - mod_dc, mod_sine
     - done
   * - V5
     - A -6 dBFS sine over 8,192 clocks at ss_cold reads 75.8 dB without noise, against about 84 dB
       for ideal integrators with the same coefficients.
     - degrades margin
     - Rdac2 was 16 units of res_high_po 1.41 µm with about 1.1 pF of poly-to-substrate capacitance,
       which delayed the DAC2 pulse by about 170 ns, excess delay in the k2 path. A fit of int2's steps
       in a mod_dc trace found half of each DAC2 pulse arriving in the next clock's rz half. Rin2 and
       Rdac2 are now 0.35 µm units of the same resistance (design notes, Whole modulator).
     - ``make long-spectrum`` (outside CI) at tt, before and after; the int2 step fit
     - met: the same 8,192-clock record at tt and reltol 1e-4 read 78.2 dB before (commit 31abe50) and
       83.2 dB after (commit 224360a), against 82.9 dB for the ideal loop on that record; the ss_cold
       record was not rerun
   * - W1
     - A device probe in ota1_ac voids every run on an extracted netlist, and the AC benches held
       copies of integ1's estimated loads.
     - blocks rows
     - The OTA benches read the tail margin from the tail net against a testbench replica of one tail
       finger, and probe only labelled nets. The estimated loads are one subcircuit per integrator,
       and integ1's keeps only the wires outside the drawn cells.
     - ota1_ac on the extracted cells in CI
     - met
   * - W2
     - The planned model fault could not be caught: a schematic patch does not reach an extracted
       cell, and the agreement row does not depend on gm.
     - blocks a fault
     - The model fault doubles every Rdac2 unit's length in int2_rc (a schematic leaf), so k2/k1 falls
       to 1.0. The model reads Rdac2 from its own passives deck.
     - [[fault]] tests/faults/rdac2_unit_doubled.patch, fails spec:sndr
     - caught: under signoff sim at commit cd1b5c2 the SNDR fell from 80.8 dB to 64.5 dB at tt (16.3 dB,
       against the 5.9 dB that the worst corner leaves) and from 79.9 dB to 77.0 dB at ss_hot
   * - W3
     - Choosing gm after the drawing moves the trim step, which has little room at ff_hot.
     - degrades margin
     - The layout scripts keep every size and finger count as a named value and compute positions
       from them. A copy of layout/ota1.tcl with 11 values changed stayed DRC-clean.
     - trim_step, trim_step_corner and ota1_ugbw after any resize
     - not resized: the gm sweep at ss_hot keeps 77 dB down to 3.7 µS, and the chosen gm, 0.973 of
       OTA1's, is set by trim_step_corner and ota1_ugbw, so the layout was not redrawn (design document,
       gm choice)
   * - W4
     - The plan allowed OTA1 140 µA for the gain margin, which the ota1_current row forbids.
     - blocks a row
     - The gain-margin cure stays within 120 µA.
     - ota1_current in CI
     - met: 113.1 µA at tt
   * - W5
     - At ibias ±20 % or a 48 % or 52 % clock no mend can hold every row.
     - product accuracy
     - ibias and duty are characterisation, recorded in doc/crossings.rst for the datasheet.
     - ``make crossings``
     - run (doc/crossings.rst, commit 16193b9): at 4 µA OTA1's unity gain is 12.7 MHz at tt, at 6 µA the
       OTA currents pass their budgets (139 µA and 57 µA); every other row holds at both
   * - X1
     - With pd forcing only rzlogic's outputs, its clock buffer and drivers keep switching at 2 MHz,
       0.9 µA to 1.2 µA at 1.98 V before leakage, against the 1 µA row.
     - blocks a row
     - clk is gated once at the head of each rzlogic path (a NOR with pd on the pulse path, a NAND with
       pd's inverse on the comparator's clock), every mirror gate is pulled to its off rail, and every
       PMOS that leaks in power-down is 0.18 µm long.
     - pd_current at every corner with clk running (agree bench); rzlogic_pd_held and
       rzlogic_pd_current; the planted fault rzlogic_clock_ungated
     - met: 0.35 µA at worst (ff_hot); the first cut read 1.38 µA there from 0.15 µm PMOS leakage
       (design notes, Power-down); the fault is caught by rzlogic_pd_current
   * - X2
     - dout sampled before a slow decision.
     - checked, not a fault
     - rzlogic latches q while clk is high and holds it through the low half, so dout is the bit that
       the DAC uses; the decision time is read with comp and rzlogic together from the top's clk.
     - mod_dc counts the clocks at which dout differs from the polarity of the following DAC pulse
       (dout_pulse); comp_decide and dout_valid from the top's clk
     - met: 0 at every corner and input; comp_decide 4.32 ns and dout_valid 5.22 ns at ss_cold, drawn
   * - X3
     - The planned 32-clock recovery equals the ideal clipped loop's own at ss_cold, and a window
       counted from the recovery point starts displaced.
     - blocks a row
     - Recovery within 64 clocks, density counted from the 64th clock after the return; no reset on
       runs of equal bits.
     - mod_overload at every corner, both signs in one run
     - met: 34 to 37 clocks, density within 0.47 %FS; both CMFB loops come back (design document,
       Overload)
   * - X4
     - Plain wire capacitors in spice/ have no match in an extracted macro and fail its LVS.
     - blocks a row
     - spice/ holds connectivity alone; the estimated loads are subcircuits in spice/wires.spice that
       each bench places on the nets it sees.
     - every bench of signoff/lahmon.toml; the macro's LVS when the macro is built
     - done: the macro's LVS passes against spice/'s connectivity joined with the leaves, and every
       bench places spice/wires.spice, whose loads come from the macro's extraction
   * - X5
     - CI time once every leaf is extracted, 380 to 700 core-minutes by estimate against 240.
     - blocks the CI budget
     - A budget of 220 core-minutes for .ci/run; one run a corner for power-down, wake-up and the
       model's agreement; both overload signs in one run; the comparator decks step at up to 2 ns; the
       agreement bench skips the noise decks and swing sweeps.
     - the core-minutes of the CI run that the README names
     - met: 143 core-minutes with every leaf and the macro extracted; 191 in the run of 1d28119
       alone on another machine, 216 in the run of 6241e31 before the merged extraction
   * - Y1
     - The model bench passed its block figures to the loop without the check that the loop command
       applies, and a hysteresis within its resolution read as negative.
     - blocks a make target
     - The bench runs loop.check as the command does; a hysteresis within the search's resolution
       reads zero.
     - tests/test_model_bench.py, tests/test_blocks.py (hysteresis within resolution)
     - done
   * - Y2
     - The loop's OTA1 gm disagreed with its own DC sweep by about 30 % (ota1_gm_ratio 1.27 to 1.31).
     - degrades margin
     - The model bench read OTA1's gain at 1 Hz, where OTA2 does not hold sum2 at a virtual ground. The
       OTA1 run now grounds sum2 through 1 F, as OTA2 holds it in band.
     - the model bench's ota1_gm_ratio at every corner
     - mended in part: 1.14 to 1.17; the rest is left, because the SNDR is flat against gm by a factor
       of ten (design notes, Power-down, overload and supply rejection)
   * - Y3
     - The R9 row said the duty window was pending with the datasheet.
     - documentation
     - The datasheet gives full scale against duty and the ±0.25 % window.
     - datasheet, Operating conditions
     - done
   * - Y4
     - The agreement bench compared the transistors with a loop of ideal blocks, not the model that
       decides the sndr row.
     - blocks a row
     - The agree bench measures the block figures at the corner (noise decks left out) and runs the
       same loop model from the transistors' state at clock 32.
     - model_agreement at every corner
     - met: within ±0.78 %FS (one count) at every corner
   * - Y5
     - Two planted faults patched schematics of leaves that are now drawn, so they no longer reached the
       netlists that the rows simulate.
     - blocks a fault
     - rz_standard_vt now draws both rz devices at standard Vt in layout/dac_sw.tcl, and
       rdac2_unit_doubled doubles the Rdac2 unit in layout/int2_rc.tcl; both build with make layout.
     - [[fault]] entries in signoff/lahmon.toml (spec:dac_rz_short, spec:sndr) and signoff/dac.toml
       (lvs)
     - caught: both in CI
   * - Y6
     - A long transistor record at a slow corner read several dB below the model's noiseless figure,
       the excess in the top octave of the band.
     - degrades margin
     - Found and put in the model: none beyond the DAC delays. Found on the way: the drawn int2_rc had
       tripled DAC2's delay, now cut by fewer, longer units (design notes, Layout).
     - ``make long-spectrum`` at ss_hot, ss_cold and tt against the model
     - replaced by Z1: one 8,192-clock record cannot resolve the model to 1.5 dB, and the review's
       records of commit 9587237 each lie inside the model's 16-phase range (design document, Long
       record on transistors)
   * - Z1
     - One 8,192-clock record cannot hold the model to 1.5 dB: over 16 phases of the sine the model's
       noiseless SNDR on one record spreads by 1.5 dB to 1.7 dB rms at every corner.
     - degrades margin
     - The loop filter's sampled response to one DAC pulse, with rzlogic's q forced after a closed-loop
       start, transistors against the loop model with the corner's block figures, over 8 clocks.
     - pulse_response at every corner (agree bench); leaving the DAC delays out of the model moves
       int2's first sample by 4.4 mV at tt against the 2 mV row
     - met: 0.85, 0.71, 0.32 and 1.52 mV at tt, ss_cold, ss_hot and ff_hot against 2 mV, with
       0.48 mV left at ff_hot. Cause of the margin found in the runs of 356af54, mend open: the model takes OTA1's gain-bandwidth at the loop
       gain's unity crossing (15.7 MHz at ff_hot) where its mid band reads 20.4 MHz, and it leaves out
       OTA1's 2.6 pF input capacitance on each summing node. Tried on the CI run's folders outside the
       project, both put int1 within 0.21 mV at every corner. int2's last samples then miss by up to
       2.0 mV at tt, where the pattern drives int2 to 1.44 V, beyond R4's swing. Neither is in the
       model yet (design document, Pulse response)
   * - Z2
     - int2_rc's comments and the design document gave Rin2 and Rdac2 as 451 kΩ and 798.6 kΩ, the
       values of sky130.lib.spice; the sign-off's models give 406 kΩ and 714 kΩ at tt.
     - documentation
     - The schematic and the design document give both. k2/k1 follows Rin2/Rdac2 and does not move;
       c1, a2, int2's gain and swing do, and the Rdac2 choice and R4's swings were taken on the
       sign-off's values.
     - the model bench's passives at every corner
     - done
   * - Z3
     - CI took 216 of its 220 core-minutes before the macro's extracted runs.
     - blocks the CI budget
     - Every drawn cell with parallel fingers is simulated from Magic's extraction with its fingers
       merged into one kit instance (lahmon/fingers.py); a whole-modulator run takes about half the
       time. The table of core-minutes per configuration and bench is in the design document.
     - the core-minutes of the CI run that the README names
     - met: 143 core-minutes, 21.5 minutes on 8 cores, with the macro's runs and checks (191 in the
       slowest run, of 1d28119); the table is in the design document (Run time)
   * - Z4
     - signoff/pending called the decimator and the temperature front end later work of the
       specification.
     - documentation
     - The list says that the specification names them as later work with no row and that the plan
       for them is the architecture's.
     - signoff/pending
     - done
   * - Q1
     - comp and rzlogic were schematics with estimated wire loads, so every whole-modulator row read
       "on the schematic".
     - blocks rows
     - Both drawn by their own scripts (common-centroid pairs, mirrored latch wiring; one NMOS and one
       PMOS row with the dn path mirrored), each with a row on the drawn cell in signoff/quantizer.toml.
     - comp_cell_decide and rz_cell_gap at every corner; every row of signoff/lahmon.toml on the drawn
       cells
     - met: comp_cell_decide 4.34 ns and rz_cell_gap 0.258 ns at worst; every row of
       signoff/lahmon.toml on extracted cells, none "on the schematic"
   * - Q2
     - The gate-line bus across the macro carries 111 fF to 119 fF a line against the 25 fF estimated,
       and the first drawn rzlogic then put its worst pulse edge at 3.9 ns at ss_cold.
     - blocks a row
     - wires.spice carries the macro's extracted wiring on every net, the rzlogic and comparator
       testbenches place the bus on the gate lines, and rzlogic's line drivers were redesigned for it.
     - pulse_edges, rz_gap_positive and rz_gap_short at every corner with the bus
     - met: worst pulse edge 1.58 ns, largest gap 0.56 ns, smallest 0.26 ns (ss_cold, ss_cold,
       ff_hot)
   * - M1
     - No drawn macro, so no LVS of the whole and no extracted whole modulator at the corners.
     - blocks a row
     - layout/lahmon.tcl places the eight leaves in the architecture's floorplan with tap rings,
       supply and reference straps and edge pins, and writes GDS and LEF; signoff/macro.toml holds it
       to DRC, LVS, pex and the LEF check and runs macro_dc at every corner.
     - macro_density at every corner; the planted fault dac2_crossed_like_dac1 (lvs)
     - met: DRC, LVS, pex and LEF pass; macro_density -0.31 %FS to +0.47 %FS, one count apart; the
       fault is caught by LVS
   * - C1
     - OTA1's CMFB loop read 44.0° at ff_hot with its integrator whole; the bench held the gates.
     - blocks a row
     - Gates free, CMFB cut at its sense gate; RE 400 kΩ to 600 kΩ.
     - ota1_cm_pm, ota2_cm_pm
     - met: 53.3° at ff_hot
   * - U1
     - On the raw waveform start-up and wake-up never settle; no document bounds the ibias
       voltage.
     - documentation
     - README and datasheet say each common mode is averaged over a clock period, and ibias stays
       at or below vdd.
     - datasheet, README
     - done
