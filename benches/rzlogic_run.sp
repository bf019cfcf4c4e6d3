* rzlogic bench run, its gate-line loads included by the deck

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vss vss 0 0
vrp vrefp 0 {vrefp}
vrn vrefn 0 {vrefn}
vcm cm 0 {vcm}

* CLOCK AND BIT PATTERN
* clk rises at 50.5 ns + k*500 ns and falls at 300.5 ns + k*500 ns (50 % points). q steps 0.2 ns after
* each rising edge with 0.1 ns edges, earlier than any comparator, to show that the pulses end on clk.
vclk clks 0 pulse(0 {vdd} 50n 1n 1n 249n 500n)
rclk clks clk 50
vbits bits 0 pwl(0 1 550.7n 1 550.8n 0 1050.7n 0 1050.8n 0 1550.7n 0 1550.8n 1 2050.7n 1 2050.8n 1
+ 2550.7n 1 2550.8n 0 3050.7n 0 3050.8n 1 3550.7n 1 3550.8n 0 4050.7n 0 4050.8n 0 4550.7n 0 4550.8n 1)
eq qs 0 bits 0 {vdd}
rq qs q 1k

* DEVICE UNDER TEST AND ITS LOADS
xlogic vddl vss clk q up upb dn dnb rz rzb dout pd clkc rzlogic

* POWER-DOWN
* pd rises in the low phase after the last checked cycle, with clk still running and q high.
vpd pds 0 pwl(0 0 4800n 0 4801n {vdd})
rpd pds pd 1k
vddc vddc 0 {vdd}
xclkload vddc vss cm cm clkc cq cqb comp
cdout dout 0 50f

.control
set num_threads=1
save vdd clk bits up upb dn dnb rz rzb dout clkc i(vddl)
tran 0.2n 7.1u

* EDGES AND GAPS
* Cycles 3 to 8 hold both pulse kinds after each kind. A measure that fails keeps its sentinel of -1,
* which is caught below, so no figure comes from an old value.
let half = v(vdd)[0]/2
let gaps = vector(12)
let edges = vector(24)
let upwidth = vector(3)
let dnwidth = vector(3)
let nup = 0
let ndn = 0
let failed = 0
let peaks = vector(6)
foreach k 3 4 5 6 7 8
  let tfall = 290e-9 + 500e-9*$k
  let trise = tfall + 250e-9
  let bit = -1
  meas tran bit find v(bits) at=$&tfall > /dev/null
  set sig = dn
  set sigb = dnb
  set other = up
  if bit > 0.5
    set sig = up
    set sigb = upb
    set other = dn
  end
  let clkfall = -1
  let clkrise = -1
  let on = -1
  let onb = -1
  let off = -1
  let offb = -1
  let rzoff = -1
  let rzboff = -1
  let rzon = -1
  let rzbon = -1
  meas tran clkfall when v(clk)=$&half fall=1 td=$&tfall > /dev/null
  meas tran clkrise when v(clk)=$&half rise=1 td=$&trise > /dev/null
  meas tran on when v($sig)=$&half rise=1 td=$&tfall > /dev/null
  meas tran onb when v($sigb)=$&half fall=1 td=$&tfall > /dev/null
  meas tran off when v($sig)=$&half fall=1 td=$&trise > /dev/null
  meas tran offb when v($sigb)=$&half rise=1 td=$&trise > /dev/null
  meas tran rzoff when v(rz)=$&half fall=1 td=$&tfall > /dev/null
  meas tran rzboff when v(rzb)=$&half rise=1 td=$&tfall > /dev/null
  meas tran rzon when v(rz)=$&half rise=1 td=$&trise > /dev/null
  meas tran rzbon when v(rzb)=$&half fall=1 td=$&trise > /dev/null
  let times = vector(10)
  let times[0] = clkfall
  let times[1] = clkrise
  let times[2] = on
  let times[3] = onb
  let times[4] = off
  let times[5] = offb
  let times[6] = rzoff
  let times[7] = rzboff
  let times[8] = rzon
  let times[9] = rzbon
  if bit < -0.5 or vecmin(times) < 0
    let failed = failed + 1
  end

  * no pulse may rise while rz is on, nor the idle one when q steps
  let tnext = tfall + 500e-9
  let peakon = -1
  let peakidle = -1
  meas tran peakon max v($sig) from=$&rzon to=$&tnext > /dev/null
  meas tran peakidle max v($other) from=$&tfall to=$&tnext > /dev/null
  if peakon < -0.5 or peakidle < -0.5
    let failed = failed + 1
  end
  let peaks[$k - 3] = peakon
  if peakidle > peakon
    let peaks[$k - 3] = peakidle
  end

  * a TG conducts from the first of its pair's edges to the last
  let index = 2*($k - 3)
  let gaps[index] = min(on, onb) - max(rzoff, rzboff)
  let gaps[index + 1] = min(rzon, rzbon) - max(off, offb)
  let index = 4*($k - 3)
  let edges[index] = on - clkfall
  let edges[index + 1] = onb - clkfall
  let edges[index + 2] = off - clkrise
  let edges[index + 3] = offb - clkrise
  if bit > 0.5
    let upwidth[nup] = off - on
    let nup = nup + 1
  else
    let dnwidth[ndn] = off - on
    let ndn = ndn + 1
  end
end
if nup < 3 or ndn < 3
  let failed = failed + 1
end

* SUPPLY CURRENT
meas tran iddavg avg i(vddl) from=1050.5n to=4050.5n > /dev/null

let gap_min_ns = 1e9*vecmin(gaps)
let gap_max_ns = 1e9*vecmax(gaps)
let edge_ns = 1e9*vecmax(abs(edges))
let spread = vector(2)
let spread[0] = vecmax(abs(upwidth - mean(dnwidth)))
let spread[1] = vecmax(abs(dnwidth - mean(upwidth)))
let width_diff_ns = 1e9*vecmax(spread)
let idd_ua = -1e6*iddavg
let glitch_v = vecmax(peaks)

* HELD IN POWER-DOWN
* From 200 ns after pd rises: rz on, the pulses, dout and the comparator's clock low, and the
* supply current over four clocks.
let highs = vector(2)
let lows = vector(4)
meas tran pdrz min v(rz) from=5000n to=7050n > /dev/null
meas tran pdup max v(up) from=5000n to=7050n > /dev/null
meas tran pddn max v(dn) from=5000n to=7050n > /dev/null
meas tran pddout max v(dout) from=5000n to=7050n > /dev/null
meas tran pdclkc max v(clkc) from=5000n to=7050n > /dev/null
meas tran pdidd avg i(vddl) from=5050.5n to=7050.5n > /dev/null
let pd_held = 0
if pdrz > 0.9*v(vdd)[0] and pdup < 0.1*v(vdd)[0] and pddn < 0.1*v(vdd)[0] and pddout < 0.1*v(vdd)[0] and pdclkc < 0.1*v(vdd)[0]
  let pd_held = 1
end
let pd_idd_ua = -1e6*pdidd

if failed = 0
  echo "gap_min_ns = $&gap_min_ns"
  echo "gap_max_ns = $&gap_max_ns"
  echo "edge_ns = $&edge_ns"
  echo "width_diff_ns = $&width_diff_ns"
  echo "idd_ua = $&idd_ua"
  echo "glitch_v = $&glitch_v"
  echo "pd_held = $&pd_held"
  echo "pd_idd_ua = $&pd_idd_ua"
else
  echo "rzlogic: $&failed cycles with a missing edge, no figures"
end
.endc
.end
