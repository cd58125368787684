# ============================================================================
# bench.py  Session-per-arc against process-per-point wall time
# ============================================================================

import argparse
import sys
import time

from . import grid as grids
from .header import read_header
from .kit import read_limits
from .run import Runner, cell_arcs, drivers, full_points


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wireladder.characterise.bench")
    parser.add_argument("--limits", default="signoff/wireladder.limits.toml")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--cell", default="sg13g2_inv_2")
    parser.add_argument("--runs", default="build/runs/bench")
    args = parser.parse_args(argv)

    kit, corners, _ = read_limits(args.limits)
    corner = corners[args.corner]
    header = read_header(kit, corner.name)
    facts = drivers()[args.cell]
    slews, loads = grids.read_grid(f"lib/grids/{corner.name}/{args.cell}.json", args.cell, corner.name)
    points = full_points(slews, loads)
    arcs = cell_arcs(args.cell, facts)

    # Both ways run one ngspice at a time, so the ratio is the cost of process starts and loads
    session = Runner(kit, corner, header, "build/extracted", args.runs)
    start = time.monotonic()
    for arc in arcs:
        session.session(arc, points, facts["settle_ohms"], "session")
    one_session = time.monotonic() - start

    single = Runner(kit, corner, header, "build/extracted", args.runs)
    start = time.monotonic()
    for arc in arcs:
        for index, point in enumerate(points):
            single.session(arc, [point], facts["settle_ohms"], f"point{index}")
    per_point = time.monotonic() - start

    print(f"cell                 {args.cell}")
    print(f"points per arc       {len(points)}")
    print(f"session per arc      {one_session:.1f} s")
    print(f"process per point    {per_point:.1f} s")
    print(f"ratio                {per_point / one_session:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
