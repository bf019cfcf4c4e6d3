* A two-cell netlist in the forms that signoff writes: an extracted cell with one line a device,
* and a schematic cell whose lines continue.

.subckt ota9 vdd vss inp inn outp outn vcm ibias pd
+ pdb
X8 net_1 cm_sense vss sky130_fd_pr__res_high_po_0p69 l=174.06
X161 cm_sense outp sky130_fd_pr__cap_mim_m3_1 l=6 w=6
Xf13 cm_error vcm cm_source_n vss sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1 mult=1 m=1
Xf36 cm_dummy cm_sense cm_source_p vss sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1 mult=1 m=1
Cw2 cm_dummy cm_sense 2.09024e-15
.ends

.subckt ota8 vdd vss inp inn outp outn vcm ibias pd pdb
XME1 cm_dummy cm_sense cm_source_p vss sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
XRS1_6 cm_sense rs1_5 vss sky130_fd_pr__res_high_po_0p69 L=174.06 mult=1 m=1
.ends ota8
