v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -100 80 120 {}
T {@symname} -40 -125 0 0 0.3 0.3 {}
T {@name} -40 125 0 0 0.2 0.2 {}
L 7 100 -80 80 -80 {}
B 5 97.5 -82.5 102.5 -77.5 {name=vdd dir=inout}
T {vdd} 75 -86 0 1 0.2 0.2 {}
L 7 100 -60 80 -60 {}
B 5 97.5 -62.5 102.5 -57.5 {name=vss dir=inout}
T {vss} 75 -66 0 1 0.2 0.2 {}
L 7 -100 -80 -80 -80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=clk dir=in}
T {clk} -75 -86 0 0 0.2 0.2 {}
L 7 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=q dir=in}
T {q} -75 -66 0 0 0.2 0.2 {}
L 7 100 -40 80 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=up dir=out}
T {up} 75 -46 0 1 0.2 0.2 {}
L 7 100 -20 80 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=upb dir=out}
T {upb} 75 -26 0 1 0.2 0.2 {}
L 7 100 0 80 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=dn dir=out}
T {dn} 75 -6 0 1 0.2 0.2 {}
L 7 100 20 80 20 {}
B 5 97.5 17.5 102.5 22.5 {name=dnb dir=out}
T {dnb} 75 14 0 1 0.2 0.2 {}
L 7 100 40 80 40 {}
B 5 97.5 37.5 102.5 42.5 {name=rz dir=out}
T {rz} 75 34 0 1 0.2 0.2 {}
L 7 100 60 80 60 {}
B 5 97.5 57.5 102.5 62.5 {name=rzb dir=out}
T {rzb} 75 54 0 1 0.2 0.2 {}
L 7 100 80 80 80 {}
B 5 97.5 77.5 102.5 82.5 {name=dout dir=out}
T {dout} 75 74 0 1 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=pd dir=in}
L 7 -100 -40 -80 -40 {}
T {pd} -75 -46 0 0 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=clkc dir=out}
L 7 80 100 100 100 {}
T {clkc} 75 94 0 1 0.2 0.2 {}
