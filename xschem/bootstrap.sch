v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bootstrap: gate = in + vdd while ck is high, eight NMOS fingers share it} 0 -300 0 0 0.4 0.4 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=ck}
C {ipin.sym} -300 -180 0 0 {name=p2 lab=ckb}
C {iopin.sym} -300 -160 0 0 {name=p3 lab=in}
C {iopin.sym} -300 -140 0 0 {name=p4 lab=out0}
C {iopin.sym} -300 -120 0 0 {name=p5 lab=out1}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=out2}
C {iopin.sym} -300 -80 0 0 {name=p7 lab=out3}
C {iopin.sym} -300 -60 0 0 {name=p8 lab=out4}
C {iopin.sym} -300 -40 0 0 {name=p9 lab=out5}
C {iopin.sym} -300 -20 0 0 {name=p10 lab=out6}
C {iopin.sym} -300 0 0 0 {name=p11 lab=out7}
C {iopin.sym} -300 20 0 0 {name=p12 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p13 lab=vss}
T {boost capacitor, precharged to vdd while off} 0 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 -150 0 0 {name=CB model=cap_cmim w=13.5e-6 l=13.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -180 0 0 {name=l1 lab=boost}
C {lab_pin.sym} 0 -120 0 0 {name=l2 lab=bottom}
T {276 fF: about six times the gate node, so the gate rises by 0.9 vdd} 30 -170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -150 0 0 {name=MPRE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 320 -180 0 0 {name=l3 lab=boost}
C {lab_pin.sym} 320 -120 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} 280 -150 0 0 {name=l5 lab=gate}
C {lab_pin.sym} 320 -150 0 0 {name=l6 lab=boost}
T {precharge, needs only to restore the charge lost at turn-off; its well rides on boost} 340 -170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -150 0 0 {name=MBOT l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 620 -180 0 0 {name=l7 lab=bottom}
C {lab_pin.sym} 620 -120 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 580 -150 0 0 {name=l9 lab=ckb}
C {lab_pin.sym} 620 -150 0 0 {name=l10 lab=vss}
T {holds the bottom plate at vss while off, small as it only sinks the boost charge} 640 -170 0 0 0.25 0.25 {}
T {turn on: bottom plate to in, boost onto the gate} 0 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 50 0 0 {name=MTOP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 20 0 0 {name=l11 lab=boost}
C {lab_pin.sym} 20 80 0 0 {name=l12 lab=gate}
C {lab_pin.sym} -20 50 0 0 {name=l13 lab=lift}
C {lab_pin.sym} 20 50 0 0 {name=l14 lab=boost}
T {charges the gate to 90 percent in 0.46 ns at ss; lift follows the bottom plate, so Vsg stays at vdd} 40 30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 50 0 0 {name=MIN l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 320 20 0 0 {name=l15 lab=in}
C {lab_pin.sym} 320 80 0 0 {name=l16 lab=bottom}
C {lab_pin.sym} 280 50 0 0 {name=l17 lab=gate}
C {lab_pin.sym} 320 50 0 0 {name=l18 lab=vss}
T {carries only the gate charge; keep L minimal, since longer devices here leak more when off} 340 30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 50 0 0 {name=MLIFTP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 620 20 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 620 80 0 0 {name=l20 lab=lift}
C {lab_pin.sym} 580 50 0 0 {name=l21 lab=ck}
C {lab_pin.sym} 620 50 0 0 {name=l22 lab=vdd}
T {lift inverter, minimum size, runs from vdd down to the bottom plate so MTOP never sees more than vdd} 640 30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 50 0 0 {name=MLIFTN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 920 20 0 0 {name=l23 lab=lift}
C {lab_pin.sym} 920 80 0 0 {name=l24 lab=bottom}
C {lab_pin.sym} 880 50 0 0 {name=l25 lab=ck}
C {lab_pin.sym} 920 50 0 0 {name=l26 lab=vss}
T {turn off: gate to vss through a cascode} 0 150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 230 0 0 {name=MCAS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 200 0 0 {name=l27 lab=gate}
C {lab_pin.sym} 20 260 0 0 {name=l28 lab=tail}
C {lab_pin.sym} -20 230 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 20 230 0 0 {name=l30 lab=vss}
T {cascode, keeps Vds of MOFF under vdd while the gate sits at in + vdd} 40 210 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 230 0 0 {name=MOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 320 200 0 0 {name=l31 lab=tail}
C {lab_pin.sym} 320 260 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 280 230 0 0 {name=l33 lab=ckb}
C {lab_pin.sym} 320 230 0 0 {name=l34 lab=vss}
T {gate discharge, as wide as its cascode} 340 210 0 0 0.25 0.25 {}
T {switch fingers} 0 330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 420 0 0 {name=MS0 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 20 390 0 0 {name=l35 lab=in}
C {lab_pin.sym} 20 450 0 0 {name=l36 lab=out0}
C {lab_pin.sym} -20 420 0 0 {name=l37 lab=gate}
C {lab_pin.sym} 20 420 0 0 {name=l38 lab=vss}
T {1.2/0.13: 1.19 kohm at ss 0 C with in = 0.9 V, so eight give 148 ohm} 40 400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 420 0 0 {name=MS1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 220 390 0 0 {name=l39 lab=in}
C {lab_pin.sym} 220 450 0 0 {name=l40 lab=out1}
C {lab_pin.sym} 180 420 0 0 {name=l41 lab=gate}
C {lab_pin.sym} 220 420 0 0 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 420 0 0 {name=MS2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 420 390 0 0 {name=l43 lab=in}
C {lab_pin.sym} 420 450 0 0 {name=l44 lab=out2}
C {lab_pin.sym} 380 420 0 0 {name=l45 lab=gate}
C {lab_pin.sym} 420 420 0 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 420 0 0 {name=MS3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 620 390 0 0 {name=l47 lab=in}
C {lab_pin.sym} 620 450 0 0 {name=l48 lab=out3}
C {lab_pin.sym} 580 420 0 0 {name=l49 lab=gate}
C {lab_pin.sym} 620 420 0 0 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 420 0 0 {name=MS4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 820 390 0 0 {name=l51 lab=in}
C {lab_pin.sym} 820 450 0 0 {name=l52 lab=out4}
C {lab_pin.sym} 780 420 0 0 {name=l53 lab=gate}
C {lab_pin.sym} 820 420 0 0 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 420 0 0 {name=MS5 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 1020 390 0 0 {name=l55 lab=in}
C {lab_pin.sym} 1020 450 0 0 {name=l56 lab=out5}
C {lab_pin.sym} 980 420 0 0 {name=l57 lab=gate}
C {lab_pin.sym} 1020 420 0 0 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 420 0 0 {name=MS6 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 1220 390 0 0 {name=l59 lab=in}
C {lab_pin.sym} 1220 450 0 0 {name=l60 lab=out6}
C {lab_pin.sym} 1180 420 0 0 {name=l61 lab=gate}
C {lab_pin.sym} 1220 420 0 0 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 420 0 0 {name=MS7 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 1420 390 0 0 {name=l63 lab=in}
C {lab_pin.sym} 1420 450 0 0 {name=l64 lab=out7}
C {lab_pin.sym} 1380 420 0 0 {name=l65 lab=gate}
C {lab_pin.sym} 1420 420 0 0 {name=l66 lab=vss}
T {gate node wiring, about 5 fF} 0 520 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=CWG model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l67 lab=gate}
C {lab_pin.sym} 0 630 0 0 {name=l68 lab=vss}
