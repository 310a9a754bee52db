# Real-number model

The model runs both halves, their ideal backends, the RTL trim engine and the digital
correction on an input record, one conversion per rising clock edge. It is plain SystemVerilog
with real numbers and runs in Icarus (`iverilog -g2012`). A 4096 + trim + 4096 record takes about
6 s.

## A half

`half_model` (`model/half.sv`) samples vin with its own Gaussian noise (`noise_uvrms`, fixed
seed per half), lets the six comparators decide on the noiseless vin against the corner's
thresholds in the active mode plus the pattern's offsets, registers the mode pin as mode_q and
computes the residue from charge conservation on the summing node. The comparators sample the
input through their own network, so the MDAC's kT/C and OTA noise stays out of their decisions.

With Cs = Cf + C1 + C2 + C3 and Ctot = Cs + Cq + Cp, the residue vo solves

    vo (Cf + Ctot / A(vo)) = Cs vin - Vref (C1 d1 + C2 d2 + C3 d3 + Cq dq) + Ctot Vos

Unit k goes up (dk = +1) when comparator 3+k is high and down (dk = -1) when comparator 4-k is
low. The half unit adds dq = +1 only in the shifted mode with comparator 1 high. A(vo) is the
OTA's gain, linear in dB between the five points at -0.6, -0.3, 0, +0.3 and +0.6 V and held
beyond them, and the equation is solved by four fixed-point steps. Vos is the pattern's
`ota_offset_sigma` times `ota_sigma_mv`. The top plates sample vcmi, so the offset is not
cancelled and reaches the residue Ctot/Cf times larger (5.1 at the nominal values). The result
is multiplied by 1 - exp(-amplify_ns/tau_ns). Each capacitor is the parameter file's value times
one plus the pattern's relative error. With Cf = C1 = C2 = C3 = 2Cq, no parasitic and infinite
gain this is vo = 4 vin - c Vref with c from the code table, which `model/half_bench.sv` checks in
both modes.

## Backend, engine and correction

Each half has an ideal backend (`model/backend.sv`) that rounds the residue to Vref/128 of its
own half's reference, clips it to +-160 and counts the clipped words. The word reaches the
engine LATENCY = 4 conversions after the codes of the same conversion. The corrected output is
the mean of D_a - offset_a[n_a]/16 and D_b - offset_b[n_b]/16, kept with its fraction.

## Files

| file | content |
|---|---|
| parameters (`+params=`) | `vref_v`, `cf_ff`, `c1_ff`, `c2_ff`, `c3_ff`, `cq_ff`, `cp_ff`, `tau_ns`, `amplify_ns`, `noise_uvrms`, `ota_sigma_mv`, `gain_db` (5 values), `thresholds_plain_mv` and `thresholds_shifted_mv` (6 values each) |
| error pattern (`+errors=`) | per half (`a.` and `b.`): `cf`, `c1`, `c2`, `c3`, `cq` (relative), `comparator_mv` (6 values, added in both modes), `ota_offset_sigma` |
| input record (`+input=`) | one differential input voltage per line, applied cyclically |
| conversion record (`+record=`) | `conversion vin_v mode_a mode_b trim_start code_a code_b mode_q_a mode_q_b be_a be_b d_a d_b trim_done trim_error corrected_lsb`, with `# phase before`, `# phase trim` and `# phase after` lines |

Every file may hold `#` comments. An unknown, repeated or missing key, a wrong number of values,
a value that is not a number or a file that cannot be opened stops the run with a message and a
non-zero exit. Thresholds with their offsets must rise from comparator 1 to 6 in both modes.

The run converts `+before=N` conversions (4096) with zero coefficients, raises trim_start and
holds it until trim_done, then converts `+after=N` conversions (4096). `+mode_a=` and `+mode_b=`
set the modes (0 and 1), and `+seed=` moves both halves' noise seeds. A trim that has not ended
after 70000 conversions stops the run with a non-zero exit.

## Running it

    make model ERRORS=tests/cases/errors_three_sigma.txt [INPUT=FILE] [PARAMS=FILE]

builds into `build/model/`, writes `build/model/record.txt`, prints the trim's figures and then
the SNDR and SFDR of the corrected output before and after the trim (`haysplit/spectrum.py`, no
window, DC excluded). The default input is the production sine, 409 cycles in 4096 points at
-0.5 dBFS, written by `python3 -m haysplit.sine`. The default parameters,
`tests/cases/params_typical.txt`, are the ones the model bench wrote at the typical corner from
the extracted MDAC; `tests/cases/params_nominal.txt` holds drawn values for the model's tests.
A user's own record is one differential input voltage per line, applied cyclically, so a
coherent record of 4096 points gives coherent 'before' and 'after' blocks.

The two named patterns in `tests/cases/` carry three times the `cap_cmim` matching for each
capacitor's area (1 % over the square root of the area in um^2, so 0.30 % for a 150 fF unit of
98 um^2 and 0.43 % for the two quarter units of 49 um^2), comparator offsets of 12 mV of
alternating sign, and OTA offsets of +3 and -3 sigma, opposite in the two halves.
`errors_three_sigma_swapped.txt` is the same with the halves exchanged.

## Model bench

The bench `model` of `signoff/haysplit.toml` (`haysplit/model_bench.py`) runs at every corner.
It first simulates the blocks in ngspice through the corner's header and netlist, one thread a
run, so that every parameter is the corner's own and comes from the extracted MDAC where it is
drawn. The runs, in order:

| run | deck | gives |
|---|---|---|
| units | the MIM sizes found on the summing nodes, AC at 1 MHz | each unit's capacitance at the corner |
| array | read from the extracted `mdac` | Cf, C1, C2, C3, Cq (below) |
| gain | the amplify-phase loop of the gain bench, one output level a run | `gain_db` at -0.6 to +0.6 V |
| noise | the noise bench | `noise_uvrms` (one half, kT/C included), the summing node's total capacitance |
| loop | the loop bench | `tau_ns` = 1/(2 pi f_c) from the loop's crossover |
| offset | one operating point of the gain loop | `ota_sigma_mv` (below) |
| thresholds | `model/decks/thresholds.sp` | the twelve thresholds, bisected to 1 mV |
| half | `model/decks/half.sp` | the transistor MDAC's interstage gain in each mode, `vref_v` |

Each capacitor of the array is what couples a summing node to its own side's nets of that group,
less what couples it to the other side's, averaged over both sides. MIM devices count at the
unit capacitance of the corner and wires at their extracted value, and a wire from a summing
node to its own output counts with Cf. `cp_ff` is the noise run's total summing-node capacitance
less the array. The OTA's offset sigma is Pelgrom's on each side's summed gate area of the input
pair (Avt 3.9 mV um) and of the first-stage loads (2.2 mV um), the loads referred to the input by
their gm over the pair's at the operating point. Cascodes and the second stage are left out.

The threshold deck gives each comparator its own input through 50 ohm with 2.4 pF of load per
side, so all six thresholds of a mode bisect at once, five decisions from a 32 mV bracket. The
half deck drives one MDAC with the phase generator's timing from bench sources and decisions
that match its fixed inputs, through four conversions at zero and then five plain and five
shifted ones, and reads the residue 40 ns into p2. Its gain fit is the whole-stage run's
(residue = g 4 vin - h c Vref + offset).

The gain run needed care. At 0 C of the slow corner the gain bench's partial seed left one
operating point or another unsolved, and at the fast corner 27 C failed where 0 and 70 C
converged. Each output level is therefore solved in a run of its own, and a cold one starts from
the whole operating point solved at 27 C. Only a run without gmin, source-stepping or
transient fallbacks gives figures. The bench `ota_gain` uses the same procedure.

The bench then runs the model in Icarus. `model/gain_bench.sv` gives the model half's residues
at the transistor run's own inputs (no noise, no errors), fitted the same way, and
`gain_error_pct` is the larger difference of the two modes' gains. Then the model converts the
production sine (409 cycles in 4096, -0.5 dBFS) with the three-sigma pattern and with the same
pattern swapped: 4096 conversions before the trim, the trim, 4096 after. `sndr_db` and
`sfdr_db` are the worse of the two 'after' blocks, `trim_conversions` the longer trim and
`clipped_words` the larger count. A trim that ends in trim_error voids SNDR and SFDR. Any failed
ngspice or Icarus run stops the bench with a non-zero exit.

## Results

`signoff sim signoff/haysplit.toml model --corner tt,ss,ff` on 2026-12-20 (commit 37e8ee3, the
MDAC from its extracted layout, the sub-ADC, bias and phase generator from their schematics).
The CI run of 2026-12-21 (commit 458fd27) printed the same SNDR, SFDR, trim lengths and gain
agreements; its runs took 5.9 to 6.9 minutes there, sharing the cores.

| figure | tt | ss | ff |
|---|---|---|---|
| SNDR after trim (at least 57 dB) | 62.07 dB | 62.43 dB | 61.68 dB |
| SFDR after trim (stretch, at least 70 dB) | 74.00 dB | 75.54 dB | 70.84 dB |
| SNDR, SFDR before trim | 59.52, 67.01 dB | 59.66, 66.83 dB | 58.69, 64.57 dB |
| trim conversions (stretch, at most 1600) | 1593 | 1678 | 1678 |
| gain agreement, model against transistors (at most 0.3%) | 0.071% | 0.068% | 0.096% |
| transistor interstage gain error, plain / shifted | -0.168 / +0.037% | -0.146 / +0.022% | -0.386 / -0.142% |
| clipped backend words | 0 | 0 | 0 |
| OTA offset sigma at the OTA input | 1.616 mV | 1.615 mV | 1.618 mV |
| noise of one half, input-referred | 207.9 uV | 187.5 uV | 216.1 uV |
| Cf, Cq | 151.5, 76.5 fF | 166.2, 83.8 fF | 136.7, 69.1 fF |
| summing node total | 979 fF | 1031 fF | 873 fF |
| OTA gain at +-0.6 V and at 0 V | 69.1, 70.5 dB | 69.5, 71.1 dB | 63.1, 64.3 dB |
| loop time constant | 2.66 ns | 3.02 ns | 2.28 ns |
| minutes on one core | 5.2 | 5.5 | 4.6 |

Since that run the bench starts its seven block runs three at a time, each ngspice on one thread.
At tt alone it then took 3.1 minutes of wall time and 6.6 of CPU and printed the same figures
(`signoff sim signoff/haysplit.toml model --corner tt`, 2026-12-21).

The trim lengths at ss and ff exceed the stretch row's 1600 conversions. The three-sigma pattern
moves the outer cells' ranges, and a cell restarts its sums when its split moves (notes, Trim
engine notes). The OTA offset sigma from Pelgrom (1.62 mV) agrees with the rms of the five
`settling_mismatch` samples' offsets in the CI run of commit 2e9901f (1.68 mV).
