# Whole-stage run that stopped at ff

The whole-stage run at ff stopped 900.9 ns into the transient with "timestep too small" and
"trouble with node vrefp", at the edge where p2 ends and p1 begins. We reran that run on the
circuit as it was then (ff, 1.2 V, 70 C, reltol 1e-3, 10 Gohm node shunts) and it stopped at the
same instant. The node is no real trouble spot: VREFP sits behind 10 ohm on 4 pF of decoupling,
and its largest step at that edge is a few millivolts.

The same run on the circuit with the OTA's two output sinks made identical (48u/0.5u with eight
fingers each, design review C3) converted all 28 conversions at ff with 0.68 LSB, the solver
tolerances unchanged. That fix is the only difference between the two runs. With unequal sinks
the two outputs reach the p1 short at different levels, so the short's current pulse is larger,
but we did not isolate the mechanism further, since the circuit fault that produced the odd
waveform is gone. The tolerance that holds the residue to a tenth of a backend LSB (reltol 1e-3)
is kept, and the shorter whole-stage run of today converts at ff as well (see the overview).
