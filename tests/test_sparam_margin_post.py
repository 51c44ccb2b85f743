import os
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "meas"))
import sparam_margin_post  # noqa: E402
from rfmeas import MeasurementError  # noqa: E402
from test_sparam_post import expected_k_at_25g, two_port, write  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")


def unstable_at(ghz):
    """A two-port whose only feedback peak sits at ghz."""
    freq, s11, s12, s21, s22 = two_port()
    s12 = np.full(freq.size, 0.01 + 0j)
    s12[np.isclose(freq, ghz * 1e9)] = 0.2
    return freq, s11, s12, s21, s22


@pytest.mark.parametrize("order", [(25, 8), (8, 25)])
def test_each_case_keeps_its_own_worst_point(tmp_path, monkeypatch, order):
    over_ghz, under_ghz = order
    for case, ghz in zip(("over", "under"), order):
        freq, *s = unstable_at(ghz)
        write(tmp_path / f"sparam_{case}.txt", freq, s)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    result = sparam_margin_post.main()
    assert result["k_min_over"] == pytest.approx(expected_k_at_25g(), rel=0.05)
    assert result["k_min_under"] == pytest.approx(expected_k_at_25g(), rel=0.05)
    assert result["k_min_over_ghz"] == pytest.approx(over_ghz)
    assert result["k_min_under_ghz"] == pytest.approx(under_ghz)
    # mu at the peak: (1 - |s11|^2) / (|s22 - delta s11*| + |s12 s21|) with delta = 0.02 - 0.6
    assert result["mu_min_over"] == pytest.approx(0.99 / (0.258 + 0.6))
    assert result["mu_min_under"] == pytest.approx(0.99 / (0.258 + 0.6))


def test_a_missing_case_fails(tmp_path, monkeypatch):
    freq, *s = two_port()
    write(tmp_path / "sparam_over.txt", freq, s)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError):
        sparam_margin_post.main()


def test_a_short_sweep_fails(tmp_path, monkeypatch):
    freq, *s = two_port()
    for case in ("over", "under"):
        write(tmp_path / f"sparam_{case}.txt", freq[:-5], [v[:-5] for v in s])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError):
        sparam_margin_post.main()


def test_deck_takes_the_drawn_cn_sides():
    deck = open(os.path.join(ROOT, "benches", "sparam_margin.sp")).read()
    layout = open(os.path.join(ROOT, "layout", "cores.py")).read()
    for cell, short in (("driver_core", "drv"), ("power_core", "pwr")):
        drawn = re.search(rf'"{cell}": dict\([^)]*cn_side=([0-9.]+)', layout).group(1)
        in_deck = re.search(rf"^\.param cn_side_{short} = ([0-9.]+)", deck, re.M).group(1)
        assert float(in_deck) == float(drawn)
