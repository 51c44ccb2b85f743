"""Figures of the whole-circuit bench: output power and the comparator's answer at each threshold."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rfmeas  # noqa: E402

F0 = 10e9
POWER_WINDOW = (40e-9, 50e-9)
SELECT_HIGH_AT = 50.6e-9
HIGH_DECISION_AFTER = 54e-9
SAMPLE_DELAY = 1.5e-9


def figures(t, rf_out, cmp_out, clk, vdd):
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
    }


def main():
    folder = rfmeas.run_folder()
    vdd = float(os.environ["SIGNOFF_VDD"])
    t, rf_out, cmp_out, clk = rfmeas.read_wrdata(os.path.join(folder, "top_wave.txt"), 4)
    return figures(t, rf_out, cmp_out, clk, vdd)


if __name__ == "__main__":
    rfmeas.run_post(main, "top_post")
