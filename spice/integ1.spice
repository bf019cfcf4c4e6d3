* First integrator: OTA1 around int1_rc

.subckt integ1 vdd vss inp inn dacp dacn outp outn vcm ibias trim4 trim3 trim2 trim1 trim0
xrc inp inn dacp dacn sump sumn outp outn vss int1_rc
xota vdd vss sumn sump outp outn vcm ibias trim4 trim3 trim2 trim1 trim0 ota1
xwires outp outn sump sumn dacp dacn vss integ1_wires
.ends integ1

* ESTIMATED WIRE LOADS
* Ci1's bottom plate (16 x 570 um2 of met3) and the route to integ2 sit on each output.
* The loop-gain benches place the same subcircuit, so both see one set of loads.
.subckt integ1_wires outp outn sump sumn dacp dacn vss
cwire_outp outp vss 170f
cwire_outn outn vss 170f
cwire_sump sump vss 25f
cwire_sumn sumn vss 25f
cwire_dacp dacp vss 15f
cwire_dacn dacn vss 15f
.ends integ1_wires
