# ============================================================================
# test_offgrid.py  Named off-grid points against the written tables
# ============================================================================

import pytest

from conftest import LIBRARY, ROOT
from wireladder.characterise.offgrid import PointError, judge, read_points, table_value
from wireladder.verify.lookup import bilinear, read_arcs

POINTS = ROOT / "tests" / "fixtures" / "review_points.toml"

ONE = """[[point]]
cell  = "sg13g2_xor2_1"
group = "B->X@A"
table = "cell_rise"
slew  = 0.2189
load  = 0.002111
"""


def test_review_points_read():
    points = read_points(POINTS)
    assert len(points) == 10
    assert points[0]["pin"] == "A1" and points[0]["output"] == "Y" and points[0]["when"] == "A2&!B1"
    assert {p["table"] for p in points} == {"cell_rise", "cell_fall", "fall_transition"}


@pytest.mark.parametrize("old, new, message", [
    ('group = "B->X@A"', 'group = "B to X"', "not PIN->OUTPUT"),
    ('table = "cell_rise"', 'table = "rise_constraint"', "none of"),
    ("slew  = 0.2189", "slew  = -0.2189", "not positive"),
    ("load  = 0.002111\n", "", "load"),
    ("[[point]]", "[[points]]", "no \\[\\[point\\]\\]"),
    ("cell  =", "cell  ", "does not parse"),
])
def test_garbled_point_fails(tmp_path, old, new, message):
    path = tmp_path / "points.toml"
    path.write_text(ONE.replace(old, new))
    with pytest.raises(PointError, match=message):
        read_points(path)


def test_missing_point_file_fails(tmp_path):
    with pytest.raises(PointError, match="missing"):
        read_points(tmp_path / "none.toml")


def test_table_value_is_the_bilinear_lookup(tmp_path):
    path = tmp_path / "points.toml"
    path.write_text(ONE)
    point = read_points(path)[0]
    arcs = read_arcs(LIBRARY)
    own = next(a for a in arcs["sg13g2_xor2_1"] if a.pin == "B" and a.when == "A")
    assert table_value(arcs, point) == pytest.approx(bilinear(own.tables["cell_rise"], 0.2189, 0.002111), rel=1e-12)
    with pytest.raises(PointError, match="0 timing groups"):
        table_value(arcs, {**point, "when": "!A&!A"})
    with pytest.raises(PointError, match="outside the table"):
        table_value(arcs, {**point, "slew": 100.0})


def test_bound_just_past_in_both_directions():
    ns = 1e-9
    # 5 % above 0.2 ns governs, and 2 ps below 40 ps
    assert judge(0.21, 0.2, ns)[2] == pytest.approx(1.0, rel=1e-9)
    assert judge(0.2101, 0.2, ns)[2] > 1.0
    assert judge(0.1899, 0.2, ns)[2] > 1.0
    share, ps, ratio = judge(0.028, 0.030, ns)
    assert ratio == pytest.approx(1.0, rel=1e-9)
    assert share == pytest.approx(-100 * 2 / 30, rel=1e-9) and ps == pytest.approx(-2.0, rel=1e-9)
    assert judge(0.02799, 0.030, ns)[2] > 1.0


def test_review_points_within_the_bound(tmp_path, ngspice, capsys):
    from wireladder.characterise.offgrid import main
    code = main(["--points", str(POINTS), "--library", str(LIBRARY), "--netlists", str(ROOT / "build" / "extracted"),
                 "--runs", str(tmp_path / "runs"), "--limits", str(ROOT / "signoff" / "wireladder.limits.toml")])
    printed = capsys.readouterr().out
    print(printed)
    assert "10 of 10 points within the bound" in printed
    assert code == 0
