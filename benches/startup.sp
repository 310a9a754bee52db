Bias start-up from a 1 us supply ramp, both OTAs as loads
.options num_threads=1

* supply ramp through the source impedance
Vdd vdd_src 0 pwl(0 0 0.1u 0 1.1u {vdd})
Rdd vdd_src vdd 1
Vcm vcm_src 0 pwl(0 0 0.1u 0 1.1u 0.6)
Rcm vcm_src vcm 10

Xbias ibias_a ibias_b vcmi vcmref vcasc vdd 0 bias

* Both CMFB switch phases are held closed, so the sense node sits on vcmref and vcmfb at its
* nominal level. The output common mode is left free: only the bias currents are judged here.
Xota_a vcmi vcmi outp_a outn_a o1p_a o1n_a vcmfb_a ibias_ma vdd 0 ota
Xcmfb_a outp_a outn_a vcm vcmfb_a vdd 0 vdd 0 vcmref vcasc sp_a sn_a sense_a vdd 0 cmfb
Vmeas_a ibias_a ibias_ma 0
Xota_b vcmi vcmi outp_b outn_b o1p_b o1n_b vcmfb_b ibias_mb vdd 0 ota
Xcmfb_b outp_b outn_b vcm vcmfb_b vdd 0 vdd 0 vcmref vcasc sp_b sn_b sense_b vdd 0 cmfb
Vmeas_b ibias_b ibias_mb 0

* closed bootstrap fingers from the switched CMFB capacitors to vcm
Rspa sp_a vcm 1.6k
Rsna sn_a vcm 1.6k
Rspb sp_b vcm 1.6k
Rsnb sn_b vcm 1.6k

* output loads
Xclpa outp_a 0 cap_cmim w=14.83e-6 l=14.83e-6 m=1
Xclna outn_a 0 cap_cmim w=14.83e-6 l=14.83e-6 m=1
Xclpb outp_b 0 cap_cmim w=14.83e-6 l=14.83e-6 m=1
Xclnb outn_b 0 cap_cmim w=14.83e-6 l=14.83e-6 m=1

.control
set num_threads=1
tran 5n 20u
let vfinal = v(vdd)[length(v(vdd)) - 1]
meas tran t95 when v(vdd)=0.95*vfinal rise=1
let ia = i(vmeas_a)
let ib = i(vmeas_b)
let ia_final = ia[length(ia) - 1]
let ib_final = ib[length(ib) - 1]

* last moment either OTA current is more than 2% from its final value
let bad_a = pos(abs(ia - ia_final) - 0.02 * abs(ia_final))
let bad_b = pos(abs(ib - ib_final) - 0.02 * abs(ib_final))
let t_bad = vecmax(time * bad_a)
let t_bad_b = vecmax(time * bad_b)
if t_bad_b > t_bad
  let t_bad = t_bad_b
end
let delay_us = (t_bad - t95) * 1e6
if delay_us < 0
  let delay_us = 0
end

* a current that never settles or never starts voids the figure
if abs(ia_final) < 5e-6
  let delay_us = 1000
end
if t_bad > 19e-6
  let delay_us = 1000
end

let ia_ua = ia_final * 1e6
let ib_ua = ib_final * 1e6
let vcmi_final = v(vcmi)[length(v(vcmi)) - 1]
let vcmref_final = v(vcmref)[length(v(vcmref)) - 1]
let idd_ma = -1000 * i(vdd)[length(i(vdd)) - 1]
echo "delay_us = $&delay_us"
let t95_us = t95 * 1e6
let settled_us = t_bad * 1e6
echo "supply_95_us = $&t95_us"
echo "settled_at_us = $&settled_us"
echo "ibias_a_ua = $&ia_ua"
echo "ibias_b_ua = $&ib_ua"
echo "vcmi_v = $&vcmi_final"
echo "vcmref_v = $&vcmref_final"
echo "supply_ma = $&idd_ma"
.endc
.end
