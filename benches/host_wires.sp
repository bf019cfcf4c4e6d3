* Wire loads of the whole-modulator decks, on the nets of the instance xdut

xwires1 xdut.int1p xdut.int1n xdut.xint1.sump xdut.xint1.sumn xdut.dac1p xdut.dac1n 0 integ1_wires
xwires2 xdut.int2p xdut.int2n xdut.xint2.sump xdut.xint2.sumn xdut.dac2p xdut.dac2n 0 integ2_wires
xwires_gate xdut.up xdut.upb xdut.dn xdut.dnb xdut.rz xdut.rzb 0 gate_wires
xwires clk xdut.clkc xdut.q xdut.int2p xdut.int2n xdut.vcm pd xdut.pdb 0 lahmon_wires
