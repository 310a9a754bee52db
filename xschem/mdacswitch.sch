v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mdacswitch: bottom plates to the references in p2, decode and mode register} 0 -420 0 0 0.4 0.4 {}
C {ipin.sym} -400 -380 0 0 {name=p1 lab=d1}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=d2}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=d3}
C {ipin.sym} -400 -320 0 0 {name=p4 lab=d4}
C {ipin.sym} -400 -300 0 0 {name=p5 lab=d5}
C {ipin.sym} -400 -280 0 0 {name=p6 lab=d6}
C {ipin.sym} -400 -260 0 0 {name=p7 lab=mode}
C {ipin.sym} -400 -240 0 0 {name=p8 lab=p1}
C {ipin.sym} -400 -220 0 0 {name=p9 lab=p1b}
C {ipin.sym} -400 -200 0 0 {name=p10 lab=p2}
C {ipin.sym} -400 -180 0 0 {name=p11 lab=p2b}
C {iopin.sym} -400 -160 0 0 {name=p12 lab=vrefp}
C {iopin.sym} -400 -140 0 0 {name=p13 lab=vrefn}
C {iopin.sym} -400 -120 0 0 {name=p14 lab=u1ap}
C {iopin.sym} -400 -100 0 0 {name=p15 lab=u1bp}
C {iopin.sym} -400 -80 0 0 {name=p16 lab=u2ap}
C {iopin.sym} -400 -60 0 0 {name=p17 lab=u2bp}
C {iopin.sym} -400 -40 0 0 {name=p18 lab=u3ap}
C {iopin.sym} -400 -20 0 0 {name=p19 lab=u3bp}
C {iopin.sym} -400 0 0 0 {name=p20 lab=u1an}
C {iopin.sym} -400 20 0 0 {name=p21 lab=u1bn}
C {iopin.sym} -400 40 0 0 {name=p22 lab=u2an}
C {iopin.sym} -400 60 0 0 {name=p23 lab=u2bn}
C {iopin.sym} -400 80 0 0 {name=p24 lab=u3an}
C {iopin.sym} -400 100 0 0 {name=p25 lab=u3bn}
C {iopin.sym} -400 120 0 0 {name=p26 lab=qap}
C {iopin.sym} -400 140 0 0 {name=p27 lab=qbp}
C {iopin.sym} -400 160 0 0 {name=p28 lab=qan}
C {iopin.sym} -400 180 0 0 {name=p29 lab=qbn}
C {opin.sym} -400 200 0 0 {name=p30 lab=mode_q}
C {opin.sym} -400 220 0 0 {name=p31 lab=mode_qb}
C {iopin.sym} -400 240 0 0 {name=p32 lab=vdd}
C {iopin.sym} -400 260 0 0 {name=p33 lab=vss}
T {mode register, loaded as p1 rises} 0 -360 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 100 -300 0 0 {name=XMODE VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 10 -320 0 0 {name=l1 lab=p1}
C {lab_pin.sym} 10 -300 0 0 {name=l2 lab=mode}
C {lab_pin.sym} 10 -280 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 190 -320 0 0 {name=l4 lab=mode_q}
C {lab_pin.sym} 190 -300 0 0 {name=l5 lab=mode_qb}
T {kit flip-flop, reset unused} 60 -360 0 0 0.25 0.25 {}
T {unit decode: the positive node goes to VREFP when its bit is set, the negative node mirrors it} 0 -200 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 60 -120 0 0 {name=XPU1AP VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 0 -140 0 0 {name=l6 lab=p2}
C {lab_pin.sym} 0 -100 0 0 {name=l7 lab=d3}
C {lab_pin.sym} 120 -120 0 0 {name=l8 lab=gp_u1ap}
T {gated by p2, so undefined bits in p1 switch nothing} 20 -180 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 240 -120 0 0 {name=XNU1AP VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 180 -140 0 0 {name=l9 lab=p2b}
C {lab_pin.sym} 180 -100 0 0 {name=l10 lab=d3}
C {lab_pin.sym} 300 -120 0 0 {name=l11 lab=gn_u1ap}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 -120 0 0 {name=XNU1AN VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 360 -120 0 0 {name=l12 lab=gp_u1ap}
C {lab_pin.sym} 440 -120 0 0 {name=l13 lab=gn_u1an}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 520 -120 0 0 {name=XPU1AN VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 480 -120 0 0 {name=l14 lab=gn_u1ap}
C {lab_pin.sym} 560 -120 0 0 {name=l15 lab=gp_u1an}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 60 -20 0 0 {name=XPU2AP VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 0 -40 0 0 {name=l16 lab=p2}
C {lab_pin.sym} 0 0 0 0 {name=l17 lab=d2}
C {lab_pin.sym} 120 -20 0 0 {name=l18 lab=gp_u2ap}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 240 -20 0 0 {name=XNU2AP VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 180 -40 0 0 {name=l19 lab=p2b}
C {lab_pin.sym} 180 0 0 0 {name=l20 lab=d2}
C {lab_pin.sym} 300 -20 0 0 {name=l21 lab=gn_u2ap}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 -20 0 0 {name=XNU2AN VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 360 -20 0 0 {name=l22 lab=gp_u2ap}
C {lab_pin.sym} 440 -20 0 0 {name=l23 lab=gn_u2an}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 520 -20 0 0 {name=XPU2AN VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 480 -20 0 0 {name=l24 lab=gn_u2ap}
C {lab_pin.sym} 560 -20 0 0 {name=l25 lab=gp_u2an}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 60 80 0 0 {name=XPU3AP VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 0 60 0 0 {name=l26 lab=p2}
C {lab_pin.sym} 0 100 0 0 {name=l27 lab=d1}
C {lab_pin.sym} 120 80 0 0 {name=l28 lab=gp_u3ap}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 240 80 0 0 {name=XNU3AP VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 180 60 0 0 {name=l29 lab=p2b}
C {lab_pin.sym} 180 100 0 0 {name=l30 lab=d1}
C {lab_pin.sym} 300 80 0 0 {name=l31 lab=gn_u3ap}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 80 0 0 {name=XNU3AN VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 360 80 0 0 {name=l32 lab=gp_u3ap}
C {lab_pin.sym} 440 80 0 0 {name=l33 lab=gn_u3an}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 520 80 0 0 {name=XPU3AN VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 480 80 0 0 {name=l34 lab=gn_u3ap}
C {lab_pin.sym} 560 80 0 0 {name=l35 lab=gp_u3an}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 60 180 0 0 {name=XPU1BP VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 0 160 0 0 {name=l36 lab=p2}
C {lab_pin.sym} 0 200 0 0 {name=l37 lab=d4}
C {lab_pin.sym} 120 180 0 0 {name=l38 lab=gp_u1bp}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 240 180 0 0 {name=XNU1BP VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 180 160 0 0 {name=l39 lab=p2b}
C {lab_pin.sym} 180 200 0 0 {name=l40 lab=d4}
C {lab_pin.sym} 300 180 0 0 {name=l41 lab=gn_u1bp}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 180 0 0 {name=XNU1BN VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 360 180 0 0 {name=l42 lab=gp_u1bp}
C {lab_pin.sym} 440 180 0 0 {name=l43 lab=gn_u1bn}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 520 180 0 0 {name=XPU1BN VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 480 180 0 0 {name=l44 lab=gn_u1bp}
C {lab_pin.sym} 560 180 0 0 {name=l45 lab=gp_u1bn}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 60 280 0 0 {name=XPU2BP VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 0 260 0 0 {name=l46 lab=p2}
C {lab_pin.sym} 0 300 0 0 {name=l47 lab=d5}
C {lab_pin.sym} 120 280 0 0 {name=l48 lab=gp_u2bp}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 240 280 0 0 {name=XNU2BP VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 180 260 0 0 {name=l49 lab=p2b}
C {lab_pin.sym} 180 300 0 0 {name=l50 lab=d5}
C {lab_pin.sym} 300 280 0 0 {name=l51 lab=gn_u2bp}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 280 0 0 {name=XNU2BN VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 360 280 0 0 {name=l52 lab=gp_u2bp}
C {lab_pin.sym} 440 280 0 0 {name=l53 lab=gn_u2bn}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 520 280 0 0 {name=XPU2BN VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 480 280 0 0 {name=l54 lab=gn_u2bp}
C {lab_pin.sym} 560 280 0 0 {name=l55 lab=gp_u2bn}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 60 380 0 0 {name=XPU3BP VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 0 360 0 0 {name=l56 lab=p2}
C {lab_pin.sym} 0 400 0 0 {name=l57 lab=d6}
C {lab_pin.sym} 120 380 0 0 {name=l58 lab=gp_u3bp}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 240 380 0 0 {name=XNU3BP VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 180 360 0 0 {name=l59 lab=p2b}
C {lab_pin.sym} 180 400 0 0 {name=l60 lab=d6}
C {lab_pin.sym} 300 380 0 0 {name=l61 lab=gn_u3bp}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 380 0 0 {name=XNU3BN VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 360 380 0 0 {name=l62 lab=gp_u3bp}
C {lab_pin.sym} 440 380 0 0 {name=l63 lab=gn_u3bn}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 520 380 0 0 {name=XPU3BN VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 480 380 0 0 {name=l64 lab=gn_u3bp}
C {lab_pin.sym} 560 380 0 0 {name=l65 lab=gp_u3bn}
T {shifted quarter unit, break before make both ways} 0 500 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 60 580 0 0 {name=XSHIFT VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 0 540 0 0 {name=l66 lab=p2}
C {lab_pin.sym} 0 580 0 0 {name=l67 lab=mode_q}
C {lab_pin.sym} 0 620 0 0 {name=l68 lab=d1}
C {lab_pin.sym} 120 580 0 0 {name=l69 lab=shift_n}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 240 560 0 0 {name=XQBPN VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 180 540 0 0 {name=l70 lab=shift_n}
C {lab_pin.sym} 180 580 0 0 {name=l71 lab=gp_qbp}
C {lab_pin.sym} 300 560 0 0 {name=l72 lab=gn_qbp}
T {VREFN leaves before VREFP arrives, and the reverse} 200 500 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 240 660 0 0 {name=XQBPP VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 180 640 0 0 {name=l73 lab=shift_n}
C {lab_pin.sym} 180 680 0 0 {name=l74 lab=gn_qbp}
C {lab_pin.sym} 300 660 0 0 {name=l75 lab=gp_qbp}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 420 560 0 0 {name=XQBNP VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 380 560 0 0 {name=l76 lab=gn_qbp}
C {lab_pin.sym} 460 560 0 0 {name=l77 lab=gp_qbn}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 420 660 0 0 {name=XQBNN VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 380 660 0 0 {name=l78 lab=gp_qbp}
C {lab_pin.sym} 460 660 0 0 {name=l79 lab=gn_qbn}
T {reference switches: PMOS to VREFP, NMOS to VREFN} 1000 -360 0 0 0.3 0.3 {}
T {PMOS 5/0.13 and NMOS 2.5/0.13: about 1 kohm each at ss 0 C, so a 75 fF unit settles with tau near 0.1 ns} 1000 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -250 0 0 {name=MPU1AP l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} 1020 -280 0 0 {name=l80 lab=vrefp}
C {lab_pin.sym} 1020 -220 0 0 {name=l81 lab=u1ap}
C {lab_pin.sym} 980 -250 0 0 {name=l82 lab=gp_u1ap}
C {lab_pin.sym} 1020 -250 0 0 {name=l83 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -160 0 0 {name=MNU1AP l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {lab_pin.sym} 1020 -190 0 0 {name=l84 lab=u1ap}
C {lab_pin.sym} 1020 -130 0 0 {name=l85 lab=vrefn}
C {lab_pin.sym} 980 -160 0 0 {name=l86 lab=gn_u1ap}
C {lab_pin.sym} 1020 -160 0 0 {name=l87 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -250 0 0 {name=MPU1BP l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} 1420 -280 0 0 {name=l88 lab=vrefp}
C {lab_pin.sym} 1420 -220 0 0 {name=l89 lab=u1bp}
C {lab_pin.sym} 1380 -250 0 0 {name=l90 lab=gp_u1bp}
C {lab_pin.sym} 1420 -250 0 0 {name=l91 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -160 0 0 {name=MNU1BP l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {lab_pin.sym} 1420 -190 0 0 {name=l92 lab=u1bp}
C {lab_pin.sym} 1420 -130 0 0 {name=l93 lab=vrefn}
C {lab_pin.sym} 1380 -160 0 0 {name=l94 lab=gn_u1bp}
C {lab_pin.sym} 1420 -160 0 0 {name=l95 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -250 0 0 {name=MPU2AP l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} 1820 -280 0 0 {name=l96 lab=vrefp}
C {lab_pin.sym} 1820 -220 0 0 {name=l97 lab=u2ap}
C {lab_pin.sym} 1780 -250 0 0 {name=l98 lab=gp_u2ap}
C {lab_pin.sym} 1820 -250 0 0 {name=l99 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -160 0 0 {name=MNU2AP l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {lab_pin.sym} 1820 -190 0 0 {name=l100 lab=u2ap}
C {lab_pin.sym} 1820 -130 0 0 {name=l101 lab=vrefn}
C {lab_pin.sym} 1780 -160 0 0 {name=l102 lab=gn_u2ap}
C {lab_pin.sym} 1820 -160 0 0 {name=l103 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -250 0 0 {name=MPU2BP l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} 2220 -280 0 0 {name=l104 lab=vrefp}
C {lab_pin.sym} 2220 -220 0 0 {name=l105 lab=u2bp}
C {lab_pin.sym} 2180 -250 0 0 {name=l106 lab=gp_u2bp}
C {lab_pin.sym} 2220 -250 0 0 {name=l107 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -160 0 0 {name=MNU2BP l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {lab_pin.sym} 2220 -190 0 0 {name=l108 lab=u2bp}
C {lab_pin.sym} 2220 -130 0 0 {name=l109 lab=vrefn}
C {lab_pin.sym} 2180 -160 0 0 {name=l110 lab=gn_u2bp}
C {lab_pin.sym} 2220 -160 0 0 {name=l111 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -50 0 0 {name=MPU3AP l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} 1020 -80 0 0 {name=l112 lab=vrefp}
C {lab_pin.sym} 1020 -20 0 0 {name=l113 lab=u3ap}
C {lab_pin.sym} 980 -50 0 0 {name=l114 lab=gp_u3ap}
C {lab_pin.sym} 1020 -50 0 0 {name=l115 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 40 0 0 {name=MNU3AP l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {lab_pin.sym} 1020 10 0 0 {name=l116 lab=u3ap}
C {lab_pin.sym} 1020 70 0 0 {name=l117 lab=vrefn}
C {lab_pin.sym} 980 40 0 0 {name=l118 lab=gn_u3ap}
C {lab_pin.sym} 1020 40 0 0 {name=l119 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -50 0 0 {name=MPU3BP l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} 1420 -80 0 0 {name=l120 lab=vrefp}
C {lab_pin.sym} 1420 -20 0 0 {name=l121 lab=u3bp}
C {lab_pin.sym} 1380 -50 0 0 {name=l122 lab=gp_u3bp}
C {lab_pin.sym} 1420 -50 0 0 {name=l123 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 40 0 0 {name=MNU3BP l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {lab_pin.sym} 1420 10 0 0 {name=l124 lab=u3bp}
C {lab_pin.sym} 1420 70 0 0 {name=l125 lab=vrefn}
C {lab_pin.sym} 1380 40 0 0 {name=l126 lab=gn_u3bp}
C {lab_pin.sym} 1420 40 0 0 {name=l127 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -50 0 0 {name=MPU1AN l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} 1820 -80 0 0 {name=l128 lab=vrefp}
C {lab_pin.sym} 1820 -20 0 0 {name=l129 lab=u1an}
C {lab_pin.sym} 1780 -50 0 0 {name=l130 lab=gp_u1an}
C {lab_pin.sym} 1820 -50 0 0 {name=l131 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 40 0 0 {name=MNU1AN l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {lab_pin.sym} 1820 10 0 0 {name=l132 lab=u1an}
C {lab_pin.sym} 1820 70 0 0 {name=l133 lab=vrefn}
C {lab_pin.sym} 1780 40 0 0 {name=l134 lab=gn_u1an}
C {lab_pin.sym} 1820 40 0 0 {name=l135 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -50 0 0 {name=MPU1BN l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} 2220 -80 0 0 {name=l136 lab=vrefp}
C {lab_pin.sym} 2220 -20 0 0 {name=l137 lab=u1bn}
C {lab_pin.sym} 2180 -50 0 0 {name=l138 lab=gp_u1bn}
C {lab_pin.sym} 2220 -50 0 0 {name=l139 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 40 0 0 {name=MNU1BN l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {lab_pin.sym} 2220 10 0 0 {name=l140 lab=u1bn}
C {lab_pin.sym} 2220 70 0 0 {name=l141 lab=vrefn}
C {lab_pin.sym} 2180 40 0 0 {name=l142 lab=gn_u1bn}
C {lab_pin.sym} 2220 40 0 0 {name=l143 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 150 0 0 {name=MPU2AN l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} 1020 120 0 0 {name=l144 lab=vrefp}
C {lab_pin.sym} 1020 180 0 0 {name=l145 lab=u2an}
C {lab_pin.sym} 980 150 0 0 {name=l146 lab=gp_u2an}
C {lab_pin.sym} 1020 150 0 0 {name=l147 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 240 0 0 {name=MNU2AN l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {lab_pin.sym} 1020 210 0 0 {name=l148 lab=u2an}
C {lab_pin.sym} 1020 270 0 0 {name=l149 lab=vrefn}
C {lab_pin.sym} 980 240 0 0 {name=l150 lab=gn_u2an}
C {lab_pin.sym} 1020 240 0 0 {name=l151 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 150 0 0 {name=MPU2BN l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} 1420 120 0 0 {name=l152 lab=vrefp}
C {lab_pin.sym} 1420 180 0 0 {name=l153 lab=u2bn}
C {lab_pin.sym} 1380 150 0 0 {name=l154 lab=gp_u2bn}
C {lab_pin.sym} 1420 150 0 0 {name=l155 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 240 0 0 {name=MNU2BN l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {lab_pin.sym} 1420 210 0 0 {name=l156 lab=u2bn}
C {lab_pin.sym} 1420 270 0 0 {name=l157 lab=vrefn}
C {lab_pin.sym} 1380 240 0 0 {name=l158 lab=gn_u2bn}
C {lab_pin.sym} 1420 240 0 0 {name=l159 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 150 0 0 {name=MPU3AN l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} 1820 120 0 0 {name=l160 lab=vrefp}
C {lab_pin.sym} 1820 180 0 0 {name=l161 lab=u3an}
C {lab_pin.sym} 1780 150 0 0 {name=l162 lab=gp_u3an}
C {lab_pin.sym} 1820 150 0 0 {name=l163 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 240 0 0 {name=MNU3AN l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {lab_pin.sym} 1820 210 0 0 {name=l164 lab=u3an}
C {lab_pin.sym} 1820 270 0 0 {name=l165 lab=vrefn}
C {lab_pin.sym} 1780 240 0 0 {name=l166 lab=gn_u3an}
C {lab_pin.sym} 1820 240 0 0 {name=l167 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 150 0 0 {name=MPU3BN l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} 2220 120 0 0 {name=l168 lab=vrefp}
C {lab_pin.sym} 2220 180 0 0 {name=l169 lab=u3bn}
C {lab_pin.sym} 2180 150 0 0 {name=l170 lab=gp_u3bn}
C {lab_pin.sym} 2220 150 0 0 {name=l171 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 240 0 0 {name=MNU3BN l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {lab_pin.sym} 2220 210 0 0 {name=l172 lab=u3bn}
C {lab_pin.sym} 2220 270 0 0 {name=l173 lab=vrefn}
C {lab_pin.sym} 2180 240 0 0 {name=l174 lab=gn_u3bn}
C {lab_pin.sym} 2220 240 0 0 {name=l175 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 350 0 0 {name=MPQAP l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} 1020 320 0 0 {name=l176 lab=vrefp}
C {lab_pin.sym} 1020 380 0 0 {name=l177 lab=qap}
C {lab_pin.sym} 980 350 0 0 {name=l178 lab=vss}
C {lab_pin.sym} 1020 350 0 0 {name=l179 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 440 0 0 {name=MNQAP l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {lab_pin.sym} 1020 410 0 0 {name=l180 lab=qap}
C {lab_pin.sym} 1020 470 0 0 {name=l181 lab=vrefn}
C {lab_pin.sym} 980 440 0 0 {name=l182 lab=vss}
C {lab_pin.sym} 1020 440 0 0 {name=l183 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 350 0 0 {name=MPQBP l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} 1420 320 0 0 {name=l184 lab=vrefp}
C {lab_pin.sym} 1420 380 0 0 {name=l185 lab=qbp}
C {lab_pin.sym} 1380 350 0 0 {name=l186 lab=gp_qbp}
C {lab_pin.sym} 1420 350 0 0 {name=l187 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 440 0 0 {name=MNQBP l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {lab_pin.sym} 1420 410 0 0 {name=l188 lab=qbp}
C {lab_pin.sym} 1420 470 0 0 {name=l189 lab=vrefn}
C {lab_pin.sym} 1380 440 0 0 {name=l190 lab=gn_qbp}
C {lab_pin.sym} 1420 440 0 0 {name=l191 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 350 0 0 {name=MPQAN l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} 1820 320 0 0 {name=l192 lab=vrefp}
C {lab_pin.sym} 1820 380 0 0 {name=l193 lab=qan}
C {lab_pin.sym} 1780 350 0 0 {name=l194 lab=vdd}
C {lab_pin.sym} 1820 350 0 0 {name=l195 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 440 0 0 {name=MNQAN l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {lab_pin.sym} 1820 410 0 0 {name=l196 lab=qan}
C {lab_pin.sym} 1820 470 0 0 {name=l197 lab=vrefn}
C {lab_pin.sym} 1780 440 0 0 {name=l198 lab=vdd}
C {lab_pin.sym} 1820 440 0 0 {name=l199 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 350 0 0 {name=MPQBN l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} 2220 320 0 0 {name=l200 lab=vrefp}
C {lab_pin.sym} 2220 380 0 0 {name=l201 lab=qbn}
C {lab_pin.sym} 2180 350 0 0 {name=l202 lab=gp_qbn}
C {lab_pin.sym} 2220 350 0 0 {name=l203 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 440 0 0 {name=MNQBN l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {lab_pin.sym} 2220 410 0 0 {name=l204 lab=qbn}
C {lab_pin.sym} 2220 470 0 0 {name=l205 lab=vrefn}
C {lab_pin.sym} 2180 440 0 0 {name=l206 lab=gn_qbn}
C {lab_pin.sym} 2220 440 0 0 {name=l207 lab=vss}
T {qap always sits on VREFP and qan on VREFN; the idle switch on each keeps its load equal to the others} 1000 580 0 0 0.3 0.3 {}
