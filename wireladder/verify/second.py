# ============================================================================
# second.py  Second simulations of pin capacitance, leakage and energy
# ============================================================================

import re
from pathlib import Path
from string import Template

import numpy as np

from ..characterise.kit import model_lines
from ..characterise.session import DECKS, SessionError, run_deck, subckt_ports

# Small-signal frequency, far below any pole of the cell
FREQUENCY = 1e6


def number_after(log, name):
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(.*?)\s*$", log, re.M)
    if not found:
        raise SessionError(f"ngspice printed no {name}")
    try:
        return [float(x) for x in found]
    except ValueError:
        raise SessionError(f"ngspice printed a garbled {name}: {[x for x in found if not is_number(x)][0]!r}")


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def ac_capacitance(folder, kit, corner, netlist, cell, pin, side, steps=216):
    ports = subckt_ports(netlist, cell)
    biases = np.linspace(0.0, corner.vdd, steps + 1)
    # Printed to a file, because a gmin note on stderr can split a line of the log
    blocks = [f"alter Vin dc={v:.9g}\nac lin 1 {FREQUENCY:g} {FREQUENCY:g}\n"
              f"let cap = -imag(i(Vin)) / (2 * pi * {FREQUENCY:g})\nprint cap >> capacitance.txt" for v in biases]
    sides = [f"V{n.lower()} {n} 0 {corner.vdd if b else 0}" for n, b in side.items()]
    deck = Template((DECKS / "pin_ac.sp").read_text()).substitute(
        models=model_lines(kit, corner), netlist=Path(netlist).resolve(), temp=f"{corner.temp:g}",
        vdd=f"{corner.vdd:g}", pin=pin, sides="\n".join(sides), ports=" ".join(ports), cell=cell,
        points="\n".join(blocks))
    run_deck(folder, deck, kit, 0, name="pin_ac.sp")
    printed = Path(folder) / "capacitance.txt"
    if not printed.is_file():
        raise SessionError(f"ngspice wrote no {printed}")
    values = number_after(printed.read_text(), "cap")
    if len(values) != len(biases):
        raise SessionError(f"ngspice printed {len(values)} capacitances for {len(biases)} biases")
    return float(np.trapezoid(values, biases) / corner.vdd)


def state_capacitance(folder, kit, corner, netlist, cell, pin, sides):
    """Mean of the AC capacitance over the side states whose arcs make up the written figure.

    Every state of a pin has a session over the same grid, so each weighs the same
    in the written median (design review T9).
    """
    if not sides:
        raise SessionError(f"{cell} pin {pin}: no side state to combine")
    values = [ac_capacitance(Path(folder) / f"state{k}", kit, corner, netlist, cell, pin, side)
              for k, side in enumerate(sides)]
    return float(np.mean(values)), values


def op_leakage(folder, kit, corner, netlist, cell, state):
    ports = subckt_ports(netlist, cell)
    inputs = [f"V{n.lower()} {n} 0 {corner.vdd if b else 0}" for n, b in state.items()]
    deck = Template((DECKS / "leak_op.sp").read_text()).substitute(
        models=model_lines(kit, corner), netlist=Path(netlist).resolve(), temp=f"{corner.temp:g}",
        vdd=f"{corner.vdd:g}", inputs="\n".join(inputs), ports=" ".join(ports), cell=cell)
    run_deck(folder, deck, kit, 0, name="leak_op.sp")
    current = number_after((Path(folder) / "ngspice.log").read_text(), "-i(vvdd)")
    return corner.vdd * current[-1]


def measured(log, name):
    found = re.findall(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log, re.M | re.I)
    if len(found) != 1:
        raise SessionError(f"ngspice measured {name} {len(found)} times, not once")
    return float(found[0])


def edge_supply(folder, kit, corner, netlist, cell, pin, side, output, rising, ramp, cload,
                lead=0.1e-9, settle=10e-9):
    """Supply charge over one input edge and the supply current at its end, both by .meas.

    The run goes 10 ps past the end, because FIND AT the very last time point can
    fall outside ngspice's interval by rounding.
    """
    ports = subckt_ports(netlist, cell)
    sides = [f"V{n.lower()} {n} 0 {corner.vdd if b else 0}" for n, b in side.items()]
    stop = lead + ramp + settle
    low, high = (0.0, corner.vdd) if rising else (corner.vdd, 0.0)
    deck = Template((DECKS / "energy_meas.sp").read_text()).substitute(
        cell=cell, pin=pin, state=" ".join(f"{n}={b}" for n, b in side.items()) or "none",
        models=model_lines(kit, corner), netlist=Path(netlist).resolve(), temp=f"{corner.temp:g}",
        vdd=f"{corner.vdd:g}", start=f"{low:g}", end=f"{high:g}", lead=f"{lead:.9g}",
        end_ramp=f"{lead + ramp:.9g}", sides="\n".join(sides), ports=" ".join(ports), output=output,
        cload=f"{cload:.9g}", step=f"{min(ramp / 20.0, 10e-12):.6g}", stop=f"{stop:.9g}",
        tran_stop=f"{stop + 0.01e-9:.9g}")
    run_deck(folder, deck, kit, 0, name="energy_meas.sp")
    log = (Path(folder) / "ngspice.log").read_text()
    return {"charge": -measured(log, "supply_charge"), "tail": -measured(log, "supply_tail"),
            "output": measured(log, "output_end"), "stop": stop}
