v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ladder: 16 equal rppd segments from vrefp (t16) down to vrefn (t0), 31.25 mV a tap} 0 -300 0 0 0.4 0.4 {}
C {iopin.sym} -300 -260 0 0 {name=p1 lab=vrefp}
C {iopin.sym} -300 -240 0 0 {name=p2 lab=vrefn}
C {opin.sym} -300 -220 0 0 {name=p3 lab=t1}
C {opin.sym} -300 -200 0 0 {name=p4 lab=t2}
C {opin.sym} -300 -180 0 0 {name=p5 lab=t3}
C {opin.sym} -300 -160 0 0 {name=p6 lab=t4}
C {opin.sym} -300 -140 0 0 {name=p7 lab=t5}
C {opin.sym} -300 -120 0 0 {name=p8 lab=t6}
C {opin.sym} -300 -100 0 0 {name=p9 lab=t7}
C {opin.sym} -300 -80 0 0 {name=p10 lab=t8}
C {opin.sym} -300 -60 0 0 {name=p11 lab=t9}
C {opin.sym} -300 -40 0 0 {name=p12 lab=t10}
C {opin.sym} -300 -20 0 0 {name=p13 lab=t11}
C {opin.sym} -300 0 0 0 {name=p14 lab=t12}
C {opin.sym} -300 20 0 0 {name=p15 lab=t13}
C {opin.sym} -300 40 0 0 {name=p16 lab=t14}
C {opin.sym} -300 60 0 0 {name=p17 lab=t15}
C {iopin.sym} -300 80 0 0 {name=p18 lab=vss}
T {segments 1 x 11.3 um rppd, about 3 kohm: 48 kohm in all, still over 40 kohm at bcs} 0 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -160 0 0 {name=R1 w=1e-6 l=11.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -190 0 0 {name=l1 lab=t1}
C {lab_pin.sym} 0 -130 0 0 {name=l2 lab=vrefn}
C {sg13g2_pr/rppd.sym} 100 -160 0 0 {name=R2 w=1e-6 l=11.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -190 0 0 {name=l3 lab=t2}
C {lab_pin.sym} 100 -130 0 0 {name=l4 lab=t1}
C {sg13g2_pr/rppd.sym} 200 -160 0 0 {name=R3 w=1e-6 l=11.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -190 0 0 {name=l5 lab=t3}
C {lab_pin.sym} 200 -130 0 0 {name=l6 lab=t2}
C {sg13g2_pr/rppd.sym} 300 -160 0 0 {name=R4 w=1e-6 l=11.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -190 0 0 {name=l7 lab=t4}
C {lab_pin.sym} 300 -130 0 0 {name=l8 lab=t3}
C {sg13g2_pr/rppd.sym} 400 -160 0 0 {name=R5 w=1e-6 l=11.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -190 0 0 {name=l9 lab=t5}
C {lab_pin.sym} 400 -130 0 0 {name=l10 lab=t4}
C {sg13g2_pr/rppd.sym} 500 -160 0 0 {name=R6 w=1e-6 l=11.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -190 0 0 {name=l11 lab=t6}
C {lab_pin.sym} 500 -130 0 0 {name=l12 lab=t5}
C {sg13g2_pr/rppd.sym} 600 -160 0 0 {name=R7 w=1e-6 l=11.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -190 0 0 {name=l13 lab=t7}
C {lab_pin.sym} 600 -130 0 0 {name=l14 lab=t6}
C {sg13g2_pr/rppd.sym} 700 -160 0 0 {name=R8 w=1e-6 l=11.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -190 0 0 {name=l15 lab=t8}
C {lab_pin.sym} 700 -130 0 0 {name=l16 lab=t7}
C {sg13g2_pr/rppd.sym} 800 -160 0 0 {name=R9 w=1e-6 l=11.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -190 0 0 {name=l17 lab=t9}
C {lab_pin.sym} 800 -130 0 0 {name=l18 lab=t8}
C {sg13g2_pr/rppd.sym} 900 -160 0 0 {name=R10 w=1e-6 l=11.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -190 0 0 {name=l19 lab=t10}
C {lab_pin.sym} 900 -130 0 0 {name=l20 lab=t9}
C {sg13g2_pr/rppd.sym} 1000 -160 0 0 {name=R11 w=1e-6 l=11.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -190 0 0 {name=l21 lab=t11}
C {lab_pin.sym} 1000 -130 0 0 {name=l22 lab=t10}
C {sg13g2_pr/rppd.sym} 1100 -160 0 0 {name=R12 w=1e-6 l=11.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 -190 0 0 {name=l23 lab=t12}
C {lab_pin.sym} 1100 -130 0 0 {name=l24 lab=t11}
C {sg13g2_pr/rppd.sym} 1200 -160 0 0 {name=R13 w=1e-6 l=11.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -190 0 0 {name=l25 lab=t13}
C {lab_pin.sym} 1200 -130 0 0 {name=l26 lab=t12}
C {sg13g2_pr/rppd.sym} 1300 -160 0 0 {name=R14 w=1e-6 l=11.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -190 0 0 {name=l27 lab=t14}
C {lab_pin.sym} 1300 -130 0 0 {name=l28 lab=t13}
C {sg13g2_pr/rppd.sym} 1400 -160 0 0 {name=R15 w=1e-6 l=11.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -190 0 0 {name=l29 lab=t15}
C {lab_pin.sym} 1400 -130 0 0 {name=l30 lab=t14}
C {sg13g2_pr/rppd.sym} 1500 -160 0 0 {name=R16 w=1e-6 l=11.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -190 0 0 {name=l31 lab=vrefp}
C {lab_pin.sym} 1500 -130 0 0 {name=l32 lab=t15}
T {tap capacitors 7 um square, about 75 fF each and 1.1 pF in all, hold each tap while its comparators decide} 0 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 40 0 0 {name=CT1 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 10 0 0 {name=l33 lab=t1}
C {lab_pin.sym} 0 70 0 0 {name=l34 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 100 40 0 0 {name=CT2 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 10 0 0 {name=l35 lab=t2}
C {lab_pin.sym} 100 70 0 0 {name=l36 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 40 0 0 {name=CT3 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 10 0 0 {name=l37 lab=t3}
C {lab_pin.sym} 200 70 0 0 {name=l38 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 40 0 0 {name=CT4 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 10 0 0 {name=l39 lab=t4}
C {lab_pin.sym} 300 70 0 0 {name=l40 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 40 0 0 {name=CT5 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 10 0 0 {name=l41 lab=t5}
C {lab_pin.sym} 400 70 0 0 {name=l42 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 40 0 0 {name=CT6 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 10 0 0 {name=l43 lab=t6}
C {lab_pin.sym} 500 70 0 0 {name=l44 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 40 0 0 {name=CT7 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 10 0 0 {name=l45 lab=t7}
C {lab_pin.sym} 600 70 0 0 {name=l46 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 700 40 0 0 {name=CT8 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 10 0 0 {name=l47 lab=t8}
C {lab_pin.sym} 700 70 0 0 {name=l48 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 40 0 0 {name=CT9 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 10 0 0 {name=l49 lab=t9}
C {lab_pin.sym} 800 70 0 0 {name=l50 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 40 0 0 {name=CT10 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 10 0 0 {name=l51 lab=t10}
C {lab_pin.sym} 900 70 0 0 {name=l52 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 40 0 0 {name=CT11 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 10 0 0 {name=l53 lab=t11}
C {lab_pin.sym} 1000 70 0 0 {name=l54 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1100 40 0 0 {name=CT12 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 10 0 0 {name=l55 lab=t12}
C {lab_pin.sym} 1100 70 0 0 {name=l56 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 40 0 0 {name=CT13 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 10 0 0 {name=l57 lab=t13}
C {lab_pin.sym} 1200 70 0 0 {name=l58 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1300 40 0 0 {name=CT14 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 10 0 0 {name=l59 lab=t14}
C {lab_pin.sym} 1300 70 0 0 {name=l60 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1400 40 0 0 {name=CT15 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 10 0 0 {name=l61 lab=t15}
C {lab_pin.sym} 1400 70 0 0 {name=l62 lab=vss}
T {reference decoupling, 36.5 um square, about 2 pF on each of vrefp and vrefn for the DAC charge} 0 140 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 240 0 0 {name=CDP model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 210 0 0 {name=l63 lab=vrefp}
C {lab_pin.sym} 0 270 0 0 {name=l64 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 100 240 0 0 {name=CDN model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 210 0 0 {name=l65 lab=vrefn}
C {lab_pin.sym} 100 270 0 0 {name=l66 lab=vss}
