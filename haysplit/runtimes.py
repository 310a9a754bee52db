"""Minutes each bench took in a signoff run folder, for the overview's table."""

import argparse
import sys
from pathlib import Path


def bench_minutes(folder):
    """Per bench: runs and summed minutes, each run from its first file to its log's last line."""
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        raise FileNotFoundError(f"{spec} holds no bench runs")
    benches = {}
    # a deck bench runs from its deck to its log, a command bench from its netlist to its log
    starts = [(deck, deck.with_name("run.log")) for deck in spec.glob("*/*/run.sp")]
    starts += [(command.with_name("cells.spice"), command.with_name("command.log"))
               for command in spec.glob("*/*/command.log.cmd")]
    for start, log in sorted(starts):
        if not start.exists() or not log.exists():
            raise FileNotFoundError(f"{start.parent} lacks the start or the log of its run")
        minutes = (log.stat().st_mtime - start.stat().st_mtime) / 60
        runs, total = benches.get(start.parent.parent.name, (0, 0.0))
        benches[start.parent.parent.name] = (runs + 1, total + minutes)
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
