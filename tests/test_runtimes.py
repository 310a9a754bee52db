import os

import pytest

from haysplit import runtimes


def touch(path, when):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("")
    os.utime(path, (when, when))


def test_deck_and_command_runs_are_timed(tmp_path):
    spec = tmp_path / "spec"
    touch(spec / "settling" / "tt" / "run.sp", 1000)
    touch(spec / "settling" / "tt" / "run.log", 1120)
    touch(spec / "settling" / "ss" / "run.sp", 1000)
    touch(spec / "settling" / "ss" / "run.log", 1060)
    touch(spec / "model" / "tt" / "cells.spice", 2000)
    touch(spec / "model" / "tt" / "command.log.cmd", 2000)
    touch(spec / "model" / "tt" / "command.log", 2300)
    benches = runtimes.bench_minutes(tmp_path)
    assert benches["settling"] == (2, pytest.approx(3.0))
    assert benches["model"] == (1, pytest.approx(5.0))


def test_a_run_without_its_log_fails(tmp_path):
    touch(tmp_path / "spec" / "model" / "tt" / "cells.spice", 2000)
    touch(tmp_path / "spec" / "model" / "tt" / "command.log.cmd", 2000)
    with pytest.raises(FileNotFoundError):
        runtimes.bench_minutes(tmp_path)
    with pytest.raises(FileNotFoundError):
        runtimes.bench_minutes(tmp_path / "nothing")
