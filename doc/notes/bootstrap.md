# bootstrap: sizing misses met on the way

## Too little margin with 1.0 um fingers
The first cut had 1.0/0.13 um fingers and a 218 fF boost capacitor. At ss, 0 C and 1.14 V the eight fingers measured 195 ohm at in = 0.9 V in the switch bench, only just under the 200 ohm budget. The overdrive is thinnest at 0.9 V, where body effect raises the threshold most. We widened the fingers to 1.2 um and the capacitor to 276 fF (13.5 um square). The same bench now gives 148 ohm at 0 C and 154 ohm at 70 C. Once the switch was drawn, the gate wiring took more of that charge, and the capacitor is now 490 fF (18 um square; see the note on the bootstrapped switch at the slow corner with small capacitors).

## A longer bottom-plate switch leaks more
We tried MIN at 1.0/0.3 um to cut its off-state leakage from `in` to the grounded bottom plate. At ff, 70 C and in = 0.9 V the leakage rose from 0.66 nA to 4.6 nA instead. The kit's lv NMOS has a lower threshold at 0.3 um than at 0.13 um (reverse short-channel effect), so the longer device is the leakier one. MIN stays at 0.8/0.13 um.

## Charge lost at turn-off
When ck falls, MTOP still conducts until the gate has dropped, because its gate only rises to vdd while the boost node sits at in + vdd. The boost capacitor loses about 50 fC per cycle, and the boost node dips up to 0.5 V below vdd at ff, 70 C for a moment, which brings MPRE's well junction close to forward bias. MPRE restores the charge within the off phase and the cost is about 0.6 uW per cell. We left it, since fixing it needs two more devices in a cell that appears about twenty times in the whole-stage run.
