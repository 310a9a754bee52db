v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {capdac: MIM top plate (PLUS) on the summing node, lower plate switched} 0 -260 0 0 0.4 0.4 {}
T {half unit 75 fF, 7.02 um square: 8 per side give Cf and C1..C3 (Cu = 150 fF)} 0 -220 0 0 0.3 0.3 {}
T {quarter unit 37.5 fF, 4.95 um square: two per side form the half unit} 0 -190 0 0 0.3 0.3 {}
T {each unit its own instance, so that mismatch draws are independent} 0 -160 0 0 0.3 0.3 {}
C {ipin.sym} -200 -120 0 0 {name=p1 lab=cfp}
C {ipin.sym} -200 -100 0 0 {name=p2 lab=cfn}
C {ipin.sym} -200 -80 0 0 {name=p3 lab=u1ap}
C {ipin.sym} -200 -60 0 0 {name=p4 lab=u1bp}
C {ipin.sym} -200 -40 0 0 {name=p5 lab=u2ap}
C {ipin.sym} -200 -20 0 0 {name=p6 lab=u2bp}
C {ipin.sym} -200 0 0 0 {name=p7 lab=u3ap}
C {ipin.sym} -200 20 0 0 {name=p8 lab=u3bp}
C {ipin.sym} -200 40 0 0 {name=p9 lab=u1an}
C {ipin.sym} -200 60 0 0 {name=p10 lab=u1bn}
C {ipin.sym} -200 80 0 0 {name=p11 lab=u2an}
C {ipin.sym} -200 100 0 0 {name=p12 lab=u2bn}
C {ipin.sym} -200 120 0 0 {name=p13 lab=u3an}
C {ipin.sym} -200 140 0 0 {name=p14 lab=u3bn}
C {ipin.sym} -200 160 0 0 {name=p15 lab=qap}
C {ipin.sym} -200 180 0 0 {name=p16 lab=qbp}
C {ipin.sym} -200 200 0 0 {name=p17 lab=qan}
C {ipin.sym} -200 220 0 0 {name=p18 lab=qbn}
C {iopin.sym} -300 -120 0 0 {name=p19 lab=topp}
C {iopin.sym} -300 -100 0 0 {name=p20 lab=topn}
C {iopin.sym} -300 -80 0 0 {name=p21 lab=vss}
T {positive side} 0 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CFP1 model=cap_cmim w=7.02e-6 l=7.02e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=topp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=cfp}
C {sg13g2_pr/cap_cmim.sym} 100 0 0 0 {name=CFP2 model=cap_cmim w=7.02e-6 l=7.02e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 -30 0 0 {name=l3 lab=topp}
C {lab_pin.sym} 100 30 0 0 {name=l4 lab=cfp}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CU1AP model=cap_cmim w=7.02e-6 l=7.02e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l5 lab=topp}
C {lab_pin.sym} 200 30 0 0 {name=l6 lab=u1ap}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=CU1BP model=cap_cmim w=7.02e-6 l=7.02e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l7 lab=topp}
C {lab_pin.sym} 300 30 0 0 {name=l8 lab=u1bp}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CU2AP model=cap_cmim w=7.02e-6 l=7.02e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l9 lab=topp}
C {lab_pin.sym} 400 30 0 0 {name=l10 lab=u2ap}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=CU2BP model=cap_cmim w=7.02e-6 l=7.02e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l11 lab=topp}
C {lab_pin.sym} 500 30 0 0 {name=l12 lab=u2bp}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CU3AP model=cap_cmim w=7.02e-6 l=7.02e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l13 lab=topp}
C {lab_pin.sym} 600 30 0 0 {name=l14 lab=u3ap}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=CU3BP model=cap_cmim w=7.02e-6 l=7.02e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l15 lab=topp}
C {lab_pin.sym} 700 30 0 0 {name=l16 lab=u3bp}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=CQAP model=cap_cmim w=4.95e-6 l=4.95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l17 lab=topp}
C {lab_pin.sym} 800 30 0 0 {name=l18 lab=qap}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=CQBP model=cap_cmim w=4.95e-6 l=4.95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l19 lab=topp}
C {lab_pin.sym} 900 30 0 0 {name=l20 lab=qbp}
T {negative side} 0 240 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=CFN1 model=cap_cmim w=7.02e-6 l=7.02e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l21 lab=topn}
C {lab_pin.sym} 0 330 0 0 {name=l22 lab=cfn}
C {sg13g2_pr/cap_cmim.sym} 100 300 0 0 {name=CFN2 model=cap_cmim w=7.02e-6 l=7.02e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 270 0 0 {name=l23 lab=topn}
C {lab_pin.sym} 100 330 0 0 {name=l24 lab=cfn}
C {sg13g2_pr/cap_cmim.sym} 200 300 0 0 {name=CU1AN model=cap_cmim w=7.02e-6 l=7.02e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 270 0 0 {name=l25 lab=topn}
C {lab_pin.sym} 200 330 0 0 {name=l26 lab=u1an}
C {sg13g2_pr/cap_cmim.sym} 300 300 0 0 {name=CU1BN model=cap_cmim w=7.02e-6 l=7.02e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 270 0 0 {name=l27 lab=topn}
C {lab_pin.sym} 300 330 0 0 {name=l28 lab=u1bn}
C {sg13g2_pr/cap_cmim.sym} 400 300 0 0 {name=CU2AN model=cap_cmim w=7.02e-6 l=7.02e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 270 0 0 {name=l29 lab=topn}
C {lab_pin.sym} 400 330 0 0 {name=l30 lab=u2an}
C {sg13g2_pr/cap_cmim.sym} 500 300 0 0 {name=CU2BN model=cap_cmim w=7.02e-6 l=7.02e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 270 0 0 {name=l31 lab=topn}
C {lab_pin.sym} 500 330 0 0 {name=l32 lab=u2bn}
C {sg13g2_pr/cap_cmim.sym} 600 300 0 0 {name=CU3AN model=cap_cmim w=7.02e-6 l=7.02e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 270 0 0 {name=l33 lab=topn}
C {lab_pin.sym} 600 330 0 0 {name=l34 lab=u3an}
C {sg13g2_pr/cap_cmim.sym} 700 300 0 0 {name=CU3BN model=cap_cmim w=7.02e-6 l=7.02e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 270 0 0 {name=l35 lab=topn}
C {lab_pin.sym} 700 330 0 0 {name=l36 lab=u3bn}
C {sg13g2_pr/cap_cmim.sym} 800 300 0 0 {name=CQAN model=cap_cmim w=4.95e-6 l=4.95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 270 0 0 {name=l37 lab=topn}
C {lab_pin.sym} 800 330 0 0 {name=l38 lab=qan}
C {sg13g2_pr/cap_cmim.sym} 900 300 0 0 {name=CQBN model=cap_cmim w=4.95e-6 l=4.95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 270 0 0 {name=l39 lab=topn}
C {lab_pin.sym} 900 330 0 0 {name=l40 lab=qbn}
