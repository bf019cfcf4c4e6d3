* Lahmon top level

.subckt lahmon vdd vss vinp vinn vrefp vrefn ibias clk trim4 trim3 trim2 trim1 trim0 pd dout
xbias vdd vss ibias vrefp vrefn vcm ib_ota1 ib_ota2 pd pdb bias

* INTEGRATORS
xint1 vdd vss vinp vinn dac1p dac1n int1p int1n vcm ib_ota1 trim4 trim3 trim2 trim1 trim0 pd pdb integ1
xint2 vdd vss int1p int1n dac2p dac2n int2p int2n vcm ib_ota2 pd pdb integ2

* FEEDBACK DACS
* DAC1 is crossed: with q high it pulls dac1p to vrefn, because integ1 inverts and
* the first feedback must oppose the input, while DAC2 pulls dac2p to vrefp.
xdac1 vdd vss vrefp vrefn dac1n dac1p up upb dn dnb rz rzb dac_sw
xdac2 vdd vss vrefp vrefn dac2p dac2n up upb dn dnb rz rzb dac_sw

* QUANTIZER AND PHASES
* The comparator takes its clock from rzlogic, which holds it low in power-down.
xcomp vdd vss int2p int2n clkc q qb comp
xrz vdd vss clk q up upb dn dnb rz rzb dout pd clkc rzlogic
.ends lahmon
