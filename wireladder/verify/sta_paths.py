# ============================================================================
# sta_paths.py  OpenSTA arrivals of a pair module, log read line by line
# ============================================================================

import re
from dataclasses import dataclass, field
from pathlib import Path

from ..tools import opensta, opensta_misses

SCRIPT  = Path(__file__).resolve().parents[2] / "tcl" / "paths.tcl"

NUMBER = r"-?[0-9]+(?:\.[0-9]+)?(?:e[-+]?[0-9]+)?"
RANGE  = rf"{NUMBER}(?:-{NUMBER})?"
NAME   = r"[\w/\[\]]+"

# Every line OpenSTA may print for tcl/paths.tcl
KNOWN = [re.compile(p) for p in (
    r"^$",
    r"^wireladder (design read|paths reported)$",
    rf"^wireladder (arrival|earliest|slew) {NAME} (rise|fall) {NUMBER}$",
    r"^Net \w+$",
    rf"^ (Pin|Wire|Total) capacitance: {RANGE}$",
    r"^ Number of (drivers|loads|pins): \d+$",
    r"^(Driver|Load) pins$",
    rf"^ \w+/\w+ (input|output) \(\w+\)( {RANGE})?$",
    r"^ \w+ (input|output) port$",
)]
VALUE    = re.compile(rf"^wireladder (arrival|earliest|slew) ({NAME}) (rise|fall) ({NUMBER})$")
CAPACITY = re.compile(rf"^ (Pin|Wire|Total) capacitance: ({NUMBER})(?:-({NUMBER}))?$")
MARKS    = ("wireladder design read", "wireladder paths reported")

# report_net prints a wire capacitance range whose ends differ in the last of six
# digits; pin and total capacitance span a pin's rise and fall values
SPREAD   = 1e-5


class StaError(Exception):
    pass


@dataclass
class Timing:
    arrival:  dict = field(default_factory=dict)
    earliest: dict = field(default_factory=dict)
    slew:     dict = field(default_factory=dict)
    nets:     dict = field(default_factory=dict)
    misses:   list = field(default_factory=list)


def run_sta(liberty, design, top, pins, nets, transition, spef=None, factor=1.0, sdf_read=None,
            sdf_write=None, wire_loads=None, calculator=None):
    """Runs tcl/paths.tcl on one module and returns OpenSTA's exit code and log.

    A factor of None reads the SPEF without -keep_capacitive_coupling, and a
    calculator of None keeps OpenSTA's default delay calculator."""
    for path in (liberty, design, spef, sdf_read):
        if path is not None and not Path(path).is_file():
            raise StaError(f"{path} is missing")
    loads = " ".join(f"{net} {value:.9g}" for net, value in (wire_loads or {}).items())
    values = {"WIRELADDER_LIBERTY":           str(liberty),
              "WIRELADDER_DESIGN":            str(design),
              "WIRELADDER_TOP":               top,
              "WIRELADDER_SPEF":              str(spef or ""),
              "WIRELADDER_FACTOR":            "" if factor is None else f"{factor:g}",
              "WIRELADDER_SDF_READ":          str(sdf_read or ""),
              "WIRELADDER_SDF_WRITE":         str(sdf_write or ""),
              "WIRELADDER_WIRE_LOADS":        loads,
              "WIRELADDER_INPUT_TRANSITION":  f"{transition:.9g}",
              "WIRELADDER_PINS":              " ".join(pins),
              "WIRELADDER_NETS":              " ".join(nets),
              "WIRELADDER_DELAY_CALCULATOR":  calculator or ""}
    return opensta(SCRIPT, values, top, error=StaError)


def read_timing(code, log, pins, nets):
    """Arrivals, slews and net capacitances of the log, with every miss it holds."""
    timing = Timing()
    net = None

    def parse(line):
        nonlocal net
        found = VALUE.match(line)
        if found:
            kind, pin, edge, value = found.groups()
            getattr(timing, kind)[(pin, edge)] = float(value)
            return []
        if line.startswith("Net "):
            net = line.split()[1]
            timing.nets[net] = {}
            return []
        found = CAPACITY.match(line)
        misses = []
        if found and net:
            low, high = float(found.group(2)), float(found.group(3) or found.group(2))
            if found.group(1) == "Wire" and high - low > SPREAD * abs(high):
                misses.append(f"net {net} has {found.group(1).lower()} capacitance {low:g} to {high:g}")
            timing.nets[net][found.group(1).lower()] = high
        return misses

    timing.misses += opensta_misses(code, log, KNOWN, MARKS, parse)
    for pin in pins:
        for edge in ("rise", "fall"):
            if any((pin, edge) not in found for found in (timing.arrival, timing.earliest, timing.slew)):
                timing.misses.append(f"OpenSTA reported no arrival of each analysis and slew of {pin} {edge}")
    for name in nets:
        if set(timing.nets.get(name, {})) != {"pin", "wire", "total"}:
            timing.misses.append(f"OpenSTA reported no capacitance of net {name}")
    return timing


def timed(liberty, design, top, pins, nets, transition, **options):
    """Runs and reads, and fails on any miss of the log."""
    code, log = run_sta(liberty, design, top, pins, nets, transition, **options)
    timing = read_timing(code, log, pins, nets)
    if timing.misses:
        raise StaError(f"OpenSTA on {top}: " + "; ".join(timing.misses[:5]))
    return timing
