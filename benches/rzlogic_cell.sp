* rzlogic_cell: drawn rzlogic, gate lines loaded by capacitors, phases and pulse edges

.include benches/gate_caps.sp
.include benches/rzlogic_run.sp
