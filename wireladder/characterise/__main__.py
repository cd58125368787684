# ============================================================================
# __main__.py  Command line of the characteriser
# ============================================================================

import argparse
import sys
import time
from pathlib import Path

from ..writers.liberty import write_liberty
from .kit import KitError, read_limits
from .run import characterise

ROOT = Path(__file__).resolve().parents[2]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wireladder.characterise")
    parser.add_argument("--limits", default="signoff/wireladder.limits.toml")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--runs", default="build/runs")
    parser.add_argument("--grids", default="lib/grids")
    parser.add_argument("--refine", action="store_true", help="choose grids anew and write them")
    parser.add_argument("--out", required=True, help="Liberty file to write")
    args = parser.parse_args(argv)

    start = time.monotonic()
    try:
        kit, corners, _ = read_limits(args.limits)
        if args.corner not in corners:
            raise KitError(f"corner '{args.corner}' is not in {args.limits}")
        corner = corners[args.corner]
        header, cells = characterise(kit, corner, args.cells, args.netlists, args.runs,
                                     args.grids, refine_grid=args.refine)
    except Exception as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    path = write_liberty(args.out, f"wireladder_{corner.name}", corner, header, cells)
    print(f"wrote {path} ({len(cells)} cells) in {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
