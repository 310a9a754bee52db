v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -400 -120 0 0 {name=p1 lab=ibias_a}
C {opin.sym} -400 -100 0 0 {name=p2 lab=ibias_b}
C {opin.sym} -400 -80 0 0 {name=p3 lab=vcmi}
C {opin.sym} -400 -60 0 0 {name=p4 lab=vcmref}
C {opin.sym} -400 -40 0 0 {name=p5 lab=vcasc}
C {iopin.sym} -400 -20 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 0 0 0 {name=p7 lab=vss}
T {beta multiplier, 5 uA per branch} 0 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=MN1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 10 0 0 {name=l1 lab=vn}
C {lab_pin.sym} -20 40 0 0 {name=l2 lab=vn}
C {lab_pin.sym} 20 70 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 40 0 0 {name=l4 lab=vss}
T {unit, 5 uA} 60 0 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 40 0 0 {name=MN2 l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.44p ad=3.04p ps=33.36u pd=16.76u}
C {lab_pin.sym} 440 10 0 0 {name=l5 lab=vp}
C {lab_pin.sym} 400 40 0 0 {name=l6 lab=vn}
C {lab_pin.sym} 440 70 0 0 {name=l7 lab=vr}
C {lab_pin.sym} 440 40 0 0 {name=l8 lab=vss}
T {K = 8: about 70 mV across RS} 480 0 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 840 40 0 0 {name=RS w=0.5e-6 l=51.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 10 0 0 {name=l9 lab=vr}
C {lab_pin.sym} 840 70 0 0 {name=l10 lab=vss}
T {27 kohm: 5 uA per branch at 27 C} 900 0 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 40 0 0 {name=MP1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1280 10 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 1240 40 0 0 {name=l12 lab=vp}
C {lab_pin.sym} 1280 70 0 0 {name=l13 lab=vn}
C {lab_pin.sym} 1280 40 0 0 {name=l14 lab=vdd}
T {4u/1u: long for a matched 1:1 mirror} 1320 0 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 40 0 0 {name=MP2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1700 10 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1660 40 0 0 {name=l16 lab=vp}
C {lab_pin.sym} 1700 70 0 0 {name=l17 lab=vp}
C {lab_pin.sym} 1700 40 0 0 {name=l18 lab=vdd}
T {same as MP1} 1740 0 0 0 0.22 0.22 {}
T {start-up: MSU3 pulls vp low until MN1 conducts} 0 200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MSU1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 270 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 20 330 0 0 {name=l21 lab=su}
C {lab_pin.sym} 20 300 0 0 {name=l22 lab=vdd}
T {weak pull-up, well under 1 uA} 60 260 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 300 0 0 {name=MSU2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 440 270 0 0 {name=l23 lab=su}
C {lab_pin.sym} 400 300 0 0 {name=l24 lab=vn}
C {lab_pin.sym} 440 330 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 440 300 0 0 {name=l26 lab=vss}
T {holds su low once running} 480 260 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 300 0 0 {name=MSU3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 860 270 0 0 {name=l27 lab=vp}
C {lab_pin.sym} 820 300 0 0 {name=l28 lab=su}
C {lab_pin.sym} 860 330 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 860 300 0 0 {name=l30 lab=vss}
T {1u/0.5u: pulls vp down hard enough to start from zero current} 900 260 0 0 0.22 0.22 {}
T {OTA currents, 20 uA each} 0 460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 560 0 0 {name=MPA l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.44p ad=3.04p ps=33.36u pd=16.76u}
C {lab_pin.sym} 20 530 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} -20 560 0 0 {name=l32 lab=vp}
C {lab_pin.sym} 20 590 0 0 {name=l33 lab=ibias_a}
C {lab_pin.sym} 20 560 0 0 {name=l34 lab=vdd}
T {4x: 20 uA for each OTA} 60 520 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 560 0 0 {name=MPB l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.44p ad=3.04p ps=33.36u pd=16.76u}
C {lab_pin.sym} 440 530 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 400 560 0 0 {name=l36 lab=vp}
C {lab_pin.sym} 440 590 0 0 {name=l37 lab=ibias_b}
C {lab_pin.sym} 440 560 0 0 {name=l38 lab=vdd}
T {vcmi: input pair replica on a copy of its tail drop} 0 720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 820 0 0 {name=MPV l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 20 790 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} -20 820 0 0 {name=l40 lab=vp}
C {lab_pin.sym} 20 850 0 0 {name=l41 lab=vcmi}
C {lab_pin.sym} 20 820 0 0 {name=l42 lab=vdd}
T {2x: 10 uA, vcmi source impedance about 25 kohm} 60 780 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 820 0 0 {name=MNV l=0.4u w=5.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.972p ad=1.972p ps=12.28u pd=12.28u}
C {lab_pin.sym} 440 790 0 0 {name=l43 lab=vcmi}
C {lab_pin.sym} 400 820 0 0 {name=l44 lab=vcmi}
C {lab_pin.sym} 440 850 0 0 {name=l45 lab=vt}
C {lab_pin.sym} 440 820 0 0 {name=l46 lab=vss}
T {input pair device at the same current density} 480 780 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 840 820 0 0 {name=RT w=0.5e-6 l=49.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 790 0 0 {name=l47 lab=vt}
C {lab_pin.sym} 840 850 0 0 {name=l48 lab=vss}
T {26 kohm: the tail node at about 0.2 V} 900 780 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 1260 820 0 0 {name=CV model=cap_cmim w=36.51e-6 l=36.51e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 790 0 0 {name=l49 lab=vcmi}
C {lab_pin.sym} 1260 850 0 0 {name=l50 lab=vss}
T {2 pF reservoir for the summing-node reset of both halves} 1320 780 0 0 0.22 0.22 {}
T {vcmref: replica of the CMFB transistor MC at its nominal current} 0 980 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1080 0 0 {name=MPR l=1u w=11.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.91p ad=3.91p ps=23.68u pd=23.68u}
C {lab_pin.sym} 20 1050 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} -20 1080 0 0 {name=l52 lab=vp}
C {lab_pin.sym} 20 1110 0 0 {name=l53 lab=vcmref}
C {lab_pin.sym} 20 1080 0 0 {name=l54 lab=vdd}
T {about 15 uA, trimmed for zero common-mode error at 27 C} 60 1040 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1080 0 0 {name=MNR2 l=0.5u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {lab_pin.sym} 440 1050 0 0 {name=l55 lab=vcmref}
C {lab_pin.sym} 400 1080 0 0 {name=l56 lab=vcasc}
C {lab_pin.sym} 440 1110 0 0 {name=l57 lab=xr}
C {lab_pin.sym} 440 1080 0 0 {name=l58 lab=vss}
T {same as MC2} 480 1040 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1080 0 0 {name=MNR l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 860 1050 0 0 {name=l59 lab=xr}
C {lab_pin.sym} 820 1080 0 0 {name=l60 lab=vcmref}
C {lab_pin.sym} 860 1110 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 860 1080 0 0 {name=l62 lab=vss}
T {same as MC, diode through its cascode} 900 1040 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1080 0 0 {name=MPK l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1280 1050 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1240 1080 0 0 {name=l64 lab=vp}
C {lab_pin.sym} 1280 1110 0 0 {name=l65 lab=vcasc}
C {lab_pin.sym} 1280 1080 0 0 {name=l66 lab=vdd}
T {0.5x: 2.5 uA} 1320 1040 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1080 0 0 {name=MNK l=5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1700 1050 0 0 {name=l67 lab=vcasc}
C {lab_pin.sym} 1660 1080 0 0 {name=l68 lab=vcasc}
C {lab_pin.sym} 1700 1110 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 1700 1080 0 0 {name=l70 lab=vss}
T {long diode: vcasc about 0.5 V keeps MNR2 and MC2 saturated} 1740 1040 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 2100 1080 0 0 {name=CR model=cap_cmim w=14.14e-6 l=14.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 1050 0 0 {name=l71 lab=vcmref}
C {lab_pin.sym} 2100 1110 0 0 {name=l72 lab=vss}
T {300 fF reservoir for the sr resets} 2160 1040 0 0 0.22 0.22 {}
