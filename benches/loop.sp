Amplify-loop phase margin, Middlebrook double injection at the OTA inputs
.param vdd=1.2
.param vod=0
.options num_threads=1 gmin=1e-16
.include amplify.inc

Xota inp_b inn_b outp outn o1p o1n vcmfb ibias_a vdd 0 ota

* loop broken between each summing node and its OTA input, voltage and current injection
Vzp xp topp dc 0 ac 0.5
Vmp xp inn_b 0
Izp 0 xp dc 0 ac 0
Vzn xn topn dc 0 ac -0.5
Vmn xn inp_b 0
Izn 0 xn dc 0 ac 0

* The broken loop leaves the DC solver a second, railed common-mode point at ss, 0 C. The first
* stage, vcmfb, the CMFB sense node and the OTA's tail are seeded as in the gain bench: with the
* outputs and inputs alone, the operating point at ss failed once the Miller capacitors were small.
.nodeset v(outp)=0.6 v(outn)=0.6 v(inp_b)=0.58 v(inn_b)=0.58 v(o1p)=0.62 v(o1n)=0.62 v(vcmfb)=0.6
+ v(sense)=0.42 v(xota.tail)=0.2

.control
set num_threads=1
op
let dc_diff_mv = 1000 * (v(outp) - v(outn))
let dc_cm_mv = 1000 * ((v(outp) + v(outn)) / 2 - 0.6)
let dc_supply_ma = -1000 * i(vdd)
set dc_diff = $&dc_diff_mv
set dc_cm = $&dc_cm_mv
set dc_supply = $&dc_supply_ma

* voltage injection
ac dec 40 10k 10g
let tv = -(v(topp) - v(topn)) / (v(inn_b) - v(inp_b))
set vplot = $curplot

* current injection
alter @vzp[acmag] = 0
alter @vzn[acmag] = 0
alter @izp[acmag] = 0.5
alter @izn[acmag] = -0.5
ac dec 40 10k 10g
let ti = (i(vzp) - i(vzn)) / (i(vmp) - i(vmn))
let tvv = {$vplot}.tv
let t = (tvv * ti - 1) / (tvv + ti + 2)
let t_db = db(t)
let t_deg = 180 / pi * cph(t)
meas ac crossover_hz when t_db = 0 fall=1
meas ac t_deg_at_crossover find t_deg at=crossover_hz
meas ac t_db_low find t_db at=10k
let phase_margin_deg = 180 + t_deg_at_crossover
let loop_crossover_mhz = crossover_hz / 1e6

* a wrong DC point voids the figure
if abs($dc_diff) > 10
  let phase_margin_deg = 0
end
if abs($dc_cm) > 10
  let phase_margin_deg = 0
end

echo "phase_margin_deg = $&phase_margin_deg"
echo "loop_crossover_mhz = $&loop_crossover_mhz"
echo "loop_gain_db_10khz = $&t_db_low"
echo "dc_diff_mv = $dc_diff"
echo "dc_cm_mv = $dc_cm"
echo "dc_supply_ma = $dc_supply"
.endc
.end
