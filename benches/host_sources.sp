* Host of the whole-modulator decks: supplies, references, bias, clock, trim code and pd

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
* The host's current source loses its current as its output nears vdd, as a PMOS mirror does,
* because in power-down the pin is open.
bib vdd ibias i = {bias_current} * min(time / {tramp}, 1) * (1 - exp(-(v(vdd) - v(ibias)) / 0.05))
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
