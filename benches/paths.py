# ============================================================================
# paths.py  Bench of whole paths, OpenSTA against ngspice
# ============================================================================

import argparse
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from line import build_line  # noqa: E402
from wireladder.cascade import LIBERTY  # noqa: E402
from wireladder.solver.cases import load_case  # noqa: E402
from wireladder.verify.design import read_design  # noqa: E402
from wireladder.verify.paths import (CASES, Setting, figures, read_missed, results, run_pairs,  # noqa: E402
                                     spef_error, write_results)

CASE    = "paper_pair"
FOLDER  = Path("build/benches/paths")
DESIGN  = Path("tests/cases/pair_paths.v")
LIMITS  = Path("signoff/wireladder.limits.toml")
PENDING = Path("signoff/pending")
CORNER  = "slow_1p08V_125C"


def tree():
    """Commit of the tree the bench ran on, and whether it had changes."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                                check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                                 text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return {"commit": None, "changed": None}
    return {"commit": commit, "changed": bool(changed)}


def processor_time():
    own, children = (resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/paths.py")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)
    started, processor, commit = time.monotonic(), processor_time(), tree()
    try:
        made = build_line(CASE, FOLDER)
        length = load_case(CASE).length
        missed = read_missed(PENDING, set(read_design(DESIGN)))
        setting = Setting(LIBERTY, DESIGN, Path(args.netlists), LIMITS, CORNER)
        found, sta, rows, runs = run_pairs(setting, made["cell"], length, made["cells"], made["ladder"], FOLDER,
                                           args.workers)
        printed = figures(rows, missed)
        printed["spef_capacitance_error_pct"] = spef_error(made["cell"], length, sta)
    except Exception as error:
        print(f"paths: {error}", file=sys.stderr)
        return 1
    found_results = results(found, sta, rows, runs, printed, missed)
    found_results["run"] = {**commit, "command": "python3 benches/paths.py", "by_signoff": "SIGNOFF_DIR" in os.environ,
                            "workers": args.workers, "wall_s": round(time.monotonic() - started),
                            "processor_s": round(processor_time() - processor)}
    write_results(FOLDER / "paths.json", found_results)
    for row in sorted(rows, key=lambda r: (r["module"], CASES.index(r["case"]))):
        for edge in ("rise", "fall"):
            sta_arrival, spice = row["opensta"][edge], row["ngspice"][edge]
            print(f"paths: {row['module']:<13} {row['case']:<8} {edge:<4} line {row['line_edge'][edge]:<4} "
                  f"k {row['factor'][edge]:6.3f}  OpenSTA {sta_arrival * 1e9:8.4f} ns  "
                  f"ngspice {spice * 1e9:8.4f} ns  {100 * (sta_arrival - spice) / spice:+7.2f} %", file=sys.stderr)
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
