# Common mode at start-up

The CMFB sense node has no DC path. Its voltage is set only by the charge that the switched
capacitors bring each p2, so after power-up it can sit anywhere between the rails. The first
settling run showed what that costs: the OTA outputs stayed at 1.19 V common mode through four
conversions and only amplified in the fifth, and the first whole-stage run lost its first two
conversions the same way.

## How the loop leaves a rail

With the sense node at 0 V, `MC` is off, `vcmfb` sits near VDD, the OTA loads carry nothing
and the outputs rise to about 1.19 V. With the sense node at VDD, `MC` pulls `vcmfb` down, the
first-stage outputs rise, the PMOS second stage turns off and the outputs fall to 0 V. Either way
the output swing no longer follows the sense node, so the loop has no gain. Each p2 then moves
the sense node by charge sharing alone, by about 9% of its distance to a fixed point near
1.0 V or near -0.2 V (120 fF of switched capacitance against 1.2 pF of `CATT` and 80 fF of sense
capacitors). Once the sense node comes near its working level the outputs leave the rail and
the loop settles linearly, the error falling to about a third each conversion.

## Bench

`cmstart` powers one half from the bias cell and the phase generator, with the next stage's
sampling switch and capacitors on its outputs, converting a zero input. The sense node is the
only node set by `.ic`, at 0 V in the first run and at VDD in the second. Everything else,
the bias included, comes from the operating point with the clock high (p1). The output common
mode is read 40 ns into each p2. The figure is the first conversion after which the common mode
stays within 10 mV of VCM (three conversions in a row confirm it, and the run then stops), the
worse of the two starts. A run without three such conversions by the 25th reads 1000.

Source stepping is set as the only operating-point method, because gmin stepping fails on this
deck after about 30 s and source stepping then finds the same point. Reltol is 2e-3. A tt run
with 1e-3 gave the same counts, with each read common mode within 0.5 mV. A run takes 4 to 5
minutes on one core (figures below).

## Figures

Schematic, `signoff sim signoff/haysplit.toml cmstart --corner tt|ss|ff`, 2026-12-20:

| corner | from 0 V | from VDD | conversions | run time |
|---|---|---|---|---|
| tt, 1.20 V, 27 C | 10 | 15 | 15 | 4.7 min |
| ss, 1.14 V, 0 C | 10 | 15 | 15 | 5.0 min |
| ff, 1.26 V, 70 C | 10 | 15 | 15 | 4.1 min |

The closest call is ss from 0 V, where conversion 10 reads 8.8 mV. At ff the common mode settles
3 to 4 mV above VCM, at tt and ss within about 1 mV.

From 0 V the outputs stay at the upper rail for six conversions, from VDD at 0 V for about ten.
The loop starts at every corner within the 20 conversions allowed, so the circuit is unchanged.
The start from VDD leaves five conversions of margin. A larger share of switched capacitance
would shorten the stuck conversions, but it also loads the OTA outputs in p2, and `CATT` is set
by the loop's ringing (see the note on common-mode loop ringing).

The settling and whole-stage benches still start the sense node at 0.39 V with `.ic` and run
four to six warm-up conversions, because they measure the amplifier, not the start.
