import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "meas"))
import rfmeas  # noqa: E402
from rfmeas import MeasurementError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
F0 = 10e9


def uneven_time(stop, step, seed=7):
    # simulator-like grid: steps that vary by up to 40 %
    rng = np.random.default_rng(seed)
    steps = step * (0.8 + 0.4 * rng.random(int(stop / step * 1.3)))
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t[t <= stop]


# tone power

def test_tone_power_of_one_volt_peak_into_50_ohm_is_10_dbm():
    t = uneven_time(3e-9, 0.5e-12)
    v = 0.2 + 1.0 * np.cos(2 * np.pi * F0 * t) + 0.3 * np.cos(2 * np.pi * 2 * F0 * t + 1.0)
    assert rfmeas.tone_power_dbm(t, v, F0, 10) == pytest.approx(10.0, abs=0.01)


def test_tone_power_into_100_ohm_is_3_db_lower():
    t = uneven_time(2e-9, 0.5e-12)
    v = np.cos(2 * np.pi * F0 * t)
    assert rfmeas.tone_power_dbm(t, v, F0, 10, r=100.0) == pytest.approx(6.99, abs=0.01)


def test_tone_phasor_phase_sign():
    t = uneven_time(2e-9, 0.25e-12)
    v = 0.5 * np.cos(2 * np.pi * F0 * t - math.radians(30))
    phasor = rfmeas.tone_phasor(t, v, F0, 8)
    assert abs(phasor) == pytest.approx(0.5, rel=1e-3)
    assert math.degrees(np.angle(phasor)) == pytest.approx(-30.0, abs=0.2)


def test_tone_uses_only_the_last_cycles():
    t = uneven_time(3e-9, 0.5e-12)
    # amplitude 2 V during the first nanosecond, 1 V after it
    v = np.where(t < 1e-9, 2.0, 1.0) * np.sin(2 * np.pi * F0 * t)
    assert rfmeas.tone_power_dbm(t, v, F0, 15) == pytest.approx(10.0, abs=0.02)


def test_vi_power_of_a_resistor_and_of_a_source():
    t = uneven_time(2e-9, 0.5e-12)
    v = 2.0 * np.cos(2 * np.pi * F0 * t)
    assert rfmeas.tone_power_vi_w(t, v, v / 50.0, F0, 10) == pytest.approx(0.04, rel=1e-3)
    assert rfmeas.tone_power_vi_w(t, v, -v / 50.0, F0, 10) == pytest.approx(-0.04, rel=1e-3)


def test_available_power():
    # 2 V peak EMF behind 50 ohm gives 1 V peak across a matched load: 10 dBm
    assert rfmeas.available_power_dbm(2.0) == pytest.approx(10.0, abs=1e-9)


def test_tone_rejects_short_record_and_bad_input():
    t = np.linspace(0, 0.5e-9, 200)
    with pytest.raises(MeasurementError):
        rfmeas.tone_power_dbm(t, np.sin(2 * np.pi * F0 * t), F0, 10)
    with pytest.raises(MeasurementError):
        rfmeas.tone_power_dbm(t, np.sin(2 * np.pi * F0 * t)[:-1], F0, 2)
    bad = np.sin(2 * np.pi * F0 * t)
    bad[5] = np.nan
    with pytest.raises(MeasurementError):
        rfmeas.tone_power_dbm(t, bad, F0, 2)
    with pytest.raises(MeasurementError):
        rfmeas.tone_power_dbm(t[::-1], bad, F0, 2)


def test_average_of_a_step():
    t = np.array([0.0, 1.0, 1.0 + 1e-9, 3.0])
    v = np.array([1.0, 1.0, 3.0, 3.0])
    assert rfmeas.average(t, v) == pytest.approx(7.0 / 3.0, rel=1e-6)
    assert rfmeas.average(t, v, t_from=2.0) == pytest.approx(3.0)
    with pytest.raises(MeasurementError):
        rfmeas.average(t, v, t_from=5.0)


def test_segment_cuts_every_column_with_interpolated_ends():
    t = uneven_time(2e-9, 1e-12)
    ramp, falling = 3.0 * t / 1e-9, -t / 1e-9
    cut_t, cut_ramp, cut_falling = rfmeas.segment(t, (ramp, falling), 0.5e-9 + 0.3e-12, 1.2e-9 + 0.7e-12)
    assert cut_t[0] == 0.5e-9 + 0.3e-12 and cut_t[-1] == 1.2e-9 + 0.7e-12
    assert np.all(np.diff(cut_t) > 0)
    assert cut_ramp == pytest.approx(3.0 * cut_t / 1e-9, rel=1e-9)
    assert cut_falling == pytest.approx(-cut_t / 1e-9, rel=1e-9)
    # the tone of a level cut from a stepped record is that level's alone
    v = np.where(t < 1e-9, 2.0, 1.0) * np.sin(2 * np.pi * F0 * t)
    cut_t, cut_v = rfmeas.segment(t, (v,), 0.3e-9, 1.0e-9)
    assert abs(rfmeas.tone_phasor(cut_t, cut_v, F0, 5)) == pytest.approx(2.0, rel=0.01)


def test_segment_outside_the_record_or_of_bad_columns_fails():
    t = uneven_time(2e-9, 1e-12)
    v = np.ones_like(t)
    with pytest.raises(MeasurementError):
        rfmeas.segment(t, (v,), 1e-9, t[-1] + 1e-12)
    with pytest.raises(MeasurementError):
        rfmeas.segment(t, (v,), -1e-12, 1e-9)
    with pytest.raises(MeasurementError):
        rfmeas.segment(t, (v,), 1.2e-9, 1e-9)
    with pytest.raises(MeasurementError):
        rfmeas.segment(t, (), 0.0, 1e-9)
    with pytest.raises(MeasurementError):
        rfmeas.segment(t, (v[:-1],), 0.0, 1e-9)


# compression

def test_op1db_interpolates_the_crossing():
    pin = [-20, -10, -5, 0, 5]
    gain = [15, 15, 15, 14.5, 13.5]
    pin_1db, pout_1db = rfmeas.op1db(pin, [p + g for p, g in zip(pin, gain)])
    assert pin_1db == pytest.approx(2.5)
    assert pout_1db == pytest.approx(16.5)


def test_op1db_after_gain_expansion_uses_the_lowest_level():
    # class AB: gain rises before it falls
    pin = [-20, -10, 0, 4, 8]
    gain = [14, 15, 14.2, 13.4, 12.6]
    pin_1db, pout_1db = rfmeas.op1db(pin, [p + g for p, g in zip(pin, gain)])
    assert pin_1db == pytest.approx(6.0)
    assert pout_1db == pytest.approx(19.0)


def test_op1db_of_a_soft_limiter():
    # Rapp limiter, p = 1: Vout = g Vin / (1 + (g Vin / Vsat)^2)^0.5, known 1 dB point
    g, vsat = 10.0, 1.0
    vin = np.logspace(-3, 0, 400)
    vout = g * vin / np.sqrt(1 + (g * vin / vsat) ** 2)
    pin = 10 * np.log10(vin ** 2 / 100 / 1e-3)
    pout = 10 * np.log10(vout ** 2 / 100 / 1e-3)
    x = math.sqrt(10 ** 0.1 - 1)  # g Vin / Vsat at 1 dB compression
    expected_out = 10 * math.log10((x / math.sqrt(1 + x * x)) ** 2 / 100 / 1e-3)
    assert rfmeas.op1db(pin, pout)[1] == pytest.approx(expected_out, abs=0.02)


def test_op1db_fails_without_compression_or_with_garbled_sweeps():
    with pytest.raises(MeasurementError):
        rfmeas.op1db([-20, -10, 0], [-5, 5, 15])
    with pytest.raises(MeasurementError):
        rfmeas.op1db([-20, 0, -10], [-5, 13, 5])
    with pytest.raises(MeasurementError):
        rfmeas.op1db([-20, -10], [-5, 5])
    with pytest.raises(MeasurementError):
        rfmeas.op1db([-20, -10, 0], [-5, float("nan"), 13])


def test_pae():
    assert rfmeas.pae_pct(10.0, 0.0, 45.0) == pytest.approx(20.0)
    assert rfmeas.pae_pct(0.0, 10.0, 45.0) == pytest.approx(-20.0)
    with pytest.raises(MeasurementError):
        rfmeas.pae_pct(10.0, 0.0, 0.0)


def test_interpolate():
    assert rfmeas.interpolate([0, 1, 2], [10, 20, 40], 1.5) == pytest.approx(30.0)
    with pytest.raises(MeasurementError):
        rfmeas.interpolate([0, 1, 2], [10, 20, 40], 2.5)


# stability

def test_k_and_mu_of_a_matched_attenuator():
    one = np.ones(3)
    k = rfmeas.rollett_k(0 * one, 0.5 * one, 0.5 * one, 0 * one)
    mu = rfmeas.mu_edwards_sinsky(0 * one, 0.5 * one, 0.5 * one, 0 * one)
    assert k == pytest.approx(2.125 * one)
    assert mu == pytest.approx(4.0 * one)


def test_k_and_mu_of_a_potentially_unstable_amplifier():
    k = rfmeas.rollett_k(np.array([0.5]), np.array([0.2]), np.array([2.0]), np.array([0.5]))
    mu = rfmeas.mu_edwards_sinsky(np.array([0.5]), np.array([0.2]), np.array([2.0]), np.array([0.5]))
    assert k[0] == pytest.approx(0.5225 / 0.8)
    assert mu[0] == pytest.approx(0.75 / 0.975)


def test_mu_is_not_symmetric_in_the_ports():
    s11, s22 = np.array([0.8 + 0.1j]), np.array([0.1])
    s12, s21 = np.array([0.05]), np.array([3.0])
    mu_load = rfmeas.mu_edwards_sinsky(s11, s12, s21, s22)
    mu_source = rfmeas.mu_edwards_sinsky(s22, s21, s12, s11)
    assert mu_load[0] != pytest.approx(mu_source[0], rel=1e-3)


def test_band_min_and_max_in_both_orders():
    freq = np.array([1e9, 5e9, 10e9, 20e9, 30e9])
    values = np.array([3.0, 1.5, 2.0, 1.2, 4.0])
    assert rfmeas.band_min(freq, values, 1e9, 30e9) == 1.2
    assert rfmeas.band_min(freq[::-1], values[::-1], 1e9, 30e9) == 1.2
    assert rfmeas.band_max(freq, values, 1e9, 30e9) == 4.0
    assert rfmeas.band_max(freq[::-1], values[::-1], 1e9, 30e9) == 4.0
    assert rfmeas.band_max(freq, values, 4e9, 11e9) == 2.0
    with pytest.raises(MeasurementError):
        rfmeas.band_min(freq, values, 11e9, 12e9)
    with pytest.raises(MeasurementError):
        rfmeas.rollett_k(np.ones(2), np.ones(3), np.ones(2), np.ones(2))


# detector

def test_detector_reading():
    assert rfmeas.detector_reading_dbm(0.13, 0.03, 0.1) == pytest.approx(0.0)
    assert rfmeas.detector_reading_dbm(0.23, 0.03, 0.1) == pytest.approx(3.0103, abs=1e-4)
    # the zero is subtracted, not added
    assert rfmeas.detector_reading_dbm(0.08, 0.03, 0.1) == pytest.approx(-3.0103, abs=1e-4)
    assert rfmeas.detector_reading_dbm(0.03, 0.03, 0.1) == -math.inf
    with pytest.raises(MeasurementError):
        rfmeas.detector_reading_dbm(0.1, 0.03, 0.0)
    with pytest.raises(MeasurementError):
        rfmeas.detector_reading_dbm(float("nan"), 0.03, 0.1)


# settling

def test_settle_time_of_an_exponential():
    t = np.linspace(0, 100e-9, 20001)
    tau = 2e-9
    v = np.where(t < 10e-9, 0.0, 0.6 * (1 - np.exp(-(t - 10e-9) / tau)))
    # 1 % of the final value: ln(100) time constants
    assert rfmeas.settle_time(t, v, 10e-9, 0.01) == pytest.approx(tau * math.log(100), rel=1e-3)


def test_settle_time_of_a_falling_ringing_step():
    t = np.linspace(0, 60e-9, 60001)
    v = np.where(t < 5e-9, 1.0, 0.2 + 0.8 * np.exp(-(t - 5e-9) / 1e-9) * np.cos(2 * np.pi * 1e9 * (t - 5e-9)))
    settle = rfmeas.settle_time(t, v, 5e-9, 0.01)
    # the envelope reaches 0.002 after ln(400) ns; the last excursion lies within a half period of it
    assert 1e-9 * math.log(400) - 0.6e-9 < settle <= 1e-9 * math.log(400)


def test_settle_time_fails_when_still_moving():
    t = np.linspace(0, 10e-9, 1001)
    v = t * 1e8
    with pytest.raises(MeasurementError):
        rfmeas.settle_time(t, v, 1e-9, 0.01, final=2.0)
    with pytest.raises(MeasurementError):
        rfmeas.settle_time(t, v, 20e-9, 0.01)


# files

def test_read_wrdata_case_file():
    time, value = rfmeas.read_wrdata(os.path.join(CASES, "wrdata_two_columns.txt"), 2)
    assert time.tolist() == [0.0, 1e-12, 2e-12]
    assert value.tolist() == pytest.approx([0.0, 0.5, -0.25])


def test_read_wrdata_fails_on_garbled_or_missing_files():
    with pytest.raises(MeasurementError):
        rfmeas.read_wrdata(os.path.join(CASES, "wrdata_garbled.txt"), 2)
    with pytest.raises(MeasurementError):
        rfmeas.read_wrdata(os.path.join(CASES, "wrdata_two_columns.txt"), 4)
    with pytest.raises(MeasurementError):
        rfmeas.read_wrdata(os.path.join(CASES, "no_such_file.txt"), 2)


# logic

def test_rising_edges_skip_falling_ones():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    v = np.array([0.0, 1.2, 1.2, 0.0, 0.0, 0.6])
    assert rfmeas.rising_edges(t, v, 0.6).tolist() == pytest.approx([0.5, 5.0])
    assert rfmeas.rising_edges(t[::-1] * -1, v[::-1], 0.6).tolist() == pytest.approx([-3.0 + 0.5])


def test_sample_inside_and_outside():
    assert rfmeas.sample([0.0, 1.0], [0.0, 1.2], 0.25) == pytest.approx(0.3)
    with pytest.raises(MeasurementError):
        rfmeas.sample([0.0, 1.0], [0.0, 1.2], 1.5)


# post scripts

def test_run_folder_must_exist(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasurementError):
        rfmeas.run_folder()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "gone"))
    with pytest.raises(MeasurementError):
        rfmeas.run_folder()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert rfmeas.run_folder() == str(tmp_path)


def test_run_post_prints_figures(capsys):
    rfmeas.run_post(lambda: {"pout_dbm": 14.0964, "cmp_lo_ok": 1}, "test")
    assert capsys.readouterr().out.splitlines() == ["pout_dbm = 14.0964", "cmp_lo_ok = 1"]


def test_run_post_fails_on_a_measurement_error(capsys):
    def broken():
        raise MeasurementError("no tone")
    with pytest.raises(SystemExit) as stop:
        rfmeas.run_post(broken, "test")
    assert stop.value.code == "test: no tone"
    assert capsys.readouterr().out == ""


def test_band_min_at_gives_the_frequency_in_both_orders():
    freq = np.array([1e9, 5e9, 10e9, 20e9, 40e9])
    values = np.array([3.0, 1.2, 2.0, 4.0, 0.1])
    assert rfmeas.band_min_at(freq, values, 1e9, 30e9) == (1.2, 5e9)
    assert rfmeas.band_min_at(freq[::-1], values[::-1], 1e9, 30e9) == (1.2, 5e9)
    with pytest.raises(rfmeas.MeasurementError):
        rfmeas.band_min_at(freq, values, 41e9, 50e9)
