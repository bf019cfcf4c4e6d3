* comp_cell: drawn comp with the drawn rzlogic, gate lines loaded by capacitors, 1 mV decisions

.include benches/gate_caps.sp
.include benches/comp_run.sp
