OTA open-loop gain across the output range, amplify loop closed at DC
.param vdd=1.2
.param vod=0
.options num_threads=1 gmin=1e-16
.include amplify.inc

Xota topn topp outp outn o1p o1n vcmfb ibias_a vdd 0 ota

* At ss, 0 C the operating point can otherwise land with the first stage collapsed and the
* outputs railed high, a state that the switched CMFB leaves within a few cycles in transient
.nodeset v(outp)={vop} v(outn)={von} v(o1p)=0.62 v(o1n)=0.62 v(vcmfb)=0.6 v(sense)=0.42 v(xota.tail)=0.2

.control
set num_threads=1
let dc_miss_mv = 0
let k = 0
while k < 5
  let target = -0.6 + 0.3 * k
  alterparam vod = $&target
  reset

  * differential stimulus through the Cf holders, gain taken at the OTA's own inputs
  alter @vrefp[acmag] = 0
  alter @vfp[acmag] = 0.5
  alter @vfn[acmag] = 0.5
  alter @vfn[acphase] = 180
  op
  let vd = v(outp) - v(outn)
  let vc = (v(outp) + v(outn)) / 2
  let miss = 1000 * abs(vd - target)
  if miss > dc_miss_mv
    let dc_miss_mv = miss
  end
  set vd_$&k = $&vd
  set vc_$&k = $&vc
  if k = 2
    let vcmfb = v(vcmfb)
    let vcmref = v(vcmref)
    let vcmi = v(vcmi)
    let o1 = (v(o1p) + v(o1n)) / 2
    let tail = v(xota.tail)
    let idd = -1000 * i(vdd)
    set dc_vcmfb = $&vcmfb
    set dc_vcmref = $&vcmref
    set dc_vcmi = $&vcmi
    set dc_o1 = $&o1
    set dc_tail = $&tail
    set dc_idd = $&idd
  end
  ac lin 1 1k 1k
  let gain = db(mag((v(outp) - v(outn)) / (v(topn) - v(topp))))
  set gain_$&k = $&gain
  let k = k + 1
end

let gains = vector(5)
let gains[0] = $gain_0
let gains[1] = $gain_1
let gains[2] = $gain_2
let gains[3] = $gain_3
let gains[4] = $gain_4
let min_gain_db = vecmin(gains)
let dc_diff_mv = 1000 * $vd_2
let dc_cm_mv = 1000 * ($vc_2 - 0.6)

* an output more than 10 mV from its target, or a common mode at mid swing more than 10 mV
* from vcm, voids the gain figure
if dc_miss_mv > 10
  let min_gain_db = 0
end
if abs(dc_cm_mv) > 10
  let min_gain_db = 0
end

echo "min_gain_db = $&min_gain_db"
echo "gain_db_minus_0p6 = $gain_0"
echo "gain_db_minus_0p3 = $gain_1"
echo "gain_db_zero = $gain_2"
echo "gain_db_plus_0p3 = $gain_3"
echo "gain_db_plus_0p6 = $gain_4"
echo "dc_diff_mv = $&dc_diff_mv"
echo "dc_cm_mv = $&dc_cm_mv"
echo "dc_miss_mv = $&dc_miss_mv"
echo "dc_vcmfb_v = $dc_vcmfb"
echo "dc_vcmref_v = $dc_vcmref"
echo "dc_vcmi_v = $dc_vcmi"
echo "dc_o1_cm_v = $dc_o1"
echo "dc_tail_v = $dc_tail"
echo "dc_supply_ma = $dc_idd"
echo "vod_minus_0p6_v = $vd_0"
echo "vod_plus_0p6_v = $vd_4"
echo "vcm_minus_0p6_v = $vc_0"
echo "vcm_plus_0p6_v = $vc_4"
.endc
.end
