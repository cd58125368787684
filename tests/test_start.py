# ============================================================================
# test_start.py  Edges from the DC state against a hand-set start
# ============================================================================

import math
import shutil

import pytest
from scipy.optimize import brentq

from conftest import CASES, CORNER, KIT, ROOT
from wireladder.characterise.header import read_header
from wireladder.characterise.kit import read_limits
from wireladder.characterise.run import CharacteriseError, Runner
from wireladder.characterise.session import LEAD, TOGGLE_GAP, Arc, point_timing, toggle_timing

# slow_node: Y = 0.4 A + 0.6 n1, with n1 behind A by 100 kohm and 10 fF
TAU         = 100e3 * 10e-15
WEIGHT      = 0.4
SETTLE_OHMS = 100e3
POINT       = (0.1, 0.001)


def corner():
    _, corners, _ = read_limits(ROOT / "signoff" / "wireladder.limits.toml")
    return corners[CORNER]


def runner_of(tmp_path):
    shutil.copy(CASES / "slow_node.spice", tmp_path / "slow_node.spice")
    return Runner(KIT, corner(), read_header(KIT, CORNER), tmp_path, tmp_path / "runs")


def inner(t, start, ramp, low, high, node):
    """n1 of slow_node for an input ramp from low to high at start, with n1 set by hand to node at t = 0."""
    slope = (high - low) / ramp
    held = low + (node - low) * math.exp(-min(t, start) / TAU)
    if t <= start:
        return held
    if t <= start + ramp:
        return low + slope * (t - start - TAU) + (held - low + slope * TAU) * math.exp(-(t - start) / TAU)
    end = inner(start + ramp, start, ramp, low, high, node)
    return high + (end - high) * math.exp(-(t - start - ramp) / TAU)


def output(t, start, ramp, low, high, node):
    drive = low + (high - low) * min(max((t - start) / ramp, 0.0), 1.0)
    return WEIGHT * drive + (1 - WEIGHT) * inner(t, start, ramp, low, high, node)


def hand_edge(vdd, ramp, rising, node):
    low, high = (0.0, vdd) if rising else (vdd, 0.0)

    def crossing(fraction):
        level = low + fraction * (high - low)
        return brentq(lambda t: output(t, LEAD, ramp, low, high, node) - level, 0.0, LEAD + ramp + 20 * TAU,
                      xtol=1e-16)

    t_in = LEAD + 0.5 * ramp
    return {"delay": crossing(0.5) - t_in, "slew": crossing(0.8) - crossing(0.2)}


def test_dc_start_matches_the_hand_set_start(tmp_path, ngspice):
    runner = runner_of(tmp_path)
    vdd = runner.corner.vdd
    arc = Arc("slow_node", "A", {}, "positive_unate", "Y", "A")
    found = runner.session(arc, [POINT], SETTLE_OHMS, "dc")[POINT]
    ramp = point_timing(runner.header, *POINT, SETTLE_OHMS)["ramprise"]
    for edge, rising, node in (("rise", True, 0.0), ("fall", False, vdd)):
        hand = hand_edge(vdd, ramp, rising, node)
        for quantity in ("delay", "slew"):
            assert found[edge][quantity] == pytest.approx(hand[quantity], rel=0.002, abs=0.1e-12)
    # the same edge with n1 set by hand a quarter of the way up lies far off
    assert found["rise"]["delay"] > 1.5 * hand_edge(vdd, ramp, True, 0.25 * vdd)["delay"]


def test_toggled_start_is_faster_on_a_slow_node(tmp_path, ngspice):
    runner = runner_of(tmp_path)
    arc = Arc("slow_node", "A", {}, "positive_unate", "Y", "A")
    dc = runner.session(arc, [POINT], SETTLE_OHMS, "dc")[POINT]
    runner.known[(arc.cell, arc.pin, arc.state, POINT)] = dc
    toggled = runner.session(arc, [POINT], SETTLE_OHMS, "toggle", start="toggle")[POINT]
    assert toggled["rise"]["delay"] < 0.95 * dc["rise"]["delay"]
    assert toggled["fall"]["delay"] < 0.95 * dc["fall"]["delay"]


def test_toggled_edge_starts_after_the_opposite_output_edge():
    header = read_header(KIT, CORNER)
    timing = point_timing(header, 0.1, 0.001, SETTLE_OHMS)
    previous = {"rise": {"delay": 30e-12, "slew": 50e-12}, "fall": {"delay": 200e-12, "slew": 400e-12}}
    toggled = toggle_timing(header, timing, previous)
    ramp = timing["ramprise"]
    assert toggled["edges"]["rise"]["start"] == pytest.approx(LEAD + 0.5 * ramp + 600e-12 + TOGGLE_GAP,
                                                              rel=1e-9)
    # a fast opposite edge that ends within its input ramp counts from the ramp's end
    assert toggled["edges"]["fall"]["start"] == pytest.approx(LEAD + ramp + TOGGLE_GAP, rel=1e-9)
    assert toggled["edges"]["rise"]["stop"] - toggled["edges"]["rise"]["start"] == pytest.approx(
        timing["edges"]["rise"]["stop"] - LEAD, rel=1e-9)


def test_toggled_start_without_a_dc_run_fails(tmp_path):
    runner = runner_of(tmp_path)
    arc = Arc("slow_node", "A", {}, "positive_unate", "Y", "A")
    with pytest.raises(CharacteriseError, match="no DC-start run"):
        runner.session(arc, [POINT], SETTLE_OHMS, "toggle", start="toggle")
