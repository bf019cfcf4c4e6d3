* Host of the whole-modulator decks

.include spice/integ1.spice
.include spice/integ2.spice
.include spice/lahmon.spice
.include spice/wires.spice
.include benches/host_sources.sp

xdut vdd 0 vinp vinn vrefp vrefn ibias clk trim4 trim3 trim2 trim1 trim0 pd dout lahmon
cdout dout 0 50f

.include benches/host_wires.sp
