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
MDAC, schematic sub-ADC, bias and phase generator, on the circuit after the two fixes described
below (2.4 kohm nulling resistors, 490 fF boost capacitors). A figure in bold misses its limit.

| figure | limit | sf | fs | ss_hot | ff_cold_low | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|---|
| OTA gain, lowest of 0 and 70 C (dB) | at least 60 | 64.6 | 67.0 | 64.0 (70 C); 69.5 (0 C, rerun) | 63.1 | 63.1 | 62.1 (70 C); 68.7 (0 C, rerun) | 63.4 |
| phase margin (deg) | at least 60 | 82.4 | 76.9 | 61.3 | 80.1 | 81.9 | 84.0 | 88.1 |
| bias start-up, worse of 0 and 70 C (us) | at most 5 | 0.068 | 0.069 | 0.368 | 0.064 | 0.064 | 0.588 | 0.076 |
| bootstrapped switch Ron, 0.3 to 0.9 V (ohm) | at most 200 | 123.8 | 111.3 | 153.4 | 121.3 | 127.8 | 161.0 | 99.7 |
| DAC error 3 ns into p2 (uV) |  | 0 | 0.5 | 11.5 | 0 | 0 | 7.2 | 0 |
| comparator offset at the outer threshold, nominal (mV) |  | 0.918 | 2.52 | 4.79 | 0.332 | 0.527 | 3.22 | 0.488 |
| common-mode start (conversions) | at most 20 | 15 | 15 | 15 | 15 | 14 | 11 | 15 |
| drawn MDAC settling, at the corner's temperature (mV) | at most 0.5 | 0.019 | 0.025 | 0.111 | 0.048 | 0.052 | 0.073 | 0.023 |
| drawn MDAC common mode 40 ns into p2, same run (mV) | at most 10 | 1.89 | 4.50 | 8.46 | 2.28 | 7.71 | 4.57 | 8.39 |
| sub-ADC worst threshold error, both modes (mV) | at most 25 | not run | not run | not run | not run | not run | 1.5 | 1.5 |
| sub-ADC threshold budget (mV) | at most 25 | not run | not run | not run | not run | not run | 19.2 | 19.2 |

The sub-ADC bench runs four times a corner (about 4 minutes each), so `make crossed` runs it only
at ss_bcs and ff_wcs, where the passives oppose the transistors; the other five corners have no
sub-ADC figure.

The gain bench's runs at 0 C of ss_hot and ss_bcs first stopped on an operating point that
ngspice could not find, as at the locked slow corner in CI. The gain bench now solves each output
level in a run of its own, a cold one from the operating point solved at 27 C (notes, A second
operating point of the gain bench), and its rerun at those two points
(`signoff sim corners/crossed.toml ota_gain --corner ss_hot,ss_bcs --samples 0`, 2026-12-20) gave
69.5 and 68.7 dB at 0 C. The other crossed figures were not rerun with the new gain bench. The comparator's
figure is its offset without mismatch at the outer threshold, which has no limit of its own. We
put its 3 to 5 mV at the slow corners down to the comparator bench's short tracking time,
without checking it; the sub-ADC's thresholds at ss stay within 1.5 mV.

## What failed, and what was mended

The first `make crossed` of 2026-12-20, on the circuit as it then was, failed three cases.

The amplify loop kept only 55.6 degrees of phase margin at ss, 1.14 V and 70 C with wcs
passives, against 60 degrees; the locked slow corner runs the loop bench at 0 C only. The
nulling resistors went from 1.3 to 2.4 kohm, which gives 61.3 degrees there and 77 to 88
elsewhere (note Phase margin at the slow corner, hot). The case is met by 1.3 degrees.

A bootstrapped switch reached 236.9 ohm at ss, 0 C and 1.14 V with bcs capacitors, against
200 ohm. The drawn gate net took a larger share of the boost capacitor's charge than the
schematic's, and bcs makes that capacitor smallest. It went from 276 to 490 fF, which gives
161 ohm there (note Bootstrapped switch at the slow corner with small capacitors).

The gain bench at sf, 70 C landed on the railed operating point and gave no figure. On the
mended circuit it gives 64.6 dB.

The sub-ADC bench of that first run, then one run of all twelve thresholds, read the zero
shifted threshold 15.5 mV high at ff_wcs, where every other threshold was within 0.5 mV. The
same circuit with the split bench gave 1.5 mV, and the mended circuit with the old bench
0.5 mV. We did not find what gave the 15.5 mV; the old bench changed the mode in the middle
of its run and moved the input across the whole range, and the circuit had the smaller boost
capacitors on its sampling switches. It was within the 25 mV the row allows.

These cases run outside CI, from `make crossed`; the locked corners are unchanged.
