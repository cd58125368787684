# ============================================================================
# offgrid.py  Named off-grid points against the written tables
# ============================================================================

import argparse
import re
import sys
import tomllib
from pathlib import Path

from ..verify.lookup import TableError, read_arcs
from .grid import LIMIT_SHARE, LIMIT_TIME, GridError, error_ratio, interpolate
from .logic import when
from .progress import Progress
from .run import CharacteriseError, Runner, prepare

GROUP = re.compile(r"^(\w+)->(\w+)(?:@(\S+))?$")

# Output edge and quantity of each Liberty table
TABLES = {
    "cell_rise":       ("rise", "delay"),
    "cell_fall":       ("fall", "delay"),
    "rise_transition": ("rise", "slew"),
    "fall_transition": ("fall", "slew"),
}


class PointError(Exception):
    pass


def read_points(path):
    path = Path(path)
    if not path.is_file():
        raise PointError(f"point file {path} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise PointError(f"{path} does not parse: {error}")
    points = data.get("point")
    if not isinstance(points, list) or not points:
        raise PointError(f"{path} holds no [[point]]")
    found = []
    for k, point in enumerate(points):
        try:
            cell, group, table = str(point["cell"]), str(point["group"]), str(point["table"])
            slew, load = float(point["slew"]), float(point["load"])
        except (KeyError, TypeError, ValueError) as error:
            raise PointError(f"{path}: point {k} lacks or garbles {error}")
        match = GROUP.match(group)
        if not match:
            raise PointError(f"{path}: point {k} group '{group}' is not PIN->OUTPUT or PIN->OUTPUT@WHEN")
        if table not in TABLES:
            raise PointError(f"{path}: point {k} table '{table}' is none of {', '.join(TABLES)}")
        if not (slew > 0.0 and load > 0.0):
            raise PointError(f"{path}: point {k} slew {slew:g} or load {load:g} is not positive")
        found.append({"cell": cell, "group": group, "pin": match.group(1), "output": match.group(2),
                      "when": match.group(3) or "", "table": table, "slew": slew, "load": load})
    return found


def table_value(arcs, point):
    own = [arc for arc in arcs.get(point["cell"], []) if arc.pin == point["pin"] and arc.when == point["when"]]
    if len(own) != 1:
        raise PointError(f"{point['cell']} {point['group']}: {len(own)} timing groups in the library")
    table = own[0].tables[point["table"]]
    try:
        return interpolate(table.slews, table.loads, table.values, point["slew"], point["load"])
    except GridError as error:
        raise PointError(f"{point['cell']} {point['group']} {point['table']}: {error}")


def judge(model, simulated, time_unit):
    """Difference of a table value from ngspice in % and ps, and its share of the bound."""
    share = 100.0 * (model - simulated) / abs(simulated)
    ps = (model - simulated) * time_unit / 1e-12
    return share, ps, error_ratio(model, simulated, time_unit)


def simulated_values(plan, points, run_root):
    runner = Runner(plan.kit, plan.corner, plan.header, plan.cells[0].netlist.parent, run_root,
                    progress=Progress(enabled=False))
    jobs, arcs = [], []
    for cell in plan.cells:
        for arc in cell.arcs:
            own = [(p["slew"], p["load"]) for p in points
                   if p["cell"] == cell.name and p["pin"] == arc.pin and p["when"] == when(arc.side)]
            if own:
                jobs.append((arc, sorted(set(own)), cell.facts["settle_ohms"], "offgrid"))
                arcs.append(arc)
    runner.simulate(jobs)
    unit = plan.header.units["time_unit"]
    values = []
    for point in points:
        arc = next((a for a in arcs if a.cell == point["cell"] and a.pin == point["pin"]
                    and when(a.side) == point["when"]), None)
        if arc is None:
            raise PointError(f"{point['cell']} has no arc {point['group']}")
        edge, quantity = TABLES[point["table"]]
        values.append(runner.value(arc, point["slew"], point["load"], edge, quantity) / unit)
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wireladder.characterise.offgrid")
    parser.add_argument("--limits", default="signoff/wireladder.limits.toml")
    parser.add_argument("--corner", default="slow_1p08V_125C")
    parser.add_argument("--points", default="tests/fixtures/review_points.toml")
    parser.add_argument("--library", default="lib/slow_1p08V_125C/wireladder.lib")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--runs", default="build/runs/offgrid")
    args = parser.parse_args(argv)
    try:
        points = read_points(args.points)
        arcs = read_arcs(args.library)
        models = [table_value(arcs, point) for point in points]
        names = sorted({point["cell"] for point in points})
        plan = prepare(args.limits, args.corner, names, args.netlists, "lib/grids", refine_grid=True)
        values = simulated_values(plan, points, args.runs)
    except (PointError, TableError, CharacteriseError, OSError) as error:
        print(f"offgrid: {error}", file=sys.stderr)
        return 1
    unit = plan.header.units["time_unit"]
    print(f"bound {100 * LIMIT_SHARE:g} % or {LIMIT_TIME / 1e-12:g} ps; DC-start edges of decks/arc.sp")
    print(f"{'cell':<16} {'group':<14} {'table':<16} {'slew':>8} {'load':>9} {'table':>9} {'ngspice':>9} "
          f"{'error':>8} {'ps':>7} {'ratio':>6}  result")
    outside = 0
    for point, model, value in zip(points, models, values):
        share, ps, ratio = judge(model, value, unit)
        result = "within" if ratio <= 1.0 else "outside"
        outside += ratio > 1.0
        print(f"{point['cell']:<16} {point['group']:<14} {point['table']:<16} {point['slew']:>8.5g} "
              f"{point['load']:>9.5g} {model:>9.5f} {value:>9.5f} {share:>+7.2f}% {ps:>+7.2f} {ratio:>6.3f}  {result}")
    print(f"{len(points) - outside} of {len(points)} points within the bound")
    return 1 if outside else 0


if __name__ == "__main__":
    sys.exit(main())
