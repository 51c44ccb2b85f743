"""Detector step bench: the one-point trim of the corner's process, then benches/detector_step.sp at that trim."""

import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import detector_bench  # noqa: E402
from detector_bench import BenchError  # noqa: E402

DECK = "benches/detector_step.sp"
# what the deck echoes, each exactly once
FIGURES = ("settle_ns", "half_final_v", "half_step_mv", "settle_top_ns", "half_top_v", "det_out_settle_ns")
ECHOED = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")


def step_deck(template, includes, trim):
    """The deck with the run's includes and its trim_v after the title line."""
    lines = template.splitlines()
    if len(lines) < 2:
        raise BenchError("the step deck is empty")
    if not math.isfinite(trim):
        raise BenchError("non-finite trim")
    return "\n".join([lines[0], *(f'.include "{path}"' for path in includes), f".param trim_v = {trim:.6g}",
                      *lines[1:]]) + "\n"


def echoed_figures(log, names=FIGURES):
    """The named 'name = number' lines of an ngspice log; each must be there once and finite."""
    found = {}
    for line in log.splitlines():
        match = ECHOED.match(line)
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        if name in found:
            raise BenchError(f"{name} printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise BenchError(f"{name} is not a number: {match.group(2)!r}") from None
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"the deck printed no {', '.join(missing)}")
    return {name: found[name] for name in names}


def main():
    folder = os.environ["SIGNOFF_DIR"]
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    # a part whose range misses V0 stays at the nearer end, as on the tester, and still steps
    trim = detector_bench.trim_detector(detector_bench.Simulator(folder, header, netlist), clamp=True)

    template = open(DECK).read()
    detector_bench.run_deck(folder, "step", step_deck(template, [header, netlist], trim.trim))
    with open(os.path.join(folder, "step.log")) as handle:
        figures = echoed_figures(handle.read())

    print(f"detector steps, process {os.environ.get('SIGNOFF_PROCESS', '?')}")
    return {
        "trim_v": trim.trim,
        "trim_in_range": 1 if abs(trim.residual) <= detector_bench.TRIM_TOLERANCE_DB else 0,
        **figures,
    }


if __name__ == "__main__":
    detector_bench.run_command(main, "detector step bench")
