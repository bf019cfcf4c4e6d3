* Gate lines of rzlogic loaded by both DAC switches and the bus across the macro, their DAC nodes by
* int1_rc and int2_rc

.include spice/wires.spice

xsw1 vdd vss vrefp vrefn dacp1 dacn1 up upb dn dnb rz rzb dac_sw
xsw2 vdd vss vrefp vrefn dacp2 dacn2 up upb dn dnb rz rzb dac_sw
xrc1 cm cm dacp1 dacn1 cm cm cm cm vss int1_rc
xrc2 cm cm dacp2 dacn2 cm cm cm cm vss int2_rc
xbus up upb dn dnb rz rzb vss gate_wires
