"""Gain, stability and input match from the sparam bench's S-parameters."""

import math
import os

import numpy as np

import rfmeas
from rfmeas import MeasurementError, band_max, band_min, mu_edwards_sinsky, read_wrdata, rollett_k


def sparams(path):
    # wrdata writes frequency, real and imaginary part for each of s11 s12 s21 s22
    columns = read_wrdata(path, 12)
    freq = columns[0]
    for k in (3, 6, 9):
        if not np.allclose(columns[k], freq):
            raise MeasurementError(f"{path}: frequency columns disagree")
    s = [columns[1 + 3 * k] + 1j * columns[2 + 3 * k] for k in range(4)]
    return freq, s


def figures(freq, s11, s12, s21, s22):
    at_10g = np.argmin(abs(freq - 10e9))
    if abs(freq[at_10g] - 10e9) > 1e6:
        raise MeasurementError("no point at 10 GHz")
    k = rollett_k(s11, s12, s21, s22)
    mu = mu_edwards_sinsky(s11, s12, s21, s22)
    s11_db = 20 * np.log10(np.abs(s11))
    return {
        "s21_db_10g": 20 * math.log10(abs(s21[at_10g])),
        "k_min": band_min(freq, k, 1e9, 30e9),
        "mu_min": band_min(freq, mu, 1e9, 30e9),
        "s11_max_db": band_max(freq, s11_db, 9.5e9, 10.5e9),
    }


def check_sweep(freq, name):
    if freq.min() > 1e9 * (1 + 1e-9) or freq.max() < 30e9 * (1 - 1e-9):
        raise MeasurementError(f"{name} does not cover 1 to 30 GHz")


def main():
    freq, s = sparams(os.path.join(rfmeas.run_folder(), "sparam.txt"))
    check_sweep(freq, "the sweep")
    return figures(freq, *s)


if __name__ == "__main__":
    rfmeas.run_post(main, "sparam_post")
