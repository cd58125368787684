# ============================================================================
# bench.py  Spectral sweep time against the finite-difference solver
# ============================================================================

import argparse
import sys
import time

from . import difference, frequencies, spectral
from .cases import DEFAULT, load_case
from .edges import cross_section, extensions
from .series import series
from .shunt import CONDUCTOR, shunt

# Finite-difference points timed, then scaled to the sweep
SAMPLES = (1e6, 1e9, 50e9)


def timed(work):
    spectral.cached.cache_clear()
    start = time.process_time()
    work()
    return time.process_time() - start


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wireladder.solver.bench")
    parser.add_argument("case", nargs="?", default=DEFAULT)
    parser.add_argument("--build", default="build")
    args = parser.parse_args(argv)

    case = load_case(args.case)
    edges, status = extensions(case, args.build)
    grid, _ = frequencies.sweep()
    count = grid.size

    # Spectral sweeps, each from an empty Galerkin cache
    shunt_seconds = timed(lambda: shunt(case, grid, extensions=edges.shunt.extensions))
    series_seconds = timed(lambda: series(case, grid, extensions=edges.series.extensions))

    # Finite-difference points over the case's own silicon
    layers, strips = cross_section(case, CONDUCTOR)
    silicon = difference.Layer(layers[0].thickness, layers[0].permittivity, case.stack.silicon_conductivity)
    start = time.process_time()
    for frequency in SAMPLES:
        difference.solve([silicon, layers[1]], list(strips), frequency)
    difference_seconds = (time.process_time() - start) / len(SAMPLES)

    shunt_each = shunt_seconds / count
    print(f"{case.name}, {count} frequencies, processor seconds, edge extensions {status}")
    print(f"shunt        {shunt_seconds:9.3f} s   {shunt_each:.2e} s per frequency")
    print(f"series       {series_seconds:9.3f} s   {series_seconds / count:.2e} s per frequency")
    print(f"difference   {difference_seconds:9.3f} s per frequency, timed at "
          + ", ".join(f"{f / 1e9:g}" for f in SAMPLES)
          + f" GHz and scaled to {count} frequencies, {difference_seconds * count:.0f} s")
    print(f"ratio        {difference_seconds / shunt_each:9.0f}   difference over shunt, per frequency")
    return 0


if __name__ == "__main__":
    sys.exit(main())
