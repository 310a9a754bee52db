# Crossed corners

The locked corners put process, supply, temperature and passives at the same extreme. The crossed
corners below mix them where the specification's ranges allow, and `make crossed` runs each
block's shortest bench there, outside CI, from the configuration in `corners/`. The drawn MDAC is
simulated from its extraction, as in CI. Rows whose bench runs at 0 and 70 C do so at every
corner, so for those benches the corner's own temperature only matters through the others.

| corner | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| sf | sf | 1.20 V | 27 C | typical |
| fs | fs | 1.20 V | 27 C | typical |
| ss_hot | ss | 1.14 V | 70 C | wcs |
| ff_cold_low | ff | 1.14 V | 0 C | bcs |
| ff_hot_low | ff | 1.14 V | 70 C | bcs |
| ss_bcs | ss | 1.14 V | 0 C | bcs |
| ff_wcs | ff | 1.26 V | 70 C | wcs |

## Results

From `make crossed` of 2026-12-20 (`signoff sim corners/crossed.toml ... --samples 0`), extracted
MDAC, schematic sub-ADC, bias and phase generator. A figure in bold misses its limit.

CROSSED_TABLE

## What failed

Three cases fail, and all three stand on the open list.

The amplify loop keeps only 55.6 degrees of phase margin at ss, 1.14 V and 70 C with wcs passives,
against 60 degrees. The locked slow corner runs the loop bench at 0 C only, so no locked run saw
the slow corner hot. It was not mended here. A larger nulling
resistor or a little more Miller capacitance would be the first things to try, and the gain,
settling and noise rows would then need running again.

A bootstrapped switch reaches 236.9 ohm at ss, 0 C and 1.14 V with bcs capacitors, against the
200 ohm that the switch budget sets at the slow corner. With bcs the boost capacitor takes its
smallest value, which we take to be the cause, but we did not check it.

The gain bench at sf, 70 C landed on the railed operating point that the open list describes for
ss, 0 C on the extraction, so it gave no figure.

NOT_RUN
