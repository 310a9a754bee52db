haysplit MDAC of one half alone: residue settling after the largest steps, long amplify phases

.include ../spice/mdac.sp
.include ../build/xschem/bias.spice
.param vdd=1.2

Vsupply vdd 0 {vdd}
Vrefp vrefp_src 0 0.85
Vrefn vrefn_src 0 0.35
Vcm vcm_src 0 0.6
Rrefp vrefp_src vrefp 10
Rrefn vrefn_src vrefn 10
Rcm vcm_src vcm 10

* Phases from bench sources with the phase generator's timing: p1e falls 0.5 ns ahead of p1 and
* p2 rises 1 ns after it. Six 10 MHz cycles for the common-mode loop, then four conversions
* whose amplify phases last 250 ns, so the residue 200 ns into p2 stands for the settled value.
Vp1 p1_src 0 pwl(
+ 0n {vdd} 50n {vdd} 50.2n 0 101n 0
+ 101.2n {vdd} 150n {vdd} 150.2n 0 201n 0
+ 201.2n {vdd} 250n {vdd} 250.2n 0 301n 0
+ 301.2n {vdd} 350n {vdd} 350.2n 0 401n 0
+ 401.2n {vdd} 450n {vdd} 450.2n 0 501n 0
+ 501.2n {vdd} 550n {vdd} 550.2n 0 601n 0
+ 601.2n {vdd} 650n {vdd} 650.2n 0 901n 0
+ 901.2n {vdd} 950n {vdd} 950.2n 0 1201n 0
+ 1201.2n {vdd} 1250n {vdd} 1250.2n 0 1501n 0
+ 1501.2n {vdd} 1550n {vdd} 1550.2n 0
+ )
Rp1 p1_src p1 50
Vp1b p1b_src 0 pwl(
+ 0n 0 50n 0 50.2n {vdd} 101n {vdd}
+ 101.2n 0 150n 0 150.2n {vdd} 201n {vdd}
+ 201.2n 0 250n 0 250.2n {vdd} 301n {vdd}
+ 301.2n 0 350n 0 350.2n {vdd} 401n {vdd}
+ 401.2n 0 450n 0 450.2n {vdd} 501n {vdd}
+ 501.2n 0 550n 0 550.2n {vdd} 601n {vdd}
+ 601.2n 0 650n 0 650.2n {vdd} 901n {vdd}
+ 901.2n 0 950n 0 950.2n {vdd} 1201n {vdd}
+ 1201.2n 0 1250n 0 1250.2n {vdd} 1501n {vdd}
+ 1501.2n 0 1550n 0 1550.2n {vdd}
+ )
Rp1b p1b_src p1b 50
Vp1e p1e_src 0 pwl(
+ 0n {vdd} 49.5n {vdd} 49.7n 0 101n 0
+ 101.2n {vdd} 149.5n {vdd} 149.7n 0 201n 0
+ 201.2n {vdd} 249.5n {vdd} 249.7n 0 301n 0
+ 301.2n {vdd} 349.5n {vdd} 349.7n 0 401n 0
+ 401.2n {vdd} 449.5n {vdd} 449.7n 0 501n 0
+ 501.2n {vdd} 549.5n {vdd} 549.7n 0 601n 0
+ 601.2n {vdd} 649.5n {vdd} 649.7n 0 901n 0
+ 901.2n {vdd} 949.5n {vdd} 949.7n 0 1201n 0
+ 1201.2n {vdd} 1249.5n {vdd} 1249.7n 0 1501n 0
+ 1501.2n {vdd} 1549.5n {vdd} 1549.7n 0
+ )
Rp1e p1e_src p1e 50
Vp1eb p1eb_src 0 pwl(
+ 0n 0 49.5n 0 49.7n {vdd} 101n {vdd}
+ 101.2n 0 149.5n 0 149.7n {vdd} 201n {vdd}
+ 201.2n 0 249.5n 0 249.7n {vdd} 301n {vdd}
+ 301.2n 0 349.5n 0 349.7n {vdd} 401n {vdd}
+ 401.2n 0 449.5n 0 449.7n {vdd} 501n {vdd}
+ 501.2n 0 549.5n 0 549.7n {vdd} 601n {vdd}
+ 601.2n 0 649.5n 0 649.7n {vdd} 901n {vdd}
+ 901.2n 0 949.5n 0 949.7n {vdd} 1201n {vdd}
+ 1201.2n 0 1249.5n 0 1249.7n {vdd} 1501n {vdd}
+ 1501.2n 0 1549.5n 0 1549.7n {vdd}
+ )
Rp1eb p1eb_src p1eb 50
Vp2 p2_src 0 pwl(
+ 0n 0 51n 0 51.2n {vdd} 100n {vdd}
+ 100.2n 0 151n 0 151.2n {vdd} 200n {vdd}
+ 200.2n 0 251n 0 251.2n {vdd} 300n {vdd}
+ 300.2n 0 351n 0 351.2n {vdd} 400n {vdd}
+ 400.2n 0 451n 0 451.2n {vdd} 500n {vdd}
+ 500.2n 0 551n 0 551.2n {vdd} 600n {vdd}
+ 600.2n 0 651n 0 651.2n {vdd} 900n {vdd}
+ 900.2n 0 951n 0 951.2n {vdd} 1200n {vdd}
+ 1200.2n 0 1251n 0 1251.2n {vdd} 1500n {vdd}
+ 1500.2n 0 1551n 0 1551.2n {vdd} 1800n {vdd}
+ 1800.2n 0
+ )
Rp2 p2_src p2 50
Vp2b p2b_src 0 pwl(
+ 0n {vdd} 51n {vdd} 51.2n 0 100n 0
+ 100.2n {vdd} 151n {vdd} 151.2n 0 200n 0
+ 200.2n {vdd} 251n {vdd} 251.2n 0 300n 0
+ 300.2n {vdd} 351n {vdd} 351.2n 0 400n 0
+ 400.2n {vdd} 451n {vdd} 451.2n 0 500n 0
+ 500.2n {vdd} 551n {vdd} 551.2n 0 600n 0
+ 600.2n {vdd} 651n {vdd} 651.2n 0 900n 0
+ 900.2n {vdd} 951n {vdd} 951.2n 0 1200n 0
+ 1200.2n {vdd} 1251n {vdd} 1251.2n 0 1500n 0
+ 1500.2n {vdd} 1551n {vdd} 1551.2n 0 1800n 0
+ 1800.2n {vdd}
+ )
Rp2b p2b_src p2b 50

* Decisions as the comparators give them 1 ns after p1e falls: zero input in the warm-up
* cycles, then +0.5 V and -0.5 V in the plain mode and two conversions of code -3 in the shifted mode
Vd1 d1_src 0 pwl(0 {vdd} 950.5n {vdd} 950.7n 0)
Vd2 d2_src 0 pwl(0 {vdd} 950.5n {vdd} 950.7n 0)
Vd3 d3_src 0 pwl(0 {vdd} 950.5n {vdd} 950.7n 0)
Vd4 d4_src 0 pwl(0 0 650.5n 0 650.7n {vdd} 950.5n {vdd} 950.7n 0)
Vd5 d5_src 0 pwl(0 0 650.5n 0 650.7n {vdd} 950.5n {vdd} 950.7n 0)
Vd6 d6_src 0 pwl(0 0 650.5n 0 650.7n {vdd} 950.5n {vdd} 950.7n 0)
Rd1 d1_src d1 50
Rd2 d2_src d2 50
Rd3 d3_src d3 50
Rd4 d4_src d4 50
Rd5 d5_src d5 50
Rd6 d6_src d6 50

* residues of +0.5 V and -0.5 V in the plain mode, then +0.5 V and -0.5 V in the shifted mode
Vinp vinp_src 0 pwl(0 0.6 575n 0.6 575.2n 0.85 875n 0.85 875.2n 0.35 1175n 0.35 1175.2n 0.474750 1475n 0.474750 1475.2n 0.35)
Vinn vinn_src 0 pwl(0 0.6 575n 0.6 575.2n 0.35 875n 0.35 875.2n 0.85 1175n 0.85 1175.2n 0.725250 1475n 0.725250 1475.2n 0.85)
Rinp vinp_src vinp 50
Rinn vinn_src vinn 50
Vmode mode_src 0 pwl(0 0 1175n 0 1175.2n {vdd})
Rmode mode_src mode 50

* bias cell of the stage, its second output into a diode as the other half's OTA would take it
xbias ibias ibias_b vcmi vcmref vcasc vdd 0 bias
xother ibias_b ibias_b 0 0 sg13_lv_nmos w=8u l=0.5u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* both sub-ADCs' comparator inputs and the other half's sampling capacitors, 5.4 pF per side,
* and the refmux gates on the mode bits
xcinp vinp 0 cap_cmim w=60u l=60u m=1
xcinn vinn 0 cap_cmim w=60u l=60u m=1
xcmq mode_q 0 cap_cmim w=8u l=8u m=1
xcmqb mode_qb 0 cap_cmim w=8u l=8u m=1

xmdac vinp vinn resp resn d1 d2 d3 d4 d5 d6 mode mode_q mode_qb
+ p1 p1b p1e p1eb p2 p2b vrefp vrefn vcm vcmi vcmref vcasc ibias vdd 0 mdac

* next stage: samples in p2 through a bootstrapped switch, reset to vcm in p1
xlp p2 p2b resp clp clp clp clp clp clp clp clp vdd 0 bootstrap
xln p2 p2b resn cln cln cln cln cln cln cln cln vdd 0 bootstrap
xlr p1 p1b vcm clp clp clp clp cln cln cln cln vdd 0 bootstrap
xclp clp 0 cap_cmim w=14.09u l=14.09u
xcln cln 0 cap_cmim w=14.09u l=14.09u
xclp2 clp 0 cap_cmim w=4.4u l=4.4u
xcln2 cln 0 cap_cmim w=4.4u l=4.4u

* 10 Gohm on every node gives the switched-capacitor nodes a DC path for the operating point,
* and the CMFB sense node starts near its settled level; the KLU solver as in the half's benches
.options rshunt=1e10 reltol=1e-4 klu
.ic v(xmdac.sense)=0.39

.control
set num_threads=1
save p2 resp resn clp cln xmdac.sump xmdac.sumn
tran 0.5n 1810n
let p2 = v(p2)
let res = v(resp)-v(resn)
let load = v(clp)-v(cln)
let cm = (v(resp)+v(resn))/2
let sum = v(xmdac.sump)-v(xmdac.sumn)
set wr_singlescale
set wr_vecnames
wrdata settling.dat p2 res load cm sum
.endc
.end
