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

* input: three conversions at zero while the common-mode loops settle, then eight rising levels
* with a plain and b shifted and eight falling ones with the modes swapped. Each level lies at
* least 12 mV from every threshold of either mode, and the levels are placed so that each half's
* residues in each mode spread over -0.35 to +0.42 V, which the gain fit needs.
Vinp vinp_src 0 pwl(0 0.6
+ 275n 0.60000 275.2n 0.36880
+ 375n 0.36880 375.2n 0.48510
+ 475n 0.48510 475.2n 0.49980
+ 575n 0.49980 575.2n 0.52295
+ 675n 0.52295 675.2n 0.55615
+ 775n 0.55615 775.2n 0.59300
+ 875n 0.59300 875.2n 0.60730
+ 975n 0.60730 975.2n 0.73495
+ 1075n 0.73495 1075.2n 0.82790
+ 1175n 0.82790 1175.2n 0.74745
+ 1275n 0.74745 1275.2n 0.71705
+ 1375n 0.71705 1375.2n 0.70460
+ 1475n 0.70460 1475.2n 0.67370
+ 1575n 0.67370 1575.2n 0.57695
+ 1675n 0.57695 1675.2n 0.46490
+ 1775n 0.46490 1775.2n 0.39705
+ )
Vinn vinn_src 0 pwl(0 0.6
+ 275n 0.60000 275.2n 0.83120
+ 375n 0.83120 375.2n 0.71490
+ 475n 0.71490 475.2n 0.70020
+ 575n 0.70020 575.2n 0.67705
+ 675n 0.67705 675.2n 0.64385
+ 775n 0.64385 775.2n 0.60700
+ 875n 0.60700 875.2n 0.59270
+ 975n 0.59270 975.2n 0.46505
+ 1075n 0.46505 1075.2n 0.37210
+ 1175n 0.37210 1175.2n 0.45255
+ 1275n 0.45255 1275.2n 0.48295
+ 1375n 0.48295 1375.2n 0.49540
+ 1475n 0.49540 1475.2n 0.52630
+ 1575n 0.52630 1575.2n 0.62305
+ 1675n 0.62305 1675.2n 0.73510
+ 1775n 0.73510 1775.2n 0.80295
+ )
Rinp vinp_src vinp 50
Rinn vinn_src vinn 50

* modes swap in mid-p2 of the eighth conversion
Vmodea mode_a_src 0 pwl(0 0 1075n 0 1075.2n {vdd})
Vmodeb mode_b_src 0 pwl(0 {vdd} 1075n {vdd} 1075.2n 0)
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

* 10 Gohm on every node gives the switched-capacitor nodes a DC path for the operating point.
* The CMFB sense nodes have none, so they are set at 0.43 V, just above vcmref at every corner,
* where Newton's method converges (0.39 V left ss, 0 C to ngspice's transient fallback).
* reltol of 1e-3 holds the residue to 0.5 mV, a tenth of a backend LSB. The KLU solver ran the
* typical corner 1.5 times faster than the default one, with the same figures.
.options rshunt=1e10 reltol=1e-3 klu
.ic v(xdut.xa.xmdac.sense)=0.43 v(xdut.xb.xmdac.sense)=0.43

.control
set num_threads=1
save v(xdut.p1e) v(xdut.p2) vinp vinn vrefp vrefn resp_a resn_a resp_b resn_b mode_q_a mode_q_b
+ code_a0 code_a1 code_a2 code_a3 code_a4 code_a5 code_b0 code_b1 code_b2 code_b3 code_b4 code_b5
+ vdd vrefp_src vrefn_src vcm_src vsupply#branch vrefp#branch vrefn#branch vcm#branch
tran 1n 1900n

* mean power from supply, references and common mode while converting
let power = -(v(vdd)*i(vsupply) + v(vrefp_src)*i(vrefp) + v(vrefn_src)*i(vrefn) + v(vcm_src)*i(vcm))
meas tran power_w avg power from=300n to=1900n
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
