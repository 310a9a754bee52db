"""Reconstruction error of both halves from a whole-stage transient."""

import argparse
import sys

import numpy as np

from . import codes, waveform

HALVES = ("a", "b")


def conversions(waves, settle, skip):
    """Sampling instants (p1e falling) and the residue instants settle after p2 rises."""
    high = max(np.max(waves["p1e"]), np.max(waves["p2"]))
    if high < 0.5:
        raise waveform.WaveformError("the phases never rise, so nothing converted")
    samples = waveform.crossings(waves.time, waves["p1e"], high / 2, rising=False)
    starts = waveform.crossings(waves.time, waves["p2"], high / 2, rising=True)
    pairs = []
    for sample in samples[skip:]:
        later = starts[starts > sample]
        if not later.size or later[0] - sample > 5e-9:
            continue
        if later[0] + settle > waves.time[-1]:
            break
        pairs.append((sample, later[0] + settle))
    if len(pairs) < 3:
        raise waveform.WaveformError(f"only {len(pairs)} whole conversions after the first {skip}")
    return pairs, high


def half_conversions(waves, pairs, high, half):
    """Each conversion's sampled input, DAC code, mode and unrounded residue."""
    inputs, dac_codes, modes, residues = [], [], [], []
    for sample, read in pairs:
        bits = [waves.at(f"code_{half}{bit}", read) > high / 2 for bit in range(codes.COMPARATORS)]
        shifted = bool(waves.at(f"mode_q_{half}", read) > high / 2)
        inputs.append(waves.at("vin", sample))
        dac_codes.append(codes.dac_code(codes.thermometer_count(bits), shifted))
        modes.append(shifted)
        residues.append(waves.at(f"res_{half}", read))
    return np.array(inputs), np.array(dac_codes), np.array(modes), np.array(residues)


def half_words(waves, pairs, high, half, vref):
    inputs, dac_codes, modes, residues = half_conversions(waves, pairs, high, half)
    return inputs, codes.words(dac_codes, residues, vref), list(modes)


def gain_errors(inputs, dac_codes, residues, vref):
    """Residue gain on the input and on the DAC's reference, each less one.

    The residue is fitted as g 4 vin - h c Vref plus an offset. g is the interstage gain; h holds
    what the DAC's reference charge gives, which the trim's segment offsets take up.
    """
    inputs = np.asarray(inputs, dtype=float)
    dac = np.asarray(dac_codes, dtype=float) * vref
    residues = np.asarray(residues, dtype=float)
    ideal = 4 * inputs - dac
    if ideal.size < 4 or np.ptp(ideal) < 0.1 * vref or np.ptp(dac) == 0:
        raise codes.CodeError("a residue gain needs at least four conversions over the residue range and two codes")
    basis = np.column_stack([4 * inputs, -dac, np.ones_like(inputs)])
    (gain, dac_gain, _), *_ = np.linalg.lstsq(basis, residues, rcond=None)
    return float(gain - 1), float(dac_gain - 1)


def mode_gain_errors(inputs, dac_codes, modes, residues, vref):
    """gain_errors of the plain and the shifted conversions apart: {"plain": (g, h), "shifted": (g, h)}."""
    inputs, dac_codes, residues = (np.asarray(values, dtype=float) for values in (inputs, dac_codes, residues))
    modes = np.asarray(modes, dtype=bool)
    errors = {}
    for shifted, name in ((False, "plain"), (True, "shifted")):
        chosen = modes == shifted
        errors[name] = gain_errors(inputs[chosen], dac_codes[chosen], residues[chosen], vref)
    return errors


def onchip_reference(waves, pairs):
    """VREFP - VREFN at the macro, averaged over the conversions taken."""
    window = (waves.time >= pairs[0][0]) & (waves.time <= pairs[-1][1])
    vref = float(np.mean(waves["vref"][window]))
    if not 0.4 < vref < 0.6:
        raise waveform.WaveformError(f"on-chip reference of {vref:.4f} V is no reference")
    return vref


def measure(waves, settle=40e-9, skip=2):
    pairs, high = conversions(waves, settle, skip)
    vref = onchip_reference(waves, pairs)
    figures = {"conversions": len(pairs), "vref_onchip_mv": vref * 1e3}
    errors, worst_gains = [], []
    for half in HALVES:
        inputs, dac_codes, modes, residues = half_conversions(waves, pairs, high, half)
        if all(modes) or not any(modes):
            raise waveform.WaveformError(f"half {half} converted in one mode only")
        error, slope = codes.line_error(inputs, codes.words(dac_codes, residues, vref))
        figures[f"error_{half}_lsb"] = error
        figures[f"slope_{half}_lsb_per_mv"] = slope * 1e-3
        errors.append(error)
        for name, (gain, dac_gain) in mode_gain_errors(inputs, dac_codes, modes, residues, vref).items():
            figures[f"gain_error_{half}_{name}_pct"] = 100 * gain
            figures[f"dac_gain_error_{half}_{name}_pct"] = 100 * dac_gain
            worst_gains.append(abs(100 * gain))
    figures["error_lsb"] = max(errors)
    figures["gain_error_pct"] = max(worst_gains)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="wrdata file of the whole-stage run")
    parser.add_argument("--settle-ns", type=float, default=40.0, help="residue instant after p2 rises")
    parser.add_argument("--skip", type=int, default=2, help="conversions left out at the start")
    options = parser.parse_args(argv)
    return waveform.report(lambda: measure(waveform.read(options.data), options.settle_ns * 1e-9, options.skip),
                           (waveform.WaveformError, codes.CodeError))


if __name__ == "__main__":
    sys.exit(main())
