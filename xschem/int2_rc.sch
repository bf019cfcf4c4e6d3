v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=dacp}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=dacn}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=sump}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=sumn}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=outp}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=outn}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 0 0 {name=Rinp1_1 L=50.07 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l9001 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 30 0 0 {name=l9002 sig_type=std_logic lab=rinp1_1}
C {lab_pin.sym} -20 0 0 0 {name=l9003 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 40 0 0 0 {name=Rinp1_2 L=50.07 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 40 -30 0 0 {name=l9004 sig_type=std_logic lab=rinp1_1}
C {lab_pin.sym} 40 30 0 0 {name=l9005 sig_type=std_logic lab=inp1}
C {lab_pin.sym} 20 0 0 0 {name=l9006 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 80 0 0 0 {name=Rinp2_1 L=50.07 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 80 -30 0 0 {name=l9007 sig_type=std_logic lab=inp1}
C {lab_pin.sym} 80 30 0 0 {name=l9008 sig_type=std_logic lab=rinp2_1}
C {lab_pin.sym} 60 0 0 0 {name=l9009 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 120 0 0 0 {name=Rinp2_2 L=50.07 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 120 -30 0 0 {name=l9010 sig_type=std_logic lab=rinp2_1}
C {lab_pin.sym} 120 30 0 0 {name=l9011 sig_type=std_logic lab=inp2}
C {lab_pin.sym} 100 0 0 0 {name=l9012 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 160 0 0 0 {name=Rinp3_1 L=50.07 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 160 -30 0 0 {name=l9013 sig_type=std_logic lab=inp2}
C {lab_pin.sym} 160 30 0 0 {name=l9014 sig_type=std_logic lab=rinp3_1}
C {lab_pin.sym} 140 0 0 0 {name=l9015 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 0 0 0 {name=Rinp3_2 L=50.07 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 -30 0 0 {name=l9016 sig_type=std_logic lab=rinp3_1}
C {lab_pin.sym} 200 30 0 0 {name=l9017 sig_type=std_logic lab=inp3}
C {lab_pin.sym} 180 0 0 0 {name=l9018 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 240 0 0 0 {name=Rinp4_1 L=50.07 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 240 -30 0 0 {name=l9019 sig_type=std_logic lab=inp3}
C {lab_pin.sym} 240 30 0 0 {name=l9020 sig_type=std_logic lab=rinp4_1}
C {lab_pin.sym} 220 0 0 0 {name=l9021 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 280 0 0 0 {name=Rinp4_2 L=50.07 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 280 -30 0 0 {name=l9022 sig_type=std_logic lab=rinp4_1}
C {lab_pin.sym} 280 30 0 0 {name=l9023 sig_type=std_logic lab=sump}
C {lab_pin.sym} 260 0 0 0 {name=l9024 sig_type=std_logic lab=vss}
T {Rin2: 8 units of W 0.35, L 50.07, 406k at tt and 27 C in the sign-off models (50.8k a unit) and 451k through sky130.lib.spice, so c1 is 0.44 rather than 0.4 with Ci2. Narrow, because the poly's own capacitance delays int1 into int2} 0 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 200 0 0 {name=Rdacp1 L=88.71 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 170 0 0 {name=l9025 sig_type=std_logic lab=dacp}
C {lab_pin.sym} 0 230 0 0 {name=l9026 sig_type=std_logic lab=dacp1}
C {lab_pin.sym} -20 200 0 0 {name=l9027 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 80 200 0 0 {name=Rdacp2 L=88.71 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 80 170 0 0 {name=l9031 sig_type=std_logic lab=dacp1}
C {lab_pin.sym} 80 230 0 0 {name=l9032 sig_type=std_logic lab=dacp2}
C {lab_pin.sym} 60 200 0 0 {name=l9033 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 160 200 0 0 {name=Rdacp3 L=88.71 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 160 170 0 0 {name=l9037 sig_type=std_logic lab=dacp2}
C {lab_pin.sym} 160 230 0 0 {name=l9038 sig_type=std_logic lab=dacp3}
C {lab_pin.sym} 140 200 0 0 {name=l9039 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 240 200 0 0 {name=Rdacp4 L=88.71 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 240 170 0 0 {name=l9043 sig_type=std_logic lab=dacp3}
C {lab_pin.sym} 240 230 0 0 {name=l9044 sig_type=std_logic lab=dacp4}
C {lab_pin.sym} 220 200 0 0 {name=l9045 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 320 200 0 0 {name=Rdacp5 L=88.71 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 320 170 0 0 {name=l9049 sig_type=std_logic lab=dacp4}
C {lab_pin.sym} 320 230 0 0 {name=l9050 sig_type=std_logic lab=dacp5}
C {lab_pin.sym} 300 200 0 0 {name=l9051 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 200 0 0 {name=Rdacp6 L=88.71 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 170 0 0 {name=l9055 sig_type=std_logic lab=dacp5}
C {lab_pin.sym} 400 230 0 0 {name=l9056 sig_type=std_logic lab=dacp6}
C {lab_pin.sym} 380 200 0 0 {name=l9057 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 480 200 0 0 {name=Rdacp7 L=88.71 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 480 170 0 0 {name=l9061 sig_type=std_logic lab=dacp6}
C {lab_pin.sym} 480 230 0 0 {name=l9062 sig_type=std_logic lab=dacp7}
C {lab_pin.sym} 460 200 0 0 {name=l9063 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 560 200 0 0 {name=Rdacp8 L=88.71 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 560 170 0 0 {name=l9067 sig_type=std_logic lab=dacp7}
C {lab_pin.sym} 560 230 0 0 {name=l9068 sig_type=std_logic lab=sump}
C {lab_pin.sym} 540 200 0 0 {name=l9069 sig_type=std_logic lab=vss}
T {Rdac2 = 1.77 Rin2: 8 units of W 0.35, L 88.71, 714k at tt in the sign-off models and 799k through sky130.lib.spice. k2/k1 = 2.36 at nominal RC either way, because it follows Rin2/Rdac2, the loop model's choice over the corners. At 1.41 um its 1.1 pF to substrate delayed the DAC2 pulse by about 170 ns; 16 shorter units tripled the delay once drawn, through their joints} 0 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=Cip1_1 model=cap_mim_m3_1 W=25.57 L=25.57 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l9073 sig_type=std_logic lab=sump}
C {lab_pin.sym} 0 430 0 0 {name=l9074 sig_type=std_logic lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 400 0 0 {name=Cip1_2 model=cap_mim_m3_1 W=25.57 L=25.57 MF=1 spiceprefix=X}
C {lab_pin.sym} 40 370 0 0 {name=l9075 sig_type=std_logic lab=sump}
C {lab_pin.sym} 40 430 0 0 {name=l9076 sig_type=std_logic lab=outp}
T {Ci2 2.77 pF: 2 units of 1.32 pF (25.57 um a side) and 0.12 pF of fringe between the plates that the extracted layout adds; Rin2 Ci2 = 1.25 us for c1 = 0.4; top plate on the summing node} 0 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 0 0 0 {name=Rinn1_1 L=50.07 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 -30 0 0 {name=l9077 sig_type=std_logic lab=inn}
C {lab_pin.sym} 900 30 0 0 {name=l9078 sig_type=std_logic lab=rinn1_1}
C {lab_pin.sym} 880 0 0 0 {name=l9079 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 940 0 0 0 {name=Rinn1_2 L=50.07 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 940 -30 0 0 {name=l9080 sig_type=std_logic lab=rinn1_1}
C {lab_pin.sym} 940 30 0 0 {name=l9081 sig_type=std_logic lab=inn1}
C {lab_pin.sym} 920 0 0 0 {name=l9082 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 980 0 0 0 {name=Rinn2_1 L=50.07 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 980 -30 0 0 {name=l9083 sig_type=std_logic lab=inn1}
C {lab_pin.sym} 980 30 0 0 {name=l9084 sig_type=std_logic lab=rinn2_1}
C {lab_pin.sym} 960 0 0 0 {name=l9085 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1020 0 0 0 {name=Rinn2_2 L=50.07 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1020 -30 0 0 {name=l9086 sig_type=std_logic lab=rinn2_1}
C {lab_pin.sym} 1020 30 0 0 {name=l9087 sig_type=std_logic lab=inn2}
C {lab_pin.sym} 1000 0 0 0 {name=l9088 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1060 0 0 0 {name=Rinn3_1 L=50.07 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1060 -30 0 0 {name=l9089 sig_type=std_logic lab=inn2}
C {lab_pin.sym} 1060 30 0 0 {name=l9090 sig_type=std_logic lab=rinn3_1}
C {lab_pin.sym} 1040 0 0 0 {name=l9091 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 0 0 0 {name=Rinn3_2 L=50.07 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1100 -30 0 0 {name=l9092 sig_type=std_logic lab=rinn3_1}
C {lab_pin.sym} 1100 30 0 0 {name=l9093 sig_type=std_logic lab=inn3}
C {lab_pin.sym} 1080 0 0 0 {name=l9094 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1140 0 0 0 {name=Rinn4_1 L=50.07 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1140 -30 0 0 {name=l9095 sig_type=std_logic lab=inn3}
C {lab_pin.sym} 1140 30 0 0 {name=l9096 sig_type=std_logic lab=rinn4_1}
C {lab_pin.sym} 1120 0 0 0 {name=l9097 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1180 0 0 0 {name=Rinn4_2 L=50.07 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1180 -30 0 0 {name=l9098 sig_type=std_logic lab=rinn4_1}
C {lab_pin.sym} 1180 30 0 0 {name=l9099 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 1160 0 0 0 {name=l9100 sig_type=std_logic lab=vss}
T {Rin2: 8 units of W 0.35, L 50.07, 406k at tt and 27 C in the sign-off models (50.8k a unit) and 451k through sky130.lib.spice, so c1 is 0.44 rather than 0.4 with Ci2. Narrow, because the poly's own capacitance delays int1 into int2} 900 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 200 0 0 {name=Rdacn1 L=88.71 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 170 0 0 {name=l9101 sig_type=std_logic lab=dacn}
C {lab_pin.sym} 900 230 0 0 {name=l9102 sig_type=std_logic lab=dacn1}
C {lab_pin.sym} 880 200 0 0 {name=l9103 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 980 200 0 0 {name=Rdacn2 L=88.71 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 980 170 0 0 {name=l9107 sig_type=std_logic lab=dacn1}
C {lab_pin.sym} 980 230 0 0 {name=l9108 sig_type=std_logic lab=dacn2}
C {lab_pin.sym} 960 200 0 0 {name=l9109 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1060 200 0 0 {name=Rdacn3 L=88.71 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1060 170 0 0 {name=l9113 sig_type=std_logic lab=dacn2}
C {lab_pin.sym} 1060 230 0 0 {name=l9114 sig_type=std_logic lab=dacn3}
C {lab_pin.sym} 1040 200 0 0 {name=l9115 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1140 200 0 0 {name=Rdacn4 L=88.71 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1140 170 0 0 {name=l9119 sig_type=std_logic lab=dacn3}
C {lab_pin.sym} 1140 230 0 0 {name=l9120 sig_type=std_logic lab=dacn4}
C {lab_pin.sym} 1120 200 0 0 {name=l9121 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1220 200 0 0 {name=Rdacn5 L=88.71 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1220 170 0 0 {name=l9125 sig_type=std_logic lab=dacn4}
C {lab_pin.sym} 1220 230 0 0 {name=l9126 sig_type=std_logic lab=dacn5}
C {lab_pin.sym} 1200 200 0 0 {name=l9127 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 200 0 0 {name=Rdacn6 L=88.71 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 170 0 0 {name=l9131 sig_type=std_logic lab=dacn5}
C {lab_pin.sym} 1300 230 0 0 {name=l9132 sig_type=std_logic lab=dacn6}
C {lab_pin.sym} 1280 200 0 0 {name=l9133 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1380 200 0 0 {name=Rdacn7 L=88.71 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1380 170 0 0 {name=l9137 sig_type=std_logic lab=dacn6}
C {lab_pin.sym} 1380 230 0 0 {name=l9138 sig_type=std_logic lab=dacn7}
C {lab_pin.sym} 1360 200 0 0 {name=l9139 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1460 200 0 0 {name=Rdacn8 L=88.71 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1460 170 0 0 {name=l9143 sig_type=std_logic lab=dacn7}
C {lab_pin.sym} 1460 230 0 0 {name=l9144 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 1440 200 0 0 {name=l9145 sig_type=std_logic lab=vss}
T {Rdac2 = 1.77 Rin2: 8 units of W 0.35, L 88.71, 714k at tt in the sign-off models and 799k through sky130.lib.spice. k2/k1 = 2.36 at nominal RC either way, because it follows Rin2/Rdac2, the loop model's choice over the corners. At 1.41 um its 1.1 pF to substrate delayed the DAC2 pulse by about 170 ns; 16 shorter units tripled the delay once drawn, through their joints} 900 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 400 0 0 {name=Cin1_1 model=cap_mim_m3_1 W=25.57 L=25.57 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 370 0 0 {name=l9149 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 900 430 0 0 {name=l9150 sig_type=std_logic lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 400 0 0 {name=Cin1_2 model=cap_mim_m3_1 W=25.57 L=25.57 MF=1 spiceprefix=X}
C {lab_pin.sym} 940 370 0 0 {name=l9151 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 940 430 0 0 {name=l9152 sig_type=std_logic lab=outn}
T {Ci2 2.77 pF: 2 units of 1.32 pF (25.57 um a side) and 0.12 pF of fringe between the plates that the extracted layout adds; Rin2 Ci2 = 1.25 us for c1 = 0.4; top plate on the summing node} 900 460 0 0 0.2 0.2 {}
