import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "meas"))
import detector_bench  # noqa: E402
import model_bench as bench  # noqa: E402
import model_records  # noqa: E402
import rfmeas  # noqa: E402
from detector_bench import BenchError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
EXAMPLE = os.path.join(CASES, "model_tables_example.txt")
F0 = 10e9


def tone(t, peak, phase_deg=0.0):
    return peak * np.sin(2 * np.pi * F0 * t + math.radians(phase_deg))


def level_record(pin_dbm=-10.0, gain_db=19.0, phase_deg=30.0, supply_a=-0.0185):
    t = np.arange(0, 2.5e-9 + 1e-16, 1e-12)
    source = tone(t, detector_bench.source_amplitude(pin_dbm))
    out = tone(t, math.sqrt(2 * 50 * 1e-3 * 10 ** ((pin_dbm + gain_db) / 10)), phase_deg)
    return t, source, out, np.full_like(t, supply_a)


# one level of the sweep

def test_level_point_reads_gain_phase_and_supply():
    pin, gain, phase, supply = bench.level_point(*level_record())
    assert pin == pytest.approx(-10.0, abs=0.01)
    assert gain == pytest.approx(19.0, abs=1e-3)
    assert phase == pytest.approx(30.0, abs=0.05)
    # the two 50 uA references count as drawn from vdd
    assert supply == pytest.approx(18.6, abs=1e-6)


def test_level_point_phase_sign_follows_the_output():
    assert bench.level_point(*level_record(phase_deg=-30.0))[2] == pytest.approx(-30.0, abs=0.05)


def test_level_point_without_a_tone_fails():
    t, source, out, supply = level_record()
    with pytest.raises(BenchError):
        bench.level_point(t, source, np.zeros_like(t), supply)


def test_level_point_of_a_short_record_fails():
    t, source, out, supply = level_record()
    with pytest.raises(rfmeas.MeasurementError):
        bench.level_point(t[:250], source[:250], out[:250], supply[:250])


def test_level_drift_is_zero_when_settled_and_signed_when_not():
    t, source, out, _ = level_record()
    assert bench.level_drift_db(t, source, out) == pytest.approx(0.0, abs=1e-3)
    # output still rising by 10 % a nanosecond: the last window (centred at 2.35 ns) reads
    # 20 log10(1.235 / 1.205) = 0.21 dB above the one before it
    rising = out * (1 + 0.1 * t / 1e-9)
    assert bench.level_drift_db(t, source, rising) == pytest.approx(0.214, abs=0.01)
    assert bench.level_drift_db(t, source, out * (1 - 0.1 * t / 1e-9)) == pytest.approx(-0.334, abs=0.01)


# stepped sweeps

SWEEP_PINS = [-10.0, -7.0, -4.0]
SWEEP_GAINS = [19.0, 18.0, 16.0]
SWEEP_PHASES = [30.0, 25.0, -20.0]
SWEEP_SUPPLIES_A = [-0.02, -0.03, -0.045]


def sweep_record(pins=SWEEP_PINS, gains=SWEEP_GAINS, phases=SWEEP_PHASES, supplies=SWEEP_SUPPLIES_A):
    """A stepped record as the bench's transient writes it, every level settled at once."""
    stop = bench.level_schedule(len(pins))[-1][1]
    t = np.arange(0, stop + 1e-16, 1e-12)
    source, out, supply = np.zeros_like(t), np.zeros_like(t), np.zeros_like(t)
    for (start, end), pin, gain, phase, current in zip(bench.level_schedule(len(pins)), pins, gains, phases,
                                                       supplies):
        # a level owns its span up to and with its end; the next amplitude follows one step later
        inside = ((t > start + 1e-16) | (start == 0)) & (t <= end + 1e-16)
        source[inside] = tone(t[inside], detector_bench.source_amplitude(pin))
        out[inside] = tone(t[inside], math.sqrt(2 * 50 * 1e-3 * 10 ** ((pin + gain) / 10)), phase)
        supply[inside] = current
    return t, source, out, supply


def test_schedule_holds_each_level_whole_periods_from_the_first_one_on():
    schedule = bench.level_schedule(3)
    assert np.ravel(schedule) == pytest.approx([0.0, 1.6e-9, 1.6e-9, 3.1e-9, 3.1e-9, 4.6e-9], abs=1e-18)
    # steps at zero crossings of the tone, and room for the drift's earlier window
    for hold in (bench.FIRST_HOLD, bench.LEVEL_HOLD):
        assert hold * F0 == pytest.approx(round(hold * F0), abs=1e-6)
        assert hold >= bench.CYCLES / F0 + bench.DRIFT_WINDOW
    with pytest.raises(BenchError):
        bench.level_schedule(0)


def test_peak_pwl_holds_each_amplitude_over_its_span():
    points = bench.peak_pwl([-10.0, -7.0])
    first, second = (detector_bench.source_amplitude(pin) for pin in (-10.0, -7.0))
    assert np.ravel(points) == pytest.approx([0.0, first, 1.6e-9, first, 1.601e-9, second, 3.1e-9, second])
    assert all(b[0] > a[0] for a, b in zip(points, points[1:]))


def test_sweep_points_read_every_level():
    points = bench.sweep_points(*sweep_record(), SWEEP_PINS)
    assert len(points) == 3
    for (pin, gain, phase, supply, drift), want in zip(points, zip(SWEEP_PINS, SWEEP_GAINS, SWEEP_PHASES,
                                                                   SWEEP_SUPPLIES_A)):
        assert pin == pytest.approx(want[0], abs=0.01)
        assert gain == pytest.approx(want[1], abs=1e-3)
        assert phase == pytest.approx(want[2], abs=0.05)
        assert supply == pytest.approx(1e3 * (100e-6 - want[3]), abs=1e-6)
        assert drift == pytest.approx(0.0, abs=1e-3)


def test_sweep_points_show_the_level_that_has_not_settled():
    t, source, out, supply = sweep_record()
    start, stop = bench.level_schedule(3)[1]
    late = (t > start) & (t <= stop)
    # the second level's output still rises by 10 % a nanosecond at its end
    out[late] *= 1 + 0.1 * (t[late] - start) / 1e-9
    drifts = [point[4] for point in bench.sweep_points(t, source, out, supply, SWEEP_PINS)]
    assert drifts[0] == pytest.approx(0.0, abs=1e-3)
    assert drifts[1] == pytest.approx(20 * math.log10(1.135 / 1.105), abs=0.01)
    assert drifts[2] == pytest.approx(0.0, abs=1e-3)


def test_sweep_points_refuse_a_record_of_other_levels_or_length():
    record = sweep_record()
    with pytest.raises(BenchError):
        bench.sweep_points(*record, [-10.0, -6.0, -4.0])
    with pytest.raises(BenchError):
        bench.sweep_points(*record, SWEEP_PINS[:2])
    short = [column[:4000] for column in record]
    with pytest.raises(BenchError):
        bench.sweep_points(*short, SWEEP_PINS)


def test_sweep_control_runs_each_sweep_from_its_own_operating_point():
    control, files = bench.sweep_control("table", [("on", [-24.0, -22.5]), ("drv", [0.0])], 1.2)
    assert files == ["table_0.txt", "table_1.txt"]
    assert control.count("reset") == 2
    assert "alter ven_p dc 1.2" in control and "alter ven_p dc 0" in control
    assert "tran 1e-12 3.1e-09 0 1e-12" in control
    assert "tran 1e-12 1.6e-09 0 1e-12" in control
    pwl = next(line for line in control if line.startswith("alter @vpeak[pwl]"))
    assert pwl.split()[4:6] == ["0", f"{detector_bench.source_amplitude(-24.0):.6g}"]


def test_sweep_control_refuses_falling_levels():
    with pytest.raises(BenchError):
        bench.sweep_control("table", [("on", [-22.5, -24.0])], 1.2)


def test_the_deck_steps_its_tone_in_ngspice(tmp_path):
    # the bench's own source into a matched load: 0 dB of transducer gain at every level
    pins = [-24.0, -3.0, 0.0]
    control, files = bench.sweep_control("sweep", [("on", pins)], 1.2)
    deck = "\n".join(["* stepped tone", bench.TONE_SOURCE, "rrf rf_src rf_out 50", "rload rf_out 0 50",
                      "ven_d en_d 0 dc 0", "ven_p en_p 0 dc 0", "xsup sup supply_wire",
                      ".subckt supply_wire sup", "vsup sup 0 1.2", "rsup sup 0 1k", ".ends",
                      ".control", "set wr_singlescale", *control, ".endc", ".end", ""])
    detector_bench.run_deck(str(tmp_path), "sweep", deck)
    record = rfmeas.read_wrdata(str(tmp_path / files[0]), 4)
    points = bench.sweep_points(*record, pins)
    assert [point[0] for point in points] == pytest.approx(pins, abs=0.01)
    assert [point[1] for point in points] == pytest.approx([0.0] * 3, abs=0.01)
    assert [point[2] for point in points] == pytest.approx([0.0] * 3, abs=0.1)


def test_the_sweep_carries_the_first_midpoint_and_the_tone_between_table_points():
    grid = [bench.SMALL_SIGNAL_DBM, *bench.TABLE_DBM]
    middles = [0.5 * (a + b) for a, b in zip(grid, grid[1:])]
    assert all(level in middles for level in bench.SWEEP_MIDPOINTS_DBM)
    assert middles[0] in bench.SWEEP_MIDPOINTS_DBM and bench.TONE_DBM in bench.SWEEP_MIDPOINTS_DBM


# .ac and phases

def test_ac_point_is_transducer_gain_from_a_unit_emf():
    out = 0.5 * 10 ** (19 / 20) * complex(math.cos(math.radians(60)), math.sin(math.radians(60)))
    gain, phase = bench.ac_point(out.real, out.imag)
    assert gain == pytest.approx(19.0, abs=1e-9)
    assert phase == pytest.approx(60.0, abs=1e-9)
    assert bench.ac_point(out.real, -out.imag)[1] == pytest.approx(-60.0, abs=1e-9)


def test_ac_point_without_output_fails():
    with pytest.raises(BenchError):
        bench.ac_point(0.0, 0.0)
    with pytest.raises(BenchError):
        bench.ac_point(math.nan, 0.1)


def test_ac_gain_picks_the_10_ghz_row(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text("9.9e9 1.0 0.0\n10e9 0.0 0.5\n10.1e9 1.0 0.0\n")
    gain, phase = bench.ac_gain(str(path))
    assert gain == pytest.approx(0.0, abs=1e-9)
    assert phase == pytest.approx(90.0, abs=1e-9)


def test_ac_gain_of_a_garbled_or_missing_file_fails(tmp_path):
    with pytest.raises(rfmeas.MeasurementError):
        bench.ac_gain(os.path.join(CASES, "wrdata_garbled.txt"))
    with pytest.raises(rfmeas.MeasurementError):
        bench.ac_gain(str(tmp_path / "none.txt"))
    path = tmp_path / "ac.txt"
    path.write_text("9e9 1.0 0.0\n11e9 1.0 0.0\n")
    with pytest.raises(BenchError):
        bench.ac_gain(str(path))


def test_unwrap_removes_the_jump_and_wrap_folds():
    assert bench.unwrap_deg([170.0, -175.0, -160.0]) == pytest.approx([170.0, 185.0, 200.0])
    assert bench.unwrap_deg([-170.0, 175.0]) == pytest.approx([-170.0, -185.0])
    assert bench.wrap_deg(190.0) == pytest.approx(-170.0)
    assert bench.wrap_deg(-190.0) == pytest.approx(170.0)
    with pytest.raises(BenchError):
        bench.unwrap_deg([])


# compared levels

PINS = [-25.5 + 3 * k for k in range(11)]
GAINS = [19.5, 19.6, 19.9, 20.2, 20.6, 20.6, 19.3, 17.5, 15.3, 12.9, 10.2]


def test_compared_levels_cover_compression_the_tone_and_small_signal():
    levels = bench.compared_levels(PINS, GAINS, 19.5, -22.5, 0.0)
    # -7.5 dBm is the first point 0.1 dB below small signal, so -9 dBm is the first compressed midpoint
    assert levels == [-24.0, -9.0, -6.0, -3.0, 0.0, 3.0]


def test_compared_levels_add_the_tone_when_not_compressed():
    flat = [19.5] * len(PINS)
    assert bench.compared_levels(PINS, flat, 19.5, -22.5, 0.0) == [-24.0, 0.0]


def test_compared_levels_refuse_a_tone_on_a_table_point_or_outside():
    with pytest.raises(BenchError):
        bench.compared_levels(PINS, GAINS, 19.5, -22.5, 1.5)
    with pytest.raises(BenchError):
        bench.compared_levels(PINS, GAINS, 19.5, -22.5, 9.0)


def test_compared_levels_refuse_a_garbled_table():
    with pytest.raises(BenchError):
        bench.compared_levels(PINS[::-1], GAINS, 19.5, -22.5, 0.0)
    with pytest.raises(BenchError):
        bench.compared_levels(PINS, GAINS[:-1], 19.5, -22.5, 0.0)
    with pytest.raises(BenchError):
        bench.compared_levels(PINS, GAINS, 19.5, -30.0, 0.0)


# agreement

def point(state, pin, pout, phase):
    return (state, pin, 0.5, pout, phase, 50.0, 60.0, 0.2, 0.3, 1, 1, 0)


def test_agreement_picks_the_worst_in_either_order():
    checks = [("on", -24.0), ("on", 0.0)]
    measured = [(-24.0, 19.5, -150.0), (0.0, 14.0, -146.0)]
    points = [point("on", -24.0, -4.3, -150.5), point("on", 0.0, 13.6, -145.0)]
    assert bench.agreement(checks, measured, points) == pytest.approx((0.4, 1.0))
    assert bench.agreement(checks[::-1], measured[::-1], points[::-1]) == pytest.approx((0.4, 1.0))


def test_agreement_takes_the_magnitude_of_a_low_model():
    checks = [("on", 0.0)]
    assert bench.agreement(checks, [(0.0, 14.0, 179.0)], [point("on", 0.0, 13.3, -179.0)]) == \
        pytest.approx((0.7, 2.0))


def test_agreement_refuses_points_that_do_not_pair():
    checks = [("on", 0.0)]
    with pytest.raises(BenchError):
        bench.agreement(checks, [(0.0, 14.0, 0.0)], [point("drv", 0.0, 13.3, 0.0)])
    with pytest.raises(BenchError):
        bench.agreement(checks, [], [])


# detector

def step_record(tau=1e-9, start=0.13, final=0.28, ripple=0.005, stop=20e-9):
    t = np.arange(0, stop, 5e-12)
    return t, final - (final - start) * np.exp(-t / tau) + ripple * np.sin(2 * np.pi * F0 * t)


def test_settling_tau_recovers_a_first_order_step():
    t, v = step_record()
    assert bench.settling_tau(t, v, 1 / F0, 0.28) == pytest.approx(1e-9, rel=0.03)
    t, v = step_record(tau=2e-9, start=0.30, final=0.13, stop=30e-9)
    assert bench.settling_tau(t, v, 1 / F0, 0.13) == pytest.approx(2e-9, rel=0.03)


def test_settling_tau_of_an_unsettled_or_flat_record_fails():
    t, v = step_record(tau=5e-9)
    with pytest.raises(BenchError):
        bench.settling_tau(t, v, 1 / F0, 0.28)
    with pytest.raises(BenchError):
        bench.settling_tau(t, np.full_like(t, 0.2), 1 / F0, 0.2)


def test_normalized_step_follows_the_square_law():
    assert bench.normalized_step(0.13, 0.13 + 0.0232 * 10 ** 0.015, 0.15, 0.0) == pytest.approx(0.0232)
    assert bench.normalized_step(0.13, 0.13 + 0.0232, 0.0, 3.0) == pytest.approx(0.0232 * 10 ** 0.3)
    with pytest.raises(BenchError):
        bench.normalized_step(0.13, 0.12, 0.0, 0.0)
    with pytest.raises(BenchError):
        bench.normalized_step(0.13, math.nan, 0.0, 0.0)


# logs and the model's output

def test_op_supplies_read_every_state():
    log = "op_supply_ma off = 0.61\nop_supply_ma drv = 9.75\nop_supply_ma on = 18.6\n"
    assert bench.op_supplies(log) == {"off": 0.61, "drv": 9.75, "on": 18.6}


def test_op_supplies_missing_doubled_or_garbled_fail():
    with pytest.raises(BenchError):
        bench.op_supplies("op_supply_ma off = 0.61\nop_supply_ma on = 18.6\n")
    with pytest.raises(BenchError):
        bench.op_supplies("op_supply_ma off = 0.61\nop_supply_ma drv = 9.75\nop_supply_ma on = 18.6\n"
                          "op_supply_ma on = 18.7\n")
    with pytest.raises(ValueError):
        bench.op_supplies("op_supply_ma off = x\nop_supply_ma drv = 9.75\nop_supply_ma on = 18.6\n")


def test_probe_points_parse_and_count():
    line = "point on -1.500000 0.5 13.5 -147.0 59.0 70.8 0.458 0.649 1 1 0"
    assert bench.probe_points(f"{line}\npoints = 1\n", 1) == [
        ("on", -1.5, 0.5, 13.5, -147.0, 59.0, 70.8, 0.458, 0.649, 1, 1, 0)]
    with pytest.raises(BenchError):
        bench.probe_points(line, 2)
    with pytest.raises(BenchError):
        bench.probe_points(line.replace("1 1 0", "1 x 0"), 1)
    with pytest.raises(BenchError):
        bench.probe_points(line.replace("13.5", "nan"), 1)
    with pytest.raises(BenchError):
        bench.probe_points(line.replace(" 0.649", ""), 1)


# the model in Icarus

def model(tmp_path, queries, tables=EXAMPLE):
    return bench.run_model(str(tmp_path), ROOT, tables, queries)


def test_model_at_a_table_point_and_a_midpoint(tmp_path):
    at, middle = model(tmp_path, [("on", -1.5, 0.5, 0.1, 0.3), ("on", -3.0, 0.5, 0.1, 0.3)])
    assert at[3:6] == pytest.approx((13.5, -147.0, 59.0), abs=1e-6)
    assert at[6] == pytest.approx(1.2 * 59.0, abs=1e-6)
    # halfway between 17.0 dB at -4.5 dBm and 15.0 dB at -1.5 dBm
    assert middle[3:6] == pytest.approx((13.0, -147.75, 55.5), abs=1e-6)


def test_model_holds_the_table_ends_and_the_states(tmp_path):
    low, high, drv, off = model(tmp_path, [("on", -40.0, 0.5, 0.1, 0.3), ("on", 10.0, 0.5, 0.1, 0.3),
                                           ("drv", 0.0, 0.5, 0.1, 0.3), ("off", 0.0, 0.5, 0.1, 0.3)])
    assert low[3] == pytest.approx(-21.0, abs=1e-6)
    assert high[3] == pytest.approx(19.8, abs=1e-6)
    assert (drv[3], drv[4], drv[5]) == pytest.approx((-12.0, 60.0, 9.5), abs=1e-6)
    assert (off[3], off[4], off[5]) == pytest.approx((-35.0, 90.0, 0.6), abs=1e-6)


def test_model_detector_settles_first_order_and_clips(tmp_path):
    settled, trimmed, clipped = model(tmp_path, [("on", -1.5, 0.5, 0.1, 0.3), ("on", -1.5, 0.25, 0.1, 0.3),
                                                 ("on", 4.5, 0.0, 0.1, 0.3)])
    final = 0.13 + 0.0232 * 10 ** 1.35
    assert settled[8] == pytest.approx(final, abs=1e-6)
    # one time constant after the step from the zero level
    assert settled[7] == pytest.approx(0.13 + (final - 0.13) * (1 - math.exp(-1)), abs=1e-4)
    # trim 0.25 V lies halfway between the first two trim records
    assert trimmed[8] == pytest.approx(0.1275 + 0.0316 * 10 ** 1.35, abs=1e-6)
    assert clipped[8] == pytest.approx(1.1, abs=1e-9)


def test_model_comparator_uses_the_selected_threshold_after_half_a_nanosecond(tmp_path):
    half = (0.13 + 0.0232 * 10 ** 1.35) / 4
    above, below = model(tmp_path, [("on", -1.5, 0.5, half - 0.002, half + 0.002),
                                    ("on", -1.5, 0.5, half + 0.002, half - 0.002)])
    # vth_lo selected first, then vth_hi; 0.4 ns after the second edge the first answer still stands
    assert above[9:] == (1, 1, 0)
    assert below[9:] == (0, 0, 1)


def test_model_runs_in_a_relative_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    os.mkdir("run")
    (at,) = bench.run_model("run", ROOT, EXAMPLE, [("on", -1.5, 0.5, 0.1, 0.3)])
    assert at[3] == pytest.approx(13.5, abs=1e-6)


def test_model_without_its_table_file_fails(tmp_path):
    with pytest.raises(BenchError):
        model(tmp_path, [("on", 0.0, 0.5, 0.1, 0.3)], tables=str(tmp_path / "none.txt"))


def test_model_with_a_garbled_or_short_table_fails(tmp_path):
    for case in ("model_tables_garbled.txt", "model_tables_no_drv.txt"):
        with pytest.raises(BenchError):
            model(tmp_path, [("on", 0.0, 0.5, 0.1, 0.3)], tables=os.path.join(CASES, case))


def test_table_text_reads_back_in_the_model(tmp_path):
    gains = {"off": [(-25.5, -30.0, 80.0, 0.6), (4.5, -30.0, 80.0, 0.6)],
             "drv": [(-25.5, -10.0, 50.0, 9.0), (4.5, -10.0, 50.0, 9.0)],
             "on": [(-25.5, 19.5, -153.0, 18.6), (-22.5, 19.7, -152.0, 19.0), (4.5, 10.0, -147.0, 70.0)]}
    path = tmp_path / "tables.txt"
    path.write_text(bench.table_text("tt", 1.2, 0.15, 1.1, 1.0, 0.6, [(0.0, 0.12, 0.04), (1.2, 0.14, 0.01)], gains))
    (on,) = model(tmp_path, [("on", -24.0, 0.6, 0.1, 0.3)], tables=str(path))
    assert on[3] == pytest.approx(-24.0 + 19.6, abs=1e-6)
    assert on[4] == pytest.approx(-152.5, abs=1e-6)
    assert on[8] == pytest.approx(0.13 + 0.025 * 10 ** ((on[3] - 0.15) / 10), abs=1e-6)


def test_table_text_refuses_unordered_or_missing_records():
    gains = {"off": [(0.0, 1.0, 0.0, 1.0)], "drv": [(0.0, 1.0, 0.0, 1.0)], "on": [(0.0, 1.0, 0.0, 1.0)]}
    with pytest.raises(BenchError):
        bench.table_text("tt", 1.2, 0.0, 1.1, 1.0, 0.6, [(1.2, 0.1, 0.01), (0.0, 0.1, 0.04)], gains)
    with pytest.raises(BenchError):
        bench.table_text("tt", 1.2, 0.0, 1.1, 1.0, 0.6, [(0.0, 0.1, 0.04)], {"off": gains["off"], "on": gains["on"]})
    with pytest.raises(BenchError):
        bench.table_text("tt", 1.2, 0.0, 1.1, 1.0, 0.6, [(0.0, 0.1, 0.04)],
                         {**gains, "on": [(1.0, 1.0, 0.0, 1.0), (0.0, 1.0, 0.0, 1.0)]})


# records

def test_sweep_includes_both_ends_in_half_db_steps():
    levels = model_records.sweep_dbm(-1.0, 1.0, 0.5)
    assert levels == pytest.approx([-1.0, -0.5, 0.0, 0.5, 1.0])
    assert len(model_records.sweep_dbm()) == 73
    with pytest.raises(BenchError):
        model_records.sweep_dbm(-1.0, 1.2, 0.5)
    with pytest.raises(BenchError):
        model_records.sweep_dbm(1.0, -1.0, 0.5)


def test_read_trimmed_finds_the_one_record(tmp_path):
    assert model_records.read_trimmed(EXAMPLE) == 0.5
    path = tmp_path / "tables.txt"
    path.write_text("trimmed 0.5\ntrimmed 0.6\n")
    with pytest.raises(BenchError):
        model_records.read_trimmed(str(path))
    path.write_text("trimmed\n")
    with pytest.raises(BenchError):
        model_records.read_trimmed(str(path))
    with pytest.raises(OSError):
        model_records.read_trimmed(str(tmp_path / "none.txt"))


def test_run_name_is_the_run_folder():
    assert model_records.run_name("build/x/spec/model/tt_vdd_1.08/model_tables.txt") == "tt_vdd_1.08"


def test_records_give_gain_from_input_and_output():
    rows = model_records.records([("on", -1.5, 0.5, 13.5, -147.0, 59.0, 70.8, 0.4, 0.649, 1, 1, 0)])
    assert rows.splitlines() == ["state,pin_dbm,pout_dbm,gain_db,phase_deg,supply_ma,supply_mw,det_out_v",
                                 "on,-1.50,13.5000,15.0000,-147.000,59.0000,70.8000,0.649000"]


def test_records_of_the_example_table(tmp_path):
    assert model_records.main(str(tmp_path), [EXAMPLE]) == 0
    assert (tmp_path / "summary.csv").read_text().splitlines()[1].startswith("cases,19.000,")
    lines = (tmp_path / "cases" / "model_curves.csv").read_text().splitlines()
    assert len(lines) == 1 + 3 * 73
    assert "on,0.00,13.7500,13.7500,-146.750,62.0000,74.4000," in "\n".join(lines)
    assert model_records.main(str(tmp_path), [str(tmp_path / "none.txt")]) == 1


def test_read_detector_takes_the_trimmed_record():
    assert model_records.read_detector(EXAMPLE) == (0.0, 0.130, 0.0232)


def test_summary_row_reads_op1db_and_the_reading_error():
    points = [("on", pin, 0.5, pin + (20.0 if pin < -5 else 20.0 - 0.5 * (pin + 5)), -150.0, 50.0, 60.0, 0.2,
               0.13 + 0.0232 * 10 ** (1.4), 1, 1, 0) for pin in (-20.0, -10.0, -5.0, 0.0, 5.0)]
    fields = model_records.summary_row("tt", points, (0.0, 0.13, 0.0232)).split(",")
    assert fields[0] == "tt"
    assert float(fields[1]) == pytest.approx(20.0)
    # 1 dB of compression is reached at -3 dBm in, 16 dBm out
    assert float(fields[2]) == pytest.approx(16.0, abs=1e-3)
    assert float(fields[3]) == pytest.approx(17.5)
    # the detector reads 14 dBm where the output is 17.5 dBm
    assert float(fields[7]) == pytest.approx(-3.5, abs=1e-3)
    assert fields[7] != "nan"
    assert model_records.summary_row("tt", points).split(",")[7] == "nan"
    with pytest.raises(BenchError):
        model_records.summary_row("tt", points[:2])
