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

RESULTS_TABLE

## Running it

The project needs ngspice 45, xschem, the IHP SG13G2 kit under `$PDK_ROOT` and `signoff`, the
sign-off command installed on the project's machines, as well as Python 3 with NumPy. On a
fresh machine, set up and run the whole stage at the typical corner, printing its results:

    bash .ci/setup && make full

and pass the tests:

    bash .ci/setup && make test

`make full` builds the netlists from the schematics and runs `signoff sim signoff/haysplit.toml
full --corner tt`. RUNTIME_NOTE `make bench BENCH=settling CORNER=ss` runs any other bench at one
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
