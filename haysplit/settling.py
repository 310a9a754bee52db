"""Residue settling after the largest steps, from a transient with long amplify phases."""

import argparse
import sys

import numpy as np

from . import waveform


def amplify_values(waves, signal, settle, final, skip=0):
    """For each amplify phase, the signal settle and final after p2 rises."""
    high = np.max(waves["p2"])
    if high < 0.5:
        raise waveform.WaveformError("p2 never rises")
    starts = waveform.crossings(waves.time, waves["p2"], high / 2, rising=True)[skip:]
    ends = waveform.crossings(waves.time, waves["p2"], high / 2, rising=False)
    found = []
    for start in starts:
        stop = ends[ends > start]
        if not stop.size:
            break
        if start + final > stop[0]:
            raise waveform.WaveformError(f"the amplify phase at {start * 1e9:.1f} ns is shorter than {final * 1e9:.0f} ns")
        found.append((waves.at(signal, start + settle), waves.at(signal, start + final)))
    if not found:
        raise waveform.WaveformError("no whole amplify phase in the run")
    return found


def input_offset(residue, summing):
    """The OTA's input offset from the settled summing-node differential.

    The loop leaves out/A plus the offset across the inputs, so a line through the settled
    pairs of residue and input differential crosses zero residue at the offset.
    """
    finals = np.array([late for _, late in residue])
    across = np.array([late for _, late in summing])
    if not (np.any(finals > 0) and np.any(finals < 0)):
        raise waveform.WaveformError("the input offset needs settled residues of both signs")
    _, offset = np.polyfit(finals, across, 1)
    return float(offset)


def measure(waves, settle=40e-9, final=300e-9, vcm=0.6, skip=0):
    residue = amplify_values(waves, "res", settle, final, skip)
    load = amplify_values(waves, "load", settle, final, skip)
    common = amplify_values(waves, "cm", settle, final, skip)
    summing = amplify_values(waves, "sum", settle, final, skip)
    return {
        "error_mv": max(abs(early - late) for early, late in residue) * 1e3,
        "load_error_mv": max(abs(early - late) for early, late in load) * 1e3,
        "cm_error_mv": max(abs(early - vcm) for early, _ in common) * 1e3,
        "cm_final_mv": max(abs(late - vcm) for _, late in common) * 1e3,
        "largest_step_mv": max(abs(late) for _, late in residue) * 1e3,
        "ota_offset_mv": input_offset(residue, summing) * 1e3,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="wrdata file with time, p2, res, load, cm and sum")
    parser.add_argument("--settle-ns", type=float, default=40.0)
    parser.add_argument("--final-ns", type=float, default=300.0)
    parser.add_argument("--vcm", type=float, default=0.6)
    parser.add_argument("--skip", type=int, default=1, help="amplify phases left out at the start")
    options = parser.parse_args(argv)
    return waveform.report(lambda: measure(waveform.read(options.data), options.settle_ns * 1e-9, options.final_ns * 1e-9,
                                           options.vcm, options.skip))


if __name__ == "__main__":
    sys.exit(main())
