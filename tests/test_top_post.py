import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "meas"))
import rfmeas  # noqa: E402
import top_post  # noqa: E402

VDD = 1.2


def waves(cmp_high_first):
    t = np.arange(0, 57e-9, 1e-12)
    rf_out = 1.0 * np.sin(2 * np.pi * 10e9 * t)
    clk = np.where(((t - 0.5e-9) % 2e-9) < 1e-9, VDD, 0.0)
    first, second = (VDD, 0.0) if cmp_high_first else (0.0, VDD)
    cmp_out = np.where(t < 53e-9, first, second)
    return t, rf_out, cmp_out, clk


def test_good_part_reads_10_dbm_and_both_answers_right():
    result = top_post.figures(*waves(True), VDD)
    assert result["pout_dbm"] == pytest.approx(10.0, abs=0.02)
    assert result["cmp_lo_ok"] == 1
    assert result["cmp_hi_ok"] == 1


def test_swapped_answers_fail_both():
    result = top_post.figures(*waves(False), VDD)
    assert result["cmp_lo_ok"] == 0
    assert result["cmp_hi_ok"] == 0


def test_a_stuck_comparator_fails_one():
    t, rf_out, cmp_out, clk = waves(True)
    result = top_post.figures(t, rf_out, np.full_like(t, VDD), clk, VDD)
    assert (result["cmp_lo_ok"], result["cmp_hi_ok"]) == (1, 0)


def test_a_dead_clock_fails():
    t, rf_out, cmp_out, clk = waves(True)
    with pytest.raises(rfmeas.MeasurementError):
        top_post.figures(t, rf_out, cmp_out, np.zeros_like(t), VDD)


def test_a_short_record_fails():
    t, rf_out, cmp_out, clk = waves(True)
    keep = t < 45e-9
    with pytest.raises(rfmeas.MeasurementError):
        top_post.figures(t[keep], rf_out[keep], cmp_out[keep], clk[keep], VDD)
