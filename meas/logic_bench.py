"""Logic bench: the sequencer's self-checking testbench around the model, and its reset test, in Icarus."""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SEQUENCER = "rtl/selftest_sequencer.sv"
MODEL = "model/hyaxbandpa_model.sv"
TABLES = "tests/cases/model_tables_example.txt"
TESTBENCH = "tests/logic/selftest_sequencer_tb.sv"
RESET_TEST = "tests/logic/selftest_sequencer_reset_tb.sv"
TIMEOUT_S = 120


class BenchError(RuntimeError):
    pass


# log parsing

def parse_count(text, name):
    """The one 'name = N' line of a log, N a count; a missing, repeated or garbled line fails."""
    values = []
    for line in text.splitlines():
        key, equals, value = line.partition("=")
        if key.strip() != name:
            continue
        value = value.strip()
        if not equals or not re.fullmatch(r"[0-9]+", value):
            raise BenchError(f"unreadable line: {line.strip()!r}")
        values.append(int(value))
    if not values:
        raise BenchError(f"no '{name} = N' line")
    if len(values) > 1:
        raise BenchError(f"{len(values)} lines of '{name}'")
    return values[0]


def check_log(text, name):
    """Icarus prints $error and $fatal as ERROR: and FATAL: lines, and $error does not stop the run."""
    for line in text.splitlines():
        if line.startswith(("ERROR:", "FATAL:")):
            raise BenchError(f"{name}: {line.strip()}")


def figures(bench_log, reset_log):
    """failures and reset_unknown_outputs from the two logs; a log with no checks at all fails."""
    check_log(bench_log, "testbench")
    check_log(reset_log, "reset test")
    if parse_count(bench_log, "checks") == 0:
        raise BenchError("the testbench made no checks")
    if parse_count(reset_log, "reset_checks") == 0:
        raise BenchError("the reset test made no checks")
    return {
        "failures": parse_count(bench_log, "failures"),
        "reset_unknown_outputs": parse_count(reset_log, "reset_unknown_outputs"),
    }


# simulation

def run(command, cwd, log):
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} took more than {TIMEOUT_S} s")
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).strip().splitlines()[-5:]
        raise BenchError(f"{command[0]} exited with {result.returncode}: " + " | ".join(tail))
    return result.stdout + result.stderr


def simulate(folder, name, top, sources, defines=()):
    """Compile with iverilog in the project, run vvp in the bench's folder, return the run's log."""
    image = os.path.join(folder, name + ".vvp")
    paths = [os.path.join(ROOT, source) for source in sources]
    for path in paths:
        if not os.path.isfile(path):
            raise BenchError(f"missing source {path}")
    run(["iverilog", "-g2012", "-Wall", "-o", image, "-s", top, *defines, *paths], ROOT,
        os.path.join(folder, name + "_compile.log"))
    return run(["vvp", "-n", image], folder, os.path.join(folder, name + ".log"))


def main():
    folder = os.environ["SIGNOFF_DIR"]
    tables = os.path.join(ROOT, TABLES)
    if not os.path.isfile(tables):
        raise BenchError(f"missing model tables {tables}")
    bench_log = simulate(folder, "logic_tb", "selftest_sequencer_tb", [SEQUENCER, MODEL, TESTBENCH],
                         [f'-DMODEL_TABLES="{tables}"'])
    reset_log = simulate(folder, "logic_reset", "selftest_sequencer_reset_tb", [SEQUENCER, RESET_TEST])
    for line in (bench_log + reset_log).splitlines():
        if line.startswith(("FAIL", "UNKNOWN")):
            print(line)
    return figures(bench_log, reset_log)


if __name__ == "__main__":
    try:
        results = main()
    except (BenchError, OSError, KeyError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    for figure, value in results.items():
        print(f"{figure} = {value}")
