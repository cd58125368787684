# ============================================================================
# test_coupling.py  Per-edge coupling factors and decoupled SPEF
# ============================================================================

import pytest

from conftest import CASES, LIBRARY
from wireladder.verify.coupling import CouplingError, edge_factors, factor, line_slews, neighbour_edge
from wireladder.verify.design import functions_of, module_spef, pairs, read_design
from wireladder.verify.nets import read_spef
from wireladder.verify.paths import PathError, line_edge, output_pins, sta_arrivals, stage_pins
from wireladder.verify.sta_paths import timed
from wireladder.writers.spef import Decoupling, SpefError

DESIGN = CASES / "pair_paths.v"
LINES  = ["aggressor", "victim"]
LENGTH = 5e-3
CELLS  = 10


@pytest.fixture(scope="module")
def cell(paper_pair_line):
    from wireladder.cascade import read_cell
    return read_cell(paper_pair_line["folder"] / "cell.json")


def pair_of(module):
    return next(p for p in pairs(DESIGN, LIBRARY, LINES) if p.module == module)


# ----------------------------------------------------------------------------
# Factor of one edge
# ----------------------------------------------------------------------------

def test_equal_slews_give_two_and_zero():
    assert factor("against", 0.4, 0.4) == pytest.approx(2.0, rel=1e-12, abs=0)
    assert factor("with", 0.4, 0.4) == pytest.approx(0.0, rel=0, abs=1e-12)


def test_neighbour_twice_and_half_as_fast():
    # twice as fast, t_a = t_v / 2, sits on the limit
    assert factor("against", 0.8, 0.4) == pytest.approx(3.0, rel=1e-12, abs=0)
    assert factor("with", 0.8, 0.4) == pytest.approx(-1.0, rel=1e-12, abs=0)
    assert factor("against", 0.4, 0.8) == pytest.approx(1.5, rel=1e-12, abs=0)
    assert factor("with", 0.4, 0.8) == pytest.approx(0.5, rel=1e-12, abs=0)


def test_limits_three_and_minus_one():
    for victim in (0.80001, 0.9, 40.0):
        assert factor("against", victim, 0.4) == 3.0
        assert factor("with", victim, 0.4) == -1.0
    assert factor("against", 0.79999, 0.4) < 3.0
    assert factor("with", 0.79999, 0.4) > -1.0


def test_bad_case_or_slew_fails():
    with pytest.raises(CouplingError, match="case 'quiet'"):
        factor("quiet", 0.4, 0.4)
    for bad in (0.0, -0.1, float("nan"), None):
        with pytest.raises(CouplingError, match="not a positive number"):
            factor("against", 0.4, bad)


# ----------------------------------------------------------------------------
# Factors of the four edge files
# ----------------------------------------------------------------------------

def test_neighbour_edge_of_each_case():
    assert neighbour_edge("against", "rise") == "fall"
    assert neighbour_edge("against", "fall") == "rise"
    assert neighbour_edge("with", "rise") == "rise"
    assert neighbour_edge("with", "fall") == "fall"


def test_edge_files_with_unequal_rise_and_fall_in_both_orders():
    fast, slow = 0.2, 0.6
    for victim_rise, victim_fall in ((fast, slow), (slow, fast)):
        slews = {("victim", "rise"): victim_rise, ("victim", "fall"): victim_fall,
                 ("aggressor", "rise"): 0.3, ("aggressor", "fall"): 0.5}
        found = edge_factors(slews, "victim", "aggressor")
        # the victim rising meets the neighbour falling against it, rising with it
        assert found[("against", "rise")]["victim"] == pytest.approx(1 + min(2, victim_rise / 0.5), rel=1e-12, abs=0)
        assert found[("against", "fall")]["victim"] == pytest.approx(1 + min(2, victim_fall / 0.3), rel=1e-12, abs=0)
        assert found[("with", "rise")]["victim"] == pytest.approx(1 - min(2, victim_rise / 0.3), rel=1e-12, abs=0)
        assert found[("with", "fall")]["victim"] == pytest.approx(1 - min(2, victim_fall / 0.5), rel=1e-12, abs=0)
        assert found[("against", "rise")]["aggressor"] == pytest.approx(1 + min(2, 0.5 / victim_rise), rel=1e-12,
                                                                        abs=0)
        assert found[("with", "fall")]["aggressor"] == pytest.approx(1 - min(2, 0.5 / victim_fall), rel=1e-12, abs=0)
    assert set(found) == {("against", "rise"), ("against", "fall"), ("with", "rise"), ("with", "fall")}


def test_line_slew_is_the_mean_of_its_ends():
    slews = {("drive/Y", "rise"): 0.2, ("drive/Y", "fall"): 0.3, ("receive/A", "rise"): 0.4,
             ("receive/A", "fall"): 0.7}
    found = line_slews(slews, {"victim": ("drive/Y", "receive/A")})
    assert found == {("victim", "rise"): pytest.approx(0.3, rel=1e-12, abs=0),
                     ("victim", "fall"): pytest.approx(0.5, rel=1e-12, abs=0)}


def test_missing_slew_fails():
    slews = {("drive/Y", "rise"): 0.2, ("drive/Y", "fall"): 0.3, ("receive/A", "rise"): 0.4}
    with pytest.raises(CouplingError, match="no fall slew at receive/A on line victim"):
        line_slews(slews, {"victim": ("drive/Y", "receive/A")})
    with pytest.raises(CouplingError, match="no fall slew of line aggressor"):
        edge_factors({("victim", "rise"): 0.2, ("victim", "fall"): 0.3, ("aggressor", "rise"): 0.4},
                     "victim", "aggressor")


def test_endpoint_edge_maps_to_its_line_edge():
    functions = functions_of(LIBRARY)
    # nand2_1 with B high inverts the buf_8's line, buf_8 passes the xor2_1's
    assert line_edge(pair_of("pair_buf_8"), functions, "rise") == "fall"
    assert line_edge(pair_of("pair_buf_8"), functions, "fall") == "rise"
    assert line_edge(pair_of("pair_xor2_1"), functions, "rise") == "rise"
    assert line_edge(pair_of("pair_xor2_1"), functions, "fall") == "fall"


def test_each_endpoint_is_read_from_the_run_of_its_line_edge():
    class Stub:
        def __init__(self, rise, fall):
            self.arrival = {("receive/Y", "rise"): rise, ("receive/Y", "fall"): fall}
    pair = pair_of("pair_buf_8")
    runs = {"timings": {"quiet": Stub(1.0, 1.1), ("against", "rise"): Stub(2.0, 2.1),
                        ("against", "fall"): Stub(3.0, 3.1)},
            "factors": {("against", "rise"): {"aggressor": 1.4, "victim": 3.0},
                        ("against", "fall"): {"aggressor": 1.2, "victim": 3.0}}}
    arrivals, factors, edges = sta_arrivals(pair, "against", runs, functions_of(LIBRARY), "receive/Y")
    assert arrivals == {"rise": pytest.approx(3.0e-9, rel=1e-12, abs=0), "fall": pytest.approx(2.1e-9, rel=1e-12,
                                                                                                 abs=0)}
    assert factors == {"rise": 1.2, "fall": 1.4} and edges == {"rise": "fall", "fall": "rise"}
    del runs["timings"][("against", "fall")]
    with pytest.raises(PathError, match="no OpenSTA run of against fall"):
        sta_arrivals(pair, "against", runs, functions_of(LIBRARY), "receive/Y")


# ----------------------------------------------------------------------------
# Decoupled SPEF
# ----------------------------------------------------------------------------

def decoupled(cell, folder, module, factors, case="with", edge="rise"):
    return module_spef(cell, LENGTH, CELLS, read_design(DESIGN)[module], LIBRARY, folder,
                       Decoupling(case, edge, "victim", factors))


def test_decoupled_total_of_each_net_by_hand(cell, tmp_path):
    factors = {"victim": -0.6403, "aggressor": 2.6839}
    spef = decoupled(cell, tmp_path, "pair_mux2_1", factors)
    assert spef.name == "line_with_rise.spef"
    written = read_spef(spef)
    text = spef.read_text()
    for net in LINES:
        cox, cm = cell["shunt"][f"Cox{list(cell['names']).index(net) + 1}"], cell["shunt"]["Cm"]
        by_hand = (cox + factors[net] * cm) * LENGTH
        assert written[net].coupling == {}
        assert written[net].ground == pytest.approx(by_hand, rel=1e-8, abs=0)
        header = next(line for line in text.splitlines() if line.startswith(f"*D_NET {net} "))
        assert float(header.split()[2]) * 1e-12 == pytest.approx(by_hand, rel=1e-8, abs=0)
    assert "-0.6403 on victim" in text and "2.6839 on aggressor" in text


def test_decoupled_file_without_a_factor_fails(cell, tmp_path):
    with pytest.raises(SpefError, match="no coupling factor for net aggressor"):
        decoupled(cell, tmp_path, "pair_mux2_1", {"victim": 2.0})


def test_opensta_reads_a_negative_part_exactly(cell, tmp_path):
    pair = pair_of("pair_strong")
    pins = stage_pins(pair, output_pins(LIBRARY))
    quiet = read_spef(module_spef(cell, LENGTH, CELLS, read_design(DESIGN)["pair_strong"], LIBRARY, tmp_path))
    wire, arrival = {}, {}
    for k in (-1.0, -0.5, 0.0):
        spef = decoupled(cell, tmp_path / f"k{k:g}", "pair_strong", {"victim": k, "aggressor": 0.8388})
        # timed fails on any warning or error of the log
        timing = timed(LIBRARY, DESIGN, "pair_strong", pins, LINES, 0.12, spef=spef, factor=None)
        wire[k] = timing.nets["victim"]["wire"]
        arrival[k] = timing.arrival[("receive/Y", "rise")]
    ground = quiet["victim"].ground * 1e12
    cm = sum(quiet["victim"].coupling.values()) * 1e12
    for k, value in wire.items():
        # report_net prints six decimals of a picofarad
        assert value == pytest.approx(ground + k * cm, rel=0, abs=2e-6)
    assert arrival[-1.0] < arrival[-0.5] < arrival[0.0]
