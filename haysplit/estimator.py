"""Trim engine in Python, bit-exact with rtl/trim_engine.sv, run on a conversion record."""

import argparse
import sys
from dataclasses import dataclass, field

COLUMNS = ("conversion vin_v mode_a mode_b trim_start code_a code_b mode_q_a mode_q_b be_a be_b "
           "d_a d_b trim_done trim_error corrected_lsb").split()
INTEGER_COLUMNS = [name for name in COLUMNS if name not in ("vin_v", "corrected_lsb")]

LATENCY = 4
CELLS = 13
SAMPLES = 10
TIMEOUT = 65536
SPLIT_TOLERANCE = 2
QUOTIENT_LIMIT = (1 << 20) - 1
ONE = 1 << 15
B_SCALE = 40960

# Edges from the one that finds every sub-cell full to the one that writes the coefficients, and
# to the checks that can end a trim on the way (slope of cell j, the mean slope)
FINISH_EDGE = 269
SPREAD_EDGE = 2
SPREAD_PITCH = 8
MEAN_EDGE = 110


class RecordError(ValueError):
    pass


def read_record(path):
    """Rows of a conversion record as dicts, checked column by column."""
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise RecordError(f"cannot read the record {path}: {error.strerror}") from None
    rows = []
    for number, line in enumerate(lines, 1):
        text = line.split("#", 1)[0].split()
        if not text:
            continue
        if len(text) != len(COLUMNS):
            raise RecordError(f"{path}:{number}: {len(text)} columns, not {len(COLUMNS)}")
        row = {}
        for name, token in zip(COLUMNS, text):
            try:
                row[name] = int(token) if name in INTEGER_COLUMNS else float(token)
            except ValueError:
                raise RecordError(f"{path}:{number}: {name} is '{token}'") from None
        check_row(row, path, number, len(rows))
        rows.append(row)
    if not rows:
        raise RecordError(f"{path} holds no conversion")
    return rows


def check_row(row, path, number, expected):
    where = f"{path}:{number}"
    if row["conversion"] != expected:
        raise RecordError(f"{where}: conversion {row['conversion']} where {expected} was due")
    for name in ("mode_a", "mode_b", "trim_start", "mode_q_a", "mode_q_b", "trim_done", "trim_error"):
        if row[name] not in (0, 1):
            raise RecordError(f"{where}: {name} is {row[name]}, not 0 or 1")
    for half in "ab":
        if not 0 <= row[f"code_{half}"] <= 63:
            raise RecordError(f"{where}: code_{half} {row[f'code_{half}']} is outside 0..63")
        if not -256 <= row[f"be_{half}"] <= 255:
            raise RecordError(f"{where}: be_{half} {row[f'be_{half}']} does not fit 9 bits")
        rebuilt = word(ones(row[f"code_{half}"]), row[f"mode_q_{half}"], row[f"be_{half}"])
        if rebuilt != row[f"d_{half}"]:
            raise RecordError(f"{where}: d_{half} is {row[f'd_{half}']}, but its code, mode and "
                              f"backend word give {rebuilt}")


def ones(code):
    return bin(code).count("1")


def word(count, shifted, backend):
    base = 128 * count - 384
    if shifted and count:
        base += 64
    return base + backend


def saturate(value, bits=12):
    return max(-(1 << (bits - 1)), min((1 << (bits - 1)) - 1, value))


def divide(numerator, denominator):
    """Quotient rounded half away from zero, its size held to 20 bits as the divider does."""
    size = (2 * abs(numerator) + denominator) // (2 * denominator)
    size = min(size, QUOTIENT_LIMIT)
    return -size if numerator < 0 else size


class TrimFailed(Exception):
    def __init__(self, edge):
        super().__init__(edge)
        self.edge = edge


def coefficients(sums_a, sums_b, a_plain):
    """Offsets of both halves (1/16 LSB) and the slope b/a (Q1.15) from the 26 sub-cell sums."""
    total = 0
    for cell in range(CELLS):
        spread_a = sums_a[2 * cell + 1] - sums_a[2 * cell]
        spread_b = sums_b[2 * cell + 1] - sums_b[2 * cell]
        if spread_a <= 0 or spread_b <= 0:
            raise TrimFailed(SPREAD_EDGE + SPREAD_PITCH * cell)
        total += divide(spread_b << 15, spread_a)
    slope = divide(total, CELLS)
    if not (1 << 14) <= slope < (1 << 16):
        raise TrimFailed(MEAN_EDGE)

    jumps = []
    for boundary in range(1, CELLS):
        step_a = (sums_a[2 * boundary] + sums_a[2 * boundary + 1]
                  - sums_a[2 * boundary - 2] - sums_a[2 * boundary - 1])
        step_b = (sums_b[2 * boundary] + sums_b[2 * boundary + 1]
                  - sums_b[2 * boundary - 2] - sums_b[2 * boundary - 1])
        error = step_b * ONE - step_a * slope
        plain_threshold = boundary % 2 == 1
        owner_b = plain_threshold != a_plain
        if owner_b:
            jump = divide(error, B_SCALE)
        else:
            jump = -divide(4 * error, 5 * slope)
        jumps.append(saturate(jump))

    plain_jumps = jumps[0::2]
    shifted_jumps = jumps[1::2]
    plain, shifted = offsets(plain_jumps), offsets(shifted_jumps)
    return (plain, shifted, slope) if a_plain else (shifted, plain, slope)


def offsets(jumps):
    """Seven segment offsets from the jumps at a half's six thresholds, the middle one zero."""
    result = [0] * 7
    for segment in range(4, 7):
        result[segment] = saturate(sum(jumps[3:segment]))
    for segment in range(2, -1, -1):
        result[segment] = saturate(-sum(jumps[segment:3]))
    return result


@dataclass
class Trim:
    start: int
    end: int = None
    error: bool = None
    cause: str = ""
    offset_a: list = None
    offset_b: list = None
    slope: int = None


@dataclass
class Engine:
    """State of the engine between clock edges, as the RTL holds it."""
    latency: int = LATENCY
    offset_a: list = field(default_factory=lambda: [0] * 7)
    offset_b: list = field(default_factory=lambda: [0] * 7)
    slope: int = ONE
    done: int = 0
    error: int = 0
    trims: list = field(default_factory=list)

    def __post_init__(self):
        self.reset()

    def reset(self):
        self.offset_a, self.offset_b, self.slope = [0] * 7, [0] * 7, ONE
        self.done = self.error = 0
        self.line = [(0, 0, 0, 0)] * self.latency
        self.start_previous = self.mode_previous_a = self.mode_previous_b = 0
        self.state = "idle"

    def end(self, edge, error, cause=""):
        trim = self.trims[-1]
        trim.end, trim.error, trim.cause = edge, error, cause
        self.state = "idle"
        self.done, self.error = 1, int(error)
        if not error:
            self.offset_a, self.offset_b, self.slope = self.result
            trim.offset_a, trim.offset_b, trim.slope = list(self.offset_a), list(self.offset_b), self.slope

    def edge(self, edge, trim_start, code_a, code_b, mode_q_a, mode_q_b, be_a, be_b):
        """One rising clk edge; be_a and be_b belong to the conversion latency edges earlier."""
        late_code_a, late_code_b, late_mode_a, late_mode_b = self.line[-1]
        self.line = [(code_a, code_b, mode_q_a, mode_q_b)] + self.line[:-1]
        start = trim_start and not self.start_previous
        change = mode_q_a != self.mode_previous_a or mode_q_b != self.mode_previous_b
        self.start_previous, self.mode_previous_a, self.mode_previous_b = trim_start, mode_q_a, mode_q_b

        if start:
            self.trims.append(Trim(start=edge))
            self.state = "collect"
            self.done = self.error = 0
            self.a_plain = not mode_q_a
            self.elapsed = 0
            self.discard = self.latency
            self.filled = [0] * (2 * CELLS)
            self.sums_a = [0] * (2 * CELLS)
            self.sums_b = [0] * (2 * CELLS)
            self.low = [None] * CELLS
            self.high = [None] * CELLS
            self.split = [None] * CELLS
            return
        if self.state == "idle":
            return
        if change:
            self.end(edge, True, "mode change")
            return
        if self.state == "collect" and mode_q_a == mode_q_b:
            self.end(edge, True, "same mode")
            return

        if self.state == "arithmetic":
            if edge == self.finish_edge:
                self.end(edge, self.failed, self.failed_cause)
            return

        if all(count == SAMPLES for count in self.filled):
            self.state = "arithmetic"
            try:
                self.result = coefficients(self.sums_a, self.sums_b, self.a_plain)
                self.finish_edge, self.failed, self.failed_cause = edge + FINISH_EDGE, False, ""
            except TrimFailed as failure:
                self.finish_edge, self.failed = edge + failure.edge, True
                self.failed_cause = "spread or slope out of range"
            return
        if self.elapsed == TIMEOUT - 1:
            self.end(edge, True, "time-out")
            return
        self.elapsed += 1
        if self.discard:
            self.discard -= 1
            return
        self.accumulate(late_code_a, late_code_b, late_mode_a, late_mode_b, be_a, be_b)

    def accumulate(self, code_a, code_b, mode_a, mode_b, be_a, be_b):
        count_a, count_b = ones(code_a), ones(code_b)
        word_a, word_b = word(count_a, mode_a, be_a), word(count_b, mode_b, be_b)
        cell = count_a + count_b
        plain = be_a if self.a_plain else be_b
        low = plain if self.low[cell] is None else min(self.low[cell], plain)
        high = plain if self.high[cell] is None else max(self.high[cell], plain)
        self.low[cell], self.high[cell] = low, high
        middle = (low + high) >> 1
        if self.split[cell] is None or abs(middle - self.split[cell]) > SPLIT_TOLERANCE:
            self.split[cell] = middle
            for index in (2 * cell, 2 * cell + 1):
                self.filled[index] = self.sums_a[index] = self.sums_b[index] = 0
        target = 2 * cell + int(plain > self.split[cell])
        if self.filled[target] < SAMPLES:
            self.filled[target] += 1
            self.sums_a[target] += word_a
            self.sums_b[target] += word_b

    def outputs(self):
        return {"offset_a": list(self.offset_a), "offset_b": list(self.offset_b), "slope": self.slope,
                "trim_done": self.done, "trim_error": self.error}


def replay(rows, latency=LATENCY, reset_at=None):
    """Run the engine over a record; reset_at is the conversion whose edge finds the engine reset.

    Returns the engine and, for every conversion, (trim_done, trim_error) after its edge.
    """
    engine = Engine(latency=latency)
    flags = []
    for edge, row in enumerate(rows):
        if edge == reset_at:
            engine.reset()
        late = rows[edge - latency] if edge >= latency else None
        be_a = late["be_a"] if late else 0
        be_b = late["be_b"] if late else 0
        engine.edge(edge, row["trim_start"], row["code_a"], row["code_b"], row["mode_q_a"],
                    row["mode_q_b"], be_a, be_b)
        flags.append((engine.done, engine.error))
    return engine, flags


def estimate(path, latency=LATENCY, reset_at=None):
    """Offsets (1/16 LSB, segments 0 to 6) of both halves and the slope b/a (Q1.15) after a record."""
    engine, _ = replay(read_record(path), latency, reset_at)
    return engine.outputs()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record")
    parser.add_argument("--latency", type=int, default=LATENCY)
    parser.add_argument("--reset-at", type=int, help="conversion at whose edge the engine is reset")
    options = parser.parse_args(argv)
    try:
        engine, _ = replay(read_record(options.record), options.latency, options.reset_at)
    except RecordError as error:
        print(f"estimator: {error}", file=sys.stderr)
        return 1
    for trim in engine.trims:
        print(f"trim from conversion {trim.start}: end {trim.end} error {trim.error} {trim.cause}")
    outputs = engine.outputs()
    for half in "ab":
        print(f"offset_{half} = " + " ".join(str(value) for value in outputs[f"offset_{half}"]))
    print(f"slope = {outputs['slope']}")
    print(f"trim_done = {outputs['trim_done']}")
    print(f"trim_error = {outputs['trim_error']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
