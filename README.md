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

Every figure below was made by the CI run of 2026-12-21 on commit 458fd27 (`bash .ci/run` in a
clean clone with an empty HOME, which runs `signoff run` on `signoff/haysplit.toml` and
`signoff/mdac.toml`), unless the row says otherwise. In that run the MDAC of each half (`ota`,
`cmfb`, `capdac`, `bootstrap`, `mdacswitch` and the assembly `mdac`) is simulated from its
extracted layout, with capacitance only, and the sub-ADC, bias and phase generator from their
schematics. The model's rows come from the real-number model, whose parameters the same run's
block simulations at each corner supply (page Real-number model). The schematic column gives the
same row from `signoff sim signoff/haysplit.toml full settling ota_gain loop noise startup
cmstart subadc switch --schematic --corner tt,ss,ff --samples 0` of 2026-12-20 on the same
circuits, where every cell is the schematic; the gain bench was then still a deck. Rows at 0 and
70 C give the worse of the two at each corner.

That CI run took 63.0 minutes on 8 cores and ended SIGNOFF PASS for `signoff/mdac.toml` and
SIGNOFF OPEN for `signoff/haysplit.toml`: the one row that failed there, `flow_violations`, was
on the open list. All four planted faults of the macro (a small Miller capacitor, the bias without
its start-up device, narrow second-stage drivers that the model's gain agreement must catch, and
a sign slip in the trim engine's jumps) and the layout fault of the MDAC were caught.

Since that run the trim engine's clock is gated and the flow's antenna repair follows the stock
order, and the rows of the engine and the flow come from the runs named in their rows below:
`flow_violations` is met (0) in the flow's runs 7 and 12 of 2026-12-21 (page Trim engine
hardening), and the gated engine gives the estimator's coefficients bit for bit in `signoff sim
signoff/haysplit.toml engine --corner tt` of 2026-12-21. The drawing of the MDAC changed only in
where the kit's PCell library keeps its temporary files (same geometry), so the extracted rows
stand. A whole CI run of the current commit was started on 2026-12-21 and had not ended when
this page was written; it is not quoted here.

| row | limit | tt | ss | ff | schematic tt / ss / ff | status |
|---|---|---|---|---|---|---|
| sndr: SNDR after trim, model, coherent -0.5 dBFS sine | at least 57 dB | 62.07 | 62.43 | 61.68 | | met |
| gain_agreement: model's interstage gain against the extracted half's, both modes | at most 0.3% | 0.071 | 0.068 | 0.096 | | met |
| trim_time (stretch): conversions from trim_start to trim_done, model | at most 1600 | 1593 | 1678 | 1678 | | stretch: met at tt, missed at ss and ff |
| sfdr (stretch): SFDR after trim, model | at least 70 dB | 74 | 75.54 | 70.84 | | stretch: met |
| engine_bench: engine coefficients unlike the estimator's, 30 cases (gated engine, `signoff sim` of 2026-12-21) | 0 | 0 | | | | met |
| engine_reset: engine output bits unknown after reset (the same run) | 0 | 0 | | | | met |
| flow_violations: the engine after the OpenROAD flow (flow run 12 of 2026-12-21) | 0 | 0 | | | | met |
| flow_slack: worst setup or hold slack, slow and fast, 5% derate (the same run) | at least 0 ns | 0.085 | | | | met |
| function_tt: largest error of a half's word after its best-fit line | at most 4 LSB | 0.934 | | | 0.61 | met |
| function: the same at every corner | at most 4 LSB | 0.934 | 1.03 | 0.862 | 0.61 / 0.50 / 0.61 | met |
| power while converting, analog stage | at most 2.8 mW | 1.46 | | | 1.41 | met |
| ota_gain: lowest open-loop gain over +-0.6 V, 0 and 70 C | at least 60 dB | 65.9 | 64 | 63.1 | 66.1 / 64.0 (70 C); 0 C railed / 63.6 | met |
| phase_margin: amplify loop with its real load | at least 60 deg | 81.9 | 87.5 | 84.8 | 86.9 / 91.8 / 89.7 | met |
| settling: residue error 40 ns into p2, 0 and 70 C | at most 0.5 mV | 0.036 | 0.12 | 0.055 | 0.006 / 0.013 / 0.005 | met |
| settling_mismatch: the same on 5 mismatch samples at tt | at most 0.5 mV | 0.039 | | | | met |
| cmfb_settling: output common mode 40 ns into p2, 0 and 70 C | at most 10 mV | 6 | 6.7 | 5.3 | 4.7 / 5.4 / 5.2 | met |
| noise: both halves, input-referred, 70 C | at most 200 uVrms | 150.2 | 166.9 | 152.8 | 147.0 / 165.5 / no figure | met |
| comparator_offset: sigma of 40 samples, outer shifted threshold | at most 4 mV | 2.31 | | | (comparator is schematic) | met |
| comparator_offset_zero (own row): the same at the zero threshold | at most 4 mV | 1.63 | | | | met |
| startup: bias within 2% after 95% of a 100 us ramp, or from zero current, 0 and 70 C | at most 5 us | 0.068 | 0.37 | 0.063 | 0.07 / 0.44 / 0.07 | met |
| interstage_gain (own row): each half's residue gain in each mode | at most 1% | 0.36 | 0.24 | 0.48 | 0.13 / 0.03 / 0.08 | met |
| cm_startup (own row): conversions until the common mode stays within 10 mV, from either rail | at most 20 | 15 | 15 | 15 | 15 / 15 / 15 | met |
| subadc_thresholds (own row): worst threshold error, both modes, to 1 mV | at most 25 mV | 1.5 | 1.5 | 1.5 | 1.5 / 1.5 / 1.5 | met |
| threshold_budget (own row): outer systematic error + 3 sigma comparator + 3 sigma OTA | at most 25 mV | 19.2 | 19.2 | 19.2 | 19.2 / 19.2 / 19.2 | met |
| switch_ron (own row): bootstrapped switch, 0.3 to 0.9 V, ss 0 C | at most 200 ohm | | 147.9 | | 120.4 at ss | met |
| mdac settling (`signoff/mdac.toml`): drawn MDAC alone, 0 and 70 C | at most 0.5 mV | 0.030 | 0.125 | 0.037 | | met |
| mdac DRC, LVS (`signoff/mdac.toml`): six drawn cells | zero errors, match | pass | | | | met |

Figures in brackets are printed at corners where the row does not apply. On the schematic the
old gain deck at ss, 0 C landed on the railed operating point and the noise run at ff found no
operating point, so neither gave a figure; the gain bench now solves each output level on its
own (notes, A second operating point of the gain bench) and met the row at every point of the
extracted OTA. The sub-ADC's figures are the middle of a 1 mV interval, so a threshold on its
ideal value reads 0.5 mV; the threshold budget takes the OTA's offset from a Pelgrom bound
(notes, Sub-ADC).

The model runs the production sine (409 cycles in 4096 conversions, -0.5 dBFS) with the
three-sigma error pattern and with the same pattern swapped between the halves, and each row
takes the worse of the two: capacitor errors at three times the cap_cmim matching, 12 mV
comparator offsets on top of the measured thresholds, and OTA offsets of +3 and -3 sigma of the
1.62 mV that Pelgrom gives at each corner. Before the trim the same runs give 59 to 60 dB. The
trim engine's power is not in the power row, which judges the analog stage. From the flow (run
12, slow corner) the gated engine draws 0.334 mW between trims, which brings the macro to about
1.8 mW, and 2.15 mW through a trim, seven times its budget (open list; notes, Trim engine:
power).

The whole-stage run (`full`) converts 16 levels after three warm-up conversions, with the halves
in both mode pairings and the mode pins changed in mid-p2, and fits each half's unrounded
residue in each mode for its interstage gain (notes, Interstage gain from the whole-stage run).
The plots in `doc/` are drawn by `make plots` from the CI run: `reconstruction.png`, each half's
word less its best-fit line at tt; `settling.png`, the residue after the largest steps at tt,
0 C; `transfer.png`, the model's residue against the input in both modes at tt beside the
transistor half run's conversions; `ota_gain.png`, the OTA's gain over its output swing at each
corner and temperature of the gain row; and `spectrum.png`, the corrected output's spectrum
before and after the trim at tt with the three-sigma pattern. The drawn MDAC is in
`doc/mdac_layout.png`, described in the page Drawn MDAC.

![drawn MDAC](doc/mdac_layout.png)

Crossed corners (sf, fs, slow and hot, fast and cold at 1.14 V, passives opposite the transistors)
run outside CI with `make crossed`. Their results, failures too, are in the page Crossed corners.

### Bench minutes

Each ngspice run takes one core. The table gives each bench's minutes from its first file to its
log's last line in the CI run above, added over its runs, as printed by `python3 -m
haysplit.runtimes build/signoff/haysplit build/signoff/mdac`. In that run the flow ran on four cores, so
its 27.3 minutes are about 100 CPU minutes.

| bench | runs | minutes |
|---|---|---|
| settling | 11 | 77.7 |
| subadc | 12 | 58.3 |
| comparator | 40 | 38.9 |
| full | 3 | 37.4 |
| flow | 1 | 27.3 (four cores) |
| cmstart | 3 | 23.2 |
| model | 3 | 19.6 |
| ota_gain | 6 | 14.8 |
| mdac_settling | 6 | 12.8 |
| switch | 1 | 3.7 |
| engine | 1 | 2.7 |
| startup | 6 | 2.0 |
| noise | 3 | 1.1 |
| loop | 3 | 0.9 |
| all | | 320.4 |

The whole CI run took 63.0 minutes on 8 cores and 361 CPU minutes, above the 60 minutes asked
and the 30 aimed at, and the bench minutes are above the 240 CPU minutes planned. The fault runs
(788 s of wall time at the end) and the drawn MDAC's DRC, LVS and extraction are not in the table.
The flow is the long pole: its rows come after the comparator's 40 samples in the locked order,
so it starts about 21 minutes in, takes 27 minutes on four cores, and the faults only start after
it (open list). A model run took 5.9 to 6.9 minutes against the 8 planned and a sub-ADC run 4.6
to 5.2 against 8; one whole-stage run took 12.4 to 12.5 minutes against 12 and one settling run
6.5 to 7.7 against 6 (open list). Runs take longer in CI than alone, since they share the cores.
Since that run the model bench runs its seven block runs three at a time (3.1 minutes at tt
alone, with the same figures), and the flow runs on every core. The CI run of commit 45bbb79 on
the project's machine failed because two fault builds drew the MDAC at once in one temporary
folder; the drawing now keeps a folder of its own (notes, Layout: two drawings at once in one
temporary folder).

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

Everything not met stands in `signoff/pending`, which CI prints. No row of the specification
fails. The trim engine, with its clock gated, still draws seven times its power budget through a
trim (2.15 mW at the flow's slow corner against 0.3 mW), though only 0.334 mW between trims; CI
takes longer than the 30 minutes aimed at. The rest are the engine bench's listed miss at
-1.5 dBFS, the trim length at ss and ff against the stretch row, and three run times or design
aims above their plan.
