OTA2 in int2_rc alone: differential and common-mode loops of the drawn integrator

.include spice/wires.spice

* SUPPLY AND BIAS
.param bias_current=5u
vsup vdd 0 {vdd}
vground vss 0 0
iota2 vdd ibias {bias_current}
rota2 vdd ibias 10meg

* The CM runs drive OTA2's vcm pin alone; the step checks that the whole CM system settles.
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
xota vdd vss gatep gaten outp outn vcm ibias pd pdb ota2
ccompp outp vss 50f
ccompn outn vss 50f

* LOOP BREAK AT OTA2'S GATES
* Series sources carry the voltage injection and the shunt sources the current injection,
* differential or common-mode by their phases. The CMFB runs hold the gates with 1 F behind
* 1 GH, so Ci2 keeps its real load while the path from the sum nodes into the pair's tail is
* open.
vbreakp gaten holdn dc 0 ac 1
vbreakn gatep holdp dc 0 ac 1 180
ibreakp 0 gaten dc 0 ac 0
ibreakn 0 gatep dc 0 ac 0 180
lholdp holdn sump 1p
lholdn holdp sumn 1p
choldp holdn 0 1f
choldn holdp 0 1f

* CM current into the outputs, the CM runs' second excitation
ioutp 0 outp dc 0 ac 0
ioutn 0 outn dc 0 ac 0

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

* CMFB LOOP, VCM AND OUTPUT CM CURRENT, GATES HELD
alter lholdp=1e9
alter lholdn=1e9
alter choldp=1
alter choldn=1
alter vcmstep acmag=1
ac dec 20 1 1g
alter vcmstep acmag=0
alter ioutp acmag=1
alter ioutn acmag=1
ac dec 20 1 1g
alter ioutp acmag=0
alter ioutn acmag=0
alter lholdp=1p
alter lholdn=1p
alter choldp=1f
alter choldn=1f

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
let cm_a_sense = ac3.v(xota.cm_sense)
let cm_a_error = ac3.v(xota.cm_error)
let cm_b_sense = ac4.v(xota.cm_sense)
let cm_b_error = ac4.v(xota.cm_error)
let cm_v = (ac5.v(gaten) + ac5.v(gatep)) / 2
let cm_i = (ac6.i(vbreakp) + ac6.i(vbreakn)) / 2
wrdata loopgain.txt dm_v dm_i ota_in ota_out cm_a_sense cm_a_error cm_b_sense cm_b_error cm_v cm_i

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
