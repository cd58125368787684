# ============================================================================
# impedance.py  Spectral R and L against the eddy-current solver
# ============================================================================

import numpy as np

from wireladder.solver import eddy
from wireladder.solver.cases import load_case
from wireladder.solver.difference import REFINEMENTS
from wireladder.solver.series import series
from wireladder.synth.rows import R12_FLOOR
from wireladder.verify.admittance import ComparisonError, Row, errors

LIMIT = 0.02
CASES = ("paper_pair", "paper_pair_50ohmcm")
GHZ   = (1e9, 10e9, 50e9)

# Case, frequency and quantity of each row
POINTS = tuple((name, frequency, quantity) for name in CASES for frequency in GHZ for quantity in "RL")


def resistance_scale(reference):
    # R12 against 1 % of sqrt(R11 R22) where it is smaller, architecture 7
    reference = np.asarray(reference, dtype=float)
    if reference.ndim != 2 or reference.shape[0] != reference.shape[1]:
        raise ComparisonError(f"R matrix of shape {reference.shape} is not square")
    own = np.diag(reference)
    if not np.all(own > 0.0):
        raise ComparisonError("a finite-difference self resistance is not above zero")
    floor = R12_FLOOR * np.sqrt(np.outer(own, own))
    scale = np.where(np.abs(reference) >= floor, reference, np.where(reference < 0, -floor, floor))
    np.fill_diagonal(scale, own)
    return scale


def entry_errors(quantity, values, reference):
    if quantity == "L":
        return errors("L", values, reference)
    if quantity == "R":
        if reference is None:
            raise ComparisonError("finite-difference R is missing")
        return errors("R", values, reference, resistance_scale(reference))
    raise ComparisonError(f"quantity '{quantity}' is neither R nor L")


def compare(name, frequency, extensions, refinements=REFINEMENTS, solution=None, case=None):
    case = case or load_case(name)
    spectral = series(case, [frequency], extensions=extensions)
    solution = solution or eddy.case_solution(case, frequency, refinements)
    rows = []
    for quantity, ours, theirs, estimate in (
            ("R", spectral.resistance[0], solution.resistance, solution.resistance_error),
            ("L", spectral.inductance[0], solution.inductance, solution.inductance_error)):
        rows.append(Row(name, float(frequency), quantity, entry_errors(quantity, ours, theirs),
                        ours, theirs, estimate))
    return rows
