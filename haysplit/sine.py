"""Coherent sine input record for the model."""

import argparse
import math
import sys

FULL_SCALE_V = 0.5  # peak differential


def sine(cycles, points, dbfs):
    """Samples of a sine of `cycles` periods in `points` samples at `dbfs` of full scale."""
    if points < 1 or cycles < 1 or 2 * cycles >= points:
        raise ValueError(f"{cycles} cycles in {points} points is not a sine below Nyquist")
    if dbfs > 0:
        raise ValueError(f"{dbfs} dBFS is above full scale")
    amplitude = FULL_SCALE_V * 10 ** (dbfs / 20)
    return [amplitude * math.sin(2 * math.pi * cycles * k / points) for k in range(points)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cycles", type=int, default=409)
    parser.add_argument("--points", type=int, default=4096)
    parser.add_argument("--dbfs", type=float, default=-0.5)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        samples = sine(args.cycles, args.points, args.dbfs)
    except ValueError as error:
        sys.exit(f"sine: {error}")
    with open(args.out, "w") as out:
        out.write(f"# {args.cycles} cycles in {args.points} points at {args.dbfs} dBFS"
                  f" ({FULL_SCALE_V} V peak differential full scale)\n")
        for value in samples:
            out.write(f"{value:.9f}\n")


if __name__ == "__main__":
    main()
