"""A half's reconstructed word from its thermometer code, mode and residue."""

import numpy as np

RESIDUE_STEPS = 128      # backend LSB is Vref/128 at the residue
BACKEND_RANGE = 160      # +-0.625 V with Vref = 0.5 V
COMPARATORS = 6


class CodeError(ValueError):
    pass


def dac_code(count, shifted):
    """DAC code c for a thermometer count of 0..6."""
    if not 0 <= count <= COMPARATORS:
        raise CodeError(f"thermometer count {count} is outside 0..{COMPARATORS}")
    if not shifted:
        return count - 3.0
    return -3.0 if count == 0 else count - 2.5


def thermometer_count(bits):
    """Number of comparators high; a bubble in the code is an error of the sub-ADC."""
    bits = [int(bool(bit)) for bit in bits]
    if len(bits) != COMPARATORS:
        raise CodeError(f"a code has {COMPARATORS} bits, not {len(bits)}")
    count = sum(bits)
    if bits != [1] * count + [0] * (COMPARATORS - count):
        raise CodeError(f"code {bits} is not a thermometer code")
    return count


def backend_word(residue, vref):
    """Ideal backend: the residue in LSBs of vref/128, rounded and clipped."""
    word = np.rint(np.asarray(residue, dtype=float) / (vref / RESIDUE_STEPS))
    return np.clip(word, -BACKEND_RANGE, BACKEND_RANGE)


def word(count, shifted, residue, vref):
    """D = 128 c + B, in LSBs of the input (1024 per Vref of input)."""
    return float(words(dac_code(count, shifted), residue, vref))


def words(dac_codes, residues, vref):
    """D for arrays of DAC codes and residues."""
    return RESIDUE_STEPS * np.asarray(dac_codes, dtype=float) + backend_word(residues, vref)


def line_error(inputs, words):
    """Largest distance of the words from their least-squares line, and the line's slope."""
    inputs = np.asarray(inputs, dtype=float)
    words = np.asarray(words, dtype=float)
    if inputs.shape != words.shape or inputs.size < 3:
        raise CodeError("a line needs at least three pairs of input and word")
    if np.ptp(inputs) == 0:
        raise CodeError("all inputs are equal, so no line can be fitted")
    slope, offset = np.polyfit(inputs, words, 1)
    return float(np.max(np.abs(words - (slope * inputs + offset)))), float(slope)
