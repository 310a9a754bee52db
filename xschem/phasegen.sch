v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {phasegen: cross-coupled non-overlapping phases, p1e leads p1 at its fall} 0 -340 0 0 0.4 0.4 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=clk}
C {opin.sym} -300 -180 0 0 {name=p2 lab=p1}
C {opin.sym} -300 -160 0 0 {name=p3 lab=p1b}
C {opin.sym} -300 -140 0 0 {name=p4 lab=p1e}
C {opin.sym} -300 -120 0 0 {name=p5 lab=p1eb}
C {opin.sym} -300 -100 0 0 {name=p6 lab=p2}
C {opin.sym} -300 -80 0 0 {name=p7 lab=p2b}
C {iopin.sym} -300 -60 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 -40 0 0 {name=p9 lab=vss}
T {clock input buffer} 0 -260 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 50 -200 0 0 {name=XIN1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 10 -200 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 90 -200 0 0 {name=l2 lab=clkn}
T {small input load on the 50 ohm source} 10 -260 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 200 -200 0 0 {name=XIN2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 160 -200 0 0 {name=l3 lab=clkn}
C {lab_pin.sym} 240 -200 0 0 {name=l4 lab=clkp}
T {sample side: p1 and p1e rise only once p2 has fallen and passed its delay} 0 -140 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 70 -50 0 0 {name=XNORS VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 10 -70 0 0 {name=l5 lab=clkn}
C {lab_pin.sym} 10 -30 0 0 {name=l6 lab=p2late}
C {lab_pin.sym} 130 -50 0 0 {name=l7 lab=sample}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 220 -50 0 0 {name=XSN VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 180 -50 0 0 {name=l8 lab=sample}
C {lab_pin.sym} 260 -50 0 0 {name=l9 lab=samplen}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 350 -50 0 0 {name=XLEAD0 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 310 -50 0 0 {name=l10 lab=samplen}
C {lab_pin.sym} 390 -50 0 0 {name=l11 lab=samplend0}
T {holds p1 on 0.5 ns after p1e falls} 310 -110 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 500 -50 0 0 {name=XLEAD1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 460 -50 0 0 {name=l12 lab=samplend0}
C {lab_pin.sym} 540 -50 0 0 {name=l13 lab=samplend}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 670 -90 0 0 {name=XEARLY VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 610 -110 0 0 {name=l14 lab=samplen}
C {lab_pin.sym} 610 -70 0 0 {name=l15 lab=samplen}
C {lab_pin.sym} 730 -90 0 0 {name=l16 lab=early}
T {twin of XLATE, so p1e rises with p1} 630 -150 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 670 10 0 0 {name=XLATE VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 610 -10 0 0 {name=l17 lab=samplen}
C {lab_pin.sym} 610 30 0 0 {name=l18 lab=samplend}
C {lab_pin.sym} 730 10 0 0 {name=l19 lab=late}
T {amplify side: p2 rises only once p1 has fallen and passed its delay} 0 90 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 70 160 0 0 {name=XNORA VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 10 140 0 0 {name=l20 lab=clkp}
C {lab_pin.sym} 10 180 0 0 {name=l21 lab=p1late}
C {lab_pin.sym} 130 160 0 0 {name=l22 lab=amplify}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 220 160 0 0 {name=XAN VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 180 160 0 0 {name=l23 lab=amplify}
C {lab_pin.sym} 260 160 0 0 {name=l24 lab=amplifyn}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 370 160 0 0 {name=XAMP VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 310 140 0 0 {name=l25 lab=amplifyn}
C {lab_pin.sym} 310 180 0 0 {name=l26 lab=amplifyn}
C {lab_pin.sym} 430 160 0 0 {name=l27 lab=amp}
T {matches the stages on the sample side} 330 100 0 0 0.25 0.25 {}
T {non-overlap delays, taken from the loaded outputs} 0 260 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 50 320 0 0 {name=XFBS0 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 10 320 0 0 {name=l28 lab=p1}
C {lab_pin.sym} 90 320 0 0 {name=l29 lab=p1late_d0}
T {two delay cells set about 1 ns of non-overlap at tt} 10 260 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 200 320 0 0 {name=XFBS1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 160 320 0 0 {name=l30 lab=p1late_d0}
C {lab_pin.sym} 240 320 0 0 {name=l31 lab=p1late}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 50 420 0 0 {name=XFBA0 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 10 420 0 0 {name=l32 lab=p2}
C {lab_pin.sym} 90 420 0 0 {name=l33 lab=p2late_d0}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 200 420 0 0 {name=XFBA1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 160 420 0 0 {name=l34 lab=p2late_d0}
C {lab_pin.sym} 240 420 0 0 {name=l35 lab=p2late}
T {output drivers, about 300 fF each} 0 520 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 50 600 0 0 {name=XPREP1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 10 600 0 0 {name=l36 lab=late}
C {lab_pin.sym} 90 600 0 0 {name=l37 lab=p1n}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 200 600 0 0 {name=XDRVP1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 160 600 0 0 {name=l38 lab=p1n}
C {lab_pin.sym} 240 600 0 0 {name=l39 lab=p1}
T {inv_16 with inv_4 ahead: edges under 200 ps into 300 fF} 160 540 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 350 600 0 0 {name=XPREBP1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 310 600 0 0 {name=l40 lab=p1n}
C {lab_pin.sym} 390 600 0 0 {name=l41 lab=p1m}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 500 600 0 0 {name=XDRVBP1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 460 600 0 0 {name=l42 lab=p1m}
C {lab_pin.sym} 540 600 0 0 {name=l43 lab=p1b}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 50 700 0 0 {name=XPREP1E VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 10 700 0 0 {name=l44 lab=early}
C {lab_pin.sym} 90 700 0 0 {name=l45 lab=p1en}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 200 700 0 0 {name=XDRVP1E VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 160 700 0 0 {name=l46 lab=p1en}
C {lab_pin.sym} 240 700 0 0 {name=l47 lab=p1e}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 350 700 0 0 {name=XPREBP1E VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 310 700 0 0 {name=l48 lab=p1en}
C {lab_pin.sym} 390 700 0 0 {name=l49 lab=p1em}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 500 700 0 0 {name=XDRVBP1E VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 460 700 0 0 {name=l50 lab=p1em}
C {lab_pin.sym} 540 700 0 0 {name=l51 lab=p1eb}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 50 800 0 0 {name=XPREP2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 10 800 0 0 {name=l52 lab=amp}
C {lab_pin.sym} 90 800 0 0 {name=l53 lab=p2n}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 200 800 0 0 {name=XDRVP2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 160 800 0 0 {name=l54 lab=p2n}
C {lab_pin.sym} 240 800 0 0 {name=l55 lab=p2}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 350 800 0 0 {name=XPREBP2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 310 800 0 0 {name=l56 lab=p2n}
C {lab_pin.sym} 390 800 0 0 {name=l57 lab=p2m}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 500 800 0 0 {name=XDRVBP2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 460 800 0 0 {name=l58 lab=p2m}
C {lab_pin.sym} 540 800 0 0 {name=l59 lab=p2b}
