import math
import os
import re
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "meas"))
import detector_bench  # noqa: E402
import top_bench  # noqa: E402
import top_post  # noqa: E402
from detector_bench import BenchError, Trim  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.join(os.path.dirname(__file__), "..")


def trim(zero=0.13, p0=0.0):
    return Trim(trim=0.48, residual=0.01, zero=zero, p0=p0, step=0.0232, current=0.45, spare_db=1.3)


# window

def test_level_for_follows_the_reading_formula():
    assert top_bench.level_for(0.0, trim()) == pytest.approx(0.13 + detector_bench.V0)
    assert top_bench.level_for(10.0, trim()) == pytest.approx(0.13 + 10 * detector_bench.V0)


def test_level_for_uses_the_trim_power_and_zero():
    assert top_bench.level_for(0.0, trim(p0=-1.0)) == pytest.approx(0.13 + detector_bench.V0 * 10 ** 0.1)
    assert top_bench.level_for(0.0, trim(zero=0.2)) == pytest.approx(0.2 + detector_bench.V0)


def test_thresholds_are_on_the_quarter_scale():
    low, high = top_bench.thresholds(trim(), "tt", 1.2)
    assert low == pytest.approx((0.13 + detector_bench.V0 * 10 ** 0.8) / 4)
    assert high == pytest.approx((0.13 + detector_bench.V0 * 10 ** (top_bench.HIGH_DBM_1V2["tt"] / 10)) / 4)
    assert high > low


def test_thresholds_stay_inside_the_pin_range():
    # a railed zero puts both levels above the pins' top, a negative one puts vth_lo below their bottom
    low, high = top_bench.thresholds(trim(zero=1.3), "tt", 1.2)
    assert (low, high) == (0.35, 0.35)
    low, high = top_bench.thresholds(trim(zero=1.15), "tt", 1.2)
    assert low == pytest.approx((1.15 + detector_bench.V0 * 10 ** 0.8) / 4)
    assert high == 0.35
    low, high = top_bench.thresholds(trim(zero=-0.2), "tt", 1.2)
    assert low == 0.02
    assert high == pytest.approx((-0.2 + detector_bench.V0 * 10 ** (top_bench.HIGH_DBM_1V2["tt"] / 10)) / 4)


def test_moved_windows_lie_above_and_below_the_tester_window():
    low, high = top_bench.window_dbm("inside", "tt", 1.2)
    below = top_bench.window_dbm("below", "tt", 1.2)
    above = top_bench.window_dbm("above", "tt", 1.2)
    assert (low, high) == (top_bench.LOW_DBM, top_bench.HIGH_DBM_1V2["tt"])
    assert below == (high, high + top_bench.BELOW_SPAN_DB)
    assert above == (top_bench.ABOVE_LOW_DBM, low)
    assert top_bench.window_dbm("below", "tt", 1.08)[0] == pytest.approx(top_bench.high_dbm("tt", 1.08))


def test_moved_window_thresholds_keep_their_order():
    for window in top_bench.WINDOWS:
        low, high = top_bench.thresholds(trim(), "ss", 1.08, window)
        assert low < high
    assert top_bench.thresholds(trim(), "tt", 1.2, "below")[0] == top_bench.thresholds(trim(), "tt", 1.2)[1]
    assert top_bench.thresholds(trim(), "tt", 1.2, "above")[1] == top_bench.thresholds(trim(), "tt", 1.2)[0]


def test_an_unknown_window_fails():
    with pytest.raises(BenchError):
        top_bench.window_dbm("middle", "tt", 1.2)


def test_window_top_follows_the_test_supply():
    top = top_bench.HIGH_DBM_1V2["ss"]
    assert top_bench.high_dbm("ss", 1.2) == pytest.approx(top)
    assert top_bench.high_dbm("ss", 1.08) == pytest.approx(top - 0.915, abs=1e-3)
    assert top_bench.high_dbm("ff", 1.32) - top_bench.high_dbm("ff", 1.2) == pytest.approx(0.828, abs=1e-3)


def test_window_needs_a_known_process_and_a_supply():
    with pytest.raises(BenchError):
        top_bench.high_dbm("xx", 1.2)
    with pytest.raises(BenchError):
        top_bench.high_dbm("tt", 0.0)
    with pytest.raises(BenchError):
        top_bench.level_for(8.0, trim(zero=math.nan))


# decks

TEMPLATE = """title line
.include $ROOT/design/hyaxbandpa.spice
.param trim_v = 0.4
.param vth_lo_v = 0.07
.param vth_hi_v = 0.23
.param sel_at = 50.6n
.control
tran 1p 57n 0 1p
.endc
.end
"""


def test_deck_sets_the_parameters_after_the_title():
    deck = top_bench.whole_circuit_deck(TEMPLATE, ["h.spice", "c.spice"], {"trim_v": 0.5, "vth_hi_v": 0.25})
    lines = deck.splitlines()
    assert lines[:3] == ["title line", '.include "h.spice"', '.include "c.spice"']
    assert ".param trim_v = 0.5" in lines
    assert ".param vth_hi_v = 0.25" in lines
    assert ".param vth_lo_v = 0.07" in lines
    assert "tran 1p 57n 0 1p" in lines


def test_deck_can_end_the_transient_early():
    deck = top_bench.whole_circuit_deck(TEMPLATE, [], {"sel_at": 1e-10}, "46n")
    assert "tran 1p 46n 0 1p" in deck.splitlines()
    assert ".param sel_at = 1e-10" in deck.splitlines()


def test_deck_can_take_larger_steps():
    deck = top_bench.whole_circuit_deck(TEMPLATE, [], {}, "46n", "10p")
    assert "tran 10p 46n 0 10p" in deck.splitlines()
    with pytest.raises(BenchError):
        top_bench.whole_circuit_deck(TEMPLATE.replace("tran 1p 57n 0 1p", "tran 1p 57n"), [], {}, None, "10p")


def test_deck_with_a_missing_or_doubled_parameter_fails():
    with pytest.raises(BenchError):
        top_bench.whole_circuit_deck(TEMPLATE, [], {"vth_mid_v": 0.1})
    doubled = TEMPLATE.replace(".param sel_at", ".param trim_v = 0.3\n.param sel_at")
    with pytest.raises(BenchError):
        top_bench.whole_circuit_deck(doubled, [], {"trim_v": 0.5})
    with pytest.raises(BenchError):
        top_bench.whole_circuit_deck(TEMPLATE.replace("tran 1p", "op\n*tran 1p"), [], {})


def test_the_self_test_deck_takes_every_tester_setting():
    template = open(os.path.join(ROOT, top_bench.DECK)).read()
    deck = top_bench.whole_circuit_deck(template, ["h"], {"trim_v": 0.5, "vth_lo_v": 0.07, "vth_hi_v": 0.24,
                                                          "pin_dbm": top_bench.RAILED_PIN_DBM},
                                        max_step=top_bench.RAILED_STEP)
    step = top_bench.RAILED_STEP
    assert re.search(rf"^tran {step} \S+ 0 {step}$", deck, re.M)
    assert f".param pin_dbm = {top_bench.RAILED_PIN_DBM:.6g}" in deck
    assert f'sim_args=["{top_bench.SEQUENCER_IMAGE}"]' in deck


def test_the_self_test_deck_sets_its_solver_options_after_the_header():
    # ngspice takes the last .option, so the deck's own reltol must follow signoff's header
    template = open(os.path.join(ROOT, top_bench.DECK)).read()
    lines = top_bench.whole_circuit_deck(template, ["header.spice", "cells.spice"],
                                         {"trim_v": 0.5, "vth_lo_v": 0.07, "vth_hi_v": 0.24}).splitlines()
    options = [k for k, line in enumerate(lines) if re.match(r"\.options?\s.*\bmethod=trap reltol=1e-3\b", line)]
    assert len(options) == 1
    assert options[0] > lines.index('.include "header.spice"')
    assert re.search(r"^tran 10p 77\.5n 0 10p$", "\n".join(lines), re.M)


def test_the_self_test_deck_runs_past_done():
    # done is set 37 edges after the start edge, and the bits pass two kit inverters after it
    template = open(os.path.join(ROOT, top_bench.DECK)).read()
    stop = re.search(r"^tran \S+ (\S+)n ", template, re.M)
    last_edge = 0.1e-9 + 2e-9 * (top_post.DONE_EDGE + 1)
    assert float(stop.group(1)) * 1e-9 >= last_edge + top_post.RESULT_DELAY


def test_cell_includes_add_the_standard_cells_and_a_railed_copy(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    netlist = os.path.join(CASES, "top_cells.spice")
    normal, railed = top_bench.cell_includes(str(tmp_path), "header.spice", netlist)
    assert normal == ["header.spice", netlist, os.path.join("/pdk", top_bench.STDCELLS)]
    assert railed[0] == "header.spice" and railed[2:] == normal[2:]
    text = open(railed[1]).read()
    assert f"voffset voff vg dc {top_bench.RAIL_OFFSET:g}" in text
    assert "XR8 voff g2 vss" in text
    # only the detector's replica gate moves
    assert "XR1 vg g2 vss" in text


def test_cell_includes_keep_standard_cells_of_the_netlist(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(open(os.path.join(CASES, "top_cells.spice")).read()
                       + ".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n")
    normal, _ = top_bench.cell_includes(str(tmp_path), "h", str(netlist))
    assert normal == ["h", str(netlist)]


def test_cell_includes_fail_without_the_replica(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt detector rf trim out half vdd vss\nXR7 inner s1 vss rppd\n.ends\n"
                       ".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n")
    with pytest.raises(BenchError):
        top_bench.cell_includes(str(tmp_path), "h", str(netlist))
    with pytest.raises(OSError):
        top_bench.cell_includes(str(tmp_path), "h", str(tmp_path / "none.spice"))
