* Estimated loads of the wires between cells
* The connectivity netlists in spice/ hold no loads, because a plain capacitor has no match in
* an extracted layout. Each bench places these on the nets it sees, hierarchical names for a
* whole modulator (xdut.int1p). The wiring inside a drawn cell comes with its extraction. Each
* value is the wiring that Magic's extraction of the drawn macro adds to the net beyond the leaves'
* own, rounded to 1 fF.

* OTA1 to int1_rc and on to integ2 on the outputs, OTA1's gates to the summing nodes, the DAC
* switches to int1_rc. The outputs cross ota1, bias and ota2 to reach int2_rc.
.subckt integ1_wires outp outn sump sumn dacp dacn vss
cwire_outp outp vss 91f
cwire_outn outn vss 86f
cwire_sump sump vss 30f
cwire_sumn sumn vss 15f
cwire_dacp dacp vss 18f
cwire_dacn dacn vss 8f
.ends integ1_wires

* OTA2 to int2_rc, the DAC switches to int2_rc
.subckt integ2_wires outp outn sump sumn dacp dacn vss
cwire_outp outp vss 13f
cwire_outn outn vss 12f
cwire_sump sump vss 20f
cwire_sumn sumn vss 25f
cwire_dacp dacp vss 10f
cwire_dacn dacn vss 18f
.ends integ2_wires

* rzlogic's gate lines to both dac_sw, a bus of about 850 um across the macro
.subckt gate_wires up upb dn dnb rz rzb vss
cwire_up up vss 111f
cwire_upb upb vss 113f
cwire_dn dn vss 114f
cwire_dnb dnb vss 114f
cwire_rz rz vss 117f
cwire_rzb rzb vss 119f
.ends gate_wires

* The comparator's clock and decision, int2 on to the comparator, vcm and the power-down lines
.subckt lahmon_wires clk clkc q int2p int2n vcm pd pdb vss
cwire_clk clk vss 9f
cwire_clkc clkc vss 49f
cwire_q q vss 38f
cwire_int2p int2p vss 10f
cwire_int2n int2n vss 10f
cwire_vcm vcm vss 21f
cwire_pd pd vss 102f
cwire_pdb pdb vss 44f
.ends lahmon_wires
