v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -600 -370 0 0 {name=p_vss lab=vss}
C {ipin.sym} -600 -340 0 0 {name=p_inp lab=inp}
C {ipin.sym} -600 -310 0 0 {name=p_inn lab=inn}
C {ipin.sym} -600 -280 0 0 {name=p_clk lab=clk}
C {opin.sym} -600 -250 0 0 {name=p_q lab=q}
C {opin.sym} -600 -220 0 0 {name=p_qb lab=qb}
T {STRONGARM} -340 -150 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -60 0 0 {name=M0
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -320 -60 0 0 {name=l1 sig_type=std_logic lab=clk}
C {lab_pin.sym} -280 -90 0 1 {name=l2 sig_type=std_logic lab=tail}
C {lab_pin.sym} -280 -30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 -60 0 1 {name=l4 sig_type=std_logic lab=vss}
T {W/L 2/0.15: tail switch} -225 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 120 -60 0 0 {name=M1
W=12
L=0.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 100 -60 0 0 {name=l5 sig_type=std_logic lab=inp}
C {lab_pin.sym} 140 -90 0 1 {name=l6 sig_type=std_logic lab=dl}
C {lab_pin.sym} 140 -30 0 1 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 140 -60 0 1 {name=l8 sig_type=std_logic lab=vss}
T {lvt W/L 12/0.5 nf 4: headroom at 0.9 V, offset sigma} 195 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 -60 0 0 {name=M2
W=12
L=0.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 520 -60 0 0 {name=l9 sig_type=std_logic lab=inn}
C {lab_pin.sym} 560 -90 0 1 {name=l10 sig_type=std_logic lab=dr}
C {lab_pin.sym} 560 -30 0 1 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 560 -60 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 -60 0 0 {name=M3
W=3
L=0.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 940 -60 0 0 {name=l13 sig_type=std_logic lab=or}
C {lab_pin.sym} 980 -90 0 1 {name=l14 sig_type=std_logic lab=ol}
C {lab_pin.sym} 980 -30 0 1 {name=l15 sig_type=std_logic lab=dl}
C {lab_pin.sym} 980 -60 0 1 {name=l16 sig_type=std_logic lab=vss}
T {W/L 3/0.3: latch NMOS, area for offset} 1035 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 100 0 0 {name=M4
W=3
L=0.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -320 100 0 0 {name=l17 sig_type=std_logic lab=ol}
C {lab_pin.sym} -280 70 0 1 {name=l18 sig_type=std_logic lab=or}
C {lab_pin.sym} -280 130 0 1 {name=l19 sig_type=std_logic lab=dr}
C {lab_pin.sym} -280 100 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 120 100 0 0 {name=M5
W=3
L=0.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 100 100 0 0 {name=l21 sig_type=std_logic lab=or}
C {lab_pin.sym} 140 70 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 130 0 1 {name=l23 sig_type=std_logic lab=ol}
C {lab_pin.sym} 140 100 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {W/L 3/0.3: latch PMOS, area for offset} 195 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 100 0 0 {name=M6
W=3
L=0.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 520 100 0 0 {name=l25 sig_type=std_logic lab=ol}
C {lab_pin.sym} 560 70 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 130 0 1 {name=l27 sig_type=std_logic lab=or}
C {lab_pin.sym} 560 100 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {RESET} -340 330 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 420 0 0 {name=M7
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} -320 420 0 0 {name=l29 sig_type=std_logic lab=clk}
C {lab_pin.sym} -280 390 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 450 0 1 {name=l31 sig_type=std_logic lab=ol}
C {lab_pin.sym} -280 420 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {W/L 0.5/0.15: reset within the low phase} -225 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 420 0 0 {name=M8
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 100 420 0 0 {name=l33 sig_type=std_logic lab=clk}
C {lab_pin.sym} 140 390 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 450 0 1 {name=l35 sig_type=std_logic lab=or}
C {lab_pin.sym} 140 420 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 540 420 0 0 {name=M9
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 520 420 0 0 {name=l37 sig_type=std_logic lab=clk}
C {lab_pin.sym} 560 390 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 450 0 1 {name=l39 sig_type=std_logic lab=dl}
C {lab_pin.sym} 560 420 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {W/L 0.5/0.15: resets the pair drains, so no memory of the last decision} 615 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 420 0 0 {name=M10
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 940 420 0 0 {name=l41 sig_type=std_logic lab=clk}
C {lab_pin.sym} 980 390 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 450 0 1 {name=l43 sig_type=std_logic lab=dr}
C {lab_pin.sym} 980 420 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {BUFFERS AND SR LATCH} -340 650 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 740 0 0 {name=MN11
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -320 740 0 0 {name=l45 sig_type=std_logic lab=ol}
C {lab_pin.sym} -280 710 0 1 {name=l46 sig_type=std_logic lab=olb}
C {lab_pin.sym} -280 770 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 740 0 1 {name=l48 sig_type=std_logic lab=vss}
T {W/L 0.42/0.15 and 0.84/0.18: equal loads on both latch nodes whatever the SR state} -225 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 740 0 0 {name=MP11
W=0.84
L=0.18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 100 740 0 0 {name=l49 sig_type=std_logic lab=ol}
C {lab_pin.sym} 140 710 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 770 0 1 {name=l51 sig_type=std_logic lab=olb}
C {lab_pin.sym} 140 740 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 540 740 0 0 {name=MN12
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 520 740 0 0 {name=l53 sig_type=std_logic lab=or}
C {lab_pin.sym} 560 710 0 1 {name=l54 sig_type=std_logic lab=orb}
C {lab_pin.sym} 560 770 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 740 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 740 0 0 {name=MP12
W=0.84
L=0.18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 940 740 0 0 {name=l57 sig_type=std_logic lab=or}
C {lab_pin.sym} 980 710 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 770 0 1 {name=l59 sig_type=std_logic lab=orb}
C {lab_pin.sym} 980 740 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -300 900 0 0 {name=MN13
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -320 900 0 0 {name=l61 sig_type=std_logic lab=olb}
C {lab_pin.sym} -280 870 0 1 {name=l62 sig_type=std_logic lab=sn}
C {lab_pin.sym} -280 930 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 900 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 120 900 0 0 {name=MP13
W=0.84
L=0.18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 100 900 0 0 {name=l65 sig_type=std_logic lab=olb}
C {lab_pin.sym} 140 870 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 930 0 1 {name=l67 sig_type=std_logic lab=sn}
C {lab_pin.sym} 140 900 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 540 900 0 0 {name=MN14
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 520 900 0 0 {name=l69 sig_type=std_logic lab=orb}
C {lab_pin.sym} 560 870 0 1 {name=l70 sig_type=std_logic lab=rn}
C {lab_pin.sym} 560 930 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 900 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 900 0 0 {name=MP14
W=0.84
L=0.18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 940 900 0 0 {name=l73 sig_type=std_logic lab=orb}
C {lab_pin.sym} 980 870 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 930 0 1 {name=l75 sig_type=std_logic lab=rn}
C {lab_pin.sym} 980 900 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -300 1060 0 0 {name=MN15a
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -320 1060 0 0 {name=l77 sig_type=std_logic lab=sn}
C {lab_pin.sym} -280 1030 0 1 {name=l78 sig_type=std_logic lab=q}
C {lab_pin.sym} -280 1090 0 1 {name=l79 sig_type=std_logic lab=15_s1}
C {lab_pin.sym} -280 1060 0 1 {name=l80 sig_type=std_logic lab=vss}
T {W/L 0.84/0.15: NAND SR latch, holds q while clk is low} -225 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 1060 0 0 {name=MN15b
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 100 1060 0 0 {name=l81 sig_type=std_logic lab=qb}
C {lab_pin.sym} 140 1030 0 1 {name=l82 sig_type=std_logic lab=15_s1}
C {lab_pin.sym} 140 1090 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 1060 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 540 1060 0 0 {name=MP15a
W=0.84
L=0.18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 520 1060 0 0 {name=l85 sig_type=std_logic lab=sn}
C {lab_pin.sym} 560 1030 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 1090 0 1 {name=l87 sig_type=std_logic lab=q}
C {lab_pin.sym} 560 1060 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 960 1060 0 0 {name=MP15b
W=0.84
L=0.18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 940 1060 0 0 {name=l89 sig_type=std_logic lab=qb}
C {lab_pin.sym} 980 1030 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 1090 0 1 {name=l91 sig_type=std_logic lab=q}
C {lab_pin.sym} 980 1060 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -300 1220 0 0 {name=MN16a
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -320 1220 0 0 {name=l93 sig_type=std_logic lab=rn}
C {lab_pin.sym} -280 1190 0 1 {name=l94 sig_type=std_logic lab=qb}
C {lab_pin.sym} -280 1250 0 1 {name=l95 sig_type=std_logic lab=16_s1}
C {lab_pin.sym} -280 1220 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 120 1220 0 0 {name=MN16b
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 100 1220 0 0 {name=l97 sig_type=std_logic lab=q}
C {lab_pin.sym} 140 1190 0 1 {name=l98 sig_type=std_logic lab=16_s1}
C {lab_pin.sym} 140 1250 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 1220 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 540 1220 0 0 {name=MP16a
W=0.84
L=0.18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 520 1220 0 0 {name=l101 sig_type=std_logic lab=rn}
C {lab_pin.sym} 560 1190 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 1250 0 1 {name=l103 sig_type=std_logic lab=qb}
C {lab_pin.sym} 560 1220 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 960 1220 0 0 {name=MP16b
W=0.84
L=0.18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 940 1220 0 0 {name=l105 sig_type=std_logic lab=q}
C {lab_pin.sym} 980 1190 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 1250 0 1 {name=l107 sig_type=std_logic lab=qb}
C {lab_pin.sym} 980 1220 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {Latch and buffer PMOS at L 0.18 for their leakage in power-down, when the 0.15 um device leaks 57 nA/um at ff and 85 C} 0 -400 0 0 0.25 0.25 {}
