# ============================================================================
# rows.py  Fit errors of the shunt and series rows
# ============================================================================

import numpy as np

# Specification limits, architecture section 7
LIMITS = {
    "C":   0.01,
    "G":   0.05,
    "R":   0.02,
    "L":   0.02,
    "R12": 0.02,
    "L12": 0.02,
}
SHUNT_ROWS  = ("C", "G")
SERIES_ROWS = ("R", "L", "R12", "L12")

# R12 floor as a share of sqrt(R11 R22), design review R7
R12_FLOOR = 0.01


class RowError(Exception):
    pass


def entries(count):
    return [(0, 0)] if count == 1 else [(0, 0), (1, 1), (0, 1)]


def label(entry):
    return f"{entry[0] + 1}{entry[1] + 1}"


def relative(model, solved, reference):
    model, solved, reference = (np.asarray(a, dtype=float) for a in (model, solved, reference))
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(solved))):
        raise RowError("a model or solver value is not finite")
    if np.any(reference <= 0.0) or not np.all(np.isfinite(reference)):
        raise RowError("a reference value is zero or not finite")
    return np.abs(model - solved) / reference


def exact(model, solved):
    """Error of a row whose solved value is zero at every frequency.

    Its relative error has no reference, so any model value that is not zero
    as well is infinitely off and fails, and zero is no error."""
    model, solved = (np.asarray(a, dtype=float) for a in (model, solved))
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(solved))):
        raise RowError("a model or solver value is not finite")
    return np.where(model == 0.0, 0.0, np.inf)


def lossless(solved):
    """True where an entry's solved G is zero at every frequency, as over undoped silicon."""
    return bool(np.all(np.asarray(solved, dtype=complex).real == 0.0))


def shunt_errors(y_model, y_solved, omega):
    """Error of C and G of every entry of Y at each frequency, keyed (row, entry)."""
    count = y_solved.shape[1]
    errors = {}
    for entry in entries(count):
        solved, model = y_solved[:, entry[0], entry[1]], y_model[:, entry[0], entry[1]]
        errors["C", label(entry)] = relative(model.imag / omega, solved.imag / omega,
                                             np.abs(solved.imag / omega))
        if lossless(solved):
            errors["G", label(entry)] = exact(model.real, solved.real)
        else:
            errors["G", label(entry)] = relative(model.real, solved.real, np.abs(solved.real))
    return errors


def series_errors(z_model, z_solved, omega):
    """Error of R and L of z11 and z22, and of R12 and L12, keyed (row, entry)."""
    count = z_solved.shape[1]
    errors = {}
    for k in range(count):
        solved, model = z_solved[:, k, k], z_model[:, k, k]
        entry = label((k, k))
        errors["R", entry] = relative(model.real, solved.real, np.abs(solved.real))
        errors["L", entry] = relative(model.imag / omega, solved.imag / omega,
                                      np.abs(solved.imag / omega))
    if count == 2:
        solved, model = z_solved[:, 0, 1], z_model[:, 0, 1]
        floor = R12_FLOOR * np.sqrt(z_solved[:, 0, 0].real * z_solved[:, 1, 1].real)
        errors["R12", "12"] = relative(model.real, solved.real, np.maximum(np.abs(solved.real), floor))
        errors["L12", "12"] = relative(model.imag / omega, solved.imag / omega,
                                       np.abs(solved.imag / omega))
    return errors


def worst(errors):
    """Worst error of each row over its entries and frequencies, with the entry."""
    rows = {}
    for (row, entry), values in errors.items():
        values = np.asarray(values, dtype=float)
        if values.size == 0:
            raise RowError(f"row {row} of z{entry} has no frequency")
        value = float(np.max(values))
        if row not in rows or value > rows[row][0]:
            rows[row] = (value, entry)
    return rows


def meets(rows):
    if not rows:
        raise RowError("no row to judge")
    return all(rows[row][0] <= LIMITS[row] for row in rows)


def worst_ratio(rows):
    """The row furthest past its limit, as (error over limit, row)."""
    if not rows:
        raise RowError("no row to judge")
    return max((rows[row][0] / LIMITS[row], row) for row in rows)
