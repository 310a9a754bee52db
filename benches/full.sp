haysplit whole stage on transistors, both halves in both modes

.include ../spice/haysplit.sp
.param vdd=1.2

* supply and bench references through 10 ohm
Vsupply vdd 0 {vdd}
Vrefp vrefp_src 0 0.85
Vrefn vrefn_src 0 0.35
Vcm vcm_src 0 0.6
Rrefp vrefp_src vrefp 10
Rrefn vrefn_src vrefn 10
Rcm vcm_src vcm 10

* 10 MHz clock through 50 ohm, 200 ps edges
Vclk clk_src 0 pulse({vdd} 0 50n 0.2n 0.2n 49.8n 100n)
Rclk clk_src clk 50

* input: two warm-up conversions at zero, then 30 levels from -480 to +480 mV
* (even ones rising with a plain and b shifted, odd ones falling with the modes swapped)
Vinp vinp_src 0 pwl(0 0.6
+ 175n 0.600000 175.2n 0.360000
+ 275n 0.360000 275.2n 0.393103
+ 375n 0.393103 375.2n 0.426207
+ 475n 0.426207 475.2n 0.459310
+ 575n 0.459310 575.2n 0.492414
+ 675n 0.492414 675.2n 0.525517
+ 775n 0.525517 775.2n 0.558621
+ 875n 0.558621 875.2n 0.591724
+ 975n 0.591724 975.2n 0.624828
+ 1075n 0.624828 1075.2n 0.657931
+ 1175n 0.657931 1175.2n 0.691034
+ 1275n 0.691034 1275.2n 0.724138
+ 1375n 0.724138 1375.2n 0.757241
+ 1475n 0.757241 1475.2n 0.790345
+ 1575n 0.790345 1575.2n 0.823448
+ 1675n 0.823448 1675.2n 0.840000
+ 1775n 0.840000 1775.2n 0.806897
+ 1875n 0.806897 1875.2n 0.773793
+ 1975n 0.773793 1975.2n 0.740690
+ 2075n 0.740690 2075.2n 0.707586
+ 2175n 0.707586 2175.2n 0.674483
+ 2275n 0.674483 2275.2n 0.641379
+ 2375n 0.641379 2375.2n 0.608276
+ 2475n 0.608276 2475.2n 0.575172
+ 2575n 0.575172 2575.2n 0.542069
+ 2675n 0.542069 2675.2n 0.508966
+ 2775n 0.508966 2775.2n 0.475862
+ 2875n 0.475862 2875.2n 0.442759
+ 2975n 0.442759 2975.2n 0.409655
+ 3075n 0.409655 3075.2n 0.376552
+ )
Vinn vinn_src 0 pwl(0 0.6
+ 175n 0.600000 175.2n 0.840000
+ 275n 0.840000 275.2n 0.806897
+ 375n 0.806897 375.2n 0.773793
+ 475n 0.773793 475.2n 0.740690
+ 575n 0.740690 575.2n 0.707586
+ 675n 0.707586 675.2n 0.674483
+ 775n 0.674483 775.2n 0.641379
+ 875n 0.641379 875.2n 0.608276
+ 975n 0.608276 975.2n 0.575172
+ 1075n 0.575172 1075.2n 0.542069
+ 1175n 0.542069 1175.2n 0.508966
+ 1275n 0.508966 1275.2n 0.475862
+ 1375n 0.475862 1375.2n 0.442759
+ 1475n 0.442759 1475.2n 0.409655
+ 1575n 0.409655 1575.2n 0.376552
+ 1675n 0.376552 1675.2n 0.360000
+ 1775n 0.360000 1775.2n 0.393103
+ 1875n 0.393103 1875.2n 0.426207
+ 1975n 0.426207 1975.2n 0.459310
+ 2075n 0.459310 2075.2n 0.492414
+ 2175n 0.492414 2175.2n 0.525517
+ 2275n 0.525517 2275.2n 0.558621
+ 2375n 0.558621 2375.2n 0.591724
+ 2475n 0.591724 2475.2n 0.624828
+ 2575n 0.624828 2575.2n 0.657931
+ 2675n 0.657931 2675.2n 0.691034
+ 2775n 0.691034 2775.2n 0.724138
+ 2875n 0.724138 2875.2n 0.757241
+ 2975n 0.757241 2975.2n 0.790345
+ 3075n 0.790345 3075.2n 0.823448
+ )
Rinp vinp_src vinp 50
Rinn vinn_src vinn 50

* modes swap in mid-p2 of conversion 16
Vmodea mode_a_src 0 pwl(0 0 1675n 0 1675.2n {vdd})
Vmodeb mode_b_src 0 pwl(0 {vdd} 1675n {vdd} 1675.2n 0)
Rmodea mode_a_src mode_a 50
Rmodeb mode_b_src mode_b 50

xdut vinp vinn vrefp vrefn vcm clk mode_a mode_b resp_a resn_a resp_b resn_b
+ code_a0 code_a1 code_a2 code_a3 code_a4 code_a5 code_b0 code_b1 code_b2 code_b3 code_b4 code_b5
+ mode_q_a mode_q_b vdd 0 haysplit

* next stage: samples in p2 through a bootstrapped switch and is reset to vcm in p1,
* 300 fF plus 30 fF per side, on a supply and phases of its own
Vload vddl 0 {vdd}
Vcml vcml_src 0 0.6
Rcml vcml_src vcml 10
Vlp2 lp2_src 0 pulse(0 {vdd} 51.5n 0.2n 0.2n 47.6n 100n)
Vlp2b lp2b_src 0 pulse({vdd} 0 51.5n 0.2n 0.2n 47.6n 100n)
Vlp1 lp1_src 0 pulse({vdd} 0 50n 0.2n 0.2n 50.6n 100n)
Vlp1b lp1b_src 0 pulse(0 {vdd} 50n 0.2n 0.2n 50.6n 100n)
Rlp2 lp2_src lp2 50
Rlp2b lp2b_src lp2b 50
Rlp1 lp1_src lp1 50
Rlp1b lp1b_src lp1b 50
xlap lp2 lp2b resp_a cap cap cap cap cap cap cap cap vddl 0 bootstrap
xlan lp2 lp2b resn_a can can can can can can can can vddl 0 bootstrap
xlbp lp2 lp2b resp_b cbp cbp cbp cbp cbp cbp cbp cbp vddl 0 bootstrap
xlbn lp2 lp2b resn_b cbn cbn cbn cbn cbn cbn cbn cbn vddl 0 bootstrap
xlar lp1 lp1b vcml cap cap cap cap can can can can vddl 0 bootstrap
xlbr lp1 lp1b vcml cbp cbp cbp cbp cbn cbn cbn cbn vddl 0 bootstrap
xcap cap 0 cap_cmim w=14.09u l=14.09u
xcan can 0 cap_cmim w=14.09u l=14.09u
xcbp cbp 0 cap_cmim w=14.09u l=14.09u
xcbn cbn 0 cap_cmim w=14.09u l=14.09u
xcap2 cap 0 cap_cmim w=4.4u l=4.4u
xcan2 can 0 cap_cmim w=4.4u l=4.4u
xcbp2 cbp 0 cap_cmim w=4.4u l=4.4u
xcbn2 cbn 0 cap_cmim w=4.4u l=4.4u

* 1 Tohm on every node gives the switched-capacitor nodes a DC path for the operating point.
* reltol of 1e-3 holds the residue to 0.5 mV, a tenth of a backend LSB.
.options rshunt=1e12 reltol=1e-3

.control
set num_threads=1
tran 1n 3200n

* mean power from supply, references and common mode while converting
let power = -(v(vdd)*i(vsupply) + v(vrefp_src)*i(vrefp) + v(vrefn_src)*i(vrefn) + v(vcm_src)*i(vcm))
meas tran power_w avg power from=200n to=3200n
let power_mw = power_w*1e3
print power_mw

* waveforms for the reconstruction
let p1e = v(xdut.p1e)
let p2 = v(xdut.p2)
let vin = v(vinp)-v(vinn)
let vref = v(vrefp)-v(vrefn)
let res_a = v(resp_a)-v(resn_a)
let res_b = v(resp_b)-v(resn_b)
let mode_q_a = v(mode_q_a)
let mode_q_b = v(mode_q_b)
let code_a0 = v(code_a0)
let code_a1 = v(code_a1)
let code_a2 = v(code_a2)
let code_a3 = v(code_a3)
let code_a4 = v(code_a4)
let code_a5 = v(code_a5)
let code_b0 = v(code_b0)
let code_b1 = v(code_b1)
let code_b2 = v(code_b2)
let code_b3 = v(code_b3)
let code_b4 = v(code_b4)
let code_b5 = v(code_b5)
set wr_singlescale
set wr_vecnames
wrdata full.dat p1e p2 vin vref res_a res_b mode_q_a mode_q_b code_a0 code_a1 code_a2 code_a3 code_a4 code_a5 code_b0 code_b1 code_b2 code_b3 code_b4 code_b5
.endc
.end
