* Lahmon agree: whole modulator at a DC input, then the passives at the corner for the model

.include benches/host.sp

.param vdiff={vin_fs*1.0}
.csparam vin_fs={vin_fs}

* DC INPUT
vinp inp_host 0 pwl(0 0 {tramp} {vcm+vdiff/2})
rinp inp_host vinp 100
vinn inn_host 0 pwl(0 0 {tramp} {vcm-vdiff/2})
rinn inn_host vinn 100

* PASSIVES AT THE CORNER
* Spare copies of int1_rc and int2_rc, one side driven at its working voltages and the other held
* at vcm. They are read by op and ac after the transient, so they don't load the modulator.
vrin1 rin1 0 {vcm+0.15}
vrdac1 rdac1 0 {vrefp}
vrsum1 rsum1 0 {vcm}
vrout1 rout1 0 {vcm} ac 1
vrmid1 rmid1 0 {vcm}
xrc1 rin1 rmid1 rdac1 rmid1 rsum1 rmid1 rout1 rmid1 0 int1_rc

vrin2 rin2 0 {vcm+0.3}
vrdac2 rdac2 0 {vrefp}
vrsum2 rsum2 0 {vcm}
vrout2 rout2 0 {vcm} ac 1
vrmid2 rmid2 0 {vcm}
xrc2 rin2 rmid2 rdac2 rmid2 rsum2 rmid2 rout2 rmid2 0 int2_rc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(dout) v(xdut.int1p) v(xdut.int1n) v(xdut.int2p) v(xdut.int2n)
save v(rin1) v(rdac1) v(rsum1) v(rin2) v(rdac2) v(rsum2) i(vrin1) i(vrdac1) i(vrin2) i(vrdac2) i(vrsum1) i(vrsum2)
tran 5n 145.5u 0 10n
linearize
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
echo "n_skip = 32" >> params.txt
echo "n_count = 256" >> params.txt

* Sparse for the small-signal runs, as the block bench's noise decks use, because KLU breaks .noise;
* op and ac were not tried with KLU.
option sparse
op
let rin1_v = v(rin1) - v(rsum1)
let rin1_a = -i(vrin1)
let rdac1_v = v(rdac1) - v(rsum1)
let rdac1_a = -i(vrdac1)
let rin2_v = v(rin2) - v(rsum2)
let rin2_a = -i(vrin2)
let rdac2_v = v(rdac2) - v(rsum2)
let rdac2_a = -i(vrdac2)
echo "rin1_v = $&rin1_v" > passives.txt
echo "rin1_a = $&rin1_a" >> passives.txt
echo "rdac1_v = $&rdac1_v" >> passives.txt
echo "rdac1_a = $&rdac1_a" >> passives.txt
echo "rin2_v = $&rin2_v" >> passives.txt
echo "rin2_a = $&rin2_a" >> passives.txt
echo "rdac2_v = $&rdac2_v" >> passives.txt
echo "rdac2_a = $&rdac2_a" >> passives.txt
ac lin 1 10k 10k
let ci1_f = imag(i(vrsum1))/(2*pi*frequency)
let ci2_f = imag(i(vrsum2))/(2*pi*frequency)
let freq_hz = real(frequency)
echo "ci1_f = $&ci1_f" >> passives.txt
echo "ci2_f = $&ci2_f" >> passives.txt
echo "ac_hz = $&freq_hz" >> passives.txt
.endc
.end
