# ============================================================================
# design.py  Pair path design, its stages and its SPICE netlist
# ============================================================================

import re
from dataclasses import dataclass, field
from pathlib import Path

from ..characterise.logic import evaluate
from ..writers.spef import design_ends, directions, render_spef

MODULE     = re.compile(r"^\s*module\s+(\w+)\s*\((.*?)\)\s*;(.*?)^\s*endmodule\b", re.M | re.S)
INSTANCE   = re.compile(r"^\s*(\w+)\s+(\w+)\s*\((.*?)\)\s*;", re.M | re.S)
CONNECTION = re.compile(r"\.(\w+)\s*\(\s*([\w']+)\s*\)")
DECLARED   = re.compile(r"^\s*(input|output|wire)\s+([\w\s,]+);", re.M)
CONSTANTS  = {"1'b0": 0, "1'b1": 1}
KEYWORDS   = {"input", "output", "inout", "wire", "assign"}

# Instance names of one pair module
PATH_STAGES      = ("launch", "drive", "receive")
NEIGHBOUR_STAGES = ("launch_neighbour", "drive_neighbour", "receive_neighbour")
SINKS            = ("sink", "sink_neighbour")
PORTS            = {"in_path", "in_neighbour", "out_path", "out_neighbour"}


class DesignError(Exception):
    pass


@dataclass
class Instance:
    cell:  str
    name:  str
    pins:  dict


@dataclass
class Module:
    name:      str
    text:      str
    inputs:    list
    outputs:   list
    wires:     list
    instances: dict = field(default_factory=dict)


@dataclass
class Stage:
    instance: str
    cell:     str
    input:    str
    output:   str
    ties:     dict


@dataclass
class Pair:
    module:    str
    line:      str
    neighbour: str
    path:      list
    beside:    list


# ----------------------------------------------------------------------------
# Reading the design
# ----------------------------------------------------------------------------

def read_design(path):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"design {path} is missing")
    text = re.sub(r"//[^\n]*", "", path.read_text())
    modules = {}
    for name, ports, body in MODULE.findall(text):
        declared = {"input": [], "output": [], "wire": []}
        for kind, names in DECLARED.findall(body):
            declared[kind] += [n.strip() for n in names.split(",") if n.strip()]
        module = Module(name, f"module {name} ({ports});{body}endmodule\n", declared["input"],
                        declared["output"], declared["wire"])
        for cell, instance, connections in INSTANCE.findall(re.sub(DECLARED, "", body)):
            if cell in KEYWORDS:
                continue
            pins = dict(CONNECTION.findall(connections))
            if not pins:
                raise DesignError(f"{path}: instance {instance} of {name} connects no pin by name")
            if instance in module.instances:
                raise DesignError(f"{path}: module {name} names instance {instance} twice")
            module.instances[instance] = Instance(cell, instance, pins)
        modules[name] = module
    if not modules:
        raise DesignError(f"{path} holds no module")
    return modules


def write_module(module, folder):
    """One module in a file of its own, for readers that take a flat design."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{module.name}.v"
    path.write_text(module.text)
    return path


# ----------------------------------------------------------------------------
# Stages of a pair module
# ----------------------------------------------------------------------------

def stage(module, name, pins):
    if name not in module.instances:
        raise DesignError(f"module {module.name} has no instance {name}")
    instance = module.instances[name]
    if instance.cell not in pins:
        raise DesignError(f"module {module.name}: cell {instance.cell} of {name} is not in the library")
    inputs, output, ties = [], None, {}
    for pin, net in instance.pins.items():
        direction = pins[instance.cell].get(pin)
        if direction == "output":
            output = (pin, net)
        elif direction == "input" and net in CONSTANTS:
            ties[pin] = CONSTANTS[net]
        elif direction == "input":
            inputs.append((pin, net))
        else:
            raise DesignError(f"module {module.name}: pin {pin} of {name} ({instance.cell}) is not in the library")
    if len(inputs) != 1 or output is None:
        raise DesignError(f"module {module.name}: {name} has {len(inputs)} switching inputs and "
                          f"{'an' if output else 'no'} output, not one of each")
    missing = set(pins[instance.cell]) - set(instance.pins)
    if missing:
        raise DesignError(f"module {module.name}: pin {', '.join(sorted(missing))} of {name} is left open")
    return Stage(name, instance.cell, inputs[0][0], output[0], ties), inputs[0][1], output[1]


def pair_stages(module, liberty, lines):
    """The path and its neighbour, each launch, drive and receive, of one pair module."""
    pins = directions(liberty)
    missing = PORTS - set(module.inputs) - set(module.outputs)
    if missing:
        raise DesignError(f"module {module.name} has no port {', '.join(sorted(missing))}")
    chains = []
    for names, start, end in ((PATH_STAGES, "in_path", "out_path"),
                              (NEIGHBOUR_STAGES, "in_neighbour", "out_neighbour")):
        chain, net, nets = [], start, []
        for name in names:
            found, into, out = stage(module, name, pins)
            if into != net:
                raise DesignError(f"module {module.name}: {name} takes {into}, not {net}")
            chain.append(found)
            nets.append(out)
            net = out
        if net != end:
            raise DesignError(f"module {module.name}: {names[-1]} drives {net}, not {end}")
        chains.append((chain, nets[1]))
    (path, line), (beside, neighbour) = chains
    if {line, neighbour} != set(lines):
        raise DesignError(f"module {module.name}: the drivers feed {line} and {neighbour}, not the lines "
                          f"{' and '.join(lines)}")
    return Pair(module.name, line, neighbour, path, beside)


def pairs(design, liberty, lines):
    return [pair_stages(module, liberty, lines) for module in read_design(design).values()]


# ----------------------------------------------------------------------------
# Logic levels along a chain
# ----------------------------------------------------------------------------

def stage_level(stage, functions, level):
    values = {**stage.ties, stage.input: level}
    return evaluate(functions[stage.cell], values)


def chain_levels(chain, functions, level):
    """Level at each stage output for a level at the chain's input."""
    levels = []
    for item in chain:
        level = stage_level(item, functions, level)
        levels.append(level)
    return levels


def functions_of(liberty):
    from liberty.parser import parse_liberty
    library = parse_liberty(Path(liberty).read_text())
    found = {}
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            if pin["function"] is not None:
                found[str(cell.args[0]).strip('"')] = str(pin["function"]).strip('"')
    return found


# ----------------------------------------------------------------------------
# SPEF of one module
# ----------------------------------------------------------------------------

def module_spef(cell, length, cells, module, liberty, folder, decoupling=None):
    """line.spef of one pair module in a folder of its own, or one of its decoupled files."""
    folder = Path(folder) / module.name
    design = write_module(module, folder)
    ends = design_ends(design, liberty, cell["names"])
    path = folder / (decoupling.name if decoupling else "line.spef")
    path.write_text(render_spef(cell, length, cells, ends, module.name, decoupling))
    return path


# ----------------------------------------------------------------------------
# SPICE netlist of one module
# ----------------------------------------------------------------------------

def cell_rows(module, ports, node=lambda instance, port, net: net):
    """X lines of every cell, each net through `node` and each tie to its rail."""
    rows = []
    for instance in module.instances.values():
        if instance.cell not in ports:
            raise DesignError(f"no extracted netlist of {instance.cell} ({instance.name})")
        nodes = []
        for port in ports[instance.cell]:
            if port in ("VDD", "VSS"):
                nodes.append(port)
                continue
            if port not in instance.pins:
                raise DesignError(f"{instance.name}: port {port} of {instance.cell} is not connected")
            net = instance.pins[port]
            if net in CONSTANTS:
                nodes.append("VDD" if CONSTANTS[net] else "VSS")
            else:
                nodes.append(node(instance, port, net))
        rows.append(f"X{instance.name} {' '.join(nodes)} {instance.cell}")
    return rows


def spice_instances(module, ports, outputs, lines, ladder):
    """X lines of every cell and of the ladder, each line split into its near and far end."""
    drivers = {}

    def node(instance, port, net):
        if net not in lines:
            return net
        # the driver of a line sits at its near end and its load at the far end
        end = "near" if port == outputs[instance.cell] else "far"
        drivers[net] = drivers.get(net, 0) + (end == "near")
        return f"{net}_{end}"

    rows = cell_rows(module, ports, node)
    for net in lines:
        if drivers.get(net) != 1:
            raise DesignError(f"module {module.name}: line {net} has {drivers.get(net, 0)} drivers, not one")
    name, nodes = ladder
    rows.append(f"Xline {' '.join(nodes)} {name}")
    return rows
