# ============================================================================
# test_stages_report.py  Least count and 4 N against 16 N of the stage study
# ============================================================================

import json

import pytest

from wireladder.reports import stages_report
from wireladder.verify import stage

DRIVERS = ("sg13g2_inv_2", "sg13g2_nand2_1")
DENSEST = stages_report.DENSEST * stages_report.PAPER


def figures(delay):
    return {edge: {kind: delay for kind in stage.KINDS} for edge in stage.EDGES}


def study(errors):
    """Each count's figures off 1 ns by the given share, per driver."""
    found = {DENSEST: {d: figures(1e-9) for d in DRIVERS}}
    for cells in stages_report.COUNTS:
        found[cells] = {d: figures(1e-9 * (1 + errors(cells, d))) for d in DRIVERS}
    return found


def test_least_count_takes_the_worse_driver_in_either_order():
    # the slower driver errs 5.5 % at 4 cells and 4.4 % at 5, the other
    # holds from 2 cells; then the drivers swap places
    for slow, fast in (DRIVERS, DRIVERS[::-1]):
        def errors(cells, driver):
            return 0.22 / cells if driver == slow else 0.1 / cells
        rows, least, agreement = stages_report.study_rows(study(errors), 18)
        assert least == {kind: 5 for kind in stage.KINDS}
        assert rows[10 - 2][-1] == "paper, bench"
        assert rows[18 - 2][-1] == "rule"


def test_a_count_past_the_bound_after_a_passing_one_moves_the_least():
    def errors(cells, driver):
        return 0.051 if cells == 30 else 0.0
    _, least, _ = stages_report.study_rows(study(errors), 18)
    assert least == {kind: 31 for kind in stage.KINDS}


def test_agreement_of_4_n_against_16_n_just_past_the_bound():
    for share, verdict in ((0.00099, "yes"), (0.00101, "no")):
        def errors(cells, driver):
            return share if cells == 4 * stages_report.PAPER and driver == DRIVERS[1] else 0.0
        _, _, agreement = stages_report.study_rows(study(errors), 18)
        assert dict((row[0], row[2]) for row in agreement) == {"inv_2": "yes", "nand2_1": verdict}


def test_bench_rows_name_the_worst_point(tmp_path):
    rows = []
    for slew, share in ((0.04, 0.01), (0.5, 0.03)):
        for cells, value in ((10, 1e-9 * (1 + share)), (40, 1e-9)):
            for edge in stage.EDGES:
                for kind in stage.KINDS:
                    rows.append({"cell": "sg13g2_inv_2", "conductor": "victim", "slew": slew, "load": 0.0,
                                 "edge": edge, "kind": kind, "cells": cells, "seconds": value})
    path = tmp_path / "stage.json"
    path.write_text(json.dumps({"cells": 10, "dense": 40, "figures": rows}))
    cells, dense, table, worst = stages_report.bench_rows(path)
    assert (cells, dense, len(table)) == (10, 40, 2)
    assert worst["far_delay"][0] == pytest.approx(0.6, rel=1e-6, abs=0)
    assert worst["far_delay"][1][2] == 0.5


def test_missing_or_garbled_figures_fail(tmp_path):
    with pytest.raises(OSError):
        stages_report.bench_rows(tmp_path / "none.json")
    bad = tmp_path / "bad.json"
    bad.write_text('{"cells": 10')
    with pytest.raises(ValueError):
        stages_report.bench_rows(bad)
