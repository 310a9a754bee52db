* Amplify phase of one half at its DC point, shared by the gain, loop and noise benches.
* The bench sets vod, places the OTA between topp/topn and outp/outn, and adds its stimulus.

.param vop={0.6+vod/2}
.param von={0.6-vod/2}
.param vrefp=0.85
.param vrefn=0.35
.param lift={0.88*vdd}

* supplies, references and input through their source impedance
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 0.1
Vcm vcm_src 0 0.6
Rcm vcm_src vcm 10
Vrefp vrefp_src 0 {vrefp} ac 1
Rrefp vrefp_src vrefp 10
Vrefn vrefn_src 0 {vrefn}
Rrefn vrefn_src vrefn 10
Vinp vinp_src 0 0.6
Rinp vinp_src vinp 50
Vinn vinn_src 0 0.6
Rinn vinn_src vinn 50

* bias, with the second OTA current into a diode as the other half would take it
Xbias ibias_a ibias_b vcmi vcmref vcasc vdd 0 bias
Xother ibias_b ibias_b 0 0 sg13_lv_nmos w=8u l=0.5u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* phases held in p2
Vp1 p1_src 0 0
Rp1 p1_src p1 50
Vp1b p1b_src 0 {vdd}
Rp1b p1b_src p1b 50
Vp1e p1e_src 0 0
Rp1e p1e_src p1e 50
Vp1eb p1eb_src 0 {vdd}
Rp1eb p1eb_src p1eb 50
Vp2 p2_src 0 {vdd}
Rp2 p2_src p2 50
Vp2b p2b_src 0 0
Rp2b p2b_src p2b 50

* Capacitor array and reference switches at a zero residue. Comparators 4 to 6 high and 1 to 3
* low put every unit's halves on opposite references, and with comparator 1 low the half unit
* does not depend on the mode register, whose state a DC solution leaves undefined.
Xdac cfp cfn u1ap u1bp u2ap u2bp u3ap u3bp u1an u1bn u2an u2bn u3an u3bn qap qbp qan qbn topp topn 0 capdac
Vhigh high 0 {vdd}
Xsw 0 0 0 high high high 0 p1 p1b p2 p2b vrefp vrefn u1ap u1bp u2ap u2bp u3ap u3bp
+ u1an u1bn u2an u2bn u3an u3bn qap qbp qan qbn mode_q mode_qb vdd 0 mdacswitch

* bootstrapped switches, open in p2
Xinp p1 p1b vinp cfp cfp u1ap u1bp u2ap u2bp u3ap u3bp vdd 0 bootstrap
Xinn p1 p1b vinn cfn cfn u1an u1bn u2an u2bn u3an u3bn vdd 0 bootstrap
Xtop p1e p1eb vcmi topp topp topp topp topn topn topn topn vdd 0 bootstrap
Xsho p1 p1b outp outn outn outn outn outn outn outn outn vdd 0 bootstrap
Xsh1 p1 p1b o1p o1n o1n o1n o1n o1n o1n o1n o1n vdd 0 bootstrap
Xcmr p1 p1b vcm sp sp sp sp sn sn sn sn vdd 0 bootstrap
Xlr p1 p1b vcm loadp loadp loadp loadp loadn loadn loadn loadn vdd 0 bootstrap

* bootstrapped switches, closed in p2: flip-around with the CMFB finger, and the next stage
Xflp p2 p2b outp cfp cfp cfp cfp cfp cfp cfp sp vdd 0 bootstrap
Xfln p2 p2b outn cfn cfn cfn cfn cfn cfn cfn sn vdd 0 bootstrap
Xlp p2 p2b outp loadp loadp loadp loadp loadp loadp loadp loadp vdd 0 bootstrap
Xln p2 p2b outn loadn loadn loadn loadn loadn loadn loadn loadn vdd 0 bootstrap

* next stage sampling capacitors, 300 fF and 30 fF per side
Xclp loadp 0 cap_cmim w=14.09u l=14.09u m=1
Xcln loadn 0 cap_cmim w=14.09u l=14.09u m=1
Xclp2 loadp 0 cap_cmim w=4.4u l=4.4u m=1
Xcln2 loadn 0 cap_cmim w=4.4u l=4.4u m=1

* amplifier's common-mode feedback
Xcmfb outp outn vcm vcmfb p1 p1b p2 p2b vcmref vcasc sp sn sense vdd 0 cmfb

* Each closed switch's boost capacitor is held at its settled lift (0.88 vdd, from the switch
* bench) by a noiseless 100 G resistor, since its charge is otherwise undefined at DC.
Vbflp bflp xflp.bottom {lift}
Rbflp bflp xflp.boost 100G noisy=0
Vbfln bfln xfln.bottom {lift}
Rbfln bfln xfln.boost 100G noisy=0
Vblp blp xlp.bottom {lift}
Rblp blp xlp.boost 100G noisy=0
Vbln bln xln.bottom {lift}
Rbln bln xln.boost 100G noisy=0

* Each array capacitor is held at its settled voltage by a noiseless 100 G resistor scaled to
* 75 fF, in series with a source, so both DC loops close through the OTA and the CMFB.
Efp hfp cfp vcmi 0 1
Vfp hfp hhfp dc {vop} ac 0
Rfp hhfp topp 50G noisy=0
Efn hfn cfn vcmi 0 1
Vfn hfn hhfn dc {von} ac 0
Rfn hhfn topn 50G noisy=0
Eu1ap h1 u1ap vcmi 0 1
Vu1ap h1 hh1 {vrefn}
Ru1ap hh1 topp 100G noisy=0
Eu1bp h2 u1bp vcmi 0 1
Vu1bp h2 hh2 {vrefp}
Ru1bp hh2 topp 100G noisy=0
Eu2ap h3 u2ap vcmi 0 1
Vu2ap h3 hh3 {vrefn}
Ru2ap hh3 topp 100G noisy=0
Eu2bp h4 u2bp vcmi 0 1
Vu2bp h4 hh4 {vrefp}
Ru2bp hh4 topp 100G noisy=0
Eu3ap h5 u3ap vcmi 0 1
Vu3ap h5 hh5 {vrefn}
Ru3ap hh5 topp 100G noisy=0
Eu3bp h6 u3bp vcmi 0 1
Vu3bp h6 hh6 {vrefp}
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
Vqan h17 hh17 {vrefn}
Rqan hh17 topn 200G noisy=0
Eqbn h18 qbn vcmi 0 1
Vqbn h18 hh18 {vrefp}
Rqbn hh18 topn 200G noisy=0

* CMFB capacitors settle at vcm - vcmref across each. Their holders are 100 M scaled to 75 fF,
* because 10 to 20 pA of gate current in the CMFB sense devices would move the sense node by
* 0.1 V through 100 G. This only touches the common mode.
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
