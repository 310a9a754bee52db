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

A sixth try, written for the model's own gain run and then used for the row, solves each output
level in an ngspice run of its own (`haysplit/gain_bench.py`, the bench `ota_gain` as a command).
A warm point (27 C and above) is solved directly from the bench's partial seed. A cold one is
solved first at 27 C, and the corner's run starts from that whole operating point as a
`.nodeset` of every node. Where an attempt fails, the next one is tried (directly, or from 27 C
or 70 C), and only a run without any gmin, source-stepping or transient fallback gives figures.
The fast corner needed the fallback: at ff, 27 C one point failed where 0 and 70 C converged,
and a failed attempt costs about 3 minutes before ngspice gives up. With this the extracted OTA
met the row at all six points (`signoff sim signoff/haysplit.toml ota_gain --corner tt,ss,ff`,
2026-12-20): 70.8, 65.9, 69.5, 64.0, 71.3 and 63.1 dB lowest at tt, ss and ff, 0 and 70 C, every
output within 5.7 mV of its target. The ss, 0 C figure (69.52 dB) equals the one that the voided
CI run printed.
