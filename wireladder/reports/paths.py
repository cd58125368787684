# ============================================================================
# paths.py  Report of the paths bench from its results file
# ============================================================================

import argparse
import json
import sys
import tomllib
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[2]
RESULTS = ROOT / "build" / "benches" / "paths" / "paths.json"
CONFIG  = ROOT / "signoff" / "wireladder.toml"
OUT     = ROOT / "reports" / "paths.md"

CASES = ("quiet", "against", "with")
EDGES = ("rise", "fall")
FILES = (("against", "rise"), ("against", "fall"), ("with", "rise"), ("with", "fall"))

CASE_WORDS = {"quiet":   "The quiet neighbour gives these arrivals.",
              "against": "The neighbour switching against the path gives these arrivals.",
              "with":    "The neighbour switching with the path gives these arrivals."}


class ReportError(Exception):
    pass


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def read_results(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"results {path} are missing; run the paths bench first")
    try:
        found = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ReportError(f"results {path} are garbled: {error}") from None
    for key in ("run", "modules", "rows", "figures", "missed", "runs"):
        if key not in found:
            raise ReportError(f"results {path} hold no {key}")
    for row in found["rows"]:
        if row.get("module") not in found["modules"] or row.get("case") not in CASES:
            raise ReportError(f"results {path}: a row names module {row.get('module')!r} and case "
                              f"{row.get('case')!r}")
    for module in found["modules"]:
        cases = sorted(r["case"] for r in found["rows"] if r["module"] == module)
        if cases != sorted(CASES):
            raise ReportError(f"results {path}: {module} has rows of {', '.join(cases) or 'no case'}")
    return found


def read_rows(config):
    """Limits of every spec row on a figure of the paths bench."""
    try:
        data = tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ReportError(f"configuration {config} cannot be read: {error}") from None
    found = {}
    for spec in data.get("spec", []):
        bench, _, figure = str(spec.get("figure", "")).partition(".")
        if bench == "paths":
            found[figure] = (spec["name"], spec.get("min"), spec.get("max"))
    if not found:
        raise ReportError(f"configuration {config} has no row on a figure of the paths bench")
    return found


# ----------------------------------------------------------------------------
# Sections
# ----------------------------------------------------------------------------

def run_section(run, runs):
    if run.get("commit") is None:
        raise ReportError("the results name no commit, since git did not answer in the bench's run")
    who = "by signoff as its `paths` bench" if run["by_signoff"] else "alone, outside signoff"
    tree = f"commit {run['commit']}" + (" with changes not committed" if run["changed"] else "")
    return [f"The figures come from `{run['command']}`, run {who} on the tree of {tree}. The run made {runs} "
            f"ngspice runs with {run['workers']} worker{'s' if run['workers'] != 1 else ''} in {run['wall_s']} s "
            f"of wall time and {run['processor_s']} s of processor time. `make paths-report` wrote this file from "
            f"that run's `build/benches/paths/paths.json`."]


def design_section(modules):
    rows = [[name, found["line"], found["driver"], found["receiver"], found["neighbour"]]
            for name, found in modules.items()]
    return [
        "The path design `tests/cases/pair_paths.v` holds one module for each pair of paths. In each module a "
        "launch sg13g2_inv_2 drives the path's driver, the driver drives one conductor of the 5 mm paper pair, "
        "and a receiving cell takes its far end. The receiver's output is the endpoint `out_path`, and an "
        "sg13g2_inv_2 sink loads it. The other conductor carries the neighbour, built the same way with a launch "
        "sg13g2_inv_2, its own driver and an sg13g2_inv_2 receiver. Side inputs are tied to constants, so "
        "OpenSTA takes the timing group whose `when` holds. Net names are `aggressor` and `victim`, as in "
        "`line.spef`.",
        "",
        "The table below lists the modules. Each of the six cells drives a line in one path and receives a line "
        "in another. pair_strong is the stronger neighbour of design review R10.",
        "",
    ] + table(["module", "path line", "driver", "receiver", "neighbour driver"], rows)


METHOD = [
    "`benches/paths.py` solves, fits and cascades paper_pair into `build/benches/paths/`, and writes for each "
    "module the quiet `line.spef` and the four decoupled files `line_against_rise.spef`, "
    "`line_against_fall.spef`, `line_with_rise.spef` and `line_with_fall.spef` with the writer that `make "
    "formats` uses. `tcl/paths.tcl` sets a transition of 0.12 ns at every primary input, adds no load beyond "
    "the cells' pins and prints the arrival and slew of every stage pin for both edges.",
    "",
    "OpenSTA first times each module quiet, reading `line.spef` with `-keep_capacitive_coupling "
    "-coupling_reduction_factor 1`. The slew of each line on each edge is the mean of the slews at its driver's "
    "output and its receiver's input in that run. For each switching case and each edge of the path's line, "
    "the factor of a line is k = 1 + min(2, t_v / t_a) against the path and k = 1 - min(2, t_v / t_a) with it, "
    "t_v being that line's slew and t_a the other line's slew on the edge it makes in that case (architecture "
    "7.1). Every Cm is written as two grounded capacitors, k Cm on each line's node with that line's own k. "
    "OpenSTA then reads each decoupled file without `-keep_capacitive_coupling`, once per file, and the "
    "arrival of each endpoint edge is read from the file of the line edge beneath it. Every stage's input slew "
    "and load must lie inside its written tables in every run, or the bench stops.",
    "",
    "ngspice runs each module from `decks/paths.sp` with every cell as its extracted netlist and the full "
    "`ladder.sp` of the same cell.json. The path input rises and then falls, with a ramp of 0.12 ns between "
    "20 % and 80 %. In the quiet case the neighbour input holds still. Against the path the neighbour line "
    "moves the other way, and with the path it moves the same way. The neighbour input is placed so that the "
    "two lines' near ends would cross 50 % a chosen offset apart if each switched alone, by OpenSTA's quiet "
    "arrivals. The offsets are -1 to +1 in steps of 0.25 of the slower line's slew. The figure of each edge "
    "is the latest ngspice arrival over the offsets against the path and the earliest with it. The arrival "
    "is the last 50 % crossing of `out_path` after the input's 50 % crossing. Each line's far end and the "
    "endpoint must lie within 2 % of their rail before the next edge.",
]


def factor_section(modules):
    rows = []
    for name, found in modules.items():
        line = found["line"]
        other = next(net for net in (n.split()[0] for n in found["slews"]) if net != line)
        slews = [f"{found['slews'][f'{net} {edge}']:.4f}" for net in (line, other) for edge in EDGES]
        factors = [f"{found['factors'][f'{case} {edge}'][line]:+.3f} / {found['factors'][f'{case} {edge}'][other]:+.3f}"
                   for case, edge in FILES]
        rows.append([name] + slews + factors)
    header = ["module", "path rise", "path fall", "neighbour rise", "neighbour fall"] + \
             [f"`line_{case}_{edge}`" for case, edge in FILES]
    return [
        "The table below gives each line's slew in the quiet run in ns, and the factors of each decoupled file "
        "as k of the path's line over k of the neighbour's line. The file is named by the edge of the path's "
        "line.",
        "",
    ] + table(header, rows)


def result_section(rows):
    lines = ["Each table gives the arrival at `out_path` by the endpoint's edge, the edge of the path's line "
             "beneath it, the path line's factor k of the file read, and the error (OpenSTA - ngspice) / "
             "ngspice. The offset is that of the worst ngspice arrival."]
    for case in CASES:
        found = []
        for row in (r for r in rows if r["case"] == case):
            for edge in EDGES:
                sta, spice = row["opensta"][edge], row["ngspice"][edge]
                offset = row["offset"][edge] if isinstance(row["offset"], dict) else row["offset"]
                found.append([row["module"], edge, row["line_edge"][edge], f"{row['factor'][edge]:+.3f}",
                              f"{sta * 1e9:.4f} ns", f"{spice * 1e9:.4f} ns", f"{100 * (sta - spice) / spice:+.2f} %",
                              "" if case == "quiet" else f"{offset:+g}"])
        lines += ["", CASE_WORDS[case], ""]
        # the with case is read for hold, so its table names the analysis the bench ran
        error = "error (max analysis)" if case == "with" else "error"
        lines += table(["module", "endpoint edge", "line edge", "k", "OpenSTA", "ngspice", error, "offset"], found)
    return lines


def figure_section(printed, limits, missed):
    rows = []
    for name, value in printed.items():
        if name in limits:
            row, low, high = limits[name]
            bound = f"{low:g} to {high:g} %" if low is not None else f"at most {high:g} %"
            rows.append([name, f"{value:.4g} %", f"`{row}`, {bound}"])
        elif name.startswith("missed_"):
            rows.append([name, f"{value:.4g} %", "no row, listed in signoff/pending"])
        else:
            rows.append([name, f"{value:.4g} %", "no row"])
    lines = [
        "The bench prints the figures below. Those with a row are judged by signoff's spec check against the "
        "limit given. Each case's row takes the worst error over both edges of every pairing that "
        "`signoff/pending` does not list as a miss. against_optimistic_pct is the most optimistic error of "
        "the case against, (ngspice - OpenSTA) / ngspice over every pairing and edge, listed ones included, "
        "and is negative where OpenSTA is slower on every edge. spef_capacitance_error_pct is the worst "
        "difference between each net's total capacitance in every SPEF the bench wrote and Cox + k Cm of its "
        "cell.json times the length.",
        "",
    ] + table(["figure", "value", "row"], rows)
    if missed:
        named = " and ".join(f"{pair.split()[0]} ({pair.split()[1]})" for pair in missed)
        lines += ["", f"The pairings {named} stand in `signoff/pending` with their errors. A listed "
                  "pairing that meets 10 % again stops the bench, so the list holds misses alone."]
    else:
        lines += ["", "No pairing is listed as a miss, so every row holds every pairing."]
    return lines


LIMITS = [
    "The arrivals of the switching cases depend on the alignment of the two lines, and the bench takes the "
    "worst of nine offsets. A worst alignment between the grid's points is not searched. The factor rule is a "
    "first design. It counts the neighbour's swing within half the victim's slew at the worst alignment, "
    "from the two lines' slews alone and as if both waveforms were ramps, so a pairing can still miss where "
    "the waveforms are far from ramps.",
]


FORMATS = [
    "`make formats` writes, for each module of `tests/cases/pair_paths.v`, a folder in `build/paths/` with "
    "`line.spef`, the four decoupled files and the module's SDF. The tests below read them back.",
    "",
] + table(["test", "check"], [
    ["`tests/test_formats.py::test_opensta_reads_liberty_and_every_spef`",
     "OpenSTA reads each written Liberty with every module's five SPEF files, with no warning, no error and no "
     "unparsed log line"],
    ["`tests/test_formats.py::test_sdf_read_back_gives_the_same_arrivals`",
     "the SDF of each module, read with `read_sdf` and no SPEF, gives every arrival within 0.1 % of the SPEF "
     "timing"],
    ["`tests/test_coupling.py::test_opensta_reads_a_negative_part_exactly`",
     "a decoupled file with k = -1, -0.5 and 0 on the victim reads with no warning, its wire capacitance is "
     "Cox + k Cm within the 1e-6 pF that OpenSTA prints, and the arrival grows with k"],
    ["`tests/test_coupling.py::test_decoupled_total_of_each_net_by_hand`",
     "each net's total capacitance in a decoupled file equals (Cox + k Cm) times the length from cell.json"],
    ["`tests/test_paths.py::test_factor_two_adds_exactly_cm`",
     "with `-keep_capacitive_coupling`, each net's wire capacitance at factor 2 less that at factor 1 "
     "equals its Cm in the SPEF"],
    ["`tests/test_paths.py::test_arrival_is_the_sum_of_table_lookups`",
     "the arrival of pair_a21oi_1 with each line lumped equals the sum of its three stages' table lookups within "
     "1 %, on both edges"],
])


def render(results, limits):
    lines = ["# Whole paths, OpenSTA against ngspice", "",
             "Generated by `make paths-report` (`python3 -m wireladder.reports.paths`) from the results of the "
             "paths bench. Rerun the bench and the generator to change it.", "",
             "## 1. Run", ""]
    lines += run_section(results["run"], results["runs"])
    lines += ["", "## 2. Design", ""] + design_section(results["modules"])
    lines += ["", "## 3. Method", ""] + METHOD
    lines += ["", "## 4. Coupling factors", ""] + factor_section(results["modules"])
    lines += ["", "## 5. Arrivals", ""] + result_section(results["rows"])
    lines += ["", "## 6. Figures", ""] + figure_section(results["figures"], limits, results["missed"])
    lines += ["", "## 7. Limits of the method", ""] + LIMITS
    lines += ["", "## 8. Formats read back", ""] + FORMATS
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wireladder.reports.paths")
    parser.add_argument("--results", default=str(RESULTS))
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args(argv)
    try:
        results, limits = read_results(args.results), read_rows(args.config)
        text = render(results, limits)
    except ReportError as error:
        print(f"paths report: {error}", file=sys.stderr)
        return 1
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        print(f"paths report: results {args.results} are garbled: {error!r}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(f"written to {args.out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
