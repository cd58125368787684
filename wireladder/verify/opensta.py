# ============================================================================
# opensta.py  OpenSTA log of a written SPEF, line by line
# ============================================================================

import re
from pathlib import Path

from ..tools import opensta, opensta_misses

SCRIPT  = Path(__file__).resolve().parents[2] / "tcl" / "read_spef.tcl"
MARKS   = ("wireladder spef read", "wireladder nets reported")

NUMBER = r"[0-9]+(?:\.[0-9]+)?(?:e[-+]?[0-9]+)?"
RANGE  = rf"{NUMBER}(?:-{NUMBER})?"

# Every line OpenSTA may print for tcl/read_spef.tcl
KNOWN = [re.compile(p) for p in (
    r"^$",
    r"^wireladder (spef read|nets reported)$",
    r"^Net \w+$",
    rf"^ (Pin|Wire|Total) capacitance: {RANGE}$",
    r"^ Number of (drivers|loads|pins): \d+$",
    r"^(Driver|Load) pins$",
    rf"^ \w+/\w+ (input|output) \(\w+\)( {RANGE})?$",
)]
WIRE = re.compile(rf"^ Wire capacitance: ({NUMBER})(?:-({NUMBER}))?$")


class OpenStaError(Exception):
    pass


def read_log(liberty, design, top, spef, nets):
    for path in (liberty, design, spef):
        if not Path(path).is_file():
            raise OpenStaError(f"{path} is missing")
    values = {"WIRELADDER_LIBERTY": str(liberty), "WIRELADDER_DESIGN": str(design), "WIRELADDER_TOP": top,
              "WIRELADDER_SPEF": str(spef), "WIRELADDER_NETS": " ".join(nets)}
    return opensta(SCRIPT, values, spef, error=OpenStaError)


def log_misses(code, log, nets):
    """Warnings, errors and unparsed lines of the log, and the wire C of each net."""
    wires, net = {}, None

    def parse(line):
        nonlocal net
        if line.startswith("Net "):
            net = line.split()[1]
        found = WIRE.match(line)
        if found and net:
            low, high = float(found.group(1)), float(found.group(2) or found.group(1))
            wires[net] = high
            if low != high:
                return [f"net {net} has wire capacitance {low:g} to {high:g}, not one value"]
        return []

    misses = opensta_misses(code, log, KNOWN, MARKS, parse)
    for name in nets:
        if name not in wires:
            misses.append(f"OpenSTA reported no wire capacitance of net {name}")
    return misses, wires
