* Lahmon mod_overload: +1.25 FS for 64 clocks, -1.25 FS for 64 clocks, then 0.3 FS, one run

.include benches/host.sp

* Edges are numbered from the first rising clk edge. The overload starts at edge 16, once the
* start-up bound has passed, and the input returns at edge 144. Each step is placed a quarter
* period before its edge and ramps in 10 ns.
.param over=1.25 after=0.3
.param edge0={tfirst+tedge/2}
.param t_over={edge0+16*tclk-tclk/4} t_under={edge0+80*tclk-tclk/4} t_return={edge0+144*tclk-tclk/4}
.param tstep=10n
.csparam vin_fs={after}
.csparam return_edge={edge0+144*tclk}

* INPUT
vinp inp_host 0 pwl(0 0 {tramp} {vcm+after/2} {t_over} {vcm+after/2} {t_over+tstep} {vcm+over/2}
+ {t_under} {vcm+over/2} {t_under+tstep} {vcm-over/2} {t_return} {vcm-over/2} {t_return+tstep} {vcm+after/2})
rinp inp_host vinp 100
vinn inn_host 0 pwl(0 0 {tramp} {vcm-after/2} {t_over} {vcm-after/2} {t_over+tstep} {vcm-over/2}
+ {t_under} {vcm-over/2} {t_under+tstep} {vcm+over/2} {t_return} {vcm+over/2} {t_return+tstep} {vcm-after/2})
rinn inn_host vinn 100

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(dout) v(xdut.int1p) v(xdut.int1n) v(xdut.int2p) v(xdut.int2n) v(xdut.up) v(xdut.dn)
tran 5n 233u 0 10n
linearize
let clk = v(clk)
let dout = v(dout)
let int1p = v(xdut.int1p)
let int1n = v(xdut.int1n)
let int2p = v(xdut.int2p)
let int2n = v(xdut.int2n)
let up = v(xdut.up)
let dn = v(xdut.dn)
wrdata mod.txt clk dout int1p int1n int2p int2n up dn
echo "vin_fs = $&vin_fs" > params.txt
echo "vdd = $&supply" >> params.txt
echo "fclk = 2e6" >> params.txt
echo "t_first = $&return_edge" >> params.txt
echo "n_skip = 64" >> params.txt
echo "n_count = 256" >> params.txt
.endc
.end
