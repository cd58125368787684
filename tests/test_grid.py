# ============================================================================
# test_grid.py  Table interpolation and refinement picks
# ============================================================================

import json

import pytest

from wireladder.characterise import grid
from wireladder.characterise.grid import GridError

SLEWS = [0.02, 0.1, 0.5, 2.5]
LOADS = [0.001, 0.03, 0.3]


def plane(x, y):
    return 1.0 + 2.0 * x + 3.0 * y + 5.0 * x * y


def table():
    return [[plane(x, y) for y in LOADS] for x in SLEWS]


# ----------------------------------------------------------------------------
# Interpolation
# ----------------------------------------------------------------------------

def test_corners_all_differ():
    values = [v for row in table() for v in row]
    assert len(set(values)) == len(values)


@pytest.mark.parametrize("x, y", [(0.05, 0.01), (1.7, 0.2), (2.4, 0.29), (0.1, 0.15)])
def test_off_grid_both_axes(x, y):
    assert grid.interpolate(SLEWS, LOADS, table(), x, y) == pytest.approx(plane(x, y), rel=1e-6, abs=0)


def test_last_interval_by_hand():
    # (2.0, 0.2) in the last cell: u = 0.75, v = 0.6296
    t = table()
    u, v = (2.0 - 0.5) / 2.0, (0.2 - 0.03) / 0.27
    hand = ((1 - u) * (1 - v) * t[2][1] + u * (1 - v) * t[3][1]
            + (1 - u) * v * t[2][2] + u * v * t[3][2])
    assert grid.interpolate(SLEWS, LOADS, t, 2.0, 0.2) == pytest.approx(hand, rel=1e-6, abs=0)
    assert grid.interpolate(SLEWS, LOADS, t, 2.5, 0.3) == pytest.approx(t[3][2], rel=1e-6, abs=0)


@pytest.mark.parametrize("x, y", [(2.5000001, 0.1), (0.0199999, 0.1), (1.0, 0.3000001), (1.0, 0.0009999)])
def test_just_outside_fails(x, y):
    with pytest.raises(GridError):
        grid.interpolate(SLEWS, LOADS, table(), x, y)
    assert not grid.within(SLEWS, LOADS, x, y)


def test_garbled_table_fails():
    with pytest.raises(GridError):
        grid.interpolate(SLEWS, LOADS, table()[:-1], 1.0, 0.1)
    with pytest.raises(GridError):
        grid.interpolate([0.1, 0.1, 0.2], LOADS, [[1, 2, 3]] * 3, 0.15, 0.1)


# ----------------------------------------------------------------------------
# Refinement picks
# ----------------------------------------------------------------------------

def test_pick_greatest_both_orders():
    assert grid.worst_interval([0.5, 1.2, 3.0]) == 2
    assert grid.worst_interval([3.0, 1.2, 0.5]) == 0
    assert grid.worst_interval([1.2, 3.0, 0.5]) == 1


def test_pick_just_past_four_fifths_of_the_limit():
    assert grid.PROBE_PASS == 0.8
    assert grid.worst_interval([0.2, 0.8]) is None
    assert grid.worst_interval([0.2, 0.8001]) == 1
    assert grid.worst_interval([0.8001, 0.2]) == 0


def test_pick_garbled_fails():
    with pytest.raises(GridError):
        grid.worst_interval([])
    with pytest.raises(GridError):
        grid.worst_interval([0.5, float("nan")])


def test_error_ratio_limits():
    unit = 1e-9
    assert grid.error_ratio(1.05, 1.0, unit) == pytest.approx(1.0, rel=1e-6, abs=0)
    assert grid.error_ratio(1.0506, 1.0, unit) > 1.0
    # below 40 ps the 2 ps floor governs
    assert grid.error_ratio(0.0120, 0.010, unit) == pytest.approx(1.0, rel=1e-6, abs=0)
    assert grid.error_ratio(0.01201, 0.010, unit) > 1.0


def test_interval_ratios_find_bent_interval():
    slews, loads = [0.0, 1.0, 2.0], [0.0, 1.0]
    bent = lambda s, c: (0.1 if s < 1.0 else 0.1 + (s - 1.0) ** 2) + c
    tables = {"t": [[bent(s, c) for c in loads] for s in slews]}
    ratios_s, ratios_l = grid.interval_ratios(slews, loads, tables, {"t": bent}, 1e-9)
    assert ratios_s[0] == pytest.approx(0.0, abs=1e-9)
    assert ratios_s[1] > 1.0
    # the load interval sees the bend only through the centre of the bent cell
    assert 0.0 < ratios_l[0] < ratios_s[1]


def cell_bump(i, j, height):
    """Plane plus a bump that is zero on every grid line and largest in the centre of cell (i, j)."""
    def value(x, y):
        bump = 0.0
        if SLEWS[i] <= x <= SLEWS[i + 1] and LOADS[j] <= y <= LOADS[j + 1]:
            u = (x - SLEWS[i]) / (SLEWS[i + 1] - SLEWS[i])
            v = (y - LOADS[j]) / (LOADS[j + 1] - LOADS[j])
            bump = 16.0 * height * u * (1 - u) * v * (1 - v)
        return plane(x, y) + bump
    return value


@pytest.mark.parametrize("i, j", [(2, 1), (0, 1), (2, 0), (1, 0)])
def test_cell_centre_probe_finds_a_bump_no_midpoint_sees(i, j):
    # The plane's corners all differ, and the bump leaves every grid point and
    # every interval midpoint on a grid line exact
    bumped = cell_bump(i, j, 1.0)
    tables = {"t": [[bumped(x, y) for y in LOADS] for x in SLEWS]}
    assert tables["t"] == table()
    for x, y in [(x, y) for x in grid.midpoints(SLEWS) for y in LOADS] + \
                [(x, y) for x in SLEWS for y in grid.midpoints(LOADS)]:
        assert grid.interpolate(SLEWS, LOADS, tables["t"], x, y) == pytest.approx(bumped(x, y), rel=1e-12)
    assert (grid.midpoints(SLEWS)[i], grid.midpoints(LOADS)[j]) in grid.centres(SLEWS, LOADS)
    ratios_s, ratios_l = grid.interval_ratios(SLEWS, LOADS, tables, {"t": bumped}, 1e-9)
    assert grid.worst_interval(ratios_s) == i and grid.worst_interval(ratios_l) == j
    assert [r for k, r in enumerate(ratios_s) if k != i] == pytest.approx([0.0] * 2, abs=1e-9)
    assert [r for k, r in enumerate(ratios_l) if k != j] == pytest.approx([0.0], abs=1e-9)


def test_cell_centre_just_inside_four_fifths_passes():
    # The bump's centre error is height over the 5 % bound of the simulated value
    x, y = grid.midpoints(SLEWS)[2], grid.midpoints(LOADS)[1]
    model = plane(x, y)
    for share, picked in ((0.7999, None), (0.8001, 1)):
        height = share * 0.05 * model / (1 - share * 0.05)
        bumped = cell_bump(2, 1, height)
        assert grid.error_ratio(model, bumped(x, y), 1e-9) == pytest.approx(share, rel=1e-6)
        ratios_s, ratios_l = grid.interval_ratios(SLEWS, LOADS, {"t": table()}, {"t": bumped}, 1e-9)
        assert grid.worst_interval(ratios_l) == picked


# ----------------------------------------------------------------------------
# Grid files
# ----------------------------------------------------------------------------

def test_grid_file_round_trip(tmp_path):
    path = tmp_path / "c.json"
    grid.write_grid(path, "cell_a", "corner_a", SLEWS, LOADS, "test")
    assert grid.read_grid(path, "cell_a", "corner_a") == (SLEWS, LOADS)


def test_grid_file_faults(tmp_path):
    with pytest.raises(GridError, match="missing"):
        grid.read_grid(tmp_path / "none.json", "cell_a", "corner_a")
    path = tmp_path / "c.json"
    path.write_text("{ index_1 ")
    with pytest.raises(GridError, match="garbled"):
        grid.read_grid(path, "cell_a", "corner_a")
    grid.write_grid(path, "cell_b", "corner_a", SLEWS, LOADS, "test")
    with pytest.raises(GridError, match="cell_b"):
        grid.read_grid(path, "cell_a", "corner_a")
    path.write_text(json.dumps({"cell": "cell_a", "corner": "corner_a", "index_1": [1, 1], "index_2": [1, 2]}))
    with pytest.raises(GridError):
        grid.read_grid(path, "cell_a", "corner_a")


def test_error_ratio_against_a_range():
    unit = 1e-9
    assert grid.error_ratio(1.5, (1.0, 2.0), unit) == 0.0
    assert grid.error_ratio(2.1, (1.0, 2.0), unit) == pytest.approx(1.0, rel=1e-6, abs=0)
    assert grid.error_ratio(2.1001, (1.0, 2.0), unit) > 1.0
    assert grid.error_ratio(0.95, (1.0, 2.0), unit) == pytest.approx(1.0, rel=1e-6, abs=0)
    assert grid.error_ratio(0.9499, (1.0, 2.0), unit) > 1.0
    with pytest.raises(GridError):
        grid.error_ratio(1.5, (2.0, 1.0), unit)
