* haysplit sub-ADC of one half: ladder, six reference muxes, six comparators

.subckt subadc inp inn vrefp vrefn mode_q mode_qb strobe d1 d2 d3 d4 d5 d6 vdd vss

xladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vss ladder

* comparator i takes refp from t(2i+1) plain or t(2i+2) shifted,
* and refn from t(15-2i) plain or t(14-2i) shifted

* threshold -312.5 mV plain, -250.0 mV shifted
xmux1 t3 t4 t13 t12 mode_q mode_qb refp1 refn1 vdd vss refmux
xcmp1 inp inn refp1 refn1 strobe d1 d1b vdd vss comparator

* threshold -187.5 mV plain, -125.0 mV shifted
xmux2 t5 t6 t11 t10 mode_q mode_qb refp2 refn2 vdd vss refmux
xcmp2 inp inn refp2 refn2 strobe d2 d2b vdd vss comparator

* threshold -62.5 mV plain, 0 mV shifted
xmux3 t7 t8 t9 t8 mode_q mode_qb refp3 refn3 vdd vss refmux
xcmp3 inp inn refp3 refn3 strobe d3 d3b vdd vss comparator

* threshold +62.5 mV plain, +125.0 mV shifted
xmux4 t9 t10 t7 t6 mode_q mode_qb refp4 refn4 vdd vss refmux
xcmp4 inp inn refp4 refn4 strobe d4 d4b vdd vss comparator

* threshold +187.5 mV plain, +250.0 mV shifted
xmux5 t11 t12 t5 t4 mode_q mode_qb refp5 refn5 vdd vss refmux
xcmp5 inp inn refp5 refn5 strobe d5 d5b vdd vss comparator

* threshold +312.5 mV plain, +375.0 mV shifted
xmux6 t13 t14 t3 t2 mode_q mode_qb refp6 refn6 vdd vss refmux
xcmp6 inp inn refp6 refn6 strobe d6 d6b vdd vss comparator

.ends subadc
