rzlogic: phases and pulse edges, two dac_sw loads, q stepping right after the rising clk edge, then power-down

.include benches/gate_loads.sp
.include benches/rzlogic_run.sp
