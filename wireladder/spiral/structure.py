# ============================================================================
# structure.py  Structural checks of a written spiral.sp
# ============================================================================

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .cases import SpiralError

PORTS  = ["port1", "port2", "substrate"]
NODE   = re.compile(r"^[A-Za-z_][\w]*$")
SHAPES = {"r": 4, "l": 4, "c": 4, "k": 4}


@dataclass(frozen=True)
class Element:
    name:   str
    kind:   str
    fields: tuple
    value:  float
    line:   int


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise SpiralError(f"netlist {path} is missing")
    head, elements, ended = None, [], False
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        where = f"{path.name} line {number}"
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            if head is not None:
                raise SpiralError(f"{where}: a second .subckt")
            head = words[1:]
            continue
        if words[0].lower() == ".ends":
            if head is None or ended:
                raise SpiralError(f"{where}: .ends without its .subckt")
            ended = True
            continue
        kind = words[0][0].lower()
        if head is None or ended or kind not in SHAPES or len(words) != SHAPES[kind]:
            raise SpiralError(f"{where}: unparsed line: {line}")
        if not all(NODE.match(w) for w in words[1:3]):
            raise SpiralError(f"{where}: unparsed line: {line}")
        try:
            value = float(words[3])
        except ValueError:
            raise SpiralError(f"{where}: value {words[3]!r} is not a plain number") from None
        if not math.isfinite(value):
            raise SpiralError(f"{where}: value {words[3]!r} is not finite")
        elements.append(Element(words[0].lower(), kind, tuple(w.lower() for w in words[1:3]), value, number))
    if head is None or not ended:
        raise SpiralError(f"netlist {path} holds no whole .subckt")
    if head[1:] != PORTS:
        raise SpiralError(f"netlist {path}: ports {' '.join(head[1:])} are not {' '.join(PORTS)}")
    if not any(e.kind == "l" for e in elements):
        raise SpiralError(f"netlist {path} holds no inductor")
    return head[0], elements


# ----------------------------------------------------------------------------
# Checks, each a list of misses
# ----------------------------------------------------------------------------

def positive_misses(elements):
    return [f"{e.name} = {e.value:.6g} is not positive" for e in elements if e.kind in "rlc" and not e.value > 0.0]


def coupling_misses(elements):
    return [f"{e.name} = {e.value:.9g} is not in (0, 1)" for e in elements if e.kind == "k" and not 0.0 < e.value < 1.0]


def inductance_misses(elements):
    inductors = [e for e in elements if e.kind == "l"]
    index = {e.name: n for n, e in enumerate(inductors)}
    matrix = np.diag([e.value for e in inductors])
    found = []
    for e in elements:
        if e.kind != "k":
            continue
        if any(name not in index for name in e.fields):
            found.append(f"{e.name} couples {' and '.join(e.fields)}, not two inductors of the netlist")
            continue
        a, b = (index[name] for name in e.fields)
        mutual = e.value * math.sqrt(abs(matrix[a, a] * matrix[b, b]))
        matrix[a, b] += mutual
        matrix[b, a] += mutual
    least = float(np.linalg.eigvalsh(matrix).min())
    if not least > 0.0:
        found.append(f"the written inductance matrix has eigenvalue {least:.6g} H")
    return found


def check_netlist(path):
    text = Path(path).read_text() if Path(path).is_file() else ""
    name, elements = read_netlist(path)
    found = positive_misses(elements) + coupling_misses(elements) + inductance_misses(elements)
    if re.search(r"\bm\s*=", text, re.IGNORECASE):
        found.append("a line carries m=")
    return name, elements, found
