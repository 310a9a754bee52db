import math

import pytest

from haysplit import model_bench

ARRAY = """
.subckt capdac cfp cfn u1ap u1bp u2ap u2bp u3ap u3bp u1an u1bn u2an u2bn u3an u3bn qap qbp qan qbn topp topn vss
X1 topp cfp cap_cmim l=7u w=7u
X2 topp cfp cap_cmim l=7u w=7u
X3 topn cfn cap_cmim l=7u w=7u
X4 topn cfn cap_cmim l=7u w=7u
X5 topp u1ap cap_cmim l=7u w=7u
X6 topp u1bp cap_cmim l=7u w=7u
X7 topn u1an cap_cmim l=7u w=7u
X8 topn u1bn cap_cmim l=7u w=7u
X9 topp u2ap cap_cmim l=7u w=7u
X10 topp u2bp cap_cmim l=7u w=7u
X11 topn u2an cap_cmim l=7u w=7u
X12 topn u2bn cap_cmim l=7u w=7u
X13 topp u3ap cap_cmim l=7u w=7u
X14 topp u3bp cap_cmim l=7u w=7u
X15 topn u3an cap_cmim l=7u w=7u
X16 topn u3bn cap_cmim l=7u w=7u
X17 topp qap cap_cmim l=5u w=5u
X18 topp qbp cap_cmim l=5u w=5u
X19 topn qan cap_cmim l=5u w=5u
X20 topn qbn cap_cmim l=5u w=5u
C1 topp u1ap 2f
C2 topp u1an 1f
C3 vss topn 10f
.ends capdac
"""

OTA = """
.subckt ota inp inn outp outn o1p o1n vcmfb ibias vdd vss
X1 x1p inp tail vss sg13_lv_nmos w=16u l=0.4u
X2 x1p inp tail vss sg13_lv_nmos w=16u l=0.4u
X3 tail inn x1n vss sg13_lv_nmos w=32u l=0.4u
X4 vdd vcmfb y5p vdd sg13_lv_pmos w=24u l=0.5u
X5 y5n vcmfb vdd vdd sg13_lv_pmos w=24u l=0.5u
.ends ota
"""


class Units:
    """Stands in for a corner: MIM sizes by a fixed capacitance per area, no simulation."""

    def __init__(self, cells):
        self.cells = cells

    def simulate(self, name, body):
        sizes = [line.split() for line in body.splitlines() if line.startswith("Xunit")]
        return {f"unit{index}_ff": 1.5 * model_bench.number(words[4].split("=")[1]) * 1e6
                * model_bench.number(words[5].split("=")[1]) * 1e6 for index, words in enumerate(sizes)}


def test_numbers_with_their_suffixes():
    assert model_bench.number("7.02u") == pytest.approx(7.02e-6)
    assert model_bench.number("4.02131e-15") == pytest.approx(4.02131e-15)
    assert model_bench.number("1meg") == pytest.approx(1e6)
    assert model_bench.number("2M") == pytest.approx(2e-3)
    with pytest.raises(model_bench.BenchError):
        model_bench.number("seven")


def test_array_capacitors_count_own_side_less_other_side():
    values = model_bench.array_capacitors(Units(ARRAY))
    unit = 1.5 * 49
    assert values["cf"] == pytest.approx(2 * unit)
    assert values["c2"] == pytest.approx(2 * unit)
    assert values["cq"] == pytest.approx(2 * 1.5 * 25)
    # 2 fF to its own side's u1ap and 1 fF to the other side's u1an, on the p side only
    assert values["c1"] == pytest.approx(2 * unit + (2 - 1) / 2)


def test_array_capacitors_fail_without_an_array():
    with pytest.raises(model_bench.BenchError):
        model_bench.array_capacitors(Units(OTA))


def test_ota_devices_grouped_by_side():
    pair, loads = model_bench.ota_devices(OTA)
    assert sorted(sum(area for _, area, _ in side) for side in pair.values()) == pytest.approx([12.8, 12.8])
    assert sorted(loads) == ["y5n", "y5p"]


def test_offset_sigma_is_pelgrom_of_pair_and_loads():
    sigma = model_bench.offset_sigma(pair_area=12.8, load_area=12.0, gm_ratio=0.5)
    pair = math.sqrt(2) * 3.9 / math.sqrt(12.8)
    load = math.sqrt(2) * 2.2 / math.sqrt(12.0)
    assert sigma == pytest.approx(math.hypot(pair, 0.5 * load))
    # a load four times smaller in area doubles its share
    assert model_bench.offset_sigma(12.8, 3.0, 0.5) == pytest.approx(math.hypot(pair, load))


def test_ota_devices_fail_when_a_side_is_missing():
    with pytest.raises(model_bench.BenchError):
        model_bench.ota_devices(OTA.replace("inn", "inx"))


def test_gain_curve_reads_the_grid_at_the_held_outputs():
    # a V-shaped curve, 70 dB at zero and 64 dB at +-0.6 V, held 50 mV short at the ends
    outputs = [-0.55, -0.3, 0.0, 0.3, 0.55]
    gains = [64.5, 67.0, 70.0, 67.0, 64.5]
    curve = model_bench.gain_curve(outputs, gains, [0.6] * 5)
    assert curve[2] == pytest.approx(70.0)
    assert curve[0] == pytest.approx(64.0)
    assert curve[4] == pytest.approx(64.0)
    # unequal ends in both orders stay where they were measured
    lopsided = model_bench.gain_curve([-0.6, -0.3, 0.0, 0.3, 0.6], [60, 66, 70, 68, 65], [0.6] * 5)
    assert lopsided == pytest.approx([60, 66, 70, 68, 65])
    assert model_bench.gain_curve([-0.6, -0.3, 0.0, 0.3, 0.6], [65, 68, 70, 66, 60], [0.6] * 5)[4] == pytest.approx(60)


def test_gain_curve_refuses_another_operating_point():
    with pytest.raises(model_bench.BenchError):
        model_bench.gain_curve([-0.6, -0.3, 0.0, 0.3, 0.4], [60, 66, 70, 66, 60], [0.6] * 5)
    with pytest.raises(model_bench.BenchError):
        model_bench.gain_curve([-0.6, -0.3, 0.0, 0.3, 0.6], [60, 66, 70, 66, 60], [0.6, 0.6, 0.63, 0.6, 0.6])
