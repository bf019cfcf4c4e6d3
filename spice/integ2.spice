* Second integrator: OTA2 around int2_rc

.subckt integ2 vdd vss inp inn dacp dacn outp outn vcm ibias pd pdb
xrc inp inn dacp dacn sump sumn outp outn vss int2_rc
xota vdd vss sumn sump outp outn vcm ibias pd pdb ota2
.ends integ2
