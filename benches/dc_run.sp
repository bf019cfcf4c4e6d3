* DC input and the 288-clock run of the whole-modulator DC decks, on the instance xdut

.param vdiff={vin_fs*1.0}
.csparam vin_fs={vin_fs}

* DC INPUT
vinp inp_host 0 pwl(0 0 {tramp} {vcm+vdiff/2})
rinp inp_host vinp 100
vinn inn_host 0 pwl(0 0 {tramp} {vcm-vdiff/2})
rinn inn_host vinn 100

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(dout) v(sup) v(refp_host) v(refn_host) v(xdut.int1p) v(xdut.int1n) v(xdut.int2p) v(xdut.int2n) v(vdd) v(vrefp) v(vrefn) i(vsup) i(vrefp) i(vrefn) v(xdut.up) v(xdut.dn)
tran 5n 145.5u 0 10n
linearize
let clk = v(clk)
let dout = v(dout)
let int1p = v(xdut.int1p)
let int1n = v(xdut.int1n)
let int2p = v(xdut.int2p)
let int2n = v(xdut.int2n)
let psum = -(v(sup)*i(vsup) + v(refp_host)*i(vrefp) + v(refn_host)*i(vrefn))
let up = v(xdut.up)
let dn = v(xdut.dn)
wrdata mod.txt clk dout int1p int1n int2p int2n psum up dn
echo "vin_fs = $&vin_fs" > params.txt
echo "vdd = $&supply" >> params.txt
echo "fclk = 2e6" >> params.txt
echo "t_first = $&tfirst" >> params.txt
echo "n_skip = 32" >> params.txt
echo "n_count = 256" >> params.txt
.endc
.end
