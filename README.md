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
| ibias | input | 5 µA from the host, sourced into the pin; an open pin in power-down |
| clk | input | 2 MHz, 50 % duty |
| trim4 … trim0 | input | static offset code, offset binary, code 16 gives no correction |
| pd | input | power-down, 1.8 V CMOS, high = off |
| dout | output | bitstream, valid from 20 ns after each rising clk edge, low in power-down |

## Results

The figures below come from `.ci/run` on a clean clone of commit 6241e31 with an empty HOME and a copy
of shared/ beside it, on 2026-12-24, which took 36 minutes on 8 cores and 216 core-minutes (213.1 user plus
2.9 sys) with nothing else running (signoff 1.6c), within the 220 allowed. Every configuration ended `SIGNOFF PASS`:
signoff/lahmon.toml with its 56 spec items and its four planted faults (rz_standard_vt in the dac_sw
drawing, rdac2_unit_doubled in the int2_rc drawing, rzlogic_clock_ungated and trim_kept_bit_inverted),
signoff/integ1.toml, signoff/integ2.toml, signoff/dac.toml and signoff/bias.toml with DRC, LVS and
extraction of their cells, their rows and, for integ1, dac and bias, a layout fault caught by LVS.
Every leaf but comp and rzlogic is simulated from its extracted layout in every row whose bench holds
it; comp and rzlogic are schematics with estimated wire loads, and signoff words a row "on the
schematic" when any cell of its bench is one. The SNDR rows come from the Python loop model, fed by
block simulations at the same corner; the trim rows from Icarus and the OpenROAD flow.
signoff/pending holds no spec row, only project items: one listed miss of the trim bench, the long transistor record's
agreement with the model (design review, Y6), and the parts of the plan not built yet (comp and
rzlogic drawn, the macro, the decimator and the temperature front end).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| SNDR at -6 dBFS in 7.8125 kHz, Python model with the block parameters simulated at the corner | at least 74 | 79.023 | dB | ss_hot | 79.023 | 81.126 | met on the schematic |
| stretch SNDR at -6 dBFS | at least 80 | 79.023 | dB | ss_hot | 79.023 | 81.126 | missed on the schematic (stretch) |
| first-integrator input offset after trim, \|mean\|+3 sigma; code chosen at 27 C and 1.8 V | at least -1.5, at most 1.5 | 0.65182 | mV | ff_hot, 3sigma of 30 samples | -0.61842 | 0.65182 | met |
| stretch offset after trim | at least -0.8, at most 0.8 | 0.65182 | mV | ff_hot, 3sigma of 30 samples | -0.61842 | 0.65182 | met (stretch) |
| first-integrator input offset before trim, reported | no limit | -2.9536 | mV | tt, 3sigma of 30 samples | -2.982 | 2.9975 | measured (stretch) |
| first OTA DC gain with its real load | at least 60 | 69.62 | dB | ff_hot | 69.62 | 71.582 | met on the schematic |
| first OTA unity-gain bandwidth with its real load | at least 12 | 13.035 | MHz | ss_hot | 13.035 | 15.927 | met on the schematic |
| whole modulator on transistors: ones-density error, 256 clocks after 32 settling clocks | at least -2, at most 2 | -0.78125 | %FS | tt vin_fs=0.0 | -0.78125 | 0 | met on the schematic |
| supply and reference power of the whole modulator | at most 1.2 | 0.30566 | mW | tt vin_fs=0.0 | 0.30564 | 0.30566 | met on the schematic |
| model minus transistors, same DC ones-density | at least -1.6, at most 1.6 | 0.78125 | %FS | ff_hot vin_fs=0.3 | 0 | 0.78125 | met on the schematic |
| whole modulator on transistors: fitted amplitude of a -6 dBFS sine at fs/256 | at least -2, at most 2 | -0.025837 | %FS | tt | -0.025837 | -0.025837 | met on the schematic |
| from the start of the supply ramp until both integrators' output common modes settle within 10 mV | at most 8 | 4.5005 | us | ff_hot vin_fs=0.0 | 3.5005 | 4.5005 | met on the schematic |
| first integrator's differential loop phase margin | at least 45 | 53.187 | deg | ff_hot | 53.187 | 64.439 | met on the schematic |
| first OTA's common-mode loop phase margin | at least 45 | 56.666 | deg | ff_hot | 56.666 | 68.161 | met on the schematic |
| second integrator's differential loop phase margin | at least 45 | 58.083 | deg | ff_hot | 58.083 | 75.293 | met on the schematic |
| second OTA's common-mode loop phase margin | at least 45 | 69.253 | deg | ff_hot | 69.253 | 77.535 | met on the schematic |
| self-checking trim search bench around the modulator model | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs unknown after reset, Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| routing and DRC violations of the trim logic | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup or hold slack, slow corner, 5% derate | at least 0 | 0.808 | ns | tt | 0.808 | 0.808 | met |
| worst setup or hold slack, fast corner, 5% derate | at least 0 | 0.2544 | ns | tt | 0.2544 | 0.2544 | met |
| counted clocks at which dout differs from the polarity of the DAC pulse that follows (X2) | at most 0 | 0 |  | tt vin_fs=-0.5 | 0 | 0 | met on the schematic |
| clocks from the input's return until both integrators' differential outputs stay within 0.5 V | at most 64 | 37 | clocks | tt | 34 | 37 | met on the schematic |
| ones-density error at 0.3 FS over 256 clocks counted from the 64th clock after the return | at least -2, at most 2 | 0.46875 | %FS | ss_hot | -0.3125 | 0.46875 | met on the schematic |
| current from vdd, vrefp and vrefn together in power-down, clk running at 2 MHz | at most 1 | 0.3461 | uA | ff_hot vin_fs=0.3 | 0.0089827 | 0.3461 | met on the schematic |
| from the fall of pd until both integrators' output common modes settle within 10 mV | at most 8 | 4.3755 | us | ss_cold vin_fs=0.3 | 2.8755 | 4.3755 | met on the schematic |
| ones-density error at 0.3 FS, 256 clocks after 32 that follow the fall of pd | at least -2, at most 2 | -0.3125 | %FS | tt vin_fs=0.3 | -0.3125 | -0.3125 | met on the schematic |
| OTA1 tail Vds - Vdsat, nfet_01v8_lvt pair at 0.9 V (R2) | at least 0.1 | 0.29794 | V | ss_cold | 0.29794 | 0.38427 | met on the schematic |
| OTA2 tail Vds - Vdsat (R2) | at least 0.1 | 0.26903 | V | ss_cold | 0.26903 | 0.3639 | met on the schematic |
| OTA1 supply current including its 5 uA ibias | at most 120 | 113.12 | uA | tt | 113.12 | 113.12 | met on the schematic |
| OTA2 supply current including its 5 uA ibias | at most 50 | 46.559 | uA | tt | 46.559 | 46.559 | met on the schematic |
| OTA2 gain with its real load | at least 50 | 65.472 | dB | ff_hot | 65.472 | 67.197 | met on the schematic |
| OTA2 unity-gain frequency with its real load | at least 8 | 8.6621 | MHz | ss_hot | 8.6621 | 11.048 | met on the schematic |
| first integrator's differential loop gain margin | at least 6 | 9.1796 | dB | ss_cold | 9.1796 | 10.306 | met on the schematic |
| second integrator's differential loop gain margin | at least 10 | 13.511 | dB | ff_hot | 13.511 | 28.452 | met on the schematic |
| loop through Ci1, the summing nodes and the pair's tail, with the CMFB working | at most -10 | -12.682 | dB | ff_hot | -15.144 | -12.682 | met on the schematic |
| loop through Ci2, the summing nodes and the pair's tail, with the CMFB working | at most -10 | -14.935 | dB | ff_hot | -17.04 | -14.935 | met on the schematic |
| supply ripple at 1 kHz referred to the input, every mismatch sample | at least 60 | 81.921 | dB | tt sample 9 | 81.921 | 106.54 | met on the schematic |
| supply ripple at 1 kHz referred to the input, drawn integrator 1 without mismatch | at least 60 | 100.53 | dB | ss_cold | 100.53 | 104.61 | met on the schematic |
| offset change for one code step at 27 C and 1.8 V; positive means the ones density rises with the code | at least 0.4, at most 0.6 | 0.5192 | mV | tt | 0.5191 | 0.5192 | met |
| the same step at the corner's own temperature and supply, 20 % drift budget (R5, R8) | at least 0.4, at most 0.6 | 0.5837 | mV | ff_hot | 0.4531 | 0.5837 | met |
| worst reference switch on-resistance, 10 mV from its own reference | at most 200 | 131.76 | ohm | ss_hot | 91.46 | 131.76 | met on the schematic |
| spread of the four reference switch resistances | at most 50 | 31.709 | ohm | tt | 18.329 | 31.709 | met on the schematic |
| rz short at 0.9 V | at most 10000 | 2424.8 | ohm | ss_cold | 299.73 | 2424.8 | met on the schematic |
| DAC1 charge per pulse against ideal pulses of the same timing into a second int1_rc | at least -0.3, at most 0.3 | 0.038349 | % | ss_hot | -0.029854 | 0.038349 | met on the schematic |
| DAC2 charge per pulse against ideal pulses into a second int2_rc | at least -0.3, at most 0.3 | 0.072194 | % | ss_hot | 0.0042161 | 0.072194 | met on the schematic |
| clk rise to q for 1 mV beyond the trip point, into the real rzlogic | at most 20 | 1.58 | ns | ss_cold | 0.72 | 1.58 | met on the schematic |
| 1 mV of the opposite sign after a full-scale decision is decided right | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| comparator mean supply current at 2 MHz | at most 10 | 0.36406 | uA | ff_hot | 0.25077 | 0.36406 | met on the schematic |
| comparator input offset sigma | at most 10 | 3.7111 | mV | tt, sigma of 30 samples | 3.7111 | 3.7111 | met on the schematic |
| clk rise to dout for a 1 mV decision, 50 fF load | at most 20 | 2.196 | ns | ss_cold | 0.973 | 2.196 | met on the schematic |
| smallest gap between the rz gate and a pulse gate (break before make) | at least 0.01 | 0.145 | ns | ff_hot | 0.145 | 0.306 | met on the schematic |
| largest gap between the rz gate and a pulse gate | at most 1 | 0.464 | ns | ss_cold | 0.224 | 0.464 | met on the schematic |
| worst pulse edge delay from its clk edge | at most 2 | 1.697 | ns | ss_cold | 0.814 | 1.697 | met on the schematic |
| up against dn pulse width | at most 0.1 | 0.017333 | ns | ss_cold | 0.0036667 | 0.017333 | met on the schematic |
| rzlogic mean supply current with two dac_sw loads and 50 fF on dout | at most 10 | 2.0035 | uA | ff_hot | 1.4346 | 2.0035 | met on the schematic |
| peak of a pulse line while rz is on or while q steps | at most 0.3 | 0.048562 | V | ff_hot | 0.023876 | 0.048562 | met on the schematic |
| with pd high and clk running: rz on, up, dn, dout and the comparator's clock low | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| rzlogic supply current with pd high and clk running, two dac_sw loads | at most 0.2 | 0.022606 | uA | ff_hot | 0.002089 | 0.022606 | met on the schematic |

The drawn first integrator alone (signoff/integ1.toml, every cell extracted):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| first OTA DC gain, extracted ota1 with the extracted int1_rc as its load, at every corner | at least 60 | 70.222 | dB | ff_hot | 70.222 | 72.12 | met |

The drawn second integrator alone (signoff/integ2.toml):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| second integrator's differential loop phase margin, extracted ota2 in the extracted int2_rc alone, at every corner | at least 45 | 58.042 | deg | ff_hot | 58.042 | 75.234 | met |

The drawn DAC switches alone (signoff/dac.toml):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| worst reference switch on-resistance of the drawn cell, 10 mV from its own reference pin | at most 200 | 132.2 | ohm | ss_hot | 91.738 | 132.2 | met |

The drawn bias alone (signoff/bias.toml):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| \|vcm - 0.9 V\| of the drawn bias, references through 10 ohm, both mirror outputs into OTA input diodes | at most 5 | 0.22248 | mV | ss_hot | 0.15014 | 0.22248 | met |

The ones-density runs of that run gave these errors (%FS, one count in 256 is 0.78 %FS):

| Corner | -0.5 FS | 0 FS | +0.5 FS |
|---|---|---|---|
| tt | 0.00 | -0.78 | 0.00 |
| ss_cold | 0.00 | 0.00 | 0.00 |
| ss_hot | 0.00 | -0.78 | 0.00 |
| ff_hot | 0.00 | 0.00 | -0.78 |


The stretch rows: the SNDR reads 79.0 dB at worst (ss_hot) against 80 dB, and the offset after trim
0.65 mV against 0.8 mV, met. Each 288-clock whole-modulator run of that CI run took 4 to 5.5 minutes on
one thread with every core busy (the first cut took 1.9 to 2.4 minutes with only integrator 1 drawn),
the 464-clock mod_overload 7 to 9 minutes, and the agree bench 7 minutes a corner with its block
figures. The datasheet (doc/datasheet.rst) takes its results table from the same run.

The crossings of the ranges, run once outside CI, are in doc/crossings.rst (commit 16193b9, before the
power-down and the drawing of the other leaves). The drawn leaves (``make pictures``):

![ota1 layout](doc/ota1_layout.png) ![int1_rc layout](doc/int1_rc_layout.png)
![ota2 layout](doc/ota2_layout.png) ![int2_rc layout](doc/int2_rc_layout.png)
![dac_sw layout](doc/dac_sw_layout.png) ![bias layout](doc/bias_layout.png)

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
    make layout         # every drawn leaf from its Magic script into build/layout/
    make test           # what CI runs: netlists, layouts, unit tests, signoff run on every configuration
    make sim            # the modulator at tt on a 0.3 FS DC input: ones density, build/sim/mod_dc.png
    make pictures       # doc/CELL_layout.png of every drawn leaf from the built layouts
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
(ota1, int1_rc), signoff/integ2.toml (ota2, int2_rc), signoff/dac.toml (dac_sw) and signoff/bias.toml
(bias). The datasheet is doc/datasheet.rst, the production trim procedure doc/trim_procedure.rst, the
design doc/design.rst, the review of its plan doc/design_review.rst and the failures met on the way
doc/design_notes.rst.
