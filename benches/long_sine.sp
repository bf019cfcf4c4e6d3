* Lahmon long_sine: whole modulator, -6 dBFS coherent sine, long record for the in-band spectrum

.include benches/host.sp

* Tight reltol by default, because the in-band floor sits near -80 dBFS, and reltol as a parameter,
* so the same record can be run at two tolerances. Sparse, because KLU fails a sine deck's first
* time point.
.option interp sparse
.param clocks=8192 bin=5 settle=64 reltol=1e-4
.param amp_fs=0.5
.param fin={bin/(clocks*tclk)}
.param vamp={amp_fs*1.0}
.param tstop={tfirst+(settle+clocks+0.5)*tclk}
.csparam vin_fs={amp_fs}
.csparam fin={fin}
.csparam tstop={tstop}
.csparam clocks={clocks}
.csparam settle={settle}
.csparam bin={bin}
.csparam reltol={reltol}

* SINE INPUT
vcmhost cmhost 0 pwl(0 0 {tramp} {vcm})
vinp inp_host cmhost sin(0 {vamp/2} {fin} {tfirst})
rinp inp_host vinp 100
vinn inn_host cmhost sin(0 {-vamp/2} {fin} {tfirst})
rinn inn_host vinn 100

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option reltol=$&reltol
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
echo "reltol = $&reltol" >> params.txt
.endc
.end
