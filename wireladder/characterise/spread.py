# ============================================================================
# spread.py  DC start against a start after the opposite edge
# ============================================================================

import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .progress import Progress
from .run import CharacteriseError, Runner, prepare
from .session import EDGES, TOGGLE_GAP

QUANTITIES = ("delay", "slew")

# The review's own deck on xor2_1 B to X with A high, rising output, at 18.6 ps and 1 fF (design review T2)
REVIEW_CASE   = ("sg13g2_xor2_1", "B", {"A": 1}, 0.0186, 0.001)
REVIEW_DC     = 68.3e-12
REVIEW_TOGGLE = 63.5e-12


class SpreadError(Exception):
    pass


def spread_points(slews, loads):
    """First, middle and last point of the grid's diagonal."""
    if len(slews) < 2 or len(loads) < 2:
        raise SpreadError("a grid of fewer than two points on an axis")
    return [(slews[0], loads[0]), (slews[len(slews) // 2], loads[len(loads) // 2]), (slews[-1], loads[-1])]


def differences(dc, toggled):
    """Toggled minus DC-start value of each output edge and quantity, in s and in % of the DC start."""
    found = {}
    for edge in EDGES:
        for quantity in QUANTITIES:
            base, other = dc[edge][quantity], toggled[edge][quantity]
            if base <= 0.0:
                raise SpreadError(f"DC-start {edge} {quantity} {base:g} s is not positive")
            found[f"{edge}_{quantity}"] = {"dc": base, "toggled": other, "difference": other - base,
                                           "share": 100.0 * (other - base) / base}
    return found


def cell_spread(runner, cell):
    points = spread_points(cell.slews, cell.loads)
    ohms = cell.facts["settle_ohms"]
    runner.simulate([(arc, points, ohms, "spread_dc") for arc in cell.arcs])
    with ThreadPoolExecutor(max_workers=len(cell.arcs)) as pool:
        toggled = list(pool.map(lambda arc: runner.session(arc, points, ohms, "spread_toggle", start="toggle"),
                                cell.arcs))
    rows = []
    for arc, found in zip(cell.arcs, toggled):
        for point in points:
            dc = runner.known[(arc.cell, arc.pin, arc.state, point)]
            rows.append({"cell": arc.cell, "pin": arc.pin, "output": arc.output, "state": arc.state,
                         "side": arc.side, "slew": point[0], "load": point[1],
                         "figures": differences(dc, found[point])})
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wireladder.characterise.spread")
    parser.add_argument("--limits", default="signoff/wireladder.limits.toml")
    parser.add_argument("--corner", default="slow_1p08V_125C")
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--grids", default="lib/grids")
    parser.add_argument("--runs", default="build/runs/spread")
    parser.add_argument("--out", default="build/spread.json")
    args = parser.parse_args(argv)
    try:
        plan = prepare(args.limits, args.corner, args.cells, args.netlists, args.grids)
        runner = Runner(plan.kit, plan.corner, plan.header, plan.cells[0].netlist.parent, args.runs,
                        progress=Progress(enabled=False))
        rows = [row for cell in plan.cells for row in cell_spread(runner, cell)]
    except (SpreadError, CharacteriseError, OSError) as error:
        print(f"spread: {error}", file=sys.stderr)
        return 1
    data = {"generator": "python3 -m wireladder.characterise.spread", "gap": TOGGLE_GAP,
            "grids": args.grids, "rows": rows}
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(json.dumps(data, indent=1) + "\n")
    print(f"wrote {args.out} ({len(rows)} rows)")
    return 0


if __name__ == "__main__":
    sys.exit(main())


# ----------------------------------------------------------------------------
# Report table
# ----------------------------------------------------------------------------

def read_spread(path):
    path = Path(path)
    if not path.is_file():
        raise SpreadError(f"{path} is missing; run python3 -m wireladder.characterise.spread")
    try:
        data = json.loads(path.read_text())
        rows = data["rows"]
        gap = float(data["gap"])
    except (ValueError, KeyError, TypeError) as error:
        raise SpreadError(f"{path} is garbled: {error}")
    if not rows:
        raise SpreadError(f"{path} holds no row")
    for row in rows:
        figures = row.get("figures", {})
        if sorted(figures) != sorted(f"{edge}_{quantity}" for edge in EDGES for quantity in QUANTITIES):
            raise SpreadError(f"{path}: a row of {row.get('cell')} lacks a figure")
    return gap, rows


def group_name(row):
    state = "&".join(name if bit else f"!{name}" for name, bit in row["side"].items())
    return f"{row['pin']}->{row['output']}" + (f"@{state}" if state else "")


def spread_lines(path):
    gap, rows = read_spread(path)
    columns = [(edge, quantity) for quantity in QUANTITIES for edge in EDGES]
    lines = ["| cell | group | slew (ns) | load (pF) | "
             + " | ".join(f"{quantity}, output {edge}" for edge, quantity in columns) + " |",
             "|---|---|---|---|" + "---|" * len(columns)]
    worst = max(((abs(f["share"]), f["share"], 1e12 * f["difference"], row, name)
                 for row in rows for name, f in row["figures"].items()), key=lambda k: k[0])
    for row in rows:
        cells = [f"{1e12 * found['difference']:+.2f} ps ({found['share']:+.2f} %)"
                 for found in (row["figures"][f"{edge}_{quantity}"] for edge, quantity in columns)]
        lines.append(f"| {row['cell']} | {group_name(row)} | {row['slew']:g} | {row['load']:g} | "
                     + " | ".join(cells) + " |")
    _, share, ps, row, name = worst
    edge, quantity = name.split("_")
    summary = (f"The largest spread is {share:+.2f} % ({ps:+.2f} ps), on the {quantity} of the {edge.replace('rise', 'rising').replace('fall', 'falling')} output of "
               f"{row['cell']} {group_name(row)} at {row['slew']:g} ns and {row['load']:g} pF.")
    return gap, lines, summary + " " + review_sentence(rows)


def review_sentence(rows):
    cell, pin, side, slew, load = REVIEW_CASE
    found = [row for row in rows if (row["cell"], row["pin"], row["side"], row["slew"], row["load"])
             == (cell, pin, side, slew, load)]
    if len(found) != 1:
        raise SpreadError(f"{len(found)} rows of {cell} {pin} in state {side} at {slew:g} ns and {load:g} pF")
    delay = found[0]["figures"]["rise_delay"]
    return (f"On the case of design review T2, the rising output of {cell} {group_name(found[0])} at {slew:g} ns "
            f"and {load:g} pF, this run gives {1e12 * delay['dc']:.2f} ps from DC and "
            f"{1e12 * delay['toggled']:.2f} ps after the opposite edge, against {1e12 * REVIEW_DC:.1f} ps and "
            f"{1e12 * REVIEW_TOGGLE:.1f} ps by the review's own deck, from DC and 0.5 ns after the opposite edge.")
