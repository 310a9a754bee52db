Sub-ADC thresholds of one half for the model, six comparators bisected side by side
* Each comparator gets its own input through 50 ohm with the sub-ADC's input load, so the six
* thresholds of a mode are found at once. Shared inputs would bisect one threshold at a time.
.param vdd=1.2
.options num_threads=1 gmin=1e-12 rshunt=1e12 reltol=1e-3 klu

* supply and the bias for vcmi
Vdd vdd 0 {vdd}

* references through 10 ohm, with the other half's ladder on them
Vhi hi_src 0 0.85
Vlo lo_src 0 0.35
Rhi hi_src refhi 10
Rlo lo_src reflo 10
xladder refhi reflo t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 0 ladder
xother refhi reflo o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 o11 o12 o13 o14 o15 0 ladder

* 10 MHz clock through 50 ohm, 200 ps edges, into the phase generator
Vclk clk_src 0 pulse({vdd} 0 50n 0.2n 0.2n 49.8n 100n)
Rclk clk_src clk 50
xphase clk ph1 ph1b ph1e ph1eb ph2 ph2b vdd 0 phasegen

* mode bits, moved by the control script
Vmode mode_src 0 pulse(0 0 1 200p 200p 1 2)
Vmodeb modeb_src 0 pulse({vdd} {vdd} 1 200p 200p 1 2)
Rmode mode_src mode_q 50
Rmodeb modeb_src mode_qb 50

* reference muxes and comparators as in the sub-ADC
xmux1 t3 t4 t13 t12 mode_q mode_qb refp1 refn1 vdd 0 refmux
xmux2 t5 t6 t11 t10 mode_q mode_qb refp2 refn2 vdd 0 refmux
xmux3 t7 t8 t9 t8 mode_q mode_qb refp3 refn3 vdd 0 refmux
xmux4 t9 t10 t7 t6 mode_q mode_qb refp4 refn4 vdd 0 refmux
xmux5 t11 t12 t5 t4 mode_q mode_qb refp5 refn5 vdd 0 refmux
xmux6 t13 t14 t3 t2 mode_q mode_qb refp6 refn6 vdd 0 refmux
xcmp1 inp1 inn1 refp1 refn1 ph1eb d1 d1b vdd 0 comparator
xcmp2 inp2 inn2 refp2 refn2 ph1eb d2 d2b vdd 0 comparator
xcmp3 inp3 inn3 refp3 refn3 ph1eb d3 d3b vdd 0 comparator
xcmp4 inp4 inn4 refp4 refn4 ph1eb d4 d4b vdd 0 comparator
xcmp5 inp5 inn5 refp5 refn5 ph1eb d5 d5b vdd 0 comparator
xcmp6 inp6 inn6 refp6 refn6 ph1eb d6 d6b vdd 0 comparator

* decode gate inputs
Cd1 d1 0 5f
Cd2 d2 0 5f
Cd3 d3 0 5f
Cd4 d4 0 5f
Cd5 d5 0 5f
Cd6 d6 0 5f

* inputs, moved in amplify phases by the control script, each with 2.4 pF of load per side
* for the twelve comparators and both sampling networks
Vp1 p1_src 0 pulse(0.6 0.6 1 200p 200p 1 2)
Vn1 n1_src 0 pulse(0.6 0.6 1 200p 200p 1 2)
Vp2 p2_src 0 pulse(0.6 0.6 1 200p 200p 1 2)
Vn2 n2_src 0 pulse(0.6 0.6 1 200p 200p 1 2)
Vp3 p3_src 0 pulse(0.6 0.6 1 200p 200p 1 2)
Vn3 n3_src 0 pulse(0.6 0.6 1 200p 200p 1 2)
Vp4 p4_src 0 pulse(0.6 0.6 1 200p 200p 1 2)
Vn4 n4_src 0 pulse(0.6 0.6 1 200p 200p 1 2)
Vp5 p5_src 0 pulse(0.6 0.6 1 200p 200p 1 2)
Vn5 n5_src 0 pulse(0.6 0.6 1 200p 200p 1 2)
Vp6 p6_src 0 pulse(0.6 0.6 1 200p 200p 1 2)
Vn6 n6_src 0 pulse(0.6 0.6 1 200p 200p 1 2)
Rp1 p1_src inp1 50
Rn1 n1_src inn1 50
Rp2 p2_src inp2 50
Rn2 n2_src inn2 50
Rp3 p3_src inp3 50
Rn3 n3_src inn3 50
Rp4 p4_src inp4 50
Rn4 n4_src inn4 50
Rp5 p5_src inp5 50
Rn5 n5_src inn5 50
Rp6 p6_src inp6 50
Rn6 n6_src inn6 50
xcp1 inp1 0 cap_cmim w=40u l=40u m=1
xcn1 inn1 0 cap_cmim w=40u l=40u m=1
xcp2 inp2 0 cap_cmim w=40u l=40u m=1
xcn2 inn2 0 cap_cmim w=40u l=40u m=1
xcp3 inp3 0 cap_cmim w=40u l=40u m=1
xcn3 inn3 0 cap_cmim w=40u l=40u m=1
xcp4 inp4 0 cap_cmim w=40u l=40u m=1
xcn4 inn4 0 cap_cmim w=40u l=40u m=1
xcp5 inp5 0 cap_cmim w=40u l=40u m=1
xcn5 inn5 0 cap_cmim w=40u l=40u m=1
xcp6 inp6 0 cap_cmim w=40u l=40u m=1
xcn6 inn6 0 cap_cmim w=40u l=40u m=1

.control
set num_threads=1

* Strobe n (ph1eb rising) at first + n periods, decisions read 8 ns later, inputs moved 2 ns
* after that. The refmux settles within the p1 that follows a mode change, so every decision
* counts. Five decisions from a 32 mV bracket put each threshold within 1 mV.
let first = 50.6n
let period = 100n
let span = 32m
let plain = vector(6)
let shifted = vector(6)
let k = 0
repeat 6
  let plain[k] = (2*k - 5)*62.5m
  let shifted[k] = (2*k - 4)*62.5m
  let k = k + 1
end
let found = vector(12)
let edge = 0
let old = vector(6)*0
save v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(vdd)

let tread = first + 8n
stop when time = $&tread
tran 1n 1300n 0 2n
let n = 1
let mode = 0
repeat 2
  if mode > 0.5
    let ideal = shifted
  else
    let ideal = plain
  end
  let lo = ideal - span/2
  let hi = ideal + span/2
  let step = 0
  repeat 5
    * every input to its bracket's middle, in this conversion's amplify phase
    let x = (lo + hi)/2
    let t = tread + 2n
    let xp = 0.6 + x[0]/2
    let xn = 0.6 - x[0]/2
    let op = 0.6 + old[0]/2
    let on = 0.6 - old[0]/2
    alter @vp1[pulse] = [ $&op $&xp $&t 200p 200p 1 2 ]
    alter @vn1[pulse] = [ $&on $&xn $&t 200p 200p 1 2 ]
    let xp = 0.6 + x[1]/2
    let xn = 0.6 - x[1]/2
    let op = 0.6 + old[1]/2
    let on = 0.6 - old[1]/2
    alter @vp2[pulse] = [ $&op $&xp $&t 200p 200p 1 2 ]
    alter @vn2[pulse] = [ $&on $&xn $&t 200p 200p 1 2 ]
    let xp = 0.6 + x[2]/2
    let xn = 0.6 - x[2]/2
    let op = 0.6 + old[2]/2
    let on = 0.6 - old[2]/2
    alter @vp3[pulse] = [ $&op $&xp $&t 200p 200p 1 2 ]
    alter @vn3[pulse] = [ $&on $&xn $&t 200p 200p 1 2 ]
    let xp = 0.6 + x[3]/2
    let xn = 0.6 - x[3]/2
    let op = 0.6 + old[3]/2
    let on = 0.6 - old[3]/2
    alter @vp4[pulse] = [ $&op $&xp $&t 200p 200p 1 2 ]
    alter @vn4[pulse] = [ $&on $&xn $&t 200p 200p 1 2 ]
    let xp = 0.6 + x[4]/2
    let xn = 0.6 - x[4]/2
    let op = 0.6 + old[4]/2
    let on = 0.6 - old[4]/2
    alter @vp5[pulse] = [ $&op $&xp $&t 200p 200p 1 2 ]
    alter @vn5[pulse] = [ $&on $&xn $&t 200p 200p 1 2 ]
    let xp = 0.6 + x[5]/2
    let xn = 0.6 - x[5]/2
    let op = 0.6 + old[5]/2
    let on = 0.6 - old[5]/2
    alter @vp6[pulse] = [ $&op $&xp $&t 200p 200p 1 2 ]
    alter @vn6[pulse] = [ $&on $&xn $&t 200p 200p 1 2 ]
    let old = x
    if mode > 0.5
      if step = 0
        let high = v(vdd)[length(v(vdd)) - 1]
        alter @vmode[pulse] = [ 0 $&high $&t 200p 200p 1 2 ]
        alter @vmodeb[pulse] = [ $&high 0 $&t 200p 200p 1 2 ]
      end
    end
    let tread = first + n*period + 8n
    stop when time = $&tread
    resume
    let n = n + 1

    * each comparator's decision on the middle of its bracket
    let half = 0.5*v(vdd)[length(v(vdd)) - 1]
    let decision = vector(6)
    let decision[0] = v(d1)[length(v(d1)) - 1]
    let decision[1] = v(d2)[length(v(d2)) - 1]
    let decision[2] = v(d3)[length(v(d3)) - 1]
    let decision[3] = v(d4)[length(v(d4)) - 1]
    let decision[4] = v(d5)[length(v(d5)) - 1]
    let decision[5] = v(d6)[length(v(d6)) - 1]
    let k = 0
    repeat 6
      if decision[k] > half
        let hi[k] = x[k]
      else
        let lo[k] = x[k]
      end
      let k = k + 1
    end
    let step = step + 1
  end

  * a threshold on either end of its bracket was not found
  let k = 0
  repeat 6
    if lo[k] < ideal[k] - span/2 + 1u
      let edge = 1
    end
    if hi[k] > ideal[k] + span/2 - 1u
      let edge = 1
    end
    let found[6*mode + k] = 1000*(lo[k] + hi[k])/2
    let k = k + 1
  end
  let mode = mode + 1
end

echo "threshold_bracket_edge = $&edge"
let k = 0
repeat 12
  let value = found[k]
  echo "threshold_$&k = $&value"
  let k = k + 1
end
.endc
.end
