* Second integrator: OTA2 around int2_rc

.subckt integ2 vdd vss inp inn dacp dacn outp outn vcm ibias
xrc inp inn dacp dacn sump sumn outp outn vss int2_rc
xota vdd vss sumn sump outp outn vcm ibias ota2
xwires outp outn sump sumn dacp dacn vss integ2_wires
.ends integ2

* ESTIMATED WIRE LOADS
.subckt integ2_wires outp outn sump sumn dacp dacn vss
cwire_outp outp vss 70f
cwire_outn outn vss 70f
cwire_sump sump vss 20f
cwire_sumn sumn vss 20f
cwire_dacp dacp vss 15f
cwire_dacn dacn vss 15f
.ends integ2_wires
