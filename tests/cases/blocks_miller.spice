* Miller capacitors of two OTAs, one as Magic extracts it and one as xschem writes it
.subckt ota1 vdd vss inp inn outp outn vcm ibias trim4 trim3 trim2 trim1 trim0
X3 sink_n first_n sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X41 cm_sense outp sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X111 zero_n outn sky130_fd_pr__cap_mim_m3_1 l=29.31 w=29.31
X244 outp zero_p sky130_fd_pr__cap_mim_m3_1 l=29.31 w=29.31
Cw12 zero_p outp 1.5e-15
.ends ota1

.subckt ota2 vdd vss inp inn outp outn vcm ibias
XCC1 zero_p outp sky130_fd_pr__cap_mim_m3_1 W=23 L=23 MF=1 m=1
XCC2 zero_n outn sky130_fd_pr__cap_mim_m3_1
+ W=23 L=23 MF=1 m=1
XCS1 cm_sense outp sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
.ends ota2
