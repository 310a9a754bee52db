phase generator timing into its estimated loads
.param vdd=1.2
.options num_threads=1 method=gear reltol=1e-4

* supply and clock
vdd vdd 0 {vdd}
vclk clkx 0 pulse(0 {vdd} 5n 200p 200p 49.8n 100n)
rclk clkx clk 50

xgen clk p1 p1b p1e p1eb p2 p2b vdd 0 phasegen

* phase loads, both halves with wiring, 300 fF each
xl1 p1 0 cap_cmim w=14.1e-6 l=14.1e-6 m=1
xl2 p1b 0 cap_cmim w=14.1e-6 l=14.1e-6 m=1
xl3 p1e 0 cap_cmim w=14.1e-6 l=14.1e-6 m=1
xl4 p1eb 0 cap_cmim w=14.1e-6 l=14.1e-6 m=1
xl5 p2 0 cap_cmim w=14.1e-6 l=14.1e-6 m=1
xl6 p2b 0 cap_cmim w=14.1e-6 l=14.1e-6 m=1

.tran 10p 320n
.control
set num_threads=1
save p1 p1b p1e p1eb p2 p2b clk vdd i(vdd)
run
meas tran vsupply avg v(vdd) from=1n to=300n
let half = vsupply / 2
let low = 0.1 * vsupply
let high = 0.9 * vsupply
let failed = 0

* phase edges in the third cycle
meas tran p1_up when v(p1)=half rise=3
meas tran p1_down when v(p1)=half fall=3
meas tran p1e_up when v(p1e)=half rise=3
meas tran p1e_down when v(p1e)=half fall=3
meas tran p2_up when v(p2)=half rise=3
meas tran p2_down when v(p2)=half fall=3
meas tran p2_next when v(p2)=half fall=4
meas tran p1b_up when v(p1b)=half rise=3
meas tran p1b_down when v(p1b)=half fall=3
meas tran p2b_up when v(p2b)=half rise=4
meas tran p2b_down when v(p2b)=half fall=3
meas tran p1eb_up when v(p1eb)=half rise=3
let checks = vector(12)
let checks[0] = p1_up
let checks[1] = p1_down
let checks[2] = p1e_up
let checks[3] = p1e_down
let checks[4] = p2_up
let checks[5] = p2_down
let checks[6] = p2_next
let checks[7] = p1b_up
let checks[8] = p1b_down
let checks[9] = p2b_up
let checks[10] = p2b_down
let checks[11] = p1eb_up
if vecmin(checks) < 1n
  let failed = 1
end

* strict non-overlap, both below 10 percent
meas tran p1_off when v(p1)=low fall=3
meas tran p2_on when v(p2)=low rise=3
meas tran p2_off when v(p2)=low fall=3
meas tran p1e_on when v(p1e)=low rise=3

* edge times, 10 to 90 percent
let edges = vector(12)
let k = 0
foreach node p1 p1b p1e p1eb p2 p2b
  meas tran r1 when v($node)=low rise=3
  meas tran r2 when v($node)=high rise=3
  meas tran f1 when v($node)=high fall=3
  meas tran f2 when v($node)=low fall=3
  let edges[k] = r2 - r1
  let edges[k + 1] = f2 - f1
  let k = k + 2
end

* supply power over two cycles
meas tran idd avg i(vdd) from=105n to=305n

if failed = 0
  let gap_p1_p2 = (p2_up - p1_down) * 1e9
  let gap_p2_p1 = (p1_up - p2_down) * 1e9
  let gap_p1_p2_strict = (p2_on - p1_off) * 1e9
  let gap_p2_p1e_strict = (p1e_on - p2_off) * 1e9
  let lead_p1e = (p1_down - p1e_down) * 1e9
  let rise_p1e_p1 = (p1_up - p1e_up) * 1e9
  let width_p1 = (p1_down - p1_up) * 1e9
  let width_p2 = (p2_next - p2_up) * 1e9
  let skew_p1b = (abs(p1b_down - p1_up) + abs(p1b_up - p1_down) + abs(abs(p1b_down - p1_up) - abs(p1b_up - p1_down))) / 2 * 1e9
  let skew_p2b = (abs(p2b_down - p2_up) + abs(p2b_up - p2_next) + abs(abs(p2b_down - p2_up) - abs(p2b_up - p2_next))) / 2 * 1e9
  let skew_p1eb = abs(p1eb_up - p1e_down) * 1e9
  let edge_max = vecmax(edges) * 1e12
  let power = -idd * vsupply * 1e6
  echo gap_p1_p2_ns = $&gap_p1_p2
  echo gap_p2_p1_ns = $&gap_p2_p1
  echo gap_p1_p2_strict_ns = $&gap_p1_p2_strict
  echo gap_p2_p1e_strict_ns = $&gap_p2_p1e_strict
  echo lead_p1e_ns = $&lead_p1e
  echo rise_p1e_to_p1_ns = $&rise_p1e_p1
  echo width_p1_ns = $&width_p1
  echo width_p2_ns = $&width_p2
  echo skew_p1b_ns = $&skew_p1b
  echo skew_p1eb_ns = $&skew_p1eb
  echo skew_p2b_ns = $&skew_p2b
  echo edge_max_ps = $&edge_max
  echo power_uw = $&power
end
.endc
.end
