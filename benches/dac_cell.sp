dac_cell: drawn dac_sw alone, each reference switch 10 mV from its own reference pin

* SUPPLY AND REFERENCES
* Source impedances as the host gives them.
vsup sup 0 {vdd}
rsup sup vdd 0.5
vrp refp_host 0 {vrefp}
rrefp refp_host vrefp 10
vrn refn_host 0 {vrefn}
rrefn refn_host vrefn 10

* GATE LEVELS
rhigh vdd high 1k
rlow 0 low 1k

* UP AND DN STATES
xup vdd 0 vrefp vrefn upp upn high low low high low high dac_sw
xdn vdd 0 vrefp vrefn dnp dnn low high high low low high dac_sw

* DAC NODES
* Each node follows its own reference pin, so the switch sees exactly 10 mV whatever
* the reference's source drops.
eupp fupp 0 vrefp 0 1
vupp fupp upp 0.01
eupn fupn 0 vrefn 0 1
vupn upn fupn 0.01
ednp fdnp 0 vrefn 0 1
vdnp dnp fdnp 0.01
ednn fdnn 0 vrefp 0 1
vdnn fdnn dnn 0.01

.control
set num_threads=1
op
let up_p_ohm = 0.01/abs(i(vupp))
let up_n_ohm = 0.01/abs(i(vupn))
let dn_p_ohm = 0.01/abs(i(vdnp))
let dn_n_ohm = 0.01/abs(i(vdnn))
let rref = vector(4)
let rref[0] = up_p_ohm
let rref[1] = up_n_ohm
let rref[2] = dn_p_ohm
let rref[3] = dn_n_ohm
let ref_switch_ohm = vecmax(rref)
echo "up_p_ohm = $&up_p_ohm"
echo "up_n_ohm = $&up_n_ohm"
echo "dn_p_ohm = $&dn_p_ohm"
echo "dn_n_ohm = $&dn_n_ohm"
echo "ref_switch_ohm = $&ref_switch_ohm"
.endc
.end
