v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -120 0 0 {name=p1 lab=outp}
C {ipin.sym} -400 -100 0 0 {name=p2 lab=outn}
C {ipin.sym} -400 -80 0 0 {name=p3 lab=vcm}
C {opin.sym} -400 -60 0 0 {name=p4 lab=vcmfb}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=p1}
C {ipin.sym} -400 -20 0 0 {name=p6 lab=p1b}
C {ipin.sym} -400 0 0 0 {name=p7 lab=p2}
C {ipin.sym} -400 20 0 0 {name=p8 lab=p2b}
C {ipin.sym} -400 40 0 0 {name=p9 lab=vcmref}
C {ipin.sym} -400 60 0 0 {name=p10 lab=vcasc}
C {iopin.sym} -400 80 0 0 {name=p11 lab=sp}
C {iopin.sym} -400 100 0 0 {name=p12 lab=sn}
C {iopin.sym} -400 120 0 0 {name=p13 lab=sense}
C {iopin.sym} -400 140 0 0 {name=p14 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p15 lab=vss}
T {output common mode sensed by capacitors onto the gate of MC} 0 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 40 0 0 {name=CFP model=cap_cmim w=5.16e-6 l=5.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 10 0 0 {name=l1 lab=outp}
C {lab_pin.sym} 0 70 0 0 {name=l2 lab=sense}
T {fixed sense caps, 40 fF each} 60 0 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 420 40 0 0 {name=CFN model=cap_cmim w=5.16e-6 l=5.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 10 0 0 {name=l3 lab=outn}
C {lab_pin.sym} 420 70 0 0 {name=l4 lab=sense}
C {sg13g2_pr/cap_cmim.sym} 840 40 0 0 {name=CSP model=cap_cmim w=6.32e-6 l=6.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 10 0 0 {name=l5 lab=sp}
C {lab_pin.sym} 840 70 0 0 {name=l6 lab=sr}
T {switched caps, 60 fF each, refreshed in p1: large against the gate leakage of MC and MS2} 900 0 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 1260 40 0 0 {name=CSN model=cap_cmim w=6.32e-6 l=6.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 10 0 0 {name=l7 lab=sn}
C {lab_pin.sym} 1260 70 0 0 {name=l8 lab=sr}
C {sg13g2_pr/cap_cmim.sym} 1680 40 0 0 {name=CATT model=cap_cmim w=28.28e-6 l=28.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1680 10 0 0 {name=l9 lab=sense}
C {lab_pin.sym} 1680 70 0 0 {name=l10 lab=vss}
T {1.2 pF attenuator: common-mode loop crossover low enough for the vcmfb mirror pole} 1740 0 0 0 0.22 0.22 {}
T {switches near vss; half-size dummies take back the channel charge} 0 200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MS1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 270 0 0 {name=l11 lab=sr}
C {lab_pin.sym} -20 300 0 0 {name=l12 lab=p1}
C {lab_pin.sym} 20 330 0 0 {name=l13 lab=vcmref}
C {lab_pin.sym} 20 300 0 0 {name=l14 lab=vss}
T {p1: sr to vcmref; small, as its gate current charges sr} 60 260 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 300 0 0 {name=MD1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 440 270 0 0 {name=l15 lab=sr}
C {lab_pin.sym} 400 300 0 0 {name=l16 lab=p1b}
C {lab_pin.sym} 440 330 0 0 {name=l17 lab=sr}
C {lab_pin.sym} 440 300 0 0 {name=l18 lab=vss}
T {half of the switch: takes back its channel charge} 480 260 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 300 0 0 {name=MS2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 860 270 0 0 {name=l19 lab=sense}
C {lab_pin.sym} 820 300 0 0 {name=l20 lab=p2}
C {lab_pin.sym} 860 330 0 0 {name=l21 lab=sr}
C {lab_pin.sym} 860 300 0 0 {name=l22 lab=vss}
T {p2: sr to sense} 900 260 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 300 0 0 {name=MD2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1280 270 0 0 {name=l23 lab=sense}
C {lab_pin.sym} 1240 300 0 0 {name=l24 lab=p2b}
C {lab_pin.sym} 1280 330 0 0 {name=l25 lab=sense}
C {lab_pin.sym} 1280 300 0 0 {name=l26 lab=vss}
T {half of the switch: takes back its channel charge} 1320 260 0 0 0.22 0.22 {}
T {inverting gain stage: its PMOS diode is the master of the OTA loads} 0 460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=MC l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 20 530 0 0 {name=l27 lab=xc}
C {lab_pin.sym} -20 560 0 0 {name=l28 lab=sense}
C {lab_pin.sym} 20 590 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 20 560 0 0 {name=l30 lab=vss}
T {4u/1u, same as MNR in bias; small gate, as its gate current offsets the common mode} 60 520 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 560 0 0 {name=MC2 l=0.5u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {lab_pin.sym} 440 530 0 0 {name=l31 lab=vcmfb}
C {lab_pin.sym} 400 560 0 0 {name=l32 lab=vcasc}
C {lab_pin.sym} 440 590 0 0 {name=l33 lab=xc}
C {lab_pin.sym} 440 560 0 0 {name=l34 lab=vss}
T {cascode on vcasc: MC sees the Vds of MNR in bias} 480 520 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 560 0 0 {name=MD l=0.5u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {lab_pin.sym} 860 530 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 820 560 0 0 {name=l36 lab=vcmfb}
C {lab_pin.sym} 860 590 0 0 {name=l37 lab=vcmfb}
C {lab_pin.sym} 860 560 0 0 {name=l38 lab=vdd}
T {1/4 of one OTA load (M7)} 900 520 0 0 0.22 0.22 {}
