v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Common mode: as in ota1, the error amplifier sets the whole
tail and the loads are fixed. MK keeps a floor in the tail
mirror, because Ci2 moves the sum nodes almost one to one
with the output common mode.} -400 -900 0 0 0.2 0.2 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=inn}
C {opin.sym} -400 -520 0 0 {name=p5 lab=outp}
C {opin.sym} -400 -500 0 0 {name=p6 lab=outn}
C {ipin.sym} -400 -480 0 0 {name=p7 lab=vcm}
C {ipin.sym} -400 -460 0 0 {name=p8 lab=ibias}
C {ipin.sym} -400 -440 0 0 {name=p90 lab=pd}
C {ipin.sym} -400 -420 0 0 {name=p91 lab=pdb}
T {ibias diode W/L 40/8 in one device} -40 -130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB L=8 W=40 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {load bias feed: 4 fingers W/L 4/8, 2
uA} 260 -130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MF1 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=load_bias}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MF2 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l9 sig_type=std_logic lab=load_bias}
C {lab_pin.sym} 280 100 0 0 {name=l10 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 320 130 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 100 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MF3 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l13 sig_type=std_logic lab=load_bias}
C {lab_pin.sym} 280 200 0 0 {name=l14 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 320 230 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 200 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MF4 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l17 sig_type=std_logic lab=load_bias}
C {lab_pin.sym} 280 300 0 0 {name=l18 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 320 330 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 300 0 1 {name=l20 sig_type=std_logic lab=vss}
T {load bias diode: 1 load finger} 560 -130 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP1 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l21 sig_type=std_logic lab=load_bias}
C {lab_pin.sym} 580 0 0 0 {name=l22 sig_type=std_logic lab=load_bias}
C {lab_pin.sym} 620 -30 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {CMFB amplifier tails: 2 + 2 feed
fingers, 1 uA a side} 860 -130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MQA1 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l25 sig_type=std_logic lab=cm_source_p}
C {lab_pin.sym} 880 0 0 0 {name=l26 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 920 30 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=MQA2 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l29 sig_type=std_logic lab=cm_source_p}
C {lab_pin.sym} 880 100 0 0 {name=l30 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 920 130 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 100 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MQB1 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l33 sig_type=std_logic lab=cm_source_n}
C {lab_pin.sym} 880 200 0 0 {name=l34 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 920 230 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 200 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=MQB2 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l37 sig_type=std_logic lab=cm_source_n}
C {lab_pin.sym} 880 300 0 0 {name=l38 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 920 330 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 300 0 1 {name=l40 sig_type=std_logic lab=vss}
T {input pair W/L 16/1 lvt: weak
inversion at 4 uA, its offset is
divided by integrator 1's gain} 1160 -130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=M1 L=1 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l41 sig_type=std_logic lab=first_p}
C {lab_pin.sym} 1180 0 0 0 {name=l42 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1220 30 0 1 {name=l43 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1220 0 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 100 0 0 {name=M2 L=1 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l45 sig_type=std_logic lab=first_n}
C {lab_pin.sym} 1180 100 0 0 {name=l46 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1220 130 0 1 {name=l47 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1220 100 0 1 {name=l48 sig_type=std_logic lab=vss}
T {loads: 2 fingers W/L 4/8 per side, 2
uA each} 1460 -130 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=ML1_1 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 30 0 1 {name=l49 sig_type=std_logic lab=first_p}
C {lab_pin.sym} 1480 0 0 0 {name=l50 sig_type=std_logic lab=load_bias}
C {lab_pin.sym} 1520 -30 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 0 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 100 0 0 {name=ML1_2 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 130 0 1 {name=l53 sig_type=std_logic lab=first_p}
C {lab_pin.sym} 1480 100 0 0 {name=l54 sig_type=std_logic lab=load_bias}
C {lab_pin.sym} 1520 70 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 100 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=ML2_1 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l57 sig_type=std_logic lab=first_n}
C {lab_pin.sym} 1780 0 0 0 {name=l58 sig_type=std_logic lab=load_bias}
C {lab_pin.sym} 1820 -30 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 0 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 100 0 0 {name=ML2_2 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 130 0 1 {name=l61 sig_type=std_logic lab=first_n}
C {lab_pin.sym} 1780 100 0 0 {name=l62 sig_type=std_logic lab=load_bias}
C {lab_pin.sym} 1820 70 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 100 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {tail W/L 112/1 (16 fingers of 7 um),
set by the CMFB alone} 2060 -130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MT L=1 W=112 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l65 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2080 0 0 0 {name=l66 sig_type=std_logic lab=cm_gate}
C {lab_pin.sym} 2120 30 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 0 0 1 {name=l68 sig_type=std_logic lab=vss}
T {tail diode W/L 21/1 (3 fingers),
3:16} 2360 -130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MTD L=1 W=21 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l69 sig_type=std_logic lab=cm_gate}
C {lab_pin.sym} 2380 0 0 0 {name=l70 sig_type=std_logic lab=cm_gate}
C {lab_pin.sym} 2420 30 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 0 0 1 {name=l72 sig_type=std_logic lab=vss}
T {second stage W/L 16/1 lvt, 14 uA} 2660 -130 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 0 0 0 {name=M5 L=1 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 30 0 1 {name=l73 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2680 0 0 0 {name=l74 sig_type=std_logic lab=first_p}
C {lab_pin.sym} 2720 -30 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2720 0 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 100 0 0 {name=M6 L=1 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 130 0 1 {name=l77 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2680 100 0 0 {name=l78 sig_type=std_logic lab=first_n}
C {lab_pin.sym} 2720 70 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2720 100 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {sinks W/L 28/1 on ibias, 14 uA. L=1
keeps the ibias node light, so the
sinks are on as soon as ibias is} -40 870 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=M7 L=1 W=28 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l81 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 1000 0 0 {name=l82 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 1030 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=M8 L=1 W=28 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l85 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 1100 0 0 {name=l86 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 1130 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1100 0 1 {name=l88 sig_type=std_logic lab=vss}
T {Rz 6.9k (W/L 0.69/13.47): zero near the
second pole} 260 870 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 1000 0 0 {name=RZ1 L=13.47 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 300 970 0 0 {name=l9001 sig_type=std_logic lab=first_p}
C {lab_pin.sym} 300 1030 0 0 {name=l9002 sig_type=std_logic lab=zero_p}
C {lab_pin.sym} 280 1000 0 0 {name=l9003 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 1100 0 0 {name=RZ2 L=13.47 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 300 1070 0 0 {name=l9004 sig_type=std_logic lab=first_n}
C {lab_pin.sym} 300 1130 0 0 {name=l9005 sig_type=std_logic lab=zero_n}
C {lab_pin.sym} 280 1100 0 0 {name=l9006 sig_type=std_logic lab=vss}
T {Cc 1.1 pF: gm1/Cc near 12 MHz at tt,
above 8 MHz at every corner} 560 870 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1000 0 0 {name=CC1 model=cap_mim_m3_1 W=23 L=23 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 970 0 0 {name=l95 sig_type=std_logic lab=zero_p}
C {lab_pin.sym} 600 1030 0 0 {name=l96 sig_type=std_logic lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1100 0 0 {name=CC2 model=cap_mim_m3_1 W=23 L=23 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 1070 0 0 {name=l97 sig_type=std_logic lab=zero_n}
C {lab_pin.sym} 600 1130 0 0 {name=l98 sig_type=std_logic lab=outn}
T {CM sense 2 x 495k (6 units W 0.69 each)} 860 870 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 900 1000 0 0 {name=RS1_1 L=174.06 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 900 970 0 0 {name=l9007 sig_type=std_logic lab=outp}
C {lab_pin.sym} 900 1030 0 0 {name=l9008 sig_type=std_logic lab=rs1_1}
C {lab_pin.sym} 880 1000 0 0 {name=l9009 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 940 1000 0 0 {name=RS1_2 L=174.06 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 940 970 0 0 {name=l9010 sig_type=std_logic lab=rs1_1}
C {lab_pin.sym} 940 1030 0 0 {name=l9011 sig_type=std_logic lab=rs1_2}
C {lab_pin.sym} 920 1000 0 0 {name=l9012 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 980 1000 0 0 {name=RS1_3 L=174.06 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 980 970 0 0 {name=l9013 sig_type=std_logic lab=rs1_2}
C {lab_pin.sym} 980 1030 0 0 {name=l9014 sig_type=std_logic lab=rs1_3}
C {lab_pin.sym} 960 1000 0 0 {name=l9015 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1020 1000 0 0 {name=RS1_4 L=174.06 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1020 970 0 0 {name=l9016 sig_type=std_logic lab=rs1_3}
C {lab_pin.sym} 1020 1030 0 0 {name=l9017 sig_type=std_logic lab=rs1_4}
C {lab_pin.sym} 1000 1000 0 0 {name=l9018 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1060 1000 0 0 {name=RS1_5 L=174.06 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1060 970 0 0 {name=l9019 sig_type=std_logic lab=rs1_4}
C {lab_pin.sym} 1060 1030 0 0 {name=l9020 sig_type=std_logic lab=rs1_5}
C {lab_pin.sym} 1040 1000 0 0 {name=l9021 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1100 1000 0 0 {name=RS1_6 L=174.06 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1100 970 0 0 {name=l9022 sig_type=std_logic lab=rs1_5}
C {lab_pin.sym} 1100 1030 0 0 {name=l9023 sig_type=std_logic lab=cm_sense}
C {lab_pin.sym} 1080 1000 0 0 {name=l9024 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 900 1100 0 0 {name=RS2_1 L=174.06 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 900 1070 0 0 {name=l9025 sig_type=std_logic lab=outn}
C {lab_pin.sym} 900 1130 0 0 {name=l9026 sig_type=std_logic lab=rs2_1}
C {lab_pin.sym} 880 1100 0 0 {name=l9027 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 940 1100 0 0 {name=RS2_2 L=174.06 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 940 1070 0 0 {name=l9028 sig_type=std_logic lab=rs2_1}
C {lab_pin.sym} 940 1130 0 0 {name=l9029 sig_type=std_logic lab=rs2_2}
C {lab_pin.sym} 920 1100 0 0 {name=l9030 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 980 1100 0 0 {name=RS2_3 L=174.06 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 980 1070 0 0 {name=l9031 sig_type=std_logic lab=rs2_2}
C {lab_pin.sym} 980 1130 0 0 {name=l9032 sig_type=std_logic lab=rs2_3}
C {lab_pin.sym} 960 1100 0 0 {name=l9033 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1020 1100 0 0 {name=RS2_4 L=174.06 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1020 1070 0 0 {name=l9034 sig_type=std_logic lab=rs2_3}
C {lab_pin.sym} 1020 1130 0 0 {name=l9035 sig_type=std_logic lab=rs2_4}
C {lab_pin.sym} 1000 1100 0 0 {name=l9036 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1060 1100 0 0 {name=RS2_5 L=174.06 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1060 1070 0 0 {name=l9037 sig_type=std_logic lab=rs2_4}
C {lab_pin.sym} 1060 1130 0 0 {name=l9038 sig_type=std_logic lab=rs2_5}
C {lab_pin.sym} 1040 1100 0 0 {name=l9039 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1100 1100 0 0 {name=RS2_6 L=174.06 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1100 1070 0 0 {name=l9040 sig_type=std_logic lab=rs2_5}
C {lab_pin.sym} 1100 1130 0 0 {name=l9041 sig_type=std_logic lab=cm_sense}
C {lab_pin.sym} 1080 1100 0 0 {name=l9042 sig_type=std_logic lab=vss}
T {200 fF across each sense resistor
cancels the sense node's pole} 1160 870 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1000 0 0 {name=CS1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 970 0 0 {name=l105 sig_type=std_logic lab=cm_sense}
C {lab_pin.sym} 1200 1030 0 0 {name=l106 sig_type=std_logic lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1100 0 0 {name=CS2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 1070 0 0 {name=l107 sig_type=std_logic lab=cm_sense}
C {lab_pin.sym} 1200 1130 0 0 {name=l108 sig_type=std_logic lab=outn}
T {CMFB pair lvt W/L 4/1 in weak
inversion} 1460 870 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1000 0 0 {name=ME1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 970 0 1 {name=l109 sig_type=std_logic lab=cm_dummy}
C {lab_pin.sym} 1480 1000 0 0 {name=l110 sig_type=std_logic lab=cm_sense}
C {lab_pin.sym} 1520 1030 0 1 {name=l111 sig_type=std_logic lab=cm_source_p}
C {lab_pin.sym} 1520 1000 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1100 0 0 {name=ME2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 1070 0 1 {name=l113 sig_type=std_logic lab=cm_error}
C {lab_pin.sym} 1480 1100 0 0 {name=l114 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1520 1130 0 1 {name=l115 sig_type=std_logic lab=cm_source_n}
C {lab_pin.sym} 1520 1100 0 1 {name=l116 sig_type=std_logic lab=vss}
T {RE 270k (3 units W 0.35) between the split tails:
loop crossing 0.7 to 1.0 MHz, 71 deg
or more} 1760 870 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 1000 0 0 {name=RE_1 L=89.37 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 970 0 0 {name=l9043 sig_type=std_logic lab=cm_source_p}
C {lab_pin.sym} 1800 1030 0 0 {name=l9044 sig_type=std_logic lab=re_1}
C {lab_pin.sym} 1780 1000 0 0 {name=l9045 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1840 1000 0 0 {name=RE_2 L=89.37 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1840 970 0 0 {name=l9046 sig_type=std_logic lab=re_1}
C {lab_pin.sym} 1840 1030 0 0 {name=l9047 sig_type=std_logic lab=re_2}
C {lab_pin.sym} 1820 1000 0 0 {name=l9048 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1880 1000 0 0 {name=RE_3 L=89.37 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1880 970 0 0 {name=l9049 sig_type=std_logic lab=re_2}
C {lab_pin.sym} 1880 1030 0 0 {name=l9050 sig_type=std_logic lab=cm_source_n}
C {lab_pin.sym} 1860 1000 0 0 {name=l9051 sig_type=std_logic lab=vss}
T {CMFB diodes lvt W/L 7/2, so the 1:1
copy in MM holds} 2060 870 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 1000 0 0 {name=MD1 L=2 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 1030 0 1 {name=l120 sig_type=std_logic lab=cm_dummy}
C {lab_pin.sym} 2080 1000 0 0 {name=l121 sig_type=std_logic lab=cm_dummy}
C {lab_pin.sym} 2120 970 0 1 {name=l122 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 1000 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 1100 0 0 {name=MD2 L=2 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 1130 0 1 {name=l124 sig_type=std_logic lab=cm_error}
C {lab_pin.sym} 2080 1100 0 0 {name=l125 sig_type=std_logic lab=cm_error}
C {lab_pin.sym} 2120 1070 0 1 {name=l126 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 1100 0 1 {name=l127 sig_type=std_logic lab=vdd}
T {copies the vcm side into the tail
diode} 2360 870 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 1000 0 0 {name=MM L=2 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 1030 0 1 {name=l128 sig_type=std_logic lab=cm_gate}
C {lab_pin.sym} 2380 1000 0 0 {name=l129 sig_type=std_logic lab=cm_error}
C {lab_pin.sym} 2420 970 0 1 {name=l130 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 1000 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1100 0 0 {name=MK1 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1070 0 1 {name=l132 sig_type=std_logic lab=cm_error}
C {lab_pin.sym} 2380 1100 0 0 {name=l133 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2420 1130 0 1 {name=l134 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 1100 0 1 {name=l135 sig_type=std_logic lab=vss}
T {POWER-DOWN: every mirror gate to its off rail, first stage and outputs held, so the wake-up starts from one state} 0 1330 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1430 0 0 {name=MXI L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 20 1400 0 1 {name=l9500 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 1430 0 0 {name=l9501 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 1460 0 1 {name=l9502 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1430 0 1 {name=l9503 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1430 0 0 {name=MXT L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 220 1400 0 1 {name=l9510 sig_type=std_logic lab=cm_gate}
C {lab_pin.sym} 180 1430 0 0 {name=l9511 sig_type=std_logic lab=pd}
C {lab_pin.sym} 220 1460 0 1 {name=l9512 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1430 0 1 {name=l9513 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1430 0 0 {name=MXOP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 420 1400 0 1 {name=l9520 sig_type=std_logic lab=outp}
C {lab_pin.sym} 380 1430 0 0 {name=l9521 sig_type=std_logic lab=pd}
C {lab_pin.sym} 420 1460 0 1 {name=l9522 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1430 0 1 {name=l9523 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1430 0 0 {name=MXON L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 620 1400 0 1 {name=l9530 sig_type=std_logic lab=outn}
C {lab_pin.sym} 580 1430 0 0 {name=l9531 sig_type=std_logic lab=pd}
C {lab_pin.sym} 620 1460 0 1 {name=l9532 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1430 0 1 {name=l9533 sig_type=std_logic lab=vss}
T {NMOS 0.42/0.15: static pulls, least junction on the nodes} 0 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1630 0 0 {name=MXL L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 20 1600 0 1 {name=l9540 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1630 0 0 {name=l9541 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 20 1660 0 1 {name=l9542 sig_type=std_logic lab=load_bias}
C {lab_pin.sym} 20 1630 0 1 {name=l9543 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 1630 0 0 {name=MXE L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 220 1600 0 1 {name=l9550 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 1630 0 0 {name=l9551 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 220 1660 0 1 {name=l9552 sig_type=std_logic lab=cm_error}
C {lab_pin.sym} 220 1630 0 1 {name=l9553 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 1630 0 0 {name=MXFP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 420 1600 0 1 {name=l9560 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 1630 0 0 {name=l9561 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 420 1660 0 1 {name=l9562 sig_type=std_logic lab=first_p}
C {lab_pin.sym} 420 1630 0 1 {name=l9563 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 1630 0 0 {name=MXFN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 620 1600 0 1 {name=l9570 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 1630 0 0 {name=l9571 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 620 1660 0 1 {name=l9572 sig_type=std_logic lab=first_n}
C {lab_pin.sym} 620 1630 0 1 {name=l9573 sig_type=std_logic lab=vdd}
T {PMOS 0.42/0.15, the same} 0 1680 0 0 0.2 0.2 {}
