* haysplit half: sub-ADC and MDAC

.include mdac.sp
.include subadc.sp

.subckt half vinp vinn resp resn d1 d2 d3 d4 d5 d6 mode mode_q
+ p1 p1b p1e p1eb p2 p2b vrefp vrefn vcm vcmi vcmref vcasc ibias vdd vss
xadc vinp vinn vrefp vrefn mode_q mode_qb p1eb d1 d2 d3 d4 d5 d6 vdd vss subadc
xmdac vinp vinn resp resn d1 d2 d3 d4 d5 d6 mode mode_q mode_qb
+ p1 p1b p1e p1eb p2 p2b vrefp vrefn vcm vcmi vcmref vcasc ibias vdd vss mdac
.ends half
