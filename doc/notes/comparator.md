# Comparator design notes

These are the failures we met while sizing the comparator, with their causes and fixes.
All figures are from the schematic. Offsets come from `benches/comparator.sp`, whose references
arrive through 10 ohm and a refmux, and whose inputs see 50 ohm and 700 fF.

## Offset that followed the previous decision

The first cut drove a NAND set-reset latch straight from the StrongARM outputs `on` and `op`.
It showed a systematic offset of 6.7 mV at the zero threshold at tt, where the circuit is symmetric.
The gate load that each NAND puts on its input depends on the latch state, because one of the
two stacked NMOS devices is on and the other is not. The bench clears q before every test strobe,
so the latch was always in the same state and `on` always saw the heavier load.
We now buffer `on` and `op` with one inverter each, whose input is in the same state on both sides
during reset, and use a NOR latch behind them. The zero-threshold offset dropped to 0.01 mV.

## Kickback at the outer thresholds

With an 8 um tail switch, the outer shifted threshold (references at 0.7875 and 0.4125 V) was
28 mV high at tt. During reset the shared source node floats up to about the highest gate voltage.
When the tail switch closes it falls by 0.5 to 0.9 V, and the input devices draw their channel charge
from their gates. At the outer threshold only the high devices (vinp and refp) turn on. The input,
behind 50 ohm and 700 fF, dips by several millivolts for a few hundred picoseconds, while the bench
reference behind 10 ohm barely moves. A smaller tail limits the current, so the source node falls
more slowly and less charge is drawn while the comparator decides. Tails of 8, 4, 2 and 1 um gave
16, 13, 9 and 5 mV at tt in the first sized version. The tail also carries the latch current, and
a weak tail makes regeneration slow, so the final tail is 3 um. This shift is systematic and depends
on the source impedances that the comparator sees, so the bench figure is not the threshold error in
the sub-ADC. The sub-ADC bench measures that.

## Offset sigma above the limit

The first sized version had 10 um2 input devices and a 3 um / 0.3 um NMOS latch pair.
Forty samples at tt gave a sigma of 5.9 mV at the outer threshold and 3.5 mV at zero.
Growing only the input devices (18 and then 24 um2) did not help (4.2 and 4.6 mV), so we fitted
each sample's offset against its devices' drawn `delvto`, `factuo` and `l`.
At the outer threshold the input devices refer at about 2 mV per mV, as expected, but the NMOS
latch pair refers at about 0.9 mV per mV and the PMOS latch pair at about 0.6 mV per mV.
The gain in front of the latch is small when only one input pair conducts, so the latch devices
matter nearly as much as the inputs. The 2 nm dL term of the inputs added about 1 mV.
Making the latch pairs long (L = 1 to 1.5 um) then made regeneration so slow that `on` and `op`
sat near mid-rail for a nanosecond, and the mismatch of the small buffer inverters decided instead.
The latch pairs are now wide at L = 0.5 um (NMOS 24 um, PMOS 16 um), the buffers are skewed to trip
low, and the input devices have L = 1.25 um at 30 um2, which keeps their load near 50 fF.

## Ladder taps pulled by 250 mV

In the first sub-ADC run every tap fell by up to 250 mV when the comparators were strobed and rose
by as much when they reset, because the channel charge of the reference devices is drawn and then
returned. All taps move together, so they recover through the whole ladder, with a time constant
of about 12 ns. At the next strobe they were still about 8 mV high, and most thresholds moved by
more than 8 mV. The comparator now resets itself about 3 ns after the strobe (`en` is clk gated by
clk delayed through six slow inverters), while the set-reset latch holds q through the rest of p2.
The charge comes back before the ladder has moved much, and the taps then have 95 ns to settle.
In a short tt run the taps were within 0.2 mV of their ideal values before each strobe.

## Thresholds moved by the kickback during the decision

Even with settled taps, every threshold but the zero one in the shifted mode stayed more than 30 mV
from its ideal value at tt. While a comparator decides, its reference gates draw their channel charge
through the refmux gates from 75 fF tap capacitors, and a tap dipped by up to 270 mV. The inputs,
held by 50 ohm and 700 fF, dip by 10 to 65 mV at the same time. We now put about 400 fF of MIM on
each refmux output. That left the thresholds about 20% closer to zero than ideal, as the sub-ADC
notes describe, because the reference gates still dipped more than the inputs.

The comparator now has its own input network. Each signal input passes an always-on transmission
gate of the same 4/0.13 um devices as the refmux and sees the same 401 fF on its gate. At a
threshold the conducting signal gate and the conducting reference gate on the other side of the
StrongARM sit at the same voltage behind the same network, so they draw the same charge and dip
alike. Short sub-ADC runs that probed only the four outer thresholds moved them from about 56 mV
inside to within 6.5 mV of ideal at tt (4 mV steps) and 3 mV at ss (6 mV steps). The gate network
delays the input by its time constant, which the sub-ADC notes give.

## Kickback cancellation devices that overshot

Before the input network we tried to cancel the charge at the references instead. A dummy NMOS of
L = 1.25 um on refp and on refn, with drain and source on `en`, holds a channel while the comparator
resets and gives its charge back to the gate when `en` rises. With 6, 8 and 12 um dummies every outer
threshold moved more than 18 mV outwards at tt, and with 3 um they landed at -327.5, 327.5, -253 and
above 393 mV (ideal -312.5, 312.5, -250 and 375 mV). The dummy gives its charge back as soon as `en`
rises, while the input devices draw theirs later as the tail falls, so the references are pushed up
at the start of the decision. The result depends on that race and on the dummy width, and it was
lopsided between the two ends. We dropped the dummies for the matched input network.

## Input network and the comparator bench

With the input network in place, 40 samples at tt give an offset sigma of 2.27 mV at the outer
shifted threshold and 1.92 mV at zero, and the decision takes 1.40 ns at tt (1.33 ns at the outer
threshold) and 1.69 ns at ss. The references in the bench now come through a refmux as well, so these
figures are not directly comparable with the earlier 3.87 mV, which was taken with 10 ohm references.
At ss the nominal zero-threshold offset reads 5.7 mV. We think this is the bench and not the
comparator: the step that clears q ends 6.5 ns before the measured strobe, and near 0.6 V the input
gates lag by about 3.3 ns at ss, so a few millivolts of that step are still on the gates. The locked
offset row is judged at tt, where the lag is 0.6 ns. Moving the second strobe later would remove it,
at the cost of longer runs, and has not been run yet.

## Hold network on all four gates

The sub-ADC bench with its real input load showed that the always-on input network was matched
only while nothing recovered during the decision. At ff the transmission gates let the signal gate
recover from the stiff input while the reference gate recovered from a ladder tap that sagged under
the same charge, and the lowest shifted threshold read 8.5 mV inside (the waveforms are in the
Sub-ADC notes, Thresholds compressed at the fast corner). All four gates now sit on 401 fF behind
4/0.13 um transmission gates that conduct while clk is low and open at the strobe, the NMOS driven
by clkb and the PMOS by clk. The NMOS gates share clkb with the tail's enable, so they are off
before the tail turns on. The two
reference gates get the same network as the signal gates, so the refmux output and its 401 fF now
only feed the hold capacitor while the comparator tracks. At a threshold the two conducting gates
start from the same voltage on equal floating nodes, so their dips match at every corner and for
any source impedance.

Forty samples at tt (`signoff sim signoff/haysplit.toml comparator --corner tt --samples 40`,
2026-12-20, schematic) give an offset sigma of 2.31 mV at the outer shifted threshold and 1.63 mV
at zero, against 2.27 and 1.92 mV with the always-on network. The hold costs some speed, because
clkb now also drives the four NMOS gates of the hold network and the held gates sag through the
decision instead of recovering. Single runs of the comparator deck with each corner's models and
no mismatch (2026-12-20) gave the following.

| corner | decision, before | decision, with the hold | outer offset, before | outer offset, with the hold |
|---|---|---|---|---|
| tt | 1.40 ns | 1.43 ns | 2.29 mV | 1.54 mV |
| ss, 0 C, 1.14 V | 1.69 ns | 1.76 ns | 1.74 mV | 4.04 mV |
| ff, 70 C, 1.26 V | 1.43 ns | 1.58 ns | 3.18 mV | 0.33 mV |

At tt p2 rises about 1.3 ns after the strobe, so even the ss decision lands only about half a
nanosecond into the 3 ns in which the DAC must settle, but ff now also sits above the 1.5 ns we
aimed for. With a three times wider clkb inverter the same nominal runs gave 1.54 ns at ff and
1.70 ns at ss, so most of the loss comes from the sagging gates. That inverter is not in the
schematic, since its offset samples and sub-ADC runs have not been made.

The hold networks also load the strobe. Each comparator now puts four 4/0.13 um PMOS gates on clk,
about 30 fF, so the twelve comparators on p1eb add about 350 fF. In the shortened ff sub-ADC runs
(phase generator driving twelve comparators and two top-plate switches, no wiring) the 10 to 90%
rise of p1eb went from 77 to 142 ps. The phase generator bench still loads p1eb with its estimated
300 fF, and it has not been run with the larger load, nor at ss, where the edge will be slower. The nominal offsets at ss in this bench (4.0 mV outer and 10.5 mV at zero, from 1.7 and
5.7 mV) grew for the reason given above for the zero threshold. The bench leaves the gates only
about 7 ns to track after the first strobe, and near 0.6 V the transmission gates have a time
constant of about 3.3 ns at ss, now on the reference gates as well. In the sub-ADC the gates
track through the whole of p1, and the thresholds at ss stay within 1.5 mV of ideal.

The whole-stage bench at tt (`signoff sim signoff/haysplit.toml full --corner tt`, 2026-12-20,
schematic) gives 0.87 LSB of error with the hold networks and 1.42 mW. The same deck with the
previous comparator, run by hand on the same day, gives 0.53 LSB. Both are within the 4 LSB of the
row, but the growth is not explained yet. The slower p1eb edge, which also opens the top-plate
switches at the sampling instant, is the first suspect. A separate strobe buffer for the
comparators would take that load off the sampling clock.

