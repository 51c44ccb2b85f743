"""RF measurements on ngspice results: tone power, compression, efficiency, stability, detector reading."""

import math
import os
import sys

import numpy as np


class MeasurementError(ValueError):
    pass


# ngspice wrdata files

def read_wrdata(path, ncols):
    """Return the ncols columns of an ngspice wrdata file as float arrays."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != ncols:
                raise MeasurementError(f"{path}:{number}: {len(fields)} columns, expected {ncols}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasurementError(f"{path}:{number}: not a number: {line.strip()!r}") from None
            if not all(math.isfinite(value) for value in values):
                raise MeasurementError(f"{path}:{number}: non-finite value")
            rows.append(values)
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two rows")
    return [np.array(column) for column in zip(*rows)]


def _check_series(x, y, least=2, what="time"):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < least:
        raise MeasurementError(f"{what} and values must be 1-D arrays of one length, at least {least}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasurementError("non-finite sample")
    if np.any(np.diff(x) <= 0):
        raise MeasurementError(f"{what} must increase")
    return x, y


# tones

SAMPLES_PER_PERIOD = 64


def tone_phasor(t, v, freq, cycles):
    """Complex peak amplitude of the tone at freq over the last whole cycles of the record.

    The phase is that of cos(2 pi f t + phase), with t the simulator's time.
    """
    t, v = _check_series(t, v)
    if freq <= 0 or cycles < 1:
        raise MeasurementError("frequency and cycle count must be positive")
    start = t[-1] - cycles / freq
    if start < t[0] - 1e-18:
        raise MeasurementError(f"record shorter than {cycles} cycles at {freq:g} Hz")
    count = int(round(cycles)) * SAMPLES_PER_PERIOD
    grid = start + np.arange(count) * (cycles / freq) / count
    samples = np.interp(grid, t, v)
    return 2.0 / count * np.sum(samples * np.exp(-2j * np.pi * freq * grid))


def dbm(watts):
    if watts <= 0:
        return -math.inf
    return 10.0 * math.log10(watts / 1e-3)


def tone_power_dbm(t, v, freq, cycles, r=50.0):
    """Power of the tone at freq delivered into a resistance r, from the voltage across it."""
    if r <= 0:
        raise MeasurementError("resistance must be positive")
    amplitude = abs(tone_phasor(t, v, freq, cycles))
    return dbm(amplitude ** 2 / (2.0 * r))


def tone_power_vi_w(t, v, i, freq, cycles):
    """Real power of the tone at freq from a voltage and the current flowing into the port."""
    voltage = tone_phasor(t, v, freq, cycles)
    current = tone_phasor(t, i, freq, cycles)
    return 0.5 * (voltage * np.conj(current)).real


def available_power_dbm(source_peak_v, r=50.0):
    """Available power of a sine source of peak EMF source_peak_v behind r."""
    if r <= 0 or source_peak_v < 0:
        raise MeasurementError("bad source")
    return dbm(source_peak_v ** 2 / (8.0 * r))


def segment(t, columns, start, stop):
    """Time and each of columns from start to stop, with a sample interpolated at both ends."""
    if not len(columns):
        raise MeasurementError("no column to cut")
    series = [_check_series(t, column) for column in columns]
    t = series[0][0]
    slack = 1e-9 * (t[-1] - t[0])
    if not (t[0] - slack <= start < stop <= t[-1] + slack):
        raise MeasurementError(f"{start:g} to {stop:g} lies outside the record")
    inside = (t > start) & (t < stop)
    cut = [np.concatenate([[start], t[inside], [stop]])]
    for _, v in series:
        cut.append(np.concatenate([[np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]]))
    return cut


def average(t, v, t_from=None):
    """Time average of v from t_from (default: the whole record)."""
    t, v = _check_series(t, v)
    if t_from is not None:
        if t_from >= t[-1] or t_from < t[0]:
            raise MeasurementError("averaging window outside the record")
        keep = t > t_from
        v = np.concatenate([[np.interp(t_from, t, v)], v[keep]])
        t = np.concatenate([[t_from], t[keep]])
    return float(np.trapezoid(v, t) / (t[-1] - t[0]))


# compression and efficiency

def _check_sweep(pin, pout):
    return _check_series(pin, pout, least=3, what="input level")


def op1db(pin_dbm, pout_dbm):
    """Input and output power where the gain has fallen 1 dB below that of the lowest level."""
    pin, pout = _check_sweep(pin_dbm, pout_dbm)
    gain = pout - pin
    target = gain[0] - 1.0
    below = np.nonzero(gain <= target)[0]
    if below.size == 0:
        raise MeasurementError("the sweep never reaches 1 dB of compression")
    k = below[0]
    fraction = (gain[k - 1] - target) / (gain[k - 1] - gain[k])
    pin_1db = pin[k - 1] + fraction * (pin[k] - pin[k - 1])
    return float(pin_1db), float(pin_1db + target)


def interpolate(x, y, x0):
    """Linear interpolation of y at x0 inside the increasing x."""
    x, y = _check_series(x, y)
    if not x[0] <= x0 <= x[-1]:
        raise MeasurementError(f"{x0:g} lies outside {x[0]:g} to {x[-1]:g}")
    return float(np.interp(x0, x, y))


def pae_pct(pout_dbm, pin_dbm, pdc_mw):
    """Power-added efficiency in percent."""
    if not pdc_mw > 0:
        raise MeasurementError("supply power must be positive")
    return 100.0 * (10 ** (pout_dbm / 10.0) - 10 ** (pin_dbm / 10.0)) / pdc_mw


# stability

def _sparams(s11, s12, s21, s22):
    arrays = [np.asarray(s, dtype=complex) for s in (s11, s12, s21, s22)]
    if any(a.shape != arrays[0].shape for a in arrays):
        raise MeasurementError("S-parameter arrays differ in length")
    if not all(np.all(np.isfinite(a)) for a in arrays):
        raise MeasurementError("non-finite S-parameter")
    return arrays


def rollett_k(s11, s12, s21, s22):
    s11, s12, s21, s22 = _sparams(s11, s12, s21, s22)
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))


def mu_edwards_sinsky(s11, s12, s21, s22):
    """Edwards-Sinsky mu seen from the load port; above 1 means unconditionally stable."""
    s11, s12, s21, s22 = _sparams(s11, s12, s21, s22)
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))


def band_points(freq, values, fmin, fmax):
    """Frequencies and values of the points from fmin to fmax."""
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=float)
    if freq.shape != values.shape:
        raise MeasurementError("frequency and values differ in length")
    inside = (freq >= fmin * (1 - 1e-9)) & (freq <= fmax * (1 + 1e-9))
    if not np.any(inside):
        raise MeasurementError(f"no point between {fmin:g} and {fmax:g} Hz")
    picked = values[inside]
    if not np.all(np.isfinite(picked)):
        raise MeasurementError("non-finite value in the band")
    return freq[inside], picked


def band_values(freq, values, fmin, fmax):
    return band_points(freq, values, fmin, fmax)[1]


def band_min_at(freq, values, fmin, fmax):
    """Least value from fmin to fmax and the frequency where it falls."""
    at, picked = band_points(freq, values, fmin, fmax)
    worst = int(np.argmin(picked))
    return float(picked[worst]), float(at[worst])


def band_min(freq, values, fmin, fmax):
    return float(np.min(band_values(freq, values, fmin, fmax)))


def band_max(freq, values, fmin, fmax):
    return float(np.max(band_values(freq, values, fmin, fmax)))


# detector

def detector_reading_dbm(det, det_zero, v0, p0_dbm=0.0):
    """Tester's reading of output power: P0 + 10 log10((det_out - det_zero) / V0).

    A step at or below zero reads as minus infinity (below range).
    """
    if not v0 > 0:
        raise MeasurementError("the trimmed step V0 must be positive")
    if not (math.isfinite(det) and math.isfinite(det_zero)):
        raise MeasurementError("non-finite detector level")
    step = det - det_zero
    if step <= 0:
        return -math.inf
    return p0_dbm + 10.0 * math.log10(step / v0)


# settling

def settle_time(t, v, t0, tol_frac, final=None):
    """Time from t0 until v stays within tol_frac of its final value (last sample by default)."""
    t, v = _check_series(t, v)
    if not t[0] <= t0 < t[-1]:
        raise MeasurementError("the step lies outside the record")
    if not 0 < tol_frac < 1:
        raise MeasurementError("tolerance must be a fraction")
    if final is None:
        final = v[-1]
    band = abs(final) * tol_frac
    if band == 0:
        raise MeasurementError("a relative band around zero is empty")
    after = t >= t0
    outside = np.nonzero(after & (np.abs(v - final) > band))[0]
    if outside.size == 0:
        return 0.0
    k = outside[-1]
    if k == t.size - 1:
        raise MeasurementError("the signal has not settled by the end of the record")
    # crossing into the band between samples k and k+1
    edge = final + math.copysign(band, v[k] - final)
    fraction = (v[k] - edge) / (v[k] - v[k + 1])
    return float(t[k] + fraction * (t[k + 1] - t[k]) - t0)


# logic

def rising_edges(t, v, level):
    """Times at which v rises through level, interpolated between samples."""
    t, v = _check_series(t, v)
    below = v[:-1] < level
    above = v[1:] >= level
    k = np.nonzero(below & above)[0]
    return t[k] + (level - v[k]) / (v[k + 1] - v[k]) * (t[k + 1] - t[k])


def sample(t, v, at):
    """Value of v at time at, interpolated; at must lie inside the record."""
    t, v = _check_series(t, v)
    if not t[0] <= at <= t[-1]:
        raise MeasurementError(f"{at:g} s lies outside the record")
    return float(np.interp(at, t, v))


# post scripts

def run_folder():
    """The signoff run folder that a post script reads; a missing one is an error."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.path.isdir(folder):
        raise MeasurementError("SIGNOFF_DIR does not name a run folder")
    return folder


def run_post(main, name):
    """Print the figures that main() returns as 'name = value' lines; any failure exits non-zero."""
    try:
        figures = main()
    except (MeasurementError, OSError, KeyError, ValueError) as error:
        sys.exit(f"{name}: {error}")
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
