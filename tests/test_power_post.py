import math
import os
import shutil
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "meas"))
import power_post  # noqa: E402
from rfmeas import MeasurementError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
F0 = 10e9


def level_record(vs_peak, vout_peak, supply_a):
    t = np.arange(0, 4e-9, 1e-12)
    wave = lambda amplitude, phase=0.0: amplitude * np.cos(2 * np.pi * F0 * t + phase)
    w = {name: np.zeros_like(t) for name in power_post.COLUMNS}
    w["t"] = t
    w["envelope"] = np.full_like(t, vs_peak)
    w["src"] = wave(vs_peak)
    w["rf_out"] = wave(vout_peak)
    w["vdd_chip"] = np.full_like(t, 1.19)
    w["vsup"] = np.full_like(t, 1.2)
    # the supply source delivers current, which ngspice reports as negative
    w["i_sup"] = np.full_like(t, -supply_a)
    # 0.2 V across each primary half, 4 mA into the p side's winding in phase
    w["drv_dp"] = 1.19 + wave(0.2)
    w["drv_dn"] = 1.19 + wave(0.2, math.pi)
    w["i_lp"] = wave(4e-3)
    w["i_ln"] = -wave(4e-3, math.pi)
    w["drv_gp"] = wave(0.05)
    w["drv_gn"] = wave(0.05, math.pi)
    w["pwr_dp"] = 1.18 + wave(0.8)
    w["pwr_dn"] = 1.18 + wave(0.8, math.pi)
    return w


def add_second_harmonic(w, rail_v, drv_cm_v, pwr_cm_v):
    t = w["t"]
    second = lambda amplitude: amplitude * np.cos(4 * np.pi * F0 * t + 0.3)
    w["vdd_chip"] = w["vdd_chip"] + second(rail_v)
    # common mode on both drains, and an odd part that the mean must cancel
    for side in ("p", "n"):
        w["drv_d" + side] = w["drv_d" + side] + second(drv_cm_v)
        w["pwr_d" + side] = w["pwr_d" + side] + second(pwr_cm_v)
    w["pwr_dp"] = w["pwr_dp"] + second(0.05)
    w["pwr_dn"] = w["pwr_dn"] - second(0.05)
    return w


def test_one_level():
    # 0.2 V EMF is -10 dBm available; 1 V across 50 ohm is 10 dBm
    level = power_post.level_figures(level_record(0.2, 1.0, 20e-3))
    assert level["pin"] == pytest.approx(-10.0, abs=0.01)
    assert level["pout"] == pytest.approx(10.0, abs=0.01)
    assert level["pdc_mw"] == pytest.approx(1.2 * 20.1, rel=1e-3)
    assert level["pae"] == pytest.approx(100 * (10 - 0.1) / 24.12, rel=1e-3)
    # two halves of 0.5 * 0.2 V * 4 mA
    assert level["pinter_dbm"] == pytest.approx(10 * math.log10(0.8), abs=0.01)
    assert level["driver_gain_db"] == pytest.approx(20 * math.log10(4.0), abs=0.01)
    assert level["vd_drop_mv"] == pytest.approx(10.0, abs=0.01)
    assert level["vds_peak"] == pytest.approx(1.98, abs=1e-3)
    assert level["vdd_2f0_mv"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("lag", [0.4, -1.1])
def test_output_phase_follows_the_source(lag):
    w = level_record(1.0, 2.0, 0.02)
    t = w["t"]
    w["rf_out"] = 2.0 * np.cos(2 * np.pi * F0 * t - lag)
    assert power_post.level_figures(w)["phase_deg"] == pytest.approx(-math.degrees(lag), abs=0.05)


def test_second_harmonic():
    level = power_post.level_figures(add_second_harmonic(level_record(0.2, 1.0, 20e-3), 0.02, 0.03, 0.15))
    assert level["vdd_2f0_mv"] == pytest.approx(20.0, rel=3e-3)
    assert level["drv_cm_2f0_mv"] == pytest.approx(30.0, rel=3e-3)
    assert level["pwr_cm_2f0_mv"] == pytest.approx(150.0, rel=3e-3)
    # the fundamental is differential and leaves the mean untouched
    assert level["pout"] == pytest.approx(10.0, abs=0.01)


# the stepped record

def emf(pin_dbm):
    return math.sqrt(400 * 1e-3 * 10 ** (pin_dbm / 10))


def stepped_record(pin_dbm, gain_db, supply_a, hold=1.5e-9, ramp=0.3e-9):
    """A sweep held hold at each level with linear ramps between, as the bench drives it."""
    corners, index = [0.0, hold], [0, 0]
    for k in range(1, len(pin_dbm)):
        corners += [corners[-1] + ramp, corners[-1] + ramp + hold]
        index += [k, k]
    t = np.arange(0, corners[-1] + 0.5e-12, 1e-12)
    t[-1] = corners[-1]
    along = lambda values: np.interp(t, corners, np.asarray(values, dtype=float)[index])
    carrier = np.sin(2 * np.pi * F0 * t)
    vout = [math.sqrt(100 * 1e-3 * 10 ** ((p + g) / 10)) for p, g in zip(pin_dbm, gain_db)]

    w = {name: np.zeros_like(t) for name in power_post.COLUMNS}
    w["t"] = t
    w["envelope"] = along([emf(p) for p in pin_dbm])
    w["src"] = w["envelope"] * carrier
    w["rf_out"] = along(vout) * carrier
    w["vdd_chip"] = np.full_like(t, 1.19)
    w["vsup"] = np.full_like(t, 1.2)
    w["i_sup"] = -along(supply_a)
    w["drv_gp"] = 0.05 * carrier
    w["drv_gn"] = -0.05 * carrier
    w["drv_dp"] = 1.19 + 0.2 * carrier
    w["drv_dn"] = 1.19 - 0.2 * carrier
    w["i_lp"] = 4e-3 * carrier
    w["i_ln"] = 4e-3 * carrier
    w["pwr_dp"] = 1.18 + along(vout) * carrier
    w["pwr_dn"] = 1.18 - along(vout) * carrier
    return w, corners


def write_record(folder, w):
    np.savetxt(os.path.join(folder, "power.txt"), np.column_stack([w[name] for name in power_post.COLUMNS]),
               fmt="%.10e")


PIN = [-30.0, -6.0, -5.0, -4.0, -3.0]
GAIN = [20.0, 19.8, 19.4, 18.6, 17.8]
SUPPLY = [0.02, 0.03, 0.035, 0.04, 0.045]


def test_held_levels_skip_the_ramps_and_short_stretches():
    t = np.arange(0, 6.001e-9, 0.1e-9)
    # 1 ns held, ramp, 0.5 ns held (too short), ramp, 2 ns held
    envelope = np.interp(t, [0, 1e-9, 1.5e-9, 2e-9, 3e-9, 4e-9, 6e-9], [0.1, 0.1, 0.3, 0.3, 0.6, 0.8, 0.8])
    levels = power_post.held_levels(t, envelope)
    assert levels == [pytest.approx((0.0, 1e-9)), pytest.approx((4e-9, 6e-9))]


def test_stepped_sweep(tmp_path):
    w, corners = stepped_record(PIN, GAIN, SUPPLY)
    write_record(tmp_path, w)
    s = power_post.sweep(str(tmp_path))
    assert s["pin"] == pytest.approx(PIN, abs=0.01)
    assert s["pout"] - s["pin"] == pytest.approx(GAIN, abs=0.01)
    assert s["pdc_mw"] == pytest.approx(1.2 * (np.array(SUPPLY) + 1e-4) * 1e3, rel=1e-3)
    assert np.max(np.abs(s["supply_drift_pct"])) < 1e-3
    assert np.max(np.abs(s["level_drift_db"])) < 1e-3
    result = power_post.figures(s)
    # gain 19 dB halfway from -5 to -4 dBm in
    assert result["op1db_dbm"] == pytest.approx(14.5, abs=0.01)
    assert result["vds_peak_v"] == pytest.approx(1.18 + math.sqrt(100 * 1e-3 * 10 ** 1.48), abs=2e-3)


@pytest.mark.parametrize("rise", [0.8e-3, -0.8e-3])
def test_supply_drift_at_the_end_of_a_level(tmp_path, rise):
    w, corners = stepped_record(PIN, GAIN, SUPPLY)
    # supply current ramps by rise over the last nanosecond of the -5 dBm level
    end = corners[5]
    late = (w["t"] > end - 1e-9) & (w["t"] <= end)
    w["i_sup"][late] -= rise * (w["t"][late] - (end - 1e-9)) / 1e-9
    write_record(tmp_path, w)
    s = power_post.sweep(str(tmp_path))
    # window means 0.5 ns apart differ by rise / 2, against 35.1 mA plus a quarter of the rise
    expected = 100 * (rise / 2) / (0.0351 + rise / 4)
    assert s["supply_drift_pct"][2] == pytest.approx(expected, rel=0.02)
    assert s["supply_drift_pct"][[0, 1, 3, 4]] == pytest.approx(0.0, abs=1e-3)
    with pytest.raises(MeasurementError):
        power_post.largest_drifts(s)


@pytest.mark.parametrize("scale", [0.999, 1.003])
def test_gain_drift_at_the_end_of_a_level(tmp_path, scale):
    w, corners = stepped_record(PIN, GAIN, SUPPLY)
    # output scaled over the last 5 cycles of the -4 dBm level: -0.0087 dB, or +0.026 dB
    end = corners[7]
    w["rf_out"][(w["t"] > end - 0.5e-9) & (w["t"] <= end)] *= scale
    write_record(tmp_path, w)
    s = power_post.sweep(str(tmp_path))
    drift = 20 * math.log10(scale)
    assert s["level_drift_db"][3] == pytest.approx(drift, abs=5e-4)
    assert s["level_drift_db"][[0, 1, 2, 4]] == pytest.approx(0.0, abs=1e-4)
    if abs(drift) < power_post.MOST_GAIN_DRIFT_DB:
        drifts = power_post.largest_drifts(s)
        assert drifts["level_drift_db"] == pytest.approx(abs(drift), abs=5e-4)
        assert drifts["supply_drift_pct"] < 1e-3
    else:
        with pytest.raises(MeasurementError):
            power_post.largest_drifts(s)


def test_driver_drift_at_the_end_of_a_level(tmp_path):
    w, corners = stepped_record(PIN, GAIN, SUPPLY)
    # driver drains 0.3 % larger over the last 5 cycles of the -3 dBm level
    end = corners[9]
    late = (w["t"] > end - 0.5e-9) & (w["t"] <= end)
    for side in ("drv_dp", "drv_dn"):
        w[side][late] = 1.19 + (w[side][late] - 1.19) * 1.003
    write_record(tmp_path, w)
    s = power_post.sweep(str(tmp_path))
    assert s["driver_drift_db"][4] == pytest.approx(20 * math.log10(1.003), abs=5e-4)
    with pytest.raises(MeasurementError):
        power_post.largest_drifts(s)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_drifts_pick_the_largest_magnitude(order):
    s = {
        "level_drift_db": np.array([0.001, -0.006, 0.004])[::order],
        "driver_drift_db": np.array([-0.002, 0.0, 0.003])[::order],
        "supply_drift_pct": np.array([0.2, -0.1, -0.7])[::order],
    }
    drifts = power_post.largest_drifts(s)
    assert drifts == {"level_drift_db": pytest.approx(0.006), "driver_drift_db": pytest.approx(0.003),
                      "supply_drift_pct": pytest.approx(0.7)}


def sweep(order=1):
    pin = np.array([-30.0, -7.0, -6.0, -5.0, -4.0])
    gain = np.array([20.0, 19.8, 19.4, 19.2, 18.8])
    pae = np.array([0.1, 12.0, 16.0, 20.0, 24.0])
    vds = np.array([1.3, 1.8, 1.9, 2.0, 2.2])[::order]
    return {
        "pin": pin, "pout": pin + gain, "pae": pae, "vds_peak": vds,
        "pinter_dbm": pin + 10, "driver_gain_db": np.array([12.0, 11.9, 11.8, 11.7, 11.5]),
        "vd_drop_mv": np.array([5.0, 6.0, 7.0, 8.0, 10.0]),
        "vdd_2f0_mv": np.array([0.1, 10.0, 14.0, 20.0, 28.0]),
        "drv_cm_2f0_mv": np.array([0.1, 5.0, 7.0, 10.0, 14.0]),
        "pwr_cm_2f0_mv": np.array([0.2, 50.0, 70.0, 90.0, 110.0])[::order],
    }


@pytest.mark.parametrize("order", [1, -1])
def test_sweep_figures(order):
    result = power_post.figures(sweep(order))
    # gain 19 dB reached halfway from -5 to -4 dBm in
    assert result["op1db_dbm"] == pytest.approx(14.5)
    assert result["pae_op1db_pct"] == pytest.approx(22.0)
    assert result["pae_peak_pct"] == pytest.approx(24.0)
    assert result["vds_peak_v"] == pytest.approx(2.2)
    assert result["pinter_dbm"] == pytest.approx(5.5)
    assert result["driver_comp_db"] == pytest.approx(0.4)
    assert result["vd_drop_mv"] == pytest.approx(9.0)
    # at OP1dB, not the top of the sweep
    assert result["vds_op1db_v"] == pytest.approx(2.1 if order == 1 else 1.55)
    assert result["vdd_20g_mv"] == pytest.approx(24.0)
    assert result["drv_cm_20g_mv"] == pytest.approx(12.0)
    assert result["pwr_cm_20g_mv"] == pytest.approx(100.0 if order == 1 else 25.1)


def test_one_db_point_between_sparse_levels_fails():
    s = sweep()
    s["pin"] = np.array([-30.0, -20.0, -10.0, -5.0, 0.0])
    s["pout"] = s["pin"] + np.array([20.0, 20.0, 19.6, 18.0, 17.0])
    with pytest.raises(MeasurementError):
        power_post.figures(s)


def test_missing_garbled_and_short_records_fail(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        power_post.sweep(str(tmp_path))
    shutil.copy(os.path.join(CASES, "power_garbled.txt"), tmp_path / "power.txt")
    with pytest.raises(MeasurementError, match="not a number"):
        power_post.sweep(str(tmp_path))
    # two levels only
    w, corners = stepped_record(PIN[:2], GAIN[:2], SUPPLY[:2])
    write_record(tmp_path, w)
    with pytest.raises(MeasurementError, match="2 held input levels"):
        power_post.sweep(str(tmp_path))
