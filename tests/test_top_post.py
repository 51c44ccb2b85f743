import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "meas"))
import rfmeas  # noqa: E402
import top_post  # noqa: E402

VDD = 1.2


def waves(cmp_high_first, stop=57e-9):
    t = np.arange(0, stop, 1e-12)
    rf_out = 1.0 * np.sin(2 * np.pi * 10e9 * t)
    clk = np.where(((t - 0.5e-9) % 2e-9) < 1e-9, VDD, 0.0)
    first, second = (VDD, 0.0) if cmp_high_first else (0.0, VDD)
    cmp_out = np.where(t < 53e-9, first, second)
    # half level with 20 GHz ripple, 0.18 V on average
    half = 0.18 + 0.01 * np.sin(2 * np.pi * 20e9 * t)
    return t, rf_out, cmp_out, clk, half


# tone run

def test_good_part_reads_10_dbm_and_both_answers_right():
    result = top_post.figures(*waves(True), VDD)
    assert result["pout_dbm"] == pytest.approx(10.0, abs=0.02)
    assert result["cmp_lo_ok"] == 1
    assert result["cmp_hi_ok"] == 1
    assert result["sat_half_v"] == pytest.approx(0.18, abs=1e-4)


def test_swapped_answers_fail_both():
    result = top_post.figures(*waves(False), VDD)
    assert result["cmp_lo_ok"] == 0
    assert result["cmp_hi_ok"] == 0


def test_a_stuck_comparator_fails_one():
    t, rf_out, cmp_out, clk, half = waves(True)
    result = top_post.figures(t, rf_out, np.full_like(t, VDD), clk, half, VDD)
    assert (result["cmp_lo_ok"], result["cmp_hi_ok"]) == (1, 0)


def test_a_dead_clock_fails():
    t, rf_out, cmp_out, clk, half = waves(True)
    with pytest.raises(rfmeas.MeasurementError):
        top_post.figures(t, rf_out, cmp_out, np.zeros_like(t), half, VDD)


def test_a_short_record_fails():
    t, rf_out, cmp_out, clk, half = waves(True)
    keep = t < 45e-9
    with pytest.raises(rfmeas.MeasurementError):
        top_post.figures(t[keep], rf_out[keep], cmp_out[keep], clk[keep], half[keep], VDD)


# railed run

def railed(cmp_level, stop=46.5e-9):
    t = np.arange(0, stop, 1e-12)
    clk = np.where(((t - 0.5e-9) % 2e-9) < 1e-9, VDD, 0.0)
    # ceiling reached at 30 ns; the comparator answers from 36 ns
    half = np.where(t < 30e-9, 0.1, 0.28)
    cmp_out = np.where(t < 36e-9, 0.0, cmp_level)
    return t, cmp_out, clk, half


def test_railed_detector_above_vth_hi_reads_high_with_its_ceiling():
    result = top_post.railed_figures(*railed(VDD), VDD)
    assert result["railed_hi_ok"] == 1
    assert result["ceiling_half_v"] == pytest.approx(0.28, abs=1e-6)


def test_railed_detector_below_vth_hi_fails():
    assert top_post.railed_figures(*railed(0.0), VDD)["railed_hi_ok"] == 0


def test_railed_run_answer_comes_from_the_last_edge():
    t, cmp_out, clk, half = railed(VDD)
    late_drop = np.where(t < 44e-9, cmp_out, 0.0)
    assert top_post.railed_figures(t, late_drop, clk, half, VDD)["railed_hi_ok"] == 0


def test_railed_run_short_record_or_dead_clock_fails():
    t, cmp_out, clk, half = railed(VDD, stop=40e-9)
    with pytest.raises(rfmeas.MeasurementError):
        top_post.railed_figures(t, cmp_out, clk, half, VDD)
    t, cmp_out, clk, half = railed(VDD)
    with pytest.raises(rfmeas.MeasurementError):
        top_post.railed_figures(t, cmp_out, np.zeros_like(t), half, VDD)
