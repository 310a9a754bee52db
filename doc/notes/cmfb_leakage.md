# Gate current at the CMFB sense node

In the first gain bench the sense node of `cmfb` sat 0.13 V away from its settled value, and the output common mode was 0.14 V high. The node is held only by capacitors, and the gate current of `MC` (about 3 pA at 27 C) and of the closed switch `MS2` (up to 22 pA at ff, 70 C, with 1 V across its gate) flowed through the 100 G holding resistors.

We hold the CMFB capacitors in the benches with 100 M resistors scaled to 75 fF instead. This touches only the common mode, and no differential figure depends on it. The summing-node holders stay at 100 G.

The same current matters in the real switched circuit, where the switched capacitors must carry it back every cycle and the output common mode shifts by the charge per cycle over their capacitance. With an 8 um² `MC`, 0.6 um switches and 40 fF switched capacitors the common mode sat 11 mV low at ff, 70 C. A 4u/1u `MC`, 0.3 um switches with 0.15 um dummies and 60 fF switched capacitors brought a switched-CMFB development bench, with plain transistors standing in for the bootstrap cells, to between 0.3 and 6.1 mV at all six corner and temperature points. That bench was retired once the `settling` bench ran the whole half, which reports the same common-mode error as `cmfb_settling`.
