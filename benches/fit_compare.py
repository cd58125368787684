# ============================================================================
# fit_compare.py  Own series fit beside scikit-rf vector fitting
# ============================================================================

import contextlib
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from wireladder.solver.__main__ import main as solve  # noqa: E402
from wireladder.synth.params import read_params  # noqa: E402
from wireladder.synth.series import SeriesError, fit_series  # noqa: E402
from wireladder.verify.compare import compare  # noqa: E402
from wireladder.verify.fit import lossless_rows  # noqa: E402
from wireladder.cascade import highest_frequency  # noqa: E402

CASES  = ("paper_pair", "paper_pair_50ohmcm")
BUILD  = "build"
CORNER = "slow_1p08V_125C"


def main(argv=None):
    cases = (argv if argv is not None else sys.argv[1:]) or CASES
    for case in cases:
        with contextlib.redirect_stdout(sys.stderr):
            if solve([case, "--build", BUILD]) != 0:
                return 1
        solved = read_params(case, BUILD)
        omega, z, _ = solved.part(training=True)
        held, z_held, _ = solved.part(training=False)
        f_max = highest_frequency(f"lib/{CORNER}/wireladder.lib")
        try:
            fit = fit_series(omega, z, case, f_max)
        except SeriesError as error:
            print(f"fit_compare: {error}", file=sys.stderr)
            continue
        found = compare(omega, z, held, z_held, fit, f_max)
        print(f"{case}_poles = {found['poles']}")
        for side, result in found.items():
            for row, (value, _) in sorted(result["rows"].items()):
                print(f"{case}_{side}_{row.lower()}_pct = {100 * value:.6g}")
            print(f"{case}_{side}_elements = {result['elements']}")
            print(f"{case}_{side}_passive = {int(result['passive'])}")
        for row, (value, _) in sorted(lossless_rows(case, BUILD).items()):
            print(f"{case}_lossless_{row.lower()}_pct = {100 * value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
