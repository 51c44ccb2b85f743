import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "meas"))
import cm_stability_post as post  # noqa: E402
from rfmeas import MeasurementError  # noqa: E402

STEP = 2e-12
T = np.arange(0, 13e-9 + STEP / 2, STEP)


def ringing(start, tau, freq=3.3e9, amplitude=0.1, t=T):
    """A kick response from start: a sine at freq whose envelope is exp(-(t - start) / tau)."""
    after = np.clip(t - start, 0, None)
    return np.where(t >= start, amplitude * np.exp(-after / tau) * np.sin(2 * math.pi * freq * after), 0.0)


def tone_residue(t=T):
    return 0.005 * np.cos(2 * math.pi * 20e9 * t + 0.4) + 0.002 * np.cos(2 * math.pi * 10e9 * t)


def write_kick_record(folder, stop=13.1e-9, garbled_row=None):
    """cm_kick_tone.txt as the deck's wrdata writes it: a 25 ps grid to stop, the driver's kick
    response with an envelope tau of 1.5 ns and the power pair's of 3 ns, each with a tone residue
    of opposite sign. garbled_row spoils one number."""
    t = np.arange(0, stop + 12.5e-12, 25e-12)
    drv = ringing(3e-9, 1.5e-9, t=t) + tone_residue(t)
    pwr = ringing(3e-9, 3e-9, t=t) - tone_residue(t)
    rows = [f" {a:.10e} {b:.10e} {c:.10e}" for a, b, c in zip(t, drv, pwr)]
    if garbled_row is not None:
        rows[garbled_row] = rows[garbled_row].replace(".", "#", 2)
    (folder / "cm_kick_tone.txt").write_text("\n".join(rows) + "\n")


def test_period_average_removes_the_tone():
    t, v = post.period_average(T, 0.3 + tone_residue(), 1 / post.F0)
    assert np.ptp(v) < 1e-9
    assert v.mean() == pytest.approx(0.3)
    assert t[0] == pytest.approx(100e-12 - STEP)


def test_decay_of_known_envelopes():
    drv = ringing(3e-9, 2e-9) + tone_residue()
    pwr = ringing(3e-9, 8e-9) + tone_residue()
    result = post.figures(T, drv, pwr)
    # the envelope falls by exp(-7 ns / tau) from the start of the early window to that of the late one
    assert result["drv_cm_decay_tone"] == pytest.approx(math.exp(-7 / 2), rel=0.25)
    assert result["pwr_cm_decay_tone"] == pytest.approx(math.exp(-7 / 8), rel=0.25)

    # swapped stages give swapped figures
    swapped = post.figures(T, ringing(3e-9, 8e-9), ringing(3e-9, 2e-9))
    assert swapped["drv_cm_decay_tone"] > 10 * swapped["pwr_cm_decay_tone"]


def test_growing_response_reads_above_one():
    growing = ringing(3e-9, -20e-9)
    result = post.figures(T, ringing(3e-9, 2e-9), growing)
    assert result["pwr_cm_decay_tone"] > 1


def test_record_from_a_run_folder(tmp_path, monkeypatch):
    write_kick_record(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    result = post.main()
    assert result["drv_cm_decay_tone"] == pytest.approx(math.exp(-7 / 1.5), rel=0.25)
    assert result["pwr_cm_decay_tone"] == pytest.approx(math.exp(-7 / 3), rel=0.25)


@pytest.mark.parametrize("record", [{"stop": 10.975e-9}, {"garbled_row": 200}])
def test_bad_record_fails(tmp_path, monkeypatch, record):
    # a record that ends before the late window, and one with a number spoilt at 5 ns
    write_kick_record(tmp_path, **record)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError):
        post.main()


def test_bad_inputs_fail(tmp_path, monkeypatch):
    with pytest.raises(MeasurementError):
        post.figures(T, np.zeros_like(T), ringing(3e-9, 2e-9))
    uneven = T.copy()
    uneven[100:] += 0.5e-12
    with pytest.raises(MeasurementError):
        post.period_average(uneven, np.zeros_like(T), 1 / post.F0)
    with pytest.raises(MeasurementError):
        post.period_average(T, np.zeros_like(T), 101.1e-12)
    short = T < 12e-9
    with pytest.raises(MeasurementError):
        post.figures(T[short], ringing(3e-9, 2e-9)[short], ringing(3e-9, 2e-9)[short])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError):
        post.main()
    (tmp_path / "cm_kick_tone.txt").write_text("0 1\n1 2\n")
    with pytest.raises(MeasurementError):
        post.main()
