"""Conversion records from the ideal stage equations, with a known gain and DAC error per segment."""

import math
import random

VREF = 0.5
PLAIN_MV = [-312.5, -187.5, -62.5, 62.5, 187.5, 312.5]
SHIFTED_MV = [-250, -125, 0, 125, 250, 375]
START = 100


def dac_code(count, shifted):
    if not shifted:
        return count - 3
    return -3 if count == 0 else count - 2.5


def known_offsets(dac_errors):
    """Offsets in 1/16 LSB that a DAC error of dac_errors[n] (in Vref) puts on segment n."""
    return [-128 * 16 * (error - dac_errors[3]) for error in dac_errors]


def write(path, modes=(0, 1), gains=(1.0, 1.0), dac_errors=([0] * 7, [0] * 7), conversions=3000,
          start=START, dbfs=-0.5, noise_v=0.3e-3, seed=1):
    generator = random.Random(seed)
    amplitude = VREF * 10 ** (dbfs / 20)
    with open(path, "w") as handle:
        handle.write("# conversion vin_v mode_a mode_b trim_start code_a code_b mode_q_a mode_q_b "
                     "be_a be_b d_a d_b trim_done trim_error corrected_lsb\n")
        for k in range(conversions):
            vin = amplitude * math.sin(2 * math.pi * 409 * k / 4096)
            columns = {}
            for half, mode, gain, errors in zip("ab", modes, gains, dac_errors):
                thresholds = SHIFTED_MV if mode else PLAIN_MV
                count = sum(vin * 1e3 > threshold for threshold in thresholds)
                sampled = vin + generator.gauss(0, noise_v)
                residue = gain * 4 * sampled - (dac_code(count, mode) + errors[count]) * VREF
                word = max(-160, min(160, round(residue / (VREF / 128))))
                columns[half] = ((1 << count) - 1, word, int(128 * dac_code(count, mode)) + word)
            trim = int(start <= k < start + 8)
            (code_a, be_a, d_a), (code_b, be_b, d_b) = columns["a"], columns["b"]
            handle.write(f"{k} {vin:.9f} {modes[0]} {modes[1]} {trim} {code_a} {code_b} {modes[0]} "
                         f"{modes[1]} {be_a} {be_b} {d_a} {d_b} 0 0 {(d_a + d_b) / 2}\n")
