import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "meas"))
import detector_bench as bench  # noqa: E402
import detector_mismatch_post as mismatch  # noqa: E402
import rfmeas  # noqa: E402
from detector_bench import BenchError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
F0 = 10e9


# reading error

def test_reading_error_is_zero_on_the_square_law():
    assert bench.reading_error_db(0.02 * 10 ** 0.6, 0.02, 0.0, 6.0) == pytest.approx(0.0, abs=1e-9)


def test_reading_error_of_a_doubled_step_is_plus_3_db():
    assert bench.reading_error_db(0.04, 0.02, 0.0, 0.0) == pytest.approx(3.0103, abs=1e-3)


def test_reading_error_sign_follows_the_reading():
    assert bench.reading_error_db(0.01, 0.02, 0.0, 0.0) == pytest.approx(-3.0103, abs=1e-3)
    assert bench.reading_error_db(0.02, 0.02, 0.0, 1.0) == pytest.approx(-1.0, abs=1e-9)


def test_reading_error_uses_the_trim_power():
    assert bench.reading_error_db(0.02, 0.02, -0.1, 0.0) == pytest.approx(-0.1, abs=1e-9)


def test_reading_error_below_zero_is_infinite():
    assert bench.reading_error_db(-0.001, 0.02, 0.0, -5.0) == -math.inf


def test_reading_error_rejects_bad_input():
    with pytest.raises((BenchError, rfmeas.MeasurementError)):
        bench.reading_error_db(0.02, 0.0, 0.0, 0.0)
    with pytest.raises(BenchError):
        bench.reading_error_db(float("nan"), 0.02, 0.0, 0.0)


# worst error

def test_worst_abs_picks_the_largest_magnitude_in_both_orders():
    assert bench.worst_abs([0.5, -1.2, 0.3]) == pytest.approx(1.2)
    assert bench.worst_abs([0.3, -1.2, 0.5][::-1]) == pytest.approx(1.2)
    assert bench.worst_abs([1.1, -0.4]) == pytest.approx(1.1)
    assert bench.worst_abs([-0.4, 1.1]) == pytest.approx(1.1)


def test_worst_abs_of_an_unreadable_point_is_infinite():
    assert bench.worst_abs([0.1, -math.inf]) == math.inf


def test_worst_abs_needs_values():
    with pytest.raises(BenchError):
        bench.worst_abs([])


# square-law deviation

def square_law(powers, v0=0.02):
    return [(p, v0 * 10 ** (p / 10)) for p in powers]


def test_square_law_points_deviate_by_nothing():
    points = square_law([-5, 0, 4, 8, 10, 12, 14])
    assert bench.square_law_deviation_db(points, points[1], 10.0) == pytest.approx(0.0, abs=1e-9)


def test_square_law_deviation_of_a_doubled_point_is_plus_3_db():
    points = square_law([0, 8, 10, 12])
    points[2] = (10, points[2][1] * 2)
    assert bench.square_law_deviation_db(points, points[0], 10.0) == pytest.approx(3.0103, abs=1e-3)
    points[2] = (10, points[2][1] / 4)
    assert bench.square_law_deviation_db(points, points[0], 10.0) == pytest.approx(-3.0103, abs=1e-3)


def test_square_law_deviation_interpolates_between_points():
    points = [(10.0, 0.2), (12.0, 0.2 * 10 ** 0.2 * 10 ** 0.1)]
    assert bench.square_law_deviation_db(points, (0.0, 0.02), 11.0) == pytest.approx(0.5, abs=1e-6)


def test_square_law_deviation_rejects_an_empty_step_and_a_target_outside():
    with pytest.raises(BenchError):
        bench.square_law_deviation_db([(0.0, 0.02), (10.0, 0.0)], (0.0, 0.02), 10.0)
    with pytest.raises(rfmeas.MeasurementError):
        bench.square_law_deviation_db(square_law([0, 8, 10]), (0.0, 0.02), 12.0)


# trim search

def test_trim_search_finds_the_root_of_a_falling_gain():
    calls = []

    def gain(trim):
        calls.append(trim)
        return 1.5 - 2.5 * trim - 0.3 * trim ** 2

    trim, residual = bench.secant_trim(gain, 0.0, 1.2, 0.01, 8)
    assert abs(residual) <= 0.01
    assert 1.5 - 2.5 * trim - 0.3 * trim ** 2 == pytest.approx(0.0, abs=0.01)
    assert trim == pytest.approx(0.5556, abs=0.01)
    assert len(calls) <= 10


def test_trim_search_fails_when_the_range_misses_v0():
    with pytest.raises(BenchError):
        bench.secant_trim(lambda trim: 2.0 - trim, 0.0, 1.2, 0.01, 8)
    with pytest.raises(BenchError):
        bench.secant_trim(lambda trim: trim - 0.6, 0.0, 1.2, 0.01, 8)


def test_trim_search_closes_in_from_both_sides_on_a_curved_gain():
    calls = []

    def gain(trim):
        calls.append(trim)
        return 10 * math.log10(16.0 * math.exp(-3.0 * trim) + 6.0) - 10 * math.log10(8.5)

    trim, residual = bench.secant_trim(gain, 0.0, 1.2, 0.02, 8)
    assert abs(residual) <= 0.02
    assert len(calls) <= 8


# range and monotonic check

def test_top_half_and_monotonic_of_rising_curves():
    curves = [[(-5.0, 0.14, 0.07), (0.0, 0.16, 0.08), (17.5, 0.62, 0.31)],
              [(0.0, 0.15, 0.075), (-5.0, 0.13, 0.065), (17.5, 0.66, 0.33)]]
    top, monotonic = bench.top_half_and_monotonic(curves)
    assert top == pytest.approx(0.33)
    assert monotonic


def test_top_half_and_monotonic_flags_a_flat_or_falling_step():
    flat = [[(-5.0, 0.14, 0.07), (0.0, 0.14, 0.07)]]
    falling = [[(-5.0, 0.14, 0.07), (0.0, 0.16, 0.08)], [(14.0, 0.6, 0.3), (17.5, 0.59, 0.295)]]
    assert not bench.top_half_and_monotonic(flat)[1]
    assert not bench.top_half_and_monotonic(falling)[1]


def test_top_half_and_monotonic_rejects_short_empty_and_bad_sweeps():
    with pytest.raises(BenchError):
        bench.top_half_and_monotonic([])
    with pytest.raises(BenchError):
        bench.top_half_and_monotonic([[(0.0, 0.1, 0.05)]])
    with pytest.raises(BenchError):
        bench.top_half_and_monotonic([[(0.0, 0.1, 0.05), (5.0, float("nan"), 0.06)]])


# loop gain

def two_pole(f):
    return 100.0 / ((1 + 1j * f / 1e6) * (1 + 1j * f / 200e6))


def test_loop_margin_of_a_two_pole_loop():
    f = np.logspace(5, 10, 801)
    crossing, margin = bench.loop_margin(f, two_pole(f))
    # analytic: |T| = 1 near 94 MHz, phase -89.4 - 25.2 degrees
    w = np.linspace(50e6, 150e6, 100001)
    magnitude = np.abs(two_pole(w))
    f_c = w[np.argmin(abs(magnitude - 1))]
    pm = 180 - math.degrees(math.atan(f_c / 1e6) + math.atan(f_c / 200e6))
    assert crossing == pytest.approx(f_c, rel=0.01)
    assert margin == pytest.approx(pm, abs=0.5)


def test_loop_margin_needs_gain_above_one():
    f = np.logspace(5, 10, 101)
    with pytest.raises(BenchError):
        bench.loop_margin(f, 0.5 / (1 + 1j * f / 1e6))


def injections(gain, ratio):
    """Both injections around a driver of open-circuit gain -gain and a source-to-load impedance
    ratio: the true loop gain is gain / (1 + ratio)."""
    v_load = 1 / (1 + gain + ratio)
    v_driver = -(gain + ratio) * v_load
    i_driver = (1 + gain) / (1 + gain + ratio)
    return v_load, v_driver, i_driver


def test_middlebrook_recovers_a_loaded_loop():
    f = np.logspace(5, 10, 801)
    # n3's source impedance against a gate that loads it more at high frequency
    ratio = 0.3 + 1j * f / 150e6
    loop = bench.middlebrook(*injections(two_pole(f), ratio))
    assert np.allclose(loop, two_pole(f) / (1 + ratio), rtol=1e-9)
    # the voltage injection alone reads high where the load takes over
    v_load, v_driver, _ = injections(two_pole(f), ratio)
    crossing, margin = bench.loop_margin(f, loop)
    _, margin_voltage = bench.loop_margin(f, -v_driver / v_load)
    assert margin < margin_voltage - 10


def test_middlebrook_of_a_stiff_driver_is_the_voltage_ratio():
    f = np.logspace(5, 10, 11)
    v_load, v_driver, i_driver = injections(two_pole(f), 1e-9 + 0.0 * f)
    assert np.allclose(bench.middlebrook(v_load, v_driver, i_driver), -v_driver / v_load, rtol=1e-6)
    # with every injected amp flowing into n3 the current ratio is infinite, which is no reading
    with pytest.raises(BenchError):
        bench.middlebrook(v_load, v_driver, 1.0 + 0.0 * f)


def test_middlebrook_sign_follows_the_current_direction():
    # the current that flows into n3 rather than out of it turns a loop gain of 100 into about -1
    v_load, v_driver, i_driver = injections(np.array([100.0]), np.array([0.5]))
    assert bench.middlebrook(v_load, v_driver, i_driver)[0] == pytest.approx(100 / 1.5)
    assert abs(bench.middlebrook(v_load, v_driver, -i_driver)[0]) < 2


def test_middlebrook_rejects_bad_records():
    with pytest.raises(BenchError):
        bench.middlebrook([], [], [])
    with pytest.raises(BenchError):
        bench.middlebrook([1.0, 1.0], [0.5], [0.5, 0.5])
    with pytest.raises(BenchError):
        bench.middlebrook([1.0], [float("nan")], [0.5])


def test_injection_record_reads_three_complex_vectors(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text("1e6 1 2 1e6 3 4 1e6 5 6\n2e6 7 8 2e6 9 10 2e6 11 12\n")
    frequency, v_load, v_driver, i_driver = bench.injection_record(str(path))
    assert list(frequency) == [1e6, 2e6]
    assert list(v_load) == [1 + 2j, 7 + 8j]
    assert list(v_driver) == [3 + 4j, 9 + 10j]
    assert list(i_driver) == [5 + 6j, 11 + 12j]


def test_injection_record_fails_on_missing_garbled_and_misaligned_files(tmp_path):
    with pytest.raises(rfmeas.MeasurementError):
        bench.injection_record(str(tmp_path / "none.txt"))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1e6 1 2 1e6 3 4\n2e6 7 8 2e6 9 10\n")
    with pytest.raises(rfmeas.MeasurementError):
        bench.injection_record(str(garbled))
    misaligned = tmp_path / "misaligned.txt"
    misaligned.write_text("1e6 1 2 1e6 3 4 1e6 5 6\n2e6 7 8 3e6 9 10 2e6 11 12\n")
    with pytest.raises(BenchError):
        bench.injection_record(str(misaligned))


def test_patch_loop_injects_at_the_output_stage_and_adds_the_offset():
    netlist = "\n".join([
        ".subckt detector rf trim out half vdd vss",
        "XM18 inner n3 vdd vdd sg13_lv_pmos w=24u l=0.5u ng=6 m=1",
        "XR9 vg g2 vss rppd w=1e-6 l=11e-6 m=1 b=0",
        ".ends",
    ])
    patched = bench.patch_loop(netlist)
    assert "XM18 inner nbreak vdd vdd" in patched
    assert "vinject nbreak n3 dc 0 ac 0" in patched
    assert "iinject 0 nbreak dc 0 ac 0" in patched
    assert "XR9 voff g2 vss" in patched
    assert "voffset voff vg dc 0" in patched
    with pytest.raises(BenchError):
        bench.patch_loop(netlist.replace("inner n3", "inner n4"))


def test_offset_replica_moves_only_the_detectors_replica_gate():
    netlist = "\n".join([
        ".subckt detector rf trim out half vdd vss",
        "XR9 vg g2 vss rppd w=1e-6 l=11e-6 m=1 b=0",
        ".ends",
        ".subckt other a b",
        "XR1 vg g2 vss rppd w=1e-6 l=1e-6 m=1 b=0",
        ".ends",
    ])
    patched = bench.offset_replica(netlist, -0.3)
    assert "voffset voff vg dc -0.3" in patched
    assert "XR9 voff g2 vss" in patched
    assert "XR1 vg g2 vss" in patched
    with pytest.raises(BenchError):
        bench.offset_replica(netlist.replace("XR9 vg g2", "XR9 vg g3"), -0.3)


# one-point trim

class FakeSimulator:
    """Detector whose 0 dBm step falls with the trim voltage and whose zero rises with it."""

    def __init__(self):
        self.runs = []

    def transients(self, name, runs):
        self.runs += runs
        results = []
        for temp, vdd, trim, power in runs:
            assert (temp, vdd) == (27.0, 1.2)
            zero = 0.12 + 0.02 * trim
            step = 0.05 * math.exp(-2.0 * trim)
            if power is None:
                results.append((None, zero, 0.45, zero / 2))
            else:
                results.append((-0.1, zero + step, 0.46, (zero + step) / 2))
        return results


def test_trim_detector_finds_v0_and_reads_the_zero_at_its_own_setting():
    sim = FakeSimulator()
    result = bench.trim_detector(sim)
    expected = math.log(0.05 / bench.V0) / 2.0
    assert result.trim == pytest.approx(expected, abs=0.01)
    assert result.step == pytest.approx(bench.V0, rel=0.005)
    assert result.zero == pytest.approx(0.12 + 0.02 * result.trim, abs=1e-12)
    assert result.p0 == -0.1
    assert result.current == 0.45
    assert abs(result.residual) <= bench.TRIM_TOLERANCE_DB
    # spare: the nearer end of the range, here the low end at 10 log10(0.05 / V0)
    assert result.spare_db == pytest.approx(min(10 * math.log10(0.05 / bench.V0),
                                                -10 * math.log10(0.05 * math.exp(-2.4) / bench.V0)))
    assert all(power in (None, bench.TRIM_POWER_DBM) for *_, power in sim.runs)


def test_trim_detector_fails_when_the_range_misses_v0():
    sim = FakeSimulator()
    sim.transients = lambda name, runs: [(None, 0.12, 0.45, 0.06) if p is None else (0.0, 0.125, 0.45, 0.06)
                                         for *_, p in runs]
    with pytest.raises(BenchError):
        bench.trim_detector(sim)


def test_clamped_trim_stays_at_the_nearer_end():
    # a railed part: the step is far below V0 at both ends, least so at the high end
    sim = FakeSimulator()
    sim.transients = lambda name, runs: [(None, 1.15, 0.45, 0.29) if p is None else
                                         (0.0, 1.15 + 0.001 * (1 + trim), 0.45, 0.29)
                                         for _, _, trim, p in runs]
    result = bench.trim_detector(sim, clamp=True)
    assert result.trim == bench.TRIM_RANGE[1]
    assert result.zero == 1.15
    assert result.residual == pytest.approx(10 * math.log10(0.001 * 2.2 / bench.V0))
    # the same part the other way round keeps the low end
    sim.transients = lambda name, runs: [(None, 1.15, 0.45, 0.29) if p is None else
                                         (0.0, 1.15 + 0.001 * (2.2 - trim), 0.45, 0.29)
                                         for _, _, trim, p in runs]
    assert bench.trim_detector(sim, clamp=True).trim == bench.TRIM_RANGE[0]
    # a part that never steps up at all reads minus infinity at the end it is left at
    sim.transients = lambda name, runs: [(None, 1.15, 0.45, 0.29) for _ in runs]
    assert bench.trim_detector(sim, clamp=True).residual == -math.inf


# mismatch post

def write_record(path, tone_peak, inner, stop=40e-9, step=5e-12):
    t = np.arange(0.0, stop + step / 2, step)
    rf = tone_peak * np.cos(2 * np.pi * F0 * t)
    with open(path, "w") as handle:
        for time, a, b in zip(t, rf, np.full_like(t, inner)):
            handle.write(f"{time:.6e} {a:.6e} {time:.6e} {b:.6e}\n")


def test_mismatch_level_reads_tone_power_and_mean(tmp_path):
    path = tmp_path / "det.txt"
    write_record(path, math.sqrt(2 * 50 * 1e-3), 0.1, step=1e-12)
    power, level = mismatch.level(str(path))
    assert power == pytest.approx(0.0, abs=0.02)
    assert level == pytest.approx(0.1, abs=1e-9)


def test_mismatch_error_is_zero_on_the_square_law_and_3_db_off_it():
    zero, v0 = 0.08, 0.02
    trim_point = (0.0, zero + v0)
    exact = (-5.0, zero + v0 * 10 ** -0.5)
    doubled = (-5.0, zero + 2 * v0 * 10 ** -0.5)
    halved = (-5.0, zero + 0.5 * v0 * 10 ** -0.5)
    assert mismatch.error_m5dbm_db(zero, trim_point, exact) == pytest.approx(0.0, abs=1e-9)
    assert mismatch.error_m5dbm_db(zero, trim_point, doubled) == pytest.approx(3.0103, abs=1e-3)
    assert mismatch.error_m5dbm_db(zero, trim_point, halved) == pytest.approx(3.0103, abs=1e-3)


def test_mismatch_post_fails_on_garbled_missing_and_short_records(tmp_path):
    with pytest.raises(rfmeas.MeasurementError):
        mismatch.level(os.path.join(CASES, "wrdata_garbled.txt"))
    with pytest.raises(rfmeas.MeasurementError):
        mismatch.level(str(tmp_path / "none.txt"))
    short = tmp_path / "short.txt"
    write_record(short, 0.3, 0.1, stop=20e-9)
    with pytest.raises(rfmeas.MeasurementError):
        mismatch.level(str(short))


# command benches

def test_run_command_prints_every_figure(capsys):
    bench.run_command(lambda: {"error_db_max": 0.6512345, "monotonic_ok": 1}, "detector bench")
    assert capsys.readouterr().out.splitlines() == ["error_db_max = 0.651235", "monotonic_ok = 1"]


def test_run_command_fails_on_a_bench_error(capsys):
    def broken():
        raise BenchError("trim range misses V0")
    with pytest.raises(SystemExit) as stop:
        bench.run_command(broken, "detector bench")
    assert stop.value.code == 1
    assert "detector bench failed: trim range misses V0" in capsys.readouterr().err
