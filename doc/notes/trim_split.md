# Trim engine notes

## A running split that moves under the samples

The first engine sorted each sample against the middle of its cell's running minimum and maximum
of the plain half's word, and summed it at once. On the model's first record (three-sigma error
pattern, typical parameters, a -0.5 dBFS sine locked at 409/4096) it ended in trim_error after
1414 conversions, because cell 11 had a lower sub-cell whose sum of D_a was 74 LSB (over ten
samples) above its upper one, and the engine refuses a spread that is not positive.

The locked sine is the cause. Its ten samples a period fall on ten branches that creep through the
input range by about half a degree of phase every period, so the samples reach a cell in order of
voltage. The first sample that enters a cell sets a range of zero width, and while one branch
creeps downward every new sample is the new minimum and lands in the lower sub-cell, which fills
from the cell's top end. The upper sub-cell then fills from whatever comes next, and the two means
can lie in either order. The sorting that the plan replayed held for a split fixed in advance,
not for one that moves while the sums fill.

We fixed it by restarting a cell. Each cell keeps the split that its sums were sorted by, and when
the middle of the running range moves more than 2 backend LSB from it, both sub-cells of that cell
start again from the present sample with the new split. Every sample in a sum therefore saw the
same split, and a cell fills once one branch sweeps it after its range has stopped growing. The
same record then ended in trim_done after 1603 conversions (269 of them arithmetic), with the model's
SNDR going from 60.57 dB before the trim to 62.41 dB after it. The estimator follows the same rule.

## Ten samples and the slope estimate

With ten samples a sub-cell, each cell's slope ratio m_j carries about 1% of error from the
backend's rounding, because the samples of one sub-cell come from one slow branch and their
rounding errors do not average. The mean over 13 cells is then off by 0.2 to 0.5%, and each
jump inherits that times the 64 LSB between neighbouring cell means. On the ideal equations with
0.3 mV of input noise (the estimator's tests), the outer offsets land up to 1.9 LSB from the known
answer, while the middle ones are within 0.6 LSB. Summing the spreads of all cells before dividing
gave no better result (1.8 LSB), so the engine keeps the mean of the m_j as the plan has it.

With the restart, the smallest spread of D_a between a cell's sub-cells (mean of ten samples)
was 17.7 to 24.0 LSB in the engine bench's cases and 7.4 to 8.4 LSB in its harsh ff cases, whose
outer cells are 24 mV narrower. The model's own trim run (`make model` with the parameters at
typical and a -0.5 dBFS sine, 2026-12-20) then finished with every pattern:

| pattern | trim conversions | slope | SNDR before, after | SFDR before, after |
|---|---|---|---|---|
| no errors | 1203 | 0.9996 | 62.24, 62.34 dB | 76.83, 79.71 dB |
| three-sigma | 1603 | 1.0094 | 60.57, 62.41 dB | 68.57, 79.02 dB |
| three-sigma swapped | 1428 | 0.9917 | 60.26, 62.32 dB | 69.00, 76.80 dB |
