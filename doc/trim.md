# Trim engine

The trim engine (`rtl/trim_engine.sv`) measures each half's segment errors while the stage converts
a sine, and hands out seven offsets per half and the slope ratio of the halves. The chip's
correction subtracts the offsets, so that D_x,corr = D_x - offset_x[n_x]/16 and the output is
(D_a,corr + D_b,corr)/2 with its fraction kept.

## How it works

With the halves in opposite modes the twelve thresholds interleave, so every conversion falls in
one of 13 cells (cell = n_a + n_b), and inside a cell both halves are in one segment each. Both
words are linear in the input there, so D_b - m D_a is constant within a cell, where m is the
slope ratio b/a. Where a cell boundary is a threshold of half b, half a stays in the same segment
on both sides, and the step of D_b - m D_a across it is half b's segment error. A threshold of
half a gives D_a - D_b/m in the same way. Adding the jumps outward from the middle segment gives
the offsets.

The engine delays each conversion's codes and mode bits by LATENCY (4) conversions, to meet the
backend words that arrive that much later, and rebuilds D = 128c + B from the delayed mode bits.
Each cell is split into a lower and an upper sub-cell by the plain half's backend word against the
cell's split point. The split point is the middle of the plain word's running minimum and maximum
in that cell, so it follows thresholds moved by the corner, by comparator offsets or by the OTA's
offset, and the outer cells split near ±410 mV at -1 dBFS. Because a locked sine reaches a cell in
order of voltage, a cell's two sums start again whenever the middle of its range moves more than 2
backend LSB from the split they were sorted by (notes, Trim engine). Each sub-cell sums exactly
ten samples of D_a and of D_b. Once all 26 are full, the arithmetic runs:

| step | value | fixed point |
|---|---|---|
| cell slope | m_j = (S_b,upper - S_b,lower) / (S_a,upper - S_a,lower) | Q.15, rounded |
| mean slope | m = (m_0 + ... + m_12) / 13 | Q1.15, rounded; this is `slope` |
| boundary term | E_k = ΔC_b 2^15 - m ΔC_a, with C the sum of a cell's 20 samples and Δ between cells k-1 and k | exact |
| jump, threshold of b | E_k / 40960 | 1/16 LSB, rounded |
| jump, threshold of a | -4 E_k / (5 m) | 1/16 LSB, rounded |
| offsets | running sums of a half's jumps outward from segment 3, which is 0 | 12 bits, saturated |

Boundary k is a threshold of the plain half when k is odd and of the shifted half when k is even,
so either half may be the plain one. Every division rounds half away from zero and holds its
quotient to 20 bits. One divider and one multiplier do all of this, four bits a cycle, in 269
clock cycles. The offsets and the slope are then written in one cycle with trim_done.

## Ports

| pin | dir | width | description |
|---|---|---|---|
| clk | in | 1 | one conversion per rising edge |
| rst_n | in | 1 | asynchronous reset, active low |
| trim_start | in | 1 | a trim starts on its rising edge, sampled by clk |
| code_a, code_b | in | 6 | thermometer codes, bit i is comparator i+1 |
| mode_q_a, mode_q_b | in | 1 | the mode each code was converted in (1 shifted) |
| be_a, be_b | in | 9, signed | backend words of the conversion LATENCY cycles earlier |
| offset_a, offset_b | out | 7 × 12, signed | segment offsets in 1/16 LSB, index n, [3] = 0 |
| slope | out | 16 | slope ratio b/a, Q1.15 |
| trim_done | out | 1 | the trim has ended; clears at the next start |
| trim_error | out | 1 | it ended without new coefficients; rises with trim_done |

After reset the offsets are 0, the slope is 1.0 (16'h8000) and both flags are low.

## Registers

| group | contents | flip-flops |
|---|---|---|
| delay line | codes and mode bits of the last LATENCY conversions | 56 |
| sub-cell sums | 26 × (S_a, S_b), 14 bits each; the jumps are kept in the S_a of the lower sub-cells once read | 728 |
| sub-cell counts | 26 × 4 bits | 104 |
| cell ranges | 13 × (minimum, maximum, split), 9 bits each, and a seen bit | 364 |
| arithmetic | divider (remainder, quotient, divisor), multiplier, operand and total registers | about 250 |
| control | state, start and mode history, conversion counter, discard counter, plain-half bit | about 40 |
| outputs | offsets, slope, flags | 186 |

Yosys (`yosys -p 'read_liberty -lib LIB; read_slang -D OPENROAD_CLKGATE rtl/clock_gate.sv
rtl/trim_engine.sv $FLOW_HOME/platforms/ihp-sg13g2/cells_clkgate.v --top trim_engine; synth -top
trim_engine -flatten; stat'`, with LIB the platform's typical Liberty, 2026-12-21) maps it to 10179
generic cells, 1695 of them flip-flops and 92 of them the kit's latch clock gate. The sums and
ranges hold most of the flip-flops, and their read ports most of the rest.

## Clock gating

Outside a trim the engine only watches its pins. Every register but the pin watch (trim_start's
and the mode bits' previous values) changes only on trim_start's rising edge or while the engine
is busy, so one clock gate (`rtl/clock_gate.sv`: a latch that holds the enable while the clock is
low, then an AND) stops them between trims. Inside a trim the store is written one sub-cell a
conversion, so each sub-cell's S_a, S_b and count and each cell's range has a gate of its own,
opened only in the cycle that writes it, and all of them load from one shared write bus: 91 gates
in the store, one outside it. The store's gates take the free-running clock; behind the run gate
they would save 0.12 mW between trims, but the flow's route then kept two nets over the fanout
limit (notes, Trim engine: power). In the flow the gate is the platform's `OPENROAD_CLKGATE`, which
maps to the kit's `sg13g2_lgcp_1`; in simulation it is the same latch and AND, so the engine's
bench and reset test run through the gates. The gated engine gives the estimator's coefficients
bit for bit in every case of the engine bench (`signoff sim signoff/haysplit.toml engine --corner
tt`, 2026-12-21), with the same conversion counts as before the gates. Its power from the flow
is in the page Trim engine hardening.

## Checks and errors

Every trim ends with trim_done. trim_error rises with it, and the previous coefficients stay, in
these cases:

| condition | when it is seen |
|---|---|
| both halves in one mode | the first conversion after the start edge |
| mode_q_a or mode_q_b changes | any conversion after the start edge until trim_done; a change on the start edge itself is accepted |
| a sub-cell still not full | 65536 conversions after the start edge |
| a cell's spread not positive, or m outside 0.5 to 2 | during the arithmetic |

The engine discards the conversions of LATENCY + 1 edges after the start edge and after any mode
change, which covers codes of the old mode still in the delay line. A new rising edge of
trim_start during a trim starts it again. A trim_start that is high when rst_n is released starts
a trim at the first edge.

## Production trim

The tester applies the sine locked to clk at 409/4096 of its frequency (about 0.999 MHz at
10 MHz), from -1 to 0 dBFS, with the halves in opposite modes. It raises trim_start, waits for
trim_done, and stores the offsets and the slope if trim_error is low. A trim takes 1294 to 2363
conversions in the bench below, 269 of them arithmetic. A sine at exactly 1.000 MHz repeats the same
ten sample voltages every period, so most sub-cells never fill and the part ends in trim_error
after 65536 conversions. An unlocked source near 1 MHz sweeps the gaps only at its frequency
error (about 10000 conversions at 100 Hz off). The mode pins must not move from the start edge
until trim_done.

## Bench

`make engine` runs `python3 -m haysplit.engine_bench build/engine`. For every case the model's
two halves (`model/half.sv`) with their ideal backends convert the case's sine under its error
pattern and block parameters, with the mode and trim_start pins following the case's schedule,
and write a conversion record (`rtl/tb/record_tb.sv`). The replay testbench
(`rtl/tb/engine_tb.sv`) feeds that record to a fresh trim engine, codes and trim_start at their
own conversion and backend words LATENCY conversions later, and writes the coefficients whenever
the flags move. The estimator (`haysplit/estimator.py`) runs the same record. The bench prints
`mismatches`, the coefficients, flags and trim end conversions in which the RTL and the estimator
differ, summed over every case, and per case its mismatches, the final trim_done and trim_error,
and the conversions from the last start edge to trim_done. A case whose outcome differs from the
one it is meant to show is printed as a listed miss and counted in `listed_misses`, and it stays
in the bench. A missing iverilog or vvp, a crash or a garbled record stops the bench with a
non-zero exit.

The reset testbench (`rtl/tb/reset_tb.sv`) starts the engine with unknown state and inputs, pulls
rst_n low with the clock running, and counts output bits that are not 0 or 1 in reset and for
twenty conversions after it (`unknown_outputs`). A copy without the slope's reset reads 16.

Cases run at the typical corner's block parameters (`tests/cases/params_typical.txt`, written by the model bench from the extracted MDAC) unless they say ff, a -0.5 dBFS sine, a trim_start pulse at
conversion 100, and half a plain. The ff cases take the thresholds of the extracted run at ff
(plain -312, -187, -61, 62, 187, 312 mV, shifted -249.5, -124.5, 1.5, 124.5, 249.5, 374.5 mV) and
a -1 dBFS sine. The harsh cases move the outer shifted thresholds 24 mV inside (-226 and 351 mV).
Their error patterns add ±12 mV to every comparator (all +12 in one half and -12 in the other, or
alternating) and ±3 sigma of OTA offset (1.8 mV at the OTA input, about five times that at the
residue) of every sign combination, with three-sigma capacitor errors.

| case | what it shows | due | done | error | mismatches | conversions |
|---|---|---|---|---|---|---|
| nominal_a_plain, nominal_b_plain | no errors, both mode pairings | done | 1, 1 | 0, 0 | 0, 0 | 1471, 1471 |
| known, known_b_plain | Cf of a 1% high, of b 0.6% low, DAC capacitors off by 0.3 to 0.8% | done | 1, 1 | 0, 0 | 0, 0 | 1481, 1481 |
| known_swapped, known_swapped_b_plain | the same with the halves' errors swapped | done | 1, 1 | 0, 0 | 0, 0 | 1471, 1486 |
| three_sigma, three_sigma_swapped | the model's three-sigma pattern, both orders | done | 1, 1 | 0, 0 | 0, 0 | 1626, 1407 |
| mode_change_on_start | modes swap on the start edge | done | 1 | 0 | 0 | 1481 |
| mode_change_after_start | a good trim, then modes swap one conversion after the next start | error, kept | 1 | 1 | 0 | 1 |
| same_mode | a good trim, then both halves shifted at the next start | error, kept | 1 | 1 | 0 | 1 |
| sine_minus_1p5_dbfs | a good trim, then a -1.5 dBFS sine | time-out, kept | 1 | 0 | 0 | 1294 (listed miss) |
| sine_minus_3_dbfs | a good trim, then a -3 dBFS sine, below the top threshold | time-out, kept | 1 | 1 | 0 | 65536 |
| reset_mid_trim | rst_n pulsed 600 conversions into a trim, then a new trim | reset values, done | 1 | 0 | 0 | 1813 |
| ff_high_low (a plain, b plain) | ff thresholds, comparators +12/-12 mV, OTA +3/-3 sigma | done | 1, 1 | 0, 0 | 0, 0 | 1501, 1631 |
| ff_low_high | comparators -12/+12 mV, OTA -3/+3 sigma | done | 1, 1 | 0, 0 | 0, 0 | 1631, 1501 |
| ff_alternate_up | alternating comparators, both OTAs +3 sigma | done | 1, 1 | 0, 0 | 0, 0 | 1501, 1456 |
| ff_alternate_down | alternating comparators, both OTAs -3 sigma | done | 1, 1 | 0, 0 | 0, 0 | 1436, 1501 |
| ff_harsh_high_low | as ff_high_low with the outer shifted thresholds 24 mV inside | done | 1, 1 | 0, 0 | 0, 0 | 1770, 2363 |
| ff_harsh_low_high | | done | 1, 1 | 0, 0 | 0, 0 | 2076, 1760 |
| ff_harsh_alternate_up | | done | 1, 1 | 0, 0 | 0, 0 | 1501, 1760 |
| ff_harsh_alternate_down | | done | 1, 1 | 0, 0 | 0, 0 | 1770, 1501 |

These figures come from the model's records and the RTL in Icarus 13, by
`python3 -m haysplit.engine_bench build/exp/engine` on 2026-12-20, with the typical parameters that the model bench wrote: 30 cases, `mismatches = 0`,
`listed_misses = 1`, and `unknown_outputs = 0` from the reset testbench.

The listed miss is the -1.5 dBFS sine. Row R10 of the design review expected it to time out, from sorting replayed
with the top cell split fixed near 410 mV, where the upper sub-cell of the top cell needs more than
-1.16 dBFS. With the running split the top cell's upper sub-cell starts at the middle of what the
sine reaches, so the engine trims at -1.5 dBFS too and replaces the earlier coefficients. The
-3 dBFS case, whose peak of 354 mV stays below the top shifted threshold, times out as due.

The planted fault `tests/faults/engine_jump_sign.patch` gives half a's jumps the sign of half b's.
On a copy, the cases known, three_sigma and ff_harsh_high_low_a_plain then read 6 mismatches each.

The estimator's own tests (`tests/test_estimator.py`) run it on records made from the ideal stage
equations with known gains and DAC errors of up to 0.12 Vref, in both mode pairings and with the
halves' errors swapped, and require every offset within 2 LSB of the known answer and the slope
within 0.5%. Ten samples a sub-cell leave the outer offsets up to 1.9 LSB off there (notes, Trim
engine). A garbled, empty or missing record must raise.
