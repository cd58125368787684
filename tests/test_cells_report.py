# ============================================================================
# test_cells_report.py  Ladder size and least count of the cell study
# ============================================================================

import json

import pytest

from wireladder.reports.cells_report import element_count, least


def test_element_count_against_hand_count(paper_pair_line):
    folder = paper_pair_line["folder"]
    cell = json.loads((folder / "cell.json").read_text())
    loops = {key: len(cell["series"][key]["loops"]) for key in ("11", "22", "12")}
    # Shunt halves 2 x (8 + 4), each line Vsense, Rdc, Lmain, and each
    # direction of figure 9 F, L, E, with three elements a loop
    per_cell = 24 + 2 * 3 + 3 * (loops["11"] + loops["22"]) + 2 * (3 + 3 * loops["12"])
    assert element_count(folder / "ladder.sp") == 10 * per_cell == 780


def test_missing_ladder_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        element_count(tmp_path / "none.sp")


def rows(errors):
    return [{"cells": n, "s": e} for n, e in zip(range(2, 2 + len(errors)), errors)]


@pytest.mark.parametrize("errors, expected", [
    ((0.03, 0.01, 0.03, 0.01), 5),
    ((0.01, 0.03, 0.01, 0.01), 4),
    ((0.01, 0.01, 0.02, 0.01), 2),
    ((0.01, 0.01, 0.020001, 0.01), 5),
    ((0.03, 0.03, 0.03, 0.03), None),
])
def test_least_count_that_holds_from_there_on(errors, expected):
    assert least(rows(errors), "s", 0.02) == expected


def test_figures_without_written_line_fail(tmp_path):
    from wireladder.verify.paper_figures import plot_12, plot_13
    for plot in (plot_12, plot_13):
        with pytest.raises(FileNotFoundError, match="make line CASE=paper_pair"):
            plot(tmp_path, tmp_path / "figures")
