import os
import re
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "meas"))
import detector_step_bench as step  # noqa: E402
from detector_bench import BenchError  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")


def log_with(**values):
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "half_final          =  6.99e-02 from=  5.0e-08"]
    lines += [f"{name} = {value}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


FULL = dict(settle_ns=4.4, half_final_v=0.0699, half_step_mv=37.1, settle_top_ns=8.4, half_top_v=0.19,
            det_out_settle_ns=9105.6)


# deck

def test_step_deck_puts_includes_and_trim_after_the_title():
    deck = step.step_deck("* title\nvtrim a 0 {trim_v}\n.end\n", ["/h.spice", "/n.spice"], 0.4631)
    assert deck.splitlines() == ["* title", '.include "/h.spice"', '.include "/n.spice"', ".param trim_v = 0.4631",
                                 "vtrim a 0 {trim_v}", ".end"]


def test_step_deck_rejects_an_empty_deck_and_a_bad_trim():
    with pytest.raises(BenchError):
        step.step_deck("* title only", [], 0.5)
    with pytest.raises(BenchError):
        step.step_deck("* title\n.end\n", [], float("nan"))


def test_the_bench_deck_takes_its_trim_from_the_bench_alone():
    template = open(os.path.join(ROOT, step.DECK)).read()
    assert not re.search(r"(?m)^\.param\s+trim_v", template)
    deck = step.step_deck(template, [], 0.5)
    assert len(re.findall(r"(?m)^\.param\s+trim_v", deck)) == 1
    assert "{trim_v}" in deck


# echoed figures

def test_echoed_figures_reads_each_named_figure():
    figures = step.echoed_figures(log_with(**FULL))
    assert figures == FULL
    assert list(figures) == list(step.FIGURES)


def test_echoed_figures_ignores_other_lines_and_keeps_signs():
    figures = step.echoed_figures(log_with(**{**FULL, "settle_ns": -1.5}, other=3))
    assert figures["settle_ns"] == -1.5
    assert "other" not in figures


def test_echoed_figures_fails_on_missing_twice_garbled_and_infinite():
    missing = dict(FULL)
    del missing["settle_top_ns"]
    with pytest.raises(BenchError, match="settle_top_ns"):
        step.echoed_figures(log_with(**missing))
    with pytest.raises(BenchError, match="twice"):
        step.echoed_figures(log_with(**FULL) + "settle_ns = 5.0\n")
    with pytest.raises(BenchError, match="not a number"):
        step.echoed_figures(log_with(**{**FULL, "settle_ns": "4.4ns"}))
    with pytest.raises(BenchError, match="finite"):
        step.echoed_figures(log_with(**{**FULL, "half_step_mv": "nan"}))
    with pytest.raises(BenchError):
        step.echoed_figures("")
