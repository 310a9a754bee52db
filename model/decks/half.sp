One half's MDAC at fixed inputs in both modes, for the model's interstage gain and reference
.param vdd=1.2
.options num_threads=1

Vsupply vdd 0 {vdd}
Vrefp vrefp_src 0 0.85
Vrefn vrefn_src 0 0.35
Vcm vcm_src 0 0.6
Rrefp vrefp_src vrefp 10
Rrefn vrefn_src vrefn 10
Rcm vcm_src vcm 10

* both halves' ladders draw their current through the reference sources
xladder_a vrefp vrefn ta1 ta2 ta3 ta4 ta5 ta6 ta7 ta8 ta9 ta10 ta11 ta12 ta13 ta14 ta15 0 ladder
xladder_b vrefp vrefn tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 0 ladder

* phases from bench sources with the phase generator's timing, 100 ns a conversion
Vp1 p1_src 0 pulse({vdd} 0 50n 0.2n 0.2n 50.8n 100n)
Vp1b p1b_src 0 pulse(0 {vdd} 50n 0.2n 0.2n 50.8n 100n)
Vp1e p1e_src 0 pulse({vdd} 0 49.5n 0.2n 0.2n 51.3n 100n)
Vp1eb p1eb_src 0 pulse(0 {vdd} 49.5n 0.2n 0.2n 51.3n 100n)
Vp2 p2_src 0 pulse(0 {vdd} 51n 0.2n 0.2n 48.8n 100n)
Vp2b p2b_src 0 pulse({vdd} 0 51n 0.2n 0.2n 48.8n 100n)
Rp1 p1_src p1 50
Rp1b p1b_src p1b 50
Rp1e p1e_src p1e 50
Rp1eb p1eb_src p1eb 50
Rp2 p2_src p2 50
Rp2b p2b_src p2b 50

* Inputs: four conversions at zero for the common-mode loop, then five plain and five shifted
* conversions whose residues spread over -0.18 to +0.30 V in four or five codes
Vinp vinp_src 0 pwl(0 0.6 375n 0.6 375.2n 0.4525 475n 0.4525 475.2n 0.56 575n 0.56 575.2n 0.615
+ 675n 0.615 675.2n 0.64 775n 0.64 775.2n 0.7475 875n 0.7475 875.2n 0.45 975n 0.45 975.2n 0.48375
+ 1075n 0.48375 1075.2n 0.59125 1175n 0.59125 1175.2n 0.60875 1275n 0.60875 1275.2n 0.71625)
Vinn vinn_src 0 pwl(0 0.6 375n 0.6 375.2n 0.7475 475n 0.7475 475.2n 0.64 575n 0.64 575.2n 0.585
+ 675n 0.585 675.2n 0.56 775n 0.56 775.2n 0.4525 875n 0.4525 875.2n 0.75 975n 0.75 975.2n 0.71625
+ 1075n 0.71625 1075.2n 0.60875 1175n 0.60875 1175.2n 0.59125 1275n 0.59125 1275.2n 0.48375)
Rinp vinp_src vinp 50
Rinn vinn_src vinn 50
Vmode mode_src 0 pwl(0 0 875n 0 875.2n {vdd})
Rmode mode_src mode 50

* decisions for those inputs, as the comparators give them 1 ns after p1e falls
Vd1 d1_src 0 pwl(0 {vdd} 950.5n {vdd} 950.7n 0 1050.5n 0 1050.7n {vdd})
Vd2 d2_src 0 pwl(0 {vdd} 450.5n {vdd} 450.7n 0 550.5n 0 550.7n {vdd} 950.5n {vdd} 950.7n 0
+ 1150.5n 0 1150.7n {vdd})
Vd3 d3_src 0 pwl(0 {vdd} 450.5n {vdd} 450.7n 0 650.5n 0 650.7n {vdd} 950.5n {vdd} 950.7n 0
+ 1250.5n 0 1250.7n {vdd})
Vd4 d4_src 0 pwl(0 0 750.5n 0 750.7n {vdd} 950.5n {vdd} 950.7n 0 1350.5n 0 1350.7n {vdd})
Vd5 d5_src 0 pwl(0 0 850.5n 0 850.7n {vdd} 950.5n {vdd} 950.7n 0)
Vd6 d6_src 0 0
Rd1 d1_src d1 50
Rd2 d2_src d2 50
Rd3 d3_src d3 50
Rd4 d4_src d4 50
Rd5 d5_src d5 50
Rd6 d6_src d6 50

* bias cell, its second output into a diode as the other half's OTA would take it
xbias ibias ibias_b vcmi vcmref vcasc vdd 0 bias
xother ibias_b ibias_b 0 0 sg13_lv_nmos w=8u l=0.5u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* both sub-ADCs' comparator inputs and the other half's sampling capacitors, and the refmux gates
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

* A reltol of 1e-4 holds the residue to tens of microvolts, which a 0.3% gain comparison on
* 0.18 V residues needs.
.options rshunt=1e10 reltol=1e-4 klu
.ic v(xmdac.sense)=0.39

.control
set num_threads=1
save p1e p2 vinp vinn vrefp vrefn resp resn mode_q d1 d2 d3 d4 d5 d6
tran 0.5n 1395n
let p1e_wave = v(p1e)
let p2_wave = v(p2)
let vin = v(vinp) - v(vinn)
let vref = v(vrefp) - v(vrefn)
let res_a = v(resp) - v(resn)
let mode_q_a = v(mode_q)
let code_a0 = v(d1)
let code_a1 = v(d2)
let code_a2 = v(d3)
let code_a3 = v(d4)
let code_a4 = v(d5)
let code_a5 = v(d6)
set wr_singlescale
set wr_vecnames
wrdata half.dat p1e_wave p2_wave vin vref res_a mode_q_a code_a0 code_a1 code_a2 code_a3 code_a4 code_a5
.endc
.end
