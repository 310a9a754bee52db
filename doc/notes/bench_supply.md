# A second operating point of the gain bench

At ss, 0 C the gain bench's operating point for an output of -0.6 V or +0.3 V landed with the
first stage collapsed to ground (`o1p`, `o1n` and the tail near 5 mV), the loads off (`vcmfb` at
0.85 V) and both outputs at 1.13 V, while only the mid-swing point was checked. The gain printed
for those points was taken at that state. The bench's DC holders keep it, where the switched
CMFB would leave it within a few cycles in transient (see the note on common-mode start-up).

The gain and device benches now seed the operating point near the intended one (`.nodeset` on
the outputs, the first stage, `vcmfb`, `sense` and the OTA's tail), and void the gain figure if
any output lands more than 10 mV from its target. With that, every point at tt, ss and ff, 0 and
70 C lands within 5.5 mV of its target.

While chasing this we suspected that the decks' own `.param vdd=1.2` overrode the corner's supply.
It does not: signoff writes the corner's supply again after the deck, and the last definition
holds. A copy of a run deck cut before that last line does run at 1.2 V, which is what misled us.

## On the extracted OTA

With the drawn OTA in place the CI run of 2026-12-20 voided `ota_gain` at ss, 0 C. The run printed
69.5 dB with every output within 1.2 mV of its target, but one operating point failed gmin and
source stepping and ngspice's transient fallback reported errors, and signoff voids a run on any
ngspice error. Three changes to the sweep were tried on the same extraction, each at all six
corner and temperature points (`signoff sim signoff/haysplit.toml ota_gain --corner tt,ss,ff`):

| try | change | result |
|---|---|---|
| 1 | no seed on the OTA's tail | ss, 0 C still stopped, and ff, 70 C landed railed (305 mV of common mode) |
| 2 | each point started from the last one's solution, out from mid swing | ss, 0 C stopped at mid swing |
| 3 | as 2, with the tail seeded again | ff, 0 C landed railed (600 mV from target) |
| 4 | the CI sweep with ngspice's default gmin of 1e-12 in place of 1e-16 | ss, 0 C stopped at the first point, -0.6 V (ss only, 2026-12-20) |
| 5 | the CI sweep with the KLU solver | singular-matrix warnings at the first operating point of every run, on the noise nodes of switches that are off; stopped before it finished (tt and ss, 2026-12-20) |

The bench is back as it ran in CI, and the row is on the open list with its best figure. A sweep that falls back to a
fresh operating point only where the continued one misses its target would combine what worked
in each try; it has not been written.
