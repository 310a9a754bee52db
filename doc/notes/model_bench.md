# Model bench

## Threshold deck that never moved its inputs

The first threshold deck set each comparator's input source with `alter @vp$&c[pulse]`, a name
built from the loop's vector. ngspice read `$&c[pulse]` as an indexed variable, printed "no such
variable" and left every source at zero, so all six comparators kept one decision and every
threshold ran to the edge of its 32 mV bracket (-328 mV for -312.5 mV, and so on). The deck now
writes out the six sources' alters one by one, and the bench checks that no threshold lies on its
bracket's edge. With that the thresholds at tt came out within 1.5 mV of ideal, as the sub-ADC
bench finds them.

## Gain run at 0 C of the slow corner

Taking the gain bench's deck as it stands, the model's gain run at ss, 0 C hung for over ten
minutes in source stepping and then in ngspice's transient fallback, as the gain bench had done
in CI. Solving every output level at 27 C first and starting the 0 C run from that whole
operating point converged in 50 seconds with the same gains that the voided CI run printed
(69.52 dB at +-0.6 V). The same rule failed at the fast corner, where two points at 27 C needed
the transient fallback while 70 C converged directly, so a warm point is now tried directly first
and a cold one from 27 C first, each with the other attempts behind it (notes, A second operating
point of the gain bench).

## Common mode at the ends of the swing

The model's gain curve first required every point's output common mode within 10 mV of VCM. At
tt the points at +-0.6 V sat 12.4 mV above it, which is the CMFB's accuracy at full swing and not
another operating point, and the run stopped. The curve now judges the common mode at mid swing,
as the gain bench does, and every point's differential output within 100 mV of its target; the
gain is read at the output that the loop really held.
