# haysplit

haysplit is the split-channel first stage of a 10-bit, 10 MS/s pipeline ADC for the receive
channel of a wearable ultrasound patch, in IHP SG13G2. Two identical 2.5-bit halves sample the
same input. Each has six StrongARM comparators on an rppd ladder and a bottom-plate-sampled,
flip-around MDAC with a gain of 4 on cap_cmim units, driven by a two-stage Miller OTA with
switched-capacitor common-mode feedback. A mode pin per half selects the plain residue or one
shifted by half a segment. With the halves in opposite modes, each serves as the other's
reference, and the difference of their codes exposes every segment's gain and capacitor error
(slope mismatch averaging, after "Split ADC Based Fully Deterministic Multistage Calibration
for High Speed Pipeline ADCs", Section IV). The trim engine and the model that use this are
not built yet.

```
              +------------------------------ half a -------------------------------+
 vinp/vinn -->+--> bootstrap --> capdac + mdacswitch --> ota + cmfb --> resp_a/resn_a
              |    subadc: ladder --> 6 x (refmux --> comparator) --> code_a, mode_q_a
              +------------------------------ half b (same) ------> res_b, code_b, mode_q_b
 clk --> phasegen --> p1, p1e, p2 to both halves      bias --> both OTAs, vcmi, CMFB levels
```

## Results

Every figure below comes from the schematic netlists (no layout is drawn yet) and was made by
the last CI run of 2026-12-20, `bash .ci/run` (`signoff run signoff/haysplit.toml`) on a clean
clone, unless the row says otherwise. Rows at 0 and 70 C give the worse of the two at each corner.

| row | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| function_tt: largest error of a half's word after its best-fit line | at most 4 LSB | 0.48 | | | met |
| function: the same at every corner | at most 4 LSB | 0.48 | 0.52 | stopped at 900 ns (0.61 in an earlier run, see note) | open |
| power while converting | at most 2.8 mW | 1.34 | (1.03) | (1.82) | met |
| ota_gain: lowest open-loop gain over +-0.6 V, 0 and 70 C | at least 60 dB | 66.1 | 64.2 | 63.3 | met |
| phase_margin: amplify loop with its real load | at least 60 deg | 78.2 | 82.6 | 80.9 | met |
| settling: residue error 40 ns into p2, 0 and 70 C | at most 0.5 mV | 0.024 | 0.051 | 0.015 | met |
| settling_mismatch: the same on 5 mismatch samples at tt | at most 0.5 mV | 0.028 | | | met |
| cmfb_settling: output common mode 40 ns into p2, 0 and 70 C | at most 10 mV | 5.7 | 7.3 | 6.2 | met |
| noise: both halves, input-referred, 70 C | at most 200 uVrms | 136.5 | 153.5 | 137.1 | met |
| comparator_offset: sigma of 40 samples, outer shifted threshold | at most 4 mV | 2.27 | | | met |
| comparator_offset_zero (own row): the same at the zero threshold | at most 4 mV | 1.9 | | | met |
| startup: bias within 2% after the supply reaches 95%, 0 and 70 C | at most 5 us | 0 | 0 | 0 | met |
| subadc_thresholds (own row): worst threshold error, both modes | at most 25 mV | 8 ** | 0 *** | 24 ** | met |
| switch_ron (own row): bootstrapped switch, 0.3 to 0.9 V, ss 0 C | at most 200 ohm | | 148 | | met |
| sndr, gain_agreement, trim_time, sfdr | see limits | | | | not built (model) |
| engine_bench, engine_reset, flow_violations, flow_slack | see limits | | | | not built (trim engine) |

Figures in brackets are printed at corners where the row does not apply. The comparator
figures and the startup and switch figures are from the CI run before it, on the same cells.
Two stars mark `signoff sim subadc` runs of 2026-12-20, and three the sub-ADC figures recorded
in the sub-ADC notes. The whole-stage run at ff stopped with "timestep too small" in the CI
runs. An earlier ff run, with 1 Tohm node shunts in place of today's 10 Gohm, converted with
0.61 LSB (notes, Whole-stage operating point).

The whole-stage run (`full`) converts 28 conversions after four warm-up cycles, with the halves
in both mode pairings and the mode pins changed in mid-p2. It reported an on-chip
VREFP - VREFN of 499.1 mV at tt. The plots in `doc/` (`reconstruction.png`, each half's
word less its best-fit line at tt, and `settling.png`, the residue after the largest steps at tt,
0 C) are drawn by `make plots` (`haysplit/plots.py`) from the last CI run.


## Running it

The project needs ngspice 45, xschem, the IHP SG13G2 kit under `$PDK_ROOT` and `signoff`, the
sign-off command installed on the project's machines, as well as Python 3 with NumPy. On a
fresh machine, set up and run the whole stage at the typical corner, printing its results:

    bash .ci/setup && make full

and pass the tests:

    bash .ci/setup && make test

`make full` builds the netlists from the schematics and runs `signoff sim signoff/haysplit.toml
full --corner tt`. It takes 17 to 21 minutes on one core, against the 10 minutes we planned; that miss is on the open list. `make bench BENCH=settling CORNER=ss` runs any other bench at one
corner, and `make signoff` runs the whole sign-off, as CI does with `.ci/run`. Only a last line
of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that every failure is on
the open list, `signoff/pending`, which CI prints.

## Layout of the project

| path | contents |
|---|---|
| `xschem/` | the ten leaf cells as xschem schematics, each device with the reason for its size |
| `spice/` | the levels above them: `mdac`, `subadc`, `half` and the top cell `haysplit` |
| `benches/` | ngspice decks, one per figure group; `amplify.inc` is the amplify-phase network shared by the gain, loop and noise decks |
| `haysplit/` | Python measurements that turn the transient waveforms into the whole-stage and settling figures |
| `tests/` | tests of those measurements, and `faults/` with the planted faults |
| `signoff/` | the locked rows, the project's configuration and the open list |
| `doc/` | datasheet, design review, blocks and notes on each design failure met |

## Open items

Everything not met or not built yet stands in `signoff/pending`. The largest parts still to
build are the real-number model with its SNDR run, the trim engine with its bench and flow,
and the drawn MDAC.
