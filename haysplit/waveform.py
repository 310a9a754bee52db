"""Waveforms written by ngspice's wrdata, and their edges."""

import sys

import numpy as np


class WaveformError(ValueError):
    pass


class Waveforms:
    def __init__(self, time, columns):
        self.time = time
        self.columns = columns

    def __getitem__(self, name):
        try:
            return self.columns[name.lower()]
        except KeyError:
            raise WaveformError(f"no vector {name!r} in the run (it has {', '.join(sorted(self.columns))})") from None

    def at(self, name, when):
        return np.interp(when, self.time, self[name])


def read(path):
    """A wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"can't read {path}: {error.strerror}") from None
    if len(header) < 2 or header[0].lower() != "time":
        raise WaveformError(f"{path}: the first line must name time and the vectors")
    if not rows:
        raise WaveformError(f"{path}: no samples")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise WaveformError(f"{path}: a sample is not a number, or a line is cut") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise WaveformError(f"{path}: {len(header)} names but rows of other lengths")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: a sample is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    names = [name.lower() for name in header[1:]]
    return Waveforms(time, dict(zip(names, data[:, 1:].T)))


def crossings(time, values, level, rising):
    """Times where values pass level in one direction, interpolated."""
    above = values > level
    if rising:
        steps = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        steps = np.nonzero(above[:-1] & ~above[1:])[0]
    first, second = values[steps], values[steps + 1]
    return time[steps] + (level - first) / (second - first) * (time[steps + 1] - time[steps])


def report(compute, errors=(WaveformError,)):
    """Print a measurement's figures as name = value, or its error; the exit status."""
    try:
        figures = compute()
    except errors as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
