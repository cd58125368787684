# ============================================================================
# figures.py  Spiral paper figures 5 to 8 for one case
# ============================================================================

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from ..writers.touchstone import scattering  # noqa: E402
from .__main__ import main as stages  # noqa: E402
from .cases import SpiralError  # noqa: E402
from .fit import read_reference, series_figures  # noqa: E402
from .model import admittance  # noqa: E402
from .solution import quality  # noqa: E402

CASE   = "sg13g2_stacked"
DENSE  = 400
FIELD  = {"marker": "o", "markersize": 3, "linestyle": "none", "label": "field solution"}
MODEL  = {"color": "C1", "label": "RL-branch model"}


def readouts(frequencies, y):
    inductance, resistance = series_figures(frequencies, -1.0 / y[:, 1, 0])
    return {"L": inductance * 1e12, "R": resistance, "S": scattering(y), "Q": quality(y)}


def axes(title, label):
    figure, axis = plt.subplots(figsize=(5.2, 3.6))
    axis.set_xscale("log")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel(label)
    axis.set_title(title, fontsize=10)
    axis.grid(True, which="both", alpha=0.3)
    return figure, axis


def draw(case, folder, out):
    grid, _, reference, _ = read_reference(folder)
    model = json.loads((folder / "spiral.json").read_text())
    dense = np.geomspace(grid[0], grid[-1], DENSE)
    field, fitted = readouts(grid, reference), readouts(dense, admittance(model, dense))
    written = []

    def save(figure, axis, name):
        axis.legend(fontsize=8)
        figure.tight_layout()
        path = out / f"spiral_{name}.png"
        figure.savefig(path, dpi=120)
        plt.close(figure)
        written.append(path)

    for number, key, label in ((5, "L", "L (pH), eq 1"), (6, "R", "R (ohm), eq 2"), (8, "Q", "Q, eq 3")):
        figure, axis = axes(f"{case}, spiral paper figure {number}", label)
        axis.plot(grid / 1e9, field[key], **FIELD)
        axis.plot(dense / 1e9, fitted[key], **MODEL)
        save(figure, axis, f"fig{number}_{key.lower()}")

    figure, grid_axes = plt.subplots(2, 2, figsize=(8.4, 6.0))
    for axis, (row, column), part, label in (
            (grid_axes[0, 0], (0, 0), np.abs, "|S11|"), (grid_axes[0, 1], (0, 0), np.angle, "S11 phase (deg)"),
            (grid_axes[1, 0], (1, 0), np.abs, "|S21|"), (grid_axes[1, 1], (1, 0), np.angle, "S21 phase (deg)")):
        scale = 180 / np.pi if part is np.angle else 1.0
        axis.plot(grid / 1e9, scale * part(field["S"][:, row, column]), **FIELD)
        axis.plot(dense / 1e9, scale * part(fitted["S"][:, row, column]), **MODEL)
        axis.set_xscale("log")
        axis.set_xlabel("frequency (GHz)")
        axis.set_ylabel(label)
        axis.grid(True, which="both", alpha=0.3)
    figure.suptitle(f"{case} at 50 ohm, spiral paper figure 7", fontsize=10)
    save(figure, grid_axes[0, 0], "fig7_s")
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wireladder.spiral.figures")
    parser.add_argument("case", nargs="?", default=CASE)
    parser.add_argument("--build", default="build/spiral")
    parser.add_argument("--out", default="build/figures")
    args = parser.parse_args(argv)
    if stages([args.case, "--build", args.build]) != 0:
        print(f"spiral figures: stages 1 to 4 of {args.case} wrote no model", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        written = draw(args.case, Path(args.build) / Path(args.case).stem, out)
    except (SpiralError, OSError, KeyError, ValueError) as error:
        print(f"spiral figures: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
