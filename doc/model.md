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
-0.5 dBFS, written by `python3 -m haysplit.sine`.

The two named patterns in `tests/cases/` carry three times the `cap_cmim` matching for each
capacitor's area (1 % over the square root of the area in um^2, so 0.30 % for a 150 fF unit of
98 um^2 and 0.43 % for the two quarter units of 49 um^2), comparator offsets of 12 mV of
alternating sign, and OTA offsets of +3 and -3 sigma, opposite in the two halves.
`errors_three_sigma_swapped.txt` is the same with the halves exchanged.

## Results

Model runs of `make model` on 2026-12-20 at the nominal parameters of
`tests/cases/params_typical.txt` (not yet taken from a transistor run), with the engine of
commit 7df14d6.

| pattern | SNDR before | SFDR before | trim_conversions | trim_error | SNDR after | SFDR after | clipped words |
|---|---|---|---|---|---|---|---|
| errors_three_sigma | 60.57 dB | 68.57 dB | 1414 | 1 | 60.43 dB | 68.24 dB | 0 |
| errors_three_sigma_swapped | 60.26 dB | 69.00 dB | 1068 | 1 | 60.17 dB | 68.44 dB | 0 |
| errors_none | 62.24 dB | 76.83 dB | 1198 | 0 | 53.96 dB | 56.19 dB | 0 |

Both patterns end in trim_error, so their 'after' figures are the untrimmed stage, and the trim
without errors makes the output worse. The cause is the running split of the sub-cells, which is
described in the note on the running split.
