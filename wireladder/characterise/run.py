# ============================================================================
# run.py  Characterisation of driver cells at one corner
# ============================================================================

import os
import statistics
import sys
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from tqdm import tqdm

from . import grid as grids
from .header import check_corner, read_header
from .kit import lef_area
from .logic import all_states, side_states, variables, when
from .measure import MeasureError
from .session import Arc, SessionError, load_waveform, measure_point, point_timing, render, run_deck

ROOT = Path(__file__).resolve().parents[2]

# Extension of the kit's index (design review R3), in library units
EXTRA_SLEWS = [4.5, 8.0]
EXTRA_LOADS = [0.5, 0.8]

REFINE_ROUNDS = 4

QUANTITIES = ("delay", "slew")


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


def drivers():
    with open(Path(__file__).with_name("drivers.toml"), "rb") as handle:
        return tomllib.load(handle)


def workers():
    return max(1, len(os.sched_getaffinity(0)))


def cell_arcs(name, facts):
    arcs = []
    for pin in variables(facts["function"]):
        for side, sense in side_states(facts["function"], pin):
            arcs.append(Arc(name, pin, side, sense, facts["output"], facts["function"]))
    return arcs


def kit_grid(header):
    slews = sorted(set(header.slew_index) | {s for s in EXTRA_SLEWS if s > header.slew_index[-1]})
    loads = sorted(set(header.load_index) | {c for c in EXTRA_LOADS if c > header.load_index[-1]})
    return slews, loads


# ----------------------------------------------------------------------------
# Sessions
# ----------------------------------------------------------------------------

class Runner:
    def __init__(self, kit, corner, header, netlists, run_root):
        self.kit = kit
        self.corner = corner
        self.header = header
        self.netlists = Path(netlists)
        self.run_root = Path(run_root)
        self.known = {}
        self.slots = threading.BoundedSemaphore(workers())

    def session(self, arc, points, settle_ohms, tag):
        netlist = self.netlists / f"{arc.cell}.spice"
        if not netlist.is_file():
            raise CharacteriseError(f"{arc.cell}: extracted netlist {netlist} is missing (signoff extract)")
        folder = self.run_root / self.corner.name / arc.cell / f"{arc.pin}_{arc.state}_{tag}"
        deck = render(arc, self.corner, self.kit, self.header, netlist, points, settle_ohms)
        with self.slots:
            run_deck(folder, deck, self.kit, len(points))
        results = {}
        for index, (slew, load) in enumerate(points):
            timing = point_timing(self.header, slew, load, settle_ohms)
            try:
                results[(slew, load)] = measure_point(folder / f"point{index}.txt", arc, self.header,
                                                      self.corner.vdd, timing)
            except MeasureError as error:
                raise CharacteriseError(
                    f"{arc.cell} arc {arc.pin}->{arc.output} ({arc.state}) at slew {slew:g}, "
                    f"load {load:g}: {error}; log {folder / 'ngspice.log'}")
        return results

    def simulate(self, jobs):
        work = []
        for arc, points, settle_ohms, tag in jobs:
            missing = [p for p in points if (arc.cell, arc.pin, arc.state, p) not in self.known]
            if missing:
                work.append((arc, missing, settle_ohms, tag))
        if not work:
            return
        with ThreadPoolExecutor(max_workers=len(work)) as pool:
            futures = [(arc, tag, pool.submit(self.session, arc, points, ohms, tag))
                       for arc, points, ohms, tag in work]
            bar = tqdm(total=len(futures), desc="sessions", disable=not sys.stdout.isatty())
            for arc, tag, future in futures:
                for point, value in future.result().items():
                    self.known[(arc.cell, arc.pin, arc.state, point)] = value
                bar.update(1)
                if not sys.stdout.isatty():
                    print(f"  {arc.cell} {arc.pin} {arc.state} {tag}: done", flush=True)
            bar.close()

    def value(self, arc, slew, load, edge, quantity):
        return self.known[(arc.cell, arc.pin, arc.state, (slew, load))][edge][quantity]


# ----------------------------------------------------------------------------
# Grid refinement
# ----------------------------------------------------------------------------

def full_points(slews, loads):
    return [(s, c) for s in slews for c in loads]


def probe_points(slews, loads):
    points = [(s, c) for s in grids.midpoints(slews) for c in loads]
    points += [(s, c) for s in slews for c in grids.midpoints(loads)]
    return points


def refine(runner, name, arcs, ohms, slews, loads, rounds=REFINE_ROUNDS):
    unit = runner.header.units["time_unit"]
    history = []
    for count in range(rounds):
        jobs = [(arc, full_points(slews, loads), ohms, f"grid{count}") for arc in arcs]
        jobs += [(arc, probe_points(slews, loads), ohms, f"probe{count}") for arc in arcs]
        runner.simulate(jobs)
        worst_slew = [0.0] * (len(slews) - 1)
        worst_load = [0.0] * (len(loads) - 1)
        for arc in arcs:
            for edge in ("rise", "fall"):
                for quantity in QUANTITIES:
                    table = [[runner.value(arc, s, c, edge, quantity) / unit for c in loads] for s in slews]
                    probe = {"t": lambda s, c: runner.value(arc, s, c, edge, quantity) / unit}
                    ratio_s, ratio_l = grids.interval_ratios(slews, loads, {"t": table}, probe, unit)
                    worst_slew = [max(a, b) for a, b in zip(worst_slew, ratio_s)]
                    worst_load = [max(a, b) for a, b in zip(worst_load, ratio_l)]
        pick_s = grids.worst_interval(worst_slew)
        pick_l = grids.worst_interval(worst_load)
        history.append((count, max(worst_slew), max(worst_load), pick_s, pick_l))
        print(f"  {name} round {count}: worst slew-interval ratio {max(worst_slew):.3f}, "
              f"load-interval ratio {max(worst_load):.3f}", flush=True)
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

def characterise_cell(runner, name, facts, grid_dir, refine_grid):
    arcs = cell_arcs(name, facts)
    ohms = facts["settle_ohms"]
    grid_file = Path(grid_dir) / runner.corner.name / f"{name}.json"
    if refine_grid:
        slews, loads = kit_grid(runner.header)
        slews, loads, history = refine(runner, name, arcs, ohms, slews, loads)
        last = history[-1]
        note = (f"kit index extended to {slews[-1]:g} and {loads[-1]:g}; {len(history)} refinement "
                f"rounds, last worst ratios {last[1]:.3f} (slew) and {last[2]:.3f} (load)")
        grids.write_grid(grid_file, name, runner.corner.name, slews, loads, note)
    else:
        slews, loads = grids.read_grid(grid_file, name, runner.corner.name)
    runner.simulate([(arc, full_points(slews, loads), ohms, "table") for arc in arcs])

    result = CellResult(name, lef_area(runner.kit, name), facts["function"], facts["output"],
                        variables(facts["function"]), slews, loads, arcs)
    for arc in arcs:
        for edge in ("rise", "fall"):
            for quantity in ("delay", "slew", "energy"):
                result.tables[(arc.pin, arc.state, edge, quantity)] = [
                    [runner.value(arc, s, c, edge, quantity) for c in loads] for s in slews]
    vdd = runner.corner.vdd
    for pin in result.inputs:
        charges = {"rise": [], "fall": []}
        for arc in (a for a in arcs if a.pin == pin):
            for point in full_points(slews, loads):
                for edge, data in runner.known[(name, pin, arc.state, point)].items():
                    charges[data["input"]].append(data["charge"] / vdd)
        result.capacitance[pin] = {edge: statistics.median(v) for edge, v in charges.items()}
    tails = {}
    for arc in arcs:
        for point in full_points(slews, loads):
            for edge, data in runner.known[(name, arc.pin, arc.state, point)].items():
                state = dict(arc.side, **{arc.pin: 1 if data["input"] == "rise" else 0})
                tails.setdefault(when(dict(sorted(state.items()))), []).append(data["leak"])
    for state in all_states(facts["function"]):
        key = when(state)
        if key not in tails:
            raise CharacteriseError(f"{name}: no run ends in input state {key}, so its leakage is unmeasured")
        result.leakage[key] = statistics.median(tails[key])
    return result


def characterise(kit, corner, cells, netlists, run_root, grid_dir, refine_grid=False):
    header = read_header(kit, corner.name)
    check_corner(header, corner)
    table = drivers()
    unknown = [c for c in cells if c not in table]
    if unknown:
        raise CharacteriseError(f"no driver entry for {', '.join(unknown)}")
    runner = Runner(kit, corner, header, netlists, run_root)
    with ThreadPoolExecutor(max_workers=max(1, len(cells))) as pool:
        futures = [pool.submit(characterise_cell, runner, name, table[name], grid_dir, refine_grid)
                   for name in cells]
        return header, [future.result() for future in futures]
