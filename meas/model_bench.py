"""Model bench: tables from the whole circuit and the detector on transistors, then the model in Icarus against them."""

import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import detector_bench  # noqa: E402
import rfmeas  # noqa: E402
import top_bench  # noqa: E402
from detector_bench import BenchError  # noqa: E402

F0 = 10e9
MODEL = ("model/hyaxbandpa_model.sv", "model/model_probe.sv")

# enables (en_drv, en_pwr) of each table state
STATES = {"off": (0, 0), "drv": (1, 0), "on": (1, 1)}

# 3 dB grid with the 0 dBm tester tone midway between two points; the lowest point is the .ac
# gain, where the amplifier is linear
GRID_DB = 3.0
SMALL_SIGNAL_DBM = -25.5
TABLE_DBM = tuple(SMALL_SIGNAL_DBM + GRID_DB * k for k in range(1, 11))
TONE_DBM = 0.0
COMPRESSION_DB = 0.1
# the detector is judged from -5 dBm of output power up
DETECTOR_FLOOR_DBM = -5.0

# The levels of one state run as one transient whose tone steps up from level to level at a zero
# crossing. The first level starts from the operating point and is held longer. The supply wire's
# 1 nH against the on-chip decoupling settles with about 0.4 ns after each step in supply current,
# so a level is measured only over its last CYCLES.
FIRST_HOLD = 1.6e-9
LEVEL_HOLD = 1.5e-9
LEVEL_STEP = 1e-12
CYCLES = 3
DRIFT_WINDOW = 0.3e-9
# midpoints compared at every corner so far, which the sweep therefore carries between its table
# points; a compared level beyond these gets a transient of its own
SWEEP_MIDPOINTS_DBM = (-24.0, -3.0, 0.0, 3.0)
REFERENCES_A = 100e-6

# detector step for the settling time constant, and the tolerance that defines it
TAU_POWER_DBM = 8.0
TAU_TOLERANCE = 0.01


# measurements

def level_point(t, source, out, supply_current):
    """Available input power (dBm), transducer gain (dB), phase of the output against the source EMF
    (deg) and supply current (mA, references included) over the last CYCLES of a level's record."""
    emf = rfmeas.tone_phasor(t, source, F0, CYCLES)
    tone = rfmeas.tone_phasor(t, out, F0, CYCLES)
    if abs(emf) == 0 or abs(tone) == 0:
        raise BenchError("no tone at the source or at the output")
    pin = rfmeas.available_power_dbm(abs(emf))
    pout = rfmeas.tone_power_dbm(t, out, F0, CYCLES)
    supply = 1e3 * (REFERENCES_A - rfmeas.average(t, supply_current, t[-1] - CYCLES / F0))
    return pin, pout - pin, math.degrees(np.angle(tone / emf)), supply


def level_drift_db(t, source, out):
    """Gain over the last CYCLES less the gain over the same span ending DRIFT_WINDOW earlier."""
    late = level_point(t, source, out, np.zeros_like(t))[1]
    early = rfmeas.segment(t, (source, out), t[0], t[-1] - DRIFT_WINDOW)
    return late - level_point(*early, np.zeros_like(early[0]))[1]


def level_schedule(count):
    """Start and end of each level of a sweep of count levels."""
    if count < 1:
        raise BenchError("a sweep needs one level at least")
    ends = [FIRST_HOLD + LEVEL_HOLD * k for k in range(count)]
    return list(zip([0.0, *ends[:-1]], ends))


def peak_pwl(pins):
    """Time and peak EMF of the stepped tone: each level holds its amplitude to the end of its span,
    and the next one is reached LEVEL_STEP later."""
    points = []
    for (start, stop), pin in zip(level_schedule(len(pins)), pins):
        peak = detector_bench.source_amplitude(pin)
        points += [(start + LEVEL_STEP if start > 0 else 0.0, peak), (stop, peak)]
    return points


def sweep_points(t, source, out, supply, pins):
    """(pin, gain, phase, supply_ma, drift_db) of each level of a sweep record. Every level must
    show the source power it was set to, and the record must end with the last one."""
    schedule = level_schedule(len(pins))
    if abs(t[-1] - schedule[-1][1]) > LEVEL_STEP:
        raise BenchError(f"the record ends at {t[-1]:g} s, the sweep at {schedule[-1][1]:g} s")
    points = []
    for (start, stop), pin in zip(schedule, pins):
        level = rfmeas.segment(t, (source, out, supply), start, stop)
        point = level_point(*level)
        if abs(point[0] - pin) > 0.01:
            raise BenchError(f"the level set to {pin:g} dBm reads {point[0]:.3f} dBm at the source")
        points.append((*point, level_drift_db(*level[:3])))
    return points


def ac_point(real, imag):
    """Transducer gain (dB) and phase (deg) from rf_out for a unit EMF behind 50 ohm into 50 ohm."""
    if not (math.isfinite(real) and math.isfinite(imag)) or real == imag == 0:
        raise BenchError("no output in the .ac run")
    out = complex(real, imag)
    return 20 * math.log10(2 * abs(out)), math.degrees(math.atan2(out.imag, out.real))


def unwrap_deg(phases):
    """Phases along a sweep with the 360 degree jumps taken out."""
    if not len(phases):
        raise BenchError("no phase to unwrap")
    return [float(p) for p in np.degrees(np.unwrap(np.radians(np.asarray(phases, dtype=float))))]


def wrap_deg(angle):
    """Angle in [-180, 180)."""
    return (angle + 180.0) % 360.0 - 180.0


def compared_levels(pins, gains, small_signal_db, small_signal_dbm, tone_dbm):
    """Input levels at which the model is checked: the first midpoint, as a small-signal point, every
    midpoint next to a point whose gain is more than COMPRESSION_DB below small signal, and the tone.

    pins and gains are the table of one state, pins rising on the grid."""
    if len(pins) != len(gains) or len(pins) < 2:
        raise BenchError("a table needs two points at least")
    if any(b <= a for a, b in zip(pins, pins[1:])):
        raise BenchError("table levels must rise")
    levels = [0.5 * (pins[0] + pins[1])]
    if levels[0] > small_signal_dbm:
        raise BenchError("the first midpoint is not a small-signal level")
    for k in range(len(pins) - 1):
        middle = 0.5 * (pins[k] + pins[k + 1])
        if min(gains[k], gains[k + 1]) < small_signal_db - COMPRESSION_DB and middle not in levels:
            levels.append(middle)
    if tone_dbm in pins:
        raise BenchError("the tester tone must not be a table point")
    if not pins[0] < tone_dbm < pins[-1]:
        raise BenchError("the tester tone lies outside the table")
    if tone_dbm not in levels:
        levels.append(tone_dbm)
    return sorted(levels)


def settling_tau(t, v, period, final, tolerance=TAU_TOLERANCE):
    """Time constant of a first-order step with the same settling time: the time after which the
    record, averaged over one period of the tone, stays within tolerance of the step from its
    first value to final, divided by ln(1 / tolerance)."""
    t, v = rfmeas._check_series(t, v)
    if not 0 < tolerance < 1 or not period > 0:
        raise BenchError("bad tolerance or period")
    if t[-1] - t[0] < 4 * period:
        raise BenchError("record too short for the averaging")
    grid = np.arange(t[0], t[-1], period / 32)
    samples = np.interp(grid, t, v)
    width = 32
    smooth = np.convolve(samples, np.ones(width) / width, mode="valid")
    times = grid[width - 1:]
    step = final - v[0]
    if not abs(step) > 0:
        raise BenchError("the record shows no step")
    outside = np.nonzero(np.abs(smooth - final) > tolerance * abs(step))[0]
    if outside.size == 0:
        raise BenchError("the record starts settled; the step is lost")
    k = outside[-1]
    if k >= times.size - width:
        raise BenchError("the detector has not settled by the end of the record")
    return (times[k + 1] - t[0]) / math.log(1 / tolerance)


def normalized_step(zero, level, true_dbm, p0_dbm):
    """Detector step at p0_dbm from one measured at true_dbm, on the square law."""
    if not all(math.isfinite(x) for x in (zero, level, true_dbm, p0_dbm)):
        raise BenchError("non-finite detector level or power")
    step = level - zero
    if not step > 0:
        raise BenchError(f"detector step at {true_dbm:.2f} dBm is not positive")
    return step * 10 ** ((p0_dbm - true_dbm) / 10)


def agreement(checks, measured, points):
    """Worst gain and phase difference, model minus transistors, over the compared levels.

    checks: (state, pin); measured: (pin, gain, phase, ...) of the transistors at each;
    points: the model's lines for the same levels, in the same order."""
    if not checks or not len(checks) == len(measured) == len(points):
        raise BenchError("the model and transistor points do not pair up")
    gain_errors, phase_errors = [], []
    for (state, pin), level, point in zip(checks, measured, points):
        if point[0] != state or abs(point[1] - pin) > 1e-6:
            raise BenchError(f"model point {point[0]} {point[1]:g} dBm answers {state} {pin:g} dBm")
        gain_errors.append(point[3] - point[1] - level[1])
        phase_errors.append(wrap_deg(point[4] - level[2]))
    return detector_bench.worst_abs(gain_errors), detector_bench.worst_abs(phase_errors)


def probe_points(output, expected):
    """Points that model_probe printed: (state, pin, trim, pout, phase, supply_ma, supply_mw, det_tau,
    det_settled, cmp_low, cmp_early, cmp_high); every query must have its line."""
    points = []
    for line in output.splitlines():
        if not line.startswith("point "):
            continue
        fields = line.split()
        if len(fields) != 13 or fields[1] not in STATES:
            raise BenchError(f"garbled model line: {line!r}")
        try:
            numbers = [float(f) for f in fields[2:10]]
        except ValueError:
            raise BenchError(f"garbled model line: {line!r}") from None
        if not all(math.isfinite(x) for x in numbers) or any(f not in ("0", "1") for f in fields[10:]):
            raise BenchError(f"unknown or non-finite value in model line: {line!r}")
        points.append((fields[1], *numbers, *(int(f) for f in fields[10:])))
    if len(points) != expected:
        raise BenchError(f"the model gave {len(points)} points, expected {expected}")
    return points


# tables

def table_text(corner, vdd, p0_dbm, ceiling, tau_ns, trimmed, trims, gains):
    """Table file. trims: (det_trim, zero, v0) rising; gains: state -> [(pin, gain, phase, supply)] rising."""
    lines = [
        f"# hyaxbandpa_model tables from the model bench at {corner} ({vdd:g} V), transistors, this run",
        "#",
        "# One record a line, fields separated by blanks; '#' starts a comment line.",
        "#   vdd      V                       supply the tables were made at",
        "#   p0       dBm                     output power at which the detector step v0 is given",
        "#   ceiling  V                       highest det_out",
        "#   tau      ns                      detector settling time constant (first order)",
        "#   trimmed  V                       det_trim that the one-point trim at 27 C and 1.2 V chose",
        "#   trim     det_trim_V zero_V v0_V  det_out with no tone, and its step at p0, for one det_trim",
        "#   gain     state pin_dBm gain_dB phase_deg supply_mA",
        "# The state is off (both enables low), drv (en_drv alone) or on (both enables high).",
        "# Gain is output power into 50 ohm over the available input power, phase is that of the",
        "# output relative to the source tone, and supply_mA is drawn from vdd, references included.",
        "# Records of one state and the trim records are in rising order of their first number.",
        "",
        f"vdd      {vdd:.6g}",
        f"p0       {p0_dbm:.6f}",
        f"ceiling  {ceiling:.6f}",
        f"tau      {tau_ns:.6f}",
        f"trimmed  {trimmed:.6f}",
        "",
    ]
    if any(b[0] <= a[0] for a, b in zip(trims, trims[1:])):
        raise BenchError("trim points must rise")
    lines += [f"trim  {trim:.6f}  {zero:.6f}  {v0:.6f}" for trim, zero, v0 in trims]
    for state in STATES:
        rows = gains.get(state)
        if not rows:
            raise BenchError(f"no gain table for state {state}")
        if any(b[0] <= a[0] for a, b in zip(rows, rows[1:])):
            raise BenchError(f"the levels of state {state} must rise")
        lines.append("")
        lines += [f"gain  {state:<3}  {pin:8.3f}  {gain:9.4f}  {phase:10.4f}  {supply:9.4f}"
                  for pin, gain, phase, supply in rows]
    return "\n".join(lines) + "\n"


def run_model(folder, root, tables, queries):
    """Compile the model and its probe against the table file, run the queries, return the points."""
    folder = os.path.abspath(folder)
    query_path = os.path.join(folder, "model_queries.txt")
    with open(query_path, "w") as handle:
        handle.write("".join(f"point {state} {pin:.6f} {trim:.6f} {low:.6f} {high:.6f}\n"
                             for state, pin, trim, low, high in queries))
    vvp = os.path.join(folder, "model_probe.vvp")
    sources = [os.path.join(root, path) for path in MODEL]
    done = subprocess.run(["iverilog", "-g2012", f'-DMODEL_TABLES="{tables}"', "-o", vvp, *sources],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed: {(done.stdout + done.stderr).strip()[:300]}")
    done = subprocess.run(["vvp", "-n", vvp, f"+queries={query_path}"], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    with open(os.path.join(folder, "model_probe.log"), "w") as handle:
        handle.write(output)
    if done.returncode != 0 or re.search(r"(?m)^(FATAL|ERROR|WARNING)", output):
        raise BenchError(f"the model run failed: {output.strip()[-300:]}")
    return probe_points(output, len(queries))


# whole circuit

TONE_SOURCE = f"""* tone with its peak EMF from vpeak, which each sweep steps; vrf drives the .ac alone
vpeak rf_peak 0 dc 0
brf rf_tone 0 v = v(rf_peak) * sin({2 * math.pi * F0:.16g} * time)
vrf rf_src rf_tone dc 0 ac 1"""

DECK = """* model bench: {name}
{includes}
.include $ROOT/design/hyaxbandpa.spice
.include $ROOT/benches/fixture.spice

.param trim_v = {trim:.6g}
.param vth_lo_v = 0.1
.param vth_hi_v = 0.3

xdut rf_in rf_out vdd_chip 0 iref_drv iref_pwr en_drv en_pwr det_trim det_out
+ vth_lo vth_hi th_sel clk cmp_out hyaxbandpa

xsup vdd_chip supply_wire
xpins iref_drv iref_pwr det_trim det_out vth_lo vth_hi static_pins

{tone_source}
rrf rf_src rf_in 50
rload rf_out 0 50

* enables set by the control lines, threshold select and clock low
ven_d en_d_src 0 dc 0
ven_p en_p_src 0 dc 0
vlow low_src 0 0
xen_d en_d_src en_drv vdd_chip logic_buffer
xen_p en_p_src en_pwr vdd_chip logic_buffer
xsel low_src th_sel vdd_chip logic_buffer
xclk low_src clk vdd_chip logic_buffer

.option method=gear
.save v(rf_src) v(rf_out) i(v.xsup.vsup)

.control
set wr_singlescale
{control}
.endc
.end
"""


def enable_lines(state, vdd):
    drv, pwr = STATES[state]
    return [f"alter ven_d dc {drv * vdd:g}", f"alter ven_p dc {pwr * vdd:g}"]


def small_signal_control(vdd):
    """op and a .ac at 10 GHz in each state; the supply current is echoed, the output written."""
    control = []
    for state in STATES:
        control += ["reset", *enable_lines(state, vdd), "op",
                    f"let supply_ma = 1e3 * ({REFERENCES_A:g} - i(v.xsup.vsup))",
                    f'echo "op_supply_ma {state} = $&supply_ma"',
                    "ac lin 3 9.9e9 10.1e9", f"wrdata ac_{state}.txt v(rf_out)"]
    return control


def sweep_control(name, sweeps, vdd):
    """One transient from its own operating point for each (state, pins), the pins rising."""
    control, files = [], []
    for k, (state, pins) in enumerate(sweeps):
        if any(b <= a for a, b in zip(pins, pins[1:])):
            raise BenchError("the levels of a sweep must rise")
        path = f"{name}_{k}.txt"
        files.append(path)
        pwl = " ".join(f"{time:.9g} {peak:.6g}" for time, peak in peak_pwl(pins))
        # without the reset a transient starts from the last one's solution and can land in
        # another operating point, several mA higher
        control += ["reset", *enable_lines(state, vdd), f"alter @vpeak[pwl] = [ {pwl} ]",
                    f"tran {LEVEL_STEP:g} {level_schedule(len(pins))[-1][1]:.9g} 0 {LEVEL_STEP:g}",
                    f"wrdata {path} v(rf_src) v(rf_out) i(v.xsup.vsup)"]
    return control, files


def op_supplies(log):
    """Supply current of each state's operating point, from the echoed lines of the log."""
    found = {}
    for state, value in re.findall(r"(?m)^op_supply_ma (\w+) = (\S+)\s*$", log):
        if state in found:
            raise BenchError(f"two operating points for state {state}")
        found[state] = float(value)
    missing = [state for state in STATES if state not in found]
    if missing or not all(math.isfinite(v) and v > 0 for v in found.values()):
        raise BenchError(f"no operating point supply for {', '.join(missing) or 'every state'}")
    return found


def ac_gain(path):
    """Gain and phase at 10 GHz from a three-point .ac record from 9.9 to 10.1 GHz."""
    frequency, real, imag = rfmeas.read_wrdata(path, 3)
    k = int(np.argmin(np.abs(frequency - F0)))
    if abs(frequency[k] - F0) > 1.0:
        raise BenchError(f"{path}: no point at 10 GHz")
    return ac_point(real[k], imag[k])


class Circuit:
    def __init__(self, folder, includes, trim, vdd):
        self.folder, self.includes, self.trim, self.vdd = folder, includes, trim, vdd

    def run(self, name, control):
        includes = "\n".join(f'.include "{path}"' for path in self.includes)
        deck = DECK.format(name=name, includes=includes, trim=self.trim, tone_source=TONE_SOURCE,
                           control="\n".join(control))
        detector_bench.run_deck(self.folder, name, deck)
        with open(os.path.join(self.folder, f"{name}.log")) as handle:
            return handle.read()

    def sweeps(self, name, sweeps, small_signal=False):
        """Runs the sweeps, and first the small-signal analysis if asked. Returns the log and for
        each sweep a list of (pin, gain, phase, supply_ma, drift_db), one for each level."""
        control, files = sweep_control(name, sweeps, self.vdd)
        if small_signal:
            control = small_signal_control(self.vdd) + control
        log = self.run(name, control)
        results = []
        for path, (_, pins) in zip(files, sweeps):
            record = rfmeas.read_wrdata(os.path.join(self.folder, path), 4)
            results.append(sweep_points(*record, pins))
        return log, results


# detector

class RecordingSimulator(detector_bench.Simulator):
    """The detector bench's simulator, keeping every run's settings, results and record file."""

    def __init__(self, *args):
        super().__init__(*args)
        self.runs = []

    def transients(self, name, runs):
        results = super().transients(name, runs)
        for k, (run, result) in enumerate(zip(runs, results)):
            self.runs.append((run, result, os.path.join(self.folder, f"{name}_{k}.txt")))
        return results


def detector_tables(folder, header, netlist, railed, temp, vdd):
    """Tester trim at 27 C and 1.2 V, then at the corner's own temperature and supply the zero level
    and step at each trim setting, the settling time constant and the ceiling."""
    sim = RecordingSimulator(folder, header, netlist)
    trim = detector_bench.trim_detector(sim, clamp=True)
    low, high = detector_bench.TRIM_RANGE
    settings = sorted({low, trim.trim, high})
    runs = [(temp, vdd, setting, power) for setting in settings for power in (None, detector_bench.TRIM_POWER_DBM)]
    runs.append((temp, vdd, trim.trim, TAU_POWER_DBM))
    results = sim.transients("corner", runs)

    p0 = results[2 * settings.index(trim.trim) + 1][0]
    trims = []
    for k, setting in enumerate(settings):
        (_, zero, _, _), (true, level, _, _) = results[2 * k], results[2 * k + 1]
        trims.append((setting, zero, normalized_step(zero, level, true, p0)))

    t, _, _, inner, *_ = rfmeas.read_wrdata(sim.runs[-1][2], 8)
    tau = settling_tau(t, inner, 1 / F0, results[-1][1])

    ceiling = detector_bench.Simulator(folder, header, railed).transients("ceiling", [(temp, vdd, trim.trim, None)])
    return trim, p0, trims, tau, ceiling[0][1]


# bench

def main():
    folder = os.environ["SIGNOFF_DIR"]
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner, process = os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_PROCESS"]
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    root = os.getcwd()
    os.environ["ROOT"] = root

    normal, railed = top_bench.cell_includes(folder, header, netlist)
    trim, p0, trims, tau, ceiling = detector_tables(folder, header, netlist, railed[1], temp, vdd)
    circuit = Circuit(folder, normal, trim.trim, vdd)

    # small signal in every state, then the table's levels and the usual midpoints with both stages on
    sweep = sorted({*TABLE_DBM, *SWEEP_MIDPOINTS_DBM})
    log, (levels,) = circuit.sweeps("table", [("on", sweep)], small_signal=True)
    found = {("on", pin): level for pin, level in zip(sweep, levels)}
    table = [found[("on", pin)] for pin in TABLE_DBM]
    supplies = op_supplies(log)
    linear = {state: ac_gain(os.path.join(folder, f"ac_{state}.txt")) for state in STATES}
    gains = {}
    for state in ("off", "drv"):
        gain, phase = linear[state]
        gains[state] = [(pin, gain, phase, supplies[state]) for pin in (SMALL_SIGNAL_DBM, TABLE_DBM[-1])]
    pins = [SMALL_SIGNAL_DBM, *TABLE_DBM]
    phases = unwrap_deg([linear["on"][1], *(level[2] for level in table)])
    gains["on"] = [(SMALL_SIGNAL_DBM, linear["on"][0], phases[0], supplies["on"]),
                   *((pin, level[1], phase, level[3]) for pin, level, phase in zip(TABLE_DBM, table, phases[1:]))]

    # the off states are checked at the tone only where the detector could see their output
    checks = [("on", pin) for pin in compared_levels(pins, [row[1] for row in gains["on"]], linear["on"][0],
                                                       SMALL_SIGNAL_DBM + GRID_DB, TONE_DBM)]
    skipped = []
    for state in ("drv", "off"):
        if TONE_DBM + linear[state][0] > DETECTOR_FLOOR_DBM:
            checks.append((state, TONE_DBM))
        else:
            skipped.append(state)

    # compared levels that the sweep did not carry, one transient for each state
    missing = {}
    for state, pin in checks:
        if (state, pin) not in found:
            missing.setdefault(state, []).append(pin)
    if missing:
        _, results = circuit.sweeps("check", list(missing.items()))
        for (state, pins), levels in zip(missing.items(), results):
            found.update({(state, pin): level for pin, level in zip(pins, levels)})
    measured = [found[check] for check in checks]

    tables = os.path.join(folder, "model_tables.txt")
    with open(tables, "w") as handle:
        handle.write(table_text(corner, vdd, p0, ceiling, tau * 1e9, trim.trim, trims, gains))

    vth_lo, vth_hi = top_bench.thresholds(trim, process, vdd)
    queries = [(state, pin, trim.trim, vth_lo, vth_hi) for state, pin in checks]
    queries += [("on", SMALL_SIGNAL_DBM, trim.trim, vth_lo, vth_hi)]
    queries += [(state, TONE_DBM, trim.trim, vth_lo, vth_hi) for state in skipped]
    points = run_model(folder, root, tables, queries)

    gain_error, phase_error = agreement(checks, measured, points[:len(checks)])
    for (state, pin), level, point in zip(checks, measured, points):
        print(f"{state} {pin:+6.1f} dBm: model {point[3] - point[1]:7.3f} dB {point[4]:8.2f} deg, "
              f"transistors {level[1]:7.3f} dB {level[2]:8.2f} deg")
    model = {(point[0], point[1]): point for point in points}
    tone = model[("on", TONE_DBM)]
    for state in skipped:
        print(f"{state} not compared: {model[(state, TONE_DBM)][3]:.1f} dBm at the tone, "
              f"below the detector's floor of {DETECTOR_FLOOR_DBM:g} dBm")

    print(f"model bench, {corner}, process {process}, {vdd} V, {temp:g} C")
    return {
        "gain_error_db": gain_error,
        "phase_error_deg": phase_error,
        "gain_ss_db": model[("on", SMALL_SIGNAL_DBM)][3] - SMALL_SIGNAL_DBM,
        "pout_tone_dbm": tone[3],
        "pdc_idle_mw": model[("on", SMALL_SIGNAL_DBM)][6],
        "compared_points": len(checks),
        "level_drift_db": detector_bench.worst_abs([level[4] for level in found.values()]),
        "pout_tone_drv_dbm": model[("drv", TONE_DBM)][3],
        "pout_tone_off_dbm": model[("off", TONE_DBM)][3],
        "det_trim_v": trim.trim,
        "det_zero_v": trims[[row[0] for row in trims].index(trim.trim)][1],
        "det_v0_v": trims[[row[0] for row in trims].index(trim.trim)][2],
        "det_tau_ns": tau * 1e9,
        "det_ceiling_v": ceiling,
        "det_tone_v": tone[8],
        "cmp_lo_ok": 1 if tone[9] == 1 else 0,
        "cmp_hi_ok": 1 if tone[11] == 0 else 0,
    }


if __name__ == "__main__":
    detector_bench.run_command(main, "model bench")
