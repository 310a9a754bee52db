v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -120 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -100 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -80 0 0 {name=p3 lab=outp}
C {opin.sym} -400 -60 0 0 {name=p4 lab=outn}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=o1p}
C {iopin.sym} -400 -20 0 0 {name=p6 lab=o1n}
C {ipin.sym} -400 0 0 0 {name=p7 lab=vcmfb}
C {ipin.sym} -400 20 0 0 {name=p8 lab=ibias}
C {iopin.sym} -400 40 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 60 0 0 {name=p10 lab=vss}
T {current reference: 20 uA from the bias cell sets every current below} 0 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=MB0 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {lab_pin.sym} 20 10 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 40 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 70 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 40 0 0 {name=l4 lab=vss}
T {8u/0.5u diode, 20 uA: low Vdsat for the tail} 60 0 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 40 0 0 {name=MT l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=10.92p ad=9.12p ps=63.64u pd=51.04u}
C {lab_pin.sym} 440 10 0 0 {name=l5 lab=tail}
C {lab_pin.sym} 400 40 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 440 70 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 440 40 0 0 {name=l8 lab=vss}
T {6x: 120 uA tail, Vds about 0.2 V} 480 0 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 40 0 0 {name=MNA l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 860 10 0 0 {name=l9 lab=vbpc}
C {lab_pin.sym} 820 40 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 860 70 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 860 40 0 0 {name=l12 lab=vss}
T {10 uA for the PMOS cascode bias} 900 0 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 40 0 0 {name=MNB l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1280 10 0 0 {name=l13 lab=vbp}
C {lab_pin.sym} 1240 40 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 1280 70 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1280 40 0 0 {name=l16 lab=vss}
T {10 uA for the PMOS mirror} 1320 0 0 0 0.22 0.22 {}
T {cascode biases: replica plus I*R so that each lower device keeps about 0.2 V} 0 200 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R3 w=0.5e-6 l=51.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 0 330 0 0 {name=l18 lab=xa}
T {27 kohm: about 0.27 V across the PMOS load} 60 260 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 300 0 0 {name=MPC l=0.25u w=4.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.496p ad=1.496p ps=9.48u pd=9.48u}
C {lab_pin.sym} 440 270 0 0 {name=l19 lab=xa}
C {lab_pin.sym} 400 300 0 0 {name=l20 lab=vbpc}
C {lab_pin.sym} 440 330 0 0 {name=l21 lab=vbpc}
C {lab_pin.sym} 440 300 0 0 {name=l22 lab=vdd}
T {replica of the PMOS cascode at 1/5.5 of its current} 480 260 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 300 0 0 {name=MP3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 860 270 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 820 300 0 0 {name=l24 lab=vbp}
C {lab_pin.sym} 860 330 0 0 {name=l25 lab=vbp}
C {lab_pin.sym} 860 300 0 0 {name=l26 lab=vdd}
T {PMOS mirror diode, 10 uA} 900 260 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 300 0 0 {name=MP4 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1280 270 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1240 300 0 0 {name=l28 lab=vbp}
C {lab_pin.sym} 1280 330 0 0 {name=l29 lab=vbnc}
C {lab_pin.sym} 1280 300 0 0 {name=l30 lab=vdd}
T {10 uA into the tail through the NMOS cascode replica} 1320 260 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 300 0 0 {name=MNC l=0.3u w=2.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.986p ad=0.986p ps=6.48u pd=6.48u}
C {lab_pin.sym} 1700 270 0 0 {name=l31 lab=vbnc}
C {lab_pin.sym} 1660 300 0 0 {name=l32 lab=vbnc}
C {lab_pin.sym} 1700 330 0 0 {name=l33 lab=yc}
C {lab_pin.sym} 1700 300 0 0 {name=l34 lab=vss}
T {replica of the NMOS cascode at 1/5.5 of its current} 1740 260 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 2100 300 0 0 {name=R2 w=0.5e-6 l=30.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 270 0 0 {name=l35 lab=yc}
C {lab_pin.sym} 2100 330 0 0 {name=l36 lab=tail}
T {16 kohm from the tail node: input pair Vds about 0.16 V whatever vcmi is} 2160 260 0 0 0.22 0.22 {}
T {first stage: telescopic cascode, loads mirrored from the CMFB diode} 0 460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=M1P l=0.4u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=7.28p ad=6.08p ps=43.64u pd=35.04u}
C {lab_pin.sym} 20 530 0 0 {name=l37 lab=x1p}
C {lab_pin.sym} -20 560 0 0 {name=l38 lab=inp}
C {lab_pin.sym} 20 590 0 0 {name=l39 lab=tail}
C {lab_pin.sym} 20 560 0 0 {name=l40 lab=vss}
T {gm1 about 1 mS at 55 uA; L=0.4u for gain and 1/f noise} 60 520 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 560 0 0 {name=M1N l=0.4u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=7.28p ad=6.08p ps=43.64u pd=35.04u}
C {lab_pin.sym} 440 530 0 0 {name=l41 lab=x1n}
C {lab_pin.sym} 400 560 0 0 {name=l42 lab=inn}
C {lab_pin.sym} 440 590 0 0 {name=l43 lab=tail}
C {lab_pin.sym} 440 560 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 560 0 0 {name=M3P l=0.3u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.24p ad=3.04p ps=26.12u pd=17.52u}
C {lab_pin.sym} 860 530 0 0 {name=l45 lab=o1p}
C {lab_pin.sym} 820 560 0 0 {name=l46 lab=vbnc}
C {lab_pin.sym} 860 590 0 0 {name=l47 lab=x1p}
C {lab_pin.sym} 860 560 0 0 {name=l48 lab=vss}
T {NMOS cascode: Vdsat below the 0.25 V it gets at ss} 900 520 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 560 0 0 {name=M3N l=0.3u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.24p ad=3.04p ps=26.12u pd=17.52u}
C {lab_pin.sym} 1280 530 0 0 {name=l49 lab=o1n}
C {lab_pin.sym} 1240 560 0 0 {name=l50 lab=vbnc}
C {lab_pin.sym} 1280 590 0 0 {name=l51 lab=x1n}
C {lab_pin.sym} 1280 560 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 560 0 0 {name=M5P l=0.25u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.36p ad=4.56p ps=38.12u pd=25.52u}
C {lab_pin.sym} 1700 530 0 0 {name=l53 lab=y5p}
C {lab_pin.sym} 1660 560 0 0 {name=l54 lab=vbpc}
C {lab_pin.sym} 1700 590 0 0 {name=l55 lab=o1p}
C {lab_pin.sym} 1700 560 0 0 {name=l56 lab=vdd}
T {PMOS cascode: Vdsat below the 0.25 V it gets at ss} 1740 520 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 560 0 0 {name=M5N l=0.25u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.36p ad=4.56p ps=38.12u pd=25.52u}
C {lab_pin.sym} 2120 530 0 0 {name=l57 lab=y5n}
C {lab_pin.sym} 2080 560 0 0 {name=l58 lab=vbpc}
C {lab_pin.sym} 2120 590 0 0 {name=l59 lab=o1n}
C {lab_pin.sym} 2120 560 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 820 0 0 {name=M7P l=0.5u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.36p ad=4.56p ps=38.12u pd=25.52u}
C {lab_pin.sym} 20 790 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} -20 820 0 0 {name=l62 lab=vcmfb}
C {lab_pin.sym} 20 850 0 0 {name=l63 lab=y5p}
C {lab_pin.sym} 20 820 0 0 {name=l64 lab=vdd}
T {load, 4x the CMFB diode} 60 780 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 820 0 0 {name=M7N l=0.5u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.36p ad=4.56p ps=38.12u pd=25.52u}
C {lab_pin.sym} 440 790 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 400 820 0 0 {name=l66 lab=vcmfb}
C {lab_pin.sym} 440 850 0 0 {name=l67 lab=y5n}
C {lab_pin.sym} 440 820 0 0 {name=l68 lab=vdd}
T {second stage: common source with Miller compensation and nulling resistor} 0 980 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1080 0 0 {name=M9P l=0.2u w=72u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=15.48p ad=13.68p ps=89.16u pd=76.56u}
C {lab_pin.sym} 20 1050 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} -20 1080 0 0 {name=l70 lab=o1p}
C {lab_pin.sym} 20 1110 0 0 {name=l71 lab=outp}
C {lab_pin.sym} 20 1080 0 0 {name=l72 lab=vdd}
T {gm2 about 3 mS at 120 uA; wide for a low Vdsat at the top of the swing} 60 1040 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1080 0 0 {name=M9N l=0.2u w=72u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=15.48p ad=13.68p ps=89.16u pd=76.56u}
C {lab_pin.sym} 440 1050 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 400 1080 0 0 {name=l74 lab=o1n}
C {lab_pin.sym} 440 1110 0 0 {name=l75 lab=outn}
C {lab_pin.sym} 440 1080 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1080 0 0 {name=M11P l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=10.92p ad=9.12p ps=63.64u pd=51.04u}
C {lab_pin.sym} 860 1050 0 0 {name=l77 lab=outp}
C {lab_pin.sym} 820 1080 0 0 {name=l78 lab=ibias}
C {lab_pin.sym} 860 1110 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 860 1080 0 0 {name=l80 lab=vss}
T {6x: 120 uA at 27 C, more when hot} 900 1040 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1080 0 0 {name=M11N l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=10.92p ad=9.12p ps=63.64u pd=51.04u}
C {lab_pin.sym} 1280 1050 0 0 {name=l81 lab=outn}
C {lab_pin.sym} 1240 1080 0 0 {name=l82 lab=ibias}
C {lab_pin.sym} 1280 1110 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1280 1080 0 0 {name=l84 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1680 1080 0 0 {name=CCP model=cap_cmim w=15.28e-6 l=15.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1680 1050 0 0 {name=l85 lab=zp}
C {lab_pin.sym} 1680 1110 0 0 {name=l86 lab=outp}
T {Cc 0.35 pF: loop crossover about 59 MHz at ss, 0 C} 1740 1040 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 2100 1080 0 0 {name=CCN model=cap_cmim w=15.28e-6 l=15.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 1050 0 0 {name=l87 lab=zn}
C {lab_pin.sym} 2100 1110 0 0 {name=l88 lab=outn}
C {sg13g2_pr/rppd.sym} 0 1340 0 0 {name=RZP w=1e-6 l=8.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1310 0 0 {name=l89 lab=o1p}
C {lab_pin.sym} 0 1370 0 0 {name=l90 lab=zp}
T {2.4 kohm nulling resistor: its zero adds phase at the slow, hot corner} 60 1300 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 420 1340 0 0 {name=RZN w=1e-6 l=8.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 1310 0 0 {name=l91 lab=o1n}
C {lab_pin.sym} 420 1370 0 0 {name=l92 lab=zn}
