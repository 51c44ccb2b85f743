"""Stability of the amplifier with both pairs' neutralization moved over and under its drawn value."""

import os

import rfmeas
from rfmeas import band_min_at, mu_edwards_sinsky, rollett_k
from sparam_post import check_sweep, sparams

CASES = ("over", "under")


def figures(case, freq, s11, s12, s21, s22):
    check_sweep(freq, f"the {case} sweep")
    k_min, k_at = band_min_at(freq, rollett_k(s11, s12, s21, s22), 1e9, 30e9)
    mu_min, _ = band_min_at(freq, mu_edwards_sinsky(s11, s12, s21, s22), 1e9, 30e9)
    return {f"k_min_{case}": k_min, f"mu_min_{case}": mu_min, f"k_min_{case}_ghz": k_at / 1e9}


def main():
    result = {}
    for case in CASES:
        freq, s = sparams(os.path.join(rfmeas.run_folder(), f"sparam_{case}.txt"))
        result.update(figures(case, freq, *s))
    return result


if __name__ == "__main__":
    rfmeas.run_post(main, "sparam_margin_post")
