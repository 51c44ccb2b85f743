"""Decay of the drains' common mode after a kick under the tester tone."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rfmeas  # noqa: E402
from rfmeas import MeasurementError  # noqa: E402

F0 = 10e9
# each pair is kicked at the start of the early window, in benches/cm_stability.sp
EARLY = (3e-9, 5e-9)
LATE = (10e-9, 13e-9)


def period_average(t, v, period):
    """Mean over the last whole period at every sample of a uniform grid.

    It removes every harmonic of 1 / period exactly, which takes out the interpolation residue that
    the tone leaves in the difference of two runs.
    """
    t, v = rfmeas._check_series(t, v)
    step = np.diff(t)
    if np.ptp(step) > 1e-3 * step.mean():
        raise MeasurementError("the record is not on a uniform grid")
    count = int(round(period / step.mean()))
    if count < 4 or abs(count * step.mean() - period) > 1e-3 * period:
        raise MeasurementError("the period is not a whole number of samples")
    total = np.concatenate([[0.0], np.cumsum(v)])
    averaged = (total[count:] - total[:-count]) / count
    return t[count - 1:], averaged


def swing(t, v, window):
    if t[0] > window[0] or t[-1] < window[1] * (1 - 1e-6):
        raise MeasurementError(f"the record does not cover {window[0]:g} to {window[1]:g} s")
    inside = (t >= window[0]) & (t <= window[1])
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"no samples between {window[0]:g} and {window[1]:g} s")
    return float(np.ptp(v[inside]))


def decay(t, v, early, late):
    """Swing late after a kick over the swing early after it."""
    first = swing(t, v, early)
    if not first > 0:
        raise MeasurementError("the kick moved nothing")
    return swing(t, v, late) / first


def figures(t, drv_kick, pwr_kick):
    result = {}
    for name, wave in (("drv_cm_decay_tone", drv_kick), ("pwr_cm_decay_tone", pwr_kick)):
        ta, va = period_average(t, wave, 1 / F0)
        result[name] = decay(ta, va, EARLY, LATE)
    return result


def main():
    path = os.path.join(rfmeas.run_folder(), "cm_kick_tone.txt")
    return figures(*rfmeas.read_wrdata(path, 3))


if __name__ == "__main__":
    rfmeas.run_post(main, "cm_stability_post")
