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


def half_words(waves, pairs, high, half, vref):
    inputs, words, modes = [], [], []
    for sample, read in pairs:
        bits = [waves.at(f"code_{half}{bit}", read) > high / 2 for bit in range(codes.COMPARATORS)]
        shifted = bool(waves.at(f"mode_q_{half}", read) > high / 2)
        count = codes.thermometer_count(bits)
        residue = waves.at(f"res_{half}", read)
        inputs.append(waves.at("vin", sample))
        words.append(codes.word(count, shifted, residue, vref))
        modes.append(shifted)
    return np.array(inputs), np.array(words), modes


def measure(waves, settle=40e-9, skip=2):
    pairs, high = conversions(waves, settle, skip)
    window = (waves.time >= pairs[0][0]) & (waves.time <= pairs[-1][1])
    vref = float(np.mean(waves["vref"][window]))
    if not 0.4 < vref < 0.6:
        raise waveform.WaveformError(f"on-chip reference of {vref:.4f} V is no reference")
    figures = {"conversions": len(pairs), "vref_onchip_mv": vref * 1e3}
    errors = []
    for half in HALVES:
        inputs, words, modes = half_words(waves, pairs, high, half, vref)
        if all(modes) or not any(modes):
            raise waveform.WaveformError(f"half {half} converted in one mode only")
        error, slope = codes.line_error(inputs, words)
        figures[f"error_{half}_lsb"] = error
        figures[f"slope_{half}_lsb_per_mv"] = slope * 1e-3
        errors.append(error)
    figures["error_lsb"] = max(errors)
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
