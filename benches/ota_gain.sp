OTA open-loop gain across the output range, amplify loop closed at DC
.param vdd=1.2
.param vod=0
.param vop={0.6+vod/2}
.param von={0.6-vod/2}
.param vrefp=0.85
.param vrefn=0.35
.options num_threads=1 gmin=1e-16

* supplies and references through their source impedance
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 0.1
Vcm vcm_src 0 0.6
Rcm vcm_src vcm 10
Vrefp vrefp_src 0 {vrefp}
Rrefp vrefp_src vrefp 10
Vrefn vrefn_src 0 {vrefn}
Rrefn vrefn_src vrefn 10

* bias, with the second OTA current into a diode as the other half would take it
Xbias ibias_a ibias_b vcmi vcmref vcasc vdd 0 bias
Xother ibias_b ibias_b 0 0 sg13_lv_nmos w=8u l=0.5u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* amplifier and common-mode feedback in the amplify phase
Xota topn topp outp outn o1p o1n vcmfb ibias_a vdd 0 ota
Xcmfb outp outn vcm vcmfb p1 p1b p2 p2b vcmref vcasc sp sn sense vdd 0 cmfb
Vp1 p1_src 0 0
Rp1 p1_src p1 50
Vp1b p1b_src 0 {vdd}
Rp1b p1b_src p1b 50
Vp2 p2_src 0 {vdd}
Rp2 p2_src p2 50
Vp2b p2b_src 0 0
Rp2b p2b_src p2b 50

* differential stimulus in series with unit 1a of each side
Vstimp vrefp stimp dc 0 ac 0.5
Vstimn vrefp stimn dc 0 ac -0.5

* capacitor array at mid code: each unit has one half on each reference
Xdac cfp cfn u1ap u1bp u2ap u2bp u3ap u3bp u1an u1bn u2an u2bn u3an u3bn qap qbp qan qbn topp topn 0 capdac

* Kit NMOS devices stand in for the bootstrapped switches, gates at the terminal voltage plus vdd
Vgfp gfp 0 {vop+vdd}
Vgfn gfn 0 {von+vdd}
Xsfp cfp gfp outp 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xsfn cfn gfn outn 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xssp sp gfp outp 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xssn sn gfn outn 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xslp outp gfp loadp 0 sg13_lv_nmos w=8u l=0.13u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xsln outn gfn loadn 0 sg13_lv_nmos w=8u l=0.13u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
Vgrp grp 0 {vrefp+vdd}
Vgrn grn 0 {vrefn+vdd}
Xdu1ap u1ap grp stimp 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xdu1bp u1bp grn vrefn 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xdu2ap u2ap grp vrefp 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xdu2bp u2bp grn vrefn 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xdu3ap u3ap grp vrefp 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xdu3bp u3bp grn vrefn 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xdqap qap grp vrefp 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xdqbp qbp grn vrefn 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xdu1an u1an grp stimn 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xdu1bn u1bn grn vrefn 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xdu2an u2an grp vrefp 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xdu2bn u2bn grn vrefn 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xdu3an u3an grp vrefp 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xdu3bn u3bn grn vrefn 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xdqan qan grp vrefp 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xdqbn qbn grn vrefn 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* switches open in the amplify phase
Xstp topp 0 vcmi 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xstn topn 0 vcmi 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xso1 o1p 0 o1n 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsout outp 0 outn 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xscp sp 0 vcm 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xscn sn 0 vcm 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* next-stage sampling capacitors
Xclp loadp 0 cap_cmim w=14.83e-6 l=14.83e-6 m=1
Xcln loadn 0 cap_cmim w=14.83e-6 l=14.83e-6 m=1

* Each capacitor is held at its settled voltage by a noiseless 100 G resistor scaled to 75 fF
* in series with a source, so both DC loops close through the OTA and the CMFB.
Efp hfp cfp vcmi 0 1
Vfp hfp hhfp {vop}
Rfp hhfp topp 50G noisy=0
Efn hfn cfn vcmi 0 1
Vfn hfn hhfn {von}
Rfn hhfn topn 50G noisy=0
Eu1ap h1 u1ap vcmi 0 1
Vu1ap h1 hh1 {vrefp}
Ru1ap hh1 topp 100G noisy=0
Eu1bp h2 u1bp vcmi 0 1
Vu1bp h2 hh2 {vrefn}
Ru1bp hh2 topp 100G noisy=0
Eu2ap h3 u2ap vcmi 0 1
Vu2ap h3 hh3 {vrefp}
Ru2ap hh3 topp 100G noisy=0
Eu2bp h4 u2bp vcmi 0 1
Vu2bp h4 hh4 {vrefn}
Ru2bp hh4 topp 100G noisy=0
Eu3ap h5 u3ap vcmi 0 1
Vu3ap h5 hh5 {vrefp}
Ru3ap hh5 topp 100G noisy=0
Eu3bp h6 u3bp vcmi 0 1
Vu3bp h6 hh6 {vrefn}
Ru3bp hh6 topp 100G noisy=0
Eqap h7 qap vcmi 0 1
Vqap h7 hh7 {vrefp}
Rqap hh7 topp 200G noisy=0
Eqbp h8 qbp vcmi 0 1
Vqbp h8 hh8 {vrefn}
Rqbp hh8 topp 200G noisy=0
Eu1an h11 u1an vcmi 0 1
Vu1an h11 hh11 {vrefp}
Ru1an hh11 topn 100G noisy=0
Eu1bn h12 u1bn vcmi 0 1
Vu1bn h12 hh12 {vrefn}
Ru1bn hh12 topn 100G noisy=0
Eu2an h13 u2an vcmi 0 1
Vu2an h13 hh13 {vrefp}
Ru2an hh13 topn 100G noisy=0
Eu2bn h14 u2bn vcmi 0 1
Vu2bn h14 hh14 {vrefn}
Ru2bn hh14 topn 100G noisy=0
Eu3an h15 u3an vcmi 0 1
Vu3an h15 hh15 {vrefp}
Ru3an hh15 topn 100G noisy=0
Eu3bn h16 u3bn vcmi 0 1
Vu3bn h16 hh16 {vrefn}
Ru3bn hh16 topn 100G noisy=0
Eqan h17 qan vcmi 0 1
Vqan h17 hh17 {vrefp}
Rqan hh17 topn 200G noisy=0
Eqbn h18 qbn vcmi 0 1
Vqbn h18 hh18 {vrefn}
Rqbn hh18 topn 200G noisy=0

* CMFB capacitors settle at vcm - vcmref across each. Their holders are 100 M scaled to 75 fF,
* because 10 to 20 pA of gate current in MC and MS2 would move the sense node by 0.1 V through 100 G.
* This only touches the common mode, and the noise and gain figures are differential.
Ecfp1 c1 outp vcmref 0 1
Ecfp2 c1 cc1 vcm 0 1
Rcfp cc1 sense 187.5Meg noisy=0
Ecfn1 c2 outn vcmref 0 1
Ecfn2 c2 cc2 vcm 0 1
Rcfn cc2 sense 187.5Meg noisy=0
Ecsp1 c3 sp vcmref 0 1
Ecsp2 c3 cc3 vcm 0 1
Rcsp cc3 sense 187.5Meg noisy=0
Ecsn1 c4 sn vcmref 0 1
Ecsn2 c4 cc4 vcm 0 1
Rcsn cc4 sense 187.5Meg noisy=0

.control
set num_threads=1
let k = 0
while k < 5
  let target = -0.6 + 0.3 * k
  alterparam vod = $&target
  reset
  op
  let vd = v(outp) - v(outn)
  let vc = (v(outp) + v(outn)) / 2
  let m9p = @n.xota.xm9p.nsg13_lv_pmos[vds] - @n.xota.xm9p.nsg13_lv_pmos[vdss]
  let m9n = @n.xota.xm9n.nsg13_lv_pmos[vds] - @n.xota.xm9n.nsg13_lv_pmos[vdss]
  let m11p = @n.xota.xm11p.nsg13_lv_nmos[vds] - @n.xota.xm11p.nsg13_lv_nmos[vdss]
  let m11n = @n.xota.xm11n.nsg13_lv_nmos[vds] - @n.xota.xm11n.nsg13_lv_nmos[vdss]
  set vd_$&k = $&vd
  set vc_$&k = $&vc
  set m9p_$&k = $&m9p
  set m9n_$&k = $&m9n
  set m11p_$&k = $&m11p
  set m11n_$&k = $&m11n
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

* a wrong DC point voids the gain figure
if abs(dc_diff_mv) > 10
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
echo "m9p_vds_minus_vdsat_minus_0p6_v = $m9p_0"
echo "m9n_vds_minus_vdsat_minus_0p6_v = $m9n_0"
echo "m11p_vds_minus_vdsat_minus_0p6_v = $m11p_0"
echo "m11n_vds_minus_vdsat_minus_0p6_v = $m11n_0"
echo "m9p_vds_minus_vdsat_plus_0p6_v = $m9p_4"
echo "m9n_vds_minus_vdsat_plus_0p6_v = $m9n_4"
echo "m11p_vds_minus_vdsat_plus_0p6_v = $m11p_4"
echo "m11n_vds_minus_vdsat_plus_0p6_v = $m11n_4"
.endc
.end
