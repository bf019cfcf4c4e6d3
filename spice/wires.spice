* Estimated loads of the wires between cells
* The connectivity netlists in spice/ hold no loads, because a plain capacitor has no match in
* an extracted layout. Each bench places these on the nets it sees, hierarchical names for a
* whole modulator (xdut.int1p). The wiring inside a drawn cell comes with its extraction.

* OTA1 to int1_rc and on to integ2 on the outputs, OTA1's gates to the summing nodes, the DAC
* switches to int1_rc
.subckt integ1_wires outp outn sump sumn dacp dacn vss
cwire_outp outp vss 30f
cwire_outn outn vss 30f
cwire_sump sump vss 10f
cwire_sumn sumn vss 10f
cwire_dacp dacp vss 10f
cwire_dacn dacn vss 10f
.ends integ1_wires

* OTA2 to int2_rc and to the comparator
.subckt integ2_wires outp outn sump sumn dacp dacn vss
cwire_outp outp vss 70f
cwire_outn outn vss 70f
cwire_sump sump vss 20f
cwire_sumn sumn vss 20f
cwire_dacp dacp vss 15f
cwire_dacn dacn vss 15f
.ends integ2_wires

* rzlogic to both dac_sw and to the comparator, vcm and the power-down lines across the macro
.subckt lahmon_wires up upb dn dnb rz rzb clk clkc q int2p int2n vcm pd pdb vss
cwire_up up vss 25f
cwire_upb upb vss 25f
cwire_dn dn vss 25f
cwire_dnb dnb vss 25f
cwire_rz rz vss 25f
cwire_rzb rzb vss 25f
cwire_clk clk vss 20f
cwire_clkc clkc vss 20f
cwire_q q vss 5f
cwire_int2p int2p vss 10f
cwire_int2n int2n vss 10f
cwire_vcm vcm vss 30f
cwire_pd pd vss 40f
cwire_pdb pdb vss 40f
.ends lahmon_wires
