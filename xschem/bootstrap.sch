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
C {sg13g2_pr/cap_cmim.sym} 0 -150 0 0 {name=CB model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -180 0 0 {name=l1 lab=boost}
C {lab_pin.sym} 0 -120 0 0 {name=l2 lab=bottom}
T {490 fF: the drawn gate node takes about a sixth of 276 fF, and 490 fF keeps Ron under 200 ohm at ss, 0 C with bcs capacitors} 30 -170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -50 0 0 {name=MPRE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 -80 0 0 {name=l3 lab=boost}
C {lab_pin.sym} 20 -20 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} -20 -50 0 0 {name=l5 lab=gate}
C {lab_pin.sym} 20 -50 0 0 {name=l6 lab=boost}
T {precharge, needs only to restore the charge lost at turn-off; its well rides on boost} 40 -70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 50 0 0 {name=MBOT l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 20 0 0 {name=l7 lab=bottom}
C {lab_pin.sym} 20 80 0 0 {name=l8 lab=vss}
C {lab_pin.sym} -20 50 0 0 {name=l9 lab=ckb}
C {lab_pin.sym} 20 50 0 0 {name=l10 lab=vss}
T {holds the bottom plate at vss while off, small as it only sinks the boost charge} 40 30 0 0 0.25 0.25 {}
T {turn on: bottom plate to in, boost onto the gate} 0 160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=MTOP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 220 0 0 {name=l11 lab=boost}
C {lab_pin.sym} 20 280 0 0 {name=l12 lab=gate}
C {lab_pin.sym} -20 250 0 0 {name=l13 lab=lift}
C {lab_pin.sym} 20 250 0 0 {name=l14 lab=boost}
T {charges the gate to 90 percent in 0.46 ns at ss; lift follows the bottom plate, so Vsg stays at vdd} 40 230 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 350 0 0 {name=MIN l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 20 320 0 0 {name=l15 lab=in}
C {lab_pin.sym} 20 380 0 0 {name=l16 lab=bottom}
C {lab_pin.sym} -20 350 0 0 {name=l17 lab=gate}
C {lab_pin.sym} 20 350 0 0 {name=l18 lab=vss}
T {carries only the gate charge; keep L minimal, since longer devices here leak more when off} 40 330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 450 0 0 {name=MLIFTP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 420 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 20 480 0 0 {name=l20 lab=lift}
C {lab_pin.sym} -20 450 0 0 {name=l21 lab=ck}
C {lab_pin.sym} 20 450 0 0 {name=l22 lab=vdd}
T {lift inverter, minimum size, runs from vdd down to the bottom plate so MTOP never sees more than vdd} 40 430 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 550 0 0 {name=MLIFTN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 520 0 0 {name=l23 lab=lift}
C {lab_pin.sym} 20 580 0 0 {name=l24 lab=bottom}
C {lab_pin.sym} -20 550 0 0 {name=l25 lab=ck}
C {lab_pin.sym} 20 550 0 0 {name=l26 lab=vss}
T {turn off: gate to vss through a cascode} 0 660 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=MCAS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 720 0 0 {name=l27 lab=gate}
C {lab_pin.sym} 20 780 0 0 {name=l28 lab=tail}
C {lab_pin.sym} -20 750 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 20 750 0 0 {name=l30 lab=vss}
T {cascode, keeps Vds of MOFF under vdd while the gate sits at in + vdd} 40 730 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 850 0 0 {name=MOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 820 0 0 {name=l31 lab=tail}
C {lab_pin.sym} 20 880 0 0 {name=l32 lab=vss}
C {lab_pin.sym} -20 850 0 0 {name=l33 lab=ckb}
C {lab_pin.sym} 20 850 0 0 {name=l34 lab=vss}
T {gate discharge, as wide as its cascode} 40 830 0 0 0.25 0.25 {}
T {switch fingers} 0 960 0 0 0.3 0.3 {}
T {1.2/0.13: 1.19 kohm at ss 0 C with in = 0.9 V, so eight give 148 ohm} 0 990 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1070 0 0 {name=MS0 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 20 1040 0 0 {name=l35 lab=in}
C {lab_pin.sym} 20 1100 0 0 {name=l36 lab=out0}
C {lab_pin.sym} -20 1070 0 0 {name=l37 lab=gate}
C {lab_pin.sym} 20 1070 0 0 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 1070 0 0 {name=MS1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 170 1040 0 0 {name=l39 lab=in}
C {lab_pin.sym} 170 1100 0 0 {name=l40 lab=out1}
C {lab_pin.sym} 130 1070 0 0 {name=l41 lab=gate}
C {lab_pin.sym} 170 1070 0 0 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1070 0 0 {name=MS2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 320 1040 0 0 {name=l43 lab=in}
C {lab_pin.sym} 320 1100 0 0 {name=l44 lab=out2}
C {lab_pin.sym} 280 1070 0 0 {name=l45 lab=gate}
C {lab_pin.sym} 320 1070 0 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 1070 0 0 {name=MS3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 470 1040 0 0 {name=l47 lab=in}
C {lab_pin.sym} 470 1100 0 0 {name=l48 lab=out3}
C {lab_pin.sym} 430 1070 0 0 {name=l49 lab=gate}
C {lab_pin.sym} 470 1070 0 0 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1070 0 0 {name=MS4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 620 1040 0 0 {name=l51 lab=in}
C {lab_pin.sym} 620 1100 0 0 {name=l52 lab=out4}
C {lab_pin.sym} 580 1070 0 0 {name=l53 lab=gate}
C {lab_pin.sym} 620 1070 0 0 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 1070 0 0 {name=MS5 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 770 1040 0 0 {name=l55 lab=in}
C {lab_pin.sym} 770 1100 0 0 {name=l56 lab=out5}
C {lab_pin.sym} 730 1070 0 0 {name=l57 lab=gate}
C {lab_pin.sym} 770 1070 0 0 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1070 0 0 {name=MS6 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 920 1040 0 0 {name=l59 lab=in}
C {lab_pin.sym} 920 1100 0 0 {name=l60 lab=out6}
C {lab_pin.sym} 880 1070 0 0 {name=l61 lab=gate}
C {lab_pin.sym} 920 1070 0 0 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 1070 0 0 {name=MS7 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 1070 1040 0 0 {name=l63 lab=in}
C {lab_pin.sym} 1070 1100 0 0 {name=l64 lab=out7}
C {lab_pin.sym} 1030 1070 0 0 {name=l65 lab=gate}
C {lab_pin.sym} 1070 1070 0 0 {name=l66 lab=vss}
