| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| rz short at 0.9 V | at most 10000 | 748.91 | ohm | ff_hot_low_supply | 748.91 | 748.91 | met on the schematic |
| first integrator's differential loop gain margin | at least 6 | 5.2297 | dB | ss_cold_fast_rc | 5.2297 | 5.2297 | missed on the schematic |
