"""SNDR and SFDR of coherently sampled sine records, and of the model's conversion record."""

import argparse
import sys

import numpy as np

MIN_SAMPLES = 1024

# A coherent record leaves only noise in the signal's neighbouring bins. The limit sits far above
# the noise of a 10-bit record per bin (about -90 dBc) and catches a tone 0.001 bin off.
LEAKAGE_DBC = -60.0

RECORD_COLUMNS = ("conversion vin_v mode_a mode_b trim_start code_a code_b mode_q_a mode_q_b "
                  "be_a be_b d_a d_b trim_done trim_error corrected_lsb").split()


def power_spectrum(samples, cycles):
    """One-sided power per bin (DC to Nyquist) of a coherent record, checked first."""
    try:
        samples = np.asarray(samples, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"the record is not numeric: {error}") from None
    if samples.ndim != 1:
        raise ValueError("the record must be one column of samples")
    points = samples.size
    if points < MIN_SAMPLES:
        raise ValueError(f"the record has {points} samples, fewer than {MIN_SAMPLES}")
    if not np.all(np.isfinite(samples)):
        raise ValueError("the record holds NaN or infinite samples")
    if int(cycles) != cycles or not 1 <= cycles < points / 2:
        raise ValueError(f"{cycles} cycles is not a bin between DC and Nyquist of {points} points")
    cycles = int(cycles)

    spectrum = np.abs(np.fft.rfft(samples)) ** 2
    power = spectrum.copy()
    power[1:] *= 2
    if points % 2 == 0:
        power[-1] = spectrum[-1]

    ac = power[1:]
    if ac.max() == 0:
        raise ValueError("the record holds no signal")
    if int(np.argmax(ac)) + 1 != cycles:
        raise ValueError(f"the largest bin is {int(np.argmax(ac)) + 1}, not the signal's {cycles}")
    for neighbour in (cycles - 1, cycles + 1):
        if 1 <= neighbour < power.size:
            leakage = 10 * np.log10(max(power[neighbour], 1e-300) / power[cycles])
            if leakage > LEAKAGE_DBC:
                raise ValueError(f"bin {neighbour} holds {leakage:.1f} dBc, so the record is not"
                                 f" coherent at {cycles} cycles")
    return power, cycles


def sndr_db(samples, cycles):
    """Signal over everything else but DC, with no window."""
    power, cycles = power_spectrum(samples, cycles)
    signal = power[cycles]
    rest = power[1:].sum() - signal
    if rest <= 0:
        return float("inf")
    return float(10 * np.log10(signal / rest))


def sfdr_db(samples, cycles):
    """Signal over the largest other bin, DC excluded."""
    power, cycles = power_spectrum(samples, cycles)
    others = np.delete(power[1:], cycles - 1)
    spur = others.max()
    if spur <= 0:
        return float("inf")
    return float(10 * np.log10(power[cycles] / spur))


def read_record(path):
    """Columns of the model's conversion record, by the phase named in its '# phase' lines."""
    phases = {}
    phase = None
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise ValueError(f"cannot read the record {path}: {error}") from None
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if text.startswith("#"):
            words = text[1:].split()
            if len(words) == 2 and words[0] == "phase":
                phase = words[1]
                phases.setdefault(phase, [])
            continue
        if not text:
            continue
        fields = text.split()
        if len(fields) != len(RECORD_COLUMNS):
            raise ValueError(f"{path}:{number}: {len(fields)} columns, not {len(RECORD_COLUMNS)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: a column is not a number: {text}") from None
        if not np.all(np.isfinite(row)):
            raise ValueError(f"{path}:{number}: NaN or infinite value")
        if phase is None:
            raise ValueError(f"{path}:{number}: conversion before any '# phase' line")
        phases[phase].append(row)
    return {name: np.array(rows).reshape(-1, len(RECORD_COLUMNS)) for name, rows in phases.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="conversion record written by the model")
    parser.add_argument("--cycles", type=int, default=409)
    args = parser.parse_args(argv)

    column = RECORD_COLUMNS.index("corrected_lsb")
    try:
        phases = read_record(args.record)
        if "after" not in phases:
            raise ValueError(f"{args.record} has no 'after' phase")
        for phase, prefix in (("before", "before_"), ("after", "")):
            if phase not in phases:
                continue
            samples = phases[phase][:, column]
            print(f"sndr_{prefix}db = {sndr_db(samples, args.cycles):.2f}")
            print(f"sfdr_{prefix}db = {sfdr_db(samples, args.cycles):.2f}")
    except ValueError as error:
        sys.exit(f"spectrum: {error}")


if __name__ == "__main__":
    main()
