# ============================================================================
# paths.py  Whole paths of the pair design, OpenSTA against ngspice
# ============================================================================

import json
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from string import Template

import numpy as np
from liberty.parser import parse_liberty

from ..characterise.kit import model_lines, read_limits
from ..characterise.session import subckt_ports
from ..writers.spef import Decoupling
from .coupling import SWITCHING, edge_factors, line_slews
from .design import chain_levels, functions_of, module_spef, pairs, read_design, spice_instances
from ..tools import RunError, read_table, run
from ..writers.spice import port_nodes
from .lookup import inside, read_arcs, stage_arc
from .nets import read_spef
from .sta_paths import timed

ROOT  = Path(__file__).resolve().parents[2]
DECKS = ROOT / "decks"

# Primary input slew, ns, off the written slew index
INPUT_TRANSITION = 0.12

# Neighbour cases, the switching ones timed from decoupled SPEF
CASES        = ("quiet",) + SWITCHING
QUIET_FACTOR = 1.0

# buf_8 neighbour beside a nand2_1 path (design review R10)
STRONG_MODULE = "pair_strong"

# Neighbour's near-end crossing after the path's, in the slower line's slew
OFFSETS         = (-1.0, -0.75, -0.5, -0.25, 0.0, 0.25, 0.5, 0.75, 1.0)

# Window of one edge, from OpenSTA's slowest arrival and line slew
SETTLE_LEAD     = 1.0e-9
SETTLE_ARRIVAL  = 1.5
SETTLE_SLEW     = 3.0
LEAD            = 0.5e-9
LARGEST_STEP    = 20e-12
PRINT_STEP      = 1e-12

# A line and an endpoint sit this close to their rail before the next edge
SETTLED         = 0.02


class PathError(Exception):
    pass


@dataclass
class Setting:
    liberty:  Path
    design:   Path
    netlists: Path
    limits:   Path
    corner:   str


# ----------------------------------------------------------------------------
# Library facts
# ----------------------------------------------------------------------------

def thresholds(liberty):
    library = parse_liberty(Path(liberty).read_text())

    def value(name):
        found = library[name]
        if found is None:
            raise PathError(f"Liberty {liberty} has no {name}")
        return float(found)
    low, high = value("slew_lower_threshold_pct_rise"), value("slew_upper_threshold_pct_rise")
    if (value("slew_lower_threshold_pct_fall"), value("slew_upper_threshold_pct_fall")) != (low, high):
        raise PathError(f"Liberty {liberty}: rise and fall slew thresholds differ")
    middle = {value(f"{kind}_threshold_pct_{edge}") for kind in ("input", "output") for edge in ("rise", "fall")}
    if len(middle) != 1:
        raise PathError(f"Liberty {liberty}: delay thresholds differ between edges or pins")
    return {"low": low / 100, "high": high / 100, "middle": middle.pop() / 100,
            "derate": value("slew_derate_from_library")}


def pin_caps(liberty):
    library = parse_liberty(Path(liberty).read_text())
    caps = {}
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            if pin["capacitance"] is not None:
                caps[(str(cell.args[0]).strip('"'), str(pin.args[0]).strip('"'))] = float(pin["capacitance"])
    return caps


def output_pins(liberty):
    library = parse_liberty(Path(liberty).read_text())
    found = {}
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            if str(pin["direction"]) == "output":
                found[str(cell.args[0]).strip('"')] = str(pin.args[0]).strip('"')
    return found


# ----------------------------------------------------------------------------
# Stages and lines of each pair
# ----------------------------------------------------------------------------

def stage_pins(pair, outputs):
    pins = []
    for item in pair.path + pair.beside:
        pins += [f"{item.instance}/{item.input}", f"{item.instance}/{outputs[item.cell]}"]
    return pins


def line_ends(pair, outputs):
    """Driver output and receiver input of each line."""
    return {net: (f"{chain[1].instance}/{outputs[chain[1].cell]}", f"{chain[2].instance}/{chain[2].input}")
            for net, chain in ((pair.line, pair.path), (pair.neighbour, pair.beside))}


def line_edge(pair, functions, endpoint_edge):
    """Edge of the path's line under an edge of its endpoint."""
    for level in (0, 1):
        levels = chain_levels(pair.path, functions, level)
        if ("rise" if levels[2] else "fall") == endpoint_edge:
            return "rise" if levels[1] else "fall"
    raise PathError(f"{pair.module}: no input level gives a {endpoint_edge} edge at the endpoint")


def run_label(key):
    return key if isinstance(key, str) else " ".join(key)


# ----------------------------------------------------------------------------
# OpenSTA side
# ----------------------------------------------------------------------------

def module_runs(liberty, design, pair, module, cell, length, cells, folder):
    """The quiet run from line.spef, then one run for each decoupled file of its line slews."""
    outputs = output_pins(liberty)
    pins = stage_pins(pair, outputs)
    lines = [pair.line, pair.neighbour]
    quiet = module_spef(cell, length, cells, module, liberty, folder)
    spefs = {"quiet": quiet}
    timings = {"quiet": timed(liberty, design, pair.module, pins, lines, INPUT_TRANSITION, spef=quiet,
                              factor=QUIET_FACTOR)}
    slews = line_slews(timings["quiet"].slew, line_ends(pair, outputs))
    factors = edge_factors(slews, pair.line, pair.neighbour)
    for (case, edge), found in factors.items():
        spef = module_spef(cell, length, cells, module, liberty, folder, Decoupling(case, edge, pair.line, found))
        spefs[(case, edge)] = spef
        timings[(case, edge)] = timed(liberty, design, pair.module, pins, lines, INPUT_TRANSITION, spef=spef,
                                      factor=None)
    return {"timings": timings, "factors": factors, "slews": slews, "spefs": spefs}


def sta_runs(setting, cell, length, cells, folder, pairs_found):
    modules = read_design(setting.design)
    return {pair.module: module_runs(setting.liberty, setting.design, pair, modules[pair.module], cell, length,
                                     cells, Path(folder) / "spef")
            for pair in pairs_found}


def table_misses(setting, pairs_found, sta):
    """Each timed stage's input slew and load held to its written table."""
    arcs = read_arcs(setting.liberty)
    caps = pin_caps(setting.liberty)
    modules = read_design(setting.design)
    misses = []
    for pair in pairs_found:
        end = pair.path[2]
        sinks = [(i.cell, pin) for i in modules[pair.module].instances.values() if i.name != end.instance
                 for pin, net in i.pins.items() if net == "out_path"]
        end_load = sum(caps[s] for s in sinks)
        for key, timing in sta[pair.module]["timings"].items():
            chain = pair.path
            for position, item in enumerate(chain):
                arc = stage_arc(arcs, item.cell, item.input, item.ties)
                if position == 1:
                    load = timing.nets[pair.line]["total"]
                elif position == 0:
                    load = caps[(chain[1].cell, chain[1].input)]
                else:
                    load = end_load
                for edge in ("rise", "fall"):
                    slew = timing.slew[(f"{item.instance}/{item.input}", edge)]
                    for kind in ("cell_rise", "cell_fall"):
                        if not inside(arc.tables[kind], slew, load):
                            misses.append(f"{pair.module} {run_label(key)}: {item.instance} ({item.cell}) at "
                                          f"slew {slew:g} ns and load {load:g} pF lies outside its table")
    return sorted(set(misses))


# ----------------------------------------------------------------------------
# ngspice side
# ----------------------------------------------------------------------------

def ramp(t50, rising, vdd, full):
    low, high = (0.0, vdd) if rising else (vdd, 0.0)
    return [(t50 - full / 2, low), (t50 + full / 2, high)]


def edge_plan(pair, functions, case, timing, shape, offset=0.0):
    """Input edges of path and neighbour, the near ends crossing together by OpenSTA's arrivals."""
    path_low = chain_levels(pair.path, functions, 0)
    path_high = chain_levels(pair.path, functions, 1)
    if path_low == path_high or any(a == b for a, b in zip(path_low, path_high)):
        raise PathError(f"{pair.module}: the path input does not move every stage")
    line_start = path_low[1]
    plan = {"path_start": 0, "line_start": line_start, "out_start": path_low[2]}
    neighbour_levels = {level: chain_levels(pair.beside, functions, level)[1] for level in (0, 1)}
    if neighbour_levels[0] == neighbour_levels[1]:
        raise PathError(f"{pair.module}: the neighbour input does not move its line")
    if case == "quiet":
        plan["neighbour_start"], plan["neighbour_moves"] = 0, False
        return plan
    target = (1 - line_start) if case == "against" else line_start
    start = 0 if neighbour_levels[0] == target else 1
    plan["neighbour_start"], plan["neighbour_moves"] = start, True
    driver = f"{pair.path[1].instance}/{shape['outputs'][pair.path[1].cell]}"
    other = f"{pair.beside[1].instance}/{shape['outputs'][pair.beside[1].cell]}"
    shifts = []
    for step in (0, 1):
        path_edge = "rise" if (line_start if step else 1 - line_start) else "fall"
        nb_level = neighbour_levels[start if step else 1 - start]
        nb_edge = "rise" if nb_level else "fall"
        slower = max(timing.slew[(driver, path_edge)], timing.slew[(other, nb_edge)])
        shifts.append(timing.arrival[(driver, path_edge)] - timing.arrival[(other, nb_edge)] + offset * slower)
    plan["shifts"] = [s * 1e-9 for s in shifts]
    return plan


def waveform(start, times, vdd, full):
    points, level = [(0.0, vdd * start)], start
    for t50 in times:
        points += ramp(t50, level == 0, vdd, full)
        level = 1 - level
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in points)


def render_deck(setting, pair, case, plan, window, ladder, names, vdd, temp, kit, corner):
    netlists = sorted({i.cell for i in pair.path + pair.beside} | {"sg13g2_inv_2"})
    ports = {c: subckt_ports(Path(setting.netlists) / f"{c}.spice", c) for c in netlists}
    name, nodes = port_nodes(ladder, names)
    module = read_design(setting.design)[pair.module]
    rows = spice_instances(module, ports, output_pins(setting.liberty), [pair.line, pair.neighbour],
                           (name, [n if n != "ground" else "0" for n in nodes]))
    first, second = window["first"], window["second"]
    path_edges = waveform(plan["path_start"], [first, second], vdd, window["full"])
    if plan["neighbour_moves"]:
        times = [first + plan["shifts"][0], second + plan["shifts"][1]]
        neighbour_edges = waveform(plan["neighbour_start"], times, vdd, window["full"])
    else:
        neighbour_edges = waveform(plan["neighbour_start"], [], vdd, window["full"])
    vectors = ["in_path", "out_path", "in_neighbour", f"{pair.line}_near", f"{pair.line}_far",
               f"{pair.neighbour}_near", f"{pair.neighbour}_far"]
    deck = Template((DECKS / "paths.sp").read_text()).substitute(
        module          = pair.module,
        case            = case,
        models          = model_lines(kit, corner),
        netlists        = "\n".join(f".include {(Path(setting.netlists) / f'{c}.spice').resolve()}"
                                    for c in netlists),
        ladder          = Path(ladder).resolve(),
        temp            = f"{temp:g}",
        vdd             = f"{vdd:g}",
        path_edges      = path_edges,
        neighbour_edges = neighbour_edges,
        instances       = "\n".join(rows),
        step            = f"{PRINT_STEP:g}",
        stop            = f"{window['stop']:.6e}",
        largest         = f"{LARGEST_STEP:g}",
        table           = "paths.txt",
        vectors         = " ".join(f"v({v})" for v in vectors),
    )
    return deck, vectors


def run_deck(folder, deck, kit):
    return run(folder, deck, "paths.sp", kit)


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def crossings(time, value, level, rising):
    above = value >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    found = []
    for k in index:
        if bool(above[k + 1]) != rising:
            continue
        t0, t1, v0, v1 = time[k], time[k + 1], value[k], value[k + 1]
        found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return found


def measure(table, vectors, plan, window, vdd, middle):
    time = table[:, 0]
    column = {name: table[:, k + 1] for k, name in enumerate(vectors)}
    # the second edge starts with whichever input moves first
    lead = min(plan["shifts"][1], 0.0) if plan["neighbour_moves"] else 0.0
    middle_time = window["second"] + lead - window["full"]
    bounds = [(0.0, middle_time), (middle_time, window["stop"])]
    arrivals = {}
    for step, (start, end) in enumerate(bounds):
        inside = (time >= start) & (time <= end)
        t, vin, vout = time[inside], column["in_path"][inside], column["out_path"][inside]
        in_rises = (plan["path_start"] == 0) == (step == 0)
        out_rises = (plan["out_start"] == 0) == (step == 0)
        start_cross = crossings(t, vin, middle * vdd, in_rises)
        end_cross = crossings(t, vout, middle * vdd, out_rises)
        if len(start_cross) != 1 or not end_cross:
            raise PathError(f"edge {step + 1}: input crossed {len(start_cross)} times and output "
                            f"{len(end_cross)} times, not once and at least once")
        # the last crossing is taken, after any glitch of the coupled edge
        arrivals["rise" if out_rises else "fall"] = end_cross[-1] - start_cross[0]
        for name, rises in (("out_path", out_rises),
                            (vectors[4], (plan["line_start"] == 0) == (step == 0))):
            final = column[name][inside][-1]
            rail = vdd if rises else 0.0
            if abs(final - rail) > SETTLED * vdd:
                raise PathError(f"edge {step + 1}: {name} ends the window at {final:.4g} V, "
                                f"not within {SETTLED:.0%} of {rail:g} V")
    return arrivals


# ----------------------------------------------------------------------------
# One pair in one case
# ----------------------------------------------------------------------------

def window_of(timings, pair, outputs, transition, thresholds_found):
    driver = f"{pair.path[1].instance}/{outputs[pair.path[1].cell]}"
    endpoint = f"{pair.path[2].instance}/{outputs[pair.path[2].cell]}"
    arrival = max(t.arrival[(endpoint, e)] for t in timings.values() for e in ("rise", "fall")) * 1e-9
    other = f"{pair.beside[1].instance}/{outputs[pair.beside[1].cell]}"
    slew = max(t.slew[(pin, e)] for t in timings.values() for e in ("rise", "fall") for pin in (driver, other)) * 1e-9
    shift = (max(abs(t.arrival[(pin, e)]) for t in timings.values() for e in ("rise", "fall")
                 for pin in (driver, other)) * 1e-9 + max(abs(o) for o in OFFSETS) * slew)
    full = transition * 1e-9 * thresholds_found["derate"] / (thresholds_found["high"] - thresholds_found["low"])
    settle = SETTLE_LEAD + SETTLE_ARRIVAL * arrival + SETTLE_SLEW * slew
    first = LEAD + shift + full
    second = first + settle + shift
    return {"full": full, "first": first, "second": second, "stop": second + settle}


def sta_arrivals(pair, case, runs, functions, endpoint):
    """OpenSTA's arrival and the line's factor of each endpoint edge, from the run of its line edge."""
    arrivals, factors, edges = {}, {}, {}
    for edge in ("rise", "fall"):
        edges[edge] = line_edge(pair, functions, edge)
        key = "quiet" if case == "quiet" else (case, edges[edge])
        if key not in runs["timings"]:
            raise PathError(f"{pair.module}: no OpenSTA run of {run_label(key)}")
        arrivals[edge] = runs["timings"][key].arrival[(endpoint, edge)] * 1e-9
        factors[edge] = QUIET_FACTOR if case == "quiet" else runs["factors"][key][pair.line]
    return arrivals, factors, edges


def pair_case(setting, pair, case, sta, ladder, folder, kit, corner, functions, shape, offset=0.0):
    runs = sta[pair.module]
    # lines aligned where each would cross alone, so by the quiet arrivals
    plan = edge_plan(pair, functions, case, runs["timings"]["quiet"], shape, offset)
    window = window_of(runs["timings"], pair, shape["outputs"], INPUT_TRANSITION, shape["thresholds"])
    deck, vectors = render_deck(setting, pair, case, plan, window, ladder, shape["names"], corner.vdd,
                                corner.temp, kit, corner)
    run_folder = Path(folder) / "runs" / f"{pair.module}_{case}" / f"offset{OFFSETS.index(offset)}"
    run_deck(run_folder, deck, kit)
    table = read_table(run_folder / "paths.txt", 1 + len(vectors))
    try:
        spice = measure(table, vectors, plan, window, corner.vdd, shape["thresholds"]["middle"])
    except PathError as error:
        raise PathError(f"{pair.module} {case}: {error}; run {run_folder}") from None
    endpoint = f"{pair.path[2].instance}/{shape['outputs'][pair.path[2].cell]}"
    opensta, factors, edges = sta_arrivals(pair, case, runs, functions, endpoint)
    (run_folder / "paths.txt").unlink()
    return {"module": pair.module, "case": case, "factor": factors, "line_edge": edges,
            "offset": offset, "opensta": opensta, "ngspice": spice}


def worst_offset(runs):
    """Per edge, the latest arrival against the path and the earliest with it."""
    case = runs[0]["case"]
    pick = min if case == "with" else max
    spice, offsets = {}, {}
    for edge in ("rise", "fall"):
        chosen = pick(runs, key=lambda r: r["ngspice"][edge])
        spice[edge], offsets[edge] = chosen["ngspice"][edge], chosen["offset"]
    return {**runs[0], "ngspice": spice, "offset": offsets}


def run_pairs(setting, cell, length, cells, ladder, folder, workers):
    kit, corners, _ = read_limits(setting.limits)
    if setting.corner not in corners:
        raise PathError(f"corner {setting.corner} is not in {setting.limits}")
    corner = corners[setting.corner]
    found = pairs(setting.design, setting.liberty, list(cell["names"]))
    sta = sta_runs(setting, cell, length, cells, folder, found)
    misses = table_misses(setting, found, sta)
    if misses:
        raise PathError("; ".join(misses[:5]))
    shape = {"outputs": output_pins(setting.liberty), "thresholds": thresholds(setting.liberty),
             "names": list(cell["names"])}
    functions = functions_of(setting.liberty)
    jobs = [(pair, case, offset) for pair in found for case in CASES
            for offset in (OFFSETS if case != "quiet" else (0.0,))]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(pair_case, setting, pair, case, sta, ladder, folder, kit, corner, functions, shape,
                               offset)
                   for pair, case, offset in jobs]
        runs = [future.result() for future in futures]
    rows = []
    for pair in found:
        for case in CASES:
            rows.append(worst_offset([r for r in runs if r["module"] == pair.module and r["case"] == case]))
    return found, sta, rows, runs


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def error(row, edge):
    return (row["opensta"][edge] - row["ngspice"][edge]) / row["ngspice"][edge]


# Specification limit of a path, per neighbour case
PATH_LIMIT = 0.10


# A row of signoff/pending that lists a pairing as a miss of the paths rows
MISSED = re.compile(r"^plan:paths:(\w+):(\w+)\s+(.*)$")
ERROR  = re.compile(r"-?[0-9]+(?:\.[0-9]+)? %")


def read_missed(path, modules):
    """Pairings that signoff/pending lists by name, each with its error, as misses of their row."""
    path = Path(path)
    if not path.is_file():
        raise PathError(f"pending list {path} is missing")
    found = set()
    for number, line in enumerate(path.read_text().splitlines(), 1):
        key = line.split(maxsplit=1)[0] if line.strip() else ""
        if not key.startswith("plan:paths:") or key.count(":") != 3:
            continue
        matched = MISSED.match(line)
        if not matched:
            raise PathError(f"{path} line {number} is not plan:paths:MODULE:CASE with a reason")
        module, case, reason = matched.groups()
        if module not in modules:
            raise PathError(f"{path} line {number}: {module} is not a module of the path design")
        if case not in CASES:
            raise PathError(f"{path} line {number}: {module} names case {case!r}, not one of {', '.join(CASES)}")
        if not ERROR.search(reason):
            raise PathError(f"{path} line {number}: {module} {case} gives no error in %")
        found.add((module, case))
    return found


def figures(rows, missed=frozenset()):
    """Worst relative error of each case and edge, over the pairings not listed as misses.

    A listed pairing is printed on its own and must still miss the limit, so
    that one that passes again goes back into its row."""
    found = {}
    for module, case in sorted(missed):
        kept = [r for r in rows if r["module"] == module and r["case"] == case]
        if not kept:
            raise PathError(f"listed miss {module} {case} was not run")
        value = max(abs(error(r, edge)) for r in kept for edge in ("rise", "fall"))
        if value <= PATH_LIMIT:
            raise PathError(f"listed miss {module} {case} now meets the limit at {100 * value:.2f} %; "
                            f"take its row out of signoff/pending")
        found[f"missed_{module}_{case}_error_pct"] = 100 * value
    for case in CASES:
        chosen = [r for r in rows if r["case"] == case and (r["module"], case) not in missed]
        if not chosen:
            raise PathError(f"no pairing of case {case} is left in its row")
        for edge in ("rise", "fall"):
            found[f"{case}_{edge}_error_pct"] = 100 * max(abs(error(r, edge)) for r in chosen)
        found[f"{case}_error_pct"] = max(found[f"{case}_{edge}_error_pct"] for edge in ("rise", "fall"))
        if case == "against":
            every = [r for r in rows if r["case"] == case]
            found["against_optimistic_pct"] = 100 * max(-error(r, e) for r in every for e in ("rise", "fall"))
    strong = [r for r in rows if r["module"] == STRONG_MODULE and r["case"] == "against"]
    if not strong:
        raise PathError(f"{STRONG_MODULE} was not run against its neighbour")
    found["strong_against_error_pct"] = 100 * max(abs(error(r, e)) for r in strong for e in ("rise", "fall"))
    found["strong_against_fast_pct"] = 100 * max(-error(r, e) for r in strong for e in ("rise", "fall"))
    return found


def capacitance_error(spef, cell, length, factors=None):
    """Worst error of each net's total SPEF capacitance against Cox + k Cm of cell.json times the length."""
    written = read_spef(spef)
    names = list(cell["names"])
    worst = 0.0
    for index, net in enumerate(names):
        if net not in written:
            raise PathError(f"{spef} has no net {net}")
        if factors is not None and net not in factors:
            raise PathError(f"no coupling factor for net {net} of {spef}")
        factor = 1.0 if factors is None else factors[net]
        total = written[net].ground + sum(written[net].coupling.values())
        expected = (cell["shunt"][f"Cox{index + 1}"] + factor * cell["shunt"]["Cm"] * (len(names) - 1)) * length
        worst = max(worst, abs(total - expected) / expected)
    return 100 * worst


def spef_error(cell, length, sta):
    """Worst capacitance error over every module's line.spef and decoupled files."""
    worst = 0.0
    for runs in sta.values():
        for key, spef in runs["spefs"].items():
            worst = max(worst, capacitance_error(spef, cell, length, None if key == "quiet" else runs["factors"][key]))
    return worst


def results(found, sta, rows, runs, printed, missed):
    """Everything the report of the bench needs, as JSON."""
    modules = {}
    for pair in found:
        own = sta[pair.module]
        modules[pair.module] = {
            "driver":    pair.path[1].cell,
            "receiver":  pair.path[2].cell,
            "neighbour": pair.beside[1].cell,
            "line":      pair.line,
            "slews":     {f"{net} {edge}": value for (net, edge), value in own["slews"].items()},
            "factors":   {run_label(key): value for key, value in own["factors"].items()},
        }
    return {"modules": modules, "rows": rows, "runs": len(runs), "figures": printed,
            "missed": sorted(f"{module} {case}" for module, case in missed)}


def write_results(path, found):
    Path(path).write_text(json.dumps(found, indent=1))
