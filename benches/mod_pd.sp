* Lahmon mod_pd: power-down with the clock running from the supply ramp, then wake-up at a DC input vin_fs

.include benches/host.sp

* pd falls a quarter period after rising edge 30, in the clock's high phase. The held nodes
* settle within about 7 us (Rin1 || Rdac1 into Ci1), so 15 us of power-down reaches their rest.
.param pd_on=1 pd_hold=15.125u
.param vdiff={vin_fs*1.0}
.csparam vin_fs={vin_fs}
.csparam pd_fall={tramp+pd_hold}
.csparam first_awake={tfirst+tedge/2+31*tclk}

* DC INPUT
vinp inp_host 0 pwl(0 0 {tramp} {vcm+vdiff/2})
rinp inp_host vinp 100
vinn inn_host 0 pwl(0 0 {tramp} {vcm-vdiff/2})
rinn inn_host vinn 100

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(dout) v(pd) v(xdut.int1p) v(xdut.int1n) v(xdut.int2p) v(xdut.int2n) v(xdut.up) v(xdut.dn) i(vsup) i(vrefp) i(vrefn)
tran 5n 160.5u 0 10n
linearize
let clk = v(clk)
let dout = v(dout)
let pd = v(pd)
let int1p = v(xdut.int1p)
let int1n = v(xdut.int1n)
let int2p = v(xdut.int2p)
let int2n = v(xdut.int2n)
let up = v(xdut.up)
let dn = v(xdut.dn)
let isup = -i(vsup)
let irefp = -i(vrefp)
let irefn = -i(vrefn)
wrdata mod.txt clk dout pd int1p int1n int2p int2n up dn isup irefp irefn
echo "vin_fs = $&vin_fs" > params.txt
echo "vdd = $&supply" >> params.txt
echo "fclk = 2e6" >> params.txt
echo "t_first = $&first_awake" >> params.txt
echo "t_pd_fall = $&pd_fall" >> params.txt
echo "n_skip = 32" >> params.txt
echo "n_count = 256" >> params.txt
.endc
.end
