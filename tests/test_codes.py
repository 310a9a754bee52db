import pytest

from haysplit import codes


def test_code_tables():
    assert [codes.dac_code(n, False) for n in range(7)] == [-3, -2, -1, 0, 1, 2, 3]
    assert [codes.dac_code(n, True) for n in range(7)] == [-3, -1.5, -0.5, 0.5, 1.5, 2.5, 3.5]


def test_word_spans_full_scale():
    # 0.3 V plain lies above 187.5 mV, so n = 5 and c = 2
    assert codes.word(5, False, 4 * 0.3 - 2 * 0.5, 0.5) == pytest.approx(1024 * 0.3, abs=0.5)
    assert codes.word(0, True, 4 * -0.45 + 1.5, 0.5) == pytest.approx(-1024 * 0.45, abs=0.5)


def test_residue_sign_and_lsb():
    assert codes.backend_word(0.5 / 128 * 10, 0.5) == 10
    assert codes.backend_word(-0.5 / 128 * 10, 0.5) == -10
    assert codes.backend_word(1.0, 0.5) == codes.BACKEND_RANGE


def test_thermometer():
    assert codes.thermometer_count([1, 1, 1, 0, 0, 0]) == 3
    with pytest.raises(codes.CodeError, match="not a thermometer"):
        codes.thermometer_count([1, 0, 1, 0, 0, 0])
    with pytest.raises(codes.CodeError, match="6 bits"):
        codes.thermometer_count([1, 1])
    with pytest.raises(codes.CodeError):
        codes.dac_code(7, False)


def test_line_error_known_bump():
    # a bump of 4 at the centre of five points: the fit lifts by 0.8, so the bump stands 3.2 above it
    error, slope = codes.line_error([0, 1, 2, 3, 4], [0, 2, 8, 6, 8])
    assert error == pytest.approx(3.2)
    assert slope == pytest.approx(2.0)


def test_line_error_needs_a_line():
    with pytest.raises(codes.CodeError):
        codes.line_error([1, 1, 1], [1, 2, 3])
    with pytest.raises(codes.CodeError):
        codes.line_error([1, 2], [1, 2])
