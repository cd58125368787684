# ============================================================================
# ranges.py  Timed stages against the written tables' range
# ============================================================================

from pathlib import Path

from liberty.parser import parse_liberty

from ..characterise.grid import GridError, check_axis, within


class RangeError(Exception):
    pass


def index_of(group, name):
    try:
        text = str(group[name][0]).strip().strip('"')
        return check_axis([float(x) for x in text.split(",")], name)
    except (KeyError, IndexError, ValueError, GridError) as error:
        raise RangeError(f"{name} of {group.args} is garbled: {error}")


def table_ranges(path):
    path = Path(path)
    if not path.is_file():
        raise RangeError(f"library {path} is missing")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise RangeError(f"library {path} does not parse: {error}")
    templates = {str(t.args[0]): t for t in library.get_groups("lu_table_template")}
    ranges = {}
    for cell in library.get_groups("cell"):
        name = str(cell.args[0])
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    for group in timing.get_groups(kind):
                        source = group if "index_1" in group else templates.get(str(group.args[0]))
                        if source is None:
                            raise RangeError(f"{name}: table {kind} names no known template")
                        slews, loads = index_of(source, "index_1"), index_of(source, "index_2")
                        low_s, high_s, low_c, high_c = ranges.get(name, (0.0, float("inf"), 0.0, float("inf")))
                        ranges[name] = (max(low_s, slews[0]), min(high_s, slews[-1]),
                                        max(low_c, loads[0]), min(high_c, loads[-1]))
    if not ranges:
        raise RangeError(f"library {path} holds no timing table")
    return ranges


def outside(ranges, stages):
    """Stages (cell, input slew, load, label) that lie outside the written tables."""
    misses = []
    for cell, slew, load, label in stages:
        if cell not in ranges:
            misses.append(f"{label}: cell {cell} is not in the library")
            continue
        low_s, high_s, low_c, high_c = ranges[cell]
        if not within([low_s, high_s], [low_c, high_c], slew, load):
            misses.append(f"{label}: {cell} at slew {slew:g} and load {load:g} lies outside "
                          f"slews {low_s:g} to {high_s:g} and loads {low_c:g} to {high_c:g}")
    return misses
