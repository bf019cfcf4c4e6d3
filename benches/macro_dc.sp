* Lahmon macro_dc: the drawn macro from a supply ramp at 0.3 FS

.include benches/host_sources.sp

* The extraction holds every wire, so no estimated load is added.
xdut vdd 0 vinp vinn vrefp vrefn ibias clk trim4 trim3 trim2 trim1 trim0 pd dout lahmon
cdout dout 0 50f

.param vin_fs=0.3
.include benches/dc_run.sp
