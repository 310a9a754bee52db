# Common mode at start-up

In the first settling run the OTA outputs sat at 1.19 V common mode through four conversions
and only amplified in the fifth, and the first whole-stage run lost its first two conversions
the same way. The CMFB sense node has no DC path, so the operating point left it wherever the
1 Tohm shunts put it. The switched capacitors then move it by about 0.3 of its error per
cycle, which takes about ten cycles from a rail.

A real part gets the same start after power-up, and ten cycles are 1 us, so we left the circuit
alone. Both benches now start the sense node near its settled level with `.ic` (0.39 V, a little
above vcmref) and run warm-up cycles before the first measured conversion: four in `full`
and six in `settling`.
