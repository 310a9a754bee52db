from pathlib import Path

import numpy as np
import pytest

from haysplit import plots

CASES = Path(__file__).resolve().parent / "cases"

GAIN_LOG = """min_gain_db = 63.1327
gain_db_minus_0p6 = 63.1329
vod_minus_0p6_v = -0.59434
vcm_minus_0p6_v = 0.594559
gain_db_minus_0p3 = 64.0155
vod_minus_0p3_v = -0.29726
vcm_minus_0p3_v = 0.594291
gain_db_zero = 64.2793
vod_zero_v = 1.02243e-05
vcm_zero_v = 0.59428
gain_db_plus_0p3 = 64.0155
vod_plus_0p3_v = 0.297267
vcm_plus_0p3_v = 0.594291
gain_db_plus_0p6 = 63.1327
vod_plus_0p6_v = 0.594369
vcm_plus_0p6_v = 0.594559
dc_diff_mv = 0.0102243
"""


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def test_gain_log_values_in_order(tmp_path):
    outputs, gains = plots.read_gain_log(write(tmp_path, "command.log", GAIN_LOG))
    assert outputs == pytest.approx([-0.59434, -0.29726, 1.02243e-05, 0.297267, 0.594369])
    assert gains == pytest.approx([63.1329, 64.0155, 64.2793, 64.0155, 63.1327])


def test_gain_log_missing_key(tmp_path):
    text = GAIN_LOG.replace("gain_db_zero = 64.2793\n", "")
    with pytest.raises(plots.PlotError, match="gain_db_zero"):
        plots.read_gain_log(write(tmp_path, "command.log", text))


def test_gain_log_garbled_value(tmp_path):
    text = GAIN_LOG.replace("vod_plus_0p3_v = 0.297267", "vod_plus_0p3_v = 0.29.7267")
    with pytest.raises(plots.PlotError, match="vod_plus_0p3_v"):
        plots.read_gain_log(write(tmp_path, "command.log", text))


def test_gain_log_voided_run(tmp_path):
    text = GAIN_LOG.replace("min_gain_db = 63.1327", "min_gain_db = 0")
    with pytest.raises(plots.PlotError, match="voided"):
        plots.read_gain_log(write(tmp_path, "command.log", text))


def test_gain_log_missing_file(tmp_path):
    with pytest.raises(plots.PlotError, match="cannot read"):
        plots.read_gain_log(tmp_path / "command.log")


def test_parameters_of_a_case():
    parameters = plots.read_parameters(CASES / "params_ideal.txt")
    assert parameters["vref_v"] == 0.5
    assert parameters["gain_db"] == [200] * 5
    assert parameters["thresholds_shifted_mv"] == [-250, -125, 0, 125, 250, 375]


@pytest.mark.parametrize("change, message", [
    (("cp_ff 0\n", ""), "missing cp_ff"),
    (("cf_ff 150", "cf_ff 150 151"), "cf_ff needs 1"),
    (("tau_ns 1", "tau_ns one"), "not a number"),
    (("tau_ns 1", "tau_ns nan"), "not finite"),
    (("vref_v 0.5", "vref 0.5"), "unknown key"),
])
def test_parameters_garbled(tmp_path, change, message):
    text = (CASES / "params_ideal.txt").read_text().replace(*change)
    with pytest.raises(plots.PlotError, match=message):
        plots.read_parameters(write(tmp_path, "params.txt", text))


def test_model_residues_of_the_ideal_stage():
    # residue 4 vin - c Vref, with c -3 for vin -0.45 V and 1 at 0.1 V plain, 0.5 at 0.1 V shifted
    parameters = plots.read_parameters(CASES / "params_ideal.txt")
    residues = plots.model_residues(parameters, [-0.45, 0.1, 0.1], [0, 0, 1])
    assert residues == pytest.approx([-0.3, -0.1, 0.15], abs=1e-6)


def test_full_scale_sine_in_dbfs():
    points, cycles = 4096, 409
    amplitude = plots.FULL_SCALE_LSB * 10 ** (-0.5 / 20)
    samples = amplitude * np.sin(2 * np.pi * cycles * np.arange(points) / points)
    levels = plots.spectrum_dbfs(samples, cycles)
    assert levels.size == points // 2
    assert levels[cycles - 1] == pytest.approx(-0.5, abs=1e-6)
    assert np.delete(levels, cycles - 1).max() < -200


@pytest.mark.parametrize("cells, source", [
    ("* The cells of bench model\n* mdac, extracted by Magic\n.subckt mdac a b\n.ends\n", "extracted"),
    ("* The cells of bench model\n* mdac\n.subckt mdac a b\n.ends\n", "schematic"),
])
def test_mdac_source(tmp_path, cells, source):
    write(tmp_path, "cells.spice", cells)
    assert plots.mdac_source(tmp_path) == source


def test_mdac_source_without_mdac(tmp_path):
    write(tmp_path, "cells.spice", "* The cells of bench loop\n* ota\n")
    with pytest.raises(plots.PlotError, match="no MDAC"):
        plots.mdac_source(tmp_path)
