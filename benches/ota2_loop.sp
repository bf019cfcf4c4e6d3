OTA2 in int2_rc alone: differential and common-mode loops of the drawn integrator

.include spice/wires.spice

* SUPPLY AND BIAS
.param bias_current=5u
vsup vdd 0 {vdd}
vground vss 0 0
iota2 vdd ibias {bias_current}
rota2 vdd ibias 10meg

* The step on OTA2's vcm pin alone checks that the whole CM system settles.
vcmstep cmsrc 0 dc {vcm} ac 0 pulse({vcm} {vcm+0.02} 1u 10n 10n 1 2)
rcm cmsrc vcm 1k

* AWAKE
rpd vss pd 1k
rpdb vdd pdb 1k

* INTEGRATOR 1 OUTPUTS AT MID-RAIL
vint1p int1p 0 {vcm}
vint1n int1n 0 {vcm}

* DAC ENDS IN RZ
* 2.5 kohm between the DAC ends stands for the rz short at ss_cold.
rrz dacp dacn 2.5k

* INTEGRATOR 2
* Wire loads as in integ2. The comparator is absent, so its inputs are 50 fF each: 47 fF was
* simulated on the comparator's schematic at tt with clk high, where its pair conducts.
xrc int1p int1n dacp dacn sump sumn outp outn vss int2_rc
xwires outp outn sump sumn dacp dacn vss integ2_wires
* ota2_cut is the corner's ota2 with the gate of its CM sense device on a port of its own,
* written beside this deck by lahmon.loopbench.
xota vdd vss gatep gaten outp outn vcm ibias pd pdb sense sense_gate ota2_cut
ccompp outp vss 50f
ccompn outn vss 50f

* LOOP BREAK AT OTA2'S GATES
* Series sources carry the voltage injection and the shunt sources the current injection,
* differential or common-mode by their phases.
vbreakp gaten sump dc 0 ac 1
vbreakn gatep sumn dc 0 ac 1 180
ibreakp 0 gaten dc 0 ac 0
ibreakn 0 gatep dc 0 ac 0 180

* CMFB BREAK AT THE SENSE DEVICE'S GATE
* With the gates on the summing nodes, the loop through Ci2 and the tail stays closed inside
* the CMFB loop. That loop is positive, so the CMFB loop's phase rises by 360 deg below unity.
vsense sense_gate sense dc 0 ac 0
isense 0 sense_gate dc 0 ac 0

* The integrator has no DC path through Ci2, so it is closed at DC only, through 1 GH from a
* source that follows its differential output. The sum nodes' CM stays at vcm, as Rin2 holds it.
eclosep closep 0 vol='{vcm} + (v(outp) - v(outn)) / 2'
eclosen closen 0 vol='{vcm} - (v(outp) - v(outn)) / 2'
lclosep closep sump 1e9
lclosen closen sumn 1e9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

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

* INPUT CM LOOP THROUGH CI2, CMFB ACTIVE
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

let dm_v = (ac1.v(gaten) - ac1.v(gatep)) / 2
let dm_i = (ac2.i(vbreakp) - ac2.i(vbreakn)) / 2
let ota_in = ac1.v(gatep) - ac1.v(gaten)
let ota_out = ac1.v(outp) - ac1.v(outn)
let sense_v = ac3.v(sense_gate)
let sense_i = ac4.i(vsense)
let cm_v = (ac5.v(gaten) + ac5.v(gatep)) / 2
let cm_i = (ac6.i(vbreakp) + ac6.i(vbreakn)) / 2
wrdata loopgain.txt dm_v dm_i ota_in ota_out sense_v sense_i cm_v cm_i

* CM STEP
* 1 GH stalls the transient's timestep control; 10 kH is just as open within 8 us.
alter lclosep=1e4
alter lclosen=1e4
tran 5n 8u
let cm_in = v(vcm)
let cm_out = (v(outp) + v(outn)) / 2
wrdata cmstep.txt cm_in cm_out
.endc
.end
