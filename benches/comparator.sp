Comparator offset at the outer shifted and the zero threshold, and decision time
.param vdd=1.2
.options num_threads=1

* supply
Vdd vdd 0 {vdd}
Vss vss 0 0

* two strobes a run, at 4 ns and 14 ns, through 50 ohm
Vclk clks 0 PULSE(0 {vdd} 4n 200p 200p 2.8n 10n)
Rclk clks clk 50

* references through 10 ohm and a refmux, as in the sub-ADC
Vrefp refps 0 DC 0.7875
Vrefn refns 0 DC 0.4125
Rrefp refps taprefp 10
Rrefn refns taprefn 10
Ctaprefp taprefp 0 75f
Ctaprefn taprefn 0 75f
Vmode modes 0 0
Vmodeb modebs 0 {vdd}
Rmode modes mode_q 50
Rmodeb modebs mode_qb 50
Xmux taprefp taprefp taprefn taprefn mode_q mode_qb refp refn vdd vss refmux

* input: common mode, differential step under test, and a kick that clears q at the first strobe
Vcmp cmp 0 0.6
Vdifp difp cmp DC 0
Vkickp kickp difp PULSE(-30m 0 7.5n 200p 200p 1u 2u)
Rinp kickp inp 50
Vcmn cmn 0 0.6
Vdifn difn cmn DC 0
Vkickn kickn difn PULSE(30m 0 7.5n 200p 200p 1u 2u)
Rinn kickn inn 50

* MDAC sampling network and the other eleven comparators on each input
Cloadp inp 0 700f
Cloadn inn 0 700f

* decode gate inputs
Cq q 0 5f
Cqb qb 0 5f

Xdut inp inn refp refn clk q qb vdd vss comparator

.control
set num_threads=1
save v(q) v(vdd)
setplot const
let ok = 1
let span = 80m
let half = 0.6

* Bisect the differential input over +-40 mV around each threshold, eleven strobes
* to 0.04 mV. Sources are altered, not re-parsed, so the mismatch draw stays.
let refps = vector(2)
let refns = vector(2)
let thresholds = vector(2)
let trips = vector(2)
let decisions = vector(2)
let refps[0] = 0.7875
let refns[0] = 0.4125
let thresholds[0] = 0.375
let refps[1] = 0.6
let refns[1] = 0.6
let thresholds[1] = 0

let j = 0
repeat 2
  let rp = refps[j]
  let rn = refns[j]
  alter vrefp dc = $&rp
  alter vrefn dc = $&rn
  let lo = thresholds[j] - span/2
  let hi = thresholds[j] + span/2
  let cleared = 1

  repeat 11
    let mid = (lo + hi)/2
    let sidep = mid/2
    let siden = -mid/2
    alter vdifp dc = $&sidep
    alter vdifn dc = $&siden
    tran 20p 20n
    let qcleared = vecmax(v(q)*(time gt 12n)*(time lt 13.8n))
    let qend = v(q)[length(v(q)) - 1]
    let half = 0.5*v(vdd)[0]
    if qcleared > half
      let cleared = 0
    end
    if qend > half
      let hi = mid
    else
      let lo = mid
    end
    destroy tran1
  end

  if cleared < 1
    let ok = 0
  end
  if lo < thresholds[j] - span/2 + 1u
    let ok = 0
  end
  if hi > thresholds[j] + span/2 - 1u
    let ok = 0
  end
  let trips[j] = (lo + hi)/2

* one strobe at 1 mV above the trip
  let mid = hi + 1m
  let sidep = mid/2
  let siden = -mid/2
  alter vdifp dc = $&sidep
  alter vdifn dc = $&siden
  tran 20p 20n

* q stays low until it crosses once, so the time it spends low after the strobe is the delay
  let low = (v(q) lt half)*(time gt 14n)
  let lowtime = integ(low)
  let decisions[j] = lowtime[length(lowtime) - 1] - 100p
  let qend = v(q)[length(v(q)) - 1]
  if qend < half
    let ok = 0
  end
  destroy tran1
  let j = j + 1
end

if ok > 0
  let offset_mv = 1000*(trips[0] - thresholds[0])
  let offset_zero_mv = 1000*(trips[1] - thresholds[1])
  let decision_outer_ns = 1e9*decisions[0]
  let decision_zero_ns = 1e9*decisions[1]
  let decision_ns = vecmax(decision_outer_ns) 
  if decision_zero_ns > decision_ns
    let decision_ns = decision_zero_ns
  end
  print offset_mv offset_zero_mv decision_ns decision_outer_ns decision_zero_ns
else
  echo "comparator: trip outside +-40 mV of a threshold, q not cleared, or no decision; no figures"
end
.endc
.end
