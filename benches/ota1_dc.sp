OTA1 inside int1_rc alone: DC gain with its own load

.include spice/wires.spice

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
iota1 vdd ibias 5u
rota1 vdd ibias 10meg
vcmsrc cmsrc 0 {vcm}
rcm cmsrc vcm 1k

* TRIM CODE 16
vtrimhigh trimhigh 0 {vdd}
rtrim4 trimhigh trim4 1k
rtrim3 0 trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k

* AWAKE
rpd 0 pd 1k
rpdb vdd pdb 1k

* DAC ENDS IN RZ
* 2.5 kohm between the DAC ends stands for the rz short at ss_cold, centred on vcm.
rrzp dacp cmsrc 1.25k
rrzn dacn cmsrc 1.25k

* INPUTS
* Each input is driven through 100 ohm. The drive follows the output through 1 GH, which
* servoes the output's offset out at DC only, and 1 F passes the test signal.
eservop servop cmsrc vol='(v(outp) - v(outn)) / 2'
eservon servon cmsrc vol='(v(outn) - v(outp)) / 2'
lservop servop drivep 1e9
lservon servon driven 1e9
vtestp testp 0 dc 0 ac 0.5
vtestn testn 0 dc 0 ac 0.5 180
ctestp testp drivep 1
ctestn testn driven 1
rsourcep drivep inp 100
rsourcen driven inn 100

* INTEGRATOR 1
xrc inp inn dacp dacn sump sumn outp outn 0 int1_rc
xota vdd 0 sumn sump outp outn vcm ibias trim4 trim3 trim2 trim1 trim0 pd pdb ota1
xwires outp outn sump sumn dacp dacn 0 integ1_wires

.control
set num_threads=1
op
ac dec 10 0.1 10
let gain = db((v(outp) - v(outn)) / (v(sumn) - v(sump)))
meas ac gain_db find gain at=1
.endc
.end
