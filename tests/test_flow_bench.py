import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import flow_bench as bench  # noqa: E402
from flow_bench import FlowError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def timing_text():
    with open(case("flow_timing.log")) as log:
        return log.read()


def replaced(text, start, line):
    """The log with the line that begins with start put in place by line."""
    lines = text.splitlines()
    index = next(i for i, old in enumerate(lines) if old.startswith(start))
    return "\n".join(lines[:index] + [line] + lines[index + 1:])


# route report

def test_route_counts_known_answer():
    assert bench.route_counts(case("flow_route.json")) == {"route_drc_errors": 3, "antenna_nets": 2}


def test_route_counts_missing_report_fails(tmp_path):
    with pytest.raises(FlowError):
        bench.route_counts(str(tmp_path / "5_2_route.json"))


def test_route_counts_garbled_report_fails():
    with pytest.raises(FlowError):
        bench.route_counts(case("flow_route_garbled.json"))


def test_route_counts_without_the_drc_key_fails(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text('{"detailedroute__route__drc_errors__iter:0": 4, "detailedroute__antenna__violating__nets": 0}')
    with pytest.raises(FlowError):
        bench.route_counts(str(path))


@pytest.mark.parametrize("value", ['"3"', "-1", "2.5", "null", "true"])
def test_route_counts_reject_a_value_that_is_no_count(tmp_path, value):
    path = tmp_path / "5_2_route.json"
    path.write_text(f'{{"detailedroute__route__drc_errors": {value}, "detailedroute__antenna__violating__nets": 0}}')
    with pytest.raises(FlowError):
        bench.route_counts(str(path))


# timing log

def test_timing_known_answer():
    figures = bench.timing_figures(timing_text())
    assert figures["setup_slack_slow_ns"] == pytest.approx(0.288913, abs=1e-6)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.134571, abs=1e-6)
    assert figures["setup_slack_fast_ns"] == pytest.approx(0.893189, abs=1e-6)
    assert figures["hold_slack_fast_ns"] == pytest.approx(0.030986, abs=1e-6)
    assert figures["max_slew_violations"] == 0
    assert figures["max_fanout_violations"] == 0


def test_timing_keeps_a_negative_slack():
    text = replaced(timing_text(), "slack slow hold scene", "slack slow hold scene -0.0421")
    assert bench.timing_figures(text)["hold_slack_slow_ns"] == pytest.approx(-0.0421, abs=1e-6)


def test_timing_picks_the_worst_in_both_orders():
    # a recovery path below the scene's worst must count, wherever it stands
    text = timing_text()
    first = replaced(text, "slack slow setup path 0.396173", "slack slow setup path 0.15")
    second = replaced(text, "slack slow setup path 0.288913", "slack slow setup path 0.15")
    assert bench.timing_figures(first)["setup_slack_slow_ns"] == pytest.approx(0.15)
    assert bench.timing_figures(second)["setup_slack_slow_ns"] == pytest.approx(0.15)
    lower_scene = replaced(text, "slack fast setup scene", "slack fast setup scene 0.5")
    assert bench.timing_figures(lower_scene)["setup_slack_fast_ns"] == pytest.approx(0.5)


def test_timing_garbled_log_fails():
    with open(case("flow_timing_garbled.log")) as log:
        with pytest.raises(FlowError):
            bench.timing_figures(log.read())


def test_timing_truncated_log_fails():
    text = timing_text()
    with pytest.raises(FlowError):
        bench.timing_figures(text[:text.index("slack fast setup scene")])


def test_timing_empty_log_fails():
    with pytest.raises(FlowError):
        bench.timing_figures("")


def test_timing_unconstrained_slack_fails():
    text = replaced(timing_text(), "slack fast hold scene", "slack fast hold scene 1e+39")
    with pytest.raises(FlowError):
        bench.timing_figures(text)


def test_timing_scene_without_a_path_fails():
    text = "\n".join(line for line in timing_text().splitlines() if not line.startswith("slack slow hold path"))
    with pytest.raises(FlowError):
        bench.timing_figures(text)


def test_timing_missing_rule_count_fails():
    text = "\n".join(line for line in timing_text().splitlines() if not line.startswith("rule max_fanout"))
    with pytest.raises(FlowError):
        bench.timing_figures(text)


# total

def test_violations_add_every_count():
    timing = {"max_slew_violations": 1, "max_capacitance_violations": 0, "max_fanout_violations": 4}
    assert bench.violations({"route_drc_errors": 3, "antenna_nets": 2}, timing) == 10
