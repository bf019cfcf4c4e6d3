# Lahmon

Lahmon is a second-order, 1-bit, continuous-time delta-sigma modulator for the diagnostics monitor of an
optical transceiver. It converts received-power, laser-bias and temperature voltages of ±1 V
differential full scale into a bitstream at a 2 MHz clock, for 74 dB SNDR in a 7.8125 kHz band (OSR
128), with a trimmed input offset. It is built in SKY130 at transistor level for a 1.62 V to 1.98 V
supply and -40 °C to 85 °C.

```
          Rin1 451k          OTA1                 Rin2          OTA2
vinp ───/\/\/\──┬──────────|-\                ┌──/\/\/\──┬──────|-\          comp (StrongARM + SR)
                │  ┌─Ci1─┐ |  >──┬── int1 ────┘          │ ┌Ci2┐|  >── int2 ──|>───┬──── dout
                ├──┘     └─|+/   │                       ├─┘   └|+/          clkc ↑ │
          Rdac1 │ 225.5k     ▲ trim[4:0] (PMOS, from tail bias)  │ Rdac2                 │ q
                │                                        │                       ▼
           dac_sw1 (TG) ◄── up/dn/rz ── rzlogic ◄── clk, q, pd ── up/dn/rz ──► dac_sw2 (TG)
           vrefp 1.4 V / vrefn 0.4 V                               vrefp / vrefn

           bias: ibias ─► ib_ota1, ib_ota2   vcm = (vrefp + vrefn)/2   pd ─► pdb ─► OTA pulls
```

One side of the differential circuit is drawn. The comparator decides on the rising clock edge, and
both return-to-zero DAC pulses fill the clock's low half. With pd high every current path is off and
the clock may keep running. The design is described in
doc/design.rst, the review of its plan in doc/design_review.rst, and the failures met on the way in
doc/design_notes.rst.

## Pins

| Pin | Direction | Use |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V |
| vinp, vinn | input | ±1 V differential full scale around 0.9 V |
| vrefp, vrefn | input | DAC references, 1.4 V and 0.4 V from the host |
| ibias | input | 5 µA from the host, sourced into the pin; an open pin in power-down and while the supply ramps, which the host's source must not drive above vdd |
| clk | input | 2 MHz, 50 % duty |
| trim4 … trim0 | input | static offset code, offset binary, code 16 gives no correction |
| pd | input | power-down, 1.8 V CMOS, high = off |
| dout | output | bitstream, valid from 20 ns after each rising clk edge, low in power-down |

Each pin's side and position on the drawn macro is in the pin map under Results, The macro.

## Results

The figures below come from `.ci/run` on a clean clone of commit 5bd0410 with an empty HOME and a copy
of shared/ beside it, on 2026-12-25, which took 21.5 minutes on 8 cores and 143 core-minutes (141.5
user plus 1.8 sys) with nothing else running (signoff 1.6c), within the 220 allowed. The slowest
clean-clone run so far, of commit 1d28119 on another machine of 8 cores, took 191 core-minutes, and
the budget is held against that one. Every
configuration ended `SIGNOFF PASS`: signoff/lahmon.toml with its 57 spec items and its four planted
faults (rz_standard_vt in the dac_sw drawing, rdac2_unit_doubled in the int2_rc drawing,
rzlogic_clock_ungated in the rzlogic drawing, trim_kept_bit_inverted in the trim logic);
signoff/integ1.toml, signoff/integ2.toml, signoff/dac.toml, signoff/bias.toml and
signoff/quantizer.toml with DRC, LVS and extraction of their cells and their rows (integ1, dac and bias
each with a layout fault caught by LVS); and signoff/macro.toml with DRC, LVS, extraction and the LEF
check of the whole macro, its macro_density row on the extracted macro at every corner, and its
planted assembly fault caught by LVS. All eight leaves are drawn, and every transistor row simulates
their extracted layouts with the wiring between them from the macro's extraction, so no row reads
"on the schematic". The SNDR rows come from the Python loop model, fed by block simulations at the
same corner; the trim rows from Icarus and the OpenROAD flow. signoff/pending holds no spec row, only
project items: one listed miss of the trim bench, and the parts of the plan not built yet (the
decimator and the temperature front end).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| SNDR at -6 dBFS in 7.8125 kHz, Python model with the block parameters simulated at the corner | at least 74 | 78.953 | dB | ss_hot | 78.953 | 80.501 | met |
| stretch SNDR at -6 dBFS | at least 80 | 78.953 | dB | ss_hot | 78.953 | 80.501 | missed (stretch) |
| first-integrator input offset after trim, \|mean\|+3 sigma; code chosen at 27 C and 1.8 V | at least -1.5, at most 1.5 | -0.66285 | mV | ff_hot, 3sigma of 30 samples | -0.66285 | 0.56836 | met |
| stretch offset after trim | at least -0.8, at most 0.8 | -0.66285 | mV | ff_hot, 3sigma of 30 samples | -0.66285 | 0.56836 | met (stretch) |
| first-integrator input offset before trim, reported | no limit | -3.0078 | mV | tt, 3sigma of 30 samples | -3.0454 | 3.5197 | measured (stretch) |
| first OTA DC gain with its real load | at least 60 | 69.642 | dB | ff_hot | 69.642 | 71.582 | met |
| first OTA unity-gain bandwidth with its real load | at least 12 | 13.032 | MHz | ss_hot | 13.032 | 15.912 | met |
| whole modulator on transistors: ones-density error, 256 clocks after 32 settling clocks | at least -2, at most 2 | 0.78125 | %FS | ss_cold vin_fs=-0.5 | -0.78125 | 0.78125 | met |
| supply and reference power of the whole modulator | at most 1.2 | 0.30566 | mW | tt vin_fs=0.0 | 0.30564 | 0.30566 | met |
| model minus transistors, same DC ones-density | at least -1.6, at most 1.6 | 0.78125 | %FS | ss_hot vin_fs=0.3 | 0 | 0.78125 | met |
| whole modulator on transistors: fitted amplitude of a -6 dBFS sine at fs/256 | at least -2, at most 2 | -0.091775 | %FS | tt | -0.091775 | -0.091775 | met |
| from the start of the supply ramp until both integrators' output common modes settle within 10 mV | at most 8 | 4.5005 | us | ss_cold vin_fs=0.0 | 3.5005 | 4.5005 | met |
| first integrator's differential loop phase margin | at least 45 | 52.89 | deg | ff_hot | 52.89 | 64.123 | met |
| first OTA's common-mode loop phase margin | at least 45 | 53.298 | deg | ff_hot | 53.298 | 60.34 | met |
| second integrator's differential loop phase margin | at least 45 | 59.154 | deg | ff_hot | 59.154 | 76.288 | met |
| second OTA's common-mode loop phase margin | at least 45 | 59.216 | deg | ff_hot | 59.216 | 67.043 | met |
| self-checking trim search bench around the modulator model | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs unknown after reset, Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| routing and DRC violations of the trim logic | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup or hold slack, slow corner, 5% derate | at least 0 | 0.808 | ns | tt | 0.808 | 0.808 | met |
| worst setup or hold slack, fast corner, 5% derate | at least 0 | 0.2544 | ns | tt | 0.2544 | 0.2544 | met |
| counted clocks at which dout differs from the polarity of the DAC pulse that follows (X2) | at most 0 | 0 |  | tt vin_fs=-0.5 | 0 | 0 | met |
| clocks from the input's return until both integrators' differential outputs stay within 0.5 V | at most 64 | 37 | clocks | tt | 34 | 37 | met |
| ones-density error at 0.3 FS over 256 clocks counted from the 64th clock after the return | at least -2, at most 2 | 0.46875 | %FS | ss_cold | -0.3125 | 0.46875 | met |
| current from vdd, vrefp and vrefn together in power-down, clk running at 2 MHz | at most 1 | 0.34665 | uA | ff_hot vin_fs=0.3 | 0.0090367 | 0.34665 | met |
| from the fall of pd until both integrators' output common modes settle within 10 mV | at most 8 | 4.3755 | us | ss_cold vin_fs=0.3 | 2.8755 | 4.3755 | met |
| ones-density error at 0.3 FS, 256 clocks after 32 that follow the fall of pd | at least -2, at most 2 | 0.46875 | %FS | ff_hot vin_fs=0.3 | -0.3125 | 0.46875 | met |
| int1 and int2 for one DAC pulse over the 8 clocks after it, transistors against the loop model, worst difference | at most 2 | 1.5212 | mV | ff_hot vin_fs=0.3 | 0.31509 | 1.5212 | met |
| OTA1 tail Vds - Vdsat, nfet_01v8_lvt pair at 0.9 V (R2) | at least 0.1 | 0.29794 | V | ss_cold | 0.29794 | 0.38427 | met |
| OTA2 tail Vds - Vdsat (R2) | at least 0.1 | 0.26903 | V | ss_cold | 0.26903 | 0.3639 | met |
| OTA1 supply current including its 5 uA ibias | at most 120 | 113.12 | uA | tt | 113.12 | 113.12 | met |
| OTA2 supply current including its 5 uA ibias | at most 50 | 46.559 | uA | tt | 46.559 | 46.559 | met |
| OTA2 gain with its real load | at least 50 | 65.472 | dB | ff_hot | 65.472 | 67.197 | met |
| OTA2 unity-gain frequency with its real load | at least 8 | 8.7034 | MHz | ss_hot | 8.7034 | 11.102 | met |
| first integrator's differential loop gain margin | at least 6 | 9.3006 | dB | ss_cold | 9.3006 | 10.406 | met |
| second integrator's differential loop gain margin | at least 10 | 13.534 | dB | ff_hot | 13.534 | 28.103 | met |
| loop through Ci1, the summing nodes and the pair's tail, with the CMFB working | at most -10 | -13.722 | dB | ff_hot | -15.406 | -13.722 | met |
| loop through Ci2, the summing nodes and the pair's tail, with the CMFB working | at most -10 | -14.96 | dB | ff_hot | -17.056 | -14.96 | met |
| supply ripple at 1 kHz referred to the input, every mismatch sample | at least 60 | 88.173 | dB | tt sample 3 | 88.173 | 102.97 | met |
| supply ripple at 1 kHz referred to the input, drawn integrator 1 without mismatch | at least 60 | 100.61 | dB | ss_cold | 100.61 | 104.58 | met |
| offset change for one code step at 27 C and 1.8 V; positive means the ones density rises with the code | at least 0.4, at most 0.6 | 0.5192 | mV | tt | 0.5191 | 0.5192 | met |
| the same step at the corner's own temperature and supply, 20 % drift budget (R5, R8) | at least 0.4, at most 0.6 | 0.5837 | mV | ff_hot | 0.4531 | 0.5837 | met |
| worst reference switch on-resistance, 10 mV from its own reference | at most 200 | 131.76 | ohm | ss_hot | 91.46 | 131.76 | met |
| spread of the four reference switch resistances | at most 50 | 31.709 | ohm | tt | 18.329 | 31.709 | met |
| rz short at 0.9 V | at most 10000 | 2424.8 | ohm | ss_cold | 299.73 | 2424.8 | met |
| DAC1 charge per pulse against ideal pulses of the same timing into a second int1_rc | at least -0.3, at most 0.3 | 0.1571 | % | ss_hot | 0.046511 | 0.1571 | met |
| DAC2 charge per pulse against ideal pulses into a second int2_rc | at least -0.3, at most 0.3 | 0.19117 | % | ss_hot | 0.079689 | 0.19117 | met |
| clk rise to q for 1 mV beyond the trip point, into the real rzlogic | at most 20 | 4.32 | ns | ss_cold | 1.83 | 4.32 | met |
| 1 mV of the opposite sign after a full-scale decision is decided right | at least 1 | 1 |  | tt | 1 | 1 | met |
| comparator mean supply current at 2 MHz | at most 10 | 0.78377 | uA | ff_hot | 0.5648 | 0.78377 | met |
| comparator input offset sigma | at most 10 | 3.7595 | mV | tt, sigma of 30 samples | 3.7595 | 3.7595 | met |
| clk rise to dout for a 1 mV decision, 50 fF load | at most 20 | 5.221 | ns | ss_cold | 2.263 | 5.221 | met |
| smallest gap between the rz gate and a pulse gate (break before make) | at least 0.01 | 0.262 | ns | ff_hot | 0.262 | 0.529 | met |
| largest gap between the rz gate and a pulse gate | at most 1 | 0.557 | ns | ss_cold | 0.269 | 0.557 | met |
| worst pulse edge delay from its clk edge | at most 2 | 1.582 | ns | ss_cold | 0.791 | 1.582 | met |
| up against dn pulse width | at most 0.1 | 0.0066667 | ns | ss_hot | 0.0013333 | 0.0066667 | met |
| rzlogic mean supply current with two dac_sw loads and 50 fF on dout | at most 10 | 5.0656 | uA | ff_hot | 3.897 | 5.0656 | met |
| peak of a pulse line while rz is on or while q steps | at most 0.3 | 0.012343 | V | ff_hot | 0.0085282 | 0.012343 | met |
| with pd high and clk running: rz on, up, dn, dout and the comparator's clock low | at least 1 | 1 |  | tt | 1 | 1 | met |
| rzlogic supply current with pd high and clk running, two dac_sw loads | at most 0.2 | 0.024689 | uA | ff_hot | 0.0027244 | 0.024689 | met |

The drawn first integrator alone (signoff/integ1.toml, every cell extracted):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| first OTA DC gain, extracted ota1 with the extracted int1_rc as its load, at every corner | at least 60 | 70.241 | dB | ff_hot | 70.241 | 72.12 | met |

The drawn second integrator alone (signoff/integ2.toml):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| second integrator's differential loop phase margin, extracted ota2 in the extracted int2_rc alone, at every corner | at least 45 | 59.338 | deg | ff_hot | 59.338 | 76.435 | met |

The drawn DAC switches alone (signoff/dac.toml):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| worst reference switch on-resistance of the drawn cell, 10 mV from its own reference pin | at most 200 | 132.2 | ohm | ss_hot | 91.738 | 132.2 | met |

The drawn bias alone (signoff/bias.toml):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| \|vcm - 0.9 V\| of the drawn bias, references through 10 ohm, both mirror outputs into OTA input diodes | at most 5 | 0.22248 | mV | ss_hot | 0.15014 | 0.22248 | met |

The drawn comparator and rzlogic alone (signoff/quantizer.toml):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| clk rise to q for 1 mV beyond the trip point, drawn comp clocked by the drawn rzlogic | at most 20 | 4.34 | ns | ss_cold | 1.83 | 4.34 | met |
| smallest gap between the rz gate and a pulse gate (break before make) of the drawn rzlogic | at least 0.01 | 0.258 | ns | ff_hot | 0.258 | 0.524 | met |

The whole drawn macro (signoff/macro.toml):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole modulator as one extracted macro: ones-density error at 0.3 FS over 256 clocks after 32 settling clocks | at least -2, at most 2 | 0.46875 | %FS | tt | -0.3125 | 0.46875 | met |

The ones-density runs of that run gave these errors (%FS, one count in 256 is 0.78 %FS):

| Corner | -0.5 FS | 0 FS | +0.5 FS |
|---|---|---|---|
| tt | 0.00 | 0.00 | 0.00 |
| ss_cold | 0.78 | 0.00 | 0.00 |
| ss_hot | 0.00 | 0.00 | 0.00 |
| ff_hot | -0.78 | 0.00 | 0.00 |

Each OTA's common-mode loop is measured with its integrator whole: the CMFB loop is cut at the gate
of its sense device, and the OTA's gates stay on the summing nodes, so the loop through Ci, the
summing nodes and the pair's tail stays closed inside it. OTA1 keeps 53.3° at ff_hot and OTA2 59.2°.

The start-up and wake-up rows average each integrator's output common mode over each clock period,
and read the end of the last period whose mean lies more than 10 mV from the mean over the counted
window. The second integrator's common mode carries a ripple of tens of millivolts at the clock rate
(39 mV peak to peak at tt in mod_dc's trace of the run above), so on the raw waveform it never stays
within 10 mV.

The stretch rows: the SNDR reads 79.0 dB at worst (ss_hot) against 80 dB, missed, and the offset
after trim 0.66 mV against 0.8 mV, met. The row pulse_response reads 1.52 mV at worst (ff_hot)
against 2 mV (design document, Pulse response). The run's time per configuration and bench is in the
design document (Run time): the 12 mod_dc runs took 32 core-minutes, the offset bench 18,
mod_overload 17, the agree bench 16, the model bench 14 and the macro's four runs 16.

The crossings of the ranges, run once outside CI, are in doc/crossings.rst (commit 16193b9, before the
power-down and the drawing of the other leaves).

### The macro

Lahmon is one drawn macro, build/layout/lahmon.gds with build/layout/lahmon.lef, 934.6 µm by
434.9 µm (0.406 mm²), written by Magic from layout/lahmon.tcl (`make layout`). The pin map below is
generated from the LEF by `python3 -m lahmon.pinmap`:

<!-- generated by python3 -m lahmon.pinmap from build/layout/lahmon.lef -->
lahmon: 934.575 µm by 434.890 µm; positions along the side from the lower-left corner.

| pin | direction | side | position (µm) | layer |
|---|---|---|---|---|
| vss | inout | left | 3.600 | met5 |
| vdd | inout | left | 8.600 | met5 |
| vinp | input | left | 285.580 | met2 |
| vinn | input | left | 286.380 | met2 |
| vrefp | inout | left | 416.290 | met5 |
| vrefn | inout | left | 421.290 | met5 |
| ibias | input | bottom | 434.640 | met4 |
| dout | output | bottom | 801.885 | met4 |
| pd | input | top | 440.640 | met4 |
| trim0 | input | top | 448.640 | met4 |
| trim1 | input | top | 450.640 | met4 |
| trim2 | input | top | 452.640 | met4 |
| trim3 | input | top | 454.640 | met4 |
| trim4 | input | top | 456.640 | met4 |
| clk | input | top | 803.885 | met4 |

![lahmon macro layout](doc/lahmon_layout.png)

The drawn leaves (`make pictures`):

![ota1 layout](doc/ota1_layout.png) ![int1_rc layout](doc/int1_rc_layout.png)
![ota2 layout](doc/ota2_layout.png) ![int2_rc layout](doc/int2_rc_layout.png)
![dac_sw layout](doc/dac_sw_layout.png) ![bias layout](doc/bias_layout.png)
![comp layout](doc/comp_layout.png) ![rzlogic layout](doc/rzlogic_layout.png)

![mod_dc at tt](doc/mod_dc_tt.png)

The picture was drawn by `make sim` at commit 6b0ce43 (mod_dc at tt and 0.3 FS, 167 ones in 256,
+0.47 %FS), before int2_rc's resistors were narrowed.

## Set-up

The project needs ngspice, xschem, Magic, Netgen, KLayout (its Python module, for the layout
pictures), Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, GNU
make, Python 3 with the packages in requirements.txt, the SKY130 PDK under `$PDK_ROOT`, and
`signoff`, the sign-off tool that judges every row above. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed, with its
reason, in signoff/pending.

    make netlist        # xschem leaves into build/netlist/
    make layout         # every drawn leaf and the macro (GDS and LEF) from their Magic scripts into build/layout/
    make test           # what CI runs: netlists, layouts, unit tests, signoff run on every configuration
    make sim            # the modulator at tt on a 0.3 FS DC input: ones density, build/sim/mod_dc.png
    make pictures       # doc/CELL_layout.png of every drawn cell and the macro, doc/macro_pins.rst from the LEF
    make runtime        # after make test: doc/runtime.rst, where the sign-off's time went
    make crossings      # every block bench once at the crossings of the ranges, into doc/crossings.rst
    make long-spectrum  # 8,192-clock sine record on transistors (CORNER, RELTOL); hours, not in CI
    make gm-sweep       # OTA1's gm against the model's SNDR at ss_hot, doc/gm_sweep.rst and .png
    make k2-sweep       # Rdac2 against the model's SNDR and swings at every corner, doc/k2_sweep.rst and .png
    make model-curves   # the datasheet's model curves, SNDR against amplitude and the spectrum
    make psrr-curve     # the datasheet's supply rejection curve at tt, doc/psrr_tt.png
    make trim-bench     # the trim search's Icarus testbench and reset test
    make trim-flow      # the trim logic through the OpenROAD flow, violations and slack

`.ci/run` installs the Python packages and calls `make test`. signoff/lahmon.toml holds the whole
modulator (kind models), and each drawn group has a configuration of kind analog: signoff/integ1.toml
(ota1, int1_rc), signoff/integ2.toml (ota2, int2_rc), signoff/dac.toml (dac_sw), signoff/bias.toml
(bias), signoff/quantizer.toml (comp, rzlogic) and signoff/macro.toml (the whole macro, lahmon). The
datasheet is doc/datasheet.rst, the production trim procedure doc/trim_procedure.rst, the
design doc/design.rst, the review of its plan doc/design_review.rst and the failures met on the way
doc/design_notes.rst.
