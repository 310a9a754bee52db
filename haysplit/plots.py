"""Plots for the datasheet from a whole sign-off run."""

import argparse
import math
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from . import full, gain_bench, model_bench, spectrum, waveform

ROOT = Path(__file__).resolve().parents[1]

# keys of the model's parameters file and their number of values
PARAMETER_SIZES = {"vref_v": 1, "cf_ff": 1, "c1_ff": 1, "c2_ff": 1, "c3_ff": 1, "cq_ff": 1, "cp_ff": 1,
                   "tau_ns": 1, "amplify_ns": 1, "noise_uvrms": 1, "ota_sigma_mv": 1, "gain_db": 5,
                   "thresholds_plain_mv": 6, "thresholds_shifted_mv": 6}

GAIN_CORNERS = ("tt", "ss", "ff")
GAIN_TEMPERATURES = (0, 70)
GAIN_MINIMUM_DB = 60

CLOCK_MHZ = 10.0
# corrected output of a 0.5 V peak differential input, 1024 LSB per Vref of input
FULL_SCALE_LSB = 512


class PlotError(ValueError):
    pass


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    return pyplot


def reconstruction(data, path, skip):
    waves = waveform.read(data)
    pairs, high = full.conversions(waves, 40e-9, skip)
    vref = full.onchip_reference(waves, pairs)
    figure, axis = pyplot().subplots(figsize=(6, 3.2), dpi=100)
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
    waves = waveform.read(data)
    starts = waveform.crossings(waves.time, waves["p2"], np.max(waves["p2"]) / 2, rising=True)[skip:]
    figure, axis = pyplot().subplots(figsize=(6, 3.2), dpi=100)
    for start in starts:
        window = (waves.time >= start - 5e-9) & (waves.time <= start + 60e-9)
        axis.plot((waves.time[window] - start) * 1e9, waves["res"][window] * 1e3)
    axis.axvline(40, color="grey", linewidth=0.8)
    axis.set_xlabel("time into p2 (ns)")
    axis.set_ylabel("residue (mV differential)")
    figure.tight_layout()
    figure.savefig(path)


def read_parameters(path):
    """The model's parameters file as {key: value or list of values}."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise PlotError(f"cannot read the model's parameters {path}: {error.strerror}") from None
    parameters = {}
    for number, line in enumerate(lines, 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        key, values = words[0], words[1:]
        if key not in PARAMETER_SIZES:
            raise PlotError(f"{path}:{number}: unknown key {key!r}")
        if key in parameters:
            raise PlotError(f"{path}:{number}: {key} given twice")
        if len(values) != PARAMETER_SIZES[key]:
            raise PlotError(f"{path}:{number}: {key} needs {PARAMETER_SIZES[key]} values, found {len(values)}")
        try:
            numbers = [float(value) for value in values]
        except ValueError:
            raise PlotError(f"{path}:{number}: {key} has a value that is not a number") from None
        if not all(math.isfinite(value) for value in numbers):
            raise PlotError(f"{path}:{number}: {key} has a value that is not finite")
        parameters[key] = numbers[0] if len(numbers) == 1 else numbers
    missing = [key for key in PARAMETER_SIZES if key not in parameters]
    if missing:
        raise PlotError(f"{path}: missing {', '.join(missing)}")
    return parameters


def model_residues(parameters, inputs, modes):
    """Residues of the model's half a at each input and mode, without noise or errors."""
    with tempfile.TemporaryDirectory(prefix="haysplit_transfer_") as name:
        folder = Path(name)
        model_bench.write_parameters(folder / "params.txt", dict(parameters, noise_uvrms=0.0))
        (folder / "inputs.txt").write_text("".join(f"{vin:.9f} {int(mode)}\n" for vin, mode in zip(inputs, modes)))
        program = model_bench.build(folder, "gain_bench", ["model/half.sv", "model/gain_bench.sv"])
        model_bench.simulate_model(folder, program, "transfer", [
            f"+params={folder / 'params.txt'}", f"+errors={ROOT / 'tests/cases/errors_none.txt'}",
            f"+inputs={folder / 'inputs.txt'}", f"+residues={folder / 'residues.txt'}"])
        rows = np.loadtxt(folder / "residues.txt", ndmin=2)
    if rows.shape != (len(inputs), 4):
        raise PlotError(f"the model wrote {rows.shape[0]} residues for {len(inputs)} inputs")
    return rows[:, 3]


def mdac_source(folder):
    """'extracted' or 'schematic', after the MDAC in the run's cells."""
    try:
        cells = (Path(folder) / "cells.spice").read_text()
    except OSError as error:
        raise PlotError(f"cannot read the run's cells: {error}") from None
    if not re.search(r"(?m)^\*\s*mdac\b", cells):
        raise PlotError(f"{folder}/cells.spice holds no MDAC")
    return "extracted" if re.search(r"(?m)^\*\s*mdac, extracted", cells) else "schematic"


def transfer(folder, path):
    folder = Path(folder)
    parameters = read_parameters(folder / "params.txt")
    source = mdac_source(folder)
    _, (inputs, _, modes, residues) = model_bench.half_run(folder / "half.dat")

    grid = np.linspace(-0.5, 0.5, 1001)
    lines = model_residues(parameters, np.concatenate([grid, grid]), [0] * grid.size + [1] * grid.size)

    figure, axis = pyplot().subplots(figsize=(6, 3.2), dpi=100)
    for shifted, name, color, marker in ((False, "plain", "C0", "o"), (True, "shifted", "C1", "s")):
        model = lines[grid.size:] if shifted else lines[:grid.size]
        axis.plot(grid, model, color=color, linewidth=1, label=f"model, {name}")
        chosen = modes == shifted
        axis.plot(inputs[chosen], residues[chosen], marker, color=color, markeredgecolor="black",
                  linestyle="none", label=f"{source} transistors, {name}")
    axis.set_xlim(-0.5, 0.5)
    axis.set_xlabel("input (V differential)")
    axis.set_ylabel("residue (V differential)")
    axis.legend(fontsize=7, ncol=2, loc="lower right")
    figure.tight_layout()
    figure.savefig(path)


def read_gain_log(path):
    """Outputs and gains of the gain bench's five points, in the order of its names."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise PlotError(f"cannot read the gain run {path}: {error.strerror}") from None
    values = {}
    for key, value in model_bench.VALUE.findall(text):
        try:
            values[key.lower()] = float(value)
        except ValueError:
            raise PlotError(f"{path}: {key} = {value} is not a number") from None
    outputs, gains = [], []
    for name in gain_bench.NAMES:
        for key, into in ((f"vod_{name}_v", outputs), (f"gain_db_{name}", gains)):
            if key not in values or not math.isfinite(values[key]):
                raise PlotError(f"{path}: no figure {key}")
            into.append(values[key])
    if values.get("min_gain_db") == 0:
        raise PlotError(f"{path}: the gain bench voided this run (min_gain_db = 0)")
    return outputs, gains


def ota_gain(folder, path):
    figure, axis = pyplot().subplots(figsize=(6, 3.2), dpi=100)
    for corner, color in zip(GAIN_CORNERS, ("C0", "C3", "C2")):
        for temperature, style in zip(GAIN_TEMPERATURES, ("-", "--")):
            outputs, gains = read_gain_log(Path(folder) / f"{corner}_temp_{temperature}" / "command.log")
            axis.plot(outputs, gains, style, color=color, marker="o", markersize=3,
                      label=f"{corner}, {temperature} C")
    axis.axhline(GAIN_MINIMUM_DB, color="grey", linewidth=0.8, label="specification")
    axis.set_ylim(GAIN_MINIMUM_DB - 10, None)
    axis.set_xlabel("output (V differential)")
    axis.set_ylabel("open-loop gain (dB)")
    axis.legend(fontsize=7, ncol=4, loc="lower center")
    figure.tight_layout()
    figure.savefig(path)


def spectrum_dbfs(samples, cycles):
    """Power per bin from bin 1 to Nyquist, in dB of a full-scale sine."""
    power, _ = spectrum.power_spectrum(samples, cycles)
    full_scale = (FULL_SCALE_LSB * len(samples)) ** 2 / 2
    return 10 * np.log10(np.maximum(power[1:], 1e-30 * full_scale) / full_scale)


def trim_spectra(record, path):
    phases = spectrum.read_record(record)
    column = spectrum.RECORD_COLUMNS.index("corrected_lsb")
    failed = spectrum.RECORD_COLUMNS.index("trim_error")
    for phase in ("before", "after"):
        if len(phases.get(phase, [])) != model_bench.SINE_POINTS:
            raise PlotError(f"{record} has no whole {model_bench.SINE_POINTS}-point block {phase} the trim")

    cycles = model_bench.SINE_CYCLES
    figure, axes = pyplot().subplots(2, 1, sharex=True, sharey=True, figsize=(6, 3.2), dpi=100)
    floor = 0
    for axis, phase, color in zip(axes, ("before", "after"), ("C1", "C0")):
        samples = phases[phase][:, column]
        levels = spectrum_dbfs(samples, cycles)
        frequencies = np.arange(1, levels.size + 1) * CLOCK_MHZ / samples.size
        floor = min(floor, np.percentile(levels, 1))
        # a trim that ends in trim_error keeps the old coefficients, so the block is no trimmed stage
        note = " (trim_error)" if phase == "after" and phases[phase][:, failed].any() else ""
        axis.plot(frequencies, levels, color=color, linewidth=0.5,
                  label=f"{phase} trim{note}: SNDR {spectrum.sndr_db(samples, cycles):.1f} dB,"
                        f" SFDR {spectrum.sfdr_db(samples, cycles):.1f} dB")
        axis.set_ylabel("dBFS")
        axis.legend(fontsize=7, loc="upper right")
    axes[0].set_xlim(0, CLOCK_MHZ / 2)
    axes[0].set_ylim(10 * math.floor(floor / 10) - 10, 10)
    axes[1].set_xlabel("frequency (MHz at 10 MHz clock)")
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--full", help="wrdata file of the whole-stage run")
    parser.add_argument("--settling", help="wrdata file of the settling run")
    parser.add_argument("--transfer", help="the model bench's run folder at tt (params.txt, half.dat)")
    parser.add_argument("--ota-gain", help="the gain bench's folder of corner runs")
    parser.add_argument("--spectrum", help="the model bench's conversion record at tt")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    options = parser.parse_args(argv)
    try:
        if options.full:
            reconstruction(options.full, f"{options.out}/reconstruction.png", 3)
        if options.settling:
            residue(options.settling, f"{options.out}/settling.png", 6)
        if options.transfer:
            transfer(options.transfer, f"{options.out}/transfer.png")
        if options.ota_gain:
            ota_gain(options.ota_gain, f"{options.out}/ota_gain.png")
        if options.spectrum:
            trim_spectra(options.spectrum, f"{options.out}/spectrum.png")
    except (ValueError, model_bench.BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
