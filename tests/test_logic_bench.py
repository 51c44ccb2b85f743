import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "meas"))
import logic_bench as bench  # noqa: E402
from logic_bench import BenchError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# known answer

def test_figures_of_the_case_logs():
    figures = bench.figures(read_case("logic_tb_log.txt"), read_case("logic_reset_log.txt"))
    assert figures == {"failures": 3, "reset_unknown_outputs": 2}


def test_figures_are_not_swapped():
    figures = bench.figures("checks = 10\nfailures = 7\n", "reset_checks = 5\nreset_unknown_outputs = 0\n")
    assert figures["failures"] == 7
    assert figures["reset_unknown_outputs"] == 0
    figures = bench.figures("checks = 10\nfailures = 0\n", "reset_checks = 5\nreset_unknown_outputs = 7\n")
    assert figures["failures"] == 0
    assert figures["reset_unknown_outputs"] == 7


def test_failure_lines_are_not_figures():
    log = "FAIL at 1.000 ns: failures seen, en_drv is 0, expected 1\nchecks = 4\nfailures = 1\n"
    assert bench.parse_count(log, "failures") == 1


# missing and garbled input

def test_missing_line_fails():
    with pytest.raises(BenchError):
        bench.parse_count("checks = 10\n", "failures")
    with pytest.raises(BenchError):
        bench.figures("checks = 10\n", read_case("logic_reset_log.txt"))
    with pytest.raises(BenchError):
        bench.figures(read_case("logic_tb_log.txt"), "")


@pytest.mark.parametrize("line", ["failures = ", "failures = x", "failures = 1.5", "failures = -1",
                                  "failures = 2 3", "failures"])
def test_garbled_line_fails(line):
    with pytest.raises(BenchError):
        bench.parse_count(f"checks = 10\n{line}\n", "failures")


def test_repeated_line_fails():
    with pytest.raises(BenchError):
        bench.parse_count("failures = 0\nfailures = 0\n", "failures")


def test_run_without_checks_fails():
    with pytest.raises(BenchError):
        bench.figures("checks = 0\nfailures = 0\n", read_case("logic_reset_log.txt"))
    with pytest.raises(BenchError):
        bench.figures(read_case("logic_tb_log.txt"), "reset_checks = 0\nreset_unknown_outputs = 0\n")


def test_error_lines_of_icarus_fail():
    with pytest.raises(BenchError):
        bench.figures("ERROR: model.sv:40: table row out of order\nchecks = 10\nfailures = 0\n",
                      read_case("logic_reset_log.txt"))
    with pytest.raises(BenchError):
        bench.figures(read_case("logic_tb_log.txt"), "FATAL: reset test did not finish\n")
