import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "meas"))
import power_post  # noqa: E402
from rfmeas import MeasurementError  # noqa: E402

F0 = 10e9


def level_record(vs_peak, vout_peak, supply_a):
    t = np.arange(0, 4e-9, 1e-12)
    wave = lambda amplitude, phase=0.0: amplitude * np.cos(2 * np.pi * F0 * t + phase)
    w = {name: np.zeros_like(t) for name in power_post.COLUMNS}
    w["t"] = t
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


def sweep(order=1):
    pin = np.array([-30.0, -20.0, -10.0, -5.0, 0.0])
    gain = np.array([20.0, 20.0, 19.6, 19.0, 17.0])
    pae = np.array([0.1, 1.0, 8.0, 20.0, 30.0])
    vds = np.array([1.3, 1.4, 1.8, 2.0, 2.2])[::order]
    return {
        "pin": pin, "pout": pin + gain, "pae": pae, "vds_peak": vds,
        "pinter_dbm": pin + 10, "driver_gain_db": np.array([12.0, 12.0, 11.9, 11.7, 11.0]),
        "vd_drop_mv": np.array([5.0, 5.0, 6.0, 8.0, 12.0]),
        "vdd_2f0_mv": np.array([0.1, 1.0, 10.0, 24.0, 60.0]),
        "drv_cm_2f0_mv": np.array([0.1, 1.0, 5.0, 12.0, 30.0]),
        "pwr_cm_2f0_mv": np.array([0.2, 2.0, 50.0, 90.0, 200.0])[::order],
    }


@pytest.mark.parametrize("order", [1, -1])
def test_sweep_figures(order):
    result = power_post.figures(sweep(order))
    # gain 19 dB reached at -5 dBm in
    assert result["op1db_dbm"] == pytest.approx(14.0)
    assert result["pae_op1db_pct"] == pytest.approx(20.0)
    assert result["pae_peak_pct"] == pytest.approx(30.0)
    assert result["vds_peak_v"] == pytest.approx(2.2)
    assert result["pinter_dbm"] == pytest.approx(5.0)
    assert result["driver_comp_db"] == pytest.approx(0.3)
    assert result["vd_drop_mv"] == pytest.approx(8.0)
    # at OP1dB, not the top of the sweep
    assert result["vds_op1db_v"] == pytest.approx(2.0 if order == 1 else 1.4)
    assert result["vdd_20g_mv"] == pytest.approx(24.0)
    assert result["drv_cm_20g_mv"] == pytest.approx(12.0)
    assert result["pwr_cm_20g_mv"] == pytest.approx(90.0 if order == 1 else 2.0)


def test_missing_levels_fail(tmp_path):
    with pytest.raises(MeasurementError):
        power_post.sweep(str(tmp_path))
    for k in (0, 1, 3):
        (tmp_path / f"power_{k}.txt").write_text("0 0\n")
    with pytest.raises(MeasurementError):
        power_post.sweep(str(tmp_path))
