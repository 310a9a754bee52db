# Bootstrapped switch at the slow corner with small capacitors

`make crossed` of 2026-12-20 found the bootstrapped switch at 236.9 ohm at ss, 0 C, 1.14 V with
bcs capacitors, against the 200 ohm that the switch budget sets at the slow corner; the locked
slow corner (wcs capacitors) read 199.6 ohm. The switch bench printed a gate lift of 0.926 V
there, against 1.031 V for the schematic at the same corner, where the resistance is 143.5 ohm.
The drawn gate net (eight fingers, their wiring and the shield that keeps it off the input track)
shares the boost capacitor's charge, and with bcs the 276 fF capacitor is at its smallest, so the
gate lifts less and the switch, whose threshold with body effect at 0.9 V input is near 0.77 V,
loses a large part of its overdrive.

The fix enlarges the boost capacitor from 13.5 to 18 um square (276 to 490 fF) in the schematic
and in the layout (`BOOST_SIDE` in `layout/mdac.py`); the cell grows from 1646 to 1911 um2. The
extracted switch bench then gives (`signoff sim corners/crossed.toml switch --corner ...`,
2026-12-20):

| corner | tt | ss | ff | ss_hot | ss_bcs | ff_wcs | sf | fs | ff_cold_low | ff_hot_low |
|---|---|---|---|---|---|---|---|---|---|---|
| Ron, 0.3 to 0.9 V, ohm | 117.5 | 147.9 | 104.0 | 153.4 | 161.0 | 99.7 | 123.8 | 111.3 | 121.3 | 127.8 |
| gate lift, V | 1.075 | 1.030 | 1.116 | 1.030 | 1.008 | 1.140 | 1.076 | 1.073 | 1.006 | 1.006 |

The gate's 99% settling after turn-on stays between 0.64 and 1.12 ns.
