# ============================================================================
# report.py  Characterisation report from a signoff run
# ============================================================================

import argparse
import csv
import json
import math
import re
import statistics
import sys
from pathlib import Path

from liberty.parser import parse_liberty

from ..characterise.runlog import RunLogError, points_per_cell, run_times
from ..characterise.spread import SpreadError, spread_lines


class ReportError(Exception):
    pass


def reference_errors(path):
    """|own - kit| / kit in % of every entry of signoff's reference CSV, with its row, per cell."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    errors = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            try:
                own, kit = float(row["own_ps"]), float(row["kit_ps"])
                cell = row["cell"]
            except (KeyError, TypeError, ValueError):
                raise ReportError(f"{path}: row {row} does not parse")
            if not (math.isfinite(own) and math.isfinite(kit)) or kit == 0.0 or not cell:
                raise ReportError(f"{path}: row {row} does not parse")
            errors.setdefault(cell, []).append((100.0 * abs(own - kit) / abs(kit), row))
    if not errors:
        raise ReportError(f"{path} holds no entry")
    return errors


def kit_medians(path):
    return {cell: (statistics.median(e for e, _ in v), len(v)) for cell, v in reference_errors(path).items()}


def arcs_difference(name, table, simulated):
    """Difference of one arcs item from its reference, in ps, and that reference.

    A group without when is judged against all its side states, which signoff
    lists as the least and greatest. Its delay must be the slowest state's, and
    its slew may be any of the states' slews, so a slew inside their range
    differs by nothing.
    """
    if not simulated:
        raise ReportError(f"arcs item {name} has no ngspice value")
    low, high = min(simulated), max(simulated)
    if "/delay/" in name:
        return abs(table - high), high
    if "/slew/" in name:
        if low <= table <= high:
            return 0.0, table
        reference = low if table < low else high
        return abs(table - reference), reference
    raise ReportError(f"arcs item {name} is neither a delay nor a slew")


def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def arcs_errors(report):
    """Difference of every delay and slew item of the arcs check, in ps and in % of its reference."""
    try:
        items = report["checks"]["arcs"]["items"]
    except (KeyError, TypeError):
        raise ReportError("report.json has no arcs check with items")
    if not isinstance(items, list):
        raise ReportError("report.json has no arcs check with items")
    found = []
    for item in items:
        name = item.get("name") if isinstance(item, dict) else None
        if not isinstance(name, str) or "/" not in name:
            raise ReportError(f"arcs item {item!r} has no name")
        if "table_ps" not in item and "ngspice_ps" not in item:
            continue
        table, simulated = item.get("table_ps"), item.get("ngspice_ps")
        if not number(table) or not isinstance(simulated, list) or not all(number(v) for v in simulated):
            raise ReportError(f"arcs item {name} is garbled: table_ps {table!r}, ngspice_ps {simulated!r}")
        ps, reference = arcs_difference(name, table, simulated)
        if reference == 0.0:
            raise ReportError(f"arcs item {name} has a reference of 0 ps")
        found.append({"name": name, "cell": name.split("/")[0], "ps": ps, "reference": reference,
                      "share": 100.0 * ps / abs(reference)})
    if not found:
        raise ReportError("the arcs check of report.json holds no delay or slew item")
    return found


def worst_arcs(report):
    worst = {}
    for item in arcs_errors(report):
        cell = item["cell"]
        if cell not in worst or item["share"] > worst[cell][0]:
            worst[cell] = (item["share"], item["ps"], item["name"])
    return worst


def bench_blocks(path):
    """Summary lines and ratio of each cell that make bench-char timed, in its order."""
    text = Path(path).read_text() if Path(path).is_file() else ""
    blocks = {}
    for match in re.finditer(r"^cell\s+(\S+)\n(.*?^ratio\s+([0-9.]+)\s*$)", text, re.M | re.S):
        lines = [line for line in match.group(0).splitlines() if not line.startswith("repeat ")]
        blocks[match.group(1)] = (float(match.group(3)), "\n".join(lines))
    if not blocks:
        raise ReportError(f"{path} holds no bench-char ratio")
    return blocks


def library_counts(path):
    """Side states, timing groups of one state each, and grid of every cell of a written library."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise ReportError(f"{path} does not parse: {error}")
    templates = {str(g.args[0]): g for g in library.get_groups("lu_table_template")}
    counts = {}
    for cell in library.get_groups("cell"):
        name = str(cell.args[0])
        template = templates.get(f"delay_{name}")
        if template is None:
            raise ReportError(f"{path}: no delay template of {name}")
        grid = tuple(len(str(template[key][0]).strip('"').split(",")) for key in ("index_1", "index_2"))
        sides, states = 0, 0
        for pin in cell.get_groups("pin"):
            groups = {}
            for timing in pin.get_groups("timing"):
                related = str(timing["related_pin"]).strip('"')
                groups.setdefault(related, []).append("when" in timing)
            for conditions in groups.values():
                sides += sum(conditions)
                states += sum(conditions) or 1
        if states == 0:
            raise ReportError(f"{path}: {name} has no timing group")
        counts[name] = {"side_states": sides, "states": states, "grid": grid}
    if not counts:
        raise ReportError(f"{path} holds no cell")
    return counts


SCALE = {"fF": 1e-15, "pW": 1e-12, "fJ": 1e-15}

TITLES = {
    "capacitance": ("Pin capacitance", "an AC run, small-signal charge over the swing (`decks/pin_ac.sp`), in each "
                                       "side state of the pin's arcs, and the mean over those states"),
    "leakage":     ("Leakage per input state", "a `.op` deck of that state alone (`decks/leak_op.sp`)"),
    "energy":      ("Internal energy at one grid point",
                    "a separate transient whose supply charge is ngspice's `.meas` INTEG (`decks/energy_meas.sp`), "
                    "less the `.op` leakage of the state the edge ends in over the run (`decks/leak_op.sp`) and, on a "
                    "rising output, the load's C V^2"),
}


def power_rows(figures):
    lines = []
    limits = figures["limits"]
    for kind, (title, reference) in TITLES.items():
        lines += [f"### {title}", "",
                  f"The second simulation is {reference}. The limit is {100 * limits[kind]:g} %.", "",
                  "| cell | item | written | second simulation | error | limit | result |",
                  "|---|---|---|---|---|---|---|"]
        for cell in sorted(figures["cells"]):
            for row in figures["cells"][cell][kind]:
                scale = SCALE[row["unit"]]
                error = 100.0 * (row["written"] - row["second"]) / abs(row["second"])
                result = "pass" if abs(error) <= 100 * limits[kind] else "miss"
                lines.append(f"| {cell} | {row['item']} | {row['written'] / scale:.5g} {row['unit']} | "
                             f"{row['second'] / scale:.5g} {row['unit']} | {error:+.3f} % | "
                             f"{100 * limits[kind]:g} % | {result} |")
        lines.append("")
    return lines


def models_lines(points, times, counts):
    lines = ["The table below gives the points that `make models` simulated for each cell over all its arcs,",
             "grid points and probes together, each point being both input edges from their DC states. The whole",
             "run, with the netlists, line stages and formats it also makes, took "
             f"{times['wall']:.0f} s of wall time and {times['cpu']:.0f} s of CPU time "
             f"({times['cpu'] / 60:.0f} CPU-minutes), with a peak memory of {times['memory']:.0f} MB.", "",
             "| cell | grid (slews x loads) | points simulated by make models |", "|---|---|---|"]
    for cell in sorted(counts):
        if cell not in points:
            raise ReportError(f"the make models log has no session of {cell}")
        slews, loads = counts[cell]["grid"]
        lines.append(f"| {cell} | {slews} x {loads} | {points[cell]} |")
    return lines + [""]


def start_lines(spread):
    gap, table, summary = spread
    return ["## 5. Start of each edge", "",
            "Every table value comes from an edge that starts from the DC operating point of the state before it.",
            "The table below gives, per arc at three grid points, how far the delay and slew of an edge that",
            f"starts {1e9 * gap:g} ns after the opposite output edge lie from those of the DC start, in ps and in % of",
            "the DC-start value. The opposite edge counts as ended at its delay crossing plus its whole",
            "lower-to-upper slew time. A negative figure is a faster edge. It is the error a table carries",
            "for an input that toggles fast, a reported figure and no gate. The points are the first, middle and",
            "last point of each cell's committed grid diagonal.", "", *table, "", summary, ""]


def render(report, medians, worst, bench, figures, run, counts, models=None, spread=None):
    checks = report["checks"]
    lines = [
        "# Characterisation report",
        "",
        "Generated by `python3 -m wireladder.reports.report` from signoff's report.json, its",
        "reference CSV, the second simulations of `python3 -m wireladder.verify.figures`"
        + (", the log and time record of `make models`" if models is not None else "")
        + (", the edge starts of `python3 -m wireladder.characterise.spread`" if spread is not None else "")
        + " and the",
        "output of `make bench-char`. Rerun the generator to change it.",
        "",
        "## 1. Run",
        "",
        f"{run}",
        f"The run's verdict was {report['verdict']}. Its arcs check was {checks['arcs']['status']} and its "
        f"reference check {checks['reference']['status']}.",
        "",
        "## 2. Delay and slew per cell",
        "",
        "The kit-median error is the median of |own - kit| / kit over the entries of signoff's",
        "reference CSV for that cell, and its limit is 10 % (extracted netlists). The worst arcs",
        "error is the largest difference between a table value and signoff's fresh ngspice run",
        "among the cell's delay and slew items, and its limit is 5 % or 2 ps, whichever is larger.",
        "An item of a group without `when` is run in every side state. Its delay is held to the",
        "slowest state's, and its slew to the range of the states' slews.",
        "",
        "| cell | kit-median error | limit | entries | worst arcs error | worst arcs difference | limit | item |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for cell in sorted(medians):
        median, count = medians[cell]
        share, ps, item = worst.get(cell, (float("nan"), float("nan"), "none"))
        lines.append(f"| {cell} | {median:.2f} % | 10 % | {count} | {share:.2f} % | {ps:.2f} ps | "
                     f"5 % or 2 ps | `{item}` |")
    figure = report["figures"]
    lines += ["", "signoff's own figures of the run are listed below.", ""]
    for name, value in figure.items():
        lines.append(f"- {name} = {value:.4g}")
    lines += ["", "The table below gives the size of each cell in the written library. A side state is a timing",
              "group with a `when`. Each state of an input, or the input itself where it has no side inputs,",
              "is one ngspice session over the grid, so the points simulated for the tables are states",
              "times grid points, both edges at each point.", "",
              "| cell | side states | sessions | grid (slews x loads) | points simulated |", "|---|---|---|---|---|"]
    for cell in sorted(counts):
        found = counts[cell]
        slews, loads = found["grid"]
        lines.append(f"| {cell} | {found['side_states']} | {found['states']} | {slews} x {loads} | "
                     f"{found['states'] * slews * loads} |")
    if models is not None:
        lines += [""] + models_lines(*models, counts)
    lines += ["", "## 3. Pin capacitance, leakage and internal energy", "",
              "Each written figure is set against a second simulation of the same extracted netlist.",
              "An error is (written - second) / |second|, and a row over its limit is marked miss.", ""]
    lines += power_rows(figures)
    lines += ["## 4. Session benchmark", "",
              "`make bench-char` characterised each cell below on its committed grid with one ngspice session",
              "per arc and with one ngspice process per point, one process at a time, the two modes in turn",
              "as often as the repeats line says.", ""]
    for cell, (ratio, text) in bench.items():
        lines += ["```", *text.strip().splitlines(), "```", "",
                  f"By the fastest run of each mode, one session per arc ran {ratio:.2f} times faster for {cell}.",
                  ""]
    if spread is not None:
        lines += start_lines(spread)
    return "\n".join(lines)


def read_figures(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing; run python3 -m wireladder.verify.figures")
    figures = json.loads(path.read_text())
    for kind in TITLES:
        if kind not in figures.get("limits", {}):
            raise ReportError(f"{path} has no limit for {kind}")
        for cell, rows in figures.get("cells", {}).items():
            if not rows.get(kind):
                raise ReportError(f"{path} has no {kind} figure of {cell}")
    if not figures.get("cells"):
        raise ReportError(f"{path} holds no cell")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wireladder.reports.report")
    parser.add_argument("--signoff", default="build/signoff/wireladder/report.json")
    parser.add_argument("--reference", default="build/signoff/wireladder/models/reference.slow_1p08V_125C.csv")
    parser.add_argument("--bench", default="build/bench_char.txt")
    parser.add_argument("--figures", default="build/figures.json")
    parser.add_argument("--library", default="lib/slow_1p08V_125C/wireladder.lib")
    parser.add_argument("--models-log", help="output of the make models run that wrote the library")
    parser.add_argument("--models-time", help="/usr/bin/time -v record of that run")
    parser.add_argument("--spread", help="output of python3 -m wireladder.characterise.spread")
    parser.add_argument("--run", required=True, help="sentence naming the run")
    parser.add_argument("--out", default="reports/characterisation.md")
    args = parser.parse_args(argv)
    try:
        path = Path(args.signoff)
        if not path.is_file():
            raise ReportError(f"{path} is missing")
        report = json.loads(path.read_text())
        models = None
        if args.models_log or args.models_time:
            models = (points_per_cell(args.models_log or ""), run_times(args.models_time or ""))
        spread = spread_lines(args.spread) if args.spread else None
        text = render(report, kit_medians(args.reference), worst_arcs(report), bench_blocks(args.bench),
                      read_figures(args.figures), args.run, library_counts(args.library), models, spread)
    except (ReportError, RunLogError, SpreadError, KeyError, ValueError) as error:
        print(f"report: {error}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
