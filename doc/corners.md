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

| figure | limit | sf | fs | ss_hot | ff_cold_low | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|---|
| OTA gain, lowest of 0 and 70 C (dB) | at least 60 | **no figure** | 67 | 64 | 63.1 | 63.1 | 62.1 | 63.4 |
| phase margin (deg) | at least 60 | 75.8 | 70.7 | **55.6** | 74.2 | 76 | 77.9 | 81.1 |
| bias start-up, worse of 0 and 70 C (us) | at most 5 | 0.0706 | 0.0707 | 0.345 | 0.0661 | 0.0661 | 0.582 | 0.0756 |
| bootstrapped switch Ron, 0.3 to 0.9 V (ohm) | at most 200 | 160 | 139 | 200 | 159 | 162 | **237** | 116 |
| DAC error 3 ns into p2 (uV) |  | 0 | 0.5 | 11.5 | 0 | 0 | 7.2 | 0 |
| comparator offset at the outer threshold, nominal (mV) |  | 0.918 | 2.52 | 4.79 | 0.332 | 0.527 | 3.22 | 0.488 |
| common-mode start (conversions) | at most 20 | 15 | 15 | 15 | 15 | 14 | 15 | 15 |
| drawn MDAC settling, at the corner's temperature (mV) | at most 0.5 | 0.0195 | 0.0266 | 0.13 | 0.0798 | 0.0694 | 0.0841 | 0.0428 |
| drawn MDAC common mode 40 ns into p2, same run (mV) | at most 10 | 2.51 | 4.68 | 8.9 | 2.66 | 7.35 | 5.95 | 8.92 |

The gain run at ss_hot, 0 C printed 69.5 dB but reported ngspice errors at one operating point,
as in CI at ss, 0 C. The comparator's figure is its offset without mismatch at the outer
threshold, which has no limit of its own. We put its 3 to 5 mV at the slow corners down to the
comparator bench's short tracking time, without checking it; the sub-ADC's thresholds at ss stay
within 1.5 mV.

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

## Not run

The sub-ADC bench takes about 19 minutes a run, so `make crossed` runs it at ss_bcs and ff_wcs only,
where the passives oppose the transistors. Those two runs had not finished when this page was
written, so the ladder and reference multiplexers have no crossed-corner figure yet.
