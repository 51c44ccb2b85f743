"""Figures of the whole-circuit self-test runs: output power, the comparator's answers, the sequencer's bits."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rfmeas  # noqa: E402

F0 = 10e9
# both stages on from the ninth clock edge after start, settled by 40 ns
POWER_WINDOW = (40e-9, 50e-9)
# the tester raises start after the first clk edge and before this, so the next edge begins the test
START_BY = 0.6e-9
# edges after the start edge whose decisions the sequencer stores, and the one that sets done
LOW_DECISION_EDGE = 25
HIGH_DECISION_EDGE = 35
DONE_EDGE = 37
# cmp_out is valid from 0.5 ns after its edge to the next
SAMPLE_DELAY = 1.5e-9
# pass, fail and done pass a bridge and two kit inverters after their edge
RESULT_DELAY = 0.8e-9
# railed run: th_sel high from edge 27, the ceiling read during the vth_hi dwell
RAILED_WINDOW = (60e-9, 70e-9)


def sequence_edges(t, clk, vdd):
    """Times of the start edge and the edges of the vth_lo decision, the vth_hi decision and done."""
    edges = rfmeas.rising_edges(t, clk, vdd / 2)
    edges = edges[edges > START_BY]
    if edges.size <= DONE_EDGE:
        raise rfmeas.MeasurementError(f"{edges.size} clock edges after start, the test needs {DONE_EDGE + 1}")
    return edges[0], edges[LOW_DECISION_EDGE], edges[HIGH_DECISION_EDGE], edges[DONE_EDGE]


def _high(t, v, at, vdd):
    return rfmeas.sample(t, v, at) > vdd / 2


def figures(t, rf_out, cmp_out, clk, half, vdd):
    """Tone run: output power, the answer stored at each threshold, and the half level of the saturated output."""
    keep = (t >= POWER_WINDOW[0]) & (t <= POWER_WINDOW[1])
    cycles = round((POWER_WINDOW[1] - POWER_WINDOW[0]) * F0) - 1
    pout = rfmeas.tone_power_dbm(t[keep], rf_out[keep], F0, cycles)
    _, low_edge, high_edge, _ = sequence_edges(t, clk, vdd)

    # vth_lo lies below the output's level and vth_hi above it
    low_answer = _high(t, cmp_out, low_edge + SAMPLE_DELAY, vdd)
    high_answer = _high(t, cmp_out, high_edge + SAMPLE_DELAY, vdd)
    return {
        "pout_dbm": pout,
        "cmp_lo_ok": 1 if low_answer else 0,
        "cmp_hi_ok": 0 if high_answer else 1,
        "sat_half_v": window_average(t, half, POWER_WINDOW),
    }


def sequencer_figures(t, clk, passed, failed, done, vdd):
    """The sequencer's pass, fail and done bits after the edge that sets done, as 1 or 0."""
    *_, done_edge = sequence_edges(t, clk, vdd)
    at = done_edge + RESULT_DELAY
    return {name: 1 if _high(t, v, at, vdd) else 0
            for name, v in (("seq_pass", passed), ("seq_fail", failed), ("seq_done", done))}


def railed_figures(t, cmp_out, clk, half, vdd):
    """Railed run: the detector's ceiling on the half scale and the answer stored with vth_hi selected."""
    _, _, high_edge, _ = sequence_edges(t, clk, vdd)
    answer = _high(t, cmp_out, high_edge + SAMPLE_DELAY, vdd)
    return {
        "ceiling_half_v": window_average(t, half, RAILED_WINDOW),
        "railed_hi_ok": 1 if answer else 0,
    }


def window_average(t, v, window):
    """Mean of v over window, which must lie inside the record."""
    start, stop = window
    if t[-1] < stop:
        raise rfmeas.MeasurementError(f"the record ends at {t[-1]:g} s, before {stop:g} s")
    keep = t <= stop
    return rfmeas.average(t[keep], v[keep], start)
