# Sub-ADC notes

The sub-ADC of one half is `spice/subadc.sp`: one ladder, six refmux cells and six comparators.
`benches/subadc.sp` finds every threshold of one half in both modes by bisection, and prints each
threshold, the worst distance from ideal over both modes and the threshold budget described below.
Its figures are from the schematic.

The bench loads the input as the macro does. Both halves' sub-ADCs sit on the input, the other half
always in the opposite mode, and so do both halves' sampling networks (input bootstrap switches,
capacitor arrays and top-plate switches to `vcmi` from the bias cell). The input comes through
50 ohm per side with 200 ps edges, the references through 10 ohm onto the ladders' own decoupling,
and the clock through 50 ohm into the phase generator, whose p1eb strobes the comparators. Where
the MDAC would take its bottom plates to the references in p2, they keep the sampled input here.

The search runs in one transient per run. The deck stops 8 ns after each strobe, reads the comparator under
test, and moves the input 2 ns later, in p2, to the middle of that threshold's remaining interval.
The thresholds of a run take turns, so the input jumps by 125 to 250 mV from one conversion to the
next as a real signal may. Each is printed as the middle of its last 1 mV interval. The first
version found all twelve in one run of 73 conversions, from 64 mV intervals and six decisions
each; the split into four runs is described under the run time below. A threshold that ends on
either edge of its interval fails the run.

## Thresholds compressed by kickback

The first full runs put the thresholds about 20% closer to zero than their ideal values at tt,
symmetrically (plain -256.5, -147.5, -46.5, 46.5, 147.5 and 256.5 mV against -312.5 to 312.5 mV,
with 8 mV steps), and nearly the same at ss. While a comparator decides, the gates that conduct draw
their channel charge from the node that drives them. The inputs were held by 50 ohm and 700 fF,
while each reference gate sat on 400 fF behind a transmission gate and a ladder tap, so the conducting
reference dipped more than the conducting input. At the outer thresholds the low pair is nearly off,
so the comparator weighs the two high gates against each other and their difference in dip goes
straight into the threshold. The error came from the charge balance, not from the weak gates at ss.

The fix gives the signal inputs the same network as the references. Inside the comparator each input
passes an always-on 4/0.13 um transmission gate onto 401 fF, exactly like a refmux output. At a
threshold the high signal gate and the high reference gate sit at the same voltage behind the same
network, so they dip alike, at every corner. The full bench now gives the following.

| threshold (ideal, mV) | tt | ss, 0 C, 1.14 V |
|---|---|---|
| plain -312.5 | -304.5 | -312.5 |
| plain -187.5 | -187.5 | -187.5 |
| plain -62.5 | -62.5 | -62.5 |
| plain 62.5 | 62.5 | 62.5 |
| plain 187.5 | 187.5 | 187.5 |
| plain 312.5 | 304.5 | 312.5 |
| shifted -250 | -242 | -250 |
| shifted -125 | -125 | -125 |
| shifted 0 | 0 | 0 |
| shifted 125 | 125 | 125 |
| shifted 250 | 242 | 250 |
| shifted 375 | 375 | 375 |

The bench steps by 8 mV, so each figure is the middle of an 8 mV interval. At tt the outer plain
thresholds and the shifted thresholds at -250 and 250 mV sit one step inside. The common kick of all
comparators still leaves the taps 1.7 mV (tt) and 1.9 mV (ss) from their ideal values just before
the last strobe. We did not try a larger capacitance on the refmux outputs alone. By the
charge-over-capacitance estimate, 56 mV at 400 fF needs about 1.6 pF for 15 mV, which would slow a
mode change four times.

## Input delay of the gate network

The input network delays the signal gates. With a 1 mV/ns ramp on one input, the gate lags it by
0.27, 0.63 and 0.56 ns at 0.45, 0.6 and 0.8 V at tt, and by 0.59, 3.3 and 0.75 ns at ss, 0 C,
1.14 V, where both gates are weak near mid-rail. A full-scale sine at 1 MHz moves by up to 3.1 mV/ns
differentially, so near the zero crossing at ss a comparator sees the input up to about 10 mV late.
That sits within the 62.5 mV that the inner thresholds tolerate. At the lowest shifted threshold
(-250 mV, gates near 0.48 and 0.73 V) the lag is below 0.8 ns and the error about 2 mV.

The comparators also load the input more. Each input carries 401 fF behind its gate, so six
comparators add about 2.4 pF per side per half, and twelve about 4.8 pF. The threshold bench now
carries both halves' comparators and sampling networks on the input.

## Reference settling after a mode change

The transmission gates pass 0.4 to 0.8 V with little overdrive at ss, 0 C, 1.14 V. Even so, with
the 400 fF on each output, every refp and refn was within 0.14 mV of its new tap at the first
strobe after a mode change (0.03 mV at tt), about 49 ns after the mode bits moved.
These figures come from the earlier stepping bench, before the comparators' reference gates got
their own 401 fF, which doubles the load that a refmux output charges while it tracks. The
bisection bench does not print them, and the settling has not been measured again since.

## Thresholds compressed at the fast corner

With the matched input network, the earlier stepping bench (700 fF per input, 8 mV steps) still
pulled the outer thresholds inward at ff, 1.26 V, 70 C: plain -288.5, -171.5, -54.5, 54.5, 171.5
and 288.5 mV, shifted -226, -109, 0, 109, 226 and 359 mV. The lowest shifted threshold sat 24 mV
inside, against the 25 mV it tolerates. A shortened copy of the new bench, which bisects only that
threshold at ff with the real input load (ngspice on the bench's circuit, reltol 1e-4,
2026-12-20), gives -241.5 mV for the same circuit, 8.5 mV inside, and -247.5 mV at tt. With the
18.1 mV of offsets counted in the threshold budget below, the ff figure would have reached 26.6 mV.

The cause is the recovery of the gates while the comparator decides. At the lowest shifted
threshold the conducting gates are the signal gate on `inn` and the reference gate on `refn`,
both near 0.725 V. Both dip as the tail falls, and both recover through their 4/0.13 um
transmission gates during the decision. The signal gate recovers from the input, which holds
still behind 50 ohm and several picofarads. The reference gate recovers from ladder tap t12, which
has only 75 fF and is pulled down by the very charge it supplies. In that run, with the input at
-241 mV, the signal gate fell to 0.617 V 0.6 ns after the strobe and was back at
0.632 V at 1 ns, while the reference gate fell to 0.594 and then 0.577 V, following the tap down
from 0.726 to 0.579 V. The input itself did not move. The reference side is weaker by 23 to
55 mV during the decision, so the comparator trips with less input than the references ask for.
The transmission gates conduct best and the channel charge is largest at ff, which we take to be
why the error was largest there. We did not look at the waveforms at tt or ss.

We fixed it in the comparator by turning its input network into a hold network on all four gates.
Each gate, the two signal gates and now also the two reference gates, sits on 401 fF behind a
4/0.13 um transmission gate that conducts while clk is low and opens at the strobe. During the
decision the four input devices draw their charge from four equal floating nodes, and at a
threshold the two conducting gates start from the same voltage, so they dip alike whatever drives
them. The charge comes back when the comparator resets a few ns later, and the gates track again
from the next p1. In the same shortened run with the hold network the held signal and reference gates of that comparator ended
within 0.2 mV of each other after the reset, the refmux output followed its tap within 0.1 mV
through the decision, and tap t12 moved by less than 4 mV. The lowest shifted threshold moved
from -241.5 to -249.5 mV at ff (reltol 1e-4, and the same with 1e-3, which the bench uses). The hold also keeps the
kick of the MDAC's sampling switches, which opens 0.5 ns after the strobe, off the decision.

The full bench gives the following with the hold network.

| threshold (ideal, mV) | tt | ss, 0 C, 1.14 V | ff, 70 C, 1.26 V |
|---|---|---|---|
| plain -312.5 | -312 | -312 | -312 |
| plain -187.5 | -188 | -187 | -187 |
| plain -62.5 | -63 | -63 | -62 |
| plain 62.5 | 63 | 63 | 62 |
| plain 187.5 | 188 | 188 | 187 |
| plain 312.5 | 313 | 313 | 312 |
| shifted -250 | -249.5 | -249.5 | -249.5 |
| shifted -125 | -125.5 | -125.5 | -124.5 |
| shifted 0 | -0.5 | -0.5 | 0.5 |
| shifted 125 | 125.5 | 125.5 | 124.5 |
| shifted 250 | 250.5 | 250.5 | 249.5 |
| shifted 375 | 374.5 | 374.5 | 374.5 |
| worst distance from ideal | 0.5 | 1.5 | 0.5 |

Each figure is the middle of the last 1 mV interval, so a threshold on its ideal value reads
0.5 mV off. These come from `signoff sim signoff/haysplit.toml subadc --corner tt` (and ss, ff),
run on 2026-12-20 on the schematic. A run took 18.5 minutes at tt, 17 at ss and 17.7 at ff on one
core, with other simulations sharing the machine, which is more than twice the 8 minutes planned
for this bench. About 14 s go into each conversion and about 40 s into the two operating points.
In a rusage run of a 200 ns slice, nine tenths of the time went into loading the matrix, that is
into the transistor models of both sub-ADCs, the six bootstrap switches and the phase generator.

The bench now splits that search over four runs at each corner, set by two deck parameters: the
mode, and the lower or upper three thresholds of it. Each threshold starts from a 32 mV interval
around its ideal value and takes five decisions, so it still ends known to 1 mV, and the run takes
one warm-up conversion and 15 more. A threshold more than 16 mV from ideal ends on an edge of its
interval, and the run then prints no figure and fails. At tt the four runs found the same
thresholds as the single run above and took about 4 minutes each, eight simulations sharing the
machine (`signoff sim signoff/haysplit.toml subadc --corner tt`, 2026-12-20). The threshold
budget is printed by the run that finds the lower shifted thresholds. Each run holds one mode, so
the bench no longer decides right after a mode change as the single run did; the whole-stage run
still changes both modes in mid-p2 and converts on after it, and the reference settling after a
mode change has not been measured since the comparators' reference gates got their hold network
(see above).

## Threshold budget

The lowest shifted threshold bounds the bottom segment of the shifted mode, whose residue reaches
0.5 V + 4e for a threshold error e, and the OTA is linear to 0.6 V. The row `threshold_budget`
adds the systematic error of that threshold from the bisection, three times the comparator offset
sigma and three times the OTA's offset sigma referred to the stage input, against 25 mV. The bench
computes both sigmas at its own corner. The comparator's is taken at the specification's 4 mV,
since one run holds a single mismatch draw. The OTA's comes from Pelgrom with the kit's Avt and the
device areas and transconductances of an operating point of the OTA in its amplify configuration
(the amplify-phase circuit that the gain, loop and noise benches share). It counts the input pair
and the first-stage loads through gm7/gm1 and leaves out the cascodes and the second stage, which
sit behind the first stage's gain. The residue sees the OTA offset divided by the feedback factor
(0.2), and the stage input a quarter of that, so the input-referred sigma is 1.25 times the OTA's.

| corner | lowest shifted threshold error | comparator sigma | OTA sigma at the stage input | threshold_budget |
|---|---|---|---|---|
| tt | 0.5 mV | 4 mV | 2.02 mV | 18.6 mV |
| ss, 0 C, 1.14 V | 0.5 mV | 4 mV | 2.02 mV | 18.6 mV |
| ff, 70 C, 1.26 V | 0.5 mV | 4 mV | 2.03 mV | 18.6 mV |

The OTA's part is nearly the same at every corner because its input pair (32/0.4 um, 1.54 mV for
the pair) dominates and the loads add only gm7/gm1 = 0.54 times their 0.90 mV at tt. Three sigma
of OTA offset is then about 6 mV at the stage input, which leaves the systematic error about 7 mV
of the 25 mV.

Those figures read the operating point through the OTA's device names. Once the MDAC was drawn,
the extracted OTA had none, and the bench stopped in CI. It now takes gm7/gm1 as 1, above the 0.54
that the schematic gave, with the same device areas, so the OTA's part is 2.23 mV at the stage
input and the budget 19.2 mV at tt, ss and ff (`signoff sim signoff/haysplit.toml subadc --corner
tt,ss,ff`, 2026-12-20, with the drawn MDAC's sampling network on the input). The thresholds
did not move: 0.5, 1.5 and 0.5 mV of worst error, 0.5 mV at the lowest shifted threshold.
