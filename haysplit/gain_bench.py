"""OTA open-loop gain across the output range at one corner, each point solved on its own."""

import subprocess
import sys

from . import model_bench

# an output this far from its target, or a common mode this far from VCM, voids the gain
DC_LIMIT_V = 0.010
NAMES = ("minus_0p6", "minus_0p3", "zero", "plus_0p3", "plus_0p6")


def main():
    try:
        corner = model_bench.Corner.from_environment()
        outputs, common, gains = model_bench.gain_points(corner)
    except KeyError as missing:
        print(f"error: the gain bench needs {missing} from signoff", file=sys.stderr)
        return 1
    except (model_bench.BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    misses = [abs(output - target) for output, target in zip(outputs, model_bench.GAIN_TARGETS)]
    middle = model_bench.GAIN_TARGETS.index(0.0)
    lowest = min(gains)
    if max(misses) > DC_LIMIT_V or abs(common[middle] - 0.6) > DC_LIMIT_V:
        lowest = 0.0
    print(f"min_gain_db = {lowest:.6g}")
    for name, gain, output, level in zip(NAMES, gains, outputs, common):
        print(f"gain_db_{name} = {gain:.6g}")
        print(f"vod_{name}_v = {output:.6g}")
        print(f"vcm_{name}_v = {level:.6g}")
    print(f"dc_diff_mv = {1e3 * outputs[middle]:.6g}")
    print(f"dc_cm_mv = {1e3 * (common[middle] - 0.6):.6g}")
    print(f"dc_miss_mv = {1e3 * max(misses):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
