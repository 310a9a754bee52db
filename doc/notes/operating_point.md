# Whole-stage operating point

The first settling and whole-stage runs stopped before the transient started. Gmin stepping
and source stepping both failed, and the node voltages went to NaN. Every cell converged on
its own, and so did a whole half, so the trouble was the bench.

The clock started low, so the operating point was taken in p2. There the summing nodes, the
CMFB sense node and the next stage's load capacitors hang on capacitors and switch junctions
alone, with no DC path. Newton's method sent such a node far off, and a device model returned
NaN from there.

We now start both transient benches in p1 (the clock starts high), give every node a path to
ground with `rshunt`, and reset the next stage's load capacitors to vcm in p1 through a
bootstrapped switch, as its own amplify phase would. With 1 Tohm the operating point was found
at tt and ff but not at ss, 0 C, in either bench. With 10 Gohm source stepping finds it at ss
too. A 10 Gohm path on the 700 fF summing node has a time constant of 7 ms and moves it by
about 4 uV over one amplify phase, so it does not touch the figures.
