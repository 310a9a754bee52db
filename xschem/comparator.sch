v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator: four-input StrongARM with a NOR set-reset latch, evaluates while clk is high and resets a few ns later} 0 -360 0 0 0.4 0.4 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -280 0 0 {name=p2 lab=inn}
C {ipin.sym} -300 -260 0 0 {name=p3 lab=refp}
C {ipin.sym} -300 -240 0 0 {name=p4 lab=refn}
C {ipin.sym} -300 -220 0 0 {name=p5 lab=clk}
C {opin.sym} -300 -200 0 0 {name=p6 lab=q}
C {opin.sym} -300 -180 0 0 {name=p7 lab=qb}
C {iopin.sym} -300 -160 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 -140 0 0 {name=p9 lab=vss}
T {input pairs 24/1.25 um, 30 um2 each: 2*sqrt(2)*Avt/sqrt(WL) = 2.0 mV at the outer threshold, where the low pair is nearly off; L over 1 um keeps the fixed dL term small} 0 -300 0 0 0.3 0.3 {}
T {each input its own instance, so that mismatch draws are independent. The signal gates sit behind the input network on the right} 0 -280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -180 0 0 {name=M1 l=1.25u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.36p ad=4.56p ps=38.12u pd=25.52u}
C {lab_pin.sym} 20 -210 2 0 {name=l1 lab=x}
C {lab_pin.sym} -20 -180 0 0 {name=l2 lab=gatep}
C {lab_pin.sym} 20 -150 2 0 {name=l3 lab=tail}
C {lab_pin.sym} 20 -180 2 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -180 0 0 {name=M2 l=1.25u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.36p ad=4.56p ps=38.12u pd=25.52u}
C {lab_pin.sym} 220 -210 2 0 {name=l5 lab=x}
C {lab_pin.sym} 180 -180 0 0 {name=l6 lab=gatern}
C {lab_pin.sym} 220 -150 2 0 {name=l7 lab=tail}
C {lab_pin.sym} 220 -180 2 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -180 0 0 {name=M3 l=1.25u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.36p ad=4.56p ps=38.12u pd=25.52u}
C {lab_pin.sym} 420 -210 2 0 {name=l9 lab=y}
C {lab_pin.sym} 380 -180 0 0 {name=l10 lab=gaterp}
C {lab_pin.sym} 420 -150 2 0 {name=l11 lab=tail}
C {lab_pin.sym} 420 -180 2 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -180 0 0 {name=M4 l=1.25u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.36p ad=4.56p ps=38.12u pd=25.52u}
C {lab_pin.sym} 620 -210 2 0 {name=l13 lab=y}
C {lab_pin.sym} 580 -180 0 0 {name=l14 lab=gaten}
C {lab_pin.sym} 620 -150 2 0 {name=l15 lab=tail}
C {lab_pin.sym} 620 -180 2 0 {name=l16 lab=vss}
T {shared tail 3/0.13 um: limits the current, so little channel charge kicks back onto the gates, and still decides in 1.7 ns at ss} 800 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -180 0 0 {name=MT l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 820 -210 2 0 {name=l17 lab=tail}
C {lab_pin.sym} 780 -180 0 0 {name=l18 lab=en}
C {lab_pin.sym} 820 -150 2 0 {name=l19 lab=vss}
C {lab_pin.sym} 820 -180 2 0 {name=l20 lab=vss}
T {cross-coupled pairs: the NMOS pair refers to the input at about 1 mV per mV and the PMOS pair at 0.6, so both are large. L stays at 0.5 um, because a slow latch leaves the decision to the buffer thresholds} 0 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=M5 l=0.5u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=8.16p ad=8.16p ps=48.68u pd=48.68u}
C {lab_pin.sym} 20 10 2 0 {name=l21 lab=on}
C {lab_pin.sym} -20 40 0 0 {name=l22 lab=op}
C {lab_pin.sym} 20 70 2 0 {name=l23 lab=x}
C {lab_pin.sym} 20 40 2 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 40 0 0 {name=M6 l=0.5u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=8.16p ad=8.16p ps=48.68u pd=48.68u}
C {lab_pin.sym} 220 10 2 0 {name=l25 lab=op}
C {lab_pin.sym} 180 40 0 0 {name=l26 lab=on}
C {lab_pin.sym} 220 70 2 0 {name=l27 lab=y}
C {lab_pin.sym} 220 40 2 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 40 0 0 {name=M7 l=0.5u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {lab_pin.sym} 420 10 2 0 {name=l29 lab=vdd}
C {lab_pin.sym} 380 40 0 0 {name=l30 lab=op}
C {lab_pin.sym} 420 70 2 0 {name=l31 lab=on}
C {lab_pin.sym} 420 40 2 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 40 0 0 {name=M8 l=0.5u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {lab_pin.sym} 620 10 2 0 {name=l33 lab=vdd}
C {lab_pin.sym} 580 40 0 0 {name=l34 lab=on}
C {lab_pin.sym} 620 70 2 0 {name=l35 lab=op}
C {lab_pin.sym} 620 40 2 0 {name=l36 lab=vdd}
T {reset switches: x, y, on and op back to vdd within 1 ns of en falling} 0 140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 210 2 0 {name=l37 lab=vdd}
C {lab_pin.sym} -20 240 0 0 {name=l38 lab=en}
C {lab_pin.sym} 20 270 2 0 {name=l39 lab=x}
C {lab_pin.sym} 20 240 2 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 240 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 220 210 2 0 {name=l41 lab=vdd}
C {lab_pin.sym} 180 240 0 0 {name=l42 lab=en}
C {lab_pin.sym} 220 270 2 0 {name=l43 lab=on}
C {lab_pin.sym} 220 240 2 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 240 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 420 210 2 0 {name=l45 lab=vdd}
C {lab_pin.sym} 380 240 0 0 {name=l46 lab=en}
C {lab_pin.sym} 420 270 2 0 {name=l47 lab=op}
C {lab_pin.sym} 420 240 2 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 240 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 620 210 2 0 {name=l49 lab=vdd}
C {lab_pin.sym} 580 240 0 0 {name=l50 lab=en}
C {lab_pin.sym} 620 270 2 0 {name=l51 lab=y}
C {lab_pin.sym} 620 240 2 0 {name=l52 lab=vdd}
T {buffers: on and op each see one inverter, whose load does not depend on the latch state. Skewed low, so they trip only once on and op have split} 0 360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 460 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 430 2 0 {name=l53 lab=vdd}
C {lab_pin.sym} -20 460 0 0 {name=l54 lab=on}
C {lab_pin.sym} 20 490 2 0 {name=l55 lab=s}
C {lab_pin.sym} 20 460 2 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 570 2 0 {name=l57 lab=s}
C {lab_pin.sym} -20 600 0 0 {name=l58 lab=on}
C {lab_pin.sym} 20 630 2 0 {name=l59 lab=vss}
C {lab_pin.sym} 20 600 2 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 460 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 220 430 2 0 {name=l61 lab=vdd}
C {lab_pin.sym} 180 460 0 0 {name=l62 lab=op}
C {lab_pin.sym} 220 490 2 0 {name=l63 lab=r}
C {lab_pin.sym} 220 460 2 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 220 570 2 0 {name=l65 lab=r}
C {lab_pin.sym} 180 600 0 0 {name=l66 lab=op}
C {lab_pin.sym} 220 630 2 0 {name=l67 lab=vss}
C {lab_pin.sym} 220 600 2 0 {name=l68 lab=vss}
T {set-reset latch: NOR pair, holds q while s and r are both low in reset} 400 360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 460 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 420 430 2 0 {name=l69 lab=vdd}
C {lab_pin.sym} 380 460 0 0 {name=l70 lab=r}
C {lab_pin.sym} 420 490 2 0 {name=l71 lab=pa}
C {lab_pin.sym} 420 460 2 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 420 570 2 0 {name=l73 lab=pa}
C {lab_pin.sym} 380 600 0 0 {name=l74 lab=lb}
C {lab_pin.sym} 420 630 2 0 {name=l75 lab=la}
C {lab_pin.sym} 420 600 2 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 620 570 2 0 {name=l77 lab=la}
C {lab_pin.sym} 580 600 0 0 {name=l78 lab=r}
C {lab_pin.sym} 620 630 2 0 {name=l79 lab=vss}
C {lab_pin.sym} 620 600 2 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 820 570 2 0 {name=l81 lab=la}
C {lab_pin.sym} 780 600 0 0 {name=l82 lab=lb}
C {lab_pin.sym} 820 630 2 0 {name=l83 lab=vss}
C {lab_pin.sym} 820 600 2 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 460 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1020 430 2 0 {name=l85 lab=vdd}
C {lab_pin.sym} 980 460 0 0 {name=l86 lab=s}
C {lab_pin.sym} 1020 490 2 0 {name=l87 lab=pb}
C {lab_pin.sym} 1020 460 2 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1020 570 2 0 {name=l89 lab=pb}
C {lab_pin.sym} 980 600 0 0 {name=l90 lab=la}
C {lab_pin.sym} 1020 630 2 0 {name=l91 lab=lb}
C {lab_pin.sym} 1020 600 2 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1220 570 2 0 {name=l93 lab=lb}
C {lab_pin.sym} 1180 600 0 0 {name=l94 lab=s}
C {lab_pin.sym} 1220 630 2 0 {name=l95 lab=vss}
C {lab_pin.sym} 1220 600 2 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1420 570 2 0 {name=l97 lab=lb}
C {lab_pin.sym} 1380 600 0 0 {name=l98 lab=la}
C {lab_pin.sym} 1420 630 2 0 {name=l99 lab=vss}
C {lab_pin.sym} 1420 600 2 0 {name=l100 lab=vss}
T {output inverters: drive the decode gates and wiring, about 30 fF, in 100 ps} 1600 360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 460 0 0 {name=M25 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1620 430 2 0 {name=l101 lab=vdd}
C {lab_pin.sym} 1580 460 0 0 {name=l102 lab=lb}
C {lab_pin.sym} 1620 490 2 0 {name=l103 lab=q}
C {lab_pin.sym} 1620 460 2 0 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1620 570 2 0 {name=l105 lab=q}
C {lab_pin.sym} 1580 600 0 0 {name=l106 lab=lb}
C {lab_pin.sym} 1620 630 2 0 {name=l107 lab=vss}
C {lab_pin.sym} 1620 600 2 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 460 0 0 {name=M27 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1820 430 2 0 {name=l109 lab=vdd}
C {lab_pin.sym} 1780 460 0 0 {name=l110 lab=la}
C {lab_pin.sym} 1820 490 2 0 {name=l111 lab=qb}
C {lab_pin.sym} 1820 460 2 0 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1820 570 2 0 {name=l113 lab=qb}
C {lab_pin.sym} 1780 600 0 0 {name=l114 lab=la}
C {lab_pin.sym} 1820 630 2 0 {name=l115 lab=vss}
C {lab_pin.sym} 1820 600 2 0 {name=l116 lab=vss}
T {output wiring to the DAC decode, about 10 fF each} 2000 360 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2000 460 0 0 {name=CWQ model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 430 0 0 {name=l117 lab=q}
C {lab_pin.sym} 2000 490 0 0 {name=l118 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2100 460 0 0 {name=CWQB model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 430 0 0 {name=l119 lab=qb}
C {lab_pin.sym} 2100 490 0 0 {name=l120 lab=vss}
T {early reset: en = clk and not late, where late is clk through 6 slow inverters (about 3 ns at tt).} 0 700 0 0 0.3 0.3 {}
T {The StrongARM resets soon after it has decided, so the channel charge it drew from the gates returns} 0 720 0 0 0.3 0.3 {}
T {before the ladder has moved, and the references have the rest of the period to settle.} 0 740 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 840 0 0 {name=M31 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 810 2 0 {name=l121 lab=vdd}
C {lab_pin.sym} -20 840 0 0 {name=l122 lab=clk}
C {lab_pin.sym} 20 870 2 0 {name=l123 lab=clkb}
C {lab_pin.sym} 20 840 2 0 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 980 0 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 950 2 0 {name=l125 lab=clkb}
C {lab_pin.sym} -20 980 0 0 {name=l126 lab=clk}
C {lab_pin.sym} 20 1010 2 0 {name=l127 lab=vss}
C {lab_pin.sym} 20 980 2 0 {name=l128 lab=vss}
T {delay line: minimum width, L = 1 um} 200 780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 840 0 0 {name=M33 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 220 810 2 0 {name=l129 lab=vdd}
C {lab_pin.sym} 180 840 0 0 {name=l130 lab=clk}
C {lab_pin.sym} 220 870 2 0 {name=l131 lab=d1}
C {lab_pin.sym} 220 840 2 0 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 980 0 0 {name=M34 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 220 950 2 0 {name=l133 lab=d1}
C {lab_pin.sym} 180 980 0 0 {name=l134 lab=clk}
C {lab_pin.sym} 220 1010 2 0 {name=l135 lab=vss}
C {lab_pin.sym} 220 980 2 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 840 0 0 {name=M35 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 420 810 2 0 {name=l137 lab=vdd}
C {lab_pin.sym} 380 840 0 0 {name=l138 lab=d1}
C {lab_pin.sym} 420 870 2 0 {name=l139 lab=d2}
C {lab_pin.sym} 420 840 2 0 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 980 0 0 {name=M36 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 420 950 2 0 {name=l141 lab=d2}
C {lab_pin.sym} 380 980 0 0 {name=l142 lab=d1}
C {lab_pin.sym} 420 1010 2 0 {name=l143 lab=vss}
C {lab_pin.sym} 420 980 2 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 840 0 0 {name=M37 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 620 810 2 0 {name=l145 lab=vdd}
C {lab_pin.sym} 580 840 0 0 {name=l146 lab=d2}
C {lab_pin.sym} 620 870 2 0 {name=l147 lab=d3}
C {lab_pin.sym} 620 840 2 0 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 980 0 0 {name=M38 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 620 950 2 0 {name=l149 lab=d3}
C {lab_pin.sym} 580 980 0 0 {name=l150 lab=d2}
C {lab_pin.sym} 620 1010 2 0 {name=l151 lab=vss}
C {lab_pin.sym} 620 980 2 0 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 840 0 0 {name=M39 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 820 810 2 0 {name=l153 lab=vdd}
C {lab_pin.sym} 780 840 0 0 {name=l154 lab=d3}
C {lab_pin.sym} 820 870 2 0 {name=l155 lab=d4}
C {lab_pin.sym} 820 840 2 0 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 980 0 0 {name=M40 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 820 950 2 0 {name=l157 lab=d4}
C {lab_pin.sym} 780 980 0 0 {name=l158 lab=d3}
C {lab_pin.sym} 820 1010 2 0 {name=l159 lab=vss}
C {lab_pin.sym} 820 980 2 0 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 840 0 0 {name=M41 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1020 810 2 0 {name=l161 lab=vdd}
C {lab_pin.sym} 980 840 0 0 {name=l162 lab=d4}
C {lab_pin.sym} 1020 870 2 0 {name=l163 lab=d5}
C {lab_pin.sym} 1020 840 2 0 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 980 0 0 {name=M42 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1020 950 2 0 {name=l165 lab=d5}
C {lab_pin.sym} 980 980 0 0 {name=l166 lab=d4}
C {lab_pin.sym} 1020 1010 2 0 {name=l167 lab=vss}
C {lab_pin.sym} 1020 980 2 0 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 840 0 0 {name=M43 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1220 810 2 0 {name=l169 lab=vdd}
C {lab_pin.sym} 1180 840 0 0 {name=l170 lab=d5}
C {lab_pin.sym} 1220 870 2 0 {name=l171 lab=late}
C {lab_pin.sym} 1220 840 2 0 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 980 0 0 {name=M44 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1220 950 2 0 {name=l173 lab=late}
C {lab_pin.sym} 1180 980 0 0 {name=l174 lab=d5}
C {lab_pin.sym} 1220 1010 2 0 {name=l175 lab=vss}
C {lab_pin.sym} 1220 980 2 0 {name=l176 lab=vss}
T {en: NOR of clkb and late, sized for the tail and the four reset gates} 1400 780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 840 0 0 {name=M45 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 1420 810 2 0 {name=l177 lab=vdd}
C {lab_pin.sym} 1380 840 0 0 {name=l178 lab=clkb}
C {lab_pin.sym} 1420 870 2 0 {name=l179 lab=pe}
C {lab_pin.sym} 1420 840 2 0 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 980 0 0 {name=M46 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 1420 950 2 0 {name=l181 lab=pe}
C {lab_pin.sym} 1380 980 0 0 {name=l182 lab=late}
C {lab_pin.sym} 1420 1010 2 0 {name=l183 lab=en}
C {lab_pin.sym} 1420 980 2 0 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 980 0 0 {name=M47 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1620 950 2 0 {name=l185 lab=en}
C {lab_pin.sym} 1580 980 0 0 {name=l186 lab=clkb}
C {lab_pin.sym} 1620 1010 2 0 {name=l187 lab=vss}
C {lab_pin.sym} 1620 980 2 0 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 980 0 0 {name=M48 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1820 950 2 0 {name=l189 lab=en}
C {lab_pin.sym} 1780 980 0 0 {name=l190 lab=late}
C {lab_pin.sym} 1820 1010 2 0 {name=l191 lab=vss}
C {lab_pin.sym} 1820 980 2 0 {name=l192 lab=vss}
T {hold networks: all four gates track their inputs through 4/0.13 um transmission gates onto 401 fF while clk is low, and float from the strobe on. The decision then draws its charge from four equal floating nodes, whatever drives them} 1000 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -180 0 0 {name=M49 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1020 -210 2 0 {name=l193 lab=inp}
C {lab_pin.sym} 980 -180 0 0 {name=l194 lab=clkb}
C {lab_pin.sym} 1020 -150 2 0 {name=l195 lab=gatep}
C {lab_pin.sym} 1020 -180 2 0 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -180 0 0 {name=M50 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1220 -210 2 0 {name=l197 lab=gatep}
C {lab_pin.sym} 1180 -180 0 0 {name=l198 lab=clk}
C {lab_pin.sym} 1220 -150 2 0 {name=l199 lab=inp}
C {lab_pin.sym} 1220 -180 2 0 {name=l200 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -180 0 0 {name=M51 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1420 -210 2 0 {name=l201 lab=inn}
C {lab_pin.sym} 1380 -180 0 0 {name=l202 lab=clkb}
C {lab_pin.sym} 1420 -150 2 0 {name=l203 lab=gaten}
C {lab_pin.sym} 1420 -180 2 0 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -180 0 0 {name=M52 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1620 -210 2 0 {name=l205 lab=gaten}
C {lab_pin.sym} 1580 -180 0 0 {name=l206 lab=clk}
C {lab_pin.sym} 1620 -150 2 0 {name=l207 lab=inn}
C {lab_pin.sym} 1620 -180 2 0 {name=l208 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1800 -180 0 0 {name=CIP model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -210 0 0 {name=l209 lab=gatep}
C {lab_pin.sym} 1800 -150 0 0 {name=l210 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1900 -180 0 0 {name=CIN model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 -210 0 0 {name=l211 lab=gaten}
C {lab_pin.sym} 1900 -150 0 0 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -480 0 0 {name=M53 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1020 -510 2 0 {name=l301 lab=refp}
C {lab_pin.sym} 980 -480 0 0 {name=l302 lab=clkb}
C {lab_pin.sym} 1020 -450 2 0 {name=l303 lab=gaterp}
C {lab_pin.sym} 1020 -480 2 0 {name=l304 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -480 0 0 {name=M54 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1220 -510 2 0 {name=l305 lab=gaterp}
C {lab_pin.sym} 1180 -480 0 0 {name=l306 lab=clk}
C {lab_pin.sym} 1220 -450 2 0 {name=l307 lab=refp}
C {lab_pin.sym} 1220 -480 2 0 {name=l308 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -480 0 0 {name=M55 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1420 -510 2 0 {name=l309 lab=refn}
C {lab_pin.sym} 1380 -480 0 0 {name=l310 lab=clkb}
C {lab_pin.sym} 1420 -450 2 0 {name=l311 lab=gatern}
C {lab_pin.sym} 1420 -480 2 0 {name=l312 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -480 0 0 {name=M56 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1620 -510 2 0 {name=l313 lab=gatern}
C {lab_pin.sym} 1580 -480 0 0 {name=l314 lab=clk}
C {lab_pin.sym} 1620 -450 2 0 {name=l315 lab=refn}
C {lab_pin.sym} 1620 -480 2 0 {name=l316 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1800 -480 0 0 {name=CRP model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -510 0 0 {name=l317 lab=gaterp}
C {lab_pin.sym} 1800 -450 0 0 {name=l318 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1900 -480 0 0 {name=CRN model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 -510 0 0 {name=l319 lab=gatern}
C {lab_pin.sym} 1900 -450 0 0 {name=l320 lab=vss}
