import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "meas"))
import sparam_post  # noqa: E402
from rfmeas import MeasurementError  # noqa: E402


def two_port(reverse=False):
    freq = np.linspace(1e9, 30e9, 30)
    s21 = np.where(np.isclose(freq, 10e9), 10.0, 3.0).astype(complex)
    s12 = np.full(freq.size, 0.01 + 0j)
    s11 = np.full(freq.size, 0.1 + 0j)
    s11[freq == 10e9] = 0.3
    s22 = np.full(freq.size, 0.2 + 0j)
    # one unstable-looking point at 25 GHz
    s12[freq == 25e9] = 0.2
    arrays = [freq, s11, s12, s21, s22]
    return [a[::-1] for a in arrays] if reverse else arrays


def expected_k_at_25g():
    s11, s12, s21, s22 = 0.1, 0.2, 3.0, 0.2
    delta = s11 * s22 - s12 * s21
    return (1 - s11 ** 2 - s22 ** 2 + delta ** 2) / (2 * s12 * s21)


@pytest.mark.parametrize("reverse", [False, True])
def test_figures_of_a_known_two_port(reverse):
    result = sparam_post.figures(*two_port(reverse))
    assert result["s21_db_10g"] == pytest.approx(20.0)
    assert result["k_min"] == pytest.approx(expected_k_at_25g())
    assert result["s11_max_db"] == pytest.approx(20 * math.log10(0.3))


def test_figures_need_a_point_at_10_ghz():
    freq, s11, s12, s21, s22 = two_port()
    with pytest.raises(MeasurementError):
        sparam_post.figures(freq + 0.2e9, s11, s12, s21, s22)


def write(path, freq, values):
    with open(path, "w") as handle:
        for k, f in enumerate(freq):
            fields = []
            for v in values:
                fields += [f, v[k].real, v[k].imag]
            handle.write(" ".join(f"{x:.9e}" for x in fields) + "\n")


def test_read_back_and_reject_garbled_files(tmp_path):
    freq, s11, s12, s21, s22 = two_port()
    path = tmp_path / "sparam.txt"
    write(path, freq, [s11, s12, s21, s22])
    read_freq, s = sparam_post.sparams(str(path))
    assert read_freq == pytest.approx(freq)
    assert s[2] == pytest.approx(s21)
    write(path, freq, [s11, s12, s21])
    with pytest.raises(MeasurementError):
        sparam_post.sparams(str(path))
    with pytest.raises(MeasurementError):
        sparam_post.sparams(str(tmp_path / "missing.txt"))
