* First integrator: OTA1 around int1_rc

.subckt integ1 vdd vss inp inn dacp dacn outp outn vcm ibias trim4 trim3 trim2 trim1 trim0 pd pdb
xrc inp inn dacp dacn sump sumn outp outn vss int1_rc
xota vdd vss sumn sump outp outn vcm ibias trim4 trim3 trim2 trim1 trim0 pd pdb ota1
.ends integ1
