# Trim engine and model (not built yet)

Neither the trim engine nor the real-number model exists yet. This page holds the rules that
they must follow when they are built, beyond the plan's description of the engine.

## Production sine

The tester's sine must be locked to clk at 409/4096 of its frequency (about 0.999 MHz at
10 MHz), from -1 to 0 dBFS. A sine at exactly 1.000 MHz repeats the same ten sample voltages
every period, so at most ten of the 26 sub-cells ever fill and every part would end in
trim_error after 65536 conversions. An unlocked source near 1 MHz is hardly better, since the
samples only sweep the gaps at the rate of the frequency error (about 10000 conversions at
100 Hz off). The datasheet and the test program state the locked frequency, and the model
runs the same ratio.

## Splitting the top cell

The engine splits each cell into a lower and an upper sub-cell by the sign of the plain half's
residue against the cell centre. The OTA's offset is not cancelled, because the top plates
sample vcmi, so it reaches the residue multiplied by about 5 and moves the split point. For
the top cell the split is placed near 410 mV at the input rather than at the cell's centre, so
that a -1 dBFS sine (445.6 mV peak) still fills the upper sub-cell with three-sigma OTA offset
in either direction.

## Model runs

The model's trim run carries OTA offsets of plus and minus three sigma, taken from a
mismatch run of the `settling` bench, in both halves and in both directions, beside the
comparator offset pattern. The whole-stage runs so far show output offsets of up to 15 mV at
the residue on three mismatch samples.
