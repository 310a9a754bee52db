"""Minutes each bench took in a signoff run folder, for the overview's table."""

import argparse
import sys
from pathlib import Path


def bench_minutes(folder):
    """Per bench: runs and summed minutes, each run from its deck's writing to its log's last line."""
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        raise FileNotFoundError(f"{spec} holds no bench runs")
    benches = {}
    for deck in sorted(spec.glob("*/*/run.sp")):
        log = deck.with_name("run.log")
        if not log.exists():
            raise FileNotFoundError(f"{deck.parent} has a deck but no log")
        minutes = (log.stat().st_mtime - deck.stat().st_mtime) / 60
        runs, total = benches.get(deck.parent.parent.name, (0, 0.0))
        benches[deck.parent.parent.name] = (runs + 1, total + minutes)
    if not benches:
        raise FileNotFoundError(f"{spec} holds no bench runs")
    return benches


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="signoff output folders, such as build/signoff/haysplit")
    options = parser.parse_args(argv)
    print("| bench | runs | minutes, one core each |")
    print("|---|---|---|")
    grand = 0.0
    for folder in options.folders:
        try:
            benches = bench_minutes(folder)
        except FileNotFoundError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        for name, (runs, minutes) in sorted(benches.items(), key=lambda item: -item[1][1]):
            print(f"| {name} | {runs} | {minutes:.1f} |")
            grand += minutes
    print(f"| all | | {grand:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
