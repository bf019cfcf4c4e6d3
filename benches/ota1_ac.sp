OTA1 in integrator 1 with its real load: gain, loop gains and margins

.include spice/integ1.spice
.include spice/integ2.spice
.include spice/wires.spice

* SUPPLIES AND BIAS
.param bias_current=5u
vsup vdd 0 {vdd}
vdut vdd vdd_ota1 0
vground vss 0 0
iota1 vdd ib1 {bias_current}
rota1 vdd ib1 10meg
iota2 vdd ib2 {bias_current}
rota2 vdd ib2 10meg

* The step on OTA1's vcm pin alone checks that the whole CM system settles.
vcmstep cm1src 0 dc {vcm} ac 0 pulse({vcm} {vcm+0.02} 1u 10n 10n 1 2)
rcm1 cm1src vcm1 1k
vcmfix cm2src 0 {vcm}
rcm2 cm2src vcm2 1k

* TRIM CODE 16
vtrimhigh trimhigh 0 {vdd}
rtrim4 trimhigh trim4 1k
rtrim3 vss trim3 1k
rtrim2 vss trim2 1k
rtrim1 vss trim1 1k
rtrim0 vss trim0 1k

* DAC SWITCHES IN THE RZ STATE, COMPARATOR EVALUATING
vrefp vrefp0 0 {vrefp}
vrefn vrefn0 0 {vrefn}
rrefp vrefp0 vrefp 50
rrefn vrefn0 vrefn 50
vlogichigh logichigh 0 {vdd}
rpd vss pd 1k
rpdb logichigh pdb 1k
rrz logichigh rz 1k
rrzb vss rzb 1k
rup vss up 1k
rdn vss dn 1k
rupb logichigh upb 1k
rdnb logichigh dnb 1k
rclk logichigh clk 1k

* INPUTS AT MID-RAIL
vinp vinp0 0 {vcm}
vinn vinn0 0 {vcm}
rinp vinp0 vinp 50
rinn vinn0 vinn 50

* INTEGRATOR 1
* Wire loads as in integ1
x1rc vinp vinn dac1p dac1n sump sumn int1p int1n vss int1_rc
x1wires int1p int1n sump sumn dac1p dac1n vss integ1_wires
xdac1 vdd vss vrefp vrefn dac1p dac1n up upb dn dnb rz rzb dac_sw
* ota1_cut is the corner's ota1 with the gate of its CM sense device on a port of its own,
* written beside this deck by lahmon.loopbench.
xota1 vdd_ota1 vss gate1p gate1n int1p int1n vcm1 ib1 trim4 trim3 trim2 trim1 trim0 pd pdb
+ sense1 sense_gate1 ota1_cut

* LOOP BREAK AT OTA1'S GATES
* Series sources carry the voltage injection and the shunt sources the current injection,
* differential or common-mode by their phases. The common-mode runs measure the loop through
* Ci1, the summing nodes and the pair's tail with the CMFB working.
vbreakp gate1n sump dc 0 ac 1
vbreakn gate1p sumn dc 0 ac 1 180
ibreakp 0 gate1n dc 0 ac 0
ibreakn 0 gate1p dc 0 ac 0 180

* CMFB BREAK AT THE SENSE DEVICE'S GATE
* With the gates on the summing nodes, the loop through Ci1 and the tail stays closed inside
* the CMFB loop. That loop is positive, so the CMFB loop's phase rises by 360 deg below unity.
vsense sense_gate1 sense1 dc 0 ac 0
isense 0 sense_gate1 dc 0 ac 0

* Ci1 has no DC path, so the integrator is closed at DC only, through 1 GH from a source that
* follows the differential output. The sum nodes' CM stays at vcm, as Rin1 holds it in the
* modulator; closing the CM through the outputs too would admit a dead state with the pair off.
eclose1p close1p 0 vol='{vcm} + (v(int1p) - v(int1n)) / 2'
eclose1n close1n 0 vol='{vcm} - (v(int1p) - v(int1n)) / 2'
lclose1p close1p sump 1e9
lclose1n close1n sumn 1e9

* INTEGRATOR 2
* Wire loads as in integ2. With clk high the comparator's pair conducts, its larger input load.
x2rc int1p int1n dac2p dac2n sum2p sum2n int2p int2n vss int2_rc
x2wires int2p int2n sum2p sum2n dac2p dac2n vss integ2_wires
xdac2 vdd vss vrefp vrefn dac2p dac2n up upb dn dnb rz rzb dac_sw
xota2 vdd vss sum2n sum2p int2p int2n vcm2 ib2 pd pdb ota2

* DC closure as for integrator 1
eclose2p close2p 0 vol='{vcm} + (v(int2p) - v(int2n)) / 2'
eclose2n close2n 0 vol='{vcm} - (v(int2p) - v(int2n)) / 2'
lclose2p close2p sum2p 1e9
lclose2n close2n sum2n 1e9
xcomp vdd vss int2p int2n clk q qb comp
* The comparator starts decided, as it is through most of a high clock phase. Balanced, the drawn
* ota2's own asymmetry snapped it to a decision in the step's first 70 ns at ss_cold, an edge
* that the transient could not follow.
.nodeset v(xcomp.ol)=0 v(xcomp.or)={vdd}

* TAIL REPLICA
* One tail finger outside the OTA, with its gate and drain copied from cm_gate and tail by
* controlled sources, so it draws nothing from the OTA and its vdsat is a tail finger's. The
* tail's own device is never probed, because an extracted netlist renames it.
ereplica_gate replica_gate 0 xota1.cm_gate 0 1
ereplica_drain replica_drain 0 xota1.tail 0 1
xreplica replica_drain replica_gate vss vss sky130_fd_pr__nfet_01v8 L=1 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
+ nrd=0.0414 nrs=0.0414 sa=0 sb=0 sd=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* OPERATING POINT
op
let tail_margin_v = v(xota1.tail) - v(vss) - @m.xreplica.msky130_fd_pr__nfet_01v8[vdsat]
let idd_ua = 1e6 * (i(vdut) + @iota1[current] + (v(vdd) - v(ib1)) / 10e6)
echo "tail_margin_v = $&tail_margin_v"
echo "idd_ua = $&idd_ua"

* DIFFERENTIAL LOOP, VOLTAGE AND CURRENT INJECTION
ac dec 20 1 1g
alter vbreakp acmag=0
alter vbreakn acmag=0
alter ibreakp acmag=1
alter ibreakn acmag=1
ac dec 20 1 1g
alter ibreakp acmag=0
alter ibreakn acmag=0

* CMFB LOOP, VOLTAGE AND CURRENT INJECTION
alter vsense acmag=1
ac dec 20 1 1g
alter vsense acmag=0
alter isense acmag=1
ac dec 20 1 1g
alter isense acmag=0

* INPUT CM LOOP THROUGH CI1, CMFB ACTIVE
alter vbreakn acphase=0
alter ibreakn acphase=0
alter vbreakp acmag=1
alter vbreakn acmag=1
ac dec 20 1 1g
alter vbreakp acmag=0
alter vbreakn acmag=0
alter ibreakp acmag=1
alter ibreakn acmag=1
ac dec 20 1 1g

let dm_v = (ac1.v(gate1n) - ac1.v(gate1p)) / 2
let dm_i = (ac2.i(vbreakp) - ac2.i(vbreakn)) / 2
let ota_in = ac1.v(gate1p) - ac1.v(gate1n)
let ota_out = ac1.v(int1p) - ac1.v(int1n)
let sense_v = ac3.v(sense_gate1)
let sense_i = ac4.i(vsense)
let cm_v = (ac5.v(gate1n) + ac5.v(gate1p)) / 2
let cm_i = (ac6.i(vbreakp) + ac6.i(vbreakn)) / 2
wrdata loopgain.txt dm_v dm_i ota_in ota_out sense_v sense_i cm_v cm_i

* CM STEP
* 1 GH stalls the transient's timestep control; 10 kH is just as open within 8 us.
alter lclose1p=1e4
alter lclose1n=1e4
alter lclose2p=1e4
alter lclose2n=1e4
tran 5n 8u
let cm_in = v(vcm1)
let cm_out = (v(int1p) + v(int1n)) / 2
wrdata cmstep.txt cm_in cm_out
.endc
.end
