# ============================================================================
# series.py  Passive eq 14 cell, each entry with loops of its own
# ============================================================================

import numpy as np
from scipy.optimize import linprog, minimize

from . import rational, rows
from .model import port_impedance

ITERATIONS   = 20
MARGIN       = 0.02

# The plan allows three loops an entry. z12 of paper_pair needs a fourth
# (pending plan:synth:four_loops), so a fourth is tried only after three miss.
PLAN_LOOPS   = 3
MAX_LOOPS    = 4

# Nelder-Mead evaluations per loop in the search over log poles
REFINE_EVALUATIONS = 100
SEARCH_REACH       = 100.0     # lowest pole, below the lowest training frequency

# Re Z rows of architecture 4.2, w = 0 and log-spaced points up to 100 f_max
BAND             = 100.0
BAND_POINTS      = 400
BAND_DECADES     = 12

# HiGHS holds every row to this in the scaled unknowns. The Re z12 rows are
# held a share PASSIVITY_SHARE inside min(Re z11, Re z22), so that the
# solver's tolerance never carries Re Z across semidefinite.
FEASIBILITY      = 1e-10
PASSIVITY_SHARE  = 1e-6

# R of each self entry at the lowest training frequency, as a share of itself
DC_SHARE         = 1e-5


class SeriesError(Exception):
    def __init__(self, message, tried=None, counts=None):
        super().__init__(message)
        self.tried = tried or {}
        self.counts = counts or {}


# ----------------------------------------------------------------------------
# Row weights
# ----------------------------------------------------------------------------

def references(omega, z):
    """Reference of the real and imaginary part of each entry, as the rows judge it."""
    count = z.shape[1]
    refs = []
    for i, j in rows.entries(count):
        entry = z[:, i, j]
        if i == j:
            real = np.abs(entry.real)
        else:
            floor = rows.R12_FLOOR * np.sqrt(z[:, 0, 0].real * z[:, 1, 1].real)
            real = np.maximum(np.abs(entry.real), floor)
        refs.append((real, np.abs(entry.imag)))
    return refs


def entry_rows(errors, key):
    """Worst error of each row of one entry, as {row: error}."""
    return {row: float(np.max(values)) for (row, entry), values in errors.items() if entry == key}


def entry_meets(found):
    if not found:
        raise rows.RowError("no row to judge")
    return all(value <= rows.LIMITS[row] for row, value in found.items())


def passivity_band(f_max):
    top = 2 * np.pi * BAND * f_max
    return np.concatenate([[0.0], np.geomspace(top * 10.0 ** -BAND_DECADES, top, BAND_POINTS - 1)])


# ----------------------------------------------------------------------------
# Levy and Sanathanan-Koerner poles of one entry
# ----------------------------------------------------------------------------

def entry_poles(omega, z, key, loops, iterations=ITERATIONS):
    """Poles p_i > 0 (rad/s) of one entry alone, in ascending order."""
    pairs = rows.entries(z.shape[1])
    place = [rows.label(p) for p in pairs].index(key)
    i, j = pairs[place]
    real, imag = references(omega, z)[place]
    weights = np.array([[1.0 / real, 1.0 / imag]])
    poles = rational.fit_poles(1j * omega, z[None, :, i, j], weights, loops, iterations, slope=True)
    return np.sort(-poles)


# ----------------------------------------------------------------------------
# Least worst error for fixed poles, a linear programme
# ----------------------------------------------------------------------------

class Layout:
    """Places of Rdc, L0, the residues and the worst error of each entry."""

    def __init__(self, poles):
        self.keys = list(poles)
        self.rdc, self.l0, self.c, self.t = {}, {}, {}, {}
        size = 0
        for key in self.keys:
            if key[0] == key[1]:
                self.rdc[key] = size
                size += 1
            self.l0[key] = size
            self.c[key] = list(range(size + 1, size + 1 + len(poles[key])))
            self.t[key] = size + 1 + len(poles[key])
            size = self.t[key] + 1
        self.size = size

    def row(self):
        return np.zeros(self.size)


def response(poles, omega):
    """Real part and inductance drop of c s^2 / (s + p) per unit c, (F, n)."""
    w2 = np.asarray(omega, dtype=float)[:, None] ** 2
    p = np.asarray(poles, dtype=float)[None]
    return w2 * p / (w2 + p**2), w2 / (w2 + p**2)


def error_rows(omega, z, poles, layout, scale, shared):
    """|model - solved| / (reference limit) <= t of each entry, as A x <= b."""
    refs = dict(zip([rows.label(p) for p in rows.entries(z.shape[1])], references(omega, z)))
    blocks, targets = [], []
    for key in layout.keys:
        i, j = int(key[0]) - 1, int(key[1]) - 1
        entry = z[:, i, j]
        real_ref, imag_ref = refs[key]
        resist, induct = response(poles[key], omega)
        limit_r = rows.LIMITS["R" if i == j else "R12"]
        limit_l = rows.LIMITS["L" if i == j else "L12"]

        a = np.zeros((len(omega), layout.size))
        fixed = 0.0 if i == j else shared
        if key in layout.rdc:
            a[:, layout.rdc[key]] = scale["rdc"]
        a[:, layout.c[key]] = resist * scale["l"]
        a /= (real_ref * limit_r)[:, None]
        real = (entry.real - fixed) / (real_ref * limit_r)

        b = np.zeros((len(omega), layout.size))
        b[:, layout.l0[key]] = scale["l"]
        b[:, layout.c[key]] = -induct * scale["l"]
        b /= (imag_ref / omega * limit_l)[:, None]
        imag = (entry.imag / omega) / (imag_ref / omega * limit_l)

        for matrix, target in ((a, real), (b, imag)):
            over = matrix.copy()
            over[:, layout.t[key]] = -1.0
            under = -matrix
            under[:, layout.t[key]] = -1.0
            blocks += [over, under]
            targets += [target, -target]
    return blocks, targets


def resistance_start_rows(omega, z, poles, layout, scale):
    """R of z11 and z22 at the lowest training frequency within DC_SHARE of the
    solver's, which keeps Rdc at the metal's DC resistance where the least worst
    error would spread its ripple down to w = 0."""
    blocks, targets = [], []
    low = omega[:1]
    for key in layout.keys:
        if key not in layout.rdc:
            continue
        k = int(key[0]) - 1
        solved = z[0, k, k].real
        row = layout.row()
        row[layout.rdc[key]] = scale["rdc"]
        row[layout.c[key]] = response(poles[key], low)[0][0] * scale["l"]
        row /= DC_SHARE * solved
        blocks += [row, -row]
        targets += [solved / (DC_SHARE * solved) + 1.0, -solved / (DC_SHARE * solved) + 1.0]
    return blocks, targets


def realisation_rows(layout, margin):
    """sum_i c_i below (1 - m) L0 in every one-port, so every K is below 1."""
    blocks = []
    for key in layout.keys:
        row = layout.row()
        row[layout.c[key]] = 1.0
        row[layout.l0[key]] = -(1.0 - margin)
        blocks.append(row)
    return blocks, [0.0] * len(blocks)


def inductance_rows(layout, margin):
    """L0 and L0 - sum c_i diagonally dominant with the margin, both signs of the
    mutual term."""
    blocks = []
    for own in ("11", "22"):
        for sign in (1.0, -1.0):
            row = layout.row()
            row[layout.l0["12"]] = sign
            row[layout.l0[own]] = -(1.0 - margin)
            blocks.append(row)
            row = layout.row()
            row[layout.l0["12"]] = sign
            row[layout.c["12"]] = -sign
            row[layout.l0[own]] = -(1.0 - margin)
            row[layout.c[own]] = 1.0 - margin
            blocks.append(row)
    return blocks, [0.0] * len(blocks)


def resistance_rows(poles, layout, scale, shared, band):
    """abs(Re z12) <= min(Re z11, Re z22) on the band and at w to infinity."""
    mutual = response(poles["12"], band)[0]
    mutual = np.vstack([mutual, poles["12"][None]])
    blocks, targets = [], []
    for own in ("11", "22"):
        real = response(poles[own], band)[0]
        real = np.vstack([real, poles[own][None]])
        for sign in (1.0, -1.0):
            a = np.zeros((len(real), layout.size))
            a[:, layout.c["12"]] = sign * mutual * scale["l"]
            a[:, layout.rdc[own]] = -(1.0 - PASSIVITY_SHARE) * scale["rdc"]
            a[:, layout.c[own]] = -(1.0 - PASSIVITY_SHARE) * real * scale["l"]
            blocks.append(a / scale["rdc"])
            targets.append(np.full(len(real), -sign * shared / scale["rdc"]))
    return blocks, targets


def bounded_fit(omega, z, poles, f_max, margin=MARGIN, shared=0.0):
    """Rdc, L0 and residues of the entries in `poles` that make the sum of their
    worst row errors least, under the linear constraints of architecture 4.2."""
    omega = np.asarray(omega, dtype=float)
    z = np.asarray(z, dtype=complex)
    poles = {key: np.asarray(p, dtype=float) for key, p in poles.items()}
    if not all(np.all(np.isfinite(p)) and np.all(p > 0.0) for p in poles.values()):
        raise SeriesError("a pole is not a finite positive number")
    layout = Layout(poles)
    scale = {"rdc": float(z[0, 0, 0].real), "l": float(z[0, 0, 0].imag / omega[0])}

    blocks, targets = error_rows(omega, z, poles, layout, scale, shared)
    parts = [realisation_rows(layout, margin), resistance_start_rows(omega, z, poles, layout, scale)]
    if set(layout.keys) == {"11", "22", "12"}:
        parts += [inductance_rows(layout, margin),
                  resistance_rows(poles, layout, scale, shared, passivity_band(f_max))]
    for more, values in parts:
        blocks += [np.atleast_2d(b) for b in more]
        targets += [np.atleast_1d(v) for v in values]

    cost = layout.row()
    cost[list(layout.t.values())] = 1.0
    bounds = [(0.0, None)] * layout.size
    # Rdc_12 of a shared return is fixed, and Rdc stays diagonally dominant
    for key, place in layout.rdc.items():
        bounds[place] = (shared / (1.0 - margin) / scale["rdc"], None)
    result = linprog(cost, A_ub=np.vstack(blocks), b_ub=np.concatenate(targets), bounds=bounds,
                     method="highs", options={"primal_feasibility_tolerance": FEASIBILITY,
                                              "dual_feasibility_tolerance": FEASIBILITY})
    if result.status != 0:
        raise SeriesError(f"the bounded fit of {', '.join('z' + k for k in layout.keys)} found no "
                          f"solution: {result.message}")
    x = result.x
    count = z.shape[1]
    rdc = np.zeros((count, count))
    l0 = np.zeros((count, count))
    ports = {}
    for key in layout.keys:
        i, j = int(key[0]) - 1, int(key[1]) - 1
        rdc[i, j] = rdc[j, i] = x[layout.rdc[key]] * scale["rdc"] if key in layout.rdc else shared
        l0[i, j] = l0[j, i] = x[layout.l0[key]] * scale["l"]
        ports[key] = {"poles": poles[key], "residues": x[layout.c[key]] * scale["l"]}
    return {"rdc": rdc, "l0": l0, "ports": ports, "shared": shared,
            "worst": {key: float(x[layout.t[key]]) for key in layout.keys}}


def refined_poles(omega, z, key, start, f_max, margin, shared):
    """Poles of one entry that make its own worst row error least, searched
    from the Sanathanan-Koerner poles in log p."""
    def worst(logs):
        try:
            return bounded_fit(omega, z, {key: np.sort(np.exp(logs))}, f_max, margin, shared)["worst"][key]
        except SeriesError:
            return np.inf

    reach = [(np.log(omega.min() / SEARCH_REACH), np.log(2 * np.pi * BAND * f_max))] * len(start)
    start = np.clip(start, *np.exp(reach[0]))
    found = minimize(worst, np.log(start), method="Nelder-Mead", bounds=reach,
                     options={"maxfev": REFINE_EVALUATIONS * len(start), "xatol": 1e-6, "fatol": 1e-9})
    return np.sort(np.exp(found.x)) if found.fun < worst(np.log(start)) else start


# ----------------------------------------------------------------------------
# Loop count of each entry
# ----------------------------------------------------------------------------

def judged(fit, omega, z):
    """Row errors with the fitted entries in place of the solved ones."""
    model = z.copy()
    for key, found in elements(fit).items():
        i, j = int(key[0]) - 1, int(key[1]) - 1
        model[:, i, j] = model[:, j, i] = port_impedance(found, omega)
    return rows.series_errors(model, z, omega)


def refusal(case, key, tried, counts=None, most=MAX_LOOPS):
    """Error naming the entry's best count, its worst row and that row's error."""
    def ratio(found):
        return max(found[row] / rows.LIMITS[row] for row in found)

    best = min(tried[key], key=lambda n: ratio(tried[key][n]))
    found = tried[key][best]
    row = max(found, key=lambda r: found[r] / rows.LIMITS[r])
    return SeriesError(f"{case}: no fit of 1 to {most} loops meets the rows of z{key}; the best, "
                       f"{best} loop{'' if best == 1 else 's'}, has {row} of z{key} off by "
                       f"{found[row]:.4g} at the training frequencies (limit {rows.LIMITS[row]:g})",
                       tried, counts)


def fit_series(omega, z, case, f_max, iterations=ITERATIONS, margin=MARGIN, shared=0.0, most=MAX_LOOPS):
    """Least loop count of each entry whose training rows meet the limits, then
    every entry together under the coupled constraints."""
    omega = np.asarray(omega, dtype=float)
    z = np.asarray(z, dtype=complex)
    keys = [rows.label(p) for p in rows.entries(z.shape[1])]
    poles = {key: {} for key in keys}
    tried = {key: {} for key in keys}

    def attempt(key, loops):
        found = entry_poles(omega, z, key, loops, iterations)
        for search in (False, True):
            if search:
                found = refined_poles(omega, z, key, found, f_max, margin, shared)
            alone = bounded_fit(omega, z, {key: found}, f_max, margin, shared)
            poles[key][loops] = found
            tried[key][loops] = entry_rows(judged(alone, omega, z), key)
            if entry_meets(tried[key][loops]):
                return True
        return False

    # each entry alone
    counts = {}
    for key in keys:
        for loops in range(1, most + 1):
            if attempt(key, loops):
                counts[key] = loops
                break
    for key in keys:
        if key not in counts:
            raise refusal(case, key, tried, counts, most)

    # all entries under the coupled rows, one more loop where these cost a row
    while True:
        fit = bounded_fit(omega, z, {key: poles[key][counts[key]] for key in keys}, f_max, margin, shared)
        errors = judged(fit, omega, z)
        missed = [key for key in keys if not entry_meets(entry_rows(errors, key))]
        if not missed:
            break
        for key in missed:
            if counts[key] == most:
                tried[key][most] = entry_rows(errors, key)
                raise refusal(case, key, tried, {k: n for k, n in counts.items() if k not in missed}, most)
            counts[key] += 1
            if counts[key] not in poles[key]:
                attempt(key, counts[key])
    fit.update({"loops": counts, "tried": tried, "iterations": iterations,
                "rows": rows.worst(errors)})
    return fit


# ----------------------------------------------------------------------------
# Eq 14 elements
# ----------------------------------------------------------------------------

def port(rdc, l0, poles, residues):
    loops = []
    for p, c in zip(poles, residues):
        if c <= 0.0:
            continue
        ls = l0
        m = float(np.sqrt(c * ls))
        loops.append({"Ls": float(ls), "Rs": float(p * ls), "M": m, "K": m / float(np.sqrt(l0 * ls))})
    element = {"L0": float(l0), "loops": loops}
    if rdc is not None:
        element = {"Rdc": float(rdc), **element}
    return element


def elements(fit):
    """One-ports 11, 22 and 12, the last with an Rdc only for a shared return."""
    series = {}
    for key, found in fit["ports"].items():
        i, j = int(key[0]) - 1, int(key[1]) - 1
        rdc = fit["rdc"][i, j] if i == j or fit["shared"] else None
        series[key] = port(rdc, fit["l0"][i, j], found["poles"], found["residues"])
    return series
