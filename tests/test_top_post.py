import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "meas"))
import rfmeas  # noqa: E402
import top_post  # noqa: E402

VDD = 1.2
PERIOD = 2e-9
FIRST_EDGE = 0.1e-9
STOP = 77.5e-9


def edge(k):
    """Time of the k-th rising clk edge after the start edge, the second edge of the run."""
    return FIRST_EDGE + (k + 1) * PERIOD


def clock(t):
    return np.where((t >= FIRST_EDGE) & (((t - FIRST_EDGE) % PERIOD) < PERIOD / 2), VDD, 0.0)


def waves(low_answer, high_answer, stop=STOP):
    """A tone of 10 dBm into 50 ohm, and cmp_out giving low_answer after the vth_lo decision edge and
    high_answer after the vth_hi decision edge, the opposite on the edges around them."""
    t = np.arange(0, stop, 1e-12)
    rf_out = 1.0 * np.sin(2 * np.pi * 10e9 * t)
    clk = clock(t)
    cmp_out = np.zeros_like(t)
    for k, answer in ((top_post.LOW_DECISION_EDGE, low_answer), (top_post.HIGH_DECISION_EDGE, high_answer)):
        cmp_out[(t >= edge(k - 1) + 0.5e-9) & (t < edge(k + 2))] = 0.0 if answer else VDD
        cmp_out[(t >= edge(k) + 0.5e-9) & (t < edge(k + 1))] = VDD if answer else 0.0
    # half level with 20 GHz ripple, 0.18 V on average
    half = 0.18 + 0.01 * np.sin(2 * np.pi * 20e9 * t)
    return t, rf_out, cmp_out, clk, half


# tone run

def test_good_part_reads_10_dbm_and_both_answers_right():
    result = top_post.figures(*waves(True, False), VDD)
    assert result["pout_dbm"] == pytest.approx(10.0, abs=0.02)
    assert result["cmp_lo_ok"] == 1
    assert result["cmp_hi_ok"] == 1
    assert result["sat_half_v"] == pytest.approx(0.18, abs=1e-4)


def test_swapped_answers_fail_both():
    result = top_post.figures(*waves(False, True), VDD)
    assert result["cmp_lo_ok"] == 0
    assert result["cmp_hi_ok"] == 0


def test_answers_come_from_the_decision_edges_only():
    # the edges around each decision give the opposite answer, so reading one off fails
    t, rf_out, cmp_out, clk, half = waves(True, False)
    result = top_post.figures(t, rf_out, cmp_out, clk, half, VDD)
    assert (result["cmp_lo_ok"], result["cmp_hi_ok"]) == (1, 1)
    late = np.roll(cmp_out, int(PERIOD / 1e-12))
    result = top_post.figures(t, rf_out, late, clk, half, VDD)
    assert (result["cmp_lo_ok"], result["cmp_hi_ok"]) == (0, 0)


def test_a_stuck_comparator_fails_one():
    t, rf_out, cmp_out, clk, half = waves(True, False)
    result = top_post.figures(t, rf_out, np.full_like(t, VDD), clk, half, VDD)
    assert (result["cmp_lo_ok"], result["cmp_hi_ok"]) == (1, 0)


def test_a_dead_clock_fails():
    t, rf_out, cmp_out, clk, half = waves(True, False)
    with pytest.raises(rfmeas.MeasurementError):
        top_post.figures(t, rf_out, cmp_out, np.zeros_like(t), half, VDD)


def test_a_record_that_ends_before_done_fails():
    t, rf_out, cmp_out, clk, half = waves(True, False, stop=edge(top_post.DONE_EDGE) - 0.1e-9)
    with pytest.raises(rfmeas.MeasurementError):
        top_post.figures(t, rf_out, cmp_out, clk, half, VDD)


def test_the_sequence_edges_count_from_the_first_edge_after_start():
    t = np.arange(0, STOP, 1e-12)
    start, low, high, done = top_post.sequence_edges(t, clock(t), VDD)
    assert start == pytest.approx(edge(0), abs=2e-12)
    assert low - start == pytest.approx(25 * PERIOD, abs=2e-12)
    assert high - start == pytest.approx(35 * PERIOD, abs=2e-12)
    assert done - start == pytest.approx(37 * PERIOD, abs=2e-12)


# sequencer bits

def bits(pass_level, fail_level, done_level, stop=STOP):
    t = np.arange(0, stop, 1e-12)
    set_at = edge(top_post.DONE_EDGE) + 0.1e-9
    rise = lambda level: np.where(t >= set_at, level, 0.0)
    return t, clock(t), rise(pass_level), rise(fail_level), rise(done_level)


def test_sequencer_bits_after_done():
    assert top_post.sequencer_figures(*bits(VDD, 0.0, VDD), VDD) == {"seq_pass": 1, "seq_fail": 0, "seq_done": 1}
    assert top_post.sequencer_figures(*bits(0.0, VDD, VDD), VDD) == {"seq_pass": 0, "seq_fail": 1, "seq_done": 1}


def test_sequencer_bits_not_yet_set_read_zero():
    assert top_post.sequencer_figures(*bits(0.0, 0.0, 0.0), VDD) == {"seq_pass": 0, "seq_fail": 0, "seq_done": 0}


def test_sequencer_bits_need_the_record_past_done():
    with pytest.raises(rfmeas.MeasurementError):
        top_post.sequencer_figures(*bits(VDD, 0.0, VDD, stop=edge(top_post.DONE_EDGE) + 0.3e-9), VDD)


# railed run

def railed(cmp_level, stop=STOP):
    t = np.arange(0, stop, 1e-12)
    # ceiling reached at 30 ns; the comparator answers high from 56 ns, after th_sel rose
    half = np.where(t < 30e-9, 0.1, 0.28)
    cmp_out = np.where(t < 56e-9, 0.0, cmp_level)
    return t, cmp_out, clock(t), half


def test_railed_detector_above_vth_hi_reads_high_with_its_ceiling():
    result = top_post.railed_figures(*railed(VDD), VDD)
    assert result["railed_hi_ok"] == 1
    assert result["ceiling_half_v"] == pytest.approx(0.28, abs=1e-6)


def test_railed_detector_below_vth_hi_fails():
    assert top_post.railed_figures(*railed(0.0), VDD)["railed_hi_ok"] == 0


def test_railed_answer_comes_from_the_vth_hi_decision_edge():
    t, cmp_out, clk, half = railed(VDD)
    early_drop = np.where(t < edge(top_post.HIGH_DECISION_EDGE), cmp_out, 0.0)
    assert top_post.railed_figures(t, early_drop, clk, half, VDD)["railed_hi_ok"] == 0


def test_railed_run_short_record_or_dead_clock_fails():
    t, cmp_out, clk, half = railed(VDD, stop=65e-9)
    with pytest.raises(rfmeas.MeasurementError):
        top_post.railed_figures(t, cmp_out, clk, half, VDD)
    t, cmp_out, clk, half = railed(VDD)
    with pytest.raises(rfmeas.MeasurementError):
        top_post.railed_figures(t, cmp_out, np.zeros_like(t), half, VDD)
