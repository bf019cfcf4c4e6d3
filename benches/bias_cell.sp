bias alone: vcm against mid-reference, each mirror output into an OTA's input diode

* SUPPLY, REFERENCES AND BIAS
vsup vdd 0 {vdd}
vrefp refp_host 0 {vrefp}
rrefp refp_host vrefp 10
vrefn refn_host 0 {vrefn}
rrefn refn_host vrefn 10
iib vdd ibias 5u
rib vdd ibias 10meg

vtarget target 0 {vcm}

* AWAKE
rpd 0 pd 1k

* OTA INPUT DIODES
* The ibias diode of ota1 and ota2 (MB, 40/8 in ten fingers), each behind a 0 V source that
* reads its current.
vsense1 ib_ota1 load1 0
vsense2 ib_ota2 load2 0
xload1 load1 load1 0 0 sky130_fd_pr__nfet_01v8 L=8 W=40 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 nrd=0.00725 nrs=0.00725
xload2 load2 load2 0 0 sky130_fd_pr__nfet_01v8 L=8 W=40 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 nrd=0.00725 nrs=0.00725

xdut vdd 0 ibias vrefp vrefn vcm ib_ota1 ib_ota2 pd pdb bias

.control
set num_threads=1
op
let error = abs(v(vcm) - v(target)) * 1000
let current1 = i(vsense1) * 1e6
let current2 = i(vsense2) * 1e6
echo "vcm_error_mv = $&error"
echo "ib_ota1_ua = $&current1"
echo "ib_ota2_ua = $&current2"
.endc
.end
