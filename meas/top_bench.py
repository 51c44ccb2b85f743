"""Whole-circuit self-test: trim the detector at the corner's own process, set a window, run the sequencer."""

import argparse
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import detector_bench  # noqa: E402
import rfmeas  # noqa: E402
import top_post  # noqa: E402
from detector_bench import BenchError  # noqa: E402

DECK = "benches/selftest.sp"
SEQUENCER = "rtl/selftest_sequencer.sv"
SEQUENCER_IMAGE = "selftest_sequencer.vvp"
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# inner node to det_half, the comparator's scale, and what the threshold pins take
DIVIDER = 4.0
THRESHOLD_RANGE = (0.02, 0.35)
LOW_DBM = 8.0
# window top at 1.2 V for each process; it follows the saturated swing, 20 log10(vdd / 1.2)
HIGH_DBM_1V2 = {"ss": 15.3, "tt": 15.3, "ff": 15.3}
# windows moved around the same tone: wholly above the output, or wholly below it
BELOW_SPAN_DB = 3.0
ABOVE_LOW_DBM = 2.0
WINDOWS = ("inside", "below", "above")
# starves the replica far beyond any RF level, so the loop rails
RAIL_OFFSET = -0.3
# the forced ceiling needs no tone, and without it the run can take 20 ps steps
RAILED_PIN_DBM = -200.0
RAILED_STEP = "20p"


# window

def level_for(power_dbm, trim):
    """Inner-node level that the trimmed reading P0 + 10 log10((det - zero) / V0) maps to power_dbm."""
    if not (math.isfinite(trim.zero) and math.isfinite(trim.p0)):
        raise BenchError("non-finite trim result")
    return trim.zero + detector_bench.V0 * 10 ** ((power_dbm - trim.p0) / 10)


def high_dbm(process, vdd):
    """Window top for a process and test supply."""
    if process not in HIGH_DBM_1V2:
        raise BenchError(f"no window top for process {process!r}")
    if not vdd > 0:
        raise BenchError("the test supply must be positive")
    return HIGH_DBM_1V2[process] + 20 * math.log10(vdd / 1.2)


def window_dbm(window, process, vdd):
    """Powers that vth_lo and vth_hi stand for. The tester's window brackets the saturated output;
    the other two lie wholly above it (the output reads below the window) or wholly below it."""
    top = high_dbm(process, vdd)
    if window == "inside":
        return LOW_DBM, top
    if window == "below":
        return top, top + BELOW_SPAN_DB
    if window == "above":
        return ABOVE_LOW_DBM, LOW_DBM
    raise BenchError(f"no window {window!r}")


def thresholds(trim, process, vdd, window="inside"):
    """vth_lo and vth_hi on the comparator's scale, held inside the range that the threshold pins take."""
    clip = lambda level: min(max(level / DIVIDER, THRESHOLD_RANGE[0]), THRESHOLD_RANGE[1])
    low, high = window_dbm(window, process, vdd)
    return clip(level_for(low, trim)), clip(level_for(high, trim))


# decks

def whole_circuit_deck(template, includes, params, stop=None, max_step=None):
    """The top deck with the run's includes after its title, its tester parameters set and,
    if given, its transient ending at stop with print and largest steps of max_step.
    Every parameter must be set exactly once."""
    lines = template.splitlines()
    if len(lines) < 2:
        raise BenchError("the top deck is empty")
    out = [lines[0], *(f'.include "{path}"' for path in includes)]
    found = dict.fromkeys(params, 0)
    transients = 0
    for line in lines[1:]:
        match = re.match(r"\.param\s+(\w+)\s*=", line)
        if match and match.group(1) in params:
            name = match.group(1)
            line = f".param {name} = {params[name]:.6g}"
            found[name] += 1
        if re.match(r"tran\s", line):
            transients += 1
            fields = line.split()
            if stop is not None:
                fields[2] = stop
            if max_step is not None:
                if len(fields) != 5:
                    raise BenchError("the top deck's transient must give its largest step")
                fields[1] = fields[4] = max_step
            line = " ".join(fields)
        out.append(line)
    missing = [name for name, count in found.items() if count != 1]
    if missing or transients != 1:
        raise BenchError(f"the top deck must set {', '.join(missing) or 'one transient'} exactly once")
    return "\n".join(out) + "\n"


def cell_includes(folder, header, netlist_path):
    """Header, the cells, the kit's standard cells if the netlist has none, and the railed copy of the cells."""
    netlist = open(netlist_path).read()
    includes = [header, netlist_path]
    if not re.search(r"(?im)^\.subckt\s+sg13g2_\w+\s", netlist):
        includes.append(os.path.join(os.environ["PDK_ROOT"], STDCELLS))
    railed = os.path.join(folder, "railed_cells.spice")
    with open(railed, "w") as handle:
        handle.write(detector_bench.offset_replica(netlist, RAIL_OFFSET))
    return includes, [includes[0], railed, *includes[2:]]


# sequencer

def compile_sequencer(root, folder):
    """The sequencer's RTL in an Icarus image in the run folder, where the deck's d_cosim finds it."""
    image = os.path.join(folder, SEQUENCER_IMAGE)
    done = subprocess.run(["iverilog", "-g2012", "-o", image, os.path.join(root, SEQUENCER)],
                          capture_output=True, text=True)
    if done.returncode != 0 or not os.path.isfile(image):
        raise BenchError(f"iverilog failed on {SEQUENCER}: {(done.stdout + done.stderr).strip()[:200]}")
    return image


def read_run(folder):
    """The run's record; main moves it aside once read, so that a later run never finds a stale one."""
    return rfmeas.read_wrdata(os.path.join(folder, "top_wave.txt"), 8)


# bench

def main(window):
    folder = os.environ["SIGNOFF_DIR"]
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    process = os.environ["SIGNOFF_PROCESS"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    # ngspice expands $ROOT in the includes of the top deck and of design/hyaxbandpa.spice
    root = os.getcwd()
    os.environ["ROOT"] = root

    # a part that cannot be trimmed still goes through the window, at the nearer end of its trim range
    trim = detector_bench.trim_detector(detector_bench.Simulator(folder, header, netlist), clamp=True)
    vth_lo, vth_hi = thresholds(trim, process, vdd, window)

    compile_sequencer(root, folder)
    template = open(os.path.join(root, DECK)).read()
    normal, railed = cell_includes(folder, header, netlist)
    params = {"trim_v": trim.trim, "vth_lo_v": vth_lo, "vth_hi_v": vth_hi}

    detector_bench.run_deck(folder, window, whole_circuit_deck(template, normal, params))
    t, rf_out, cmp_out, clk, half, passed, failed, done = read_run(folder)
    figures = {
        **top_post.figures(t, rf_out, cmp_out, clk, half, vdd),
        **top_post.sequencer_figures(t, clk, passed, failed, done, vdd),
    }
    if window != "inside":
        # the answers are meant to be wrong for one threshold here; the sequencer's bits judge them
        for name in ("cmp_lo_ok", "cmp_hi_ok"):
            del figures[name]
    os.replace(os.path.join(folder, "top_wave.txt"), os.path.join(folder, f"{window}_wave.txt"))

    # the tester's own window also runs with the detector forced to its ceiling, which must fail
    if window == "inside":
        deck = whole_circuit_deck(template, railed, {**params, "pin_dbm": RAILED_PIN_DBM}, max_step=RAILED_STEP)
        detector_bench.run_deck(folder, "railed", deck)
        t, _, cmp_out, clk, half, passed, failed, done = read_run(folder)
        rail = top_post.railed_figures(t, cmp_out, clk, half, vdd)
        bits = top_post.sequencer_figures(t, clk, passed, failed, done, vdd)
        figures.update(rail)
        figures.update({f"railed_{name}": value for name, value in bits.items()})
        figures["vth_hi_headroom_mv"] = 1e3 * (rail["ceiling_half_v"] - vth_hi)
        os.replace(os.path.join(folder, "top_wave.txt"), os.path.join(folder, "railed_wave.txt"))

    figures.update({
        "trim_in_range": 1 if abs(trim.residual) <= detector_bench.TRIM_TOLERANCE_DB else 0,
        "trim_v": trim.trim,
        "det_zero_v": trim.zero,
        "v0_v": trim.step,
        "high_dbm": high_dbm(process, vdd),
        "vth_lo_v": vth_lo,
        "vth_hi_v": vth_hi,
        "vth_hi_margin_mv": 1e3 * (vth_hi - figures["sat_half_v"]),
        "vth_lo_margin_mv": 1e3 * (figures["sat_half_v"] - vth_lo),
    })
    print(f"self-test, {window} window, process {process}, {vdd} V")
    return figures


def arguments(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--window", choices=WINDOWS, default="inside")
    return parser.parse_args(argv)


if __name__ == "__main__":
    window = arguments().window
    detector_bench.run_command(lambda: main(window), f"self-test bench ({window})")
