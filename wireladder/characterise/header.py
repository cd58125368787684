# ============================================================================
# header.py  Liberty header reader for a kit corner
# ============================================================================

import re
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty

from .kit import KitError, liberty_path

PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}

UNIT_ATTRIBUTES = {
    "time_unit":               "s",
    "voltage_unit":            "V",
    "current_unit":            "A",
    "pulling_resistance_unit": "ohm",
    "leakage_power_unit":      "W",
}

THRESHOLDS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
)


class HeaderError(Exception):
    pass


@dataclass
class Header:
    library:     str
    source:      str
    voltage:     float
    temperature: float
    process:     float
    thresholds:  dict
    derate:      float
    units:       dict
    text_units:  dict
    slew_index:  list = field(default_factory=list)
    load_index:  list = field(default_factory=list)

    def fraction(self, name):
        return self.thresholds[name] / 100.0

    @property
    def energy_unit(self):
        return self.units["voltage_unit"] ** 2 * self.units["capacitive_load_unit"]


# ----------------------------------------------------------------------------
# Unit strings
# ----------------------------------------------------------------------------

def parse_unit(name, value, base):
    text = str(value).strip().strip('"')
    match = re.fullmatch(r"(1|10|100)\s*([fpnumk]?)" + re.escape(base), text)
    if not match:
        raise HeaderError(f"attribute '{name}' is garbled: {value!r}")
    return float(match.group(1)) * PREFIX[match.group(2)]


def parse_capacitance_unit(value):
    try:
        number, scale = value[0], str(value[1]).lower()
        return float(number) * {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9}[scale]
    except (TypeError, IndexError, KeyError, ValueError):
        raise HeaderError(f"attribute 'capacitive_load_unit' is garbled: {value!r}")


def number(group, name):
    if name not in group:
        raise HeaderError(f"attribute '{name}' is missing")
    try:
        return float(group[name])
    except (TypeError, ValueError):
        raise HeaderError(f"attribute '{name}' is garbled: {group[name]!r}")


# ----------------------------------------------------------------------------
# Header text
# ----------------------------------------------------------------------------

def header_text(text):
    match = re.search(r"^\s*cell\s*\(", text, re.M)
    head = text[:match.start()] if match else text
    if "library" not in head:
        raise HeaderError("no library group")
    return head + "\n}\n"


def index_values(group, name):
    try:
        text = str(group[name][0]).strip().strip('"')
        values = [float(x) for x in text.split(",")]
    except (KeyError, IndexError, TypeError, ValueError):
        raise HeaderError(f"attribute '{name}' of the delay template is garbled")
    if any(b <= a for a, b in zip(values, values[1:])) or values[0] <= 0.0:
        raise HeaderError(f"attribute '{name}' of the delay template is not rising and positive")
    return values


def table_index(library):
    for template in library.get_groups("lu_table_template"):
        variables = (str(template.get("variable_1", "")), str(template.get("variable_2", "")))
        if variables == ("input_net_transition", "total_output_net_capacitance"):
            return index_values(template, "index_1"), index_values(template, "index_2")
    raise HeaderError("no lu_table_template indexed by input_net_transition "
                      "and total_output_net_capacitance")


def read_header_text(text, source="<text>"):
    try:
        library = parse_liberty(header_text(text))
    except HeaderError:
        raise
    except Exception as error:
        raise HeaderError(f"{source}: header does not parse: {error}")

    units, text_units = {}, {}
    for name, base in UNIT_ATTRIBUTES.items():
        if name not in library:
            raise HeaderError(f"attribute '{name}' is missing")
        units[name] = parse_unit(name, library[name], base)
        text_units[name] = str(library[name]).strip('"')
    if "capacitive_load_unit" not in library:
        raise HeaderError("attribute 'capacitive_load_unit' is missing")
    raw = library["capacitive_load_unit"]
    units["capacitive_load_unit"] = parse_capacitance_unit(raw)
    text_units["capacitive_load_unit"] = f"{raw[0]},{str(raw[1]).lower()}"

    thresholds = {}
    for name in THRESHOLDS:
        value = number(library, name)
        if not 0.0 < value < 100.0:
            raise HeaderError(f"attribute '{name}' is out of range: {value}")
        thresholds[name] = value
    for edge in ("rise", "fall"):
        if thresholds[f"slew_lower_threshold_pct_{edge}"] >= thresholds[f"slew_upper_threshold_pct_{edge}"]:
            raise HeaderError(f"slew thresholds of the {edge} edge are not in order")
    derate = number(library, "slew_derate_from_library")
    if derate <= 0.0:
        raise HeaderError(f"attribute 'slew_derate_from_library' is out of range: {derate}")

    slews, loads = table_index(library)
    return Header(
        library     = str(library.args[0]),
        source      = source,
        voltage     = number(library, "nom_voltage"),
        temperature = number(library, "nom_temperature"),
        process     = number(library, "nom_process"),
        thresholds  = thresholds,
        derate      = derate,
        units       = units,
        text_units  = text_units,
        slew_index  = slews,
        load_index  = loads,
    )


def read_header(kit, corner):
    path = liberty_path(kit, corner)
    return read_header_text(Path(path).read_text(), source=str(path))


def check_corner(header, corner):
    if abs(header.voltage - corner.vdd) > 1e-9:
        raise KitError(f"corner {corner.name}: vdd {corner.vdd} differs from the kit's nom_voltage {header.voltage}")
    if abs(header.temperature - corner.temp) > 1e-9:
        raise KitError(f"corner {corner.name}: temp {corner.temp} differs from the kit's nom_temperature {header.temperature}")
