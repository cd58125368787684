# ============================================================================
# lookup.py  Written Liberty tables of an arc, looked up by hand
# ============================================================================

from dataclasses import dataclass
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from ..characterise.logic import evaluate

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class TableError(Exception):
    pass


@dataclass
class Table:
    slews:  np.ndarray
    loads:  np.ndarray
    values: np.ndarray


@dataclass
class Arc:
    cell:    str
    pin:     str
    when:    str
    sense:   str
    tables:  dict


def numbers(text):
    cleaned = str(text).replace("[", "").replace("]", "").replace('"', "").replace("\\", "")
    try:
        return [float(x) for x in cleaned.replace(",", " ").split()]
    except ValueError:
        raise TableError(f"index or values '{text}' do not read as numbers") from None


def read_arcs(liberty):
    path = Path(liberty)
    if not path.is_file():
        raise TableError(f"Liberty {path} is missing")
    library = parse_liberty(path.read_text())
    templates = {str(t.args[0]).strip('"'): t for t in library.get_groups("lu_table_template")}
    arcs = {}
    for cell in library.get_groups("cell"):
        name = str(cell.args[0]).strip('"')
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                tables = {}
                for kind in TABLES:
                    groups = timing.get_groups(kind)
                    if len(groups) != 1:
                        raise TableError(f"{name} pin {timing['related_pin']}: {len(groups)} {kind} tables")
                    group = groups[0]
                    template = templates.get(str(group.args[0]).strip('"'))
                    if template is None:
                        raise TableError(f"{name}: {kind} names no template of the library")
                    if str(template["variable_1"]) != "input_net_transition":
                        raise TableError(f"{name}: template {group.args[0]} does not index slew first")
                    slews = numbers(group["index_1"] if group["index_1"] is not None else template["index_1"])
                    loads = numbers(group["index_2"] if group["index_2"] is not None else template["index_2"])
                    values = np.array(group.get_array("values"), dtype=float)
                    if values.shape != (len(slews), len(loads)):
                        raise TableError(f"{name}: {kind} holds {values.shape} values for a "
                                          f"{len(slews)} x {len(loads)} index")
                    tables[kind] = Table(np.array(slews), np.array(loads), values)
                when = str(timing["when"]).strip('"') if timing["when"] is not None else ""
                arcs.setdefault(name, []).append(Arc(name, str(timing["related_pin"]).strip('"'), when,
                                                     str(timing["timing_sense"]), tables))
    return arcs


# ----------------------------------------------------------------------------
# Arc of a tied stage
# ----------------------------------------------------------------------------

def stage_arc(arcs, cell, pin, ties):
    """The arc whose when holds under the ties, else the one arc without when."""
    if cell not in arcs:
        raise TableError(f"cell {cell} is not in the library")
    own = [a for a in arcs[cell] if a.pin == pin]
    if not own:
        raise TableError(f"{cell} has no arc from {pin}")
    held = [a for a in own if a.when and evaluate(a.when, ties) == 1]
    if len(held) > 1:
        raise TableError(f"{cell} pin {pin}: {len(held)} arcs hold under {ties}")
    if held:
        return held[0]
    plain = [a for a in own if not a.when]
    if len(plain) != 1:
        raise TableError(f"{cell} pin {pin}: no arc holds under {ties}")
    return plain[0]


# ----------------------------------------------------------------------------
# Bilinear lookup
# ----------------------------------------------------------------------------

def interval(index, value):
    """Lower point of the interval that holds value, the last interval beyond the end."""
    if len(index) < 2:
        raise TableError("an index of fewer than two points")
    return int(np.clip(np.searchsorted(index, value, side="right") - 1, 0, len(index) - 2))


def bilinear(table, slew, load):
    i, j = interval(table.slews, slew), interval(table.loads, load)
    s0, s1 = table.slews[i], table.slews[i + 1]
    c0, c1 = table.loads[j], table.loads[j + 1]
    u, v = (slew - s0) / (s1 - s0), (load - c0) / (c1 - c0)
    corner = table.values
    return ((1 - u) * (1 - v) * corner[i, j] + u * (1 - v) * corner[i + 1, j]
            + (1 - u) * v * corner[i, j + 1] + u * v * corner[i + 1, j + 1])


def inside(table, slew, load):
    return (table.slews[0] <= slew <= table.slews[-1]) and (table.loads[0] <= load <= table.loads[-1])
