# ============================================================================
# test_cascade.py  Cell-length rule, band and chain matrices
# ============================================================================

import cmath
import json
import math

import numpy as np
import pytest

from conftest import LIBRARY
from wireladder import cascade
from wireladder.cascade import CascadeError

LENGTH = 5e-3


@pytest.fixture(scope="module")
def cell(paper_pair_line):
    return json.loads((paper_pair_line["folder"] / "cell.json").read_text())


# ----------------------------------------------------------------------------
# Hand calculation of the larger modal beta
# ----------------------------------------------------------------------------

def port(p, w):
    s = 1j * w
    return p.get("Rdc", 0.0) + s * p["L0"] - sum(l["M"] ** 2 * s * s / (s * l["Ls"] + l["Rs"]) for l in p["loops"])


def hand_beta(cell, f):
    w = 2 * math.pi * f
    s = 1j * w
    sh = cell["shunt"]
    z11, z22, z12 = (port(cell["series"][k], w) for k in ("11", "22", "12"))
    # Silicon nodes eliminated by a written-out 2 x 2 inverse
    b1 = sh["Gsi1"] + s * (sh["Csi1"] + sh["Cf1"])
    b2 = sh["Gsi2"] + s * (sh["Csi2"] + sh["Cf2"])
    b12 = sh["Gsi12"] + s * (sh["Csi12"] + sh["Cf12"])
    o1, o2, m = s * sh["Cox1"], s * sh["Cox2"], s * sh["Cm"]
    a, d, c = o1 + b1 + b12, o2 + b2 + b12, -b12
    det = a * d - c * c
    y11 = o1 + m - o1 * o1 * d / det
    y22 = o2 + m - o2 * o2 * a / det
    y12 = -m + o1 * o2 * c / det
    p11 = z11 * y11 + z12 * y12
    p12 = z11 * y12 + z12 * y22
    p21 = z12 * y11 + z22 * y12
    p22 = z12 * y12 + z22 * y22
    trace, product = p11 + p22, p11 * p22 - p12 * p21
    root = cmath.sqrt(trace * trace - 4 * product)
    return max(abs(cmath.sqrt((trace + root) / 2).imag), abs(cmath.sqrt((trace - root) / 2).imag))


# ----------------------------------------------------------------------------
# f_max from the written Liberty
# ----------------------------------------------------------------------------

def test_smallest_slew_of_the_written_liberty():
    assert cascade.smallest_slew(LIBRARY) == pytest.approx(0.0186e-9, rel=1e-12, abs=0)
    assert cascade.highest_frequency(LIBRARY) == pytest.approx(0.35 / 0.0186e-9, rel=1e-12, abs=0)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(CascadeError, match="cannot be read"):
        cascade.smallest_slew(tmp_path / "none.lib")


def test_liberty_without_slew_index_fails(tmp_path):
    path = tmp_path / "bare.lib"
    path.write_text('library (bare) {\n  time_unit : "1ns";\n}\n')
    with pytest.raises(CascadeError, match="no input_net_transition"):
        cascade.smallest_slew(path)


def test_liberty_without_time_unit_fails(tmp_path):
    text = LIBRARY.read_text().replace('time_unit : "1ns";', "")
    path = tmp_path / "unitless.lib"
    path.write_text(text)
    with pytest.raises(CascadeError, match="time_unit"):
        cascade.smallest_slew(path)


# ----------------------------------------------------------------------------
# Rule and band
# ----------------------------------------------------------------------------

def test_phase_constant_against_hand_calculation(cell):
    f = 7e9
    assert cascade.phase_constants(cell, f)[0, -1] == pytest.approx(hand_beta(cell, f), rel=1e-9, abs=0)


def test_rule_on_paper_pair(cell):
    f_max = cascade.highest_frequency(LIBRARY)
    beta_length = hand_beta(cell, f_max) * LENGTH
    least = next(n for n in range(1, 1000) if n * (beta_length / n) ** 3 / 24 <= 0.02)
    found = cascade.cell_count("paper_pair", cell, LENGTH, f_max)
    assert found == least == 17


def test_paper_pair_keeps_ten_cells(paper_pair_line):
    assert paper_pair_line["cells"] == 10
    assert paper_pair_line["rule"] == 17
    assert (paper_pair_line["folder"] / "ladder.sp").read_text().count("\n* cell ") == 10


def test_band_against_hand_calculation(cell):
    top = cascade.band(cell, LENGTH, 10)
    theta = hand_beta(cell, top) * LENGTH / 10
    assert 10 * theta**3 / 24 == pytest.approx(0.02, rel=1e-9, abs=0)
    assert top == pytest.approx(13.26e9, rel=1e-3, abs=0)


def length_for(cell, f_max, count):
    # Midway between the counts count - 1 and count in (beta l)^3 / 0.48
    beta = hand_beta(cell, f_max)
    return (0.48 * (count - 0.5) ** 2) ** (1 / 3) / beta


def test_rule_at_two_hundred_cells(cell):
    f_max = cascade.highest_frequency(LIBRARY)
    assert cascade.cell_count("paper_pair_long", cell, length_for(cell, f_max, 200), f_max) == 200


def test_rule_just_past_two_hundred_cells(cell):
    f_max = cascade.highest_frequency(LIBRARY)
    with pytest.raises(CascadeError, match="paper_pair_long: .* 201 cells"):
        cascade.cell_count("paper_pair_long", cell, length_for(cell, f_max, 201), f_max)


# ----------------------------------------------------------------------------
# Chain matrices
# ----------------------------------------------------------------------------

SINGLE = {
    "case": "single", "conductors": 1, "names": ["line"],
    "shunt": {"Cox1": 60e-12, "Csi1": 40e-12, "Gsi1": 3.8e3, "Cf1": 4e-12},
    "series": {"11": {"Rdc": 18e3, "L0": 1.4e-6, "loops": []}},
}


def single_zy(f):
    s = 2j * math.pi * f
    sh = SINGLE["shunt"]
    z = SINGLE["series"]["11"]["Rdc"] + s * SINGLE["series"]["11"]["L0"]
    silicon = sh["Gsi1"] + s * (sh["Csi1"] + sh["Cf1"])
    return z, s * sh["Cox1"] * silicon / (s * sh["Cox1"] + silicon)


def test_line_chain_against_closed_form():
    f = 3e9
    z, y = single_zy(f)
    gamma, impedance = cmath.sqrt(z * y), cmath.sqrt(z / y)
    expected = np.array([[cmath.cosh(gamma * LENGTH), impedance * cmath.sinh(gamma * LENGTH)],
                         [cmath.sinh(gamma * LENGTH) / impedance, cmath.cosh(gamma * LENGTH)]])
    assert np.allclose(cascade.line_chain(SINGLE, LENGTH, f)[0], expected, rtol=1e-10, atol=0)


def test_pi_cell_against_closed_form():
    f = 3e9
    z, y = single_zy(f)
    z, y = z * LENGTH / 4, y * LENGTH / 4
    expected = np.array([[1 + z * y / 2, z], [y * (1 + z * y / 4), 1 + z * y / 2]])
    assert np.allclose(cascade.pi_cell_chain(SINGLE, LENGTH, 4, f)[0], expected, rtol=1e-12, atol=0)


def test_ladder_tends_to_the_line_at_second_order(cell):
    f = 5e9
    exact = cascade.line_chain(cell, LENGTH, f)[0]
    errors = [np.abs(cascade.ladder_chain(cell, LENGTH, n, f)[0] - exact).max() for n in (20, 40)]
    assert errors[0] / errors[1] == pytest.approx(4.0, rel=0.05, abs=0)
