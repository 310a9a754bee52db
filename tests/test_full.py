import numpy as np
import pytest

from haysplit import codes, full, waveform
from synthetic import stage, write


def run(tmp_path, **changes):
    time, columns = stage(**changes)
    path = tmp_path / "full.dat"
    write(path, time, columns)
    return full.measure(waveform.read(path))


def test_ideal_stage_is_within_rounding(tmp_path):
    figures = run(tmp_path)
    assert figures["conversions"] == 30
    assert figures["error_lsb"] < 0.6
    assert figures["slope_a_lsb_per_mv"] == pytest.approx(1.024, rel=1e-3)


def test_mode_offset_is_split_by_the_fit(tmp_path):
    # 16 mV at the residue is 4.1 backend LSBs in the shifted mode alone; the line splits it in two
    figures = run(tmp_path, shift_b=0.016)
    assert figures["error_a_lsb"] < 0.6
    assert 1.5 < figures["error_b_lsb"] < 2.7
    assert figures["error_lsb"] == figures["error_b_lsb"]


def test_worst_half_in_either_order(tmp_path):
    # the same fault on half a, by swapping which half is plain first
    plain_first = run(tmp_path, shift_b=0.016)
    time, columns = stage(shift_b=0.016)
    swapped = {name.replace("_a", "_x").replace("_b", "_a").replace("_x", "_b"): value for name, value in columns.items()}
    path = tmp_path / "swapped.dat"
    write(path, time, swapped)
    figures = full.measure(waveform.read(path))
    assert figures["error_a_lsb"] == pytest.approx(plain_first["error_b_lsb"])
    assert figures["error_lsb"] == pytest.approx(plain_first["error_lsb"])


def test_interstage_gain_error_shows(tmp_path):
    # 2% low gain on half b leaves jumps of about 2.6 LSB at each segment edge
    assert run(tmp_path, gain_b=0.98)["error_b_lsb"] > 1.0


def test_residue_read_in_amplify_phase(tmp_path):
    # read 60 ns after p2 rises, the residue has been shorted to zero again
    time, columns = stage()
    path = tmp_path / "full.dat"
    write(path, time, columns)
    assert full.measure(waveform.read(path), settle=60e-9)["error_lsb"] > 50


def test_sampling_edge(tmp_path):
    # with p1e inverted its falling edges lie 48 ns ahead of p2, so no conversion is taken
    time, columns = stage()
    columns["p1e"] = 1.2 - columns["p1e"]
    path = tmp_path / "full.dat"
    write(path, time, columns)
    with pytest.raises(waveform.WaveformError, match="whole conversions"):
        full.measure(waveform.read(path))


def test_missing_vector(tmp_path):
    time, columns = stage()
    del columns["res_b"]
    path = tmp_path / "full.dat"
    write(path, time, columns)
    with pytest.raises(waveform.WaveformError, match="res_b"):
        full.measure(waveform.read(path))


def test_one_mode_only(tmp_path):
    with pytest.raises(waveform.WaveformError, match="one mode"):
        run(tmp_path, mode_change=40)


def test_bubble_in_code(tmp_path):
    time, columns = stage()
    columns["code_a2"] = np.where(columns["code_a0"] < 0.6, 1.2, columns["code_a2"])
    path = tmp_path / "full.dat"
    write(path, time, columns)
    with pytest.raises(codes.CodeError):
        full.measure(waveform.read(path))


def test_main_reports_errors(tmp_path, capsys):
    path = tmp_path / "bad.dat"
    path.write_text("time p1e\n0 1.2\n1e-9 x\n")
    assert full.main([str(path)]) == 1
    assert "not a number" in capsys.readouterr().err
    assert full.main([str(tmp_path / "absent.dat")]) == 1


def test_interstage_gain_known(tmp_path):
    figures = run(tmp_path, gain_b=0.98)
    assert abs(figures["gain_error_a_plain_pct"]) < 0.05
    assert abs(figures["gain_error_a_shifted_pct"]) < 0.05
    assert figures["gain_error_b_plain_pct"] == pytest.approx(-2.0, abs=0.05)
    assert figures["gain_error_b_shifted_pct"] == pytest.approx(-2.0, abs=0.05)
    assert figures["gain_error_pct"] == pytest.approx(2.0, abs=0.05)


def test_interstage_gain_factor_of_two_and_sign(tmp_path):
    assert run(tmp_path, gain_b=2.0)["gain_error_pct"] == pytest.approx(100, abs=0.1)
    assert run(tmp_path, gain_b=-1.0)["gain_error_pct"] == pytest.approx(200, abs=0.1)


def test_interstage_gain_offset_is_not_gain(tmp_path):
    # 16 mV of residue offset in the shifted mode moves the words, not the gain
    assert run(tmp_path, shift_b=0.016)["gain_error_pct"] < 0.05


def test_worst_gain_in_either_order(tmp_path):
    time, columns = stage(gain_b=0.99)
    swapped = {name.replace("_a", "_x").replace("_b", "_a").replace("_x", "_b"): value for name, value in columns.items()}
    path = tmp_path / "swapped.dat"
    write(path, time, swapped)
    figures = full.measure(waveform.read(path))
    assert figures["gain_error_a_plain_pct"] == pytest.approx(-1.0, abs=0.05)
    assert abs(figures["gain_error_b_plain_pct"]) < 0.05
    assert figures["gain_error_pct"] == pytest.approx(1.0, abs=0.05)


def test_dac_reference_error_is_not_interstage_gain(tmp_path):
    figures = run(tmp_path, dac_gain_b=1.01)
    assert figures["dac_gain_error_b_plain_pct"] == pytest.approx(1.0, abs=0.05)
    assert figures["dac_gain_error_b_shifted_pct"] == pytest.approx(1.0, abs=0.05)
    assert abs(figures["dac_gain_error_a_plain_pct"]) < 0.05
    assert figures["gain_error_pct"] < 0.05


def test_interstage_gain_needs_conversions_in_each_mode(tmp_path):
    # two conversions in the plain mode after the first two are skipped
    with pytest.raises(codes.CodeError, match="residue gain"):
        run(tmp_path, mode_change=4)
