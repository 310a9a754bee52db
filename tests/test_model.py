import subprocess
from pathlib import Path

import numpy as np
import pytest

from haysplit import sine, spectrum

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SOURCES = ["model/half.sv", "model/backend.sv", "model/haysplit_model.sv", "rtl/clock_gate.sv", "rtl/trim_engine.sv"]


def compile_model(out, sources):
    subprocess.run(["iverilog", "-g2012", "-o", str(out)] + sources, cwd=ROOT, check=True,
                   capture_output=True, text=True)
    return out


def run(binary, *plusargs):
    return subprocess.run(["vvp", "-n", str(binary)] + list(plusargs), cwd=ROOT,
                          capture_output=True, text=True, timeout=300)


def figures(output):
    values = {}
    for line in output.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            values[name.strip()] = value.strip()
    return values


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    return compile_model(tmp_path_factory.mktemp("model") / "haysplit_model", SOURCES)


@pytest.fixture(scope="module")
def sine_record(tmp_path_factory):
    path = tmp_path_factory.mktemp("input") / "sine.txt"
    sine.main(["--cycles", "409", "--points", "4096", "--dbfs", "-0.5", "--out", str(path)])
    return path


def test_half_matches_ideal_residue(tmp_path):
    binary = compile_model(tmp_path / "half_bench", ["model/half.sv", "model/half_bench.sv"])
    result = run(binary)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures(result.stdout)["half_failures"] == "0"
    assert int(figures(result.stdout)["half_checked"]) > 600


def test_ideal_stage_reconstructs_input(model, sine_record, tmp_path):
    record = tmp_path / "record.txt"
    result = run(model, f"+params={CASES / 'params_ideal.txt'}",
                 f"+errors={CASES / 'errors_none.txt'}", f"+input={sine_record}",
                 f"+record={record}", "+before=4096", "+after=0")
    assert result.returncode == 0, result.stdout + result.stderr
    rows = spectrum.read_record(record)["before"]
    columns = spectrum.RECORD_COLUMNS
    vin = rows[:, columns.index("vin_v")]
    for name in ("d_a", "d_b", "corrected_lsb"):
        assert np.max(np.abs(rows[:, columns.index(name)] - 1024 * vin)) <= 0.5
    assert figures(result.stdout)["clipped_words"] == "0"


def test_ota_offset_reaches_residue_five_times(model, sine_record, tmp_path):
    # The sine starts at 0 V. 3 sigma of 1.8 mV times Ctot/Cf = 765/150 gives +27.5 mV on half
    # a's plain residue (7 LSB), and -27.5 mV on half b's shifted residue of -250 mV (-71 LSB).
    record = tmp_path / "record.txt"
    result = run(model, f"+params={CASES / 'params_nominal.txt'}",
                 f"+errors={CASES / 'errors_three_sigma.txt'}", f"+input={sine_record}",
                 f"+record={record}", "+before=1", "+after=0")
    assert result.returncode == 0, result.stdout + result.stderr
    first = spectrum.read_record(record)["before"][0]
    columns = spectrum.RECORD_COLUMNS
    assert first[columns.index("vin_v")] == 0
    assert first[columns.index("be_a")] == 7
    assert first[columns.index("be_b")] == -71


@pytest.mark.parametrize("problem", ["missing params", "garbled params", "missing input",
                                     "garbled input", "missing errors key"])
def test_bad_files_fail(model, sine_record, tmp_path, problem):
    params = CASES / "params_nominal.txt"
    errors = CASES / "errors_three_sigma.txt"
    inputs = sine_record
    if problem == "missing params":
        params = tmp_path / "absent.txt"
    elif problem == "garbled params":
        params = tmp_path / "params.txt"
        params.write_text(params_text().replace("tau_ns 2", "tau_ns two"))
    elif problem == "missing input":
        inputs = tmp_path / "absent.txt"
    elif problem == "garbled input":
        inputs = tmp_path / "input.txt"
        inputs.write_text("0.1\n0.2 0.3\n")
    else:
        errors = tmp_path / "errors.txt"
        errors.write_text((CASES / "errors_three_sigma.txt").read_text().replace("b.c2", "#"))
    result = run(model, f"+params={params}", f"+errors={errors}", f"+input={inputs}",
                 f"+record={tmp_path / 'record.txt'}", "+before=4", "+after=4")
    assert result.returncode != 0
    message = result.stdout + result.stderr
    expected = {"missing params": "cannot open", "garbled params": "not a number",
                "missing input": "cannot open", "garbled input": "one input voltage per line",
                "missing errors key": "missing b.c2"}[problem]
    assert expected in message


def params_text():
    return (CASES / "params_nominal.txt").read_text()
