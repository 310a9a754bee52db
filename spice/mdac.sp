* haysplit MDAC: flip-around, gain 4, bottom-plate sampled

.subckt mdac vinp vinn resp resn d1 d2 d3 d4 d5 d6 mode mode_q mode_qb
+ p1 p1b p1e p1eb p2 p2b vrefp vrefn vcm vcmi vcmref vcasc ibias vdd vss

* capacitor array
xcap cfp cfn u1ap u1bp u2ap u2bp u3ap u3bp u1an u1bn u2an u2bn u3an u3bn qap qbp qan qbn sump sumn vss capdac

* input sampling in p1, Cf takes two fingers
xinp p1 p1b vinp cfp cfp u1ap u1bp u2ap u2bp u3ap u3bp vdd vss bootstrap
xinn p1 p1b vinn cfn cfn u1an u1bn u2an u2bn u3an u3bn vdd vss bootstrap

* top plates to vcmi, opened first on p1e
xtop p1e p1eb vcmi sump sump sump sump sumn sumn sumn sumn vdd vss bootstrap

* flip-around in p2, its last finger taking the CMFB capacitor across
xflp p2 p2b resp cfp cfp cfp cfp cfp cfp cfp sp vdd vss bootstrap
xfln p2 p2b resn cfn cfn cfn cfn cfn cfn cfn sn vdd vss bootstrap

* output and first-stage shorts in p1
xsho p1 p1b resp resn resn resn resn resn resn resn resn vdd vss bootstrap
xsh1 p1 p1b o1p o1n o1n o1n o1n o1n o1n o1n o1n vdd vss bootstrap

* reference switches, decode and mode register
xdac d1 d2 d3 d4 d5 d6 mode p1 p1b p2 p2b vrefp vrefn u1ap u1bp u2ap u2bp u3ap u3bp
+ u1an u1bn u2an u2bn u3an u3bn qap qbp qan qbn mode_q mode_qb vdd vss mdacswitch

* amplifier
* sump faces resp through Cf, so it drives the inverting input
xota sumn sump resp resn o1p o1n vcmfb ibias vdd vss ota
xcmfb resp resn vcm vcmfb p1 p1b p2 p2b vcmref vcasc sp sn sense vdd vss cmfb

* CMFB capacitors on vcm in p1
xcmr p1 p1b vcm sp sp sp sp sn sn sn sn vdd vss bootstrap
.ends mdac
