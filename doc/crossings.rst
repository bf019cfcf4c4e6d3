Crossings
=========

These tables were written by ``make crossings`` at commit 16193b9 on 2026-12-23. Each case ran the
block benches named below once through ``signoff sim`` on the configuration in
crossings/crossings.toml, with the netlists that signoff/lahmon.toml names (the drawn cells
extracted). The status column is signoff's own. Mismatch samples were left out (``--samples 0``),
so the trimmed-offset rows are not run here. The OTA supply-current rows and the power row are
budgets at the typical corner only, so their status at another crossing is for information.

ff transistors at 85 C and 1.62 V, res and cap low
--------------------------------------------------

Benches: ota1_ac, ota2_ac, dac_sw, comp, rzlogic, offset, mod_dc. The specification's rows apply here.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Status
   * - first OTA DC gain with its real load
     - at least 60
     - 69.157 dB
     - ff_hot_low_supply
     - met on the schematic
   * - first OTA unity-gain bandwidth with its real load
     - at least 12
     - 15.125 MHz
     - ff_hot_low_supply
     - met on the schematic
   * - whole modulator on transistors: ones-density error, 256 clocks after 32 settling clocks
     - at least -2, at most 2
     - 0.78125 %FS
     - ff_hot_low_supply vin_fs=-0.5
     - met on the schematic
   * - supply and reference power of the whole modulator
     - at most 1.2
     - 0.28822 mW
     - ff_hot_low_supply vin_fs=0.0
     - met on the schematic
   * - from the start of the supply ramp until both integrators' output common modes settle within 10 mV
     - at most 8
     - 3.0005 us
     - ff_hot_low_supply vin_fs=0.0
     - met on the schematic
   * - first integrator's differential loop phase margin
     - at least 45
     - 53.141 deg
     - ff_hot_low_supply
     - met on the schematic
   * - first OTA's common-mode loop phase margin
     - at least 45
     - 57.492 deg
     - ff_hot_low_supply
     - met on the schematic
   * - second integrator's differential loop phase margin
     - at least 45
     - 64.684 deg
     - ff_hot_low_supply
     - met on the schematic
   * - second OTA's common-mode loop phase margin
     - at least 45
     - 71.151 deg
     - ff_hot_low_supply
     - met on the schematic
   * - OTA1 tail Vds - Vdsat, nfet_01v8_lvt pair at 0.9 V (R2)
     - at least 0.1
     - 0.38364 V
     - ff_hot_low_supply
     - met on the schematic
   * - OTA2 tail Vds - Vdsat (R2)
     - at least 0.1
     - 0.36077 V
     - ff_hot_low_supply
     - met on the schematic
   * - OTA1 supply current including its 5 uA ibias
     - at most 120
     - 120.29 uA
     - ff_hot_low_supply
     - missed on the schematic
   * - OTA2 supply current including its 5 uA ibias
     - at most 50
     - 47.622 uA
     - ff_hot_low_supply
     - met on the schematic
   * - OTA2 gain with its real load
     - at least 50
     - 64.714 dB
     - ff_hot_low_supply
     - met on the schematic
   * - OTA2 unity-gain frequency with its real load
     - at least 8
     - 11.319 MHz
     - ff_hot_low_supply
     - met on the schematic
   * - first integrator's differential loop gain margin
     - at least 6
     - 9.876 dB
     - ff_hot_low_supply
     - met on the schematic
   * - second integrator's differential loop gain margin
     - at least 10
     - 14.573 dB
     - ff_hot_low_supply
     - met on the schematic
   * - loop through Ci1, the summing nodes and the pair's tail, with the CMFB working
     - at most -10
     - -13.096 dB
     - ff_hot_low_supply
     - met on the schematic
   * - loop through Ci2, the summing nodes and the pair's tail, with the CMFB working
     - at most -10
     - -19.001 dB
     - ff_hot_low_supply
     - met on the schematic
   * - offset change for one code step at 27 C and 1.8 V; positive means the ones density rises with the code
     - at least 0.4, at most 0.6
     - 0.519 mV
     - ff_hot_low_supply
     - met on the schematic
   * - the same step at the corner's own temperature and supply, 20 % drift budget (R5, R8)
     - at least 0.4, at most 0.6
     - 0.5792 mV
     - ff_hot_low_supply
     - met on the schematic
   * - worst reference switch on-resistance, 10 mV from its own reference
     - at most 200
     - 115.33 ohm
     - ff_hot_low_supply
     - met on the schematic
   * - spread of the four reference switch resistances
     - at most 50
     - 18.815 ohm
     - ff_hot_low_supply
     - met on the schematic
   * - rz short at 0.9 V
     - at most 10000
     - 748.91 ohm
     - ff_hot_low_supply
     - met on the schematic
   * - DAC1 charge per pulse against ideal pulses of the same timing into a second int1_rc
     - at least -0.3, at most 0.3
     - 0.014078 %
     - ff_hot_low_supply
     - met on the schematic
   * - DAC2 charge per pulse against ideal pulses into a second int2_rc
     - at least -0.3, at most 0.3
     - 0.067936 %
     - ff_hot_low_supply
     - met on the schematic
   * - clk rise to q for 1 mV beyond the trip point, into the real rzlogic
     - at most 20
     - 0.95 ns
     - ff_hot_low_supply
     - met on the schematic
   * - 1 mV of the opposite sign after a full-scale decision is decided right
     - at least 1
     - 1
     - ff_hot_low_supply
     - met on the schematic
   * - comparator mean supply current at 2 MHz
     - at most 10
     - 0.39868 uA
     - ff_hot_low_supply
     - met on the schematic
   * - clk rise to dout for a 1 mV decision, 50 fF load
     - at most 20
     - 1.22 ns
     - ff_hot_low_supply
     - met on the schematic
   * - smallest gap between the rz gate and a pulse gate (break before make)
     - at least 0.01
     - 0.121 ns
     - ff_hot_low_supply
     - met on the schematic
   * - largest gap between the rz gate and a pulse gate
     - at most 1
     - 0.183 ns
     - ff_hot_low_supply
     - met on the schematic
   * - worst pulse edge delay from its clk edge
     - at most 2
     - 0.666 ns
     - ff_hot_low_supply
     - met on the schematic
   * - up against dn pulse width
     - at most 0.1
     - 0.0033333 ns
     - ff_hot_low_supply
     - met on the schematic
   * - rzlogic mean supply current with two dac_sw loads and 50 fF on dout
     - at most 10
     - 1.5701 uA
     - ff_hot_low_supply
     - met on the schematic
   * - peak of a pulse line while rz is on or while q steps
     - at most 0.3
     - 0.027607 V
     - ff_hot_low_supply
     - met on the schematic

ss transistors at -40 C and 1.62 V, res and cap low
---------------------------------------------------

Benches: ota1_ac, ota2_ac, dac_sw, comp, rzlogic, offset, mod_dc. The specification's rows apply here.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Status
   * - first OTA DC gain with its real load
     - at least 60
     - 70.764 dB
     - ss_cold_fast_rc
     - met on the schematic
   * - first OTA unity-gain bandwidth with its real load
     - at least 12
     - 18.478 MHz
     - ss_cold_fast_rc
     - met on the schematic
   * - whole modulator on transistors: ones-density error, 256 clocks after 32 settling clocks
     - at least -2, at most 2
     - 0.78125 %FS
     - ss_cold_fast_rc vin_fs=0.0
     - met on the schematic
   * - supply and reference power of the whole modulator
     - at most 1.2
     - 0.23909 mW
     - ss_cold_fast_rc vin_fs=0.0
     - met on the schematic
   * - from the start of the supply ramp until both integrators' output common modes settle within 10 mV
     - at most 8
     - 4.0005 us
     - ss_cold_fast_rc vin_fs=0.0
     - met on the schematic
   * - first integrator's differential loop phase margin
     - at least 45
     - 51.361 deg
     - ss_cold_fast_rc
     - met on the schematic
   * - first OTA's common-mode loop phase margin
     - at least 45
     - 61.191 deg
     - ss_cold_fast_rc
     - met on the schematic
   * - second integrator's differential loop phase margin
     - at least 45
     - 70.338 deg
     - ss_cold_fast_rc
     - met on the schematic
   * - second OTA's common-mode loop phase margin
     - at least 45
     - 73.807 deg
     - ss_cold_fast_rc
     - met on the schematic
   * - OTA1 tail Vds - Vdsat, nfet_01v8_lvt pair at 0.9 V (R2)
     - at least 0.1
     - 0.29794 V
     - ss_cold_fast_rc
     - met on the schematic
   * - OTA2 tail Vds - Vdsat (R2)
     - at least 0.1
     - 0.26995 V
     - ss_cold_fast_rc
     - met on the schematic
   * - OTA1 supply current including its 5 uA ibias
     - at most 120
     - 98.385 uA
     - ss_cold_fast_rc
     - met on the schematic
   * - OTA2 supply current including its 5 uA ibias
     - at most 50
     - 44.356 uA
     - ss_cold_fast_rc
     - met on the schematic
   * - OTA2 gain with its real load
     - at least 50
     - 65.972 dB
     - ss_cold_fast_rc
     - met on the schematic
   * - OTA2 unity-gain frequency with its real load
     - at least 8
     - 13.997 MHz
     - ss_cold_fast_rc
     - met on the schematic
   * - first integrator's differential loop gain margin
     - at least 6
     - 8.9468 dB
     - ss_cold_fast_rc
     - met on the schematic
   * - second integrator's differential loop gain margin
     - at least 10
     - 19.125 dB
     - ss_cold_fast_rc
     - met on the schematic
   * - loop through Ci1, the summing nodes and the pair's tail, with the CMFB working
     - at most -10
     - -13.033 dB
     - ss_cold_fast_rc
     - met on the schematic
   * - loop through Ci2, the summing nodes and the pair's tail, with the CMFB working
     - at most -10
     - -18.843 dB
     - ss_cold_fast_rc
     - met on the schematic
   * - offset change for one code step at 27 C and 1.8 V; positive means the ones density rises with the code
     - at least 0.4, at most 0.6
     - 0.5191 mV
     - ss_cold_fast_rc
     - met on the schematic
   * - the same step at the corner's own temperature and supply, 20 % drift budget (R5, R8)
     - at least 0.4, at most 0.6
     - 0.4531 mV
     - ss_cold_fast_rc
     - met on the schematic
   * - worst reference switch on-resistance, 10 mV from its own reference
     - at most 200
     - 140.17 ohm
     - ss_cold_fast_rc
     - met on the schematic
   * - spread of the four reference switch resistances
     - at most 50
     - 30.797 ohm
     - ss_cold_fast_rc
     - met on the schematic
   * - rz short at 0.9 V
     - at most 10000
     - 2448.4 ohm
     - ss_cold_fast_rc
     - met on the schematic
   * - DAC1 charge per pulse against ideal pulses of the same timing into a second int1_rc
     - at least -0.3, at most 0.3
     - 0.0078276 %
     - ss_cold_fast_rc
     - met on the schematic
   * - DAC2 charge per pulse against ideal pulses into a second int2_rc
     - at least -0.3, at most 0.3
     - 0.10828 %
     - ss_cold_fast_rc
     - met on the schematic
   * - clk rise to q for 1 mV beyond the trip point, into the real rzlogic
     - at most 20
     - 1.322 ns
     - ss_cold_fast_rc
     - met on the schematic
   * - 1 mV of the opposite sign after a full-scale decision is decided right
     - at least 1
     - 1
     - ss_cold_fast_rc
     - met on the schematic
   * - comparator mean supply current at 2 MHz
     - at most 10
     - 0.25276 uA
     - ss_cold_fast_rc
     - met on the schematic
   * - clk rise to dout for a 1 mV decision, 50 fF load
     - at most 20
     - 1.766 ns
     - ss_cold_fast_rc
     - met on the schematic
   * - smallest gap between the rz gate and a pulse gate (break before make)
     - at least 0.01
     - 0.16 ns
     - ss_cold_fast_rc
     - met on the schematic
   * - largest gap between the rz gate and a pulse gate
     - at most 1
     - 0.253 ns
     - ss_cold_fast_rc
     - met on the schematic
   * - worst pulse edge delay from its clk edge
     - at most 2
     - 0.984 ns
     - ss_cold_fast_rc
     - met on the schematic
   * - up against dn pulse width
     - at most 0.1
     - 0.0046667 ns
     - ss_cold_fast_rc
     - met on the schematic
   * - rzlogic mean supply current with two dac_sw loads and 50 fF on dout
     - at most 10
     - 0.89421 uA
     - ss_cold_fast_rc
     - met on the schematic
   * - peak of a pulse line while rz is on or while q steps
     - at most 0.3
     - 0.030436 V
     - ss_cold_fast_rc
     - met on the schematic

ff transistors at 85 C and 1.98 V, res and cap high
---------------------------------------------------

Benches: ota1_ac, ota2_ac, dac_sw, comp, rzlogic, offset, mod_dc. The specification's rows apply here.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Status
   * - first OTA DC gain with its real load
     - at least 60
     - 70.202 dB
     - ff_hot_slow_rc
     - met on the schematic
   * - first OTA unity-gain bandwidth with its real load
     - at least 12
     - 13.331 MHz
     - ff_hot_slow_rc
     - met on the schematic
   * - whole modulator on transistors: ones-density error, 256 clocks after 32 settling clocks
     - at least -2, at most 2
     - 0 %FS
     - ff_hot_slow_rc vin_fs=-0.5
     - met on the schematic
   * - supply and reference power of the whole modulator
     - at most 1.2
     - 0.3706 mW
     - ff_hot_slow_rc vin_fs=-0.5
     - met on the schematic
   * - from the start of the supply ramp until both integrators' output common modes settle within 10 mV
     - at most 8
     - 3.5005 us
     - ff_hot_slow_rc vin_fs=0.0
     - met on the schematic
   * - first integrator's differential loop phase margin
     - at least 45
     - 64.769 deg
     - ff_hot_slow_rc
     - met on the schematic
   * - first OTA's common-mode loop phase margin
     - at least 45
     - 65.981 deg
     - ff_hot_slow_rc
     - met on the schematic
   * - second integrator's differential loop phase margin
     - at least 45
     - 73.845 deg
     - ff_hot_slow_rc
     - met on the schematic
   * - second OTA's common-mode loop phase margin
     - at least 45
     - 75.781 deg
     - ff_hot_slow_rc
     - met on the schematic
   * - OTA1 tail Vds - Vdsat, nfet_01v8_lvt pair at 0.9 V (R2)
     - at least 0.1
     - 0.38427 V
     - ff_hot_slow_rc
     - met on the schematic
   * - OTA2 tail Vds - Vdsat (R2)
     - at least 0.1
     - 0.36293 V
     - ff_hot_slow_rc
     - met on the schematic
   * - OTA1 supply current including its 5 uA ibias
     - at most 120
     - 123.59 uA
     - ff_hot_slow_rc
     - missed on the schematic
   * - OTA2 supply current including its 5 uA ibias
     - at most 50
     - 48.227 uA
     - ff_hot_slow_rc
     - met on the schematic
   * - OTA2 gain with its real load
     - at least 50
     - 66.508 dB
     - ff_hot_slow_rc
     - met on the schematic
   * - OTA2 unity-gain frequency with its real load
     - at least 8
     - 9.126 MHz
     - ff_hot_slow_rc
     - met on the schematic
   * - first integrator's differential loop gain margin
     - at least 6
     - 10.173 dB
     - ff_hot_slow_rc
     - met on the schematic
   * - second integrator's differential loop gain margin
     - at least 10
     - 22.97 dB
     - ff_hot_slow_rc
     - met on the schematic
   * - loop through Ci1, the summing nodes and the pair's tail, with the CMFB working
     - at most -10
     - -15.694 dB
     - ff_hot_slow_rc
     - met on the schematic
   * - loop through Ci2, the summing nodes and the pair's tail, with the CMFB working
     - at most -10
     - -20.555 dB
     - ff_hot_slow_rc
     - met on the schematic
   * - offset change for one code step at 27 C and 1.8 V; positive means the ones density rises with the code
     - at least 0.4, at most 0.6
     - 0.5191 mV
     - ff_hot_slow_rc
     - met on the schematic
   * - the same step at the corner's own temperature and supply, 20 % drift budget (R5, R8)
     - at least 0.4, at most 0.6
     - 0.5838 mV
     - ff_hot_slow_rc
     - met on the schematic
   * - worst reference switch on-resistance, 10 mV from its own reference
     - at most 200
     - 100.98 ohm
     - ff_hot_slow_rc
     - met on the schematic
   * - spread of the four reference switch resistances
     - at most 50
     - 18.017 ohm
     - ff_hot_slow_rc
     - met on the schematic
   * - rz short at 0.9 V
     - at most 10000
     - 322.37 ohm
     - ff_hot_slow_rc
     - met on the schematic
   * - DAC1 charge per pulse against ideal pulses of the same timing into a second int1_rc
     - at least -0.3, at most 0.3
     - 0.0049198 %
     - ff_hot_slow_rc
     - met on the schematic
   * - DAC2 charge per pulse against ideal pulses into a second int2_rc
     - at least -0.3, at most 0.3
     - 0.036459 %
     - ff_hot_slow_rc
     - met on the schematic
   * - clk rise to q for 1 mV beyond the trip point, into the real rzlogic
     - at most 20
     - 0.61 ns
     - ff_hot_slow_rc
     - met on the schematic
   * - 1 mV of the opposite sign after a full-scale decision is decided right
     - at least 1
     - 1
     - ff_hot_slow_rc
     - met on the schematic
   * - comparator mean supply current at 2 MHz
     - at most 10
     - 0.5427 uA
     - ff_hot_slow_rc
     - met on the schematic
   * - clk rise to dout for a 1 mV decision, 50 fF load
     - at most 20
     - 0.821 ns
     - ff_hot_slow_rc
     - met on the schematic
   * - smallest gap between the rz gate and a pulse gate (break before make)
     - at least 0.01
     - 0.088 ns
     - ff_hot_slow_rc
     - met on the schematic
   * - largest gap between the rz gate and a pulse gate
     - at most 1
     - 0.135 ns
     - ff_hot_slow_rc
     - met on the schematic
   * - worst pulse edge delay from its clk edge
     - at most 2
     - 0.497 ns
     - ff_hot_slow_rc
     - met on the schematic
   * - up against dn pulse width
     - at most 0.1
     - 0.00066667 ns
     - ff_hot_slow_rc
     - met on the schematic
   * - rzlogic mean supply current with two dac_sw loads and 50 fF on dout
     - at most 10
     - 2.4007 uA
     - ff_hot_slow_rc
     - met on the schematic
   * - peak of a pulse line while rz is on or while q steps
     - at most 0.3
     - 0.033064 V
     - ff_hot_slow_rc
     - met on the schematic

tt with ibias at 4 uA
---------------------

Benches: ota1_ac, ota2_ac, mod_dc. This case characterises the host's input, and its rows are not held to their limits.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Status
   * - first OTA DC gain with its real load
     - at least 60
     - 71.376 dB
     - tt bias_current=4e-06
     - met on the schematic
   * - first OTA unity-gain bandwidth with its real load
     - at least 12
     - 12.668 MHz
     - tt bias_current=4e-06
     - met on the schematic
   * - whole modulator on transistors: ones-density error, 256 clocks after 32 settling clocks
     - at least -2, at most 2
     - 0 %FS
     - tt bias_current=4e-06 vin_fs=-0.5
     - met on the schematic
   * - supply and reference power of the whole modulator
     - at most 1.2
     - 0.24168 mW
     - tt bias_current=4e-06 vin_fs=0.0
     - met on the schematic
   * - from the start of the supply ramp until both integrators' output common modes settle within 10 mV
     - at most 8
     - 4.0005 us
     - tt bias_current=4e-06 vin_fs=0.0
     - met on the schematic
   * - first integrator's differential loop phase margin
     - at least 45
     - 55.279 deg
     - tt bias_current=4e-06
     - met on the schematic
   * - first OTA's common-mode loop phase margin
     - at least 45
     - 60.461 deg
     - tt bias_current=4e-06
     - met on the schematic
   * - second integrator's differential loop phase margin
     - at least 45
     - 67.712 deg
     - tt bias_current=4e-06
     - met on the schematic
   * - second OTA's common-mode loop phase margin
     - at least 45
     - 72.954 deg
     - tt bias_current=4e-06
     - met on the schematic
   * - OTA1 tail Vds - Vdsat, nfet_01v8_lvt pair at 0.9 V (R2)
     - at least 0.1
     - 0.35572 V
     - tt bias_current=4e-06
     - met on the schematic
   * - OTA2 tail Vds - Vdsat (R2)
     - at least 0.1
     - 0.32928 V
     - tt bias_current=4e-06
     - met on the schematic
   * - OTA1 supply current including its 5 uA ibias
     - at most 120
     - 88.744 uA
     - tt bias_current=4e-06
     - met on the schematic
   * - OTA2 supply current including its 5 uA ibias
     - at most 50
     - 36.824 uA
     - tt bias_current=4e-06
     - met on the schematic
   * - OTA2 gain with its real load
     - at least 50
     - 66.523 dB
     - tt bias_current=4e-06
     - met on the schematic
   * - OTA2 unity-gain frequency with its real load
     - at least 8
     - 9.2878 MHz
     - tt bias_current=4e-06
     - met on the schematic
   * - first integrator's differential loop gain margin
     - at least 6
     - 10.588 dB
     - tt bias_current=4e-06
     - met on the schematic
   * - second integrator's differential loop gain margin
     - at least 10
     - 16.259 dB
     - tt bias_current=4e-06
     - met on the schematic
   * - loop through Ci1, the summing nodes and the pair's tail, with the CMFB working
     - at most -10
     - -14.003 dB
     - tt bias_current=4e-06
     - met on the schematic
   * - loop through Ci2, the summing nodes and the pair's tail, with the CMFB working
     - at most -10
     - -20.057 dB
     - tt bias_current=4e-06
     - met on the schematic

tt with ibias at 6 uA
---------------------

Benches: ota1_ac, ota2_ac, mod_dc. This case characterises the host's input, and its rows are not held to their limits.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Status
   * - first OTA DC gain with its real load
     - at least 60
     - 71.83 dB
     - tt bias_current=6e-06
     - met on the schematic
   * - first OTA unity-gain bandwidth with its real load
     - at least 12
     - 18.427 MHz
     - tt bias_current=6e-06
     - met on the schematic
   * - whole modulator on transistors: ones-density error, 256 clocks after 32 settling clocks
     - at least -2, at most 2
     - -0.78125 %FS
     - tt bias_current=6e-06 vin_fs=0.5
     - met on the schematic
   * - supply and reference power of the whole modulator
     - at most 1.2
     - 0.37116 mW
     - tt bias_current=6e-06 vin_fs=0.0
     - met on the schematic
   * - from the start of the supply ramp until both integrators' output common modes settle within 10 mV
     - at most 8
     - 3.0005 us
     - tt bias_current=6e-06 vin_fs=0.0
     - met on the schematic
   * - first integrator's differential loop phase margin
     - at least 45
     - 60.463 deg
     - tt bias_current=6e-06
     - met on the schematic
   * - first OTA's common-mode loop phase margin
     - at least 45
     - 65.846 deg
     - tt bias_current=6e-06
     - met on the schematic
   * - second integrator's differential loop phase margin
     - at least 45
     - 74.708 deg
     - tt bias_current=6e-06
     - met on the schematic
   * - second OTA's common-mode loop phase margin
     - at least 45
     - 75.908 deg
     - tt bias_current=6e-06
     - met on the schematic
   * - OTA1 tail Vds - Vdsat, nfet_01v8_lvt pair at 0.9 V (R2)
     - at least 0.1
     - 0.33455 V
     - tt bias_current=6e-06
     - met on the schematic
   * - OTA2 tail Vds - Vdsat (R2)
     - at least 0.1
     - 0.31119 V
     - tt bias_current=6e-06
     - met on the schematic
   * - OTA1 supply current including its 5 uA ibias
     - at most 120
     - 138.63 uA
     - tt bias_current=6e-06
     - missed on the schematic
   * - OTA2 supply current including its 5 uA ibias
     - at most 50
     - 56.533 uA
     - tt bias_current=6e-06
     - missed on the schematic
   * - OTA2 gain with its real load
     - at least 50
     - 67.658 dB
     - tt bias_current=6e-06
     - met on the schematic
   * - OTA2 unity-gain frequency with its real load
     - at least 8
     - 13.155 MHz
     - tt bias_current=6e-06
     - met on the schematic
   * - first integrator's differential loop gain margin
     - at least 6
     - 9.4265 dB
     - tt bias_current=6e-06
     - met on the schematic
   * - second integrator's differential loop gain margin
     - at least 10
     - 23.943 dB
     - tt bias_current=6e-06
     - met on the schematic
   * - loop through Ci1, the summing nodes and the pair's tail, with the CMFB working
     - at most -10
     - -14.521 dB
     - tt bias_current=6e-06
     - met on the schematic
   * - loop through Ci2, the summing nodes and the pair's tail, with the CMFB working
     - at most -10
     - -19.473 dB
     - tt bias_current=6e-06
     - met on the schematic

tt with a 48 % clock duty
-------------------------

Benches: mod_dc. This case characterises the host's input, and its rows are not held to their limits.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Status
   * - whole modulator on transistors: ones-density error, 256 clocks after 32 settling clocks
     - at least -2, at most 2
     - 1.5625 %FS
     - tt duty=0.48 vin_fs=-0.5
     - met on the schematic
   * - supply and reference power of the whole modulator
     - at most 1.2
     - 0.30534 mW
     - tt duty=0.48 vin_fs=0.0
     - met on the schematic
   * - from the start of the supply ramp until both integrators' output common modes settle within 10 mV
     - at most 8
     - 3.5005 us
     - tt duty=0.48 vin_fs=0.0
     - met on the schematic

tt with a 52 % clock duty
-------------------------

Benches: mod_dc. This case characterises the host's input, and its rows are not held to their limits.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Status
   * - whole modulator on transistors: ones-density error, 256 clocks after 32 settling clocks
     - at least -2, at most 2
     - -3.125 %FS
     - tt duty=0.52 vin_fs=-0.5
     - missed on the schematic
   * - supply and reference power of the whole modulator
     - at most 1.2
     - 0.30523 mW
     - tt duty=0.52 vin_fs=0.0
     - met on the schematic
   * - from the start of the supply ramp until both integrators' output common modes settle within 10 mV
     - at most 8
     - 3.5005 us
     - tt duty=0.52 vin_fs=0.0
     - met on the schematic
