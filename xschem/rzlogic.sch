v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -600 -370 0 0 {name=p_vss lab=vss}
C {ipin.sym} -600 -340 0 0 {name=p_clk lab=clk}
C {ipin.sym} -600 -310 0 0 {name=p_q lab=q}
C {opin.sym} -600 -280 0 0 {name=p_up lab=up}
C {opin.sym} -600 -250 0 0 {name=p_upb lab=upb}
C {opin.sym} -600 -220 0 0 {name=p_dn lab=dn}
C {opin.sym} -600 -190 0 0 {name=p_dnb lab=dnb}
C {opin.sym} -600 -160 0 0 {name=p_rz lab=rz}
C {opin.sym} -600 -130 0 0 {name=p_rzb lab=rzb}
C {opin.sym} -600 -100 0 0 {name=p_dout lab=dout}
C {ipin.sym} -600 -70 0 0 {name=p_pd lab=pd}
C {opin.sym} -600 -40 0 0 {name=p_clkc lab=clkc}
T {CLOCK BUFFER} -340 -150 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -60 0 0 {name=MN1
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -320 -60 0 0 {name=l1 sig_type=std_logic lab=clk}
C {lab_pin.sym} -280 -90 0 1 {name=l2 sig_type=std_logic lab=ckb}
C {lab_pin.sym} -280 -30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 -60 0 1 {name=l4 sig_type=std_logic lab=vss}
T {W/L 1/0.15 and 2x4/0.18 NOR with pd: sharpens the 1 ns clk edge and holds the pulse path in its rz phase while pd is high} -225 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 -60 0 0 {name=MP1
W=4
L=0.18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 100 -60 0 0 {name=l5 sig_type=std_logic lab=clk}
C {lab_pin.sym} 140 -90 0 1 {name=l6 sig_type=std_logic lab=clk_nor}
C {lab_pin.sym} 140 -30 0 1 {name=l7 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 140 -60 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 540 -60 0 0 {name=MN2
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 520 -60 0 0 {name=l9 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 560 -90 0 1 {name=l10 sig_type=std_logic lab=ck}
C {lab_pin.sym} 560 -30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 -60 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 -60 0 0 {name=MP2
W=2
L=0.18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 940 -60 0 0 {name=l13 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 980 -90 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 -30 0 1 {name=l15 sig_type=std_logic lab=ck}
C {lab_pin.sym} 980 -60 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {PULSE CLOCK DELAY} -340 170 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 260 0 0 {name=MN3
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -320 260 0 0 {name=l17 sig_type=std_logic lab=ckb}
C {lab_pin.sym} -280 230 0 1 {name=l18 sig_type=std_logic lab=ckd1}
C {lab_pin.sym} -280 290 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 260 0 1 {name=l20 sig_type=std_logic lab=vss}
T {W/L 0.42/0.15 and 0.84/0.18: four inverters, so the pulse ends as late after the rising edge as it starts after the falling one} -225 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 260 0 0 {name=MP3
W=0.84
L=0.18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 100 260 0 0 {name=l21 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 140 230 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 290 0 1 {name=l23 sig_type=std_logic lab=ckd1}
C {lab_pin.sym} 140 260 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 540 260 0 0 {name=MN4
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 520 260 0 0 {name=l25 sig_type=std_logic lab=ckd1}
C {lab_pin.sym} 560 230 0 1 {name=l26 sig_type=std_logic lab=ckd2}
C {lab_pin.sym} 560 290 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 260 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 260 0 0 {name=MP4
W=0.84
L=0.18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 940 260 0 0 {name=l29 sig_type=std_logic lab=ckd1}
C {lab_pin.sym} 980 230 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 290 0 1 {name=l31 sig_type=std_logic lab=ckd2}
C {lab_pin.sym} 980 260 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -300 420 0 0 {name=MN5
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -320 420 0 0 {name=l33 sig_type=std_logic lab=ckd2}
C {lab_pin.sym} -280 390 0 1 {name=l34 sig_type=std_logic lab=ckd3}
C {lab_pin.sym} -280 450 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 420 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 120 420 0 0 {name=MP5
W=0.84
L=0.18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 100 420 0 0 {name=l37 sig_type=std_logic lab=ckd2}
C {lab_pin.sym} 140 390 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 450 0 1 {name=l39 sig_type=std_logic lab=ckd3}
C {lab_pin.sym} 140 420 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 540 420 0 0 {name=MN6
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 520 420 0 0 {name=l41 sig_type=std_logic lab=ckd3}
C {lab_pin.sym} 560 390 0 1 {name=l42 sig_type=std_logic lab=ckbd}
C {lab_pin.sym} 560 450 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 420 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 420 0 0 {name=MP6
W=2
L=0.18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 940 420 0 0 {name=l45 sig_type=std_logic lab=ckd3}
C {lab_pin.sym} 980 390 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 450 0 1 {name=l47 sig_type=std_logic lab=ckbd}
C {lab_pin.sym} 980 420 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -300 580 0 0 {name=MN7
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -320 580 0 0 {name=l49 sig_type=std_logic lab=ckbd}
C {lab_pin.sym} -280 550 0 1 {name=l50 sig_type=std_logic lab=le}
C {lab_pin.sym} -280 610 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 580 0 1 {name=l52 sig_type=std_logic lab=vss}
T {W/L 0.42/0.15: the latch opens only after the pulse gates have closed} -225 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 580 0 0 {name=MP7
W=0.84
L=0.18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 100 580 0 0 {name=l53 sig_type=std_logic lab=ckbd}
C {lab_pin.sym} 140 550 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 610 0 1 {name=l55 sig_type=std_logic lab=le}
C {lab_pin.sym} 140 580 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {Q LATCH} -340 810 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 900 0 0 {name=MN8
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -320 900 0 0 {name=l57 sig_type=std_logic lab=le}
C {lab_pin.sym} -280 870 0 1 {name=l58 sig_type=std_logic lab=q}
C {lab_pin.sym} -280 930 0 1 {name=l59 sig_type=std_logic lab=x}
C {lab_pin.sym} -280 900 0 1 {name=l60 sig_type=std_logic lab=vss}
T {W/L 0.42/0.15: transparent while clk is high} -225 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 900 0 0 {name=MP8
W=0.84
L=0.18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 100 900 0 0 {name=l61 sig_type=std_logic lab=ckbd}
C {lab_pin.sym} 140 870 0 1 {name=l62 sig_type=std_logic lab=x}
C {lab_pin.sym} 140 930 0 1 {name=l63 sig_type=std_logic lab=q}
C {lab_pin.sym} 140 900 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 540 900 0 0 {name=MN9
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 520 900 0 0 {name=l65 sig_type=std_logic lab=x}
C {lab_pin.sym} 560 870 0 1 {name=l66 sig_type=std_logic lab=qsb}
C {lab_pin.sym} 560 930 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 900 0 1 {name=l68 sig_type=std_logic lab=vss}
T {W/L 0.84/0.15 and 1.68/0.18: drives a NAND3 and dout} 615 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 900 0 0 {name=MP9
W=1.68
L=0.18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 940 900 0 0 {name=l69 sig_type=std_logic lab=x}
C {lab_pin.sym} 980 870 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 930 0 1 {name=l71 sig_type=std_logic lab=qsb}
C {lab_pin.sym} 980 900 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -300 1060 0 0 {name=MN10
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -320 1060 0 0 {name=l73 sig_type=std_logic lab=qsb}
C {lab_pin.sym} -280 1030 0 1 {name=l74 sig_type=std_logic lab=qs}
C {lab_pin.sym} -280 1090 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 1060 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 120 1060 0 0 {name=MP10
W=1.68
L=0.18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 100 1060 0 0 {name=l77 sig_type=std_logic lab=qsb}
C {lab_pin.sym} 140 1030 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 1090 0 1 {name=l79 sig_type=std_logic lab=qs}
C {lab_pin.sym} 140 1060 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 540 1060 0 0 {name=MN11
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 520 1060 0 0 {name=l81 sig_type=std_logic lab=ckbd}
C {lab_pin.sym} 560 1030 0 1 {name=l82 sig_type=std_logic lab=qs}
C {lab_pin.sym} 560 1090 0 1 {name=l83 sig_type=std_logic lab=x}
C {lab_pin.sym} 560 1060 0 1 {name=l84 sig_type=std_logic lab=vss}
T {W/L 0.42/0.15: weak hold path} 615 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1060 0 0 {name=MP11
W=0.42
L=0.18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 940 1060 0 0 {name=l85 sig_type=std_logic lab=le}
C {lab_pin.sym} 980 1030 0 1 {name=l86 sig_type=std_logic lab=x}
C {lab_pin.sym} 980 1090 0 1 {name=l87 sig_type=std_logic lab=qs}
C {lab_pin.sym} 980 1060 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {RZ PHASE} -340 1290 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 1380 0 0 {name=MN12a
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -320 1380 0 0 {name=l89 sig_type=std_logic lab=ck}
C {lab_pin.sym} -280 1350 0 1 {name=l90 sig_type=std_logic lab=zn}
C {lab_pin.sym} -280 1410 0 1 {name=l91 sig_type=std_logic lab=12_s1}
C {lab_pin.sym} -280 1380 0 1 {name=l92 sig_type=std_logic lab=vss}
T {W/L 2/0.15 stack, 3/0.18 PMOS: rz waits for both pulse TGs to be off (the upb and dnb lines high), and zn drives the rz driver and the rzb predriver} -225 1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 1380 0 0 {name=MN12b
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 100 1380 0 0 {name=l93 sig_type=std_logic lab=upb}
C {lab_pin.sym} 140 1350 0 1 {name=l94 sig_type=std_logic lab=12_s1}
C {lab_pin.sym} 140 1410 0 1 {name=l95 sig_type=std_logic lab=12_s2}
C {lab_pin.sym} 140 1380 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 540 1380 0 0 {name=MN12c
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 520 1380 0 0 {name=l97 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 560 1350 0 1 {name=l98 sig_type=std_logic lab=12_s2}
C {lab_pin.sym} 560 1410 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 1380 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 1380 0 0 {name=MP12a
W=3
L=0.18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 940 1380 0 0 {name=l101 sig_type=std_logic lab=ck}
C {lab_pin.sym} 980 1350 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 1410 0 1 {name=l103 sig_type=std_logic lab=zn}
C {lab_pin.sym} 980 1380 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -300 1540 0 0 {name=MP12b
W=3
L=0.18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} -320 1540 0 0 {name=l105 sig_type=std_logic lab=upb}
C {lab_pin.sym} -280 1510 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 1570 0 1 {name=l107 sig_type=std_logic lab=zn}
C {lab_pin.sym} -280 1540 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 120 1540 0 0 {name=MP12c
W=3
L=0.18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 100 1540 0 0 {name=l109 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 140 1510 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 1570 0 1 {name=l111 sig_type=std_logic lab=zn}
C {lab_pin.sym} 140 1540 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 540 1540 0 0 {name=MN13
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 520 1540 0 0 {name=l113 sig_type=std_logic lab=zn}
C {lab_pin.sym} 560 1510 0 1 {name=l114 sig_type=std_logic lab=rz}
C {lab_pin.sym} 560 1570 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 1540 0 1 {name=l116 sig_type=std_logic lab=vss}
T {W/L 4/0.15 and 8/0.18: the rz line, two rz NMOS and 117 fF of bus} 615 1570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1540 0 0 {name=MP13
W=8
L=0.18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 940 1540 0 0 {name=l117 sig_type=std_logic lab=zn}
C {lab_pin.sym} 980 1510 0 1 {name=l118 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 1570 0 1 {name=l119 sig_type=std_logic lab=rz}
C {lab_pin.sym} 980 1540 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -300 1700 0 0 {name=MN14
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -320 1700 0 0 {name=l121 sig_type=std_logic lab=rzb_pre}
C {lab_pin.sym} -280 1670 0 1 {name=l122 sig_type=std_logic lab=rzb}
C {lab_pin.sym} -280 1730 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 1700 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 120 1700 0 0 {name=MP14
W=12
L=0.18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 100 1700 0 0 {name=l125 sig_type=std_logic lab=rzb_pre}
C {lab_pin.sym} 140 1670 0 1 {name=l126 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 1730 0 1 {name=l127 sig_type=std_logic lab=rzb}
C {lab_pin.sym} 140 1700 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {W/L 4/0.15 and 12/0.18: the rzb line, two 10/0.35 rz PMOS and 119 fF of bus, and its rise starts every pulse} -225 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 1700 0 0 {name=MN14b
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 520 1700 0 0 {name=l961 sig_type=std_logic lab=zn}
C {lab_pin.sym} 560 1670 0 1 {name=l962 sig_type=std_logic lab=rzb_pre}
C {lab_pin.sym} 560 1730 0 1 {name=l963 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 1700 0 1 {name=l964 sig_type=std_logic lab=vss}
T {W/L 2/0.15 and 4/0.18: local predriver, so rzb switches beside rz and not behind it} 615 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1700 0 0 {name=MP14b
W=4
L=0.18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 940 1700 0 0 {name=l965 sig_type=std_logic lab=zn}
C {lab_pin.sym} 980 1670 0 1 {name=l966 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 1730 0 1 {name=l967 sig_type=std_logic lab=rzb_pre}
C {lab_pin.sym} 980 1700 0 1 {name=l968 sig_type=std_logic lab=vdd}
T {PULSE PHASE} -340 1930 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 2020 0 0 {name=MN15a
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -320 2020 0 0 {name=l129 sig_type=std_logic lab=ckbd}
C {lab_pin.sym} -280 1990 0 1 {name=l130 sig_type=std_logic lab=upn}
C {lab_pin.sym} -280 2050 0 1 {name=l131 sig_type=std_logic lab=15_s1}
C {lab_pin.sym} -280 2020 0 1 {name=l132 sig_type=std_logic lab=vss}
T {W/L 2/0.15 stack, 3/0.18 PMOS: pulses wait for the rz TG to be off (the rzb line high), and the PMOS end a pulse on ckbd before a late q can move it} -225 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 2020 0 0 {name=MN15b
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 100 2020 0 0 {name=l133 sig_type=std_logic lab=rzb}
C {lab_pin.sym} 140 1990 0 1 {name=l134 sig_type=std_logic lab=15_s1}
C {lab_pin.sym} 140 2050 0 1 {name=l135 sig_type=std_logic lab=15_s2}
C {lab_pin.sym} 140 2020 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 540 2020 0 0 {name=MN15c
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 520 2020 0 0 {name=l137 sig_type=std_logic lab=qs}
C {lab_pin.sym} 560 1990 0 1 {name=l138 sig_type=std_logic lab=15_s2}
C {lab_pin.sym} 560 2050 0 1 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 2020 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 2020 0 0 {name=MP15a
W=3
L=0.18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 940 2020 0 0 {name=l141 sig_type=std_logic lab=ckbd}
C {lab_pin.sym} 980 1990 0 1 {name=l142 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 2050 0 1 {name=l143 sig_type=std_logic lab=upn}
C {lab_pin.sym} 980 2020 0 1 {name=l144 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -300 2180 0 0 {name=MP15b
W=3
L=0.18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} -320 2180 0 0 {name=l145 sig_type=std_logic lab=rzb}
C {lab_pin.sym} -280 2150 0 1 {name=l146 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 2210 0 1 {name=l147 sig_type=std_logic lab=upn}
C {lab_pin.sym} -280 2180 0 1 {name=l148 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 120 2180 0 0 {name=MP15c
W=3
L=0.18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 100 2180 0 0 {name=l149 sig_type=std_logic lab=qs}
C {lab_pin.sym} 140 2150 0 1 {name=l150 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 2210 0 1 {name=l151 sig_type=std_logic lab=upn}
C {lab_pin.sym} 140 2180 0 1 {name=l152 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 540 2180 0 0 {name=MN16
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 520 2180 0 0 {name=l153 sig_type=std_logic lab=upn}
C {lab_pin.sym} 560 2150 0 1 {name=l154 sig_type=std_logic lab=up}
C {lab_pin.sym} 560 2210 0 1 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 2180 0 1 {name=l156 sig_type=std_logic lab=vss}
T {W/L 4/0.15 and 12/0.18: the up line, two 15 um NMOS and 111 fF of bus} 615 2210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 2180 0 0 {name=MP16
W=12
L=0.18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 940 2180 0 0 {name=l157 sig_type=std_logic lab=upn}
C {lab_pin.sym} 980 2150 0 1 {name=l158 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 2210 0 1 {name=l159 sig_type=std_logic lab=up}
C {lab_pin.sym} 980 2180 0 1 {name=l160 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -300 2340 0 0 {name=MN17
W=6
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -320 2340 0 0 {name=l161 sig_type=std_logic lab=upb_pre}
C {lab_pin.sym} -280 2310 0 1 {name=l162 sig_type=std_logic lab=upb}
C {lab_pin.sym} -280 2370 0 1 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 2340 0 1 {name=l164 sig_type=std_logic lab=vss}
T {W/L 6/0.15 and 12/0.18: the upb line, two 51 um PMOS and 113 fF of bus} -225 2370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 2340 0 0 {name=MP17
W=12
L=0.18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 100 2340 0 0 {name=l165 sig_type=std_logic lab=upb_pre}
C {lab_pin.sym} 140 2310 0 1 {name=l166 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 2370 0 1 {name=l167 sig_type=std_logic lab=upb}
C {lab_pin.sym} 140 2340 0 1 {name=l168 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 540 2340 0 0 {name=MN18a
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 520 2340 0 0 {name=l169 sig_type=std_logic lab=ckbd}
C {lab_pin.sym} 560 2310 0 1 {name=l170 sig_type=std_logic lab=dnn}
C {lab_pin.sym} 560 2370 0 1 {name=l171 sig_type=std_logic lab=18_s1}
C {lab_pin.sym} 560 2340 0 1 {name=l172 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 2340 0 0 {name=MN18b
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 940 2340 0 0 {name=l173 sig_type=std_logic lab=rzb}
C {lab_pin.sym} 980 2310 0 1 {name=l174 sig_type=std_logic lab=18_s1}
C {lab_pin.sym} 980 2370 0 1 {name=l175 sig_type=std_logic lab=18_s2}
C {lab_pin.sym} 980 2340 0 1 {name=l176 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 2500 0 0 {name=MN18c
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -320 2500 0 0 {name=l177 sig_type=std_logic lab=qsb}
C {lab_pin.sym} -280 2470 0 1 {name=l178 sig_type=std_logic lab=18_s2}
C {lab_pin.sym} -280 2530 0 1 {name=l179 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 2500 0 1 {name=l180 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 120 2500 0 0 {name=MP18a
W=3
L=0.18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 100 2500 0 0 {name=l181 sig_type=std_logic lab=ckbd}
C {lab_pin.sym} 140 2470 0 1 {name=l182 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 2530 0 1 {name=l183 sig_type=std_logic lab=dnn}
C {lab_pin.sym} 140 2500 0 1 {name=l184 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 540 2500 0 0 {name=MP18b
W=3
L=0.18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 520 2500 0 0 {name=l185 sig_type=std_logic lab=rzb}
C {lab_pin.sym} 560 2470 0 1 {name=l186 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 2530 0 1 {name=l187 sig_type=std_logic lab=dnn}
C {lab_pin.sym} 560 2500 0 1 {name=l188 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 960 2500 0 0 {name=MP18c
W=3
L=0.18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 940 2500 0 0 {name=l189 sig_type=std_logic lab=qsb}
C {lab_pin.sym} 980 2470 0 1 {name=l190 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 2530 0 1 {name=l191 sig_type=std_logic lab=dnn}
C {lab_pin.sym} 980 2500 0 1 {name=l192 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -300 2660 0 0 {name=MN19
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -320 2660 0 0 {name=l193 sig_type=std_logic lab=dnn}
C {lab_pin.sym} -280 2630 0 1 {name=l194 sig_type=std_logic lab=dn}
C {lab_pin.sym} -280 2690 0 1 {name=l195 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 2660 0 1 {name=l196 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 120 2660 0 0 {name=MP19
W=12
L=0.18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 100 2660 0 0 {name=l197 sig_type=std_logic lab=dnn}
C {lab_pin.sym} 140 2630 0 1 {name=l198 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 2690 0 1 {name=l199 sig_type=std_logic lab=dn}
C {lab_pin.sym} 140 2660 0 1 {name=l200 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 540 2660 0 0 {name=MN20
W=6
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 520 2660 0 0 {name=l201 sig_type=std_logic lab=dnb_pre}
C {lab_pin.sym} 560 2630 0 1 {name=l202 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 560 2690 0 1 {name=l203 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 2660 0 1 {name=l204 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 2660 0 0 {name=MP20
W=12
L=0.18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 940 2660 0 0 {name=l205 sig_type=std_logic lab=dnb_pre}
C {lab_pin.sym} 980 2630 0 1 {name=l206 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 2690 0 1 {name=l207 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 980 2660 0 1 {name=l208 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -300 2820 0 0 {name=MN17b
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -320 2820 0 0 {name=l969 sig_type=std_logic lab=upn}
C {lab_pin.sym} -280 2790 0 1 {name=l970 sig_type=std_logic lab=upb_pre}
C {lab_pin.sym} -280 2850 0 1 {name=l971 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 2820 0 1 {name=l972 sig_type=std_logic lab=vss}
T {W/L 2/0.15 and 4/0.18: local predriver, so upb switches beside up and not behind it} -225 2850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 2820 0 0 {name=MP17b
W=4
L=0.18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 100 2820 0 0 {name=l973 sig_type=std_logic lab=upn}
C {lab_pin.sym} 140 2790 0 1 {name=l974 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 2850 0 1 {name=l975 sig_type=std_logic lab=upb_pre}
C {lab_pin.sym} 140 2820 0 1 {name=l976 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 540 2820 0 0 {name=MN20b
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 520 2820 0 0 {name=l977 sig_type=std_logic lab=dnn}
C {lab_pin.sym} 560 2790 0 1 {name=l978 sig_type=std_logic lab=dnb_pre}
C {lab_pin.sym} 560 2850 0 1 {name=l979 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 2820 0 1 {name=l980 sig_type=std_logic lab=vss}
T {W/L 2/0.15 and 4/0.18: the mirror of MN17b} 615 2850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 2820 0 0 {name=MP20b
W=4
L=0.18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 940 2820 0 0 {name=l981 sig_type=std_logic lab=dnn}
C {lab_pin.sym} 980 2790 0 1 {name=l982 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 2850 0 1 {name=l983 sig_type=std_logic lab=dnb_pre}
C {lab_pin.sym} 980 2820 0 1 {name=l984 sig_type=std_logic lab=vdd}
T {OUTPUT} -340 3050 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 3140 0 0 {name=MN21
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -320 3140 0 0 {name=l209 sig_type=std_logic lab=qsb}
C {lab_pin.sym} -280 3110 0 1 {name=l210 sig_type=std_logic lab=dout}
C {lab_pin.sym} -280 3170 0 1 {name=l211 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 3140 0 1 {name=l212 sig_type=std_logic lab=vss}
T {W/L 1/0.15 and 2x4/0.18 NOR with pd: 50 fF load, low in power-down} -225 3170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 3140 0 0 {name=MP21
W=4
L=0.18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 100 3140 0 0 {name=l213 sig_type=std_logic lab=qsb}
C {lab_pin.sym} 140 3110 0 1 {name=l214 sig_type=std_logic lab=dout_nor}
C {lab_pin.sym} 140 3170 0 1 {name=l215 sig_type=std_logic lab=dout}
C {lab_pin.sym} 140 3140 0 1 {name=l216 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -300 60 0 0 {name=MN1b
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -320 60 0 0 {name=l901 sig_type=std_logic lab=pd}
C {lab_pin.sym} -280 30 0 1 {name=l902 sig_type=std_logic lab=ckb}
C {lab_pin.sym} -280 90 0 1 {name=l903 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 60 0 1 {name=l904 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 320 -60 0 0 {name=MP1b
W=4
L=0.18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 300 -60 0 0 {name=l905 sig_type=std_logic lab=pd}
C {lab_pin.sym} 340 -90 0 1 {name=l906 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 -30 0 1 {name=l907 sig_type=std_logic lab=clk_nor}
C {lab_pin.sym} 340 -60 0 1 {name=l908 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -300 3260 0 0 {name=MN21b
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -320 3260 0 0 {name=l911 sig_type=std_logic lab=pd}
C {lab_pin.sym} -280 3230 0 1 {name=l912 sig_type=std_logic lab=dout}
C {lab_pin.sym} -280 3290 0 1 {name=l913 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 3260 0 1 {name=l914 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 320 3140 0 0 {name=MP21b
W=4
L=0.18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 300 3140 0 0 {name=l915 sig_type=std_logic lab=pd}
C {lab_pin.sym} 340 3110 0 1 {name=l916 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 3170 0 1 {name=l917 sig_type=std_logic lab=dout_nor}
C {lab_pin.sym} 340 3140 0 1 {name=l918 sig_type=std_logic lab=vdd}
T {COMPARATOR CLOCK} -340 3450 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 3560 0 0 {name=MNP
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -320 3560 0 0 {name=l921 sig_type=std_logic lab=pd}
C {lab_pin.sym} -280 3530 0 1 {name=l922 sig_type=std_logic lab=pd_n}
C {lab_pin.sym} -280 3590 0 1 {name=l923 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 3560 0 1 {name=l924 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 120 3560 0 0 {name=MPP
W=0.84
L=0.18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 100 3560 0 0 {name=l925 sig_type=std_logic lab=pd}
C {lab_pin.sym} 140 3530 0 1 {name=l926 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 3590 0 1 {name=l927 sig_type=std_logic lab=pd_n}
C {lab_pin.sym} 140 3560 0 1 {name=l928 sig_type=std_logic lab=vdd}
T {W/L 0.42/0.15 and 0.84/0.18: static} -225 3610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 3760 0 0 {name=MNC1
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -320 3760 0 0 {name=l931 sig_type=std_logic lab=clk}
C {lab_pin.sym} -280 3730 0 1 {name=l932 sig_type=std_logic lab=clkc_n}
C {lab_pin.sym} -280 3790 0 1 {name=l933 sig_type=std_logic lab=nand_mid}
C {lab_pin.sym} -280 3760 0 1 {name=l934 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 3860 0 0 {name=MNC2
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -320 3860 0 0 {name=l935 sig_type=std_logic lab=pd_n}
C {lab_pin.sym} -280 3830 0 1 {name=l936 sig_type=std_logic lab=nand_mid}
C {lab_pin.sym} -280 3890 0 1 {name=l937 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 3860 0 1 {name=l938 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 120 3760 0 0 {name=MPC1
W=2
L=0.18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 100 3760 0 0 {name=l941 sig_type=std_logic lab=clk}
C {lab_pin.sym} 140 3730 0 1 {name=l942 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 3790 0 1 {name=l943 sig_type=std_logic lab=clkc_n}
C {lab_pin.sym} 140 3760 0 1 {name=l944 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 320 3760 0 0 {name=MPC2
W=2
L=0.18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 300 3760 0 0 {name=l945 sig_type=std_logic lab=pd_n}
C {lab_pin.sym} 340 3730 0 1 {name=l946 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 3790 0 1 {name=l947 sig_type=std_logic lab=clkc_n}
C {lab_pin.sym} 340 3760 0 1 {name=l948 sig_type=std_logic lab=vdd}
T {W/L 2/0.15 and 2/0.18 NAND with pd_n: clk gated at the head, so the comparator stays in reset while pd is high} -225 3910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 4060 0 0 {name=MNC3
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -320 4060 0 0 {name=l951 sig_type=std_logic lab=clkc_n}
C {lab_pin.sym} -280 4030 0 1 {name=l952 sig_type=std_logic lab=clkc}
C {lab_pin.sym} -280 4090 0 1 {name=l953 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 4060 0 1 {name=l954 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 120 4060 0 0 {name=MPC3
W=2
L=0.18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 100 4060 0 0 {name=l955 sig_type=std_logic lab=clkc_n}
C {lab_pin.sym} 140 4030 0 1 {name=l956 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 4090 0 1 {name=l957 sig_type=std_logic lab=clkc}
C {lab_pin.sym} 140 4060 0 1 {name=l958 sig_type=std_logic lab=vdd}
T {W/L 1/0.15 and 2/0.18: the StrongARM's tail and four precharge gates} -225 4110 0 0 0.2 0.2 {}
T {Every PMOS is 0.18 um long: at ff, 85 C and 1.98 V a 0.15 um pfet_01v8 leaks 57 nA/um, 40 times the 0.18 um device, and the power-down current is leakage alone} -340 -250 0 0 0.25 0.25 {}
