# ============================================================================
# structure.py  Structural checks of a written cell.json
# ============================================================================

import math

import numpy as np

from ..synth.model import cell_impedance, relaxation, shunt_admittance
from ..synth.stored import CellError, load_cell, silicon_miss

# Gsi / Csi against sigma / eps0 eps_si, architecture 7
RATIO_TOLERANCE = 1e-6

# Rounding allowance of an eigenvalue of Re Z or Re Y, as a share of the
# largest eigenvalue at the same frequency. The model is evaluated in floating
# point, so an exactly singular Re Y(w) near w = 0 can come out at -1e-30.
ROUNDING = 1e-12

# Passivity band as a multiple of f_max
BAND = 100.0
BAND_POINTS = 2001


# ----------------------------------------------------------------------------
# Checks, each a list of misses
# ----------------------------------------------------------------------------

def positive_misses(cell):
    misses = []
    for name, value in cell["shunt"].items():
        if name.startswith("Cf"):
            if value < 0.0:
                misses.append(f"{name} = {value:.6g} is negative")
        elif value <= 0.0:
            misses.append(f"{name} = {value:.6g} is not positive")
    for key, port in cell["series"].items():
        for name in ("Rdc", "L0"):
            if name in port and port[name] <= 0.0:
                misses.append(f"{name} of port {key} = {port[name]:.6g} is not positive")
        for k, loop in enumerate(port["loops"]):
            for name, value in loop.items():
                if value <= 0.0:
                    misses.append(f"{name} of loop {k + 1} of port {key} = {value:.6g} is not positive")
    return misses


def ratio_misses(cell, sigma, eps_si):
    """Gsi / Csi of every branch against the case's silicon, and no Gsi where it is undoped."""
    if not (math.isfinite(sigma) and sigma >= 0.0):
        return [f"silicon conductivity {sigma!r} S/m is neither 0 (undoped) nor positive"]
    miss = silicon_miss(cell["shunt"], sigma)
    if miss:
        return [miss]
    if sigma == 0.0:
        return []
    rate = relaxation(sigma, eps_si)
    misses = []
    branches = [n[3:] for n in cell["shunt"] if n.startswith("Csi")]
    for branch in branches:
        csi, gsi = cell["shunt"][f"Csi{branch}"], cell["shunt"][f"Gsi{branch}"]
        if csi <= 0.0:
            misses.append(f"Csi{branch} = {csi:.6g} leaves no ratio")
            continue
        error = gsi / csi / rate - 1.0
        if not abs(error) <= RATIO_TOLERANCE:
            misses.append(f"Gsi{branch} / Csi{branch} is off sigma / eps0 eps_si by {error:.3e}")
    return misses


def coupling_misses(cell):
    misses = []
    for key, port in cell["series"].items():
        for k, loop in enumerate(port["loops"]):
            where = f"loop {k + 1} of port {key}"
            if not loop["M"] ** 2 < port["L0"] * loop["Ls"]:
                misses.append(f"{where}: M^2 = {loop['M'] ** 2:.6g} is not below L0 Ls = "
                              f"{port['L0'] * loop['Ls']:.6g}")
            if not loop["K"] < 1.0:
                misses.append(f"{where}: K = {loop['K']:.6g} is not below 1")
            if port["L0"] > 0.0 and loop["Ls"] > 0.0:
                expected = loop["M"] / math.sqrt(port["L0"] * loop["Ls"])
                if not abs(loop["K"] - expected) <= 1e-9 * expected:
                    misses.append(f"{where}: K = {loop['K']:.9g} is not M / sqrt(L0 Ls) = {expected:.9g}")
    return misses


def inductances(cell):
    """L0 and L0 - sum c_i as matrices, c_i = M_i^2 / Ls_i."""
    count = cell["conductors"]
    keys = [["11"]] if count == 1 else [["11", "12"], ["12", "22"]]
    low = np.array([[cell["series"][k]["L0"] for k in row] for row in keys])
    drop = np.array([[sum(l["M"] ** 2 / l["Ls"] for l in cell["series"][k]["loops"]) for k in row]
                     for row in keys])
    return low, low - drop


def inductance_misses(cell):
    misses = []
    for name, matrix in zip(("L0", "L0 - sum c_i"), inductances(cell)):
        least = float(np.linalg.eigvalsh(matrix).min())
        if not least > 0.0:
            misses.append(f"{name} is not positive definite: least eigenvalue {least:.6g} H/m")
    return misses


def band(f_max):
    top = 2 * np.pi * BAND * f_max
    return np.concatenate([[0.0], np.geomspace(top * 1e-12, top, BAND_POINTS)])


def semidefinite_misses(name, matrices, omega):
    misses = []
    for w, matrix in zip(omega, matrices):
        values = np.linalg.eigvalsh(matrix.real)
        allowed = -ROUNDING * max(abs(values).max(), 0.0)
        if not values.min() >= allowed:
            misses.append(f"{name} has eigenvalue {values.min():.6g} at {w / 2 / np.pi:.6g} Hz")
            break
    return misses


def passivity_misses(cell, f_max):
    omega = band(f_max)
    poles = [l["Rs"] / l["Ls"] for port in cell["series"].values() for l in port["loops"]]
    omega = np.unique(np.concatenate([omega, [p for p in poles if p <= omega[-1]]]))
    return (semidefinite_misses("Re Z", cell_impedance(cell["series"], omega), omega)
            + semidefinite_misses("Re Y", shunt_admittance(cell["shunt"], omega), omega))


def check_cell(path, sigma, eps_si, f_max):
    cell = load_cell(path)
    return (positive_misses(cell) + ratio_misses(cell, sigma, eps_si) + coupling_misses(cell)
            + inductance_misses(cell) + passivity_misses(cell, f_max))
