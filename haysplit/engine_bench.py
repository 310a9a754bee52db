"""Trim engine bench: model records replayed into the RTL and compared with the estimator."""

import argparse
import math
import os
import shutil
import subprocess
import sys
from dataclasses import dataclass, field

from . import estimator

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES_DIR = os.path.join(ROOT, "tests", "cases")
MODEL_SOURCES = ["model/half.sv", "model/backend.sv", "rtl/clock_gate.sv", "rtl/trim_engine.sv", "rtl/tb/record_tb.sv"]
REPLAY_SOURCES = ["rtl/clock_gate.sv", "rtl/trim_engine.sv", "rtl/tb/engine_tb.sv"]
RESET_SOURCES = ["rtl/clock_gate.sv", "rtl/trim_engine.sv", "rtl/tb/reset_tb.sv"]
RUN_LIMIT_S = 600

CYCLES = 409
POINTS = 4096
FULL_SCALE_V = 0.5
START = 100
SECOND_START = 3000
PULSE = 8
ONE = 1 << 15


class BenchError(RuntimeError):
    pass


@dataclass
class Case:
    name: str
    errors: str
    modes: tuple = (0, 1)
    params: str = "params_typical.txt"
    dbfs: list = field(default_factory=lambda: [(-0.5, None)])
    schedule: list = None
    conversions: int = 3000
    reset_at: int = None
    error: int = 0
    kept: bool = False


def one_trim(modes, start=START):
    return [(0, *modes, 0), (start, *modes, 1), (start + PULSE, *modes, 0)]


def second_trim(modes, second_modes=None, change_at=None, second_start=SECOND_START):
    """A good trim, then a second one whose modes change at change_at (default with the start)."""
    second_modes = second_modes or modes
    change_at = second_start if change_at is None else change_at
    steps = one_trim(modes)
    if change_at < second_start:
        steps += [(change_at, *second_modes, 0), (second_start, *second_modes, 1)]
    elif change_at == second_start:
        steps += [(second_start, *second_modes, 1)]
    else:
        steps += [(second_start, *modes, 1), (change_at, *second_modes, 1)]
    steps.append((max(second_start, change_at) + PULSE, *second_modes, 0))
    return steps


def cases():
    listed = [
        Case("nominal_a_plain", "errors_none.txt", (0, 1)),
        Case("nominal_b_plain", "errors_none.txt", (1, 0)),
        Case("known", "errors_known.txt", (0, 1)),
        Case("known_swapped", "errors_known_swapped.txt", (0, 1)),
        Case("known_b_plain", "errors_known.txt", (1, 0)),
        Case("known_swapped_b_plain", "errors_known_swapped.txt", (1, 0)),
        Case("three_sigma", "errors_three_sigma.txt", (0, 1)),
        Case("three_sigma_swapped", "errors_three_sigma_swapped.txt", (0, 1)),
        Case("mode_change_on_start", "errors_known.txt",
             schedule=[(0, 1, 0, 0), (START, 0, 1, 1), (START + PULSE, 0, 1, 0)]),
        Case("mode_change_after_start", "errors_known.txt", conversions=3600, error=1, kept=True,
             schedule=second_trim((0, 1), (1, 0), SECOND_START + 1)),
        Case("same_mode", "errors_known.txt", conversions=3600, error=1, kept=True,
             schedule=second_trim((0, 1), (1, 1), SECOND_START - 50)),
        Case("sine_minus_1p5_dbfs", "errors_known.txt", dbfs=[(-0.5, SECOND_START), (-1.5, None)],
             conversions=SECOND_START + estimator.TIMEOUT + 400, error=1, kept=True,
             schedule=second_trim((0, 1))),
        Case("sine_minus_3_dbfs", "errors_known.txt", dbfs=[(-0.5, SECOND_START), (-3.0, None)],
             conversions=SECOND_START + estimator.TIMEOUT + 400, error=1, kept=True,
             schedule=second_trim((0, 1))),
        Case("reset_mid_trim", "errors_known.txt", conversions=3600, reset_at=700,
             schedule=one_trim((0, 1)) + [(1000, 0, 1, 1), (1000 + PULSE, 0, 1, 0)]),
    ]
    patterns = ["high_low", "low_high", "alternate_up", "alternate_down"]
    for pattern in patterns:
        for modes, pairing in (((0, 1), "a_plain"), ((1, 0), "b_plain")):
            listed.append(Case(f"ff_{pattern}_{pairing}", f"errors_ff_{pattern}.txt", modes,
                               "params_ff_thresholds.txt", dbfs=[(-1.0, None)]))
    for pattern in patterns:
        for modes, pairing in (((0, 1), "a_plain"), ((1, 0), "b_plain")):
            listed.append(Case(f"ff_harsh_{pattern}_{pairing}", f"errors_ff_{pattern}.txt", modes,
                               "params_ff_harsh.txt", dbfs=[(-1.0, None)]))
    for case in listed:
        if case.schedule is None:
            case.schedule = one_trim(case.modes)
    return listed


# Files of one case

def write_input(case, path):
    """The production sine, locked at 409/4096 of the clock, at each block's level in turn."""
    with open(path, "w") as handle:
        handle.write(f"# {CYCLES}/{POINTS} of the clock, levels {case.dbfs} dBFS\n")
        conversion = 0
        for dbfs, count in case.dbfs:
            amplitude = FULL_SCALE_V * 10 ** (dbfs / 20)
            end = case.conversions if count is None else conversion + count
            for k in range(conversion, end):
                handle.write(f"{amplitude * math.sin(2 * math.pi * CYCLES * k / POINTS):.9f}\n")
            conversion = end


def write_schedule(case, path):
    with open(path, "w") as handle:
        handle.write("# conversion mode_a mode_b trim_start\n")
        for step in case.schedule:
            handle.write(" ".join(str(value) for value in step) + "\n")


def run(command, what, cwd=ROOT):
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=RUN_LIMIT_S)
    except FileNotFoundError:
        raise BenchError(f"{what}: {command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{what}: no end within {RUN_LIMIT_S} s") from None
    if result.returncode != 0 or "FATAL" in result.stdout or "ERROR" in result.stderr:
        raise BenchError(f"{what} failed ({result.returncode}):\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


def build(outdir):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    model = os.path.join(outdir, "record_tb.vvp")
    replay = os.path.join(outdir, "engine_tb.vvp")
    run(["iverilog", "-g2012", "-o", model] + MODEL_SOURCES, "building the model's record bench")
    run(["iverilog", "-g2012", "-o", replay] + REPLAY_SOURCES, "building the replay bench")
    return model, replay


def reset_test(outdir):
    """Output bits still unknown after reset, from the reset bench."""
    bench = os.path.join(outdir, "reset_tb.vvp")
    run(["iverilog", "-g2012", "-o", bench] + RESET_SOURCES, "building the reset bench")
    printed = run(["vvp", "-n", bench], "reset bench")
    for line in printed.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "unknown_outputs" and fields[1] == "=" and fields[2].isdigit():
            return int(fields[2])
    raise BenchError(f"the reset bench printed no unknown_outputs:\n{printed}")


def read_replay(path):
    """Lines of the replay bench: label, conversion, flags, slope and the 14 offsets."""
    lines = []
    try:
        with open(path) as handle:
            for text in handle:
                fields = text.split()
                if len(fields) != 22 or fields[2] != "done" or fields[4] != "error":
                    raise BenchError(f"{path}: garbled line '{text.strip()}'")
                values = [int(value) for value in fields[1:2] + fields[3:4] + fields[5:6] + fields[7:]]
                lines.append({"label": fields[0], "conversion": values[0], "done": values[1],
                              "error": values[2], "slope": values[3], "offset_a": values[4:11],
                              "offset_b": values[11:18]})
    except OSError:
        raise BenchError(f"the replay bench wrote no {path}") from None
    except ValueError:
        raise BenchError(f"{path} holds an unknown value") from None
    if not lines or lines[-1]["label"] != "final":
        raise BenchError(f"{path} has no final line")
    return lines


def coefficients(outputs):
    return outputs["offset_a"] + outputs["offset_b"] + [outputs["slope"]]


# One case

def run_case(case, model, replay, outdir):
    folder = os.path.join(outdir, case.name)
    os.makedirs(folder, exist_ok=True)
    input_path = os.path.join(folder, "input.txt")
    schedule_path = os.path.join(folder, "schedule.txt")
    record_path = os.path.join(folder, "record.txt")
    replay_path = os.path.join(folder, "replay.txt")
    write_input(case, input_path)
    write_schedule(case, schedule_path)
    reset = [f"+reset_at={case.reset_at}"] if case.reset_at is not None else []
    run(["vvp", "-n", model, f"+params={os.path.join(CASES_DIR, case.params)}",
         f"+errors={os.path.join(CASES_DIR, case.errors)}", f"+input={input_path}",
         f"+schedule={schedule_path}", f"+record={record_path}", f"+conversions={case.conversions}"]
        + reset, f"model record of {case.name}")
    rows = estimator.read_record(record_path)
    run(["vvp", "-n", replay, f"+record={record_path}", f"+out={replay_path}"] + reset,
        f"replay of {case.name}")
    lines = read_replay(replay_path)
    engine, flags = estimator.replay(rows, reset_at=case.reset_at)
    return judge(case, rows, lines, engine, flags)


def judge(case, rows, lines, engine, flags):
    final = lines[-1]
    expected = engine.outputs()
    mismatches = sum(mine != theirs for mine, theirs in zip(coefficients(final), coefficients(expected)))
    mismatches += (final["done"] != expected["trim_done"]) + (final["error"] != expected["trim_error"])

    # Each trim must end on the same conversion in both.
    rtl_ends = [line["conversion"] for line in lines if line["label"] == "flags" and line["done"] == 1]
    estimated_ends = [trim.end for trim in engine.trims if trim.end is not None]
    mismatches += sum(a != b for a, b in zip(rtl_ends, estimated_ends)) + abs(len(rtl_ends) - len(estimated_ends))

    starts = [k for k, row in enumerate(rows)
              if row["trim_start"] and (k == 0 or not rows[k - 1]["trim_start"] or k == case.reset_at)]
    last_start = starts[-1] if starts else 0
    ends_after = [end for end in rtl_ends if end >= last_start]
    conversions = (ends_after[0] if ends_after else len(rows) - 1) - last_start

    misses = []
    if final["done"] != 1 or final["error"] != case.error:
        misses.append(f"ended with done {final['done']} and error {final['error']}, "
                      f"where done 1 and error {case.error} were due")
    if case.kept:
        good = [line for line in lines if line["label"] == "flags" and line["done"] and not line["error"]]
        if not good or coefficients(good[0]) == [0] * 14 + [ONE]:
            misses.append("no earlier trim gave coefficients to keep")
        elif coefficients(good[0]) != coefficients(final):
            misses.append("the earlier trim's coefficients were not kept")
    if case.reset_at is not None:
        resets = [line for line in lines if line["label"] == "reset"]
        if not resets or coefficients(resets[0]) != [0] * 14 + [ONE] or resets[0]["done"] or resets[0]["error"]:
            misses.append("the outputs did not return to their reset values")
    return {"mismatches": mismatches, "done": final["done"], "error": final["error"],
            "conversions": conversions, "misses": misses}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("outdir")
    parser.add_argument("--only", nargs="*", help="case names to run")
    parser.add_argument("--reset-only", action="store_true", help="run the reset test alone")
    options = parser.parse_args(argv)
    os.makedirs(options.outdir, exist_ok=True)
    outdir = os.path.abspath(options.outdir)
    try:
        unknown = reset_test(outdir)
        if options.reset_only:
            print(f"unknown_outputs = {unknown}")
            return 0
        model, replay = build(outdir)
        selected = [case for case in cases() if not options.only or case.name in options.only]
        if not selected:
            raise BenchError("no case selected")
        results = {case.name: run_case(case, model, replay, outdir) for case in selected}
    except (BenchError, estimator.RecordError) as error:
        print(f"engine_bench: {error}", file=sys.stderr)
        return 1

    misses = 0
    for name, result in results.items():
        for key in ("mismatches", "done", "error", "conversions"):
            print(f"case_{name}_{key} = {result[key]}")
        for reason in result["misses"]:
            print(f"listed miss: case {name} {reason}")
        misses += bool(result["misses"])
    print(f"unknown_outputs = {unknown}")
    print(f"cases = {len(results)}")
    print(f"listed_misses = {misses}")
    print(f"mismatches = {sum(result['mismatches'] for result in results.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
