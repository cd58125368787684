# ============================================================================
# run.py  Characterisation of driver cells at one corner
# ============================================================================

import os
import statistics
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import grid as grids
from .grid import GridError
from .header import HeaderError, check_corner, read_header
from .kit import KitError, lef_area, read_limits
from .logic import LogicError, all_states, side_states, variables, when
from .measure import MeasureError
from .progress import Progress
from .states import StateError, largest_point, pin_groups
from .verilog import VerilogError, kit_verilog, read_cell
from .session import (Arc, Processes, SessionError, measure_point, point_timing, read_leakage,
                      remove_waveforms, render, render_leakage, run_deck, subckt_ports, toggle_timing)

ROOT = Path(__file__).resolve().parents[2]

# Extension of the kit's index (design review R3), in library units
EXTRA_SLEWS = [4.5, 8.0]
EXTRA_LOADS = [0.5, 0.8]

REFINE_ROUNDS = 4

QUANTITIES = ("delay", "slew")

SUPPLY_PORTS = ("VDD", "VSS")


class CharacteriseError(Exception):
    pass


@dataclass
class CellResult:
    name:        str
    area:        float
    function:    str
    output:      str
    inputs:      list
    slews:       list
    loads:       list
    arcs:        list = field(default_factory=list)
    tables:      dict = field(default_factory=dict)
    capacitance: dict = field(default_factory=dict)
    leakage:     dict = field(default_factory=dict)


@dataclass
class CellPlan:
    name:        str
    facts:       dict
    netlist:     Path
    area:        float
    arcs:        list
    slews:       list = None
    loads:       list = None


@dataclass
class Plan:
    kit:         str
    corner:      object
    header:      object
    cells:       list


def drivers():
    with open(Path(__file__).with_name("drivers.toml"), "rb") as handle:
        return tomllib.load(handle)


def cell_facts(kit, name, entry, verilog=None):
    """Pins and function from the kit's Verilog model, run lengths from drivers.toml."""
    logic = read_cell(name, *(verilog or kit_verilog(kit)))
    if entry is None:
        raise CharacteriseError(f"{name}: no driver entry in drivers.toml")
    if not isinstance(entry, dict):
        raise CharacteriseError(f"{name}: driver entry is not a table")
    typed = [key for key in ("output", "function", "inputs") if key in entry]
    if typed:
        raise CharacteriseError(f"{name}: driver entry types {', '.join(typed)}, which the Verilog model gives")
    if "settle_ohms" not in entry:
        raise CharacteriseError(f"{name}: driver entry has no settle_ohms")
    if not isinstance(entry["settle_ohms"], (int, float)) or entry["settle_ohms"] <= 0:
        raise CharacteriseError(f"{name}: settle_ohms {entry['settle_ohms']!r} is not a positive number")
    if sorted(variables(logic.function)) != sorted(logic.inputs):
        raise CharacteriseError(f"{name}: function '{logic.function}' does not use every input of "
                                f"{', '.join(logic.inputs)}")
    return {"output": logic.output, "inputs": logic.inputs, "function": logic.function,
            "settle_ohms": entry["settle_ohms"]}


def workers():
    return max(1, len(os.sched_getaffinity(0)))


def cell_arcs(name, facts):
    arcs = []
    for pin in facts["inputs"]:
        for side, sense in side_states(facts["function"], pin):
            arcs.append(Arc(name, pin, side, sense, facts["output"], facts["function"]))
    return arcs


def kit_grid(header):
    slews = sorted(set(header.slew_index) | {s for s in EXTRA_SLEWS if s > header.slew_index[-1]})
    loads = sorted(set(header.load_index) | {c for c in EXTRA_LOADS if c > header.load_index[-1]})
    return slews, loads


# ----------------------------------------------------------------------------
# Inputs, all read before the first ngspice run
# ----------------------------------------------------------------------------

def check_cell(name, entry, netlists, kit, grid_dir, corner, refine_grid, verilog=None):
    facts = cell_facts(kit, name, entry, verilog)
    arcs = cell_arcs(name, facts)
    netlist = Path(netlists) / f"{name}.spice"
    if not netlist.is_file():
        raise CharacteriseError(f"{name}: extracted netlist {netlist} is missing (signoff extract)")
    ports = subckt_ports(netlist, name)
    absent = [p for p in facts["inputs"] + [facts["output"], *SUPPLY_PORTS] if p not in ports]
    if absent:
        raise CharacteriseError(f"{name}: subcircuit in {netlist} has no port {', '.join(absent)}")
    plan = CellPlan(name, facts, netlist, lef_area(kit, name), arcs)
    if not refine_grid:
        plan.slews, plan.loads = grids.read_grid(Path(grid_dir) / corner / f"{name}.json", name, corner)
    return plan


def prepare(limits, corner_name, names, netlists, grid_dir, refine_grid=False, verilog=None):
    kit, corners, _ = read_limits(limits)
    if corner_name not in corners:
        raise CharacteriseError(f"corner '{corner_name}' is not in {limits}; "
                                f"its corners are {', '.join(sorted(corners))}")
    corner = corners[corner_name]
    header = read_header(kit, corner.name)
    check_corner(header, corner)
    if not names:
        raise CharacteriseError("no cell named")
    if len(set(names)) != len(names):
        raise CharacteriseError(f"a cell is named twice in {' '.join(names)}")
    table = drivers()
    cells, faults = [], []
    for name in names:
        try:
            cells.append(check_cell(name, table.get(name), netlists, kit, grid_dir, corner.name, refine_grid,
                                    verilog))
        except (CharacteriseError, GridError, KitError, LogicError, SessionError, HeaderError, VerilogError,
                OSError) as error:
            faults.append(str(error) if str(error).startswith(name) else f"{name}: {error}")
    if faults:
        raise CharacteriseError("; ".join(faults))
    return Plan(kit, corner, header, cells)


# ----------------------------------------------------------------------------
# Sessions
# ----------------------------------------------------------------------------

class Runner:
    def __init__(self, kit, corner, header, netlists, run_root, progress=None, processes=None):
        self.kit = kit
        self.corner = corner
        self.header = header
        self.netlists = Path(netlists)
        self.run_root = Path(run_root)
        self.progress = progress or Progress(enabled=False)
        self.processes = processes or Processes()
        self.known = {}
        self.slots = threading.BoundedSemaphore(workers())

    def folder(self, cell, name):
        return self.run_root / self.corner.name / cell / name

    def session(self, arc, points, settle_ohms, tag, start="dc"):
        """Measured edges of every point; a toggle start needs the point's DC-start values known."""
        netlist = self.netlists / f"{arc.cell}.spice"
        if not netlist.is_file():
            raise CharacteriseError(f"{arc.cell}: extracted netlist {netlist} is missing (signoff extract)")
        folder = self.folder(arc.cell, f"{arc.pin}_{arc.state}_{tag}")
        label = f"{arc.cell} {arc.pin} {arc.state} {tag}"
        timings = [point_timing(self.header, slew, load, settle_ohms) for slew, load in points]
        if start == "toggle":
            timings = [toggle_timing(self.header, timing, self.known_edges(arc, point))
                       for timing, point in zip(timings, points)]
        deck = render(arc, self.corner, self.kit, self.header, netlist, timings, start)
        waves = 2 * len(points)
        with self.slots:
            started = self.progress.session_start(label, len(points))
            run_deck(folder, deck, self.kit, waves, on_point=lambda index: self.progress.point(),
                     processes=self.processes)
        results = {}
        for index, ((slew, load), timing) in enumerate(zip(points, timings)):
            try:
                results[(slew, load)] = measure_point(folder, index, arc, self.header, self.corner.vdd, timing)
            except MeasureError as error:
                raise CharacteriseError(
                    f"{arc.cell} arc {arc.pin}->{arc.output} ({arc.state}) at slew {slew:g}, "
                    f"load {load:g}: {error}; log {folder / 'ngspice.log'}")
        remove_waveforms(folder, waves)
        self.progress.session_end(label, len(points), started)
        return results

    def known_edges(self, arc, point):
        """DC-start delay and slew of each input edge at a point, keyed by the input edge."""
        key = (arc.cell, arc.pin, arc.state, point)
        if key not in self.known:
            raise CharacteriseError(f"{arc.cell} arc {arc.pin} ({arc.state}) at {point}: no DC-start run "
                                    f"to place a toggled edge after")
        return {data["input"]: data for data in self.known[key].values()}

    def simulate(self, jobs):
        work = []
        for arc, points, settle_ohms, tag in jobs:
            missing = [p for p in points if (arc.cell, arc.pin, arc.state, p) not in self.known]
            if missing:
                work.append((arc, missing, settle_ohms, tag))
        if not work:
            return
        self.progress.add(sum(len(points) for _, points, _, _ in work))
        with ThreadPoolExecutor(max_workers=len(work)) as pool:
            futures = [(arc, pool.submit(self.session, arc, points, ohms, tag))
                       for arc, points, ohms, tag in work]
            try:
                for arc, future in futures:
                    for point, value in future.result().items():
                        self.known[(arc.cell, arc.pin, arc.state, point)] = value
            except BaseException:
                self.processes.stop()
                pool.shutdown(cancel_futures=True)
                raise

    def leakage(self, plan):
        states = all_states(plan.facts["function"])
        pins = variables(plan.facts["function"])
        folder = self.folder(plan.name, "leakage")
        label = f"{plan.name} leakage"
        deck = render_leakage(plan.name, pins, states, self.corner, self.kit, plan.netlist)
        self.progress.add(len(states))
        with self.slots:
            started = self.progress.session_start(label, len(states))
            run_deck(folder, deck, self.kit, 0, name="leak_states.sp", processes=self.processes)
        try:
            values = read_leakage((folder / "ngspice.log").read_text(), pins, states, self.corner.vdd)
        except SessionError as error:
            raise CharacteriseError(f"{plan.name} leakage: {error}; log {folder / 'ngspice.log'}")
        self.progress.point(len(states))
        self.progress.session_end(label, len(states), started)
        return values

    def value(self, arc, slew, load, edge, quantity):
        return self.known[(arc.cell, arc.pin, arc.state, (slew, load))][edge][quantity]


def end_state(arc, data):
    return when(dict(sorted({**arc.side, arc.pin: 1 if data["input"] == "rise" else 0}.items())))


def internal_energy(data, arc, leakage):
    """Supply energy of an edge, less the load's C V^2 already taken off and the end state's leakage.

    The leakage is the .op value, not the run's last supply current, because a
    stacked node can still be charging at the end of a run (nand2_1 with A
    high and B falling draws 100 times its leakage there).
    """
    return data["supply"] - leakage[end_state(arc, data)] * data["window"]


def tail_leakage(runner, name, arcs, points):
    """Median supply power at the end of each edge, keyed by the input state it ends in."""
    tails = {}
    for arc in arcs:
        for point in points:
            for data in runner.known[(name, arc.pin, arc.state, point)].values():
                tails.setdefault(end_state(arc, data), []).append(data["leak"])
    return {state: statistics.median(values) for state, values in tails.items()}


# ----------------------------------------------------------------------------
# Grid refinement
# ----------------------------------------------------------------------------

def full_points(slews, loads):
    return [(s, c) for s in slews for c in loads]


def probe_points(slews, loads):
    points = [(s, c) for s in grids.midpoints(slews) for c in loads]
    points += [(s, c) for s in slews for c in grids.midpoints(loads)]
    return points + grids.centres(slews, loads)


def judged_tables(runner, arcs, slews, loads):
    # The largest delay and slew over the states are judged too, because where
    # two states trade places their maximum bends between points and its
    # interpolation can lie away from every state's own.
    unit = runner.header.units["time_unit"]

    def own(arc, edge, quantity):
        return lambda s, c: runner.value(arc, s, c, edge, quantity) / unit

    def largest(pin_arcs, edge, quantity):
        def value(s, c):
            found = [runner.value(a, s, c, edge, quantity) for a in pin_arcs]
            return found[largest_point(found)] / unit
        return value

    judged = []
    for arc in arcs:
        for edge in ("rise", "fall"):
            for quantity in QUANTITIES:
                probe = own(arc, edge, quantity)
                judged.append(({"t": [[probe(s, c) for c in loads] for s in slews]}, {"t": probe}))
    for pin, pin_arcs in pin_groups(arcs).items():
        if len(pin_arcs) < 2:
            continue
        for edge in ("rise", "fall"):
            for quantity in QUANTITIES:
                probe = largest(pin_arcs, edge, quantity)
                judged.append(({"t": [[probe(s, c) for c in loads] for s in slews]}, {"t": probe}))
    return judged


def refine(runner, name, arcs, ohms, slews, loads, rounds=REFINE_ROUNDS):
    unit = runner.header.units["time_unit"]
    history = []
    for count in range(rounds):
        runner.progress.stage(name, f"round {count}")
        jobs = [(arc, full_points(slews, loads), ohms, f"grid{count}") for arc in arcs]
        jobs += [(arc, probe_points(slews, loads), ohms, f"probe{count}") for arc in arcs]
        runner.simulate(jobs)
        worst_slew = [0.0] * (len(slews) - 1)
        worst_load = [0.0] * (len(loads) - 1)
        for tables, probe in judged_tables(runner, arcs, slews, loads):
            ratio_s, ratio_l = grids.interval_ratios(slews, loads, tables, probe, unit)
            worst_slew = [max(a, b) for a, b in zip(worst_slew, ratio_s)]
            worst_load = [max(a, b) for a, b in zip(worst_load, ratio_l)]
        pick_s = grids.worst_interval(worst_slew)
        pick_l = grids.worst_interval(worst_load)
        history.append((count, max(worst_slew), max(worst_load), pick_s, pick_l))
        runner.progress.write(f"  {name} round {count}: worst slew-interval ratio {max(worst_slew):.3f}, "
                              f"load-interval ratio {max(worst_load):.3f}")
        if pick_s is None and pick_l is None:
            return slews, loads, history
        if pick_s is not None:
            slews = sorted(slews + [grids.midpoints(slews)[pick_s]])
        if pick_l is not None:
            loads = sorted(loads + [grids.midpoints(loads)[pick_l]])
    return slews, loads, history


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

def characterise_cell(runner, plan, refine_grid):
    name, arcs, ohms = plan.name, plan.arcs, plan.facts["settle_ohms"]
    runner.progress.stage(name, "leakage")
    leakage = runner.leakage(plan)
    grid = None
    if refine_grid:
        slews, loads = kit_grid(runner.header)
        slews, loads, history = refine(runner, name, arcs, ohms, slews, loads)
        last = history[-1]
        note = (f"kit index extended to {slews[-1]:g} and {loads[-1]:g}; {len(history)} refinement "
                f"rounds, last worst ratios {last[1]:.3f} (slew) and {last[2]:.3f} (load)")
        grid = (slews, loads, note)
    else:
        slews, loads = plan.slews, plan.loads
    runner.progress.stage(name, "table")
    runner.simulate([(arc, full_points(slews, loads), ohms, "table") for arc in arcs])
    runner.progress.stage(name, "done")

    function = plan.facts["function"]
    result = CellResult(name, plan.area, function, plan.facts["output"], plan.facts["inputs"],
                        slews, loads, arcs, leakage=leakage)
    for arc in arcs:
        for edge in ("rise", "fall"):
            for quantity in ("delay", "slew"):
                result.tables[(arc.pin, arc.state, edge, quantity)] = [
                    [runner.value(arc, s, c, edge, quantity) for c in loads] for s in slews]
            result.tables[(arc.pin, arc.state, edge, "energy")] = [
                [internal_energy(runner.known[(name, arc.pin, arc.state, (s, c))][edge], arc, leakage)
                 for c in loads] for s in slews]
    vdd = runner.corner.vdd
    for pin in result.inputs:
        charges = {"rise": [], "fall": []}
        for arc in (a for a in arcs if a.pin == pin):
            for point in full_points(slews, loads):
                for edge, data in runner.known[(name, pin, arc.state, point)].items():
                    charges[data["input"]].append(data["charge"] / vdd)
        result.capacitance[pin] = {edge: statistics.median(v) for edge, v in charges.items()}
    return result, grid


def characterise(plan, run_root, refine_grid=False, progress=None, processes=None):
    """Results of every cell and, when refined, each cell's grid; nothing is written to lib/."""
    runner = Runner(plan.kit, plan.corner, plan.header, plan.cells[0].netlist.parent, run_root,
                    progress=progress, processes=processes)
    pool = ThreadPoolExecutor(max_workers=len(plan.cells))
    try:
        futures = [pool.submit(characterise_cell, runner, cell, refine_grid) for cell in plan.cells]
        done = [future.result() for future in futures]
    except BaseException:
        runner.processes.stop()
        pool.shutdown(wait=True, cancel_futures=True)
        raise
    pool.shutdown()
    return [result for result, _ in done], {cell.name: grid for cell, (_, grid) in zip(plan.cells, done)}
