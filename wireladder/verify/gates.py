# ============================================================================
# gates.py  Gate-loaded paths of library cells, OpenSTA against ngspice
# ============================================================================

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from string import Template

from ..characterise.kit import model_lines, read_limits
from ..characterise.session import subckt_ports
from ..tools import read_table, run
from .design import cell_rows, read_design
from .paths import LARGEST_STEP, PRINT_STEP, SETTLED, crossings, output_pins, thresholds, waveform
from .sta_paths import timed

ROOT   = Path(__file__).resolve().parents[2]
DECKS  = ROOT / "decks"
DESIGN = ROOT / "tests" / "cases" / "gate_paths.v"
LIMITS = ROOT / "signoff" / "wireladder.limits.toml"

SOURCE   = "in"
ENDPOINT = "out"

# Primary input, ns between the library's slew thresholds
INPUT_TRANSITION = 0.1

# Window of one edge from OpenSTA's arrival at the endpoint
LEAD           = 0.5e-9
SETTLE         = 1.0e-9
SETTLE_ARRIVAL = 3.0


class GateError(Exception):
    pass


@dataclass
class GateRow:
    module:   str
    edge:     str
    endpoint: str
    opensta:  float
    earliest: float
    ngspice:  float

    @property
    def error(self):
        return (self.opensta - self.ngspice) / self.ngspice

    @property
    def early_error(self):
        return (self.earliest - self.ngspice) / self.ngspice


# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

def endpoint_driver(module, outputs):
    """Output pin of the one cell that drives the endpoint."""
    found = [f"{i.name}/{outputs[i.cell]}" for i in module.instances.values()
             if i.cell in outputs and i.pins.get(outputs[i.cell]) == ENDPOINT]
    if len(found) != 1:
        raise GateError(f"module {module.name}: {len(found)} cells drive {ENDPOINT}, not one")
    return found[0]


def render_deck(module, edge, netlists, kit, corner, found, stop):
    cells = sorted({i.cell for i in module.instances.values()})
    ports = {c: subckt_ports(Path(netlists) / f"{c}.spice", c) for c in cells}
    full = INPUT_TRANSITION * 1e-9 * found["derate"] / (found["high"] - found["low"])
    start = 0 if edge == "rise" else 1
    return Template((DECKS / "gates.sp").read_text()).substitute(
        module      = module.name,
        edge        = edge,
        models      = model_lines(kit, corner),
        netlists    = "\n".join(f".include {(Path(netlists) / f'{c}.spice').resolve()}" for c in cells),
        temp        = f"{corner.temp:g}",
        vdd         = f"{corner.vdd:g}",
        source      = SOURCE,
        source_edge = waveform(start, [LEAD + full], corner.vdd, full),
        instances   = "\n".join(cell_rows(module, ports)),
        step        = f"{PRINT_STEP:g}",
        stop        = f"{stop:.6e}",
        largest     = f"{LARGEST_STEP:g}",
        endpoint    = ENDPOINT,
        table       = "gates.txt",
    )


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def measure(table, vdd, middle, rising):
    """Delay from the input's crossing to the endpoint's last crossing, and the endpoint's edge."""
    time, source, endpoint = table[:, 0], table[:, 1], table[:, 2]
    first, last = endpoint[0], endpoint[-1]
    if min(first, last) > SETTLED * vdd or max(first, last) < (1 - SETTLED) * vdd:
        raise GateError(f"{ENDPOINT} runs from {first:.4g} V to {last:.4g} V, not from one rail to the other")
    out_rising = last > first
    start = crossings(time, source, middle * vdd, rising)
    end = crossings(time, endpoint, middle * vdd, out_rising)
    if len(start) != 1 or not end:
        raise GateError(f"input crossed {len(start)} times and {ENDPOINT} {len(end)} times, "
                        f"not once and at least once")
    return end[-1] - start[0], "rise" if out_rising else "fall"


def module_rows(liberty, design, name, netlists, kit, corner, folder):
    modules = read_design(design)
    if name not in modules:
        raise GateError(f"{design} has no module {name}")
    module = modules[name]
    found = thresholds(liberty)
    driver = endpoint_driver(module, output_pins(liberty))
    timing = timed(liberty, design, name, [driver], [ENDPOINT], INPUT_TRANSITION)
    latest = max(timing.arrival[(driver, e)] for e in ("rise", "fall")) * 1e-9
    stop = LEAD + INPUT_TRANSITION * 1e-9 + SETTLE + SETTLE_ARRIVAL * latest
    rows = []
    for edge in ("rise", "fall"):
        run_folder = Path(folder) / name / edge
        run(run_folder, render_deck(module, edge, netlists, kit, corner, found, stop), "gates.sp", kit)
        table = read_table(run_folder / "gates.txt", 3)
        try:
            delay, endpoint = measure(table, corner.vdd, found["middle"], edge == "rise")
        except GateError as error:
            raise GateError(f"{name} input {edge}: {error}; run {run_folder}") from None
        (run_folder / "gates.txt").unlink()
        rows.append(GateRow(name, edge, endpoint, timing.arrival[(driver, endpoint)] * 1e-9,
                            timing.earliest[(driver, endpoint)] * 1e-9, delay))
    return rows


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wireladder.verify.gates")
    parser.add_argument("--corner", default="slow_1p08V_125C")
    parser.add_argument("--netlists", default=str(ROOT / "build" / "extracted"))
    parser.add_argument("--folder", default=str(ROOT / "build" / "gates"))
    args = parser.parse_args(argv)
    liberty = ROOT / "lib" / args.corner / "wireladder.lib"
    try:
        kit, corners, _ = read_limits(LIMITS)
        if args.corner not in corners:
            raise GateError(f"corner {args.corner} is not in {LIMITS}")
        names = list(read_design(DESIGN))
        with ThreadPoolExecutor(max_workers=min(len(names), len(os.sched_getaffinity(0)))) as pool:
            found = list(pool.map(lambda name: module_rows(liberty, DESIGN, name, args.netlists, kit,
                                                           corners[args.corner], args.folder), names))
    except Exception as error:
        print(f"gates: {error}", file=sys.stderr)
        return 1
    for row in (r for rows in found for r in rows):
        print(f"{row.module:<19} input {row.edge:<4} endpoint {row.endpoint:<4} ngspice {row.ngspice * 1e12:8.2f} ps  "
              f"OpenSTA max {row.opensta * 1e12:8.2f} ps {100 * row.error:+7.2f} %  "
              f"min {row.earliest * 1e12:8.2f} ps {100 * row.early_error:+7.2f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
