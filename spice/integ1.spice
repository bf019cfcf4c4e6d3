* First integrator: OTA1 around int1_rc

.subckt integ1 vdd vss inp inn dacp dacn outp outn vcm ibias trim4 trim3 trim2 trim1 trim0
xrc inp inn dacp dacn sump sumn outp outn vss int1_rc
xota vdd vss sumn sump outp outn vcm ibias trim4 trim3 trim2 trim1 trim0 ota1
xwires outp outn sump sumn dacp dacn vss integ1_wires
.ends integ1

* ESTIMATED WIRE LOADS
* Only the wires outside the drawn cells: OTA1 to int1_rc and on to integ2 on the outputs,
* OTA1's gates to int1_rc's summing nodes, and the DAC switches to int1_rc. Ci1's bottom
* plate and the wiring inside int1_rc come with its extracted netlist.
.subckt integ1_wires outp outn sump sumn dacp dacn vss
cwire_outp outp vss 30f
cwire_outn outn vss 30f
cwire_sump sump vss 10f
cwire_sumn sumn vss 10f
cwire_dacp dacp vss 10f
cwire_dacn dacn vss 10f
.ends integ1_wires
