import math

import pytest

from haysplit import settling, waveform
from synthetic import settling as waves_for, write


def measure(tmp_path, steps, taus, offsets, **changes):
    time, columns = waves_for(steps, taus, offsets, **changes)
    path = tmp_path / "settling.dat"
    write(path, time, columns)
    return settling.measure(waveform.read(path), skip=0)


def test_known_exponential(tmp_path):
    figures = measure(tmp_path, [0.5, -0.5], [4e-9, 4e-9], [0.02, 0.0])
    assert figures["error_mv"] == pytest.approx(500 * math.exp(-10), rel=0.02)
    assert figures["cm_error_mv"] == pytest.approx(20 * math.exp(-8), rel=0.02)
    assert figures["largest_step_mv"] == pytest.approx(500, rel=1e-3)


def test_slow_step_is_worst_in_either_order(tmp_path):
    slow = 300 * math.exp(-40 / 6)
    first = measure(tmp_path, [0.5, -0.3], [4e-9, 6e-9], [0.0, 0.0])
    second = measure(tmp_path, [-0.3, 0.5], [6e-9, 4e-9], [0.0, 0.0])
    assert first["error_mv"] == pytest.approx(slow, rel=0.02)
    assert second["error_mv"] == pytest.approx(slow, rel=0.02)


def test_common_mode_sign(tmp_path):
    up = measure(tmp_path, [0.5, -0.5], [4e-9, 4e-9], [0.3, 0.0])
    down = measure(tmp_path, [0.5, -0.5], [4e-9, 4e-9], [-0.3, 0.0])
    assert up["cm_error_mv"] == pytest.approx(300 * math.exp(-8), rel=0.02)
    assert down["cm_error_mv"] == pytest.approx(up["cm_error_mv"], rel=1e-6)


def test_input_offset_and_its_sign(tmp_path):
    # out/A of 0.25 mV on either step cancels, the 2 mV offset stays
    up = measure(tmp_path, [0.5, -0.5, 0.3], [4e-9] * 3, [0.0] * 3, ota_offset=2e-3)
    down = measure(tmp_path, [-0.3, 0.5, -0.5], [4e-9] * 3, [0.0] * 3, ota_offset=-2e-3)
    assert up["ota_offset_mv"] == pytest.approx(2.0, abs=0.01)
    assert down["ota_offset_mv"] == pytest.approx(-2.0, abs=0.01)


def test_input_offset_needs_both_signs(tmp_path):
    with pytest.raises(waveform.WaveformError, match="both signs"):
        measure(tmp_path, [0.5, 0.3], [4e-9] * 2, [0.0] * 2)


def test_amplify_phase_too_short(tmp_path):
    time, columns = waves_for([0.5], [4e-9], [0.0])
    path = tmp_path / "settling.dat"
    write(path, time, columns)
    with pytest.raises(waveform.WaveformError, match="shorter"):
        settling.measure(waveform.read(path), final=500e-9, skip=0)


def test_garbled_file(tmp_path):
    path = tmp_path / "settling.dat"
    path.write_text("p2 res\n0 0\n")
    with pytest.raises(waveform.WaveformError, match="time"):
        waveform.read(path)
    path.write_text("time p2 res\n0 0\n1e-9 0 0\n")
    with pytest.raises(waveform.WaveformError, match="cut"):
        waveform.read(path)


def test_main_reports_errors(tmp_path, capsys):
    assert settling.main([str(tmp_path / "absent.dat")]) == 1
    assert "can't read" in capsys.readouterr().err
