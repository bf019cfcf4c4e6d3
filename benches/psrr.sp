Supply ripple referred to the modulator's input, integrator 1 closed, both DACs in rz

.include spice/integ1.spice
.include spice/integ2.spice
.include spice/wires.spice

* The first analysis drives the input differentially and the second the supply, 1 V each.
.param signal=1 ripple=0
.param bias_current=5u

* SUPPLY, REFERENCES AND BIAS
vsup sup 0 dc {vdd} ac {ripple}
rsup sup vdd 0.5
vrefp refp_host 0 {vrefp}
rrefp refp_host vrefp 10
vrefn refn_host 0 {vrefn}
rrefn refn_host vrefn 10
iib vdd ibias {bias_current}
rib vdd ibias 10meg
rpd 0 pd 1k
xbias vdd 0 ibias vrefp vrefn vcm ib_ota1 ib_ota2 pd pdb bias

* TRIM CODE 16
rt4 vdd trim4 1k
rt3 0 trim3 1k
rt2 0 trim2 1k
rt1 0 trim1 1k
rt0 0 trim0 1k

* INPUTS
vcmhost cmhost 0 {vcm}
vinp inp_host cmhost dc 0 ac {signal/2}
vinn inn_host cmhost dc 0 ac {signal/2} 180
rinp inp_host vinp 100
rinn inn_host vinn 100

* CLOCK HIGH: rz on, pulses off, comparator evaluating
rclk vdd clk 1k
xrz vdd 0 clk q up upb dn dnb rz rzb dout pd clkc rzlogic
xcomp vdd 0 int2p int2n clkc q qb comp
cdout dout 0 50f

* INTEGRATORS AND DACS
xint1 vdd 0 vinp vinn dac1p dac1n int1p int1n vcm ib_ota1 trim4 trim3 trim2 trim1 trim0 pd pdb integ1
xint2 vdd 0 int1p int1n dac2p dac2n int2p int2n vcm ib_ota2 pd pdb integ2
xdac1 vdd 0 vrefp vrefn dac1n dac1p up upb dn dnb rz rzb dac_sw
xdac2 vdd 0 vrefp vrefn dac2p dac2n up upb dn dnb rz rzb dac_sw
xwires1 int1p int1n xint1.sump xint1.sumn dac1p dac1n 0 integ1_wires
xwires2 int2p int2n xint2.sump xint2.sumn dac2p dac2n 0 integ2_wires

* DC CLOSURE
* Ci has no DC path, so each integrator is closed at DC only, through 1 GH from a source that
* follows its differential output, as the loop closes it in the modulator.
eclose1p close1p 0 vol='{vcm} + (v(int1p) - v(int1n)) / 2'
eclose1n close1n 0 vol='{vcm} - (v(int1p) - v(int1n)) / 2'
lclose1p close1p xint1.sump 1e9
lclose1n close1n xint1.sumn 1e9
eclose2p close2p 0 vol='{vcm} + (v(int2p) - v(int2n)) / 2'
eclose2n close2n 0 vol='{vcm} - (v(int2p) - v(int2n)) / 2'
lclose2p close2p xint2.sump 1e9
lclose2n close2n xint2.sumn 1e9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save int1p int1n
ac dec 20 100 1meg
let gain = db(v(int1p) - v(int1n))
meas ac gain_1k find gain at=1e3
meas ac gain_7k8 find gain at=7.8125e3
wrdata psrr_signal.txt gain
set signal_plot = $curplot

alterparam signal=0
alterparam ripple=1
reset
ac dec 20 100 1meg
let supply = db(v(int1p) - v(int1n))
meas ac supply_1k find supply at=1e3
meas ac supply_7k8 find supply at=7.8125e3
wrdata psrr_supply.txt supply

let psrr_1k_db = {$signal_plot}.gain_1k - supply_1k
let psrr_7k8_db = {$signal_plot}.gain_7k8 - supply_7k8
echo "psrr_1k_db = $&psrr_1k_db"
echo "psrr_7k8_db = $&psrr_7k8_db"
.endc
.end
