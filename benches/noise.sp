Amplify-phase noise of one half, referred to the stage input and combined for both halves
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
Vrefp vrefp_src 0 {vrefp} ac 1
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
Xdu1ap u1ap grp vrefp 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xdu1bp u1bp grn vrefn 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xdu2ap u2ap grp vrefp 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xdu2bp u2bp grn vrefn 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xdu3ap u3ap grp vrefp 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xdu3bp u3bp grn vrefn 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xdqap qap grp vrefp 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xdqbp qbp grn vrefn 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xdu1an u1an grp vrefp 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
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

* Spare branches beside each holder, open in the main run. Their series capacitors keep the DC point
* unchanged when the branches are switched in for the holder check below.
Cxfp hhfp xhfp 1
Rxfp xhfp topp 1e30 noisy=0
Cxfn hhfn xhfn 1
Rxfn xhfn topn 1e30 noisy=0
Cxu1ap hh1 xhu1ap 1
Rxu1ap xhu1ap topp 1e30 noisy=0
Cxu1bp hh2 xhu1bp 1
Rxu1bp xhu1bp topp 1e30 noisy=0
Cxu2ap hh3 xhu2ap 1
Rxu2ap xhu2ap topp 1e30 noisy=0
Cxu2bp hh4 xhu2bp 1
Rxu2bp xhu2bp topp 1e30 noisy=0
Cxu3ap hh5 xhu3ap 1
Rxu3ap xhu3ap topp 1e30 noisy=0
Cxu3bp hh6 xhu3bp 1
Rxu3bp xhu3bp topp 1e30 noisy=0
Cxqap hh7 xhqap 1
Rxqap xhqap topp 1e30 noisy=0
Cxqbp hh8 xhqbp 1
Rxqbp xhqbp topp 1e30 noisy=0
Cxu1an hh11 xhu1an 1
Rxu1an xhu1an topn 1e30 noisy=0
Cxu1bn hh12 xhu1bn 1
Rxu1bn xhu1bn topn 1e30 noisy=0
Cxu2an hh13 xhu2an 1
Rxu2an xhu2an topn 1e30 noisy=0
Cxu2bn hh14 xhu2bn 1
Rxu2bn xhu2bn topn 1e30 noisy=0
Cxu3an hh15 xhu3an 1
Rxu3an xhu3an topn 1e30 noisy=0
Cxu3bn hh16 xhu3bn 1
Rxu3bn xhu3bn topn 1e30 noisy=0
Cxqan hh17 xhqan 1
Rxqan xhqan topn 1e30 noisy=0
Cxqbn hh18 xhqbn 1
Rxqbn xhqbn topn 1e30 noisy=0

* rppd noise check, apart from the loop
Xrchk rchk 0 0 rppd w=0.5e-6 l=19.1e-6 m=1 b=0
Cchk rchk 0 1p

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
op
let dc_diff_mv = 1000 * (v(outp) - v(outn))
let dc_cm_mv = 1000 * ((v(outp) + v(outn)) / 2 - 0.6)
set dc_diff = $&dc_diff_mv
set dc_cm = $&dc_cm_mv

noise v(outp, outn) vrefp dec 20 2.44k 1g
let out_total = onoise_total
set out_noise = $&out_total

* Rerun with a spare branch of one ninth of each holder's value in parallel, so the holders' AC
* conductance grows ten times while the DC point stays. Any noise they made would grow ten times in
* power, so the change in the total bounds their contribution.
alter rxfp 5.556G
alter rxfn 5.556G
alter rxu1ap 11.11G
alter rxu1bp 11.11G
alter rxu2ap 11.11G
alter rxu2bp 11.11G
alter rxu3ap 11.11G
alter rxu3bp 11.11G
alter rxqap 22.22G
alter rxqbp 22.22G
alter rxu1an 11.11G
alter rxu1bn 11.11G
alter rxu2an 11.11G
alter rxu2bn 11.11G
alter rxu3an 11.11G
alter rxu3bn 11.11G
alter rxqan 22.22G
alter rxqbn 22.22G
noise v(outp, outn) vrefp dec 20 2.44k 1g
let holder_uvrms = 1e6 * sqrt(abs(onoise_total^2 - $out_noise^2) / 9) / 4
set holder = $&holder_uvrms

* a lone 10 k rppd on 1 pF must show its kT/C, or the kit's resistors are silent
noise v(rchk) vrefp dec 20 2.44k 1g
let rppd_check_uvrms = 1e6 * onoise_total
let rppd_expected_uvrms = 1e6 * sqrt(1.380649e-23 * 343.15 / 1e-12)

* referred to the stage input by the gain of 4, plus sampling kT/C at 70 C (the row's only temperature),
* then both halves
let ktc = 2 * 1.380649e-23 * 343.15 * 755e-15 / (600e-15)^2
let ota_uvrms = 1e6 * $out_noise / 4
let half_uvrms = sqrt(ota_uvrms^2 + 1e12 * ktc)
let input_uvrms = half_uvrms / sqrt(2)
let ktc_uvrms = 1e6 * sqrt(ktc)

* a wrong DC point voids the figure
if abs($dc_diff) > 10
  let input_uvrms = 1000
end
if abs($dc_cm) > 10
  let input_uvrms = 1000
end

echo "input_uvrms = $&input_uvrms"
echo "half_uvrms = $&half_uvrms"
echo "amplify_uvrms = $&ota_uvrms"
echo "ktc_uvrms = $&ktc_uvrms"
echo "holder_uvrms = $holder"
echo "rppd_check_uvrms = $&rppd_check_uvrms"
echo "rppd_check_expected_uvrms = $&rppd_expected_uvrms"
echo "dc_diff_mv = $dc_diff"
echo "dc_cm_mv = $dc_cm"
.endc
.end
