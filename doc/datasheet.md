# haysplit datasheet

haysplit is the first stage of a 10-bit, 10 MS/s pipeline ADC in IHP SG13G2, split into two
identical halves that sample the same input. Each half is a 2.5-bit stage: six comparators
decide a thermometer code, and a flip-around MDAC with a gain of 4 subtracts the matching
reference and passes the residue on. A mode pin per half selects the plain residue or one
shifted by half a segment, so that with the halves in opposite modes each half's thresholds
fall inside the other's linear segments. The trim engine turns the difference of the two halves'
reconstructed words into seven offsets per half, which the chip's digital correction subtracts.
The stage reaches 62 dB of SNDR after trim at every corner in the real-number model.

```
              +------------------------------ half a -------------------------------+
 vinp/vinn -->+--> bootstrap --> capdac + mdacswitch --> ota + cmfb --> resp_a/resn_a --> next stage
              |    subadc: ladder --> 6 x (refmux --> comparator) --> code_a, mode_q_a
              +------------------------------ half b (same) ------> res_b, code_b, mode_q_b
 clk --> phasegen --> p1, p1e, p2 to both halves      bias --> both OTAs, vcmi, CMFB levels
 code_a/b, mode_q_a/b + backend words be_a/b --> trim_engine --> offset_a, offset_b, slope,
                                                                 trim_done, trim_error
```

## Operating conditions

| parameter | value |
|---|---|
| supply | 1.14 to 1.26 V, sg13_lv devices |
| temperature | 0 to 70 C |
| clock | 10 MHz, 50% duty, 200 ps edges |
| input | 1 Vpp differential full scale, 0.6 V common mode, through 50 ohm |
| references | VREFP 0.85 V, VREFN 0.35 V, VCM 0.6 V, each through 10 ohm |
| residue | +-0.5 V differential, linear to +-0.6 V, 0.6 V common mode |
| load per residue side | next stage's sampling switch and 330 fF |

## Ports

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.14 to 1.26 V |
| vinp, vinn | in | analog input |
| vrefp, vrefn, vcm | in | references and common mode |
| clk | in | conversion clock, high for sampling |
| mode_a, mode_b | in | 0 plain, 1 shifted; registered at the start of each sampling phase |
| resp_a, resn_a, resp_b, resn_b | out | residues, valid 40 ns into the amplify phase |
| code_a0..code_a5, code_b0..code_b5 | out | thermometer codes, bit i high when the input is above threshold i+1. They are read with the residues, 40 ns into the amplify phase, and held to its end. Near a threshold a comparator can decide more than 2 ns after sampling, most at the slow corner. |
| mode_q_a, mode_q_b | out | the mode each code was converted in |

| rst_n | in | trim engine reset, active low, asynchronous |
| trim_start | in | a trim starts on its rising edge, sampled by clk |
| be_a[8:0], be_b[8:0] | in | the backend's signed words for each half's residue, LATENCY (4) conversions after their codes |
| offset_a[6:0][11:0], offset_b[6:0][11:0] | out | per-segment offsets, signed, 1/16 LSB, segment 3 is 0 |
| slope[15:0] | out | slope ratio b/a, Q1.15 |
| trim_done, trim_error | out | the trim has ended, and whether it failed (the previous coefficients are then kept) |

The correction is D_x,corr = D_x - offset_x[n_x]/16 for each half, and the output is
(D_a,corr + D_b,corr)/2 with its fraction, an 11-bit word (+-608) that keeps the over-range.

## Codes and residue

With thermometer count n (0 to 6) the DAC code c is n - 3 in the plain mode, and -3 for n = 0
or n - 2.5 otherwise in the shifted mode. The residue is 4 vin - c Vref with Vref = VREFP - VREFN.
A half's word is D = 128 c + B, where B is the backend's word for the residue in steps of
Vref/128, so D counts 1024 steps over Vref of input.

| threshold | plain (mV) | shifted (mV) |
|---|---|---|
| comparator 1 | -312.5 | -250 |
| comparator 2 | -187.5 | -125 |
| comparator 3 | -62.5 | 0 |
| comparator 4 | 62.5 | 125 |
| comparator 5 | 187.5 | 250 |
| comparator 6 | 312.5 | 375 |

## Timing

| phase | from clk | width |
|---|---|---|
| p1, sampling | rises about 1 ns after clk rises | about 49 ns |
| p1e | falls 0.5 ns ahead of p1; the sampling instant | |
| p2, amplify | rises about 1 ns after p1 falls | about 48 ns |

The top plates open on p1e and the bottom plates on p1. The comparators strobe when p1e falls,
hold their four gate voltages from that edge, and hold their decisions through p2. In p1 the OTA's outputs and its first-stage outputs are
shorted, so each amplify phase starts from zero.

## Blocks

| cell | contents |
|---|---|
| phasegen | clock buffer and cross-coupled non-overlapping generator from kit standard cells |
| bias | constant-gm reference with start-up, 20 uA to each OTA, vcmi, vcmref and vcasc |
| bootstrap | clock-bootstrapped gate drive with eight NMOS fingers sharing the boosted gate |
| ota | telescopic-cascode first stage, Miller-compensated common-source second stage |
| cmfb | switched-capacitor common-mode feedback, refreshed in p1 |
| capdac | cap_cmim half units of 75 fF and quarter units of 37.5 fF, Cf = Cu = 150 fF |
| mdacswitch | reference switches, their decode and the mode register |
| comparator | four-input StrongARM with one shared tail, a track-and-hold network on each of its four gates and a set-reset latch |
| ladder | 16 rppd segments from VREFP to VREFN with tap and reference decoupling |
| refmux | transmission gates that pick a comparator's tap pair by mode |

The SPICE levels above the cells are `mdac` (capdac, bootstraps, mdacswitch, ota, cmfb),
`subadc` (ladder, six refmux, six comparators), `half` and the top cell `haysplit`. Each
mid-rail switch (input, top plate, flip-around, the two shorts and the CMFB's vcm switch) is a
bootstrap cell, because a transmission gate between 0.4 and 0.8 V has no overdrive at ss, 0 C,
1.14 V. The reference switches are plain PMOS to VREFP and plain NMOS to VREFN. The DAC has no
VCM state: a unit at zero has one half unit on each reference.

Measured figures, with the runs that made them, are under Results below.

## Production trim

Each part is trimmed once on the tester, and the chip's correction stores the coefficients.

1. Hold mode_a low and mode_b high (or the other way round), and keep them there until the trim
   ends. Release rst_n.
2. Apply a sine locked to clk at exactly 409/4096 of its frequency (0.99854 MHz at 10 MHz), with
   an amplitude between -1 and 0 dBFS (0.445 to 0.5 V peak differential).
3. Raise trim_start and wait for trim_done, about 1600 conversions (up to 2400 with large
   comparator offsets) and never more than 65536.
4. If trim_error is low, read offset_a, offset_b and slope and store them. If it is high, the
   trim failed and the engine kept the previous coefficients; check the modes and the sine.

The lock matters. A sine at exactly 1.000 MHz repeats the same ten sample voltages every period,
so most of the engine's 26 sub-cells never fill and every part ends in trim_error after 65536
conversions. An unlocked source near 1 MHz fills them only at the rate of its frequency error.
A mode change after the trim_start edge also ends the trim in trim_error, so the mode pins must
be set before it. The engine is described in the page Trim engine.

## Results

The figures below come from the CI run of 2026-12-21 on commit 458fd27 (`bash .ci/run` in a
clean clone with an empty HOME, which runs `signoff run` on `signoff/haysplit.toml` and
`signoff/mdac.toml`). In that run each half's MDAC (`ota`, `cmfb`, `capdac`, `bootstrap`,
`mdacswitch` and the assembly `mdac`) is simulated from its extracted layout, capacitance only,
and the sub-ADC, bias and phase generator from their schematics; the column "from" says which.
The model's figures come from the real-number model with parameters from that run's own block
simulations at the same corner. Rows at 0 and 70 C give the worse of the two at each corner.

| figure | limit | tt | ss | ff | from |
|---|---|---|---|---|---|
| SNDR after trim, -0.5 dBFS sine at 409/4096 of clk | at least 57 dB | 62.07 | 62.43 | 61.68 | model |
| SFDR after trim, same run (stretch) | at least 70 dB | 74 | 75.54 | 70.84 | model |
| trim length, three-sigma errors (stretch) | at most 1600 | 1593 | 1678 | 1678 | model with the RTL engine |
| interstage gain, model against transistors | at most 0.3% | 0.071 | 0.068 | 0.096 | model, extracted MDAC |
| largest error of a half's word after its line | at most 4 LSB | 0.934 | 1.03 | 0.862 | extracted MDAC |
| interstage gain error of each half and mode | at most 1% | 0.36 | 0.24 | 0.48 | extracted MDAC |
| power while converting, analog stage | at most 2.8 mW | 1.46 | | | extracted MDAC |
| OTA gain over +-0.6 V, 0 and 70 C | at least 60 dB | 65.9 | 64 | 63.1 | extracted OTA |
| phase margin of the amplify loop | at least 60 deg | 81.9 | 87.5 | 84.8 | extracted MDAC |
| residue settling 40 ns into p2, 0 and 70 C | at most 0.5 mV | 0.036 | 0.12 | 0.055 | extracted MDAC |
| the same on 5 mismatch samples | at most 0.5 mV | 0.039 | | | extracted MDAC |
| output common mode 40 ns into p2 | at most 10 mV | 6 | 6.7 | 5.3 | extracted MDAC |
| input-referred noise of both halves, 70 C | at most 200 uVrms | 150.2 | 166.9 | 152.8 | extracted MDAC, .noise and kT/C |
| comparator offset sigma, 40 samples, outer threshold | at most 4 mV | 2.31 | | | schematic |
| the same at the zero threshold | at most 4 mV | 1.63 | | | schematic |
| bias start-up, 0 and 70 C | at most 5 us | 0.068 | 0.37 | 0.063 | schematic |
| conversions until the common mode holds | at most 20 | 15 | 15 | 15 | extracted MDAC |
| worst sub-ADC threshold error | at most 25 mV | 1.5 | 1.5 | 1.5 | schematic sub-ADC |
| outer threshold budget | at most 25 mV | 19.2 | 19.2 | 19.2 | schematic sub-ADC |
| bootstrapped switch, ss, 0 C | at most 200 ohm | | 147.9 | | extracted |
| trim engine against its estimator | 0 | 0 | | | gated RTL in Icarus, `signoff sim` of 2026-12-21 |
| trim engine outputs unknown after reset | 0 | 0 | | | the same run |
| flow violations after routing | 0 | 0 | | | OpenROAD flow, run 12 of 2026-12-21 |
| worst slack at the slow and fast corners, 5% derate | at least 0 ns | 0.085 | | | the same flow run |

The engine and flow rows come from the runs they name, made after the CI run above on the
clock-gated engine; a whole CI run of the current commit had not ended when this page was
written. The power row covers the analog stage. The trim engine, its clock gated, adds 0.334 mW
between trims at the flow's slow corner, so the macro draws about 1.8 mW while it converts, and
2.15 mW through a trim, against 0.3 mW in the plan's budget, so for the 160 us of a trim the
macro draws about 3.6 mW (open list; page Trim engine hardening). The model's SNDR before the
trim is 59 to 60 dB at the three corners.

## Plots

`make plots` draws these from the last whole sign-off run.

![residue against input in both modes, model and extracted transistors, tt](transfer.png)

![residue after the largest steps, tt, 0 C, extracted MDAC](settling.png)

![OTA gain against differential output at each corner, extracted OTA](ota_gain.png)

![spectra of the corrected output before and after trim, model, tt, three-sigma errors](spectrum.png)

## Layout

One half's MDAC is drawn: the five leaves and the assembly `mdac`, by the script
`layout/mdac.py`, as described in the drawn-MDAC document. The other half uses the same cells,
and the sub-ADC, bias and phase generator are not drawn.

![drawn MDAC of one half](mdac_layout.png)

| cell | bounding box (um) |
|---|---|
| mdac | 288 x 346 |
| capdac | 72 x 80 |
| ota | 172 x 37 |
| mdacswitch | 137 x 53 |
| bootstrap | 75 x 22 |
| cmfb | 72 x 38 |
