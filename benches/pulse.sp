* Lahmon pulse: the loop filter's response to one DAC pulse, rzlogic's q forced and both inputs at vcm

.include spice/integ1.spice
.include spice/integ2.spice
.include spice/wires.spice
.include benches/host_sources.sp

* OPEN LOOP
* The comparator still loads int2 and takes its clock, and its decision leaves on qcomp. rzlogic's
* q comes from the bench through 1 kohm, as from the comparator's SR latch.
.subckt lahmon_open vdd vss vinp vinn vrefp vrefn ibias clk trim4 trim3 trim2 trim1 trim0 pd dout qset qcomp
xbias vdd vss ibias vrefp vrefn vcm ib_ota1 ib_ota2 pd pdb bias
xint1 vdd vss vinp vinn dac1p dac1n int1p int1n vcm ib_ota1 trim4 trim3 trim2 trim1 trim0 pd pdb integ1
xint2 vdd vss int1p int1n dac2p dac2n int2p int2n vcm ib_ota2 pd pdb integ2
xdac1 vdd vss vrefp vrefn dac1n dac1p up upb dn dnb rz rzb dac_sw
xdac2 vdd vss vrefp vrefn dac2p dac2n up upb dn dnb rz rzb dac_sw
xcomp vdd vss int2p int2n clkc qcomp qbcomp comp
xrz vdd vss clk q up upb dn dnb rz rzb dout pd clkc rzlogic
rq qset q 1k
.ends lahmon_open

xdut vdd 0 vinp vinn vrefp vrefn ibias clk trim4 trim3 trim2 trim1 trim0 pd dout qset qcomp lahmon_open
cdout dout 0 50f

.include benches/host_wires.sp

* INPUTS AT VCM
vinp inp_host 0 pwl(0 0 {tramp} {vcm})
rinp inp_host vinp 100
vinn inn_host 0 pwl(0 0 {tramp} {vcm})
rinn inn_host vinn 100

* BIT PATTERN
* The loop runs closed through the start-up, so both integrators start the pattern near zero, and
* opens at clock nopen. From there bit k sets the DAC pulse of clock k: 1 at even k and 0 at odd k,
* with bit nflip inverted when flip=1. q steps 0.2 ns after each rising edge, before rzlogic
* latches it.
.param nopen=20 nflip=22 clocks=31 flip=0
.param tq={tfirst+tedge/2+0.2n}
.csparam nopen={nopen}
.csparam nflip={nflip}
.csparam clocks={clocks}
.csparam tstop={tfirst+tedge/2+(clocks+0.25)*tclk}
vsel sel_s 0 pwl(0 0 {tq+nopen*tclk} 0 {tq+nopen*tclk+0.1n} 1)
valt alt_s 0 pulse(0 1 {tq} 0.1n 0.1n {tclk-0.1n} {2*tclk})
vfl fl_s 0 pulse(0 1 {tq+nflip*tclk} 0.1n 0.1n {tclk-0.1n} {clocks*tclk})
bq qs 0 v = v(sel) * {vdd} * (v(alt) + {flip}*v(fl) - 2*{flip}*v(alt)*v(fl)) + (1 - v(sel)) * v(qcomp)
rqs qs qset 1
* The select and pattern nodes reach bq through 1 ohm: with bq reading a node that a source alone
* drives, ngspice-45 crawled through the first microsecond for minutes (design notes).
rsel sel_s sel 1
ralt alt_s alt 1
rfl fl_s fl 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(xdut.int1p) v(xdut.int1n) v(xdut.int2p) v(xdut.int2n)
* The pattern once as it is and once with bit nflip inverted
tran 5n $&tstop 0 10n
linearize
let clk = v(clk)
let int1p = v(xdut.int1p)
let int1n = v(xdut.int1n)
let int2p = v(xdut.int2p)
let int2n = v(xdut.int2n)
wrdata pulse0.txt clk int1p int1n int2p int2n
alterparam flip = 1
reset
tran 5n $&tstop 0 10n
linearize
let clk = v(clk)
let int1p = v(xdut.int1p)
let int1n = v(xdut.int1n)
let int2p = v(xdut.int2p)
let int2n = v(xdut.int2n)
wrdata pulse1.txt clk int1p int1n int2p int2n
echo "vdd = $&supply" > params.txt
echo "fclk = 2e6" >> params.txt
echo "t_first = $&tfirst" >> params.txt
echo "n_open = $&nopen" >> params.txt
echo "n_flip = $&nflip" >> params.txt
echo "n_clocks = $&clocks" >> params.txt
.endc
.end
