Sub-ADC thresholds of one half, three of one mode, by bisection with both halves' input load
.param vdd=1.2
* mode 0 finds plain thresholds, mode 1 shifted ones; group 0 the lower three, group 1 the
* upper three. The rows run every combination, so each run stays short.
.param mode=0
.param group=0
* A reltol of 1e-3 gave the same lowest shifted threshold at ff as 1e-4, in half the time. The
* KLU solver, as in the other transient benches, gave the same thresholds.
.options num_threads=1 gmin=1e-12 rshunt=1e12 reltol=1e-3 klu
.include $ROOT/spice/subadc.sp

* supply and the bias for vcmi
Vdd vdd 0 {vdd}
xbias ibias_a ibias_b vcmi vcmref vcasc vdd 0 bias
Xsinka ibias_a ibias_a 0 0 sg13_lv_nmos w=8u l=0.5u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u
Xsinkb ibias_b ibias_b 0 0 sg13_lv_nmos w=8u l=0.5u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* sub-ADC references through 10 ohm, shared by both ladders
Vhi hi_src 0 0.85
Vlo lo_src 0 0.35
Rhi hi_src refhi 10
Rlo lo_src reflo 10

* 10 MHz clock through 50 ohm, 200 ps edges, into the phase generator
Vclk clk_src 0 pulse({vdd} 0 50n 0.2n 0.2n 49.8n 100n)
Rclk clk_src clk 50
xphase clk ph1 ph1b ph1e ph1eb ph2 ph2b vdd 0 phasegen

* The control script moves the input in amplify phases by altering these pulses.
Vsigp inp_src 0 pulse(0.6 0.6 1 200p 200p 1 2)
Vsign inn_src 0 pulse(0.6 0.6 1 200p 200p 1 2)
Rsigp inp_src inp 50
Rsign inn_src inn 50
* the half under test in the mode set by the parameter, the other half in the opposite one
Vmoda moda_src 0 {mode*vdd}
Vmodab modab_src 0 {(1 - mode)*vdd}
Vmodb modb_src 0 {(1 - mode)*vdd}
Vmodbb modbb_src 0 {mode*vdd}
Vmodesel modesel 0 {mode}
Vgroupsel groupsel 0 {group}
Rmoda moda_src moda 50
Rmodab modab_src modab 50
Rmodb modb_src modb 50
Rmodbb modbb_src modbb 50

* half under test and the other half, always in the opposite mode
xsuba inp inn refhi reflo moda modab ph1eb da1 da2 da3 da4 da5 da6 vdd 0 subadc
xsubb inp inn refhi reflo modb modbb ph1eb db1 db2 db3 db4 db5 db6 vdd 0 subadc

* decode gate inputs
Cda1 da1 0 5f
Cda2 da2 0 5f
Cda3 da3 0 5f
Cda4 da4 0 5f
Cda5 da5 0 5f
Cda6 da6 0 5f
Cdb1 db1 0 5f
Cdb2 db2 0 5f
Cdb3 db3 0 5f
Cdb4 db4 0 5f
Cdb5 db5 0 5f
Cdb6 db6 0 5f

* Sampling networks of both MDACs: input switches, arrays and top-plate switches to vcmi.
* Quarter units hold zero on the references as in p1. In p2 the bottom plates keep the
* sampled input, where the MDAC would take them to the references.
xsinpa ph1 ph1b inp cfpa cfpa u1apa u1bpa u2apa u2bpa u3apa u3bpa vdd 0 bootstrap
xsinna ph1 ph1b inn cfna cfna u1ana u1bna u2ana u2bna u3ana u3bna vdd 0 bootstrap
xstopa ph1e ph1eb vcmi sumpa sumpa sumpa sumpa sumna sumna sumna sumna vdd 0 bootstrap
xcapa cfpa cfna u1apa u1bpa u2apa u2bpa u3apa u3bpa u1ana u1bna u2ana u2bna u3ana u3bna
+ refhi reflo reflo refhi sumpa sumna 0 capdac
xsinpb ph1 ph1b inp cfpb cfpb u1apb u1bpb u2apb u2bpb u3apb u3bpb vdd 0 bootstrap
xsinnb ph1 ph1b inn cfnb cfnb u1anb u1bnb u2anb u2bnb u3anb u3bnb vdd 0 bootstrap
xstopb ph1e ph1eb vcmi sumpb sumpb sumpb sumpb sumnb sumnb sumnb sumnb vdd 0 bootstrap
xcapb cfpb cfnb u1apb u1bpb u2apb u2bpb u3apb u3bpb u1anb u1bnb u2anb u2bnb u3anb u3bnb
+ refhi reflo reflo refhi sumpb sumnb 0 capdac

.control
set num_threads=1

* Pelgrom sigma of the OTA's input offset: the input pair (32u/0.4u each) and the first-stage
* loads (24u/0.5u each) through gm7/gm1, which is taken as 1. The schematic's operating point
* gives 0.54 at tt, but a drawn OTA has no device names to probe, so the bound stands in for it.
* Cascodes, and the second stage behind the first stage's gain, are left out. The residue sees
* the offset over beta = 0.2, and the stage input a quarter of that.
let pair = sqrt(2)*3.9/sqrt(32*0.4)
let loads = sqrt(2)*2.2/sqrt(24*0.5)
let ota_sigma = sqrt(pair^2 + loads^2)*(1/0.2)/4

* comparator offset sigma taken at the specification's limit
let comparator_sigma_mv = 4

* Bisection timing: strobe n (p1eb rising) at first + n periods, decision read 8 ns later,
* input moved 2 ns after that, in p2, to settle through the rest of the conversion. Each
* threshold starts from a 32 mV bracket around its ideal value and takes five decisions,
* so it ends known to 1 mV; the three thresholds of the run take turns, so the input jumps
* by 125 to 250 mV from one conversion to the next.
let mode = @vmodesel[dc]
let group = @vgroupsel[dc]
let first = 50.6n
let period = 100n
let warmup = 1
let steps = 5
let span = 32m
let number = vector(3) + 1 + 3*group
let ideal = vector(3)
let k = 0
repeat 3
  let c = number[k] - 1
  if mode > 0.5
    let ideal[k] = (2*c - 4)*62.5m
  else
    let ideal[k] = (2*c - 5)*62.5m
  end
  let k = k + 1
end
let x = ideal[0]
let sidep = 0.6 + x/2
let siden = 0.6 - x/2
alter @vsigp[pulse] = [ $&sidep $&sidep 1 200p 200p 1 2 ]
alter @vsign[pulse] = [ $&siden $&siden 1 200p 200p 1 2 ]

save v(da1) v(da2) v(da3) v(da4) v(da5) v(da6) v(ph1eb) v(vdd)
let conversions = warmup + 3*steps
let tend = first + (conversions - 1)*period + 8n
let tread = first + 8n
stop when time = $&tread
tran 1n $&tend 0 2n
let lo = ideal - span/2
let hi = ideal + span/2
let n = 1
repeat $&warmup - 1
  let tread = first + n*period + 8n
  stop when time = $&tread
  resume
  let n = n + 1
end

repeat $&steps
  let k = 0
  repeat 3
    let x = (lo[k] + hi[k])/2
    let oldp = sidep
    let oldn = siden
    let sidep = 0.6 + x/2
    let siden = 0.6 - x/2
    let t = tread + 2n
    alter @vsigp[pulse] = [ $&oldp $&sidep $&t 200p 200p 1 2 ]
    alter @vsign[pulse] = [ $&oldn $&siden $&t 200p 200p 1 2 ]
    let tread = first + n*period + 8n
    stop when time = $&tread
    resume
    let n = n + 1
    let c = number[k]
    let dv = v(da$&c)
    let half = 0.5*v(vdd)[0]
    if dv[length(dv) - 1] > half
      let hi[k] = x
    else
      let lo[k] = x
    end
    let k = k + 1
  end
end

* a threshold on either end of its bracket was not found
let edge = 0
let k = 0
repeat 3
  if lo[k] < ideal[k] - span/2 + 1u
    let edge = 1
  end
  if hi[k] > ideal[k] + span/2 - 1u
    let edge = 1
  end
  let k = k + 1
end

let found = 1000*(lo + hi)/2
let errors = found - 1000*ideal
if mode > 0.5
  set labels = ( shifted_1 shifted_2 shifted_3 shifted_4 shifted_5 shifted_6 )
else
  set labels = ( plain_1 plain_2 plain_3 plain_4 plain_5 plain_6 )
end
let threshold_error_mv = 0
let k = 0
foreach label $labels
  let c = k - 3*group
  if c >= 0
    if c < 3
      let value = found[c]
      echo "{$label}_mv = $&value"
      if abs(errors[c]) > threshold_error_mv
        let threshold_error_mv = abs(errors[c])
      end
    end
  end
  let k = k + 1
end

* The lowest shifted threshold bounds the bottom segment, whose residue reaches 0.5 V + 4e,
* so it tolerates 25 mV: the budget is printed by the run that finds it.
let outer_systematic_mv = abs(errors[0])
let ota_offset_sigma_mv = ota_sigma
let threshold_budget_mv = outer_systematic_mv + 3*comparator_sigma_mv + 3*ota_offset_sigma_mv
rusage time

if edge > 0
  echo "subadc: a threshold lies outside its bracket; no figures"
else
  let budget_run = 0
  if mode > 0.5
    if group < 0.5
      let budget_run = 1
    end
  end
  if budget_run > 0
    print threshold_error_mv outer_systematic_mv comparator_sigma_mv ota_offset_sigma_mv threshold_budget_mv
  else
    print threshold_error_mv
  end
end
.endc
.end
