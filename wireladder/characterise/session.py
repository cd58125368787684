# ============================================================================
# session.py  One ngspice session per arc and side state
# ============================================================================

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path
from string import Template

import numpy as np

from . import measure
from .kit import model_lines, spiceinit_path
from .logic import evaluate

ROOT = Path(__file__).resolve().parents[2]
DECKS = ROOT / "decks"

# Margin of output load in the settling time, for the cell's own output node
SELF_LOAD = 20e-15


class SessionError(Exception):
    pass


@dataclass
class Arc:
    cell:     str
    pin:      str
    side:     dict
    sense:    str
    output:   str
    function: str

    @property
    def state(self):
        return "_".join(f"{name}{bit}" for name, bit in self.side.items()) or "none"


def subckt_ports(netlist, cell):
    text = Path(netlist).read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if not match:
        raise SessionError(f"{netlist} holds no subcircuit {cell}")
    return match.group(1).split()


# ----------------------------------------------------------------------------
# Run lengths
# ----------------------------------------------------------------------------

def point_timing(header, slew, load, settle_ohms):
    unit_t = header.units["time_unit"]
    unit_c = header.units["capacitive_load_unit"]
    th = header.fraction
    ramprise = measure.ramp_duration(slew, header.derate, th("slew_lower_threshold_pct_rise"),
                                     th("slew_upper_threshold_pct_rise")) * unit_t
    rampfall = measure.ramp_duration(slew, header.derate, th("slew_lower_threshold_pct_fall"),
                                     th("slew_upper_threshold_pct_fall")) * unit_t
    settle = 0.5e-9 + 0.2 * max(ramprise, rampfall) + 12.0 * settle_ohms * (load * unit_c + SELF_LOAD)
    lead = 0.1e-9
    stop = lead + ramprise + settle + rampfall + settle
    step = min(min(ramprise, rampfall) / 20.0, 10e-12)
    return {"ramprise": ramprise, "rampfall": rampfall, "settle": settle,
            "lead": lead, "stop": stop, "step": step, "cload": load * unit_c}


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def render(arc, corner, kit, header, netlist, points, settle_ohms):
    ports = subckt_ports(netlist, arc.cell)
    sides = []
    for name, bit in arc.side.items():
        level = "{vdd}" if bit else "0"
        sides.append(f"V{name.lower()} {name} 0 {level}")
    blocks = []
    point = Template((DECKS / "arc_point.sp").read_text())
    for index, (slew, load) in enumerate(points):
        timing = point_timing(header, slew, load, settle_ohms)
        blocks.append(point.substitute(
            index    = index,
            ramprise = f"{timing['ramprise']:.9g}",
            rampfall = f"{timing['rampfall']:.9g}",
            settle   = f"{timing['settle']:.9g}",
            cload    = f"{timing['cload']:.9g}",
            step     = f"{timing['step']:.6g}",
            stop     = f"{timing['stop']:.9g}",
            pin      = arc.pin,
            output   = arc.output,
        ))
    deck = Template((DECKS / "arc.sp").read_text())
    return deck.substitute(
        cell    = arc.cell,
        pin     = arc.pin,
        state   = arc.state,
        models  = model_lines(kit, corner),
        netlist = Path(netlist).resolve(),
        temp    = f"{corner.temp:g}",
        vdd     = f"{corner.vdd:g}",
        sides   = "\n".join(sides),
        ports   = " ".join(ports),
        output  = arc.output,
        points  = "\n".join(blocks),
    )


def run_deck(folder, deck, kit, count, name="arc.sp"):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(spiceinit_path(kit), folder / ".spiceinit")
    (folder / name).write_text(deck)
    env = dict(os.environ, PDK=kit, OMP_NUM_THREADS="1")
    with open(folder / "ngspice.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", name], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT, env=env)
    if done.returncode != 0:
        raise SessionError(f"ngspice exited with {done.returncode}; log {folder / 'ngspice.log'}")
    missing = [i for i in range(count) if not (folder / f"point{i}.txt").is_file()]
    if missing:
        raise SessionError(f"point {missing[0]} wrote no waveform; log {folder / 'ngspice.log'}")


# ----------------------------------------------------------------------------
# Measurement of one point
# ----------------------------------------------------------------------------

def load_waveform(path):
    try:
        data = np.loadtxt(path, skiprows=1)
    except ValueError as error:
        raise measure.MeasureError(f"{path} does not parse: {error}")
    if data.ndim != 2 or data.shape[1] != 5 or data.shape[0] < 10:
        raise measure.MeasureError(f"{path} has {data.shape} values, not five columns of a run")
    return data.T


def measure_point(path, arc, header, vdd, timing):
    time, vin, vout, i_vdd, i_in = load_waveform(path)
    supply = -i_vdd
    th = header.fraction
    t_fall = timing["lead"] + timing["ramprise"] + timing["settle"]
    windows = {"rise": (0.0, t_fall), "fall": (t_fall, timing["stop"])}
    result = {}
    for edge, (start, stop) in windows.items():
        in_rising = edge == "rise"
        out_rising = in_rising == (arc.sense == "positive_unate")
        out_edge = "rise" if out_rising else "fall"
        high = evaluate(arc.function, {**arc.side, arc.pin: 1 if in_rising else 0})
        rail = vdd if high else 0.0
        if int(out_rising) != high:
            raise measure.MeasureError(f"{arc.cell} pin {arc.pin}: function and sense disagree")
        end_index = np.searchsorted(time, stop) - 1
        if not measure.settled(vout[end_index], rail, vdd):
            raise measure.MeasureError(
                f"output {vout[end_index]:.4g} V has not settled to {rail:g} V by {stop:.4g} s")
        settle_in = measure.settled(vin[end_index], vdd if in_rising else 0.0, vdd, 1e-6)
        if not settle_in:
            raise measure.MeasureError("input ramp did not reach its rail")
        in_key = f"input_threshold_pct_{edge}"
        out_key = f"output_threshold_pct_{out_edge}"
        tail = supply[end_index]
        energy = vdd * (measure.integral(time, supply, start, stop) - tail * (stop - start))
        if out_rising:
            energy -= timing["cload"] * vdd * vdd
        charge = measure.integral(time, i_in, start, stop)
        result[out_edge] = {
            "delay":  measure.delay(time, vin, vout, vdd, th(in_key), th(out_key),
                                    in_rising, out_rising, after=start, before=stop),
            "slew":   measure.slew(time, vout, vdd, th(f"slew_lower_threshold_pct_{out_edge}"),
                                   th(f"slew_upper_threshold_pct_{out_edge}"), out_rising,
                                   header.derate, after=start, before=stop),
            "energy": energy,
            "input":  edge,
            "charge": -charge if in_rising else charge,
            "leak":   vdd * tail,
        }
    return result
