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

The figures below come from `.ci/run` on a clean clone of commit fab9e9a with an empty HOME, on
2026-12-23, which took 16 minutes on 8 cores (signoff 1.6c). `signoff run signoff/integ1.toml` ended
`SIGNOFF PASS` (DRC, LVS and extraction of ota1 and int1_rc, the ota1_gain row and the layout fault),
and `signoff run signoff/lahmon.toml` ended `SIGNOFF PASS`, with its 46 spec items and its three planted
faults (rz_standard_vt, rdac2_unit_doubled and trim_kept_bit_inverted) passed. ota1 and int1_rc are
simulated from their extracted layouts in every row whose bench holds them (the OTA1 rows, the offset
rows, the model and the whole-modulator rows); ota2, int2_rc, dac_sw, comp, rzlogic and bias are
schematics with estimated wire loads. signoff words a row "on the schematic" when any cell of its bench
is a schematic. The SNDR rows come from the Python loop model, fed by block simulations at the same
corner; the trim rows from Icarus and the OpenROAD flow. signoff/pending still lists two project
items, none of them a row: one listed miss of the trim bench, and the long transistor record's
agreement with the model (doc/design.rst, Long record on transistors).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| SNDR at -6 dBFS in 7.8125 kHz, Python model with the block parameters simulated at the corner | at least 74 | 79.861 | dB | ff_hot | 79.861 | 81.459 | met on the schematic |
| stretch SNDR at -6 dBFS | at least 80 | 79.861 | dB | ff_hot | 79.861 | 81.459 | missed on the schematic (stretch) |
| first-integrator input offset after trim, \|mean\|+3 sigma; code chosen at 27 C and 1.8 V | at least -1.5, at most 1.5 | 0.5961 | mV | ff_hot, 3sigma of 30 samples | -0.5808 | 0.5961 | met on the schematic |
| stretch offset after trim | at least -0.8, at most 0.8 | 0.5961 | mV | ff_hot, 3sigma of 30 samples | -0.5808 | 0.5961 | met on the schematic (stretch) |
| first-integrator input offset before trim, reported | no limit | -2.4869 | mV | tt, 3sigma of 30 samples | -2.5122 | 2.4256 | measured on the schematic (stretch) |
| first OTA DC gain with its real load | at least 60 | 69.682 | dB | ff_hot | 69.682 | 71.631 | met on the schematic |
| first OTA unity-gain bandwidth with its real load | at least 12 | 13.05 | MHz | ss_hot | 13.05 | 15.945 | met on the schematic |
| whole modulator on transistors: ones-density error, 256 clocks after 32 settling clocks | at least -2, at most 2 | -0.78125 | %FS | tt vin_fs=0.0 | -0.78125 | 0 | met on the schematic |
| supply and reference power of the whole modulator | at most 1.2 | 0.30516 | mW | tt vin_fs=0.0 | 0.30514 | 0.30516 | met on the schematic |
| model minus transistors, same DC ones-density | at least -1.6, at most 1.6 | 0 | %FS | tt vin_fs=0.3 | 0 | 0 | met on the schematic |
| whole modulator on transistors: fitted amplitude of a -6 dBFS sine at fs/256 | at least -2, at most 2 | -0.77983 | %FS | tt | -0.77983 | -0.77983 | met on the schematic |
| from the start of the supply ramp until both integrators' output common modes settle within 10 mV | at most 8 | 4.5005 | us | ff_hot vin_fs=0.0 | 3.5005 | 4.5005 | met on the schematic |
| first integrator's differential loop phase margin | at least 45 | 53.395 | deg | ff_hot | 53.395 | 64.622 | met on the schematic |
| first OTA's common-mode loop phase margin | at least 45 | 57.393 | deg | ff_hot | 57.393 | 68.492 | met on the schematic |
| second integrator's differential loop phase margin | at least 45 | 63.672 | deg | ff_hot | 63.672 | 80.421 | met on the schematic |
| second OTA's common-mode loop phase margin | at least 45 | 71.82 | deg | ff_hot | 71.82 | 78.114 | met on the schematic |
| self-checking trim search bench around the modulator model | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs unknown after reset, Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| routing and DRC violations of the trim logic | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup or hold slack, slow corner, 5% derate | at least 0 | 0.808 | ns | tt | 0.808 | 0.808 | met |
| worst setup or hold slack, fast corner, 5% derate | at least 0 | 0.2544 | ns | tt | 0.2544 | 0.2544 | met |
| OTA1 tail Vds - Vdsat, nfet_01v8_lvt pair at 0.9 V (R2) | at least 0.1 | 0.29794 | V | ss_cold | 0.29794 | 0.38427 | met on the schematic |
| OTA2 tail Vds - Vdsat (R2) | at least 0.1 | 0.26995 | V | ss_cold | 0.26995 | 0.36293 | met on the schematic |
| OTA1 supply current including its 5 uA ibias | at most 120 | 113.12 | uA | tt | 113.12 | 113.12 | met on the schematic |
| OTA2 supply current including its 5 uA ibias | at most 50 | 46.543 | uA | tt | 46.543 | 46.543 | met on the schematic |
| OTA2 gain with its real load | at least 50 | 65.488 | dB | ff_hot | 65.488 | 67.183 | met on the schematic |
| OTA2 unity-gain frequency with its real load | at least 8 | 9.1945 | MHz | ss_hot | 9.1945 | 11.955 | met on the schematic |
| first integrator's differential loop gain margin | at least 6 | 9.1299 | dB | ss_cold | 9.1299 | 10.25 | met on the schematic |
| second integrator's differential loop gain margin | at least 10 | 13.512 | dB | ff_hot | 13.512 | 26.603 | met on the schematic |
| loop through Ci1, the summing nodes and the pair's tail, with the CMFB working | at most -10 | -13.018 | dB | ff_hot | -15.394 | -13.018 | met on the schematic |
| loop through Ci2, the summing nodes and the pair's tail, with the CMFB working | at most -10 | -18.37 | dB | ff_hot | -19.828 | -18.37 | met on the schematic |
| offset change for one code step at 27 C and 1.8 V; positive means the ones density rises with the code | at least 0.4, at most 0.6 | 0.5192 | mV | ss_cold | 0.519 | 0.5192 | met on the schematic |
| the same step at the corner's own temperature and supply, 20 % drift budget (R5, R8) | at least 0.4, at most 0.6 | 0.5837 | mV | ff_hot | 0.4536 | 0.5837 | met on the schematic |
| worst reference switch on-resistance, 10 mV from its own reference | at most 200 | 141.23 | ohm | ss_hot | 100.98 | 141.23 | met on the schematic |
| spread of the four reference switch resistances | at most 50 | 31.344 | ohm | tt | 18.017 | 31.344 | met on the schematic |
| rz short at 0.9 V | at most 10000 | 2448.4 | ohm | ss_cold | 322.37 | 2448.4 | met on the schematic |
| DAC1 charge per pulse against ideal pulses of the same timing into a second int1_rc | at least -0.3, at most 0.3 | 0.05608 | % | ss_hot | -0.0081042 | 0.05608 | met on the schematic |
| DAC2 charge per pulse against ideal pulses into a second int2_rc | at least -0.3, at most 0.3 | 0.093873 | % | ss_hot | 0.034731 | 0.093873 | met on the schematic |
| clk rise to q for 1 mV beyond the trip point, into the real rzlogic | at most 20 | 1.322 | ns | ss_cold | 0.61 | 1.322 | met on the schematic |
| 1 mV of the opposite sign after a full-scale decision is decided right | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| comparator mean supply current at 2 MHz | at most 10 | 0.54263 | uA | ff_hot | 0.25266 | 0.54263 | met on the schematic |
| comparator input offset sigma | at most 10 | 3.6517 | mV | tt, sigma of 30 samples | 3.6517 | 3.6517 | met on the schematic |
| clk rise to dout for a 1 mV decision, 50 fF load | at most 20 | 1.767 | ns | ss_cold | 0.821 | 1.767 | met on the schematic |
| smallest gap between the rz gate and a pulse gate (break before make) | at least 0.01 | 0.088 | ns | ff_hot | 0.088 | 0.161 | met on the schematic |
| largest gap between the rz gate and a pulse gate | at most 1 | 0.253 | ns | ss_cold | 0.136 | 0.253 | met on the schematic |
| worst pulse edge delay from its clk edge | at most 2 | 0.984 | ns | ss_cold | 0.497 | 0.984 | met on the schematic |
| up against dn pulse width | at most 0.1 | 0.009 | ns | ss_cold | 0.0013333 | 0.009 | met on the schematic |
| rzlogic mean supply current with two dac_sw loads and 50 fF on dout | at most 10 | 2.4001 | uA | ff_hot | 0.89435 | 2.4001 | met on the schematic |
| peak of a pulse line while rz is on or while q steps | at most 0.3 | 0.036645 | V | ff_hot | 0.031451 | 0.036645 | met on the schematic |

The drawn integrator alone (signoff/integ1.toml, every cell extracted):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| first OTA DC gain, extracted ota1 with the extracted int1_rc as its load, at every corner | at least 60 | 70.223 | dB | ff_hot | 70.223 | 72.12 | met |

The ones-density runs of that run gave these errors (%FS, one count in 256 is 0.78 %FS):

| Corner | -0.5 FS | 0 FS | +0.5 FS |
|---|---|---|---|
| tt | 0.00 | -0.78 | 0.00 |
| ss_cold | 0.00 | 0.00 | 0.00 |
| ss_hot | 0.00 | 0.00 | 0.00 |
| ff_hot | 0.00 | 0.00 | 0.00 |

Each 288-clock whole-modulator run (mod_dc and agree) of that CI run took 1.9 to 2.4 minutes on one
thread with every core busy, within the 5 minutes planned, and the 576-clock mod_sine 4.3 minutes.
The datasheet (doc/datasheet.rst) takes its results table from the same run.

The crossings of the ranges, run once outside CI, are in doc/crossings.rst, and integrator 1 as drawn
is shown below (drawn by `make pictures` from the layouts of commit 798dfc0's scripts onward).

![ota1 layout](doc/ota1_layout.png) ![int1_rc layout](doc/int1_rc_layout.png)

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
