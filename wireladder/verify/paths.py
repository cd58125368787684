# ============================================================================
# paths.py  Whole paths of the pair design, OpenSTA against ngspice
# ============================================================================

import json
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from string import Template

import numpy as np
from liberty.parser import parse_liberty

from ..characterise.kit import model_lines, read_limits
from ..characterise.session import subckt_ports
from .design import chain_levels, functions_of, module_spef, pairs, read_design, spice_instances
from ..tools import RunError, read_table, run
from ..writers.spice import port_nodes
from .lookup import inside, no_stronger, read_arcs, resistance, stage_arc
from .nets import read_spef
from .sta_paths import timed

ROOT  = Path(__file__).resolve().parents[2]
DECKS = ROOT / "decks"

# Primary input slew, ns, off the written slew index
INPUT_TRANSITION = 0.12

# Coupling factor of each neighbour case, and for a stronger neighbour
FACTORS        = {"quiet": 1.0, "against": 2.0, "with": 0.0}
STRONG_FACTORS = {"quiet": 1.0, "against": 3.0, "with": 0.0}
CASES          = tuple(FACTORS)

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
# Roles of each pair
# ----------------------------------------------------------------------------

def pair_roles(setting, lines):
    """Pairs of the design, each marked strong where its neighbour outdrives its driver."""
    arcs = read_arcs(setting.liberty)
    found = []
    for pair in pairs(setting.design, setting.liberty, lines):
        driver, neighbour = pair.path[1], pair.beside[1]
        own = resistance(stage_arc(arcs, driver.cell, driver.input, driver.ties))
        other = resistance(stage_arc(arcs, neighbour.cell, neighbour.input, neighbour.ties))
        found.append({"pair": pair, "strong": not no_stronger(other, own), "driver": own, "neighbour": other})
    return found


def stage_pins(pair, outputs):
    pins = []
    for item in pair.path + pair.beside:
        pins += [f"{item.instance}/{item.input}", f"{item.instance}/{outputs[item.cell]}"]
    return pins


# ----------------------------------------------------------------------------
# OpenSTA side
# ----------------------------------------------------------------------------

def sta_runs(setting, cell, length, cells, folder, pairs_found, factors=(0.0, 1.0, 2.0, 3.0)):
    outputs = output_pins(setting.liberty)
    modules = read_design(setting.design)
    results = {}
    for entry in pairs_found:
        pair = entry["pair"]
        spef = module_spef(cell, length, cells, modules[pair.module], setting.liberty, Path(folder) / "spef")
        pins = stage_pins(pair, outputs)
        results[pair.module] = {factor: timed(setting.liberty, setting.design, pair.module, pins,
                                              [pair.line, pair.neighbour], INPUT_TRANSITION, spef=spef,
                                              factor=factor)
                                for factor in factors}
    return results


def table_misses(setting, pairs_found, sta):
    """Each timed stage's input slew and load held to its written table."""
    arcs = read_arcs(setting.liberty)
    caps = pin_caps(setting.liberty)
    modules = read_design(setting.design)
    misses = []
    for entry in pairs_found:
        pair = entry["pair"]
        end = pair.path[2]
        sinks = [(i.cell, pin) for i in modules[pair.module].instances.values() if i.name != end.instance
                 for pin, net in i.pins.items() if net == "out_path"]
        end_load = sum(caps[s] for s in sinks)
        for factor, timing in sta[pair.module].items():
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
                            misses.append(f"{pair.module} factor {factor:g}: {item.instance} ({item.cell}) at "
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


def pair_case(setting, entry, case, sta, ladder, folder, kit, corner, functions, shape, offset=0.0):
    pair = entry["pair"]
    factors = STRONG_FACTORS if entry["strong"] else FACTORS
    timing = sta[pair.module][factors[case]]
    # lines aligned where each would cross alone, so by the quiet arrivals
    plan = edge_plan(pair, functions, case, sta[pair.module][FACTORS["quiet"]], shape, offset)
    window = window_of(sta[pair.module], pair, shape["outputs"], INPUT_TRANSITION, shape["thresholds"])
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
    opensta = {edge: timing.arrival[(endpoint, edge)] * 1e-9 for edge in ("rise", "fall")}
    (run_folder / "paths.txt").unlink()
    return {"module": pair.module, "case": case, "strong": entry["strong"], "factor": factors[case],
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
    found = pair_roles(setting, list(cell["names"]))
    sta = sta_runs(setting, cell, length, cells, folder, found)
    misses = table_misses(setting, found, sta)
    if misses:
        raise PathError("; ".join(misses[:5]))
    shape = {"outputs": output_pins(setting.liberty), "thresholds": thresholds(setting.liberty),
             "names": list(cell["names"])}
    functions = functions_of(setting.liberty)
    jobs = [(entry, case, offset) for entry in found for case in CASES
            for offset in (OFFSETS if case != "quiet" else (0.0,))]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(pair_case, setting, entry, case, sta, ladder, folder, kit, corner, functions, shape,
                               offset)
                   for entry, case, offset in jobs]
        runs = [future.result() for future in futures]
    rows = []
    for entry in found:
        for case in CASES:
            rows.append(worst_offset([r for r in runs if r["module"] == entry["pair"].module and r["case"] == case]))
    return found, rows, runs


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def error(row, edge):
    return (row["opensta"][edge] - row["ngspice"][edge]) / row["ngspice"][edge]


# Specification limit of a path, per neighbour case
PATH_LIMIT = 0.10


def read_left_out(path, modules):
    """(module, case) pairings whose coupling factor misses the limit, kept out of the rows."""
    path = Path(path)
    if not path.is_file():
        raise PathError(f"left-out list {path} is missing")
    try:
        with open(path, "rb") as handle:
            entries = tomllib.load(handle).get("left_out", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PathError(f"left-out list {path} is garbled: {error}")
    found = set()
    for entry in entries:
        module, case = entry.get("module"), entry.get("case")
        if module not in modules:
            raise PathError(f"{path}: module {module!r} is not a path of the design")
        if case not in FACTORS:
            raise PathError(f"{path}: {module} names case {case!r}, not one of {', '.join(FACTORS)}")
        if not str(entry.get("reason", "")).strip():
            raise PathError(f"{path}: {module} {case} gives no reason")
        found.add((module, case))
    return found


def figures(rows, left_out=frozenset()):
    """Worst relative error of each case and edge, and the strong neighbour's own figures.

    A left-out pairing is printed on its own and must still miss the limit, so
    that one that passes again is taken back into the rows."""
    found = {}
    for module, case in sorted(left_out):
        kept = [r for r in rows if r["module"] == module and r["case"] == case]
        if not kept:
            raise PathError(f"left-out pairing {module} {case} was not run")
        value = max(abs(error(r, edge)) for r in kept for edge in ("rise", "fall"))
        if value <= PATH_LIMIT:
            raise PathError(f"left-out pairing {module} {case} now meets the limit at {100 * value:.2f} %; "
                            f"take it out of the left-out list")
        found[f"left_out_{module}_{case}_error_pct"] = 100 * value
    for case in CASES:
        chosen = [r for r in rows if r["case"] == case and not r["strong"]
                  and (r["module"], case) not in left_out]
        if not chosen:
            raise PathError(f"no path of a neighbour no stronger than its driver in case {case}")
        for edge in ("rise", "fall"):
            found[f"{case}_{edge}_error_pct"] = 100 * max(abs(error(r, edge)) for r in chosen)
        found[f"{case}_error_pct"] = max(found[f"{case}_{edge}_error_pct"] for edge in ("rise", "fall"))
        strong = [r for r in rows if r["case"] == case and r["strong"]]
        if not strong:
            raise PathError(f"no path beside a stronger neighbour in case {case}")
        found[f"strong_{case}_error_pct"] = 100 * max(abs(error(r, e)) for r in strong for e in ("rise", "fall"))
        found[f"strong_{case}_fast_pct"] = 100 * max(-error(r, e) for r in strong for e in ("rise", "fall"))
    return found


def capacitance_error(spef, cell, length):
    """Worst error of each net's total SPEF capacitance against cell.json times the length."""
    written = read_spef(spef)
    names = list(cell["names"])
    worst = 0.0
    for index, net in enumerate(names):
        if net not in written:
            raise PathError(f"{spef} has no net {net}")
        total = written[net].ground + sum(written[net].coupling.values())
        expected = (cell["shunt"][f"Cox{index + 1}"] + cell["shunt"]["Cm"] * (len(names) - 1)) * length
        worst = max(worst, abs(total - expected) / expected)
    return 100 * worst


def write_rows(path, found, rows):
    entries = [{**r, "driver": next(e["pair"].path[1].cell for e in found if e["pair"].module == r["module"]),
                "neighbour": next(e["pair"].beside[1].cell for e in found if e["pair"].module == r["module"]),
                "line": next(e["pair"].line for e in found if e["pair"].module == r["module"])} for r in rows]
    Path(path).write_text(json.dumps(entries, indent=1))
