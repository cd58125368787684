# ============================================================================
# grid.py  Table interpolation and grid refinement picks
# ============================================================================

import bisect
import json
from pathlib import Path

import numpy as np

# Specification limits of a Liberty delay or slew between points
LIMIT_SHARE = 0.05
LIMIT_TIME  = 2e-12

# A probe passes within this share of the limit, leaving room between probes
PROBE_PASS  = 0.8


class GridError(Exception):
    pass


def check_axis(axis, name):
    axis = [float(x) for x in axis]
    if len(axis) < 2 or any(b <= a for a, b in zip(axis, axis[1:])):
        raise GridError(f"{name} index must rise strictly and hold two points or more")
    return axis


def bracket(axis, value, name):
    if not axis[0] <= value <= axis[-1]:
        raise GridError(f"{name} {value:.6g} lies outside the table ({axis[0]:.6g} to {axis[-1]:.6g})")
    k = bisect.bisect_right(axis, value) - 1
    k = min(k, len(axis) - 2)
    return k, (value - axis[k]) / (axis[k + 1] - axis[k])


def interpolate(index_1, index_2, table, x, y):
    index_1 = check_axis(index_1, "index_1")
    index_2 = check_axis(index_2, "index_2")
    table = np.asarray(table, dtype=float)
    if table.shape != (len(index_1), len(index_2)):
        raise GridError(f"table of shape {table.shape} does not fit its index")
    i, u = bracket(index_1, x, "index_1")
    j, v = bracket(index_2, y, "index_2")
    return ((1 - u) * (1 - v) * table[i, j] + u * (1 - v) * table[i + 1, j]
            + (1 - u) * v * table[i, j + 1] + u * v * table[i + 1, j + 1])


def within(index_1, index_2, x, y):
    try:
        bracket(check_axis(index_1, "index_1"), x, "index_1")
        bracket(check_axis(index_2, "index_2"), y, "index_2")
    except GridError:
        return False
    return True


# ----------------------------------------------------------------------------
# Refinement
# ----------------------------------------------------------------------------

def error_ratio(model, simulated, time_unit):
    """Error of a table value over its bound; simulated is a value, or a (low, high) range of them."""
    if isinstance(simulated, tuple):
        low, high = simulated
        if high < low:
            raise GridError(f"range {low:.6g} to {high:.6g} is reversed")
        if low <= model <= high:
            return 0.0
        simulated = low if model < low else high
    allowed = max(LIMIT_SHARE * abs(simulated), LIMIT_TIME / time_unit)
    return abs(model - simulated) / allowed


def worst_interval(ratios):
    ratios = [float(r) for r in ratios]
    if not ratios:
        raise GridError("no interval to judge")
    if any(not np.isfinite(r) for r in ratios):
        raise GridError("an interval's error is not finite")
    k = int(np.argmax(ratios))
    return k if ratios[k] > PROBE_PASS else None


def midpoints(axis):
    return [0.5 * (a + b) for a, b in zip(axis, axis[1:])]


def centres(slews, loads):
    return [(s, c) for s in midpoints(slews) for c in midpoints(loads)]


def interval_ratios(slews, loads, tables, probe, time_unit):
    """Greatest error ratio of each slew and each load interval.

    tables maps a name to a full table on slews x loads; probe maps a name to
    a function of (slew, load) that gives the simulated value at a probe point.
    A cell centre's error counts for both its slew and its load interval, since
    the centre becomes a grid point only when both midpoints are added.
    """
    slew_ratio = [0.0] * (len(slews) - 1)
    load_ratio = [0.0] * (len(loads) - 1)
    for name, table in tables.items():
        def ratio(s, c):
            return error_ratio(interpolate(slews, loads, table, s, c), probe[name](s, c), time_unit)

        for i, s in enumerate(midpoints(slews)):
            for c in loads:
                slew_ratio[i] = max(slew_ratio[i], ratio(s, c))
        for j, c in enumerate(midpoints(loads)):
            for s in slews:
                load_ratio[j] = max(load_ratio[j], ratio(s, c))
        for i, s in enumerate(midpoints(slews)):
            for j, c in enumerate(midpoints(loads)):
                found = ratio(s, c)
                slew_ratio[i] = max(slew_ratio[i], found)
                load_ratio[j] = max(load_ratio[j], found)
    return slew_ratio, load_ratio


# ----------------------------------------------------------------------------
# Committed grid files
# ----------------------------------------------------------------------------

def grid_text(cell, corner, slews, loads, note):
    data = {"generator": "wireladder.characterise (make models)", "note": note,
            "cell": cell, "corner": corner, "index_1": slews, "index_2": loads}
    return json.dumps(data, indent=1) + "\n"


def write_grid(path, cell, corner, slews, loads, note):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_text(grid_text(cell, corner, slews, loads, note))
    tmp.replace(path)


def read_grid(path, cell, corner):
    path = Path(path)
    if not path.is_file():
        raise GridError(f"grid file {path} is missing; run make models")
    try:
        data = json.loads(path.read_text())
        slews, loads = data["index_1"], data["index_2"]
    except (ValueError, KeyError) as error:
        raise GridError(f"grid file {path} is garbled: {error}")
    if data.get("cell") != cell or data.get("corner") != corner:
        raise GridError(f"grid file {path} is for {data.get('cell')} at {data.get('corner')}")
    return check_axis(slews, "index_1"), check_axis(loads, "index_2")
