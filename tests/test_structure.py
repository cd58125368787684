# ============================================================================
# test_structure.py  Structural checks of cell.json, with cases past each bound
# ============================================================================

import copy
import json
import math

import numpy as np
import pytest

import synthetic
from conftest import LIBRARY
from wireladder.cascade import highest_frequency
from wireladder.synth.cell import synthesise, write_cell
from wireladder.synth.model import shunt_admittance
from wireladder.verify import structure
from wireladder.verify.structure import (CellError, check_cell, coupling_misses, inductance_misses,
                                         load_cell, passivity_misses, positive_misses, ratio_misses,
                                         semidefinite_misses)

SIGMA = 2.0
EPS_SI = 11.9


@pytest.fixture(scope="module")
def f_max():
    return highest_frequency(LIBRARY)


def loop(l0, c, p):
    m = math.sqrt(c * l0)
    return {"Ls": l0, "Rs": p * l0, "M": m, "K": m / math.sqrt(l0 * l0)}


def pair():
    rate = SIGMA / (8.8541878188e-12 * EPS_SI)
    shunt = {"Cox1": 58e-12, "Cox2": 43e-12, "Cm": 16e-12}
    for branch, csi, cf in (("1", 150e-12, 20e-12), ("2", 120e-12, 0.0), ("12", 40e-12, 5e-12)):
        shunt.update({f"Csi{branch}": csi, f"Gsi{branch}": rate * csi, f"Cf{branch}": cf})
    series = {
        "11": {"Rdc": 18e3, "L0": 1.2e-6, "loops": [loop(1.2e-6, 0.3e-6, 3e9), loop(1.2e-6, 0.2e-6, 3e11)]},
        "22": {"Rdc": 36e3, "L0": 1.3e-6, "loops": [loop(1.3e-6, 0.3e-6, 3e9), loop(1.3e-6, 0.2e-6, 3e11)]},
        "12": {"L0": 0.9e-6, "loops": [loop(0.9e-6, 0.28e-6, 3e9), loop(0.9e-6, 0.15e-6, 3e11)]},
    }
    return {"case": "handmade", "conductors": 2, "shunt": shunt, "series": series}


def written(tmp_path, cell):
    path = tmp_path / "cell.json"
    path.write_text(json.dumps(cell))
    return load_cell(path)


# ----------------------------------------------------------------------------
# Whole cells
# ----------------------------------------------------------------------------

def test_handmade_cell_passes(tmp_path, f_max):
    path = tmp_path / "cell.json"
    path.write_text(json.dumps(pair()))
    assert check_cell(path, SIGMA, EPS_SI, f_max) == []


def test_synthesised_cell_passes(tmp_path, f_max):
    w = synthetic.training()
    cell = synthesise("three", w, synthetic.impedance("three", w),
                      synthetic.admittance("pair", "light", w), synthetic.rate("light"), f_max)
    path = write_cell(tmp_path / "three" / "cell.json", cell)
    assert check_cell(path, synthetic.DATA["silicon"]["light"], EPS_SI, f_max) == []
    assert list(path.parent.iterdir()) == [path]


def test_missing_or_garbled_cell_fails(tmp_path):
    with pytest.raises(CellError, match="missing"):
        load_cell(tmp_path / "none.json")
    path = tmp_path / "cell.json"
    path.write_text('{"conductors": 2, "shunt": {')
    with pytest.raises(CellError, match="garbled"):
        load_cell(path)
    for spoil in (lambda c: c["shunt"].pop("Cf12"),
                  lambda c: c["shunt"].update(Csi1="150p"),
                  lambda c: c["series"]["12"]["loops"][0].pop("K"),
                  lambda c: c["series"].pop("22"),
                  lambda c: c["series"]["11"].update(Rdc=float("nan")),
                  lambda c: c["shunt"].update(Gsi3=1.0),
                  lambda c: c.update(conductors=3)):
        cell = pair()
        spoil(cell)
        path.write_text(json.dumps(cell))
        with pytest.raises(CellError):
            load_cell(path)


# ----------------------------------------------------------------------------
# Signs and ratio
# ----------------------------------------------------------------------------

def test_negative_cf_fails_and_zero_cf_passes(tmp_path):
    cell = pair()
    assert cell["shunt"]["Cf2"] == 0.0
    assert positive_misses(written(tmp_path, cell)) == []
    cell["shunt"]["Cf2"] = -1e-18
    assert positive_misses(written(tmp_path, cell)) == ["Cf2 = -1e-18 is negative"]


@pytest.mark.parametrize("name", ["Cox1", "Cm", "Csi12", "Gsi2"])
def test_zero_element_fails(tmp_path, name):
    cell = pair()
    cell["shunt"][name] = 0.0
    assert positive_misses(written(tmp_path, cell))


def test_zero_series_element_fails(tmp_path):
    cell = pair()
    cell["series"]["22"]["loops"][1]["Rs"] = 0.0
    assert positive_misses(written(tmp_path, cell)) == ["Rs of loop 2 of port 22 = 0 is not positive"]


@pytest.mark.parametrize("share, fails", [(2e-6, True), (-2e-6, True), (0.5e-6, False), (-0.5e-6, False)])
def test_ratio_within_one_millionth(tmp_path, share, fails):
    cell = pair()
    cell["shunt"]["Gsi12"] *= 1 + share
    misses = ratio_misses(written(tmp_path, cell), SIGMA, EPS_SI)
    assert bool(misses) == fails
    assert all("Gsi12" in m for m in misses)


def test_ratio_leaves_cf_out(tmp_path):
    cell = pair()
    cell["shunt"]["Cf1"] *= 3
    assert ratio_misses(written(tmp_path, cell), SIGMA, EPS_SI) == []


# ----------------------------------------------------------------------------
# Undoped silicon, whose cell has no silicon branch
# ----------------------------------------------------------------------------

def undoped_pair():
    cell = pair()
    cell["shunt"] = {n: cell["shunt"][n] for n in ("Cox1", "Cox2", "Cm")}
    cell["silicon"] = {"sigma": 0.0, "eps_si": EPS_SI, "rate": 0.0}
    return cell


def test_undoped_cell_passes(tmp_path, f_max):
    path = tmp_path / "cell.json"
    path.write_text(json.dumps(undoped_pair()))
    assert check_cell(path, 0.0, EPS_SI, f_max) == []
    assert shunt_admittance(load_cell(path)["shunt"], structure.band(f_max)).real.max() == 0.0


def test_gsi_on_undoped_silicon_fails(tmp_path, f_max):
    cell = undoped_pair()
    cell["shunt"].update(pair()["shunt"])
    path = tmp_path / "cell.json"
    path.write_text(json.dumps(cell))
    misses = check_cell(path, 0.0, EPS_SI, f_max)
    assert misses == ["Gsi1, Gsi12, Gsi2 given on undoped silicon, which carries no Gsi"]


def test_missing_gsi_on_doped_silicon_fails(tmp_path, f_max):
    path = tmp_path / "cell.json"
    path.write_text(json.dumps(undoped_pair()))
    assert check_cell(path, SIGMA, EPS_SI, f_max) == [f"no Gsi on silicon of {SIGMA:g} S/m"]


@pytest.mark.parametrize("name", ["Gsi1", "Csi12", "Cf2"])
def test_part_of_a_silicon_branch_fails(tmp_path, name):
    cell = undoped_pair()
    cell["shunt"][name] = 1e-12
    path = tmp_path / "cell.json"
    path.write_text(json.dumps(cell))
    with pytest.raises(CellError, match="is not a finite number: None"):
        load_cell(path)


@pytest.mark.parametrize("sigma", [-1.0, math.nan])
def test_bad_conductivity_fails_the_ratio(tmp_path, sigma):
    misses = ratio_misses(written(tmp_path, pair()), sigma, EPS_SI)
    assert misses and "neither 0 (undoped) nor positive" in misses[0]


# ----------------------------------------------------------------------------
# Couplings and inductance matrices
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("k, fails", [(1.0001, True), (0.9999, False)])
def test_coupling_factor_below_one(tmp_path, k, fails):
    cell = pair()
    cell["series"]["11"]["loops"] = [loop(1.2e-6, k * k * 1.2e-6, 3e9)]
    misses = coupling_misses(written(tmp_path, cell))
    assert bool(misses) == fails
    if fails:
        assert any("K = 1.0001 is not below 1" in m for m in misses)
        assert any("M^2" in m for m in misses)


def test_written_k_must_match_m(tmp_path):
    cell = pair()
    cell["series"]["12"]["loops"][0]["K"] *= 1.001
    assert coupling_misses(written(tmp_path, cell))


def rotated(low, high):
    """Symmetric 2 x 2 matrix of eigenvalues low and high, rotated 30 degrees."""
    c, s = math.cos(math.pi / 6), math.sin(math.pi / 6)
    vectors = np.array([[c, -s], [s, c]])
    return vectors @ np.diag([low, high]) @ vectors.T


@pytest.mark.parametrize("least, fails", [(-1e-18, True), (1e-18, False)])
def test_low_frequency_inductance_definite(tmp_path, least, fails):
    matrix = rotated(least, 2.5e-6)
    cell = pair()
    for key, value in (("11", matrix[0, 0]), ("22", matrix[1, 1]), ("12", matrix[0, 1])):
        cell["series"][key]["L0"] = value
        cell["series"][key]["loops"] = []
    misses = inductance_misses(written(tmp_path, cell))
    assert bool(misses) == fails
    assert not fails or misses[0].startswith("L0 is not")


@pytest.mark.parametrize("least, fails", [(-1e-18, True), (1e-18, False)])
def test_high_frequency_inductance_definite(tmp_path, least, fails):
    low = np.array([[1.2e-6, 0.9e-6], [0.9e-6, 1.3e-6]])
    drop = low - rotated(least, 1.0e-6)
    cell = pair()
    for key, (i, j), p in (("11", (0, 0), 3e9), ("22", (1, 1), 3e9), ("12", (0, 1), 3e9)):
        cell["series"][key]["L0"] = low[i, j]
        cell["series"][key]["loops"] = [loop(low[i, j], drop[i, j], p)]
    cell = written(tmp_path, cell)
    assert np.linalg.eigvalsh(structure.inductances(cell)[1]).min() == pytest.approx(least, rel=1e-3, abs=0)
    misses = inductance_misses(cell)
    assert bool(misses) == fails
    assert all(m.startswith("L0 - sum c_i is not") for m in misses)


# ----------------------------------------------------------------------------
# Passivity from 0 to 100 f_max
# ----------------------------------------------------------------------------

def test_semidefinite_just_past_rounding():
    omega = np.array([1.0])
    allowed = structure.ROUNDING
    past = np.array([rotated(-2 * allowed * 1e4, 1e4)])
    inside = np.array([rotated(-0.5 * allowed * 1e4, 1e4)])
    assert semidefinite_misses("Re Z", past, omega)
    assert semidefinite_misses("Re Z", inside, omega) == []


@pytest.mark.parametrize("share, fails", [(1.01, True), (0.99, False)])
def test_loop_residue_semidefinite(tmp_path, f_max, share, fails):
    # c12 against sqrt(c11 c22) in a loop faster than the band, with little Rdc
    cell = pair()
    cell["series"]["11"].update(Rdc=1.0, loops=[loop(1.2e-6, 0.3e-6, 1e13)])
    cell["series"]["22"].update(Rdc=1.0, loops=[loop(1.3e-6, 0.3e-6, 1e13)])
    cell["series"]["12"]["loops"] = [loop(0.9e-6, share * 0.3e-6, 1e13)]
    misses = passivity_misses(written(tmp_path, cell), f_max)
    assert bool(misses) == fails
    assert not fails or misses[0].startswith("Re Z has eigenvalue")


@pytest.mark.parametrize("share, fails", [(1.01, True), (0.99, False)])
def test_negative_silicon_branch(tmp_path, f_max, share, fails):
    # Gsi12 = -Gsi1 Gsi2 / (Gsi1 + Gsi2) is where the silicon conductances turn indefinite
    cell = pair()
    shunt = cell["shunt"]
    shunt["Gsi12"] = -share * shunt["Gsi1"] * shunt["Gsi2"] / (shunt["Gsi1"] + shunt["Gsi2"])
    misses = passivity_misses(written(tmp_path, cell), f_max)
    assert bool(misses) == fails
    assert not fails or misses[0].startswith("Re Y has eigenvalue")


def test_band_reaches_hundred_f_max(f_max):
    assert f_max == pytest.approx(0.35 / 18.6e-12, rel=1e-3, abs=0)
    omega = structure.band(f_max)
    assert omega[0] == 0.0
    assert omega[-1] == pytest.approx(2 * np.pi * 100 * f_max, rel=1e-12, abs=0)
