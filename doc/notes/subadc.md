# Sub-ADC notes

The sub-ADC of one half is `spice/subadc.sp`: one ladder, six refmux cells and six comparators.
`benches/subadc.sp` steps the input across each threshold in 8 mV steps, first in the plain mode
and then in the shifted mode, and prints every threshold it finds, the supply and ladder currents,
and the reference errors. Its figures are from the schematic.

## Thresholds compressed by kickback

At tt the thresholds come out about 20% closer to zero than their ideal values, symmetrically
(plain -256.5, -147.5, -46.5, 46.5, 147.5 and 256.5 mV against -312.5 to 312.5 mV, with 8 mV steps).
The zero threshold of the shifted mode is exact. While a comparator decides, the gates that conduct
draw their channel charge from the node that drives them. The inputs are held by 50 ohm and 700 fF,
while each reference gate sits on 400 fF behind a transmission gate and a ladder tap, so the
conducting reference dips more than the conducting input. Without the 400 fF the errors were larger
than 30 mV and in the other direction for some comparators. More reference capacitance would move the
thresholds closer, but it also slows the ladder's recovery from the common kick of all comparators,
which already leaves about 1.8 mV on the taps at the next strobe. The lasting fix is a front end
that draws less gate charge from the references, which changes the comparator's architecture.

The slow corner (ss, 1.14 V, 0 C) gives nearly the same thresholds (plain 264.5, 147.5 and 46.5 mV
in magnitude, shifted -202, -93, 0, 93, 202 and 327 mV), so the error comes from the charge balance
and not from the weak transmission gates.

## Reference settling after a mode change

The transmission gates pass 0.4 to 0.8 V with little overdrive at ss, 0 C, 1.14 V. Even so, with
the 400 fF on each output, every refp and refn was within 0.14 mV of its new tap at the first
strobe after a mode change (0.03 mV at tt), about 49 ns after the mode bits moved.
