"""1% settling of each pair's drain current after its enable."""

import os
import sys


sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rfmeas  # noqa: E402

DRIVER_WINDOW_END = 31e-9
FINAL_SPAN = 3e-9


def settle_after_enable(t, enable, current, vdd, window_end):
    """Settling time of current after the enable's rising edge, inside the window."""
    edges = rfmeas.rising_edges(t, enable, vdd / 2)
    if edges.size != 1:
        raise rfmeas.MeasurementError(f"{edges.size} enable edges, expected one")
    keep = t <= window_end
    t, current = t[keep], current[keep]
    if edges[0] >= t[-1] - FINAL_SPAN:
        raise rfmeas.MeasurementError("the enable comes too late in the window")
    final = rfmeas.average(t, current, t[-1] - FINAL_SPAN)
    return rfmeas.settle_time(t, current, edges[0], 0.01, final=final)


def figures(t, en_drv, en_pwr, drv_id, pwr_id, vdd):
    return {
        "drv_settle_ns": 1e9 * settle_after_enable(t, en_drv, drv_id, vdd, DRIVER_WINDOW_END),
        "pwr_settle_ns": 1e9 * settle_after_enable(t, en_pwr, pwr_id, vdd, t[-1]),
        "drv_id_final_ma": 1e3 * rfmeas.average(t, drv_id, DRIVER_WINDOW_END - FINAL_SPAN),
        "pwr_id_final_ma": 1e3 * rfmeas.average(t, pwr_id, t[-1] - FINAL_SPAN),
    }


def main():
    folder = rfmeas.run_folder()
    vdd = float(os.environ["SIGNOFF_VDD"])
    columns = rfmeas.read_wrdata(os.path.join(folder, "bias_step.txt"), 5)
    return figures(*columns, vdd)


if __name__ == "__main__":
    rfmeas.run_post(main, "bias_step_post")
