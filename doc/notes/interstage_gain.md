# Interstage gain from the whole-stage run

The whole-stage figure is the largest distance of a half's words from their best-fit line, and it
hides a residue gain of a few percent. The run therefore also fits each half's unrounded residue,
in each mode, against what an ideal stage would give, and its own row `interstage_gain` holds the
largest error to 1%.

The first fit took the residue against 4 vin - c Vref with one gain and an offset. With the first
choice of 16 input levels, 61.5 mV apart, seven of a half's eight plain-mode residues fell between
+0.10 and +0.15 V and one at -0.35 V, so a single point set the gain. That fit gave -0.38% and
-0.59% for the two halves' plain modes at tt, and -0.88% at ff, although the halves are identical.
A reference charge that differs from the measured VREFP - VREFN by a fraction of a percent moves
each code's residue by a different amount, and such a fit turns that into gain.

Two changes fixed it. The levels are now placed so that each half's residues in each mode spread
over -0.35 to +0.42 V, each level at least 12 mV from every threshold. The fit takes the input
term and the DAC term apart, residue = g 4 vin - h c Vref plus an offset, and the row judges g.
The DAC's gain h is printed beside it (`dac_gain_error_*_pct`), since the trim's segment offsets
take it up. On the same runs the four gains of a corner now agree within 0.04%: -0.20% at tt and
-0.39% to -0.43% at ff, with h at -0.08% and -0.23% (schematic, `signoff sim
signoff/haysplit.toml full --corner tt,ff`, 2026-12-20).
