CMFB in switched operation around the amplify loop held at mid code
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
* 10 MHz non-overlapping phases, 1 ns apart, 200 ps edges
Vp1 p1_src 0 pulse({vdd} 0 48n 0.2n 0.2n 51.8n 100n)
Rp1 p1_src p1 50
Vp1b p1b_src 0 pulse(0 {vdd} 48n 0.2n 0.2n 51.8n 100n)
Rp1b p1b_src p1b 50
Vp2 p2_src 0 pulse(0 {vdd} 49n 0.2n 0.2n 47.8n 100n)
Rp2 p2_src p2 50
Vp2b p2b_src 0 pulse({vdd} 0 49n 0.2n 0.2n 47.8n 100n)
Rp2b p2b_src p2b 50
* capacitor array at mid code: each unit has one half on each reference
Xdac cfp cfn u1ap u1bp u2ap u2bp u3ap u3bp u1an u1bn u2an u2bn u3an u3bn qap qbp qan qbn topp topn 0 capdac

* Kit NMOS devices stand in for the bootstrapped switches. Their gates go to the terminal voltage
* plus vdd while closed: in p1 the top-plate reset, the input sampling of Cf, both shorts and the
* switched CMFB capacitors to vcm, in p2 the flip-around switches and the switched CMFB capacitors
* to the outputs. The next-stage load and the DAC stay connected.
Vg1 g1 0 pulse({0.6+vdd} 0 48n 0.2n 0.2n 51.8n 100n)
Vg1o g1o 0 pulse({0.75+vdd} 0 48n 0.2n 0.2n 51.8n 100n)
Vg2 g2 0 pulse(0 {0.6+vdd} 49n 0.2n 0.2n 47.8n 100n)
Xsip cfp g1 vcm 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xsin cfn g1 vcm 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xscp1 sp g1 vcm 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xscn1 sn g1 vcm 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Vgfp gfp 0 {vop+vdd}
Vgfn gfn 0 {von+vdd}
Xsfp cfp g2 outp 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xsfn cfn g2 outn 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xssp sp g2 outp 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xssn sn g2 outn 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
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

* switches closed in p1
Xstp topp g1 vcmi 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xstn topn g1 vcmi 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xso1 o1p g1o o1n 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsout outp g1 outn 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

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

* sense held only weakly, so the switched capacitors set it
Rsense sense vcmref 1T noisy=0
.control
set num_threads=1
tran 50p 4.1u
let vcm = (v(outp) + v(outn)) / 2
let vod = v(outp) - v(outn)
let vo1 = v(o1p) - v(o1n)
meas tran cm_p2_40 find vcm at=4.0892u
meas tran cm_p2_40_early find vcm at=1.0892u
meas tran sense_end find v(sense) at=4.0892u
meas tran vod_p1_end find vod at=4.047u
meas tran o1_p1_end find vo1 at=4.047u
meas tran vod_p2_40 find vod at=4.0892u
let cm_error_mv = 1000 * (cm_p2_40 - 0.6)
let cm_error_early_mv = 1000 * (cm_p2_40_early - 0.6)
let vref = v(vcmref)[length(v(vcmref)) - 1]
echo "cm_error_mv = $&cm_error_mv"
echo "cm_error_cycle10_mv = $&cm_error_early_mv"
echo "sense_v = $&sense_end"
let vod_p1_mv = 1000 * vod_p1_end
let o1_p1_mv = 1000 * o1_p1_end
let vod_p2_mv = 1000 * vod_p2_40
echo "vod_end_of_p1_mv = $&vod_p1_mv"
echo "o1_diff_end_of_p1_mv = $&o1_p1_mv"
echo "vod_40ns_into_p2_mv = $&vod_p2_mv"
echo "vcmref_v = $&vref"
.endc
.end
