# ============================================================================
# test_spread.py  Edge-start spread and make models run figures
# ============================================================================

import json

import pytest

from wireladder.characterise.runlog import RunLogError, points_per_cell, run_times
from wireladder.characterise.spread import SpreadError, differences, spread_lines, spread_points

PS = 1e-12


def edges(rise_delay, fall_delay, rise_slew=50 * PS, fall_slew=40 * PS):
    return {"rise": {"delay": rise_delay, "slew": rise_slew}, "fall": {"delay": fall_delay, "slew": fall_slew}}


# ----------------------------------------------------------------------------
# Spread
# ----------------------------------------------------------------------------

def test_points_are_the_diagonal_ends_and_middle():
    assert spread_points([1, 2, 3, 4], [10, 20, 30]) == [(1, 10), (3, 20), (4, 30)]
    with pytest.raises(SpreadError):
        spread_points([1], [10, 20])


def test_differences_keep_edge_and_sign():
    # the xor2_1 B->X@A case of design review T2: 68.3 ps from DC, 63.5 ps after the opposite edge
    found = differences(edges(68.3 * PS, 52.7 * PS), edges(63.5 * PS, 52.7 * PS, 49 * PS))
    assert found["rise_delay"]["difference"] == pytest.approx(-4.8 * PS, rel=1e-9)
    assert found["rise_delay"]["share"] == pytest.approx(-100 * 4.8 / 68.3, rel=1e-9)
    assert found["fall_delay"]["difference"] == 0.0
    assert found["rise_slew"]["share"] == pytest.approx(-2.0, rel=1e-9)
    swapped = differences(edges(52.7 * PS, 68.3 * PS), edges(52.7 * PS, 63.5 * PS))
    assert swapped["fall_delay"]["difference"] == pytest.approx(-4.8 * PS, rel=1e-9)
    assert swapped["rise_delay"]["difference"] == 0.0


def test_zero_dc_value_fails():
    with pytest.raises(SpreadError, match="not positive"):
        differences(edges(0.0, 1 * PS), edges(1 * PS, 1 * PS))


def row(cell, side, rise, slew=0.0186):
    return {"cell": cell, "pin": "B", "output": "X", "state": "A1", "side": side, "slew": slew, "load": 0.001,
            "figures": differences(edges(68.3 * PS, 52.7 * PS), edges(rise, 52.7 * PS))}


@pytest.mark.parametrize("order", [0, 1])
def test_report_names_the_largest_spread_in_either_order(tmp_path, order):
    rows = [row("sg13g2_xor2_1", {"A": 1}, 63.5 * PS), row("sg13g2_xor2_1", {"A": 0}, 67.3 * PS)]
    if order:
        rows.reverse()
    path = tmp_path / "spread.json"
    path.write_text(json.dumps({"gap": 0.5e-9, "rows": rows}))
    gap, lines, summary = spread_lines(path)
    assert gap == 0.5e-9
    assert len(lines) == 4
    assert "sg13g2_xor2_1 B->X@A " in summary and "-7.03 %" in summary and "-4.80 ps" in summary
    assert "68.30 ps from DC and 63.50 ps after the opposite edge, against 68.3 ps and 63.5 ps" in summary


def test_report_without_the_review_case_fails(tmp_path):
    path = tmp_path / "spread.json"
    path.write_text(json.dumps({"gap": 0.5e-9, "rows": [row("sg13g2_xor2_1", {"A": 1}, 63.5 * PS, 0.0576)]}))
    with pytest.raises(SpreadError, match="0 rows of sg13g2_xor2_1 B"):
        spread_lines(path)


def test_garbled_or_missing_spread_fails(tmp_path):
    with pytest.raises(SpreadError, match="missing"):
        spread_lines(tmp_path / "none.json")
    path = tmp_path / "spread.json"
    path.write_text("{ rows")
    with pytest.raises(SpreadError, match="garbled"):
        spread_lines(path)
    broken = row("sg13g2_xor2_1", {"A": 1}, 63.5 * PS)
    del broken["figures"]["fall_slew"]
    path.write_text(json.dumps({"gap": 0.5e-9, "rows": [broken]}))
    with pytest.raises(SpreadError, match="lacks a figure"):
        spread_lines(path)
    path.write_text(json.dumps({"gap": 0.5e-9, "rows": []}))
    with pytest.raises(SpreadError, match="no row"):
        spread_lines(path)


# ----------------------------------------------------------------------------
# Run figures
# ----------------------------------------------------------------------------

LOG = """  done  sg13g2_nand2_1 leakage: 4 points in 0 s
  done  sg13g2_nand2_1 B A1 grid0: 81 points in 38 s
  start sg13g2_inv_2 A none grid0: 81 points
  done  sg13g2_inv_2 A none grid0: 81 points in 19 s
  done  sg13g2_nand2_1 A B1 probe0: 208 points in 77 s
"""

TIME = """\tCommand being timed: "taskset -c 2,3,4 make models"
\tUser time (seconds): 4000.50
\tSystem time (seconds): 125.50
\tElapsed (wall clock) time (h:mm:ss or m:ss): 1:02:03.5
\tMaximum resident set size (kbytes): 462848
\tExit status: 0
"""


def test_points_per_cell_leave_leakage_out(tmp_path):
    path = tmp_path / "models.log"
    path.write_text(LOG)
    assert points_per_cell(path) == {"sg13g2_nand2_1": 289, "sg13g2_inv_2": 81}
    path.write_text("  start sg13g2_inv_2 A none grid0: 81 points\n")
    with pytest.raises(RunLogError, match="no done line"):
        points_per_cell(path)
    with pytest.raises(RunLogError, match="missing"):
        points_per_cell(tmp_path / "none.log")


def test_run_times(tmp_path):
    path = tmp_path / "models.time"
    path.write_text(TIME)
    times = run_times(path)
    assert times["wall"] == pytest.approx(3723.5, rel=1e-12)
    assert times["cpu"] == pytest.approx(4126.0, rel=1e-12)
    assert times["memory"] == pytest.approx(452.0, rel=1e-12)
    path.write_text(TIME.replace("1:02:03.5", "23:18.25"))
    assert run_times(path)["wall"] == pytest.approx(1398.25, rel=1e-12)


@pytest.mark.parametrize("old, new, message", [
    ("Exit status: 0", "Exit status: 2", "exit status 2"),
    ("\tUser time (seconds): 4000.50\n", "", "no user"),
    ("1:02:03.5", "soon", "no wall"),
])
def test_garbled_run_times_fail(tmp_path, old, new, message):
    path = tmp_path / "models.time"
    path.write_text(TIME.replace(old, new))
    with pytest.raises(RunLogError, match=message):
        run_times(path)
