"""Plots for the datasheet from the whole-stage and settling runs."""

import argparse
import sys

import numpy as np

from . import codes, full, settling, waveform


def reconstruction(data, path, skip):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    waves = waveform.read(data)
    pairs, high = full.conversions(waves, 40e-9, skip)
    vref = full.onchip_reference(waves, pairs)
    figure, axis = pyplot.subplots(figsize=(6, 3.2), dpi=100)
    for half, marker in zip(full.HALVES, "os"):
        inputs, words, modes = full.half_words(waves, pairs, high, half, vref)
        slope, offset = np.polyfit(inputs, words, 1)
        error = words - (slope * inputs + offset)
        for shifted, fill in ((False, "full"), (True, "none")):
            chosen = np.array(modes) == shifted
            axis.plot(inputs[chosen] * 1e3, error[chosen], marker, fillstyle=fill, linestyle="none",
                      label=f"half {half}, {'shifted' if shifted else 'plain'}")
    axis.axhline(4, color="grey", linewidth=0.8)
    axis.axhline(-4, color="grey", linewidth=0.8)
    axis.set_xlabel("input (mV differential)")
    axis.set_ylabel("D less its line (LSB)")
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(path)


def residue(data, path, skip):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    waves = waveform.read(data)
    starts = waveform.crossings(waves.time, waves["p2"], np.max(waves["p2"]) / 2, rising=True)[skip:]
    figure, axis = pyplot.subplots(figsize=(6, 3.2), dpi=100)
    for start in starts:
        window = (waves.time >= start - 5e-9) & (waves.time <= start + 60e-9)
        axis.plot((waves.time[window] - start) * 1e9, waves["res"][window] * 1e3)
    axis.axvline(40, color="grey", linewidth=0.8)
    axis.set_xlabel("time into p2 (ns)")
    axis.set_ylabel("residue (mV differential)")
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--full", help="wrdata file of the whole-stage run")
    parser.add_argument("--settling", help="wrdata file of the settling run")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    options = parser.parse_args(argv)
    try:
        if options.full:
            reconstruction(options.full, f"{options.out}/reconstruction.png", 3)
        if options.settling:
            residue(options.settling, f"{options.out}/settling.png", 6)
    except (waveform.WaveformError, codes.CodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
