import numpy as np
import pytest

from haysplit import spectrum

POINTS = 4096
CYCLES = 409
AMPLITUDE = 0.5


def tone(cycles, amplitude, phase=0.0, points=POINTS):
    k = np.arange(points)
    return amplitude * np.sin(2 * np.pi * cycles * k / points + phase)


def scaled_noise(rms, seed=7, points=POINTS):
    noise = np.random.default_rng(seed).standard_normal(points)
    noise -= noise.mean()
    return noise * rms / noise.std()


def test_harmonic_and_noise():
    # third harmonic at -60 dBc and noise at -70 dBc: SNDR 59.59 dB, SFDR 60 dB
    third = AMPLITUDE * 1e-3
    noise_rms = AMPLITUDE / np.sqrt(2) * 10 ** (-70 / 20)
    samples = tone(CYCLES, AMPLITUDE) + tone(3 * CYCLES, third, 0.3) + scaled_noise(noise_rms)
    expected = -10 * np.log10(1e-6 + 1e-7)
    assert spectrum.sndr_db(samples, CYCLES) == pytest.approx(expected, abs=0.1)
    assert spectrum.sfdr_db(samples, CYCLES) == pytest.approx(60.0, abs=0.1)


def test_harmonic_beyond_nyquist_folds():
    # the fifth harmonic of 409 in 4096 folds to bin 2045
    samples = tone(CYCLES, AMPLITUDE) + tone(5 * CYCLES, AMPLITUDE * 10 ** (-66 / 20))
    assert spectrum.sndr_db(samples, CYCLES) == pytest.approx(66.0, abs=0.01)
    assert spectrum.sfdr_db(samples, CYCLES) == pytest.approx(66.0, abs=0.01)


def test_sfdr_follows_larger_spur_in_both_orders():
    low = AMPLITUDE * 10 ** (-80 / 20)
    high = AMPLITUDE * 10 ** (-72 / 20)
    first = tone(CYCLES, AMPLITUDE) + tone(100, high) + tone(1500, low)
    second = tone(CYCLES, AMPLITUDE) + tone(100, low) + tone(1500, high)
    for samples in (first, second):
        assert spectrum.sfdr_db(samples, CYCLES) == pytest.approx(72.0, abs=0.01)
        assert spectrum.sndr_db(samples, CYCLES) == pytest.approx(
            -10 * np.log10(10 ** -7.2 + 10 ** -8.0), abs=0.01)


def test_dc_is_excluded():
    samples = tone(CYCLES, AMPLITUDE) + 0.1 + tone(3 * CYCLES, AMPLITUDE * 1e-3)
    assert spectrum.sndr_db(samples, CYCLES) == pytest.approx(60.0, abs=0.01)


def test_short_record_raises():
    with pytest.raises(ValueError, match="fewer than 1024"):
        spectrum.sndr_db(tone(51, AMPLITUDE, points=512), 51)


def test_non_coherent_record_raises():
    samples = tone(CYCLES + 0.01, AMPLITUDE)
    with pytest.raises(ValueError, match="not coherent"):
        spectrum.sndr_db(samples, CYCLES)
    with pytest.raises(ValueError, match="not coherent"):
        spectrum.sfdr_db(samples, CYCLES)


def test_wrong_bin_raises():
    with pytest.raises(ValueError, match="largest bin"):
        spectrum.sndr_db(tone(CYCLES, AMPLITUDE), CYCLES + 2)


def test_garbled_record_raises():
    samples = tone(CYCLES, AMPLITUDE)
    samples[100] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        spectrum.sndr_db(samples, CYCLES)
    with pytest.raises(ValueError, match="not numeric"):
        spectrum.sfdr_db(["0.1", "x"] * 1024, CYCLES)


def write_record(path, rows, extra=""):
    with open(path, "w") as out:
        out.write("# " + " ".join(spectrum.RECORD_COLUMNS) + "\n# phase after\n")
        for k, value in enumerate(rows):
            out.write(f"{k} 0.0 0 1 0 7 7 0 1 0 0 0 0 1 0 {value}\n")
        out.write(extra)


def test_record_after_phase(tmp_path, capsys):
    path = tmp_path / "record.txt"
    write_record(path, 400 * np.sin(2 * np.pi * CYCLES * np.arange(POINTS) / POINTS)
                 + 400e-3 * np.sin(2 * np.pi * 3 * CYCLES * np.arange(POINTS) / POINTS))
    spectrum.main([str(path)])
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["sndr_db = 60.00", "sfdr_db = 60.00"]


def test_garbled_conversion_record_fails(tmp_path):
    path = tmp_path / "record.txt"
    write_record(path, np.zeros(10), "11 0.0 0 1 0 7 7 0 1 0 0 0 0 x 0 0.0\n")
    with pytest.raises(SystemExit, match="not a number"):
        spectrum.main([str(path)])
    with pytest.raises(SystemExit, match="cannot read"):
        spectrum.main([str(tmp_path / "missing.txt")])
