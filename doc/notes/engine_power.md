# Trim engine: power

The power budget gives the trim engine 0.3 mW, counted only while it trims (Architecture,
Budgets). The first engine through the flow drew 3.09 mW at the flow's slow corner (1.08 V,
125 C) and 4.68 mW at its fast one, with every data input toggling 0.2 per cycle (flow run of
the CI run of 2026-12-21, commit 458fd27), and it drew that all the time: its 1,693 registers
and about 400 clock buffers were clocked every cycle, during a trim or not. With it the macro
would have drawn about 4.5 mW while converting, above the specification's 2.8 mW.

Cause: no register of the engine was gated. The sub-cell store, most of the registers, holds
26 sub-cells of sums and counts and 13 cell ranges, and a conversion writes one of them; yet
every one of them was clocked every cycle and held its value through an enable multiplexer.

Fix, in three steps, each run through the flow by `flow/run.sh` on 2026-12-21 (figures at the
slow corner; the flow's timer carries the input activities through the logic, see the page
Trim engine hardening):

| engine | gates | power through a trim | power between trims |
|---|---|---|---|
| no gates (CI run of 458fd27) | none | 3.09 mW | 3.09 mW |
| one gate for all but the pin watch, one for the store | 2 | 3.26 mW (both gates held open) | 0.165 mW |
| a gate for each sub-cell's S_a, S_b and count and each cell's range, one shared write bus | 92 | 2.15 mW | 0.334 mW |
| the same, the store's gates fed from the run gate's clock | 92 | 2.11 mW | 0.214 mW |

Through a trim the run gate is open and each store gate one cycle in 26 or 13. The third step
left 92 gate latches on the free-running clock, which cost more between trims than the two gates
of the second; fed from the run gate's clock (fourth step) they stop with it. The engine's bench
gives the estimator's coefficients bit for bit after each step, with the same conversion counts.

The fourth step does not stand: its route ended with two nets over the fanout limit in every
run, since the diodes that the antenna repair after routing puts on the long write bus are
loads, while the third step's route ended clean (page Trim engine hardening, runs 7 to 12). The
engine is therefore the third step's: 2.15 mW through a trim and 0.334 mW between trims.

What remains: 2.15 mW through a trim is seven times the budget's 0.3 mW, so for the 160 us of a
trim the macro draws about 3.6 mW (the analog stage's 1.46 mW at typical and the engine's
2.15 mW at the flow's slow corner, since the flow times and powers its slow and fast corners
only). The budget counts the engine only while it trims; between trims its 0.334 mW brings the
macro to about 1.8 mW, inside the specification's 2.8 mW. The trim figure rests on the flow's
assumed activity of 0.2 on every input and its spread through the logic, not on a trim's own
switching; annotating the switching of the engine bench's trims would give a truer figure, and
has not been done.
