v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=ibias}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=vrefp}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=vrefn}
C {opin.sym} -400 -300 0 0 {name=p6 lab=vcm}
C {opin.sym} -400 -280 0 0 {name=p7 lab=ib_ota1}
C {opin.sym} -400 -260 0 0 {name=p8 lab=ib_ota2}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=pd}
C {opin.sym} -400 -220 0 0 {name=p10 lab=pdb}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN0 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=idiode}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=idiode}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {host 5 uA in; L=2 for mirror match} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MN1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 220 -30 0 1 {name=l5 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 220 30 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 0 0 0 {name=l7 sig_type=std_logic lab=idiode}
C {lab_pin.sym} 220 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MP0 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 220 -170 0 1 {name=l9 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 220 -230 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -200 0 0 {name=l11 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 220 -200 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {PMOS diode; W/L 8/2 keeps Vsg near 0.7 V} 160 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MP1 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 420 -170 0 1 {name=l13 sig_type=std_logic lab=ib_ota1}
C {lab_pin.sym} 420 -230 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -200 0 0 {name=l15 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 420 -200 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MP2 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 620 -170 0 1 {name=l17 sig_type=std_logic lab=ib_ota2}
C {lab_pin.sym} 620 -230 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -200 0 0 {name=l19 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 620 -200 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {1:1 copies, 5 uA into each OTA's diode} 380 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 0 0 0 {name=Rcm1_1 L=243.58 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 800 -30 0 0 {name=l9001 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 800 30 0 0 {name=l9002 sig_type=std_logic lab=rcm1_1}
C {lab_pin.sym} 780 0 0 0 {name=l9003 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 840 0 0 0 {name=Rcm1_2 L=243.58 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 840 -30 0 0 {name=l9004 sig_type=std_logic lab=rcm1_1}
C {lab_pin.sym} 840 30 0 0 {name=l9005 sig_type=std_logic lab=vcm1}
C {lab_pin.sym} 820 0 0 0 {name=l9006 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 880 0 0 0 {name=Rcm2_1 L=243.58 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 880 -30 0 0 {name=l9007 sig_type=std_logic lab=vcm1}
C {lab_pin.sym} 880 30 0 0 {name=l9008 sig_type=std_logic lab=rcm2_1}
C {lab_pin.sym} 860 0 0 0 {name=l9009 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 920 0 0 0 {name=Rcm2_2 L=243.58 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 920 -30 0 0 {name=l9010 sig_type=std_logic lab=rcm2_1}
C {lab_pin.sym} 920 30 0 0 {name=l9011 sig_type=std_logic lab=vcm2}
C {lab_pin.sym} 900 0 0 0 {name=l9012 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 960 0 0 0 {name=Rcm3_1 L=243.58 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 960 -30 0 0 {name=l9013 sig_type=std_logic lab=vcm2}
C {lab_pin.sym} 960 30 0 0 {name=l9014 sig_type=std_logic lab=rcm3_1}
C {lab_pin.sym} 940 0 0 0 {name=l9015 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 0 0 0 {name=Rcm3_2 L=243.58 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l9016 sig_type=std_logic lab=rcm3_1}
C {lab_pin.sym} 1000 30 0 0 {name=l9017 sig_type=std_logic lab=vcm3}
C {lab_pin.sym} 980 0 0 0 {name=l9018 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1040 0 0 0 {name=Rcm4_1 L=243.58 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1040 -30 0 0 {name=l9019 sig_type=std_logic lab=vcm3}
C {lab_pin.sym} 1040 30 0 0 {name=l9020 sig_type=std_logic lab=rcm4_1}
C {lab_pin.sym} 1020 0 0 0 {name=l9021 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1080 0 0 0 {name=Rcm4_2 L=243.58 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1080 -30 0 0 {name=l9022 sig_type=std_logic lab=rcm4_1}
C {lab_pin.sym} 1080 30 0 0 {name=l9023 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1060 0 0 0 {name=l9024 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1120 0 0 0 {name=Rcm5_1 L=243.58 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1120 -30 0 0 {name=l9025 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1120 30 0 0 {name=l9026 sig_type=std_logic lab=rcm5_1}
C {lab_pin.sym} 1100 0 0 0 {name=l9027 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1160 0 0 0 {name=Rcm5_2 L=243.58 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1160 -30 0 0 {name=l9028 sig_type=std_logic lab=rcm5_1}
C {lab_pin.sym} 1160 30 0 0 {name=l9029 sig_type=std_logic lab=vcm4}
C {lab_pin.sym} 1140 0 0 0 {name=l9030 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 0 0 0 {name=Rcm6_1 L=243.58 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l9031 sig_type=std_logic lab=vcm4}
C {lab_pin.sym} 1200 30 0 0 {name=l9032 sig_type=std_logic lab=rcm6_1}
C {lab_pin.sym} 1180 0 0 0 {name=l9033 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1240 0 0 0 {name=Rcm6_2 L=243.58 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1240 -30 0 0 {name=l9034 sig_type=std_logic lab=rcm6_1}
C {lab_pin.sym} 1240 30 0 0 {name=l9035 sig_type=std_logic lab=vcm5}
C {lab_pin.sym} 1220 0 0 0 {name=l9036 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1280 0 0 0 {name=Rcm7_1 L=243.58 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1280 -30 0 0 {name=l9037 sig_type=std_logic lab=vcm5}
C {lab_pin.sym} 1280 30 0 0 {name=l9038 sig_type=std_logic lab=rcm7_1}
C {lab_pin.sym} 1260 0 0 0 {name=l9039 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1320 0 0 0 {name=Rcm7_2 L=243.58 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1320 -30 0 0 {name=l9040 sig_type=std_logic lab=rcm7_1}
C {lab_pin.sym} 1320 30 0 0 {name=l9041 sig_type=std_logic lab=vcm6}
C {lab_pin.sym} 1300 0 0 0 {name=l9042 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1360 0 0 0 {name=Rcm8_1 L=243.58 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1360 -30 0 0 {name=l9043 sig_type=std_logic lab=vcm6}
C {lab_pin.sym} 1360 30 0 0 {name=l9044 sig_type=std_logic lab=rcm8_1}
C {lab_pin.sym} 1340 0 0 0 {name=l9045 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 0 0 0 {name=Rcm8_2 L=243.58 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l9046 sig_type=std_logic lab=rcm8_1}
C {lab_pin.sym} 1400 30 0 0 {name=l9047 sig_type=std_logic lab=divider_low}
C {lab_pin.sym} 1380 0 0 0 {name=l9048 sig_type=std_logic lab=vss}
T {vcm = (vrefp+vrefn)/2: 16 equal 56.4k units (W 1.41, the int1_rc unit), 1.1 uA from the references} 800 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 0 0 0 {name=Ccm model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l45 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1500 30 0 0 {name=l46 sig_type=std_logic lab=vss}
T {1 pF: holds vcm against CMFB kickback, 0.23 us with the divider} 1480 60 0 0 0.2 0.2 {}
T {POWER-DOWN} 0 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MSI L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 20 370 0 1 {name=l9101 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 400 0 0 {name=l9102 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 20 430 0 1 {name=l9103 sig_type=std_logic lab=idiode}
C {lab_pin.sym} 20 400 0 1 {name=l9104 sig_type=std_logic lab=vss}
T {pin switch: the host sees an open pin in power-down; 4/0.15 drops about 1 mV at 5 uA} -60 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MSD L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 220 370 0 1 {name=l9111 sig_type=std_logic lab=idiode}
C {lab_pin.sym} 180 400 0 0 {name=l9112 sig_type=std_logic lab=pd}
C {lab_pin.sym} 220 430 0 1 {name=l9113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 400 0 1 {name=l9114 sig_type=std_logic lab=vss}
T {diode gate to vss} 160 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MSP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 420 370 0 1 {name=l9121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 400 0 0 {name=l9122 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 420 430 0 1 {name=l9123 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 420 400 0 1 {name=l9124 sig_type=std_logic lab=vdd}
T {mirror gate to vdd} 360 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MSV L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 620 370 0 1 {name=l9131 sig_type=std_logic lab=divider_low}
C {lab_pin.sym} 580 400 0 0 {name=l9132 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 620 430 0 1 {name=l9133 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 620 400 0 1 {name=l9134 sig_type=std_logic lab=vss}
T {opens the divider; 4/0.15 is about 0.2 kOhm, 0.1 mV on vcm} 560 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MIN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 820 370 0 1 {name=l9141 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 780 400 0 0 {name=l9142 sig_type=std_logic lab=pd}
C {lab_pin.sym} 820 430 0 1 {name=l9143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 400 0 1 {name=l9144 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=MIP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 1020 370 0 1 {name=l9151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 400 0 0 {name=l9152 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1020 430 0 1 {name=l9153 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1020 400 0 1 {name=l9154 sig_type=std_logic lab=vdd}
T {pdb for the OTAs' pull-ups, a few fF} 800 450 0 0 0.2 0.2 {}
