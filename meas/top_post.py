"""Figures of the whole-circuit runs: output power, the comparator's answers and the half-scale levels."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rfmeas  # noqa: E402

F0 = 10e9
POWER_WINDOW = (40e-9, 50e-9)
SELECT_HIGH_AT = 50.6e-9
HIGH_DECISION_AFTER = 54e-9
SAMPLE_DELAY = 1.5e-9

# railed run: th_sel high throughout, both stages settled from 34 ns
RAILED_WINDOW = (36e-9, 46e-9)


def figures(t, rf_out, cmp_out, clk, half, vdd):
    """Tone run: output power, the answer at each threshold, and the half level of the saturated output."""
    keep = (t >= POWER_WINDOW[0]) & (t <= POWER_WINDOW[1])
    cycles = round((POWER_WINDOW[1] - POWER_WINDOW[0]) * F0) - 1
    pout = rfmeas.tone_power_dbm(t[keep], rf_out[keep], F0, cycles)

    edges = rfmeas.rising_edges(t, clk, vdd / 2)
    low_edges = edges[edges < SELECT_HIGH_AT]
    high_edges = edges[edges > HIGH_DECISION_AFTER]
    if low_edges.size == 0 or high_edges.size == 0:
        raise rfmeas.MeasurementError("no clock edge in a threshold phase")
    # vth_lo lies below the output's level and vth_hi above it
    low_answer = rfmeas.sample(t, cmp_out, low_edges[-1] + SAMPLE_DELAY) > vdd / 2
    high_answer = rfmeas.sample(t, cmp_out, high_edges[0] + SAMPLE_DELAY) > vdd / 2
    return {
        "pout_dbm": pout,
        "cmp_lo_ok": 1 if low_answer else 0,
        "cmp_hi_ok": 0 if high_answer else 1,
        "sat_half_v": window_average(t, half, POWER_WINDOW),
    }


def railed_figures(t, cmp_out, clk, half, vdd):
    """Railed run: the detector's ceiling on the half scale and the last answer with vth_hi selected."""
    start, stop = RAILED_WINDOW
    edges = rfmeas.rising_edges(t, clk, vdd / 2)
    edges = edges[(edges > start) & (edges + SAMPLE_DELAY <= stop)]
    if edges.size == 0:
        raise rfmeas.MeasurementError("no clock edge in the railed window")
    answer = rfmeas.sample(t, cmp_out, edges[-1] + SAMPLE_DELAY) > vdd / 2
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
