Bias start-up from a 100 us supply ramp and from the zero-current state, both OTAs as loads
.param vdd=1.2
.options num_threads=1

* Two copies of the bias cell and its loads in one run. The ramp copy sees its supply rise
* over 100 us, so its edge couples far less than a fast ramp would. The held copy has its
* supply up from the start and its bias nodes held at the zero-current solution by .ic, which
* the transient releases at t = 0. Without its start-up device the cell leaves that state only
* through leakage, which is slow when cold.

* ramp copy
Vddr vddr_src 0 pwl(0 0 0.1u 0 100.1u {vdd})
Rddr vddr_src vddr 1
Vcmr vcmr_src 0 pwl(0 0 0.1u 0 100.1u 0.6)
Rcmr vcmr_src vcmr 10

Xbias_r ibias_ra ibias_rb vcmi_r vcmref_r vcasc_r vddr 0 bias
Xota_ra vcmi_r vcmi_r outp_ra outn_ra o1p_ra o1n_ra vcmfb_ra ibias_mra vddr 0 ota
Xcmfb_ra outp_ra outn_ra vcmr vcmfb_ra vddr 0 vddr 0 vcmref_r vcasc_r sp_ra sn_ra sense_ra vddr 0 cmfb
Vmeas_ra ibias_ra ibias_mra 0
Xota_rb vcmi_r vcmi_r outp_rb outn_rb o1p_rb o1n_rb vcmfb_rb ibias_mrb vddr 0 ota
Xcmfb_rb outp_rb outn_rb vcmr vcmfb_rb vddr 0 vddr 0 vcmref_r vcasc_r sp_rb sn_rb sense_rb vddr 0 cmfb
Vmeas_rb ibias_rb ibias_mrb 0

* held copy
Vddz vddz_src 0 {vdd}
Rddz vddz_src vddz 1
Vcmz vcmz_src 0 0.6
Rcmz vcmz_src vcmz 10

Xbias_z ibias_za ibias_zb vcmi_z vcmref_z vcasc_z vddz 0 bias
Xota_za vcmi_z vcmi_z outp_za outn_za o1p_za o1n_za vcmfb_za ibias_mza vddz 0 ota
Xcmfb_za outp_za outn_za vcmz vcmfb_za vddz 0 vddz 0 vcmref_z vcasc_z sp_za sn_za sense_za vddz 0 cmfb
Vmeas_za ibias_za ibias_mza 0
Xota_zb vcmi_z vcmi_z outp_zb outn_zb o1p_zb o1n_zb vcmfb_zb ibias_mzb vddz 0 ota
Xcmfb_zb outp_zb outn_zb vcmz vcmfb_zb vddz 0 vddz 0 vcmref_z vcasc_z sp_zb sn_zb sense_zb vddz 0 cmfb
Vmeas_zb ibias_zb ibias_mzb 0

* zero current: PMOS gates at the supply, NMOS diode at ground
.ic v(xbias_z.vp)={vdd} v(xbias_z.vn)=0

* Both CMFB switch phases are held closed, so the sense nodes sit on vcmref and vcmfb at its
* nominal level. The output common mode is left free: only the bias currents are judged here.
* Closed bootstrap fingers from the switched CMFB capacitors to vcm
Rspra sp_ra vcmr 1.6k
Rsnra sn_ra vcmr 1.6k
Rsprb sp_rb vcmr 1.6k
Rsnrb sn_rb vcmr 1.6k
Rspza sp_za vcmz 1.6k
Rsnza sn_za vcmz 1.6k
Rspzb sp_zb vcmz 1.6k
Rsnzb sn_zb vcmz 1.6k

* output loads
Xclpra outp_ra 0 cap_cmim w=14.83e-6 l=14.83e-6 m=1
Xclnra outn_ra 0 cap_cmim w=14.83e-6 l=14.83e-6 m=1
Xclprb outp_rb 0 cap_cmim w=14.83e-6 l=14.83e-6 m=1
Xclnrb outn_rb 0 cap_cmim w=14.83e-6 l=14.83e-6 m=1
Xclpza outp_za 0 cap_cmim w=14.83e-6 l=14.83e-6 m=1
Xclnza outn_za 0 cap_cmim w=14.83e-6 l=14.83e-6 m=1
Xclpzb outp_zb 0 cap_cmim w=14.83e-6 l=14.83e-6 m=1
Xclnzb outn_zb 0 cap_cmim w=14.83e-6 l=14.83e-6 m=1

.control
set num_threads=1
save vddr i(vmeas_ra) i(vmeas_rb) i(vmeas_za) i(vmeas_zb) vcmi_r vcmref_r i(vddr)

* 20 us past the ramp's end give the final currents
tran 20n 120u 0 200n
let tend = time[length(time) - 1]

* supply at 95% on the ramp
let vfinal = v(vddr)[length(v(vddr)) - 1]
let t95 = -1
meas tran t95 when v(vddr)=0.95*vfinal rise=1
if t95 <= 0
  echo "supply never reached 95%"
  quit 1
end

* each copy settles when both OTA currents stay within 2% of their final values
let ia = i(vmeas_ra)
let ib = i(vmeas_rb)
let ia_final = ia[length(ia) - 1]
let ib_final = ib[length(ib) - 1]
let bad_a = pos(abs(ia - ia_final) - 0.02 * abs(ia_final))
let bad_b = pos(abs(ib - ib_final) - 0.02 * abs(ib_final))
let t_ramp = vecmax(time * bad_a)
let t_ramp_b = vecmax(time * bad_b)
if t_ramp_b > t_ramp
  let t_ramp = t_ramp_b
end
let delay_ramp_us = (t_ramp - t95) * 1e6
if delay_ramp_us < 0
  let delay_ramp_us = 0
end
let ir_final_ua = ia_final * 1e6

* supply at which the current last left the 2% band
let supply_for_2pct_v = -1
meas tran supply_for_2pct_v find v(vddr) at=$&t_ramp
if supply_for_2pct_v <= 0
  echo "no supply at the settling instant"
  quit 1
end

* bias current at 1.0 V on the ramp against its final value
let t1v0 = -1
meas tran t1v0 when v(vddr)=1.0 rise=1
if t1v0 <= 0
  echo "supply never reached 1.0 V"
  quit 1
end
let ia_1v0 = -1
meas tran ia_1v0 find i(vmeas_ra) at=$&t1v0
if ia_1v0 < -0.5
  echo "no current read at 1.0 V"
  quit 1
end
let ibias_at_1v0_pct = 100 * ia_1v0 / ia_final

* the held copy must begin without current, or it shows nothing
let za = i(vmeas_za)
let zb = i(vmeas_zb)
let iz_start_ua = 1e6 * abs(za[0])
if abs(zb[0]) > abs(za[0])
  let iz_start_ua = 1e6 * abs(zb[0])
end
if iz_start_ua > 0.1
  echo "held copy starts at $&iz_start_ua uA"
  quit 1
end

let za_final = za[length(za) - 1]
let zb_final = zb[length(zb) - 1]
let bad_za = pos(abs(za - za_final) - 0.02 * abs(za_final))
let bad_zb = pos(abs(zb - zb_final) - 0.02 * abs(zb_final))
let t_zero = vecmax(time * bad_za)
let t_zero_b = vecmax(time * bad_zb)
if t_zero_b > t_zero
  let t_zero = t_zero_b
end
let delay_zero_us = t_zero * 1e6
let iz_final_ua = za_final * 1e6

* a current that never starts, or still moves at the end, voids the figure
if abs(ia_final) < 5e-6
  let delay_ramp_us = 1000
end
if abs(ib_final) < 5e-6
  let delay_ramp_us = 1000
end
if t_ramp > tend - 5u
  let delay_ramp_us = 1000
end
if abs(za_final) < 5e-6
  let delay_zero_us = 1000
end
if abs(zb_final) < 5e-6
  let delay_zero_us = 1000
end
if t_zero > tend - 5u
  let delay_zero_us = 1000
end

let delay_us = delay_ramp_us
if delay_zero_us > delay_us
  let delay_us = delay_zero_us
end

let vcmi_final = v(vcmi_r)[length(v(vcmi_r)) - 1]
let vcmref_final = v(vcmref_r)[length(v(vcmref_r)) - 1]
let idd_ma = -1000 * i(vddr)[length(i(vddr)) - 1]
echo "delay_us = $&delay_us"
echo "delay_ramp_us = $&delay_ramp_us"
echo "delay_zero_us = $&delay_zero_us"
echo "supply_for_2pct_v = $&supply_for_2pct_v"
echo "ibias_at_1v0_pct = $&ibias_at_1v0_pct"
echo "ibias_ramp_ua = $&ir_final_ua"
echo "ibias_zero_ua = $&iz_final_ua"
echo "ibias_zero_start_ua = $&iz_start_ua"
echo "vcmi_v = $&vcmi_final"
echo "vcmref_v = $&vcmref_final"
echo "supply_ma = $&idd_ma"
.endc
.end
