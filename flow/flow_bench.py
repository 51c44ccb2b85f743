"""Flow bench: the stock ORFS flow on the self-test sequencer, then its violations and slack at both corners."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "config.mk")
TIMING_SCRIPT = os.path.join(ROOT, "flow", "read_timing.tcl")
DESIGN = "selftest_sequencer"
PLATFORM = "ihp-sg13g2"
LIBRARY = os.path.join("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib")
SLOW_LIB = "sg13g2_stdcell_slow_1p08V_125C.lib"
FAST_LIB = "sg13g2_stdcell_fast_1p32V_m40C.lib"
THREADS = 2
FLOW_TIMEOUT = 20 * 60
TIMING_TIMEOUT = 5 * 60

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
RULES = ("max_slew", "max_capacitance", "max_fanout")
ROUTE_COUNTS = {
    "route_drc_errors": "detailedroute__route__drc_errors",
    "antenna_nets": "detailedroute__antenna__violating__nets",
}


class FlowError(RuntimeError):
    pass


# reports

def count(value, name):
    """A violation count must be a whole number of zero or more."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{name} is not a number: {value!r}")
    if not math.isfinite(value) or value < 0 or value != int(value):
        raise FlowError(f"{name} is not a count: {value!r}")
    return int(value)


def route_counts(path):
    """Routing DRC errors and antenna-violating nets from the detailed router's 5_2_route.json."""
    try:
        with open(path) as report:
            metrics = json.load(report)
    except FileNotFoundError:
        raise FlowError(f"no route report {path}")
    except json.JSONDecodeError as error:
        raise FlowError(f"unreadable route report {path}: {error}")
    if not isinstance(metrics, dict):
        raise FlowError(f"route report {path} holds no metrics")
    counts = {}
    for name, key in ROUTE_COUNTS.items():
        if key not in metrics:
            raise FlowError(f"route report {path} has no {key}")
        counts[name] = count(metrics[key], key)
    return counts


SLACK_LINE = re.compile(r"^slack (\w+) (\w+) (scene|path) (\S+)\s*$")
RULE_LINE = re.compile(r"^rule (\w+) (\S+)\s*$")


def timing_figures(text):
    """Worst slack (ns) of each corner and check, and the design-rule counts, from read_timing.tcl's output.

    Every corner and check needs its scene's worst slack and at least one path group's worst path.
    """
    slacks = {(corner, check): {"scene": [], "path": []} for corner in CORNERS for check in CHECKS}
    rules = {}
    for line in text.splitlines():
        if line.startswith("slack "):
            match = SLACK_LINE.match(line)
            if not match:
                raise FlowError(f"unparsed slack line: {line!r}")
            corner, check, kind, value = match.groups()
            if (corner, check) not in slacks:
                raise FlowError(f"unknown corner or check: {line!r}")
            try:
                slack = float(value)
            except ValueError:
                raise FlowError(f"unparsed slack: {line!r}")
            if not math.isfinite(slack) or abs(slack) > 1e6:
                raise FlowError(f"no finite slack (unconstrained?): {line!r}")
            slacks[corner, check][kind].append(slack)
        elif line.startswith("rule "):
            match = RULE_LINE.match(line)
            if not match or match.group(1) not in RULES:
                raise FlowError(f"unparsed rule line: {line!r}")
            try:
                rules[match.group(1)] = count(float(match.group(2)), match.group(1))
            except ValueError:
                raise FlowError(f"unparsed rule count: {line!r}")

    figures = {}
    for (corner, check), found in slacks.items():
        if not found["scene"] or not found["path"]:
            raise FlowError(f"no {check} slack for the {corner} corner")
        figures[f"{check}_slack_{corner}_ns"] = min(found["scene"] + found["path"])
    for rule in RULES:
        if rule not in rules:
            raise FlowError(f"no {rule} violation count")
        figures[f"{rule}_violations"] = rules[rule]
    return figures


def violations(route, timing):
    """Routing DRC errors, antenna nets, and slew, capacitance and fanout violations, together."""
    return sum(route.values()) + sum(timing[f"{rule}_violations"] for rule in RULES)


# runs

def run(command, log_path, timeout, env=None):
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=env, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{command[0]} timed out after {timeout} s, see {log_path}")
    if result.returncode != 0:
        with open(log_path) as log:
            tail = log.read().splitlines()[-15:]
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log_path}:\n" + "\n".join(tail))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    flow_home = os.environ.get("FLOW_HOME")
    pdk_root = os.environ.get("PDK_ROOT")
    if not folder or not flow_home or not pdk_root:
        raise FlowError("SIGNOFF_DIR, FLOW_HOME and PDK_ROOT must be set")
    for tool in ("make", "openroad", "yosys", "klayout"):
        if not shutil.which(tool):
            raise FlowError(f"{tool} is not on the path")

    # make does not redo earlier stages after a config change, so every run starts empty
    work = os.path.join(os.path.abspath(folder), "orfs")
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)

    start = time.monotonic()
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={THREADS}"],
        os.path.join(folder, "flow.log"), FLOW_TIMEOUT)
    flow_seconds = time.monotonic() - start

    results = os.path.join(work, "results", PLATFORM, DESIGN, "base")
    route = route_counts(os.path.join(work, "logs", PLATFORM, DESIGN, "base", "5_2_route.json"))

    timing_log = os.path.join(folder, "timing.log")
    env = dict(os.environ,
               FLOW_RESULTS=results,
               SLOW_LIB=os.path.join(pdk_root, LIBRARY, SLOW_LIB),
               FAST_LIB=os.path.join(pdk_root, LIBRARY, FAST_LIB))
    run(["openroad", "-no_init", "-no_splash", "-threads", str(THREADS), "-exit", TIMING_SCRIPT],
        timing_log, TIMING_TIMEOUT, env)
    with open(timing_log) as log:
        timing = timing_figures(log.read())

    return {
        "violations": violations(route, timing),
        **{f"setup_slack_{corner}_ns": timing[f"setup_slack_{corner}_ns"] for corner in CORNERS},
        **{f"hold_slack_{corner}_ns": timing[f"hold_slack_{corner}_ns"] for corner in CORNERS},
        **route,
        **{f"{rule}_violations": timing[f"{rule}_violations"] for rule in RULES},
        "flow_seconds": round(flow_seconds),
    }


if __name__ == "__main__":
    try:
        figures = main()
    except (FlowError, OSError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
