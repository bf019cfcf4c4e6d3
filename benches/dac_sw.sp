dac_sw: rzlogic and two dac_sw cells into integrator 1 and 2 DAC resistors, summing nodes held at vcm

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vss vss 0 0
vrp vrefp 0 {vrefp}
vrn vrefn 0 {vrefn}
vcm cm 0 {vcm}

* CLOCK AND BIT PATTERN
* clk rises at 50.5 ns + k*500 ns (50 % points), q changes 5 ns after each rising edge
vclk clks 0 pulse(0 {vdd} 50n 1n 1n 249n 500n)
rclk clks clk 50
vbits bits 0 pwl(0 1 555.5n 1 556.5n 0 1055.5n 0 1056.5n 0 1555.5n 0 1556.5n 1 2055.5n 1 2056.5n 1
+ 2555.5n 1 2556.5n 0 3055.5n 0 3056.5n 1 3555.5n 1 3556.5n 0 4055.5n 0 4056.5n 0 4555.5n 0 4556.5n 1)
eq qs 0 bits 0 {vdd}
rq qs q 1k

* DEVICE UNDER TEST
xlogic vdd vss clk q up upb dn dnb rz rzb dout pd clkc rzlogic
rpd vss pd 1k
vddc vddc 0 {vdd}
xclkload vddc vss cm cm clkc cq cqb comp
cdout dout 0 50f
xsw1 vdd vss vrefp vrefn dacp1 dacn1 up upb dn dnb rz rzb dac_sw
xsw2 vdd vss vrefp vrefn dacp2 dacn2 up upb dn dnb rz rzb dac_sw
xrc1 cm cm dacp1 dacn1 sump1 sumn1 cm cm vss int1_rc
xrc2 cm cm dacp2 dacn2 sump2 sumn2 cm cm vss int2_rc
vsump1 sump1 0 {vcm}
vsumn1 sumn1 0 {vcm}
vsump2 sump2 0 {vcm}
vsumn2 sumn2 0 {vcm}

* IDEAL PULSES, SAME TIMING
* The ideal DAC fills the clk low half exactly, with the clk's own 1 ns edges.
bidealp ip 0 v = {vcm} + (2*v(bits) - 1)*({vrefp} - {vrefn})/2*(1 - v(clks)/{vdd})
bidealn in 0 v = {vcm} - (2*v(bits) - 1)*({vrefp} - {vrefn})/2*(1 - v(clks)/{vdd})
xideal1 cm cm ip in isump1 isumn1 cm cm vss int1_rc
xideal2 cm cm ip in isump2 isumn2 cm cm vss int2_rc
visump1 isump1 0 {vcm}
visumn1 isumn1 0 {vcm}
visump2 isump2 0 {vcm}
visumn2 isumn2 0 {vcm}

* STATIC SWITCHES
* Each switch carries 10 mV at its own reference, so R = 10 mV / I.
xsup vdd vss vrefp vrefn sup sun vdd vss vss vdd vss vdd dac_sw
vsup sup 0 {vrefp - 0.01}
vsun sun 0 {vrefn + 0.01}
xsdn vdd vss vrefp vrefn sdp sdn vss vdd vdd vss vss vdd dac_sw
vsdp sdp 0 {vrefn + 0.01}
vsdn sdn 0 {vrefp - 0.01}
xsrz vdd vss vrefp vrefn szp szn vss vdd vss vdd vdd vss dac_sw
vszp szp 0 {vcm + 0.005}
vszn szn 0 {vcm - 0.005}

.control
set num_threads=1
save i(vsump1) i(vsumn1) i(vsump2) i(vsumn2) i(visump1) i(visumn1) i(visump2) i(visumn2)
+ i(vsup) i(vsun) i(vsdp) i(vsdn) i(vszp) up upb dn dnb rz rzb clk
tran 0.5n 5.06u

* SWITCH RESISTANCE
meas tran isup find i(vsup) at=5u > /dev/null
meas tran isun find i(vsun) at=5u > /dev/null
meas tran isdp find i(vsdp) at=5u > /dev/null
meas tran isdn find i(vsdn) at=5u > /dev/null
meas tran iszp find i(vszp) at=5u > /dev/null
let rup = 0.01/abs(isup)
let run = 0.01/abs(isun)
let rdp = 0.01/abs(isdp)
let rdn = 0.01/abs(isdn)
let rref = vector(4)
let rref[0] = rup
let rref[1] = run
let rref[2] = rdp
let rref[3] = rdn
let ref_switch_ohm = vecmax(rref)
let ref_mismatch_ohm = vecmax(rref) - vecmin(rref)
let rz_ohm = 0.01/abs(iszp)

* CHARGE PER PULSE
* Windows open 20 ns before each falling clk edge (300.5 ns + k*500 ns), pulses 2 to 8.
let qdiff1 = (i(vsump1) - i(vsumn1))/2
let qdiff2 = (i(vsump2) - i(vsumn2))/2
let qideal1 = (i(visump1) - i(visumn1))/2
let qideal2 = (i(visump2) - i(visumn2))/2
meas tran q1k2 integ qdiff1 from=1280.5n to=1780.5n > /dev/null
meas tran q1k3 integ qdiff1 from=1780.5n to=2280.5n > /dev/null
meas tran q1k4 integ qdiff1 from=2280.5n to=2780.5n > /dev/null
meas tran q1k5 integ qdiff1 from=2780.5n to=3280.5n > /dev/null
meas tran q1k6 integ qdiff1 from=3280.5n to=3780.5n > /dev/null
meas tran q1k7 integ qdiff1 from=3780.5n to=4280.5n > /dev/null
meas tran q1k8 integ qdiff1 from=4280.5n to=4780.5n > /dev/null
meas tran i1k2 integ qideal1 from=1280.5n to=1780.5n > /dev/null
meas tran i1k3 integ qideal1 from=1780.5n to=2280.5n > /dev/null
meas tran i1k4 integ qideal1 from=2280.5n to=2780.5n > /dev/null
meas tran i1k5 integ qideal1 from=2780.5n to=3280.5n > /dev/null
meas tran i1k6 integ qideal1 from=3280.5n to=3780.5n > /dev/null
meas tran i1k7 integ qideal1 from=3780.5n to=4280.5n > /dev/null
meas tran i1k8 integ qideal1 from=4280.5n to=4780.5n > /dev/null
meas tran q2k2 integ qdiff2 from=1280.5n to=1780.5n > /dev/null
meas tran q2k3 integ qdiff2 from=1780.5n to=2280.5n > /dev/null
meas tran q2k4 integ qdiff2 from=2280.5n to=2780.5n > /dev/null
meas tran q2k5 integ qdiff2 from=2780.5n to=3280.5n > /dev/null
meas tran q2k6 integ qdiff2 from=3280.5n to=3780.5n > /dev/null
meas tran q2k7 integ qdiff2 from=3780.5n to=4280.5n > /dev/null
meas tran q2k8 integ qdiff2 from=4280.5n to=4780.5n > /dev/null
meas tran i2k2 integ qideal2 from=1280.5n to=1780.5n > /dev/null
meas tran i2k3 integ qideal2 from=1780.5n to=2280.5n > /dev/null
meas tran i2k4 integ qideal2 from=2280.5n to=2780.5n > /dev/null
meas tran i2k5 integ qideal2 from=2780.5n to=3280.5n > /dev/null
meas tran i2k6 integ qideal2 from=3280.5n to=3780.5n > /dev/null
meas tran i2k7 integ qideal2 from=3780.5n to=4280.5n > /dev/null
meas tran i2k8 integ qideal2 from=4280.5n to=4780.5n > /dev/null
let err1 = vector(7)
let err2 = vector(7)
let err1[0] = q1k2/i1k2 - 1
let err1[1] = q1k3/i1k3 - 1
let err1[2] = q1k4/i1k4 - 1
let err1[3] = q1k5/i1k5 - 1
let err1[4] = q1k6/i1k6 - 1
let err1[5] = q1k7/i1k7 - 1
let err1[6] = q1k8/i1k8 - 1
let err2[0] = q2k2/i2k2 - 1
let err2[1] = q2k3/i2k3 - 1
let err2[2] = q2k4/i2k4 - 1
let err2[3] = q2k5/i2k5 - 1
let err2[4] = q2k6/i2k6 - 1
let err2[5] = q2k7/i2k7 - 1
let err2[6] = q2k8/i2k8 - 1
let charge_err_pct = 100*vecmax(err1)
if abs(vecmin(err1)) > abs(vecmax(err1))
  let charge_err_pct = 100*vecmin(err1)
end
let charge_err2_pct = 100*vecmax(err2)
if abs(vecmin(err2)) > abs(vecmax(err2))
  let charge_err2_pct = 100*vecmin(err2)
end

echo "ref_switch_ohm = $&ref_switch_ohm"
echo "ref_mismatch_ohm = $&ref_mismatch_ohm"
echo "rz_ohm = $&rz_ohm"
echo "charge_err_pct = $&charge_err_pct"
echo "charge_err2_pct = $&charge_err2_pct"
.endc
.end
