haysplit residue settling after the largest steps, one half with long amplify phases

.include ../spice/half.sp
.param vdd=1.2

Vsupply vdd 0 {vdd}
Vrefp vrefp_src 0 0.85
Vrefn vrefn_src 0 0.35
Vcm vcm_src 0 0.6
Rrefp vrefp_src vrefp 10
Rrefn vrefn_src vrefn 10
Rcm vcm_src vcm 10

* six 10 MHz cycles for the common-mode loop to settle, then four conversions whose
* amplify phases last 130 ns, so the residue 120 ns into p2 stands for the settled value
Vclk clk_src 0 pwl(0 {vdd}
+ 50n {vdd} 50.2n 0
+ 100n 0 100.2n {vdd}
+ 150n {vdd} 150.2n 0
+ 200n 0 200.2n {vdd}
+ 250n {vdd} 250.2n 0
+ 300n 0 300.2n {vdd}
+ 350n {vdd} 350.2n 0
+ 400n 0 400.2n {vdd}
+ 450n {vdd} 450.2n 0
+ 500n 0 500.2n {vdd}
+ 550n {vdd} 550.2n 0
+ 600n 0 600.2n {vdd}
+ 650n {vdd} 650.2n 0
+ 780n 0 780.2n {vdd}
+ 830n {vdd} 830.2n 0
+ 960n 0 960.2n {vdd}
+ 1010n {vdd} 1010.2n 0
+ 1140n 0 1140.2n {vdd}
+ 1190n {vdd} 1190.2n 0
+ 1320n 0 1320.2n {vdd}
+ )
Rclk clk_src clk 50

* residues of +0.5 V and -0.5 V in the plain mode, then +0.5 V and -0.5 V in the shifted mode
Vinp vinp_src 0 pwl(0 0.6 575n 0.6 575.2n 0.85 774n 0.85 774.2n 0.35 954n 0.35 954.2n 0.474750 1134n 0.474750 1134.2n 0.35)
Vinn vinn_src 0 pwl(0 0.6 575n 0.6 575.2n 0.35 774n 0.35 774.2n 0.85 954n 0.85 954.2n 0.725250 1134n 0.725250 1134.2n 0.85)
Rinp vinp_src vinp 50
Rinn vinn_src vinn 50
Vmode mode_src 0 pwl(0 0 954n 0 954.2n {vdd})
Rmode mode_src mode 50

xphase clk p1 p1b p1e p1eb p2 p2b vdd 0 phasegen
xbias ibias ibias_spare vcmi vcmref vcasc vdd 0 bias
xhalf vinp vinn resp resn d1 d2 d3 d4 d5 d6 mode mode_q
+ p1 p1b p1e p1eb p2 p2b vrefp vrefn vcm vcmi vcmref vcasc ibias vdd 0 half

* next stage: samples in p2 through a bootstrapped switch, reset to vcm in p1
xlp p2 p2b resp clp clp clp clp clp clp clp clp vdd 0 bootstrap
xln p2 p2b resn cln cln cln cln cln cln cln cln vdd 0 bootstrap
xlr p1 p1b vcm clp clp clp clp cln cln cln cln vdd 0 bootstrap
xclp clp 0 cap_cmim w=14.09u l=14.09u
xcln cln 0 cap_cmim w=14.09u l=14.09u
xclp2 clp 0 cap_cmim w=4.4u l=4.4u
xcln2 cln 0 cap_cmim w=4.4u l=4.4u

* 10 Gohm on every node gives the switched-capacitor nodes a DC path for the operating point.
* The CMFB sense node has none, so it is set at 0.43 V, just above vcmref at every corner: the
* outputs then start low and Newton's method converges, where 0.39 V left ss, 0 C to ngspice's
* transient fallback. The six warm-up cycles bring the common mode in. The KLU solver was about
* 1.3 times faster than the default one at tt, with the same figures to 1 uV.
.options rshunt=1e10 reltol=1e-4 klu
.ic v(xhalf.xmdac.sense)=0.43

.control
set num_threads=1
tran 1n 1330n

* OTA differentials at the end of each sampling phase before a long amplify phase
let outdiff = v(resp)-v(resn)
let firstdiff = v(xhalf.xmdac.o1p)-v(xhalf.xmdac.o1n)
let out_p1 = vector(4)
let stage1_p1 = vector(4)
let index = 0
foreach when 647n 827n 1007n 1187n
  meas tran out_end find outdiff at=$when
  meas tran first_end find firstdiff at=$when
  let out_p1[index] = abs(out_end)
  let stage1_p1[index] = abs(first_end)
  let index = index + 1
end
let out_diff_p1_mv = 1e3*vecmax(out_p1)
let stage1_diff_p1_mv = 1e3*vecmax(stage1_p1)
print out_diff_p1_mv stage1_diff_p1_mv

let p2 = v(p2)
let res = v(resp)-v(resn)
let load = v(clp)-v(cln)
let cm = (v(resp)+v(resn))/2
let sum = v(xhalf.xmdac.sump)-v(xhalf.xmdac.sumn)
set wr_singlescale
set wr_vecnames
wrdata settling.dat p2 res load cm sum
.endc
.end
