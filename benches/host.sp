* Host of the whole-modulator decks

.include spice/integ1.spice
.include spice/integ2.spice
.include spice/lahmon.spice
.include spice/wires.spice

.param tramp=1u tclk=500n tedge=1n
.param duty=0.5 bias_current=5u
.param pd_on=0 pd_hold=20u
.param tfirst={tramp}
.csparam supply={vdd}
.csparam tfirst={tfirst+tedge/2}

* The whole-modulator runs use ngspice's default reltol rather than the 1e-4 of the block benches.
* A 288-clock run then takes 3 minutes instead of 5, and the count at tt and 0.5 FS moved by one.
* Gear integration, because trap rings across the falling clock edge at ff_hot with 0.3 ns steps
* and flips rzlogic's q latch in about 10 clocks of 256; a 25 ps step under trap agrees with gear.
* KLU and a 10 ns step ceiling halve the run on the extracted integrator 1, whose dummies and
* wiring capacitance had doubled it.
.option reltol=1e-3 method=gear klu

* SUPPLY, REFERENCES AND BIAS
vsup sup 0 pwl(0 0 {tramp} {vdd})
rsup sup vdd 0.5
vrefp refp_host 0 pwl(0 0 {tramp} {vrefp})
rrefp refp_host vrefp 10
vrefn refn_host 0 pwl(0 0 {tramp} {vrefn})
rrefn refn_host vrefn 10
iib vdd ibias pwl(0 0 {tramp} {bias_current})
rib vdd ibias 10meg

* CLOCK AND TRIM CODE 16
vclk clk_host 0 pulse(0 {vdd} {tfirst} {tedge} {tedge} {tclk*duty-tedge} {tclk})
rclk clk_host clk 50
vt4 t4 0 pwl(0 0 {tramp} {vdd})
rt4 t4 trim4 1k
rt3 0 trim3 1k
rt2 0 trim2 1k
rt1 0 trim1 1k
rt0 0 trim0 1k

* POWER-DOWN
* With pd_on=1, pd rises with the supply and falls pd_hold after the ramp.
vpd pd_host 0 pwl(0 0 {tramp} {pd_on*vdd} {tramp+pd_hold} {pd_on*vdd} {tramp+pd_hold+tedge} 0)
rpd pd_host pd 1k

xdut vdd 0 vinp vinn vrefp vrefn ibias clk trim4 trim3 trim2 trim1 trim0 pd dout lahmon
cdout dout 0 50f

* WIRE LOADS
xwires1 xdut.int1p xdut.int1n xdut.xint1.sump xdut.xint1.sumn xdut.dac1p xdut.dac1n 0 integ1_wires
xwires2 xdut.int2p xdut.int2n xdut.xint2.sump xdut.xint2.sumn xdut.dac2p xdut.dac2n 0 integ2_wires
xwires xdut.up xdut.upb xdut.dn xdut.dnb xdut.rz xdut.rzb clk xdut.clkc xdut.q xdut.int2p xdut.int2n
+ xdut.vcm pd xdut.pdb 0 lahmon_wires
