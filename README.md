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
                ├──┘     └─|+/   │                       ├─┘   └|+/             clk ↑ │
          Rdac1 │ 225.5k     ▲ trim[4:0] (PMOS, from tail bias)  │ Rdac2                 │ q
                │                                        │                       ▼
           dac_sw1 (TG) ◄── up/dn/rz ── rzlogic ◄── clk, q ──── up/dn/rz ──► dac_sw2 (TG)
           vrefp 1.4 V / vrefn 0.4 V                               vrefp / vrefn
```

One side of the differential circuit is drawn. The comparator decides on the rising clock edge, and
both return-to-zero DAC pulses fill the clock's low half. The design is described in
doc/design.rst, the review of its plan in doc/design_review.rst, and the failures met on the way in
doc/design_notes.rst.

## Results

The figures below come from the last full `signoff run signoff/lahmon.toml` (signoff 1.6c) in `.ci/run` on a
clean clone of commit b8dfff0, on 2026-12-23, which took 11.5 minutes on 8 cores. Its verdict was
`SIGNOFF OPEN`: every row that failed is listed in signoff/pending. Every figure is from the schematic
netlists with estimated wire loads; nothing is drawn or extracted yet, and the Python model is not built
yet.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| SNDR at -6 dBFS in 7.8125 kHz, Python model with the block parameters simulated at the corner | at least 74 |  | dB |  |  |  | not measured |
| stretch SNDR at -6 dBFS | at least 80 |  | dB |  |  |  | not measured (stretch) |
| first-integrator input offset after trim, \|mean\|+3 sigma; code chosen at 27 C and 1.8 V | at least -1.5, at most 1.5 | -0.77041 | mV | ff_hot, 3sigma of 30 samples | -0.77041 | 0.64414 | met on the schematic |
| stretch offset after trim | at least -0.8, at most 0.8 | -0.77041 | mV | ff_hot, 3sigma of 30 samples | -0.77041 | 0.64414 | met on the schematic (stretch) |
| first-integrator input offset before trim, reported | no limit | -2.9871 | mV | tt, 3sigma of 30 samples | -3.0188 | 3.6724 | measured on the schematic (stretch) |
| first OTA DC gain with its real load | at least 60 | 69.745 | dB | ff_hot | 69.745 | 71.658 | met on the schematic |
| first OTA unity-gain bandwidth with its real load | at least 12 | 15.352 | MHz | ss_hot | 15.352 | 18.7 | met on the schematic |
| whole modulator on transistors: ones-density error, 256 clocks after 32 settling clocks | at least -2, at most 2 | 0.78125 | %FS | tt vin_fs=-0.5 | -0.78125 | 0.78125 | met on the schematic |
| supply and reference power of the whole modulator | at most 1.2 | 0.3051 | mW | tt vin_fs=0.0 | 0.30507 | 0.3051 | met on the schematic |
| model minus transistors, same DC ones-density | at least -1.6, at most 1.6 |  | %FS |  |  |  | not measured |
| whole modulator on transistors: fitted amplitude of a -6 dBFS sine at fs/256 | at least -2, at most 2 | 0.01181 | %FS | tt | 0.01181 | 0.01181 | met on the schematic |
| from the start of the supply ramp until both integrators' output common modes settle within 10 mV | at most 8 | 3.5005 | us | ss_cold vin_fs=0.0 | 3.0005 | 3.5005 | met on the schematic |
| first integrator's differential loop phase margin | at least 45 | 61.051 | deg | ff_hot | 61.051 | 73.502 | met on the schematic |
| first OTA's common-mode loop phase margin | at least 45 | 61.966 | deg | ff_hot | 61.966 | 70.342 | met on the schematic |
| second integrator's differential loop phase margin | at least 45 | 63.358 | deg | ff_hot | 63.358 | 79.706 | met on the schematic |
| second OTA's common-mode loop phase margin | at least 45 | 71.503 | deg | ff_hot | 71.503 | 78.008 | met on the schematic |
| self-checking trim search bench around the modulator model | at most 0 |  |  |  |  |  | not measured |
| outputs unknown after reset, Icarus | at most 0 |  |  |  |  |  | not measured |
| routing and DRC violations of the trim logic | at most 0 |  |  |  |  |  | not measured |
| worst setup or hold slack, slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst setup or hold slack, fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| OTA1 tail Vds - Vdsat, nfet_01v8_lvt pair at 0.9 V (R2) | at least 0.1 | 0.2988 | V | ss_cold | 0.2988 | 0.38322 | met on the schematic |
| OTA2 tail Vds - Vdsat (R2) | at least 0.1 | 0.26984 | V | ss_cold | 0.26984 | 0.36301 | met on the schematic |
| OTA1 supply current including its 5 uA ibias | at most 120 | 113.07 | uA | tt | 113.07 | 113.07 | met on the schematic |
| OTA2 supply current including its 5 uA ibias | at most 50 | 46.543 | uA | tt | 46.543 | 46.543 | met on the schematic |
| OTA2 gain with its real load | at least 50 | 65.489 | dB | ff_hot | 65.489 | 67.183 | met on the schematic |
| OTA2 unity-gain frequency with its real load | at least 8 | 9.0143 | MHz | ss_hot | 9.0143 | 11.709 | met on the schematic |
| first integrator's differential loop gain margin | at least 6 | 5.2297 | dB | ss_cold | 5.2297 | 7.3583 | missed on the schematic |
| second integrator's differential loop gain margin | at least 10 | 13.955 | dB | ff_hot | 13.955 | 27.552 | met on the schematic |
| loop through Ci1, the summing nodes and the pair's tail, with the CMFB working | at most -10 | -17.242 | dB | ss_cold | -20.166 | -17.242 | met on the schematic |
| loop through Ci2, the summing nodes and the pair's tail, with the CMFB working | at most -10 | -18.745 | dB | ff_hot | -20.326 | -18.745 | met on the schematic |
| offset change for one code step at 27 C and 1.8 V; positive means the ones density rises with the code | at least 0.4, at most 0.6 | 0.5199 | mV | ff_hot | 0.5185 | 0.5199 | met on the schematic |
| the same step at the corner's own temperature and supply, 20 % drift budget (R5, R8) | at least 0.4, at most 0.6 | 0.5845 | mV | ff_hot | 0.4528 | 0.5845 | met on the schematic |
| worst reference switch on-resistance, 10 mV from its own reference | at most 200 | 141.23 | ohm | ss_hot | 100.98 | 141.23 | met on the schematic |
| spread of the four reference switch resistances | at most 50 | 31.344 | ohm | tt | 18.017 | 31.344 | met on the schematic |
| rz short at 0.9 V | at most 10000 | 2448.4 | ohm | ss_cold | 322.37 | 2448.4 | met on the schematic |
| DAC1 charge per pulse against ideal pulses of the same timing into a second int1_rc | at least -0.3, at most 0.3 | 0.048998 | % | ss_hot | -0.0065236 | 0.048998 | met on the schematic |
| DAC2 charge per pulse against ideal pulses into a second int2_rc | at least -0.3, at most 0.3 | 0.10908 | % | ss_hot | 0.031869 | 0.10908 | met on the schematic |
| clk rise to q for 1 mV beyond the trip point, into the real rzlogic | at most 20 | 1.321 | ns | ss_cold | 0.61 | 1.321 | met on the schematic |
| 1 mV of the opposite sign after a full-scale decision is decided right | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| comparator mean supply current at 2 MHz | at most 10 | 0.54258 | uA | ff_hot | 0.25275 | 0.54258 | met on the schematic |
| comparator input offset sigma | at most 10 | 3.6514 | mV | tt, sigma of 30 samples | 3.6514 | 3.6514 | met on the schematic |
| clk rise to dout for a 1 mV decision, 50 fF load | at most 20 | 1.766 | ns | ss_cold | 0.821 | 1.766 | met on the schematic |
| smallest gap between the rz gate and a pulse gate (break before make) | at least 0.01 | 0.088 | ns | ff_hot | 0.088 | 0.162 | met on the schematic |
| largest gap between the rz gate and a pulse gate | at most 1 | 0.254 | ns | ss_cold | 0.136 | 0.254 | met on the schematic |
| worst pulse edge delay from its clk edge | at most 2 | 0.985 | ns | ss_cold | 0.497 | 0.985 | met on the schematic |
| up against dn pulse width | at most 0.1 | 0.006 | ns | ss_cold | 0.0013333 | 0.006 | met on the schematic |
| rzlogic mean supply current with two dac_sw loads and 50 fF on dout | at most 10 | 2.4 | uA | ff_hot | 0.89438 | 2.4 | met on the schematic |
| peak of a pulse line while rz is on or while q steps | at most 0.3 | 0.034955 | V | ff_hot | 0.028814 | 0.034955 | met on the schematic |

The ones-density runs of that signoff run gave these errors (%FS, one count in 256 is 0.78 %FS):

| Corner | -0.5 FS | 0 FS | +0.5 FS |
|---|---|---|---|
| tt | +0.78 | -0.78 | 0.00 |
| ss_cold | +0.78 | 0.00 | -0.78 |
| ss_hot | +0.78 | +0.78 | 0.00 |
| ff_hot | 0.00 | +0.78 | 0.00 |

![mod_dc at tt](doc/mod_dc_tt.png)

The picture was drawn by `make sim` at commit 6b0ce43 (mod_dc at tt and 0.3 FS, 167 ones in 256,
+0.47 %FS). That 288-clock run took 3 minutes 14 seconds on one thread.

## Set-up

The project needs ngspice, xschem, Magic, Netgen, KLayout (its Python module, for the layout
pictures), GNU make, Python 3 with the packages in requirements.txt, the SKY130 PDK under
`$PDK_ROOT`, and `signoff`, the sign-off tool that judges every row above. Only a run whose last line
is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed, with its
reason, in signoff/pending.

    make netlist     # xschem leaves into build/netlist/
    make layout      # ota1 and int1_rc from their Magic scripts into build/layout/
    make test        # what CI runs: netlists, layouts, unit tests, signoff run on every configuration
    make sim         # the modulator at tt on a 0.3 FS DC input: ones density, build/sim/mod_dc.png
    make pictures    # doc/ota1_layout.png and doc/int1_rc_layout.png from the built layouts
    make crossings   # every block bench once at the crossings of the ranges, into doc/crossings.rst
    make long-spectrum   # 8,192-clock sine record at ss_cold on transistors, SNDR and spectrum; hours, not in CI

`.ci/run` installs the Python packages and calls `make test`. signoff/lahmon.toml holds the whole
modulator (kind models) and signoff/integ1.toml the drawn first integrator (kind analog).
