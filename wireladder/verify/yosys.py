# ============================================================================
# yosys.py  Mapping of a small design on a written library
# ============================================================================

import re
from pathlib import Path
from string import Template

from liberty.parser import parse_liberty

from ..tools import yosys, yosys_error

SCRIPTS = Path(__file__).resolve().parents[2] / "tcl"

# Least number of distinct library cells the mapped design must use
LEAST_CELLS = 4

CELL_LINE = re.compile(r"^\s+(\d+)\s+(\S+)\s+(\w+)$")
EQUIVALENT = "Equivalence successfully proven!"


class YosysError(Exception):
    pass


def library_cells(liberty):
    try:
        library = parse_liberty(Path(liberty).read_text())
    except Exception as error:
        raise YosysError(f"Liberty {liberty} cannot be read: {error}") from None
    return {str(c.args[0]).strip('"') for c in library.get_groups("cell")}


def run_yosys(script, values, folder, name):
    text = Template((SCRIPTS / script).read_text()).substitute({k: str(v) for k, v in values.items()})
    return yosys(text, folder, name, error=YosysError)


def map_design(source, top, liberty, folder):
    for path in (source, liberty):
        if not Path(path).is_file():
            raise YosysError(f"{path} is missing")
    mapped = Path(folder) / f"{top}_mapped.v"
    code, log = run_yosys("map.ys", {"source": Path(source).resolve(), "top": top,
                                     "liberty": Path(liberty).resolve(), "mapped": mapped.resolve()},
                          folder, "map")
    if code != 0 or not mapped.is_file():
        raise YosysError(f"Yosys mapping of {source} failed with {code}: {yosys_error(log)}")
    return mapped


def used_cells(log):
    """Cell counts of the stat -liberty table, with the area of each."""
    found = {}
    for line in log.splitlines():
        match = CELL_LINE.match(line)
        if match and match.group(3) not in ("wires", "bits", "cells", "ports"):
            found[match.group(3)] = (int(match.group(1)), match.group(2))
    return found


def mapping_misses(source, mapped, top, liberty, folder):
    """Cells outside the library, too few cells, and any failed equivalence."""
    code, log = run_yosys("map_check.ys", {"source": Path(source).resolve(), "top": top,
                                           "liberty": Path(liberty).resolve(), "mapped": Path(mapped).resolve()},
                          folder, "map_check")
    misses = [] if code == 0 else [f"Yosys exited with {code}: {yosys_error(log)}"]
    cells = used_cells(log)
    known = library_cells(liberty)
    for name, (count, area) in sorted(cells.items()):
        if name not in known:
            misses.append(f"cell {name} is not in {liberty}")
        elif area == "-":
            misses.append(f"cell {name} has no area in stat -liberty")
    if len(cells) < LEAST_CELLS:
        noun = "cell" if len(cells) == 1 else "cells"
        misses.append(f"the mapped design uses {len(cells)} library {noun}, fewer than {LEAST_CELLS}")
    if EQUIVALENT not in log:
        misses.append("Yosys did not prove the mapped netlist equivalent to its source")
    return misses, cells
