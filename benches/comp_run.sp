* comp bench run, its gate-line loads included by the deck

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vss vss 0 0
vrp vrefp 0 {vrefp}
vrn vrefn 0 {vrefn}
vcm cm 0 {vcm}

* CLOCK
* clk rises at 50.5 ns + k*500 ns (50 % points)
vclk clks 0 pulse(0 {vdd} 50n 1n 1n 249n 500n)
rclk clks clk 50

* OFFSET SEARCH
* A bench-side successive approximation finds the trip point in the first 14 cycles: in each low
* phase the tracking node steps against the last decision, by 20 mV in the first and half as much in
* each one after. It is frozen at the rising edge of cycle 14.
ctrack track 0 1p
rtrack track 0 1e12
btrack 0 track i = -1p*0.04/pow(2, floor((time - 175e-9)/500e-9) + 1)/250e-9
+ * (2*v(q)/{vdd} - 1) * (1 - v(clks)/{vdd}) * u(7050e-9 - time) * u(time - 175e-9)

* TEST INPUTS
* From cycle 14 on, the input steps from the trip point by +0.8 V, -1 mV, -0.8 V, +1 mV, -1 mV,
* +1 mV, +0.8 V and -1 mV, each set 10 ns after the previous falling edge. Both sides come through
* 5 kohm, the estimated OTA2 output impedance.
vstep step 0 pwl(0 0 6810.5n 0 6811.5n 0.8 7310.5n 0.8 7311.5n -0.001 7810.5n -0.001 7811.5n -0.8
+ 8310.5n -0.8 8311.5n 0.001 8810.5n 0.001 8811.5n -0.001 9310.5n -0.001 9311.5n 0.001 9810.5n 0.001
+ 9811.5n 0.8 10310.5n 0.8 10311.5n -0.001)
binp inps 0 v = {vcm} + (v(track) + v(step))/2
binn inns 0 v = {vcm} - (v(track) + v(step))/2
rinp inps inp 5k
rinn inns inn 5k

* DEVICE UNDER TEST AND ITS LOAD
* The comparator is clocked by rzlogic, and its delays are read from the top's clk.
xcomp vddc vss inp inn clkc q qb comp
xlogic vdd vss clk q up upb dn dnb rz rzb dout pd clkc rzlogic
rpd vss pd 1k
cdout dout 0 50f

.control
set num_threads=1
save vdd clk q qb dout track i(vddc)
* A 2 ns ceiling on the step, where the print step alone held it at 0.25 ns: the step control still
* follows every edge, the figures moved by 1 ps at tt, and a run takes a quarter of the time.
tran 0.25n 11.1u 0 2n

* DECISIONS
* Cycles 15, 17, 18, 19 and 21 take 1 mV of the sign opposite to the last decision, so q toggles at
* each of their rising edges. A measure that fails keeps its sentinel of -1, which is caught below.
let half = v(vdd)[0]/2
let delays = vector(5)
let douts = vector(5)
let wrong = 0
let failed = 0
let n = 0
foreach k 15 17 18 19 21
  let tedge = 40e-9 + 500e-9*$k
  let tsample = tedge + 100e-9
  let expect = 0
  set move = fall
  if $k = 17 or $k = 19
    let expect = 1
    set move = rise
  end
  let clkrise = -1
  let qmove = -1
  let qlevel = -1
  let doutmove = -1
  meas tran clkrise when v(clk)=$&half rise=1 td=$&tedge > /dev/null
  meas tran qmove when v(q)=$&half $move=1 td=$&tedge > /dev/null
  meas tran qlevel find v(q) at=$&tsample > /dev/null
  meas tran doutmove when v(dout)=$&half $move=1 td=$&tedge > /dev/null
  if clkrise < 0 or qmove < 0 or qlevel < -0.5 or doutmove < 0
    let failed = failed + 1
  else
    let delays[n] = qmove - clkrise
    let douts[n] = doutmove - clkrise
    if (qlevel > half) ne (expect > 0.5)
      let wrong = wrong + 1
    end
  end
  let n = n + 1
end

* OFFSET
meas tran trackend find v(track) at=7050e-9 > /dev/null
let offset_mv = 1e3*trackend

* SUPPLY CURRENT
meas tran iddavg avg i(vddc) from=550.5n to=10550.5n > /dev/null

let t_decide_ns = 1e9*vecmax(delays)
let dout_ns = 1e9*vecmax(douts)
let hyst_ok = 1
if wrong > 0
  let hyst_ok = 0
end
let idd_ua = -1e6*iddavg
if failed = 0
  echo "t_decide_ns = $&t_decide_ns"
  echo "dout_ns = $&dout_ns"
  echo "hyst_ok = $&hyst_ok"
  echo "idd_ua = $&idd_ua"
  echo "offset_mv = $&offset_mv"
else
  echo "comp: $&failed missing edges, no figures"
end
.endc
.end
