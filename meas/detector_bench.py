"""Detector bench: trim at 0 dBm, 27 C and 1.2 V, then the reading error over supply, temperature and power."""

import collections
import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rfmeas  # noqa: E402

F0 = 10e9
STEP = 5e-12
STOP = 20e-9
WINDOW = 5e-9
CYCLES = 50

TRIM_TEMP = 27.0
TRIM_VDD = 1.2
TRIM_POWER_DBM = 0.0
TRIM_RANGE = (0.0, 1.2)
TRIM_TOLERANCE_DB = 0.02
TRIM_ITERATIONS = 8
# step at 0 dBm that every part is trimmed to
V0 = 0.0232

SUPPLIES = (1.08, 1.2, 1.32)
TEMPERATURES = (-20.0, 27.0, 85.0)
# nominal levels sit 0.15 dB high for the tap loading and the 5 ps sampling of the tone
POWERS_DBM = (-5.0, 0.0, 6.0, 10.0, 12.0, 14.15, 17.65)
# fewer levels away from 27 C keep the bench near 3 CPU minutes a corner
EDGE_POWERS_DBM = (-5.0, 0.0, 10.0, 14.15, 17.65)
TOP_DBM = 14.0
RANGE_TOP_DBM = 17.5
SQLAW_POINTS_DBM = (10.0, 12.0)

LOOP_OFFSETS = (0.0, -0.03)
STARTUP_RAMP = 200e-9
STARTUP_STOP = 1e-6


class BenchError(RuntimeError):
    pass


Trim = collections.namedtuple("Trim", "trim residual zero p0 step current spare_db")


# measurements

def reading_error_db(step, v0, p0_dbm, true_dbm):
    """Reading minus true power; a step at or below zero reads as minus infinity."""
    if not v0 > 0:
        raise BenchError("V0 must be positive")
    if not (math.isfinite(step) and math.isfinite(p0_dbm) and math.isfinite(true_dbm)):
        raise BenchError("non-finite detector or power value")
    reading = rfmeas.detector_reading_dbm(step, 0.0, v0, p0_dbm)
    return reading - true_dbm


def worst_abs(values):
    """Largest magnitude of a non-empty list of finite errors."""
    values = list(values)
    if not values:
        raise BenchError("no error to judge")
    if not all(math.isfinite(v) for v in values):
        return math.inf
    return max(abs(v) for v in values)


def square_law_deviation_db(points, reference, target_dbm):
    """Deviation from the square law through the reference point, interpolated at target_dbm.

    points: (true_dbm, step) sorted by power; reference: (true_dbm, step).
    """
    p_ref, s_ref = reference
    if not s_ref > 0:
        raise BenchError("reference step must be positive")
    powers = [p for p, _ in points]
    deviations = []
    for p, s in points:
        if not s > 0:
            raise BenchError(f"step at {p:.2f} dBm is not positive")
        deviations.append(10 * math.log10(s / s_ref) - (p - p_ref))
    return rfmeas.interpolate(powers, deviations, target_dbm)


def secant_trim(gain_db, low, high, tolerance_db, iterations):
    """Trim setting where gain_db(trim) is zero, for a gain falling with trim.

    gain_db returns the 0 dBm step against V0 in dB. Returns (trim, gain_db at trim).
    """
    g_low, g_high = gain_db(low), gain_db(high)
    if not (g_low > 0 > g_high):
        raise BenchError(f"trim range misses V0: {g_low:+.2f} dB at {low} V, {g_high:+.2f} dB at {high} V")
    a, ga, b, gb = low, g_low, high, g_high
    best = (a, ga) if abs(ga) < abs(gb) else (b, gb)
    side = 0
    for _ in range(iterations):
        x = b - gb * (b - a) / (gb - ga)
        x = min(max(x, min(a, b) + 1e-4), max(a, b) - 1e-4)
        gx = gain_db(x)
        if abs(gx) < abs(best[1]):
            best = (x, gx)
        if abs(gx) <= tolerance_db:
            return x, gx
        # keep the bracket; halving the end kept twice (Illinois) stops the slow one-sided approach
        if gx > 0:
            a, ga = x, gx
            if side > 0:
                gb /= 2
            side = 1
        else:
            b, gb = x, gx
            if side < 0:
                ga /= 2
            side = -1
    if abs(best[1]) > tolerance_db:
        raise BenchError(f"trim search ended {best[1]:+.3f} dB from V0")
    return best


def top_half_and_monotonic(curves):
    """Largest half level over all curves, and whether det_out rises with every power step of each.

    curves: lists of (true_dbm, det_out, half), one for each supply and temperature.
    """
    top, monotonic, count = -math.inf, True, 0
    for curve in curves:
        points = sorted(curve)
        if len(points) < 2:
            raise BenchError("a power sweep needs two levels at least")
        if not all(math.isfinite(v) for point in points for v in point):
            raise BenchError("non-finite level in the power sweep")
        top = max(top, max(half for _, _, half in points))
        monotonic = monotonic and all(b[1] > a[1] for a, b in zip(points, points[1:]))
        count += 1
    if not count:
        raise BenchError("no power sweep to judge")
    return top, monotonic


# simulation

def source_amplitude(power_dbm):
    """Peak EMF of a 50 ohm source that delivers power_dbm into a matched 50 ohm load."""
    if power_dbm is None:
        return 0.0
    return 2.0 * math.sqrt(2.0 * 50.0 * 1e-3 * 10 ** (power_dbm / 10.0))


FIXTURE = """vsup sup 0 1.2
rsup sup sup1 0.1
lsup sup1 vdd 1n
cdec vdd dec 20p
rdec dec 0 1
vtrim trimsrc 0 0.6
rtrim trimsrc trim 1k
vs src 0 sin(0 0 10e9)
rs src rf 50
rl rf 0 50
xdet rf trim out half vdd 0 detector
cout out 0 20p
"""


def run_deck(folder, name, text):
    """Write name.sp in folder and run it in ngspice; an error, a stalled step or a bad exit fails."""
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(output)
    bad = [line.strip() for line in output.splitlines()
           if re.match(r"\s*(Error|Fatal)\b", line) or "Timestep too small" in line or "aborted" in line]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed in {name}: {bad[:2] or done.returncode}")


class Simulator:
    def __init__(self, folder, header, netlist):
        self.folder, self.header, self.netlist = folder, header, netlist

    def _run(self, name, body, control, fixture=FIXTURE):
        text = [f"* detector bench: {name}", f'.include "{self.header}"', f'.include "{body}"', fixture,
                ".options method=gear", ".control", *control, ".endc", ".end"]
        run_deck(self.folder, name, "\n".join(text) + "\n")

    def transients(self, name, runs):
        """runs: (temp, vdd, trim, power_dbm or None). Returns (true_dbm or None, inner mean, supply mA, half mean) each.

        det_out is taken as the inner node's mean. The 100 kohm to det_out carries no DC, so det_out
        settles to that level after some microseconds, far beyond a 10 GHz transient.
        """
        control = ["save v(rf) v(xdet.inner) i(vsup) v(half)"]
        files = []
        for k, (temp, vdd, trim, power) in enumerate(runs):
            path = f"{name}_{k}.txt"
            files.append(os.path.join(self.folder, path))
            control += [f"option temp={temp}", f"alter vsup dc {vdd}", f"alter vtrim dc {trim}",
                        f"alter @vs[sin] = [ 0 {source_amplitude(power):.6g} {F0:g} ]",
                        f"tran {STEP:g} {STOP:g}", f"wrdata {path} v(rf) v(xdet.inner) i(vsup) v(half)", "reset"]
        self._run(name, self.netlist, control)
        results = []
        for path, (_, _, _, power) in zip(files, runs):
            t, rf, _, inner, _, isup, _, half = rfmeas.read_wrdata(path, 8)
            start = STOP - WINDOW
            keep = t >= start - STEP
            true = rfmeas.tone_power_dbm(t[keep], rf[keep], F0, CYCLES) if power is not None else None
            results.append((true, rfmeas.average(t, inner, start), -1e3 * rfmeas.average(t, isup, start),
                            rfmeas.average(t, half, start)))
        return results

    def loop_gain(self, name, trim, points):
        """points: (temp, vdd, offset). Returns (crossover Hz, phase margin deg) each.

        Each point runs twice, once with the series voltage injection at the output stage's gate
        and once with the shunt current injection there.
        """
        body = patch_loop(open(self.netlist).read())
        path = os.path.join(self.folder, f"{name}_cells.spice")
        with open(path, "w") as handle:
            handle.write(body)
        control, files = [], []
        for k, (temp, vdd, offset) in enumerate(points):
            control += [f"option temp={temp}", f"alter vsup dc {vdd}", f"alter v.xdet.voffset dc {offset}"]
            pair = []
            for injection, (volts, amps) in (("v", (1, 0)), ("i", (0, 1))):
                out = f"{name}_{k}_{injection}.txt"
                pair.append(os.path.join(self.folder, out))
                control += [f"alter @v.xdet.vinject[acmag] = {volts}", f"alter @i.xdet.iinject[acmag] = {amps}",
                            "ac dec 40 1e5 1e10", f"wrdata {out} v(xdet.nbreak) v(xdet.n3) i(v.xdet.vinject)"]
            files.append(pair)
        self._run(name, path, [f"alter vtrim dc {trim}", *control])
        margins = []
        for voltage_file, current_file in files:
            frequency, v_load, v_driver, _ = injection_record(voltage_file)
            current_frequency, _, _, i_driver = injection_record(current_file)
            if not np.array_equal(frequency, current_frequency):
                raise BenchError(f"{name}: the two injections were swept at other frequencies")
            margins.append(loop_margin(frequency, middlebrook(v_load, v_driver, i_driver)))
        return margins

    def startup(self, name, points):
        """points: (temp, vdd, trim). Returns the inner node's mean at the end of a supply ramp."""
        values = []
        for k, (temp, vdd, trim) in enumerate(points):
            out = f"{name}_{k}.txt"
            fixture = FIXTURE.replace("vsup sup 0 1.2", f"vsup sup 0 pwl(0 0 {STARTUP_RAMP:g} {vdd})")
            self._run(f"{name}_{k}", self.netlist, ["save v(xdet.inner)", f"option temp={temp}", f"alter vtrim dc {trim}",
                                                    f"tran 1n {STARTUP_STOP:g} uic", f"wrdata {out} v(xdet.inner)"], fixture)
            t, inner = rfmeas.read_wrdata(os.path.join(self.folder, out), 2)
            values.append(rfmeas.average(t, inner, STARTUP_STOP - 50e-9))
        return values


def patch_loop(netlist):
    """Add the loop-gain injections at the output stage's gate and a DC offset on the replica's gate.

    A series voltage source (vinject, from n3 to nbreak) and a shunt current source into nbreak
    carry no DC, so the operating point is the closed loop's, and the gate keeps its load on n3.
    The replica's gate offset stands in for a rectified RF level.
    """
    lines, gate = [], 0
    inside = False
    for line in offset_replica(netlist, 0.0).splitlines():
        low = line.lower()
        if low.startswith(".subckt detector "):
            inside = True
        elif low.startswith(".ends"):
            inside = False
        if inside and re.match(r"(?i)^x\S+ inner n3 \S+ vdd sg13_lv_pmos", line):
            line = re.sub(r"(?i) inner n3 ", " inner nbreak ", line, count=1)
            lines += ["vinject nbreak n3 dc 0 ac 0", "iinject 0 nbreak dc 0 ac 0"]
            gate += 1
        lines.append(line)
    if gate != 1:
        raise BenchError("the detector netlist lacks the output stage")
    return "\n".join(lines) + "\n"


def offset_replica(netlist, volts):
    """Put a DC source of volts in series with the replica's gate resistor (voffset, from vg).

    A negative offset starves the replica, and the loop then drives the output up as it would
    for a rectified RF level of the same size.
    """
    lines, offset = [], 0
    inside = False
    for line in netlist.splitlines():
        low = line.lower()
        if low.startswith(".subckt detector "):
            inside = True
        elif low.startswith(".ends"):
            inside = False
        if inside and re.match(r"(?i)^x\S+ vg g2 vss rppd", line):
            line = re.sub(r"(?i) vg g2 ", " voff g2 ", line, count=1)
            lines.append(f"voffset voff vg dc {volts:g}")
            offset += 1
        lines.append(line)
    if offset != 1:
        raise BenchError("the detector netlist lacks the replica gate resistor")
    return "\n".join(lines) + "\n"


def injection_record(path):
    """Frequency, v(nbreak), v(n3) and the current through vinject, complex, from one AC wrdata file."""
    columns = rfmeas.read_wrdata(path, 9)
    frequency = columns[0]
    if not all(np.array_equal(frequency, columns[k]) for k in (3, 6)):
        raise BenchError(f"{path}: the three records disagree in frequency")
    v_load, v_driver, i_driver = (columns[k + 1] + 1j * columns[k + 2] for k in (0, 3, 6))
    return frequency, v_load, v_driver, i_driver


def middlebrook(v_load, v_driver, i_driver):
    """Loop gain from a series voltage injection (v_load on the gate side, v_driver on n3) and a unit
    shunt current injection (i_driver, the part that flows into n3): T = (Tv Ti - 1) / (Tv + Ti + 2)."""
    v_load, v_driver, i_driver = (np.asarray(x, dtype=complex) for x in (v_load, v_driver, i_driver))
    if not (v_load.shape == v_driver.shape == i_driver.shape and v_load.size):
        raise BenchError("injection records must be non-empty and of one length")
    if not all(np.all(np.isfinite(x)) for x in (v_load, v_driver, i_driver)):
        raise BenchError("non-finite injection record")
    with np.errstate(divide="ignore", invalid="ignore"):
        voltage_gain = -v_driver / v_load
        current_gain = i_driver / (1 - i_driver)
        loop = (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)
    if not np.all(np.isfinite(loop)):
        raise BenchError("the injections give no finite loop gain")
    return loop


def loop_margin(frequency, loop):
    """Crossover and phase margin of a complex loop gain T (negative feedback: T > 0 at low frequency)."""
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise BenchError("loop gain below one at the lowest frequency")
    below = [k for k, m in enumerate(magnitude) if m < 1]
    if not below:
        raise BenchError("the loop gain never falls below one")
    k = below[0]
    phase = [math.degrees(p) for p in _unwrap([math.atan2(x.imag, x.real) for x in loop[: k + 1]])]
    fraction = math.log(magnitude[k - 1]) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    crossing = frequency[k - 1] * (frequency[k] / frequency[k - 1]) ** fraction
    at = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    return crossing, 180.0 + at


def _unwrap(angles):
    out = [angles[0]]
    for a in angles[1:]:
        step = a - out[-1]
        step -= 2 * math.pi * round(step / (2 * math.pi))
        out.append(out[-1] + step)
    return out


# bench

def trim_detector(sim, clamp=False):
    """One-point trim at 0 dBm, 27 C and 1.2 V, with det_zero read at the trim setting.

    With clamp, a part whose trim range misses V0 is left at the nearer end of the range, as a
    tester would leave it, and the residual says how far off it is.
    """
    points = {}

    def gain_db(step):
        return 10 * math.log10(step / V0) if step > 0 else -math.inf

    def trim_point(trim):
        (_, zero, current, _), (p0, level, _, _) = sim.transients(f"trim{len(points)}", [
            (TRIM_TEMP, TRIM_VDD, trim, None), (TRIM_TEMP, TRIM_VDD, trim, TRIM_POWER_DBM)])
        points[trim] = (zero, p0, level - zero, current)
        return gain_db(level - zero)

    try:
        trim, residual = secant_trim(trim_point, *TRIM_RANGE, TRIM_TOLERANCE_DB, TRIM_ITERATIONS)
    except BenchError:
        if not clamp or sorted(points) != sorted(TRIM_RANGE):
            raise
        trim = min(TRIM_RANGE, key=lambda end: abs(gain_db(points[end][2])))
        residual = gain_db(points[trim][2])
    zero, p0, step, current = points[trim]
    spare_db = min(gain_db(points[TRIM_RANGE[0]][2]), -gain_db(points[TRIM_RANGE[1]][2]))
    return Trim(trim, residual, zero, p0, step, current, spare_db)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    sim = Simulator(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    process = os.environ.get("SIGNOFF_PROCESS", "?")

    trim, residual, zero, p0, step0, current, spare_db = trim_detector(sim)

    runs = [(temp, vdd, trim, power) for temp in TEMPERATURES for vdd in SUPPLIES
            for power in (POWERS_DBM if temp == TRIM_TEMP else EDGE_POWERS_DBM)]
    results = sim.transients("sweep", runs)

    errors, by_temp, nominal, curves = [], {temp: [] for temp in TEMPERATURES}, [], {}
    table = ["temp_c,vdd_v,power_dbm,error_db"]
    for (temp, vdd, _, power), (true, level, _, half) in zip(runs, results):
        curves.setdefault((temp, vdd), []).append((true, level, half))
        if power > TOP_DBM + 0.5:
            continue
        step = level - zero
        error = reading_error_db(step, V0, p0, true)
        errors.append(error)
        by_temp[temp].append(error)
        table.append(f"{temp:g},{vdd:g},{true:.4f},{error:.4f}")
        if temp == TRIM_TEMP and vdd == TRIM_VDD:
            nominal.append((true, step))
    # every reading's error, for the datasheet's plot
    with open(os.path.join(folder, "errors.csv"), "w") as handle:
        handle.write("\n".join(table) + "\n")
    top = max(true for true, _ in nominal)
    if top < TOP_DBM:
        raise BenchError(f"the sweep stops at {top:.2f} dBm, short of {TOP_DBM} dBm")
    range_top = min(max(true for true, _, _ in curve) for curve in curves.values())
    if range_top < RANGE_TOP_DBM:
        raise BenchError(f"the range sweep stops at {range_top:.2f} dBm, short of {RANGE_TOP_DBM} dBm")
    top_half, monotonic = top_half_and_monotonic(curves.values())
    reference = min(nominal, key=lambda point: abs(point[0] - TRIM_POWER_DBM))
    sqlaw = [square_law_deviation_db(sorted(nominal), reference, p) for p in SQLAW_POINTS_DBM]

    margins = sim.loop_gain("loop", trim, [(temp, vdd, offset) for temp in TEMPERATURES for vdd in SUPPLIES
                                     for offset in LOOP_OFFSETS])
    starts = sim.startup("startup", [(-20.0, 1.08, trim), (85.0, 1.32, trim)])
    zeros = sim.transients("zeros", [(-20.0, 1.08, trim, None), (85.0, 1.32, trim, None)])
    startup_error = max(abs(s - z[1]) for s, z in zip(starts, zeros))

    figures = {
        "error_db_max": worst_abs(errors),
        "sqlaw_dev_10dbm_db": sqlaw[0],
        "sqlaw_dev_12dbm_db": sqlaw[1],
        "error_m20c_db": worst_abs(by_temp[-20.0]),
        "error_27c_db": worst_abs(by_temp[27.0]),
        "error_85c_db": worst_abs(by_temp[85.0]),
        "det_zero_v": zero,
        "v0_v": step0,
        "trim_v": trim,
        "trim_residual_db": residual,
        "trim_spare_db": spare_db,
        "sweep_top_dbm": top,
        "supply_ma": current,
        "loop_pm_min_deg": min(pm for _, pm in margins),
        "loop_fc_max_mhz": max(fc for fc, _ in margins) / 1e6,
        "startup_error_mv": 1e3 * startup_error,
        "top_half_v": top_half,
        "monotonic_ok": 1 if monotonic else 0,
    }
    print(f"detector bench, process {process}")
    return figures


def run_command(main, name):
    """Print the figures that main() returns as 'name = value' lines; any failure exits non-zero."""
    try:
        figures = main()
    except (BenchError, rfmeas.MeasurementError, OSError, KeyError, ValueError) as error:
        print(f"{name} failed: {error}", file=sys.stderr)
        sys.exit(1)
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")


if __name__ == "__main__":
    run_command(main, "detector bench")
