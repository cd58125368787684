# ============================================================================
# fit.py  RL-branch model fitted to the field solution
# ============================================================================

import csv
import json
import math
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from .cases import SpiralError
from .model import dc_inductance, dc_resistance, misses, series_impedance

# Spiral rows of architecture 7
L_ROW = 0.02
R_ROW = 0.05

MOST_BRANCHES = 3
EVALUATIONS   = 4000

# Weight of the levels' DC split, a soft pull that -1 / Y21 alone does not
# decide once two levels stand in shunt
SPLIT_WEIGHT = 0.2

# Y11 + Y21 above this share of Y21 means the reference carries shunt parts
SHUNT_SHARE = 1e-9


class FitMiss(SpiralError):
    pass


def branch_words(count):
    return f"{count} RL branch{'' if count == 1 else 'es'} a level"


# ----------------------------------------------------------------------------
# Reference of stage 2
# ----------------------------------------------------------------------------

def read_reference(folder):
    folder = Path(folder)
    path = folder / "reference.csv"
    if not path.is_file():
        raise SpiralError(f"{path} does not exist, run stage 2 first")
    rows = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    reader = csv.reader(rows)
    header = next(reader, None)
    if not header or header[:2] != ["frequency_hz", "set"]:
        raise SpiralError(f"{path}: header does not start with frequency_hz,set")
    frequencies, training, entries = [], [], []
    for number, row in enumerate(reader, 2):
        if len(row) != len(header) or row[1] not in ("training", "held_out"):
            raise SpiralError(f"{path}: row {number} is not a reference row")
        try:
            values = [float(v) for v in row[2:10]]
        except ValueError:
            raise SpiralError(f"{path}: row {number} holds a field that is not a number") from None
        frequencies.append(float(row[0]))
        training.append(row[1] == "training")
        entries.append([complex(values[k], values[k + 1]) for k in range(0, 8, 2)])
    if not frequencies:
        raise SpiralError(f"{path} holds no frequency")
    entries = np.array(entries)
    admittance = np.stack([np.stack([entries[:, 0], entries[:, 2]], -1),
                           np.stack([entries[:, 1], entries[:, 3]], -1)], 1)
    if not np.all(np.isfinite(admittance)):
        raise SpiralError(f"{path} holds a value that is not finite")
    summary_path = folder / "summary.json"
    if not summary_path.is_file():
        raise SpiralError(f"{summary_path} does not exist, run stage 2 first")
    summary = json.loads(summary_path.read_text())
    return np.array(frequencies), np.array(training), admittance, summary


def series_figures(frequencies, impedance):
    return np.imag(impedance) / (2 * np.pi * frequencies), np.real(impedance)


def errors(model, frequencies, admittance):
    """Relative L and R errors of the model's -1 / Y21 against the reference's."""
    omega = 2 * np.pi * frequencies
    found_l, found_r = series_figures(frequencies, series_impedance(model, omega))
    wanted_l, wanted_r = series_figures(frequencies, -1.0 / admittance[:, 1, 0])
    return found_l / wanted_l - 1.0, found_r / wanted_r - 1.0


def worst(frequencies, values):
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("an error array is empty or holds a value that is not finite")
    index = int(np.argmax(np.abs(values)))
    return float(abs(values[index])), float(frequencies[index])


# ----------------------------------------------------------------------------
# Parameters, positive and K in (0, 1) by construction
# ----------------------------------------------------------------------------

def unpack(theta, names, branches):
    levels, at = [], 0
    for name in names:
        l0, r0 = np.exp(theta[at:at + 2])
        pairs = np.exp(theta[at + 2:at + 2 + 2 * branches]).reshape(branches, 2)
        levels.append({"name": name, "L0": float(l0), "R0": float(r0),
                       "branches": [{"R": float(r), "L": float(inductance)} for r, inductance in pairs]})
        at += 2 + 2 * branches
    coupling = []
    for a in range(len(names)):
        for b in range(a + 1, len(names)):
            coupling.append({"first": names[a], "second": names[b], "K": float(1.0 / (1.0 + np.exp(-theta[at])))})
            at += 1
    return {"levels": levels, "coupling": coupling}


def split_targets(summary):
    # DC resistance each level needs for the field solution's current split,
    # and the levels' DC inductance matrix
    levels = summary.get("levels")
    if not levels or not levels.get("names"):
        raise SpiralError("summary.json names no levels, rerun stage 2")
    resistance = np.array(levels["resistance_ohm"], float)
    inductance = np.array(levels["inductance_h"], float)
    count = len(levels["names"])
    if resistance.shape != (count, count) or inductance.shape != (count, count):
        raise SpiralError(f"summary.json holds level matrices of shapes {resistance.shape} and "
                          f"{inductance.shape} for {count} levels")
    return {"names": list(levels["names"]), "resistance": 1.0 / np.linalg.solve(resistance, np.ones(count)),
            "inductance": inductance}


def start(summary, branches, low, high):
    targets = split_targets(summary)
    names, resistance, inductance = targets["names"], targets["resistance"], targets["inductance"]
    rise, fall = high[1] / low[1], high[0] / low[0]
    theta = []
    for index in range(len(names)):
        r0 = resistance[index] * max(1.5 * rise, 1.1)
        conductance = 1.0 / resistance[index] - 1.0 / r0
        theta += [math.log(inductance[index, index] * min(fall, 1.0) * 0.98), math.log(r0)]
        for corner in np.geomspace(2e9, 30e9, branches):
            r = branches / conductance
            theta += [math.log(r), math.log(r / (2 * math.pi * corner))]
    for a in range(len(names)):
        for b in range(a + 1, len(names)):
            k = inductance[a, b] / math.sqrt(inductance[a, a] * inductance[b, b])
            k = min(max(k, 0.01), 0.99)
            theta.append(math.log(k / (1.0 - k)))
    return names, np.array(theta), targets


def split_residuals(model, targets):
    found = []
    levels = model["levels"]
    for index, level in enumerate(levels):
        found.append((dc_resistance(level) / targets["resistance"][index] - 1.0) / L_ROW)
        found.append((dc_inductance(level) / targets["inductance"][index, index] - 1.0) / L_ROW)
    for pair in model["coupling"]:
        a = targets["names"].index(pair["first"])
        b = targets["names"].index(pair["second"])
        mutual = pair["K"] * math.sqrt(levels[a]["L0"] * levels[b]["L0"])
        found.append((mutual / targets["inductance"][a, b] - 1.0) / L_ROW)
    return SPLIT_WEIGHT * np.array(found)


# ----------------------------------------------------------------------------
# Fit of one branch count, and the least count that meets the rows
# ----------------------------------------------------------------------------

def fit_branches(frequencies, admittance, summary, branches):
    wanted_l, wanted_r = series_figures(frequencies, -1.0 / admittance[:, 1, 0])
    low = (wanted_l[0], wanted_r[0])
    high = (wanted_l[-1], wanted_r[-1])
    names, theta, targets = start(summary, branches, low, high)

    def residual(values):
        model = unpack(values, names, branches)
        l_error, r_error = errors(model, frequencies, admittance)
        parts = [l_error / L_ROW, r_error / R_ROW]
        if len(names) > 1:
            parts.append(split_residuals(model, targets))
        return np.concatenate(parts)

    solved = least_squares(residual, theta, method="trf", max_nfev=EVALUATIONS, x_scale=1.0)
    return unpack(solved.x, names, branches)


def check_reference(frequencies, admittance):
    shunt = np.abs(admittance[:, 0, 0] + admittance[:, 1, 0]) / np.abs(admittance[:, 1, 0])
    if np.max(shunt) > SHUNT_SHARE:
        raise SpiralError("the reference carries shunt admittance, and the fit of Cox, Rsub, Csub and the "
                          "feed-through capacitance of architecture 12.3 is not built")


def choose(frequencies, training, admittance, summary):
    """The least branch count from 1 to 3 whose training errors meet both rows."""
    check_reference(frequencies, admittance)
    chosen = frequencies[training]
    tried = []
    for branches in range(1, MOST_BRANCHES + 1):
        model = fit_branches(chosen, admittance[training], summary, branches)
        broken = misses(model)
        if broken:
            raise SpiralError(f"the fit of {branches} branches broke its own construction: {broken[0]}")
        l_error, r_error = errors(model, chosen, admittance[training])
        (l_worst, l_at), (r_worst, r_at) = worst(chosen, l_error), worst(chosen, r_error)
        tried.append({"branches": branches, "l_pct": 100 * l_worst, "l_at_hz": l_at,
                      "r_pct": 100 * r_worst, "r_at_hz": r_at})
        if l_worst <= L_ROW and r_worst <= R_ROW:
            return model, tried
    best = min(tried, key=lambda t: max(t["l_pct"] / (100 * L_ROW), t["r_pct"] / (100 * R_ROW)))
    raise FitMiss(f"no count of 1 to {MOST_BRANCHES} RL branches meets the rows at the training frequencies, "
                  f"the best ({best['branches']}) misses L by {best['l_pct']:.3f} % at "
                  f"{best['l_at_hz'] / 1e9:.4g} GHz and R by {best['r_pct']:.3f} % at "
                  f"{best['r_at_hz'] / 1e9:.4g} GHz against {100 * L_ROW:g} and {100 * R_ROW:g} %")
