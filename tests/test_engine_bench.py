import pytest

import known_record
from haysplit import engine_bench, estimator


def replay_line(label, conversion, outputs):
    values = [outputs["slope"]] + outputs["offset_a"] + outputs["offset_b"]
    return (f"{label} {conversion} done {outputs['trim_done']} error {outputs['trim_error']} slope "
            + " ".join(str(value) for value in values) + "\n")


@pytest.fixture
def trimmed(tmp_path):
    path = tmp_path / "record.txt"
    known_record.write(path, dac_errors=([0.09, 0, -0.06, 0, 0.03, 0, 0.12], [0] * 7))
    rows = estimator.read_record(path)
    engine, flags = estimator.replay(rows)
    return rows, engine, flags


def judged(tmp_path, trimmed, change=None):
    rows, engine, flags = trimmed
    outputs = engine.outputs()
    if change:
        change(outputs)
    path = tmp_path / "replay.txt"
    end = engine.trims[0].end
    path.write_text(replay_line("flags", end, outputs) + replay_line("final", len(rows) - 1, outputs))
    case = engine_bench.Case("test", "errors_none.txt")
    return engine_bench.judge(case, rows, engine_bench.read_replay(path), engine, flags)


def test_agreement_counts_nothing(tmp_path, trimmed):
    result = judged(tmp_path, trimmed)
    assert (result["mismatches"], result["done"], result["error"], result["misses"]) == (0, 1, 0, [])
    assert result["conversions"] == trimmed[1].trims[0].end - known_record.START


def test_each_differing_coefficient_counts(tmp_path, trimmed):
    def two_offsets(outputs):
        outputs["offset_a"][0] += 1
        outputs["offset_b"][6] -= 1
    assert judged(tmp_path, trimmed, two_offsets)["mismatches"] == 2

    def slope_and_error(outputs):
        outputs["slope"] += 1
        outputs["trim_error"] = 1
    result = judged(tmp_path, trimmed, slope_and_error)
    assert result["mismatches"] == 2 and result["misses"]


def test_garbled_or_missing_replay_fails(tmp_path):
    with pytest.raises(engine_bench.BenchError, match="wrote no"):
        engine_bench.read_replay(tmp_path / "none.txt")
    path = tmp_path / "replay.txt"
    path.write_text("final 10 done 1 error 0 slope 32768 0 0 0\n")
    with pytest.raises(engine_bench.BenchError, match="garbled"):
        engine_bench.read_replay(path)
    path.write_text("final 10 done 1 error 0 slope 32768" + " x" * 14 + "\n")
    with pytest.raises(engine_bench.BenchError, match="unknown value"):
        engine_bench.read_replay(path)
    path.write_text("flags 10 done 1 error 0 slope 32768" + " 0" * 14 + "\n")
    with pytest.raises(engine_bench.BenchError, match="no final"):
        engine_bench.read_replay(path)
