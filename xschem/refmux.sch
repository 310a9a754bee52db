v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {refmux: transmission gates pick the plain or the shifted tap pair} 0 -260 0 0 0.4 0.4 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=tpp}
C {ipin.sym} -300 -180 0 0 {name=p2 lab=tps}
C {ipin.sym} -300 -160 0 0 {name=p3 lab=tnp}
C {ipin.sym} -300 -140 0 0 {name=p4 lab=tns}
C {ipin.sym} -300 -120 0 0 {name=p5 lab=mode_q}
C {ipin.sym} -300 -100 0 0 {name=p6 lab=mode_qb}
C {opin.sym} -300 -80 0 0 {name=p7 lab=refp}
C {opin.sym} -300 -60 0 0 {name=p8 lab=refn}
C {iopin.sym} -300 -40 0 0 {name=p9 lab=vdd}
C {iopin.sym} -300 -20 0 0 {name=p10 lab=vss}
T {gates 4/0.13 um N and 4/0.13 um P: below 0.8 V both are in weak inversion at ss, 0 C, 1.14 V, so they are made wide enough to settle the 400 fF below within one p1} 0 -200 0 0 0.3 0.3 {}
T {plain pair, on while mode_q is low} 0 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=M1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 20 -90 2 0 {name=l1 lab=tpp}
C {lab_pin.sym} -20 -60 0 0 {name=l2 lab=mode_qb}
C {lab_pin.sym} 20 -30 2 0 {name=l3 lab=refp}
C {lab_pin.sym} 20 -60 2 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -60 0 0 {name=M2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 220 -90 2 0 {name=l5 lab=refp}
C {lab_pin.sym} 180 -60 0 0 {name=l6 lab=mode_q}
C {lab_pin.sym} 220 -30 2 0 {name=l7 lab=tpp}
C {lab_pin.sym} 220 -60 2 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -60 0 0 {name=M3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 420 -90 2 0 {name=l9 lab=tnp}
C {lab_pin.sym} 380 -60 0 0 {name=l10 lab=mode_qb}
C {lab_pin.sym} 420 -30 2 0 {name=l11 lab=refn}
C {lab_pin.sym} 420 -60 2 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -60 0 0 {name=M4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 620 -90 2 0 {name=l13 lab=refn}
C {lab_pin.sym} 580 -60 0 0 {name=l14 lab=mode_q}
C {lab_pin.sym} 620 -30 2 0 {name=l15 lab=tnp}
C {lab_pin.sym} 620 -60 2 0 {name=l16 lab=vdd}
T {shifted pair, on while mode_q is high} 0 60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=M5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 20 130 2 0 {name=l17 lab=tps}
C {lab_pin.sym} -20 160 0 0 {name=l18 lab=mode_q}
C {lab_pin.sym} 20 190 2 0 {name=l19 lab=refp}
C {lab_pin.sym} 20 160 2 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 160 0 0 {name=M6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 220 130 2 0 {name=l21 lab=refp}
C {lab_pin.sym} 180 160 0 0 {name=l22 lab=mode_qb}
C {lab_pin.sym} 220 190 2 0 {name=l23 lab=tps}
C {lab_pin.sym} 220 160 2 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 160 0 0 {name=M7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 420 130 2 0 {name=l25 lab=tns}
C {lab_pin.sym} 380 160 0 0 {name=l26 lab=mode_q}
C {lab_pin.sym} 420 190 2 0 {name=l27 lab=refn}
C {lab_pin.sym} 420 160 2 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 160 0 0 {name=M8 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 620 130 2 0 {name=l29 lab=refn}
C {lab_pin.sym} 580 160 0 0 {name=l30 lab=mode_qb}
C {lab_pin.sym} 620 190 2 0 {name=l31 lab=tns}
C {lab_pin.sym} 620 160 2 0 {name=l32 lab=vdd}
T {reference capacitors 16.3 um square, about 401 fF each: they take the kickback of the comparator, whose signal inputs have the same gates and capacitors, so both sides dip alike while it decides} 800 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 800 -60 0 0 {name=CWP model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -90 0 0 {name=l33 lab=refp}
C {lab_pin.sym} 800 -30 0 0 {name=l34 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 -60 0 0 {name=CWN model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -90 0 0 {name=l35 lab=refn}
C {lab_pin.sym} 900 -30 0 0 {name=l36 lab=vss}
