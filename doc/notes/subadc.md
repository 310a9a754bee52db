# Sub-ADC notes

The sub-ADC of one half is `spice/subadc.sp`: one ladder, six refmux cells and six comparators.
`benches/subadc.sp` steps the input across each threshold in 8 mV steps, first in the plain mode
and then in the shifted mode, and prints every threshold it finds, the supply and ladder currents,
and the reference errors. Its figures are from the schematic.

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

The comparators also load the input more. Each input now carries 401 fF behind its gate, so six
comparators add about 2.4 pF per side per half. The bench still loads each input with 700 fF for the
MDAC and the other half, which counts the other half's comparators at their old 50 fF each.

## Reference settling after a mode change

The transmission gates pass 0.4 to 0.8 V with little overdrive at ss, 0 C, 1.14 V. Even so, with
the 400 fF on each output, every refp and refn was within 0.14 mV of its new tap at the first
strobe after a mode change (0.03 mV at tt), about 49 ns after the mode bits moved.

## Thresholds at the fast corner

With the matched input network, the fast corner (ff, 1.26 V, 70 C) still pulls the outer
thresholds inward: plain -288.5, -171.5, -54.5, 54.5, 171.5 and 288.5 mV, shifted -226, -109, 0,
109, 226 and 359 mV, so the worst is 24 mV inside against the 25 mV that the lowest shifted
threshold tolerates. The tt and ss runs stay within 8 mV. We have not found the cause yet; the
tap error before the strobe is the same 1.6 mV as at tt, so the ladder's recovery is not it.
The row `subadc_thresholds` holds every corner to 25 mV.
