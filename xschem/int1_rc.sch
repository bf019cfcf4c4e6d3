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
C {sky130_fd_pr/res_high_po_1p41.sym} 0 0 0 0 {name=Rinp1_1 L=243.58 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l9001 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 30 0 0 {name=l9002 sig_type=std_logic lab=rinp1_1}
C {lab_pin.sym} -20 0 0 0 {name=l9003 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 40 0 0 0 {name=Rinp1_2 L=243.58 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 40 -30 0 0 {name=l9004 sig_type=std_logic lab=rinp1_1}
C {lab_pin.sym} 40 30 0 0 {name=l9005 sig_type=std_logic lab=inp1}
C {lab_pin.sym} 20 0 0 0 {name=l9006 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 80 0 0 0 {name=Rinp2_1 L=243.58 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 80 -30 0 0 {name=l9007 sig_type=std_logic lab=inp1}
C {lab_pin.sym} 80 30 0 0 {name=l9008 sig_type=std_logic lab=rinp2_1}
C {lab_pin.sym} 60 0 0 0 {name=l9009 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 120 0 0 0 {name=Rinp2_2 L=243.58 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 120 -30 0 0 {name=l9010 sig_type=std_logic lab=rinp2_1}
C {lab_pin.sym} 120 30 0 0 {name=l9011 sig_type=std_logic lab=inp2}
C {lab_pin.sym} 100 0 0 0 {name=l9012 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 160 0 0 0 {name=Rinp3_1 L=243.58 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 160 -30 0 0 {name=l9013 sig_type=std_logic lab=inp2}
C {lab_pin.sym} 160 30 0 0 {name=l9014 sig_type=std_logic lab=rinp3_1}
C {lab_pin.sym} 140 0 0 0 {name=l9015 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 0 0 0 {name=Rinp3_2 L=243.58 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 200 -30 0 0 {name=l9016 sig_type=std_logic lab=rinp3_1}
C {lab_pin.sym} 200 30 0 0 {name=l9017 sig_type=std_logic lab=inp3}
C {lab_pin.sym} 180 0 0 0 {name=l9018 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 240 0 0 0 {name=Rinp4_1 L=243.58 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 240 -30 0 0 {name=l9019 sig_type=std_logic lab=inp3}
C {lab_pin.sym} 240 30 0 0 {name=l9020 sig_type=std_logic lab=rinp4_1}
C {lab_pin.sym} 220 0 0 0 {name=l9021 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 280 0 0 0 {name=Rinp4_2 L=243.58 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 280 -30 0 0 {name=l9022 sig_type=std_logic lab=rinp4_1}
C {lab_pin.sym} 280 30 0 0 {name=l9023 sig_type=std_logic lab=sump}
C {lab_pin.sym} 260 0 0 0 {name=l9024 sig_type=std_logic lab=vss}
T {Rin1 451k: 8 units of 56.4k (W 1.41, L 243.58), the unit of Rdac1; a1 = 0.12 with Ci1} 0 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 200 0 0 {name=Rdacp1_1 L=243.58 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 170 0 0 {name=l9025 sig_type=std_logic lab=dacp}
C {lab_pin.sym} 0 230 0 0 {name=l9026 sig_type=std_logic lab=rdacp1_1}
C {lab_pin.sym} -20 200 0 0 {name=l9027 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 40 200 0 0 {name=Rdacp1_2 L=243.58 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 40 170 0 0 {name=l9028 sig_type=std_logic lab=rdacp1_1}
C {lab_pin.sym} 40 230 0 0 {name=l9029 sig_type=std_logic lab=dacp1}
C {lab_pin.sym} 20 200 0 0 {name=l9030 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 80 200 0 0 {name=Rdacp2_1 L=243.58 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 80 170 0 0 {name=l9031 sig_type=std_logic lab=dacp1}
C {lab_pin.sym} 80 230 0 0 {name=l9032 sig_type=std_logic lab=rdacp2_1}
C {lab_pin.sym} 60 200 0 0 {name=l9033 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 120 200 0 0 {name=Rdacp2_2 L=243.58 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 120 170 0 0 {name=l9034 sig_type=std_logic lab=rdacp2_1}
C {lab_pin.sym} 120 230 0 0 {name=l9035 sig_type=std_logic lab=sump}
C {lab_pin.sym} 100 200 0 0 {name=l9036 sig_type=std_logic lab=vss}
T {Rdac1 = Rin1/2: 4 of the same units, so the half-period RZ pulse gets the input's weight} 0 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=Cip1_1 model=cap_mim_m3_1 W=23.32 L=23.32 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l9037 sig_type=std_logic lab=sump}
C {lab_pin.sym} 0 430 0 0 {name=l9038 sig_type=std_logic lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 400 0 0 {name=Cip1_2 model=cap_mim_m3_1 W=23.32 L=23.32 MF=1 spiceprefix=X}
C {lab_pin.sym} 40 370 0 0 {name=l9039 sig_type=std_logic lab=sump}
C {lab_pin.sym} 40 430 0 0 {name=l9040 sig_type=std_logic lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 400 0 0 {name=Cip2_1 model=cap_mim_m3_1 W=23.32 L=23.32 MF=1 spiceprefix=X}
C {lab_pin.sym} 80 370 0 0 {name=l9041 sig_type=std_logic lab=sump}
C {lab_pin.sym} 80 430 0 0 {name=l9042 sig_type=std_logic lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 400 0 0 {name=Cip2_2 model=cap_mim_m3_1 W=23.32 L=23.32 MF=1 spiceprefix=X}
C {lab_pin.sym} 120 370 0 0 {name=l9043 sig_type=std_logic lab=sump}
C {lab_pin.sym} 120 430 0 0 {name=l9044 sig_type=std_logic lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 400 0 0 {name=Cip3_1 model=cap_mim_m3_1 W=23.32 L=23.32 MF=1 spiceprefix=X}
C {lab_pin.sym} 160 370 0 0 {name=l9045 sig_type=std_logic lab=sump}
C {lab_pin.sym} 160 430 0 0 {name=l9046 sig_type=std_logic lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 400 0 0 {name=Cip3_2 model=cap_mim_m3_1 W=23.32 L=23.32 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 370 0 0 {name=l9047 sig_type=std_logic lab=sump}
C {lab_pin.sym} 200 430 0 0 {name=l9048 sig_type=std_logic lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 400 0 0 {name=Cip4_1 model=cap_mim_m3_1 W=23.32 L=23.32 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 370 0 0 {name=l9049 sig_type=std_logic lab=sump}
C {lab_pin.sym} 240 430 0 0 {name=l9050 sig_type=std_logic lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 400 0 0 {name=Cip4_2 model=cap_mim_m3_1 W=23.32 L=23.32 MF=1 spiceprefix=X}
C {lab_pin.sym} 280 370 0 0 {name=l9051 sig_type=std_logic lab=sump}
C {lab_pin.sym} 280 430 0 0 {name=l9052 sig_type=std_logic lab=outp}
T {Ci1 9.24 pF: 8 units of 1.10 pF (23.32 um a side) and 0.41 pF of fringe between the plates that the extracted layout adds, drawn in common centroid with the other side; top plate on the summing node, bottom plate on the low-impedance output} 0 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 700 0 0 0 {name=Rinn1_1 L=243.58 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 700 -30 0 0 {name=l9053 sig_type=std_logic lab=inn}
C {lab_pin.sym} 700 30 0 0 {name=l9054 sig_type=std_logic lab=rinn1_1}
C {lab_pin.sym} 680 0 0 0 {name=l9055 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 740 0 0 0 {name=Rinn1_2 L=243.58 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 740 -30 0 0 {name=l9056 sig_type=std_logic lab=rinn1_1}
C {lab_pin.sym} 740 30 0 0 {name=l9057 sig_type=std_logic lab=inn1}
C {lab_pin.sym} 720 0 0 0 {name=l9058 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 780 0 0 0 {name=Rinn2_1 L=243.58 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 780 -30 0 0 {name=l9059 sig_type=std_logic lab=inn1}
C {lab_pin.sym} 780 30 0 0 {name=l9060 sig_type=std_logic lab=rinn2_1}
C {lab_pin.sym} 760 0 0 0 {name=l9061 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 820 0 0 0 {name=Rinn2_2 L=243.58 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 820 -30 0 0 {name=l9062 sig_type=std_logic lab=rinn2_1}
C {lab_pin.sym} 820 30 0 0 {name=l9063 sig_type=std_logic lab=inn2}
C {lab_pin.sym} 800 0 0 0 {name=l9064 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 860 0 0 0 {name=Rinn3_1 L=243.58 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 860 -30 0 0 {name=l9065 sig_type=std_logic lab=inn2}
C {lab_pin.sym} 860 30 0 0 {name=l9066 sig_type=std_logic lab=rinn3_1}
C {lab_pin.sym} 840 0 0 0 {name=l9067 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 900 0 0 0 {name=Rinn3_2 L=243.58 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 900 -30 0 0 {name=l9068 sig_type=std_logic lab=rinn3_1}
C {lab_pin.sym} 900 30 0 0 {name=l9069 sig_type=std_logic lab=inn3}
C {lab_pin.sym} 880 0 0 0 {name=l9070 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 940 0 0 0 {name=Rinn4_1 L=243.58 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 940 -30 0 0 {name=l9071 sig_type=std_logic lab=inn3}
C {lab_pin.sym} 940 30 0 0 {name=l9072 sig_type=std_logic lab=rinn4_1}
C {lab_pin.sym} 920 0 0 0 {name=l9073 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 980 0 0 0 {name=Rinn4_2 L=243.58 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 980 -30 0 0 {name=l9074 sig_type=std_logic lab=rinn4_1}
C {lab_pin.sym} 980 30 0 0 {name=l9075 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 960 0 0 0 {name=l9076 sig_type=std_logic lab=vss}
T {Rin1 451k: 8 units of 56.4k (W 1.41, L 243.58), the unit of Rdac1; a1 = 0.12 with Ci1} 700 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 700 200 0 0 {name=Rdacn1_1 L=243.58 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 700 170 0 0 {name=l9077 sig_type=std_logic lab=dacn}
C {lab_pin.sym} 700 230 0 0 {name=l9078 sig_type=std_logic lab=rdacn1_1}
C {lab_pin.sym} 680 200 0 0 {name=l9079 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 740 200 0 0 {name=Rdacn1_2 L=243.58 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 740 170 0 0 {name=l9080 sig_type=std_logic lab=rdacn1_1}
C {lab_pin.sym} 740 230 0 0 {name=l9081 sig_type=std_logic lab=dacn1}
C {lab_pin.sym} 720 200 0 0 {name=l9082 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 780 200 0 0 {name=Rdacn2_1 L=243.58 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 780 170 0 0 {name=l9083 sig_type=std_logic lab=dacn1}
C {lab_pin.sym} 780 230 0 0 {name=l9084 sig_type=std_logic lab=rdacn2_1}
C {lab_pin.sym} 760 200 0 0 {name=l9085 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 820 200 0 0 {name=Rdacn2_2 L=243.58 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 820 170 0 0 {name=l9086 sig_type=std_logic lab=rdacn2_1}
C {lab_pin.sym} 820 230 0 0 {name=l9087 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 800 200 0 0 {name=l9088 sig_type=std_logic lab=vss}
T {Rdac1 = Rin1/2: 4 of the same units, so the half-period RZ pulse gets the input's weight} 700 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 400 0 0 {name=Cin1_1 model=cap_mim_m3_1 W=23.32 L=23.32 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 370 0 0 {name=l9089 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 700 430 0 0 {name=l9090 sig_type=std_logic lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 400 0 0 {name=Cin1_2 model=cap_mim_m3_1 W=23.32 L=23.32 MF=1 spiceprefix=X}
C {lab_pin.sym} 740 370 0 0 {name=l9091 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 740 430 0 0 {name=l9092 sig_type=std_logic lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 400 0 0 {name=Cin2_1 model=cap_mim_m3_1 W=23.32 L=23.32 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 370 0 0 {name=l9093 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 780 430 0 0 {name=l9094 sig_type=std_logic lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 400 0 0 {name=Cin2_2 model=cap_mim_m3_1 W=23.32 L=23.32 MF=1 spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l9095 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 820 430 0 0 {name=l9096 sig_type=std_logic lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 400 0 0 {name=Cin3_1 model=cap_mim_m3_1 W=23.32 L=23.32 MF=1 spiceprefix=X}
C {lab_pin.sym} 860 370 0 0 {name=l9097 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 860 430 0 0 {name=l9098 sig_type=std_logic lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 400 0 0 {name=Cin3_2 model=cap_mim_m3_1 W=23.32 L=23.32 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 370 0 0 {name=l9099 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 900 430 0 0 {name=l9100 sig_type=std_logic lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 400 0 0 {name=Cin4_1 model=cap_mim_m3_1 W=23.32 L=23.32 MF=1 spiceprefix=X}
C {lab_pin.sym} 940 370 0 0 {name=l9101 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 940 430 0 0 {name=l9102 sig_type=std_logic lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 400 0 0 {name=Cin4_2 model=cap_mim_m3_1 W=23.32 L=23.32 MF=1 spiceprefix=X}
C {lab_pin.sym} 980 370 0 0 {name=l9103 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 980 430 0 0 {name=l9104 sig_type=std_logic lab=outn}
T {Ci1 9.24 pF: 8 units of 1.10 pF (23.32 um a side) and 0.41 pF of fringe between the plates that the extracted layout adds, drawn in common centroid with the other side; top plate on the summing node, bottom plate on the low-impedance output} 700 460 0 0 0.2 0.2 {}
