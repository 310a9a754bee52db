# haysplit

haysplit is the split-channel first stage of a 10-bit, 10 MS/s pipeline ADC for the receive
channel of a wearable ultrasound patch, in IHP SG13G2. Two identical 2.5-bit halves sample the
same input. Each has six StrongARM comparators on an rppd ladder and a bottom-plate-sampled,
flip-around MDAC with a gain of 4 on cap_cmim units, driven by a two-stage Miller OTA with
switched-capacitor common-mode feedback. A mode pin per half selects the plain residue or one
shifted by half a segment. With the halves in opposite modes, each serves as the other's
reference, and the difference of their codes exposes every segment's gain and capacitor error
(slope mismatch averaging, after "Split ADC Based Fully Deterministic Multistage Calibration
for High Speed Pipeline ADCs", Section IV). A SystemVerilog trim engine averages that
difference into seven offsets per half, and a real-number model of both halves, with the engine
and the correction, gives the SNDR after trim from parameters that each corner's transistor runs
supply. The MDAC of one half is drawn and extracted.

```
              +------------------------------ half a -------------------------------+
 vinp/vinn -->+--> bootstrap --> capdac + mdacswitch --> ota + cmfb --> resp_a/resn_a
              |    subadc: ladder --> 6 x (refmux --> comparator) --> code_a, mode_q_a
              +------------------------------ half b (same) ------> res_b, code_b, mode_q_b
 clk --> phasegen --> p1, p1e, p2 to both halves      bias --> both OTAs, vcmi, CMFB levels
```

## Results

Every figure below was made by the CI run of 2026-12-20 (`bash .ci/run` in a clean clone with an
empty HOME, which runs `signoff run` on `signoff/haysplit.toml` and `signoff/mdac.toml`), unless
the row says otherwise. In that run the MDAC of each half (`ota`, `cmfb`, `capdac`, `bootstrap`,
`mdacswitch` and the assembly `mdac`) is simulated from its extracted layout, with capacitance
only, and the sub-ADC, bias and phase generator from their schematics. The schematic column gives
the same row from `signoff sim signoff/haysplit.toml full settling ota_gain loop noise startup
cmstart subadc switch --schematic --corner tt,ss,ff --samples 0` of 2026-12-20 on the same
circuits, where every cell is the schematic. Rows at 0 and 70 C give the worse of the two at
each corner.

That CI run (commit 2e9901f) ended SIGNOFF PASS for `signoff/mdac.toml` and SIGNOFF OPEN for
`signoff/haysplit.toml`: every row that failed there is on the open list, which holds the gain
run at ss, 0 C and the rows of the model and the trim engine, which are not built yet. Both
planted faults of the macro and the layout fault of the MDAC were caught.

| row | limit | tt | ss | ff | schematic tt / ss / ff | status |
|---|---|---|---|---|---|---|
| function_tt: largest error of a half's word after its best-fit line | at most 4 LSB | 0.93 | | | 0.61 | met |
| function: the same at every corner | at most 4 LSB | 0.93 | 1.03 | 0.86 | 0.61 / 0.50 / 0.61 | met |
| power while converting | at most 2.8 mW | 1.46 | (1.13) | (1.97) | 1.41 / (1.09) / (1.92) | met |
| ota_gain: lowest open-loop gain over +-0.6 V, 0 and 70 C | at least 60 dB | 65.9 | 64.0 (70 C); 0 C voided, see below | 63.1 | 66.1 / 64.0 (70 C); 0 C railed / 63.6 | open |
| phase_margin: amplify loop with its real load | at least 60 deg | 81.9 | 87.5 | 84.8 | 86.9 / 91.8 / 89.7 | met |
| settling: residue error 40 ns into p2, 0 and 70 C | at most 0.5 mV | 0.036 | 0.115 | 0.055 | 0.006 / 0.013 / 0.005 | met |
| settling_mismatch: the same on 5 mismatch samples at tt | at most 0.5 mV | 0.039 | | | | met |
| cmfb_settling: output common mode 40 ns into p2, 0 and 70 C | at most 10 mV | 6.0 | 6.7 | 5.3 | 4.7 / 5.4 / 5.2 | met |
| noise: both halves, input-referred, 70 C | at most 200 uVrms | 150.2 | 166.9 | 152.8 | 147.0 / 165.5 / no figure | met |
| comparator_offset: sigma of 40 samples, outer shifted threshold | at most 4 mV | 2.31 | | | (comparator is schematic) | met |
| comparator_offset_zero (own row): the same at the zero threshold | at most 4 mV | 1.63 | | | | met |
| startup: bias within 2% after 95% of a 100 us ramp, or from zero current, 0 and 70 C | at most 5 us | 0.07 | 0.37 | 0.06 | 0.07 / 0.44 / 0.07 | met |
| interstage_gain (own row): each half's residue gain in each mode | at most 1% | 0.36 | 0.24 | 0.48 | 0.13 / 0.03 / 0.08 | met |
| cm_startup (own row): conversions until the common mode stays within 10 mV, from either rail | at most 20 | 15 | 15 | 15 | 15 / 15 / 15 | met |
| subadc_thresholds (own row): worst threshold error, both modes, to 1 mV | at most 25 mV | 1.5 | 1.5 | 1.5 | 1.5 / 1.5 / 1.5 | met |
| threshold_budget (own row): outer systematic error + 3 sigma comparator + 3 sigma OTA | at most 25 mV | 19.2 | 19.2 | 19.2 | 19.2 / 19.2 / 19.2 | met |
| switch_ron (own row): bootstrapped switch, 0.3 to 0.9 V, ss 0 C | at most 200 ohm | | 147.9 | | 120.4 at ss | met |
| mdac settling (`signoff/mdac.toml`): drawn MDAC alone, 0 and 70 C | at most 0.5 mV | 0.030 | 0.125 | 0.037 | | met |
| mdac DRC, LVS (`signoff/mdac.toml`): six drawn cells | zero errors, match | pass | | | | met |
| sndr, gain_agreement, trim_time, sfdr | see limits | | | | | not built (model) |
| engine_bench, engine_reset, flow_violations, flow_slack | see limits | | | | | not built (trim engine) |

Figures in brackets are printed at corners where the row does not apply. The OTA gain run at
ss, 0 C printed 69.5 dB, but ngspice reported errors at one of its operating points, so signoff
voided it (open list, and the note on the gain bench's operating point). On the schematic the gain run at ss, 0 C landed on the railed operating point, which the bench voids, and the noise run at ff found no operating point, so neither gave a figure. The
sub-ADC's figures are the middle of a 1 mV interval, so a threshold on its ideal value reads
0.5 mV; the threshold budget takes the OTA's offset from a Pelgrom bound (notes, Sub-ADC).

Against the previous CI run of the same day, the nulling resistors went from 1.3 to 2.4 kohm and
the boost capacitors from 276 to 490 fF, after the crossed corners found 55.6 degrees of phase
margin at ss, 70 C and 236.9 ohm at ss, 0 C with bcs capacitors (page Crossed corners). Phase
margin rose by 4 to 7 degrees at the locked corners, the switch at ss went from 199.6 to
147.9 ohm, and settling at ss from 0.140 to 0.115 mV; noise at ss rose from 158.6 to 166.9 uVrms,
which we have not traced.

The whole-stage run (`full`) converts 16 levels after three warm-up conversions, with the halves
in both mode pairings and the mode pins changed in mid-p2, and fits each half's unrounded
residue in each mode for its interstage gain (notes, Interstage gain from the whole-stage run).
The plots in `doc/` are drawn by `make plots` from the CI run: `reconstruction.png`, each half's
word less its best-fit line at tt, and `settling.png`, the residue after the largest steps at
tt, 0 C. `transfer.png` sets the model's residue against the input in both modes at tt beside the
transistor half run's conversions, `ota_gain.png` gives the OTA's gain over its output swing at
each corner and temperature of the gain row, and `spectrum.png` the corrected output's spectrum
before and after the trim at tt with the `errors_three_sigma` pattern. These three were drawn on
2026-12-20 from `signoff sim` runs of the model and gain benches on the extracted MDAC and OTA,
not yet from a CI run. The drawn MDAC is in `doc/mdac_layout.png`, described in the page Drawn MDAC.

![drawn MDAC](doc/mdac_layout.png)

Crossed corners (sf, fs, slow and hot, fast and cold at 1.14 V, passives opposite the transistors)
run outside CI with `make crossed`. Their results, failures too, are in the page Crossed corners.

### Bench minutes

Each ngspice run takes one core. The table gives each bench's minutes from deck to last line in
the CI run above, added over its runs, as printed by `python3 -m haysplit.runtimes
build/signoff/haysplit build/signoff/mdac`.

| bench | runs | minutes, one core each |
|---|---|---|
| settling | 11 | 78.5 |
| subadc | 12 | 44.1 |
| comparator | 40 | 37.6 |
| full | 3 | 36.1 |
| cmstart | 3 | 16.8 |
| ota_gain | 6 | 14.3 |
| mdac_settling | 6 | 13.7 |
| switch | 1 | 2.5 |
| startup | 6 | 1.9 |
| noise | 3 | 1.2 |
| loop | 3 | 1.0 |
| all | | 247.7 |

The whole CI run took 33.0 minutes on 8 cores, within the 45 minutes asked and above the 30
aimed at. The fault runs and the drawn MDAC's DRC, LVS and extraction are not in the table. One
whole-stage run took 11.6 to 12.7 minutes against the 12 planned and one settling run 6.5 to
8.1 against 6 (open list); a sub-ADC run took 3.4 to 3.9 minutes against 8.

## Running it

The project needs ngspice 45, xschem, the IHP SG13G2 kit under `$PDK_ROOT` and `signoff`, the
sign-off command installed on the project's machines, as well as Python 3 with NumPy. On a
fresh machine, set up and run the whole stage at the typical corner, printing its results:

    bash .ci/setup && make full

and pass the tests:

    bash .ci/setup && make test

`make full` builds the netlists from the schematics and the drawn MDAC from `layout/mdac.py`, and
runs `signoff sim signoff/haysplit.toml full --corner tt` (about 12 minutes on one core).
`make bench BENCH=settling CORNER=ss` runs any other bench at one corner, and `make signoff` runs
the whole sign-off, as CI does with `.ci/run`. `make model ERRORS=FILE [INPUT=FILE] [PARAMS=FILE]`
runs the real-number model on an input record of one's own (one differential input voltage per
line) and prints the trim's figures and the SNDR and SFDR before and after it (page Real-number
model). `make engine` runs the trim engine's bench and reset test in Icarus, and `make flow`
takes the engine through the kit's OpenROAD flow into `build/flow`. `signoff` is the sign-off command that the project
needs and does not contain. Only a last line
of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that every failure is on
the open list, `signoff/pending`, which CI prints.

## Layout of the project

| path | contents |
|---|---|
| `xschem/` | the ten leaf cells as xschem schematics, each device with the reason for its size |
| `layout/` | `mdac.py`, the KLayout script that draws the MDAC's five leaves and their assembly on the kit's PCells, and `picture.py` for its PNG |
| `spice/` | the levels above them: `mdac`, `subadc`, `half` and the top cell `haysplit` |
| `benches/` | ngspice decks, one per figure group; `amplify.inc` is the amplify-phase network shared by the gain, loop and noise decks |
| `haysplit/` | Python measurements that turn the transient waveforms into the whole-stage and settling figures, SNDR and SFDR, the model's and the gain's command benches, the trim engine's estimator and bench, the plots, and the bench-minutes table |
| `model/` | the real-number SystemVerilog model (`half.sv`, `backend.sv`, `haysplit_model.sv`) and the decks that the model bench runs |
| `rtl/` | the trim engine (`trim_engine.sv`) and its testbenches |
| `flow/` | the engine's configuration, constraints and script for the kit's OpenROAD flow |
| `tests/` | tests of those measurements, `cases/` with the model's parameters, error patterns and the engine's cases, and `faults/` with the planted faults |
| `signoff/` | the locked rows, the project's configurations (`haysplit.toml`, `mdac.toml` for the drawn MDAC) and the open list |
| `corners/` | the crossed-corner configuration that `make crossed` runs |
| `doc/` | datasheet, design review, blocks and notes on each design failure met |

## Open items

Everything not met stands in `signoff/pending`, which CI prints: the engine bench's listed miss
at -1.5 dBFS, the trim length at ss and ff against the stretch row, and three run times or design
aims above their plan.
