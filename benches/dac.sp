reference switch settling in p2, both modes
.param vdd=1.2
* Set rshunt so that the operating point converges at ss, 0 C. Its 1 Tohm per node is negligible over this run.
.options num_threads=1 method=gear reltol=1e-4 rshunt=1e12

* supplies, references and clock
vdd vdd 0 {vdd}
vrefp vrefpx 0 0.85
rrefp vrefpx vrefp 10
vrefn vrefnx 0 0.35
rrefn vrefnx vrefn 10
vclk clkx 0 pulse(0 {vdd} 5n 200p 200p 49.8n 100n)
rclk clkx clk 50

* input, +0.2 V differential
vinp vinpx 0 0.7
rinp vinpx vinp 50
vinn vinnx 0 0.5
rinn vinnx vinn 50

* summing nodes held at the common mode in place of the OTA
vtop vtopx 0 0.6
rtopp vtopx topp 10
rtopn vtopx topn 10

xgen clk p1 p1b p1e p1eb p2 p2b vdd 0 phasegen
xsamp p1 p1b vinp cfp cfp u1ap u1bp u2ap u2bp u3ap u3bp vdd 0 bootstrap
xsamn p1 p1b vinn cfn cfn u1an u1bn u2an u2bn u3an u3bn vdd 0 bootstrap
xsw d1 d2 d3 d4 d5 d6 mode p1 p1b p2 p2b vrefp vrefn u1ap u1bp u2ap u2bp u3ap u3bp u1an u1bn u2an u2bn u3an u3bn
+ qap qbp qan qbn mode_q mode_qb vdd 0 mdacswitch
xcap cfp cfn u1ap u1bp u2ap u2bp u3ap u3bp u1an u1bn u2an u2bn u3an u3bn qap qbp qan qbn topp topn 0 capdac

* phase loads as in the phases bench
xlp1 p1 0 cap_cmim w=14.1e-6 l=14.1e-6 m=1
xlp1b p1b 0 cap_cmim w=14.1e-6 l=14.1e-6 m=1
xlp1e p1e 0 cap_cmim w=14.1e-6 l=14.1e-6 m=1
xlp1eb p1eb 0 cap_cmim w=14.1e-6 l=14.1e-6 m=1
xlp2 p2 0 cap_cmim w=14.1e-6 l=14.1e-6 m=1
xlp2b p2b 0 cap_cmim w=14.1e-6 l=14.1e-6 m=1

* decisions change in mid p1, the mode pin in mid p2 before its cycle
vd1 d1x 0 pwl(0 0 29.9n 0 30.1n 0 129.9n 0 130.1n {vdd} 229.9n {vdd} 230.1n {vdd} 329.9n {vdd} 330.1n 0 429.9n 0 430.1n {vdd} 529.9n {vdd} 530.1n {vdd})
rd1 d1x d1 50
vd2 d2x 0 pwl(0 0 29.9n 0 30.1n 0 129.9n 0 130.1n {vdd} 229.9n {vdd} 230.1n {vdd} 329.9n {vdd} 330.1n 0 429.9n 0 430.1n 0 529.9n 0 530.1n {vdd})
rd2 d2x d2 50
vd3 d3x 0 pwl(0 0 29.9n 0 30.1n 0 129.9n 0 130.1n {vdd} 229.9n {vdd} 230.1n {vdd} 329.9n {vdd} 330.1n 0 429.9n 0 430.1n 0 529.9n 0 530.1n {vdd})
rd3 d3x d3 50
vd4 d4x 0 pwl(0 0 29.9n 0 30.1n 0 129.9n 0 130.1n {vdd} 229.9n {vdd} 230.1n 0 329.9n 0 330.1n 0 429.9n 0 430.1n 0 529.9n 0 530.1n {vdd})
rd4 d4x d4 50
vd5 d5x 0 pwl(0 0 29.9n 0 30.1n 0 129.9n 0 130.1n {vdd} 229.9n {vdd} 230.1n 0 329.9n 0 330.1n 0 429.9n 0 430.1n 0 529.9n 0 530.1n 0)
rd5 d5x d5 50
vd6 d6x 0 pwl(0 0 29.9n 0 30.1n 0 129.9n 0 130.1n {vdd} 229.9n {vdd} 230.1n 0 329.9n 0 330.1n 0 429.9n 0 430.1n 0 529.9n 0 530.1n 0)
rd6 d6x d6 50
vmode modex 0 pwl(0 0 79.9n 0 80.1n 0 179.9n 0 180.1n {vdd} 279.9n {vdd} 280.1n {vdd} 379.9n {vdd} 380.1n {vdd} 479.9n {vdd} 480.1n 0)
rmode modex mode 50

.tran 50p 610n
.control
set num_threads=1
save p2 vdd u1ap u1bp u2ap u2bp u3ap u3bp u1an u1bn u2an u2bn u3an u3bn qap qbp qan qbn
run

* expected level of each node, cycle by cycle
compose exp_u1ap values 0.35 0.85 0.85 0.35 0.35 0.85
compose exp_u1bp values 0.35 0.85 0.35 0.35 0.35 0.85
compose exp_u2ap values 0.35 0.85 0.85 0.35 0.35 0.85
compose exp_u2bp values 0.35 0.85 0.35 0.35 0.35 0.35
compose exp_u3ap values 0.35 0.85 0.85 0.35 0.85 0.85
compose exp_u3bp values 0.35 0.85 0.35 0.35 0.35 0.35
compose exp_u1an values 0.85 0.35 0.35 0.85 0.85 0.35
compose exp_u1bn values 0.85 0.35 0.85 0.85 0.85 0.35
compose exp_u2an values 0.85 0.35 0.35 0.85 0.85 0.35
compose exp_u2bn values 0.85 0.35 0.85 0.85 0.85 0.85
compose exp_u3an values 0.85 0.35 0.35 0.85 0.35 0.35
compose exp_u3bn values 0.85 0.35 0.85 0.85 0.85 0.85
compose exp_qap values 0.85 0.85 0.85 0.85 0.85 0.85
compose exp_qbp values 0.35 0.35 0.85 0.35 0.85 0.35
compose exp_qan values 0.35 0.35 0.35 0.35 0.35 0.35
compose exp_qbn values 0.85 0.85 0.35 0.85 0.35 0.85

meas tran vsupply avg v(vdd) from=1n to=100n
let half = vsupply / 2
let worst = 0
let worst_fast = 0
let wrong = 0
let failed = 0
let c = 1
let tstart = 50n
while c <= 6
  let rise = -1
  meas tran rise when v(p2)=half rise=1 td=$&tstart
  if rise < 0
    let failed = failed + 1
  end
  let fast = rise + 1n
  let early = rise + 3n
  let late = rise + 46n
  foreach node u1ap u1bp u2ap u2bp u3ap u3bp u1an u1bn u2an u2bn u3an u3bn qap qbp qan qbn
    let quick = -1
    let settled = -1
    let final = -1
    meas tran quick find v($node) at=$&fast
    meas tran settled find v($node) at=$&early
    meas tran final find v($node) at=$&late
    if (quick < 0) | (settled < 0) | (final < 0)
      let failed = failed + 1
    end
    if abs(settled - final) > worst
      let worst = abs(settled - final)
    end
    if abs(quick - final) > worst_fast
      let worst_fast = abs(quick - final)
    end
    let row = exp_$node
    if abs(final - row[c - 1]) > 0.01
      let wrong = wrong + 1
      echo wrong level on $node in cycle $&c
    end
  end
  let c = c + 1
  let tstart = tstart + 100n
end
if failed = 0
  let worst_uv = worst * 1e6
  let worst_fast_uv = worst_fast * 1e6
  echo error_3ns_uv = $&worst_uv
  echo error_1ns_uv = $&worst_fast_uv
  echo decode_errors = $&wrong
end
.endc
.end
