import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "meas"))
import bias_step_post  # noqa: E402
import rfmeas  # noqa: E402

VDD = 1.2


def record(drv_tau, pwr_tau):
    t = np.arange(0, 62e-9, 5e-12)
    en_drv = np.where(t > 2e-9, VDD, 0.0)
    en_pwr = np.where(t > 32e-9, VDD, 0.0)
    drv_id = np.where(t > 2e-9, 9e-3 * (1 - np.exp(-(t - 2e-9) / drv_tau)), 0.0)
    pwr_id = np.where(t > 32e-9, 7e-3 * (1 - np.exp(-(t - 32e-9) / pwr_tau)), 0.0)
    return t, en_drv, en_pwr, drv_id, pwr_id


def test_settling_of_two_exponentials_in_either_order():
    result = bias_step_post.figures(*record(2e-9, 1e-9), VDD)
    assert result["drv_settle_ns"] == pytest.approx(2 * math.log(100), rel=0.01)
    assert result["pwr_settle_ns"] == pytest.approx(1 * math.log(100), rel=0.01)
    assert result["drv_id_final_ma"] == pytest.approx(9.0, rel=1e-3)
    assert result["pwr_id_final_ma"] == pytest.approx(7.0, rel=1e-3)
    swapped = bias_step_post.figures(*record(1e-9, 2e-9), VDD)
    assert swapped["drv_settle_ns"] == pytest.approx(1 * math.log(100), rel=0.01)
    assert swapped["pwr_settle_ns"] == pytest.approx(2 * math.log(100), rel=0.01)


def test_a_missing_or_doubled_enable_fails():
    t, en_drv, en_pwr, drv_id, pwr_id = record(2e-9, 1e-9)
    with pytest.raises(rfmeas.MeasurementError):
        bias_step_post.figures(t, np.zeros_like(t), en_pwr, drv_id, pwr_id, VDD)
    pulsed = np.where((t > 2e-9) & (t < 5e-9) | (t > 10e-9), VDD, 0.0)
    with pytest.raises(rfmeas.MeasurementError):
        bias_step_post.figures(t, pulsed, en_pwr, drv_id, pwr_id, VDD)


def test_a_current_still_rising_fails():
    t, en_drv, en_pwr, drv_id, pwr_id = record(2e-9, 20e-9)
    with pytest.raises(rfmeas.MeasurementError):
        bias_step_post.figures(t, en_drv, en_pwr, drv_id, pwr_id, VDD)
