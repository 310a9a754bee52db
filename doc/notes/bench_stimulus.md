# Gain bench stimulus that cancelled

The first `ota_gain` bench put its AC stimulus on VREFP and VREFN. At mid code each side has one half unit on each reference, so the stimulus cancelled within each side and the printed gain was noise-floor arithmetic (15 dB at +-0.3 V). The stimulus now sits in series with unit 1a only, with opposite signs on the two sides.
