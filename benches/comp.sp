comp: offset search, then 1 mV decisions after full-scale inputs of the opposite sign, into the real rzlogic

.include benches/gate_loads.sp
.include benches/comp_run.sp
