# ============================================================================
# test_reference.py  First-release cases against their committed solution
# ============================================================================

import dataclasses
import json

import numpy as np
import pytest
from conftest import CASES

from wireladder.solver import frequencies, tables
from wireladder.solver.cases import load_case
from wireladder.solver.series import series
from wireladder.solver.shunt import shunt

REFERENCE = CASES / "reference"
FIRST     = ["paper_fig2_single", "paper_fig3_pair", "paper_microstrip", "paper_pair", "paper_pair_50ohmcm"]
RELATIVE  = 1e-9


def extensions(name, key):
    record = json.loads((REFERENCE / name / "edges.json").read_text())
    return [tuple(pair) for pair in record[key]]


def largest_error(ours, theirs):
    # An entry stored as zero is held against the largest entry of its matrix
    scale = np.max(np.abs(theirs), axis=(1, 2), keepdims=True)
    return float(np.max(np.abs(ours - theirs) / np.where(theirs == 0, scale, np.abs(theirs))))


@pytest.mark.parametrize("name", FIRST)
def test_first_release_reproduced(name):
    # The first release solved every case with the series edge extensions.
    # paper_pair has since moved to the two-sheet form, so its form is forced
    # back here and the reference stays the first release's own.
    case = dataclasses.replace(load_case(name), series_form="extensions")
    grid, training = frequencies.sweep()
    stored, marks, matrices = tables.read(REFERENCE / name / "params.csv", case.names, "RLGC")
    _, _, shunt_only = tables.read(REFERENCE / name / "shunt.csv", case.names, "GC")
    assert np.allclose(stored, grid, rtol=1e-9, atol=0) and np.array_equal(marks, training)
    admittance = shunt(case, grid, extensions=extensions(name, "extensions_m"))
    impedance = series(case, grid, extensions=extensions(name, "series_extensions_m"))
    ours = {"R": impedance.resistance, "L": impedance.inductance,
            "G": admittance.conductance, "C": admittance.capacitance}
    for quantity, values in ours.items():
        assert largest_error(values, matrices[quantity]) <= RELATIVE, quantity
    for quantity in "GC":
        assert largest_error(ours[quantity], shunt_only[quantity]) <= RELATIVE, quantity
