"""Ideal whole-stage and settling waveforms with known answers."""

import numpy as np

PERIOD = 100e-9
VDD = 1.2
VREF = 0.5
PLAIN_THRESHOLDS = np.array([-312.5, -187.5, -62.5, 62.5, 187.5, 312.5]) * 1e-3
SHIFTED_THRESHOLDS = np.array([-250, -125, 0, 125, 250, 375]) * 1e-3


def phases(time, period=PERIOD, high=48e-9, lead=0.5e-9, gap=1e-9):
    """p1e, p1 and p2 of the stage: p1 while the clock is high, p2 after the gap."""
    phase = np.mod(time, period)
    p1 = (phase > gap) & (phase < high)
    p1e = (phase > gap) & (phase < high - lead)
    p2 = (phase > high + gap) & (phase < period - gap)
    return p1e * VDD, p1 * VDD, p2 * VDD


def ideal_residue(vin, shifted, dac_gain=1.0):
    thresholds = SHIFTED_THRESHOLDS if shifted else PLAIN_THRESHOLDS
    count = int(np.sum(vin > thresholds))
    code = (-3.0 if count == 0 else count - 2.5) if shifted else count - 3.0
    return count, 4 * vin - code * VREF * dac_gain


def stage(conversions=32, mode_change=17, shift_b=0.0, gain_b=1.0, dac_gain_b=1.0, frequency=345e3, step=0.1e-9,
          tau=3e-9):
    """Both halves converting a sine; half b's residue carries a gain and a shifted-mode offset."""
    time = np.arange(0, conversions * PERIOD, step)
    p1e, p1, p2 = phases(time)
    vin = 0.48 * np.sin(2 * np.pi * frequency * time)
    columns = {"p1e": p1e, "p2": p2, "vin": vin, "vref": np.full_like(time, VREF)}
    for half in "ab":
        residue = np.zeros_like(time)
        bits = np.zeros((6, time.size))
        mode = np.zeros_like(time)
        for index in range(conversions):
            start = index * PERIOD
            sample = start + 48e-9 - 0.5e-9
            shifted = (index < mode_change) == (half == "b")
            count, value = ideal_residue(0.48 * np.sin(2 * np.pi * frequency * sample), shifted,
                                         dac_gain_b if half == "b" else 1.0)
            if half == "b":
                value = value * gain_b + shift_b * shifted
            amplify = (time >= start + 49e-9) & (time < start + PERIOD)
            residue[amplify] = value * (1 - np.exp(-(time[amplify] - start - 49e-9) / tau))
            held = (time >= sample) & (time < start + PERIOD + 48e-9 - 0.5e-9)
            bits[:count, held] = VDD
            mode[(time >= start) & (time < start + PERIOD)] = VDD * shifted
        columns[f"res_{half}"] = residue
        columns[f"mode_q_{half}"] = mode
        for bit in range(6):
            columns[f"code_{half}{bit}"] = bits[bit]
    return time, columns


def settling(steps, taus, cm_offsets, cm_tau=5e-9, period=400e-9, high=48e-9, step=0.05e-9, ota_offset=0.0, gain=2000):
    """Residue, load, common mode and summing-node differential for long amplify phases."""
    count = len(steps) + 1
    time = np.arange(0, count * period, step)
    _, _, p2 = phases(time, period, high)
    res, cm = np.zeros_like(time), np.full_like(time, 0.6)
    for index, (value, tau, offset) in enumerate(zip(steps, taus, cm_offsets), start=1):
        start = index * period + high + 1e-9
        amplify = (time >= start) & (time < (index + 1) * period - 1e-9)
        res[amplify] = value * (1 - np.exp(-(time[amplify] - start) / tau))
        cm[amplify] = 0.6 + offset * np.exp(-(time[amplify] - start) / cm_tau)
    return time, {"p2": p2, "res": res, "load": 0.99 * res, "cm": cm, "sum": ota_offset - res / gain}


def write(path, time, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(["time", *names]) + "\n")
        for row in zip(time, *(columns[name] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
