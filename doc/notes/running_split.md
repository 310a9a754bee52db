# Running split that fills one sub-cell on the first sweep

The engine puts a sample into a cell's upper sub-cell when the plain half's word lies above the
midpoint of the range seen so far in that cell. The locked sine (409 in 4096) crosses a cell
slowly, one sample per sine period, so on its first pass every new sample is a new extreme of the
running range. Going down, each one lands below the midpoint, and the lower sub-cell fills with
ten samples from the upper part of the cell. Going up, the upper sub-cell fills with samples from
the lower part. The other sub-cell fills on the next pass, so the two groups can overlap and
their difference of means (the spread) comes out small or negative.

In the model at the nominal parameters, the spread of half a's words was -7.4 LSB in cell 11
with the three-sigma pattern and -6.4 LSB in cell 9 with the swapped one, and the engine ended
in trim_error. Without errors the smallest spread was 1.3 LSB, the engine finished, and the slope
came out 1.018 where the halves match within 0.1 %. SNDR fell from 62.2 to 54.0 dB after that
trim (`make model ERRORS=tests/cases/errors_none.txt`, 2026-12-20).

A fix that keeps the running range is to skip every sample that extends the cell's range: it
still moves the range, but it is not summed. The first pass then only learns the range and the
sums start once the sine comes back. A floating-point replay of the sorting on the recorded trim
conversions (not the RTL) gave these results with that rule:

| pattern | smallest spread of half a | conversions until every sub-cell is full | SNDR after | SFDR after |
|---|---|---|---|---|
| errors_three_sigma | 17.4 LSB | 1328 | 62.3 dB | 77.8 dB |
| errors_three_sigma_swapped | 17.3 LSB | 1163 | 61.8 dB | 72.3 dB |
| errors_none | 26.0 LSB | 938 | 62.2 dB | 79.3 dB |

The same replay without the rule reproduced the spreads that the engine met (-7.4, -6.4 and
1.3 LSB). Note that a negative spread of 7 LSB still gave a usable ratio in the replay (62.2 and
61.9 dB), while the spread of 1.3 LSB gave 55.3 dB, so rejecting a spread at or below zero does
not catch the harmful case. The rule is not yet in the engine.
