import pytest

import known_record
from haysplit import estimator

# DAC errors of up to 0.12 Vref put 2 to 15 LSB on the segments, so a factor of 2 or a wrong
# sign moves an offset well beyond the 2 LSB that ten samples a sub-cell leave.
ERRORS_A = [0.090, 0.036, -0.060, 0.0, 0.075, -0.030, 0.120]
ERRORS_B = [-0.045, 0.060, 0.024, 0.0, -0.090, 0.045, -0.075]
GAINS = (0.992, 1.006)
TOLERANCE = 32


def trimmed(tmp_path, modes, dac_errors, gains=GAINS, **options):
    path = tmp_path / "record.txt"
    known_record.write(path, modes, gains, dac_errors, **options)
    return estimator.estimate(path)


@pytest.mark.parametrize("modes", [(0, 1), (1, 0)])
def test_known_errors_both_pairings(tmp_path, modes):
    result = trimmed(tmp_path, modes, (ERRORS_A, ERRORS_B))
    assert (result["trim_done"], result["trim_error"]) == (1, 0)
    assert result["offset_a"] == pytest.approx(known_record.known_offsets(ERRORS_A), abs=TOLERANCE)
    assert result["offset_b"] == pytest.approx(known_record.known_offsets(ERRORS_B), abs=TOLERANCE)
    assert result["slope"] / 32768 == pytest.approx(GAINS[1] / GAINS[0], abs=0.005)


def test_swapped_errors_swap_the_offsets(tmp_path):
    result = trimmed(tmp_path, (0, 1), (ERRORS_B, ERRORS_A), gains=GAINS[::-1])
    assert result["offset_a"] == pytest.approx(known_record.known_offsets(ERRORS_B), abs=TOLERANCE)
    assert result["offset_b"] == pytest.approx(known_record.known_offsets(ERRORS_A), abs=TOLERANCE)
    assert result["slope"] / 32768 == pytest.approx(GAINS[0] / GAINS[1], abs=0.005)


def test_same_mode_keeps_the_reset_coefficients(tmp_path):
    result = trimmed(tmp_path, (1, 1), (ERRORS_A, ERRORS_B))
    assert (result["trim_done"], result["trim_error"]) == (1, 1)
    assert result["offset_a"] == [0] * 7 and result["slope"] == 32768


def test_rounding_and_saturation():
    assert [estimator.divide(7, 2), estimator.divide(-7, 2), estimator.divide(5, 4)] == [4, -4, 1]
    assert estimator.divide(1 << 40, 1) == (1 << 20) - 1
    assert estimator.offsets([1000] * 6)[6] == 2047


def test_missing_or_garbled_record_raises(tmp_path):
    with pytest.raises(estimator.RecordError, match="cannot read"):
        estimator.estimate(tmp_path / "none.txt")
    path = tmp_path / "record.txt"
    known_record.write(path, conversions=20)
    good = path.read_text().splitlines()

    path.write_text("# only a comment\n")
    with pytest.raises(estimator.RecordError, match="no conversion"):
        estimator.estimate(path)
    path.write_text("\n".join(good[:5] + [good[5].rsplit(" ", 1)[0]]) + "\n")
    with pytest.raises(estimator.RecordError, match="15 columns"):
        estimator.estimate(path)
    fields = good[6].split()
    fields[11] = str(int(fields[11]) + 1)
    path.write_text("\n".join(good[:6] + [" ".join(fields)]) + "\n")
    with pytest.raises(estimator.RecordError, match="d_a"):
        estimator.estimate(path)
    path.write_text("\n".join(good[:3] + good[4:]) + "\n")
    with pytest.raises(estimator.RecordError, match="conversion 3 where 2 was due"):
        estimator.estimate(path)
