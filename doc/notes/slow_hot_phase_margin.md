# Phase margin at the slow corner, hot

`make crossed` of 2026-12-20 ran the loop bench on the extracted MDAC at ss, 1.14 V, 70 C with wcs
passives, a crossing that the locked corners miss (their slow corner is at 0 C), and found
55.6 degrees of phase margin against 60. The loop crossed over at 41 MHz with 124 degrees of lag,
where every other corner crossed at 51 to 68 MHz with 98 to 109 degrees. The schematic gave 61.1
degrees at the same corner, so the drawn wiring took 5.5 degrees there, against 3 to 4 elsewhere.
We did not find which pole moves down at the slow corner when hot; the run prints no device
figures for the extracted OTA.

The fix raises each nulling resistor from 1.3 to 2.4 kohm (`RZP`, `RZN`: 1 um by 8.7 um of
rppd), which moves the compensation zero down towards the crossover and adds phase there. On
the schematic 2.0 kohm gave 65.5 degrees at ss, 70 C and 2.4 kohm 67.6. With 2.4 kohm drawn,
the extracted loop bench gives the following, with the larger boost capacitors of the note on
the bootstrapped switch also in place (`make crossed` of 2026-12-20 for the crossed corners, the
CI run of the same day for tt, ss and ff):

| corner | tt | ss | ff | ss_hot | ss_bcs | ff_wcs | sf | fs | ff_cold_low | ff_hot_low |
|---|---|---|---|---|---|---|---|---|---|---|
| phase margin, deg | 81.9 | 87.5 | 84.8 | 61.3 | 84.0 | 88.1 | 82.4 | 76.9 | 80.1 | 81.9 |

The slow, hot case now meets 60 degrees by 1.3 degrees, which is little. On the schematic a
larger resistor (2.6 kohm, 10 um) left the loop bench's operating point at ss, 0 C on the railed
solution, before that bench seeded its first stage, so we stopped at 2.4 kohm. The planted fault with a tenth of the Miller capacitance still loses its
margin (37 to 41 degrees on the schematic at tt, ss and ff, and 34.5 to 39.0 degrees extracted;
see the page Drawn MDAC for the operating point that the fault's run at ss first missed). The
noise at ss rose from 158.6 to 166.9 uVrms on the extraction and from 153.9 to 165.5 on the
schematic, within the 200 allowed; we have not separated which part of the amplify-phase noise
grew.
