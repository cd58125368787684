# ============================================================================
# test_report.py  Report inputs that are missing or garbled
# ============================================================================

import json

import pytest

from conftest import CASES
from test_liberty_writer import nand_cell, xor_cell
from wireladder.characterise.header import read_header_text
from wireladder.characterise.kit import Corner
from wireladder.reports.report import (ReportError, arcs_difference, bench_blocks, library_counts, power_rows,
                                      read_figures, worst_arcs)
from wireladder.writers.liberty import write_liberty

ROW = {"item": "pin A", "written": 5.0e-15, "second": 4.0e-15, "unit": "fF"}


def figures(cells):
    return {"limits": {"capacitance": 0.05, "leakage": 0.01, "energy": 0.05}, "cells": cells}


def complete():
    return {"capacitance": [ROW], "leakage": [dict(ROW, unit="pW")], "energy": [dict(ROW, unit="fJ")]}


def test_rows_give_error_and_limit():
    text = "\n".join(power_rows(figures({"cell_a": complete()})))
    assert "| cell_a | pin A | 5 fF | 4 fF | +25.000 % | 5 % | miss |" in text
    assert "| 1 % |" in text


def test_row_just_inside_and_just_past_its_limit():
    inside = figures({"cell_a": {**complete(), "capacitance": [dict(ROW, written=4.2e-15)]}})
    past = figures({"cell_a": {**complete(), "capacitance": [dict(ROW, written=4.2004e-15)]}})
    assert "| +5.000 % | 5 % | pass |" in "\n".join(power_rows(inside))
    assert "| +5.010 % | 5 % | miss |" in "\n".join(power_rows(past))


def test_missing_or_garbled_figures_fail(tmp_path):
    with pytest.raises(ReportError, match="missing"):
        read_figures(tmp_path / "none.json")
    path = tmp_path / "figures.json"
    cells = complete()
    del cells["leakage"]
    path.write_text(json.dumps(figures({"cell_a": cells})))
    with pytest.raises(ReportError, match="no leakage"):
        read_figures(path)
    path.write_text(json.dumps(figures({})))
    with pytest.raises(ReportError, match="no cell"):
        read_figures(path)
    path.write_text("{")
    with pytest.raises(ValueError):
        read_figures(path)


# ----------------------------------------------------------------------------
# Library counts and benchmark blocks
# ----------------------------------------------------------------------------

def test_counts_of_a_written_library(tmp_path):
    header = read_header_text((CASES / "header_30_70.lib").read_text())
    path = write_liberty(tmp_path / "case.lib", "case_library", Corner("case_corner", "tt", 1.2, 25), header,
                         [nand_cell(), xor_cell()])
    counts = library_counts(path)
    assert counts["case_nand"] == {"side_states": 2, "states": 2, "grid": (2, 2)}
    assert counts["case_xor"] == {"side_states": 4, "states": 4, "grid": (2, 2)}


def test_missing_or_garbled_library_fails(tmp_path):
    with pytest.raises(ReportError, match="missing"):
        library_counts(tmp_path / "none.lib")
    path = tmp_path / "garbled.lib"
    path.write_text("library (x) { cell (a) { ")
    with pytest.raises(ReportError, match="does not parse"):
        library_counts(path)


BENCH = """repeat 0 session per arc      1.0 s
cell                 cell_a
arcs                 1
ratio                1.65
repeat 0 session per arc      9.0 s
cell                 cell_b
arcs                 5
ratio                1.20
"""


def test_bench_blocks_of_two_cells_in_order(tmp_path):
    path = tmp_path / "bench.txt"
    path.write_text(BENCH)
    blocks = bench_blocks(path)
    assert list(blocks) == ["cell_a", "cell_b"]
    assert blocks["cell_a"][0] == pytest.approx(1.65, rel=1e-6, abs=0)
    assert blocks["cell_b"][0] == pytest.approx(1.20, rel=1e-6, abs=0)
    assert "repeat" not in blocks["cell_b"][1]


def test_bench_without_a_ratio_fails(tmp_path):
    path = tmp_path / "bench.txt"
    path.write_text(BENCH.replace("ratio", "rate"))
    with pytest.raises(ReportError, match="no bench-char ratio"):
        bench_blocks(path)
    with pytest.raises(ReportError):
        bench_blocks(tmp_path / "none.txt")


# ----------------------------------------------------------------------------
# Worst arcs item
# ----------------------------------------------------------------------------

def arcs_report(items):
    return {"checks": {"arcs": {"items": items}}}


def test_delay_of_a_group_without_when_is_held_to_the_slowest_state():
    name = "cell_a/corner/delay/A-X/rise"
    assert arcs_difference(name, 100.0, [80.0, 104.0]) == (pytest.approx(4.0, rel=1e-6, abs=0), 104.0)
    assert arcs_difference(name, 100.0, [104.0, 80.0]) == (pytest.approx(4.0, rel=1e-6, abs=0), 104.0)
    assert arcs_difference(name + "/between", 100.0, [100.0]) == (0.0, 100.0)


def test_slew_inside_the_states_range_differs_by_nothing():
    name = "cell_a/corner/slew/A-X/fall"
    assert arcs_difference(name, 90.0, [80.0, 104.0]) == (0.0, 90.0)
    assert arcs_difference(name, 110.0, [104.0, 80.0]) == (pytest.approx(6.0, rel=1e-6, abs=0), 104.0)
    assert arcs_difference(name, 70.0, [80.0, 104.0]) == (pytest.approx(10.0, rel=1e-6, abs=0), 80.0)


def test_garbled_arcs_item_fails():
    with pytest.raises(ReportError, match="no ngspice value"):
        arcs_difference("cell_a/corner/delay/A-X/rise", 1.0, [])
    with pytest.raises(ReportError, match="neither"):
        arcs_difference("cell_a/corner/energy/X", 1.0, [1.0])


def test_worst_item_of_each_cell_both_orders():
    first = {"name": "cell_a/c/delay/A-X/rise", "table_ps": 100.0, "ngspice_ps": [102.0]}
    second = {"name": "cell_a/c/slew/A-X/fall", "table_ps": 50.0, "ngspice_ps": [52.0]}
    other = {"name": "cell_b/c/delay/A-X/rise", "table_ps": 10.0, "ngspice_ps": [10.0]}
    for items in ([first, second, other], [other, second, first]):
        worst = worst_arcs(arcs_report(items))
        assert worst["cell_a"][2] == "cell_a/c/slew/A-X/fall"
        assert worst["cell_a"][0] == pytest.approx(100.0 * 2.0 / 52.0, rel=1e-6, abs=0)
        assert worst["cell_b"][0] == 0.0
