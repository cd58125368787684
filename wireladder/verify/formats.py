# ============================================================================
# formats.py  SPEF and SDF of each pair module, and their reading
# ============================================================================

import argparse
import sys
from pathlib import Path

from ..cascade import LIBERTY, cell_count, highest_frequency, read_cell
from ..solver.cases import load_case
from .design import pairs, read_design
from .paths import INPUT_TRANSITION, module_runs, output_pins, stage_pins
from .sta_paths import read_timing, run_sta, timed

ROOT   = Path(__file__).resolve().parents[2]
DESIGN = ROOT / "tests" / "cases" / "pair_paths.v"

# Annotated arrival against the arrival timed from SPEF
SDF_AGREEMENT = 1e-3


class FormatError(Exception):
    pass


def line_of(case, build, liberty):
    """The case's cell, length and cell count."""
    found = load_case(case)
    cell = read_cell(Path(build) / found.name / "cell.json")
    cells = found.cells or cell_count(found.name, cell, found.length, highest_frequency(liberty))
    return cell, found.length, cells


def edge_files(case, build, liberty, design, out):
    """line.spef and the four decoupled files of every pair module, with the OpenSTA run of each."""
    cell, length, cells = line_of(case, build, liberty)
    modules = read_design(design)
    return {pair.module: module_runs(liberty, design, pair, modules[pair.module], cell, length, cells, out)
            for pair in pairs(design, liberty, list(cell["names"]))}, list(cell["names"])


def module_pins(design, liberty, lines):
    outputs = output_pins(liberty)
    return {pair.module: stage_pins(pair, outputs) for pair in pairs(design, liberty, lines)}


# ----------------------------------------------------------------------------
# SDF written and read back
# ----------------------------------------------------------------------------

def write_sdf(liberty, design, module, spef, pins, lines, path):
    """Times the module from its SPEF at factor 1 and writes its SDF."""
    timing = timed(liberty, design, module, pins, lines, INPUT_TRANSITION, spef=spef, factor=1.0,
                   sdf_write=path)
    if not Path(path).is_file():
        raise FormatError(f"OpenSTA wrote no {path}")
    return timing


def read_sdf(liberty, design, module, sdf, pins):
    """Times the module from its SDF alone, and returns the timing with every miss of the log."""
    code, log = run_sta(liberty, design, module, pins, [], INPUT_TRANSITION, sdf_read=sdf)
    return read_timing(code, log, pins, [])


def arrival_misses(annotated, timed_from_spef, bound=SDF_AGREEMENT):
    misses = []
    for key, value in timed_from_spef.items():
        if key not in annotated:
            misses.append(f"no annotated arrival of {key[0]} {key[1]}")
            continue
        if value <= 0.0:
            continue
        difference = abs(annotated[key] - value) / value
        if difference > bound:
            misses.append(f"{key[0]} {key[1]}: annotated arrival {annotated[key]:.6g} ns is "
                          f"{100 * difference:.3g} % off {value:.6g} ns")
    return misses


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wireladder.verify.formats")
    parser.add_argument("case", nargs="?", default="paper_pair")
    parser.add_argument("--build", default="build")
    parser.add_argument("--liberty", default=str(LIBERTY))
    parser.add_argument("--design", default=str(DESIGN))
    parser.add_argument("--out", default="build/paths")
    args = parser.parse_args(argv)
    try:
        written, lines = edge_files(args.case, args.build, args.liberty, args.design, args.out)
        pins = module_pins(args.design, args.liberty, lines)
        for module, runs in written.items():
            quiet = runs["spefs"]["quiet"]
            sdf = quiet.parent / f"{module}.sdf"
            write_sdf(args.liberty, args.design, module, quiet, pins[module], lines, sdf)
            print(f"{module}: written to {quiet.parent}/, line.spef, {module}.sdf and")
            for key, factors in runs["factors"].items():
                print(f"    {runs['spefs'][key].name:<24} " + "  ".join(f"k {k:7.4f} on {net}"
                                                                   for net, k in factors.items()))
    except Exception as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
