# ============================================================================
# test_sparams.py  Four-port S of the ladder and its exact reference
# ============================================================================

import json
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf.network

from conftest import LIBRARY, ROOT
from wireladder import cascade
from wireladder.verify import sparams
from wireladder.tools import RunError, read_table, run
from wireladder.writers.spice import LadderError, port_nodes

LENGTH = 5e-3
OHMS   = 50.0

# Resistor pair of known chain matrix, unequal on every port
FAKE = """* resistor pair
.subckt line_fake a_near a_far b_near b_far ground
Ra      a_near a_far  20
Rb      b_near b_far  30
Rshunt  b_far  ground 100
Rcouple a_near b_near 500
.ends line_fake
"""


@pytest.fixture(scope="module")
def cell(paper_pair_line):
    return json.loads((paper_pair_line["folder"] / "cell.json").read_text())


def fake_chain(frequency):
    count = len(np.atleast_1d(frequency))
    couple = np.array([[1 / 500, -1 / 500], [-1 / 500, 1 / 500]])
    series = np.diag([20.0, 30.0])
    shunt = np.diag([0.0, 1 / 100])
    return (cascade.shunt_chain(np.broadcast_to(couple, (count, 2, 2)))
            @ cascade.series_chain(np.broadcast_to(series, (count, 2, 2)))
            @ cascade.shunt_chain(np.broadcast_to(shunt, (count, 2, 2))))


# ----------------------------------------------------------------------------
# Chain matrix to S
# ----------------------------------------------------------------------------

def test_series_resistor_against_hand_calculation():
    resistance = 30.0
    chain = cascade.series_chain(np.array([[[resistance]]]))
    s = sparams.chain_to_s(chain, OHMS)[0]
    assert s[0, 0] == pytest.approx(resistance / (resistance + 2 * OHMS), rel=1e-14, abs=0)
    assert s[1, 0] == pytest.approx(2 * OHMS / (resistance + 2 * OHMS), rel=1e-14, abs=0)
    assert s[0, 1] == pytest.approx(s[1, 0], rel=1e-14, abs=0)
    assert s[1, 1] == pytest.approx(s[0, 0], rel=1e-14, abs=0)


def test_shunt_conductance_against_hand_calculation():
    conductance = 1 / 80.0
    chain = cascade.shunt_chain(np.array([[[conductance]]]))
    s = sparams.chain_to_s(chain, OHMS)[0]
    # A shunt G sees the other port's 50 ohm in parallel
    load = 1 / (conductance + 1 / OHMS)
    assert s[0, 0] == pytest.approx((load - OHMS) / (load + OHMS), rel=1e-14, abs=0)
    assert s[1, 0] == pytest.approx(1 + s[0, 0], rel=1e-14, abs=0)


def test_line_s_against_scikit_rf_from_z(cell):
    # Z of the exact line, from its chain matrix by a second route
    f = 7e9
    chain = cascade.line_chain(cell, LENGTH, f)[0]
    a, b, c, d = chain[:2, :2], chain[:2, 2:], chain[2:, :2], chain[2:, 2:]
    inverse = np.linalg.inv(c)
    z = np.block([[a @ inverse, a @ inverse @ d - b], [inverse, inverse @ d]])
    expected = skrf.network.z2s(z[None], z0=OHMS)[0]
    assert np.allclose(sparams.line_s(cell, LENGTH, f)[0], expected, rtol=0, atol=1e-12)


def test_exact_chain_against_thousand_cells(cell):
    f = 10e9
    exact = cascade.line_chain(cell, LENGTH, f)[0]
    one = cascade.pi_cell_chain(cell, LENGTH, 1000, f)[0]
    product = np.eye(4, dtype=complex)
    for _ in range(1000):
        product = product @ one
    hundred = np.linalg.matrix_power(cascade.pi_cell_chain(cell, LENGTH, 100, f)[0], 100)
    error_1000 = np.abs(product - exact).max() / np.abs(exact).max()
    error_100 = np.abs(hundred - exact).max() / np.abs(exact).max()
    assert error_1000 < 1e-5
    # Second order in the cell length, so ten times the cells leave a hundredth
    assert error_100 / error_1000 == pytest.approx(100.0, rel=0.05, abs=0)


# ----------------------------------------------------------------------------
# Band of the comparison
# ----------------------------------------------------------------------------

def test_top_is_the_lower_of_band_and_f_max(cell):
    f_max = cascade.highest_frequency(LIBRARY)
    ten = cascade.band(cell, LENGTH, 10)
    rule = cascade.band(cell, LENGTH, 17)
    assert ten < f_max < rule
    assert sparams.top_frequency(cell, LENGTH, 10, f_max) == ten
    assert sparams.top_frequency(cell, LENGTH, 17, f_max) == f_max


# ----------------------------------------------------------------------------
# ngspice S of a known network
# ----------------------------------------------------------------------------

def test_ngspice_s_of_resistor_pair(tmp_path):
    ladder = tmp_path / "fake.sp"
    ladder.write_text(FAKE)
    frequency, s = sparams.ladder_s(tmp_path / "run", ladder, ["a", "b"], 1e6, 1e9, points=2)
    assert len(frequency) == 7
    expected = sparams.chain_to_s(fake_chain(frequency))
    assert np.allclose(s, expected, rtol=0, atol=1e-10)
    # Unequal ports, so an ordering slip would show
    assert abs(s[0, 0, 0] - s[0, 1, 1]) > 0.02 and abs(s[0, 2, 2] - s[0, 3, 3]) > 0.02


def test_ngspice_s_of_written_ladder_at_low_frequency(paper_pair_line, cell, tmp_path):
    # At 1 MHz the ten cells are the line itself
    ladder = paper_pair_line["folder"] / "ladder.sp"
    frequency, s = sparams.ladder_s(tmp_path, ladder, cell["names"], 1e6, 1e7, points=1)
    assert np.abs(s - sparams.line_s(cell, LENGTH, frequency)).max() < 1e-5


# ----------------------------------------------------------------------------
# Worst entry
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("values, place", [((0.1, 0.3), (1, 0, 1)), ((0.3, 0.1), (0, 0, 1))])
def test_worst_in_both_orders(values, place):
    error = np.zeros((2, 2, 2))
    error[0, 0, 1], error[1, 0, 1] = values
    assert sparams.worst(error) == (0.3, place)


@pytest.mark.parametrize("error", [np.zeros((0, 4, 4)), np.zeros((4, 4)), np.full((1, 2, 2), np.nan)])
def test_worst_refuses_bad_arrays(error):
    with pytest.raises(ValueError):
        sparams.worst(error)


# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------

def test_missing_ladder_fails(tmp_path):
    with pytest.raises(LadderError, match="missing"):
        sparams.ladder_s(tmp_path / "run", tmp_path / "none.sp", ["a", "b"], 1e6, 1e9)


def test_ladder_with_other_ports_fails(tmp_path):
    ladder = tmp_path / "fake.sp"
    ladder.write_text(FAKE.replace("b_near b_far ground\n", "b_far b_near ground\n"))
    with pytest.raises(LadderError, match="ports"):
        port_nodes(ladder, ["a", "b"])


def test_ngspice_error_fails(tmp_path):
    with pytest.raises(RunError, match="ngspice"):
        run(tmp_path, "* broken\nXone a b no_such_subckt\n.op\n.end\n", "broken.sp")


@pytest.mark.parametrize("text, message", [
    ("frequency v\n1.0 2.0\n", "2 columns, not 3"),
    ("frequency v v\n1.0 2.0 x\n", "unparsed line"),
    ("frequency v v\n", "0 rows"),
    ("frequency v v\n1.0 nan 2.0\n", "not finite"),
])
def test_garbled_table_fails(tmp_path, text, message):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(RunError, match=message):
        read_table(path, 3)


def test_missing_table_fails(tmp_path):
    with pytest.raises(RunError, match="wrote no"):
        read_table(tmp_path / "none.txt", 3)


def test_bench_fails_on_unknown_case(monkeypatch, tmp_path, capsys):
    sys.path.insert(0, str(ROOT / "benches"))
    import sparams as bench
    monkeypatch.setattr(bench, "FOLDER", Path(tmp_path))
    assert bench.main(["nokit_pair"]) == 1
    assert "no figures for nokit_pair" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Couplings between loops, which ngspice 45 notes as missing
# ----------------------------------------------------------------------------

def completed(text):
    """The ladder with a zero K between every two loops of one main inductor."""
    groups = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("Kloop_"):
            groups.setdefault(words[1], []).append(words[2])
    extra = [f"Kzero_{first}_{second} {first} {second} 0"
             for loops in groups.values() for k, first in enumerate(loops) for second in loops[k + 1:]]
    assert extra, "the ladder holds no main inductor with two loops"
    return text.replace("\n.ends", "\n" + "\n".join(extra) + "\n.ends")


def test_missing_loop_couplings_are_zero(paper_pair_line, cell, tmp_path):
    # The written loops couple to their main inductor alone, so the notice's
    # implicit zeros are the design, and zeros written out change no S entry
    ladder = paper_pair_line["folder"] / "ladder.sp"
    complete = tmp_path / "complete.sp"
    complete.write_text(completed(ladder.read_text()))
    _, written = sparams.ladder_s(tmp_path / "written", ladder, cell["names"], 1e6, 20e9, 5)
    _, zeros = sparams.ladder_s(tmp_path / "zeros", complete, cell["names"], 1e6, 20e9, 5)
    notice = "has an incomplete set of K couplings"
    assert notice in (tmp_path / "written" / "ngspice.log").read_text()
    assert notice not in (tmp_path / "zeros" / "ngspice.log").read_text()
    assert np.max(np.abs(written - zeros)) < 1e-12
    assert np.max(np.abs(written)) > 0.1
