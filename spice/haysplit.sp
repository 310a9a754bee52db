* haysplit: split-channel 2.5-bit first stage

.include half.sp

.subckt haysplit vinp vinn vrefp vrefn vcm clk mode_a mode_b
+ resp_a resn_a resp_b resn_b
+ code_a0 code_a1 code_a2 code_a3 code_a4 code_a5
+ code_b0 code_b1 code_b2 code_b3 code_b4 code_b5
+ mode_q_a mode_q_b vdd vss

* phases and bias, shared by both halves
xphase clk p1 p1b p1e p1eb p2 p2b vdd vss phasegen
xbias ibias_a ibias_b vcmi vcmref vcasc vdd vss bias

* half a
xa vinp vinn resp_a resn_a code_a0 code_a1 code_a2 code_a3 code_a4 code_a5 mode_a mode_q_a
+ p1 p1b p1e p1eb p2 p2b vrefp vrefn vcm vcmi vcmref vcasc ibias_a vdd vss half

* half b
xb vinp vinn resp_b resn_b code_b0 code_b1 code_b2 code_b3 code_b4 code_b5 mode_b mode_q_b
+ p1 p1b p1e p1eb p2 p2b vrefp vrefn vcm vcmi vcmref vcasc ibias_b vdd vss half
.ends haysplit
