# ============================================================================
# figures.py  Written power and pin figures against second simulations
# ============================================================================

import argparse
import json
import sys
from pathlib import Path

from liberty.parser import parse_liberty

from ..characterise.kit import read_limits
from ..characterise.logic import all_states, when
from ..characterise.run import cell_arcs, cell_facts, drivers
from ..characterise.header import read_header
from ..characterise.session import point_timing
from .second import edge_supply, op_leakage, state_capacitance

# One grid point of each cell, as in tests/test_energy.py
ENERGY_SLEW = 0.3294
ENERGY_LOAD = 0.3

LIMITS = {"capacitance": 0.05, "leakage": 0.01, "energy": 0.05}


class FigureError(Exception):
    pass


def axis(text):
    return [float(x) for x in str(text).strip('"').split(",")]


def group_named(groups, name):
    for group in groups:
        if str(group.args[0]) == name:
            return group
    raise FigureError(f"no group {name}")


def written_energy(library, cell, output, arc, slew, load):
    template = group_named(library.get_groups("power_lut_template"), f"energy_{cell}")
    slews, loads = axis(template["index_1"][0]), axis(template["index_2"][0])
    if slew not in slews or load not in loads:
        raise FigureError(f"{cell}: {slew:g} ns and {load:g} pF are not both grid points")
    i, j = slews.index(slew), loads.index(load)
    pin = group_named(cell_group(library, cell).get_groups("pin"), output)
    for power in pin.get_groups("internal_power"):
        condition = str(power["when"]).strip('"') if "when" in power else ""
        if str(power["related_pin"]).strip('"') == arc.pin and condition == when(arc.side):
            return {kind: axis(power.get_groups(kind)[0]["values"][i])[j]
                    for kind in ("rise_power", "fall_power")}
    raise FigureError(f"{cell}: no internal_power of pin {arc.pin} in state {arc.state}")


def cell_group(library, name):
    return group_named(library.get_groups("cell"), name)


def cell_figures(library, name, kit, corner, netlists, folder):
    facts = cell_facts(kit, name, drivers().get(name))
    netlist = Path(netlists) / f"{name}.spice"
    if not netlist.is_file():
        raise FigureError(f"{netlist} is missing; run make netlists")
    cell = cell_group(library, name)
    energy_unit, power_unit, cap_unit = 1e-12, 1e-12, 1e-12
    rows = {"capacitance": [], "leakage": [], "energy": []}
    arcs = cell_arcs(name, facts)
    for pin in sorted({arc.pin for arc in arcs}):
        sides = [arc.side for arc in arcs if arc.pin == pin]
        written = float(group_named(cell.get_groups("pin"), pin)["capacitance"]) * cap_unit
        second, _ = state_capacitance(folder / f"ac_{pin}", kit, corner, netlist, name, pin, sides)
        rows["capacitance"].append({"item": f"pin {pin}", "written": written, "second": second, "unit": "fF"})
    written = {str(g["when"]).strip('"'): float(g["value"]) * power_unit for g in cell.get_groups("leakage_power")}
    for k, state in enumerate(all_states(facts["function"])):
        key = when(state)
        if key not in written:
            raise FigureError(f"{name}: no leakage_power for state {key}")
        second = op_leakage(folder / f"op_{k}", kit, corner, netlist, name, state)
        rows["leakage"].append({"item": key, "written": written[key], "second": second, "unit": "pW"})
    arc = arcs[0]
    tables = written_energy(library, name, facts["output"], arc, ENERGY_SLEW, ENERGY_LOAD)
    ramp = ENERGY_SLEW * 1e-9 / 0.6
    cload = ENERGY_LOAD * 1e-12
    # The characteriser's own settling time, since a stacked node that charges slowly
    # puts energy beyond any shorter window (a21oi_1 and xor2_1)
    settle = point_timing(read_header(kit, corner.name), ENERGY_SLEW, ENERGY_LOAD, facts["settle_ohms"])["settle"]
    for kind in ("rise_power", "fall_power"):
        output_rises = kind == "rise_power"
        input_rises = output_rises == (arc.sense == "positive_unate")
        run = edge_supply(folder / kind, kit, corner, netlist, name, arc.pin, arc.side, facts["output"],
                          input_rises, ramp, cload, settle=settle)
        # Leakage of the end state from its own .op, since a stacked node can still be
        # charging at the end of the run and the last supply current is then no leakage
        end = dict(sorted({**arc.side, arc.pin: 1 if input_rises else 0}.items()))
        leak = op_leakage(folder / f"{kind}_op", kit, corner, netlist, name, end)
        second = corner.vdd * run["charge"] - leak * run["stop"]
        if output_rises:
            second -= cload * corner.vdd ** 2
        rows["energy"].append({"item": f"{kind} {arc.pin} at {ENERGY_SLEW:g} ns, {ENERGY_LOAD:g} pF",
                               "written": tables[kind] * energy_unit, "second": second, "unit": "fJ"})
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wireladder.verify.figures")
    parser.add_argument("--limits", default="signoff/wireladder.limits.toml")
    parser.add_argument("--corner", default="slow_1p08V_125C")
    parser.add_argument("--library", default="lib/slow_1p08V_125C/wireladder.lib")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--runs", default="build/runs/figures")
    parser.add_argument("--out", default="build/figures.json")
    args = parser.parse_args(argv)
    try:
        kit, corners, _ = read_limits(args.limits)
        corner = corners[args.corner]
        library = parse_liberty(Path(args.library).read_text())
        names = [str(c.args[0]) for c in library.get_groups("cell")]
        figures = {name: cell_figures(library, name, kit, corner, args.netlists, Path(args.runs) / name)
                   for name in names}
    except Exception as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(json.dumps({"limits": LIMITS, "cells": figures}, indent=1) + "\n")
    print(f"wrote {args.out} ({len(figures)} cells)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
