# Bias start-up

The beta multiplier in `bias` has two stable states, the working point and zero current. The
start-up circuit (`MSU1` to `MSU3`) pulls the PMOS gate `vp` down while the NMOS diode `vn` is
low, and lets go once `MN1` conducts. The first start-up bench ramped the supply in 1 us and
could not tell whether that circuit works. With `MSU3` deleted it still read 0 us at tt, settled
at 1.03 us with 19.7 uA, because the fast edge couples `vp` and `vn` far enough apart to start the
loop on its own.

## What the bench does now

`startup` holds two copies of the bias cell, each loaded with two OTAs and their CMFB cells, in
one 120 us transient:

- The ramp copy sees its supply rise from 0 to VDD in 100 us (12 mV/us), too slow to couple
  anything.
- The held copy has its supply at VDD from the start, and `.ic` holds `vp` at VDD and `vn` at
  0 V, the zero-current solution, while the operating point is found. The transient releases
  them at t = 0, so the cell can leave that state only through its start-up circuit or leakage.

Each copy's delay runs from the supply at 95% (t = 0 for the held copy) to the last moment
either OTA current is more than 2% from its final value. The bench prints both
(`delay_ramp_us`, `delay_zero_us`) and the worse as `delay_us`, which the `startup` row judges.
A copy whose current is under 5 uA at the end, or still outside the band in the last 5 us,
reads 1000 us. The held copy's current at t = 0 is printed too (`ibias_zero_start_ua`, 4 pA to
1.2 nA over the corners), and above 0.1 uA the run fails, since the hold would then show
nothing. A run takes about 6 s.

## Figures

Schematic, `signoff sim signoff/haysplit.toml startup --corner tt|ss|ff`, 2026-12-20:

| corner | temp | delay_ramp_us | delay_zero_us | supply_for_2pct_v | current at 1.0 V | final current |
|---|---|---|---|---|---|---|
| tt, 1.20 V | 0 C | 0.04 | 0.07 | 1.139 | 92.8% | 18.2 uA |
| tt, 1.20 V | 70 C | 0 | 0.07 | 1.135 | 93.1% | 22.3 uA |
| ss, 1.14 V | 0 C | 0.48 | 0.07 | 1.088 | 94.3% | 15.9 uA |
| ss, 1.14 V | 70 C | 0.15 | 0.07 | 1.084 | 94.6% | 19.4 uA |
| ff, 1.26 V | 0 C | 0 | 0.06 | 1.188 | 91.6% | 20.9 uA |
| ff, 1.26 V | 70 C | 0 | 0.07 | 1.187 | 92.0% | 25.7 uA |

From the zero-current state the start-up circuit brings the current within 2% in about 70 ns at
every corner.

## Without the start-up device

The planted fault `tests/faults/bias_no_startup.patch` removes `MSU3`. Schematic, same command
on a patched copy, 2026-12-20:

| corner | temp | delay_ramp_us | delay_zero_us | row |
|---|---|---|---|---|
| tt | 0 C | 0 | 18.8 | fails |
| tt | 70 C | 0 | 1.05 | passes |
| ss | 0 C | 0.50 | 95.0 | fails |
| ss | 70 C | 0.17 | 3.44 | passes |
| ff | 0 C | 0 | 4.28 | passes |
| ff | 70 C | 0 | 0.41 | passes |

So the `startup` row fails with the fault, at tt and ss, 0 C. Note that even without `MSU3` the
cell leaves the zero-current state on its own in the model, slowly when cold and within a
microsecond when hot. At very low current both branches work in weak inversion, where the
resistor drop is negligible and the loop gain is K = 8, so the zero state is unstable and
leakage alone starts it. The ramp copy starts this way without the fault too. A real part
could sit much longer on less leakage, which is why the held copy, not the ramp, is the one
that shows the start-up device at work.

## Supply dependence at the slow corner

At ss, 0 C the current comes within 2% of its final value only above 1.088 V, 52 mV under the
lowest supply. This is a slope, not a headroom edge. The current at 1.0 V is still 94.3% of its
value at 1.14 V. A DC sweep of the same circuit (one bias cell with two OTAs and their CMFB
cells, ss, 0 C, wcs resistors and capacitors, ngspice by hand, 2026-12-20) reads 15.02 uA at
1.0 V, 15.94 uA at 1.14 V, 16.63 uA at 1.26 V and 16.84 uA at 1.3 V, about 6 uA/V or 0.4% per
10 mV. The curve has no knee above about 0.75 V and falls quickly only below 0.7 V (12.3 uA at
0.70 V, 8.8 uA at 0.60 V), so there is more than 0.4 V of headroom under the lowest supply.
The slope comes from `MN2` and `MP1`, whose drain-source voltages grow with the supply while
those of their diode partners `MN1` and `MP2` stay put, so their finite output resistance
unbalances the loop. It moves the OTA currents by about 4% from 1.14 to 1.26 V and costs the
ramp delay 0.48 us of the 5 us allowed. We left the cell as it is. Cascoding `MN2` and `MP1` would flatten the slope if a
later block needs a steadier current.
