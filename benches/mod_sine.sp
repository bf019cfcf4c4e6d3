* Lahmon mod_sine: whole modulator, -6 dBFS sine at fs/256

.include benches/host.sp

* KLU fails this deck's first time point (a singular matrix at zero supply), so it keeps Sparse.
.option sparse

.param amp_fs=0.5 fin=7812.5
.param vamp={amp_fs*1.0}
.csparam vin_fs={amp_fs}
.csparam fin={fin}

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
save v(clk) v(dout) v(sup) v(refp_host) v(refn_host) v(xdut.int1p) v(xdut.int1n) v(xdut.int2p) v(xdut.int2n) v(vdd) v(vrefp) v(vrefn) i(vsup) i(vrefp) i(vrefn)
tran 5n 289.5u 0 10n
linearize
let clk = v(clk)
let dout = v(dout)
let int1p = v(xdut.int1p)
let int1n = v(xdut.int1n)
let int2p = v(xdut.int2p)
let int2n = v(xdut.int2n)
let psum = -(v(sup)*i(vsup) + v(refp_host)*i(vrefp) + v(refn_host)*i(vrefn))
wrdata mod.txt clk dout int1p int1n int2p int2n psum
echo "vin_fs = $&vin_fs" > params.txt
echo "vdd = $&supply" >> params.txt
echo "fclk = 2e6" >> params.txt
echo "t_first = $&tfirst" >> params.txt
echo "n_skip = 64" >> params.txt
echo "n_count = 512" >> params.txt
echo "fin = $&fin" >> params.txt
echo "phase_ref = $&tfirst" >> params.txt
.endc
.end
