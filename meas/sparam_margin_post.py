"""Stability of the amplifier with both pairs' neutralization moved over and under its drawn value."""

import os

import numpy as np

import rfmeas
from rfmeas import MeasurementError, band_values, mu_edwards_sinsky, rollett_k
from sparam_post import sparams

CASES = ("over", "under")


def least(freq, values):
    """Least value from 1 to 30 GHz and the frequency in GHz where it falls."""
    picked = band_values(freq, values, 1e9, 30e9)
    inside = np.flatnonzero((freq >= 1e9 * (1 - 1e-9)) & (freq <= 30e9 * (1 + 1e-9)))
    worst = int(np.argmin(picked))
    return float(picked[worst]), float(freq[inside[worst]]) / 1e9


def figures(case, freq, s11, s12, s21, s22):
    if freq.min() > 1e9 * (1 + 1e-9) or freq.max() < 30e9 * (1 - 1e-9):
        raise MeasurementError(f"the {case} sweep does not cover 1 to 30 GHz")
    k_min, k_ghz = least(freq, rollett_k(s11, s12, s21, s22))
    mu_min, _ = least(freq, mu_edwards_sinsky(s11, s12, s21, s22))
    return {f"k_min_{case}": k_min, f"mu_min_{case}": mu_min, f"k_min_{case}_ghz": k_ghz}


def main():
    result = {}
    for case in CASES:
        freq, s = sparams(os.path.join(rfmeas.run_folder(), f"sparam_{case}.txt"))
        result.update(figures(case, freq, *s))
    return result


if __name__ == "__main__":
    rfmeas.run_post(main, "sparam_margin_post")
