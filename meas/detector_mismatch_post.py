"""Reading error at -5 dBm of one mismatch sample, zeroed and trimmed by its own 0 dBm point."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rfmeas  # noqa: E402

F0 = 10e9
STOP = 40e-9
WINDOW = 5e-9
CYCLES = 50


def level(path):
    """True tone power in the load (None with no tone) and the inner node's mean over the window."""
    t, rf, _, inner = rfmeas.read_wrdata(path, 4)
    start = STOP - WINDOW
    keep = t >= start - 10e-12
    if t[-1] < STOP * (1 - 1e-6):
        raise rfmeas.MeasurementError(f"{path}: the record ends at {t[-1]:g} s")
    return (rfmeas.tone_power_dbm(t[keep], rf[keep], F0, CYCLES), rfmeas.average(t, inner, start))


def error_m5dbm_db(zero, trim_point, low_point):
    """Absolute reading error at the low point; the trim point's step is this part's V0."""
    p0, level0 = trim_point
    p_low, level_low = low_point
    v0 = level0 - zero
    reading = rfmeas.detector_reading_dbm(level_low, zero, v0, p0)
    return abs(reading - p_low)


def main():
    folder = rfmeas.run_folder()
    _, zero = level(os.path.join(folder, "det_zero.txt"))
    trim_point = level(os.path.join(folder, "det_0dbm.txt"))
    low_point = level(os.path.join(folder, "det_m5dbm.txt"))
    return {
        "det_zero_v": zero,
        "det_step_0dbm_v": trim_point[1] - zero,
        "det_error_m5dbm_db": error_m5dbm_db(zero, trim_point, low_point),
    }


if __name__ == "__main__":
    rfmeas.run_post(main, "detector_mismatch_post")
