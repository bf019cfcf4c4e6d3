* Lahmon long_sine: whole modulator, -6 dBFS coherent sine, long record for the in-band spectrum

.include spice/integ1.spice
.include spice/integ2.spice
.include spice/lahmon.spice

.param tramp=1u tclk=500n tedge=1n

* Tight reltol, because the in-band floor sits near -80 dBFS. Gear, as in the other modulator decks.
.option reltol=1e-4 method=gear interp
.param clocks=8192 bin=5 settle=64
.param tfirst={tramp}
.param amp_fs=0.5
.param fin={bin/(clocks*tclk)}
.param vamp={amp_fs*1.0}
.param tstop={tfirst+(settle+clocks+0.5)*tclk}
.csparam vin_fs={amp_fs}
.csparam fin={fin}
.csparam supply={vdd}
.csparam tfirst={tfirst+tedge/2}
.csparam tstop={tstop}
.csparam clocks={clocks}
.csparam settle={settle}
.csparam bin={bin}

* HOST SUPPLY AND REFERENCES
vsup sup 0 pwl(0 0 {tramp} {vdd})
rsup sup vdd 0.5
vrefp refp_host 0 pwl(0 0 {tramp} {vrefp})
rrefp refp_host vrefp 10
vrefn refn_host 0 pwl(0 0 {tramp} {vrefn})
rrefn refn_host vrefn 10
iib vdd ibias pwl(0 0 {tramp} 5u)
rib vdd ibias 10meg

* SINE INPUT, CLOCK, TRIM CODE 16
vcmhost cmhost 0 pwl(0 0 {tramp} {vcm})
vinp inp_host cmhost sin(0 {vamp/2} {fin} {tfirst})
rinp inp_host vinp 100
vinn inn_host cmhost sin(0 {-vamp/2} {fin} {tfirst})
rinn inn_host vinn 100
vclk clk_host 0 pulse(0 {vdd} {tfirst} {tedge} {tedge} {tclk/2-tedge} {tclk})
rclk clk_host clk 50
vt4 t4 0 pwl(0 0 {tramp} {vdd})
rt4 t4 trim4 1k
rt3 0 trim3 1k
rt2 0 trim2 1k
rt1 0 trim1 1k
rt0 0 trim0 1k

xdut vdd 0 vinp vinn vrefp vrefn ibias clk trim4 trim3 trim2 trim1 trim0 dout lahmon
cdout dout 0 50f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(dout) v(xdut.int1p) v(xdut.int1n) v(xdut.int2p) v(xdut.int2n)
* interp puts the output on the 12.5 ns grid, so a record of 8,192 clocks stays small
tran 12.5n $&tstop 0 5n
let clk = v(clk)
let dout = v(dout)
let int1p = v(xdut.int1p)
let int1n = v(xdut.int1n)
let int2p = v(xdut.int2p)
let int2n = v(xdut.int2n)
wrdata mod.txt clk dout int1p int1n int2p int2n
echo "vin_fs = $&vin_fs" > params.txt
echo "vdd = $&supply" >> params.txt
echo "fclk = 2e6" >> params.txt
echo "t_first = $&tfirst" >> params.txt
echo "n_skip = $&settle" >> params.txt
echo "n_count = $&clocks" >> params.txt
echo "fin = $&fin" >> params.txt
echo "bin = $&bin" >> params.txt
.endc
.end
