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
