"""Dense AM/AM, AM/PM and detector records from the model, one folder for each table file of the model bench."""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_bench  # noqa: E402
import rfmeas  # noqa: E402
from detector_bench import BenchError  # noqa: E402

STEP_DB = 0.5
LOW_DBM = -30.0
HIGH_DBM = 6.0
# thresholds far apart; the records read det_out, not the comparator
VTH_LO, VTH_HI = 0.02, 0.35
# the run whose detector stands for the tester's trim at 27 C and 1.2 V
REFERENCE_RUN = "tt"


def sweep_dbm(low=LOW_DBM, high=HIGH_DBM, step=STEP_DB):
    """Input levels from low to high in steps of step, both ends included."""
    if not (step > 0 and high > low):
        raise BenchError("bad sweep")
    count = int(round((high - low) / step))
    if abs(low + count * step - high) > 1e-9:
        raise BenchError("the sweep's ends are not whole steps apart")
    return [low + k * step for k in range(count + 1)]


def read_trimmed(tables):
    """det_trim of the tester's trim, from the table file's trimmed record."""
    values = []
    with open(tables) as handle:
        for line in handle:
            fields = line.split()
            if fields and fields[0] == "trimmed":
                if len(fields) != 2:
                    raise BenchError(f"{tables}: garbled trimmed record")
                values.append(float(fields[1]))
    if len(values) != 1:
        raise BenchError(f"{tables}: expected one trimmed record, found {len(values)}")
    return values[0]


def read_detector(tables):
    """p0 and the zero level and v0 at the trimmed setting, from a table file."""
    trimmed = read_trimmed(tables)
    p0, found = None, []
    with open(tables) as handle:
        for line in handle:
            fields = line.split()
            if fields and fields[0] == "p0":
                p0 = float(fields[1])
            if fields and fields[0] == "trim" and len(fields) == 4 and abs(float(fields[1]) - trimmed) < 1e-9:
                found.append((float(fields[2]), float(fields[3])))
    if p0 is None or len(found) != 1:
        raise BenchError(f"{tables}: no p0, or no single trim record at the trimmed setting")
    return p0, *found[0]


def summary_row(name, points, reference=None):
    """One run at a glance: small-signal gain, OP1dB from the dense curve, and the 0 dBm tone with both
    stages on, with the tester's reading error if the reference detector (p0, zero, v0) is given."""
    on = [p for p in points if p[0] == "on"]
    if len(on) < 3:
        raise BenchError(f"{name}: too few points with both stages on")
    pins = [p[1] for p in on]
    pouts = [p[3] for p in on]
    _, op1db = rfmeas.op1db(pins, pouts)
    tone = [p for p in on if abs(p[1]) < 1e-9]
    if len(tone) != 1:
        raise BenchError(f"{name}: no single point at 0 dBm")
    _, pin, _, pout, phase, _, supply_mw, _, det, *_ = tone[0]
    error = math.nan
    if reference is not None:
        p0, zero, v0 = reference
        error = rfmeas.detector_reading_dbm(det, zero, v0, p0) - pout
    return (f"{name},{pouts[0] - pins[0]:.3f},{op1db:.3f},{pout:.3f},{phase:.2f},{supply_mw:.2f},"
            f"{det:.4f},{error:.3f}")


def run_name(tables):
    """Name of a run from its table path: the run folder of the model bench (tt, tt_vdd_1.08, ...)."""
    folder = os.path.basename(os.path.dirname(os.path.abspath(tables)))
    if not folder:
        raise BenchError(f"{tables}: no run folder")
    return folder


def records(points):
    """CSV rows of the model's points: state, input, output, gain, phase, supply and det_out."""
    rows = ["state,pin_dbm,pout_dbm,gain_db,phase_deg,supply_ma,supply_mw,det_out_v"]
    for state, pin, _, pout, phase, supply_ma, supply_mw, _, det, *_ in points:
        gain = pout - pin if pout > -200 else math.nan
        rows.append(f"{state},{pin:.2f},{pout:.4f},{gain:.4f},{phase:.3f},{supply_ma:.4f},{supply_mw:.4f},{det:.6f}")
    return "\n".join(rows) + "\n"


def main(out, tables_list):
    if not tables_list:
        raise BenchError("no table file given")
    names = [run_name(tables) for tables in tables_list]
    reference = None
    if REFERENCE_RUN in names:
        reference = read_detector(tables_list[names.index(REFERENCE_RUN)])
    summary = ["run,gain_ss_db,op1db_dbm,pout_tone_dbm,phase_tone_deg,supply_tone_mw,det_tone_v,reading_error_db"]
    failures = 0
    for name, tables in zip(names, tables_list):
        folder = os.path.join(out, name)
        os.makedirs(folder, exist_ok=True)
        try:
            trimmed = read_trimmed(tables)
            queries = [(state, pin, trimmed, VTH_LO, VTH_HI) for state in model_bench.STATES for pin in sweep_dbm()]
            points = model_bench.run_model(folder, os.getcwd(), os.path.abspath(tables), queries)
            summary.append(summary_row(name, points, reference))
        except (BenchError, rfmeas.MeasurementError, OSError, ValueError) as error:
            print(f"{name}: failed: {error}")
            failures += 1
            continue
        with open(os.path.join(folder, "model_curves.csv"), "w") as handle:
            handle.write(records(points))
        print(f"{name}: {len(points)} points; " + summary[-1])
    with open(os.path.join(out, "summary.csv"), "w") as handle:
        handle.write("\n".join(summary) + "\n")
    return failures


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: model_records.py OUT TABLES...")
    sys.exit(1 if main(sys.argv[1], sys.argv[2:]) else 0)
