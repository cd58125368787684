# ============================================================================
# test_states.py  Largest delay and slew over states, and refinement
# ============================================================================

from types import SimpleNamespace

import pytest

from wireladder.characterise import grid
from wireladder.characterise.run import judged_tables
from wireladder.characterise.session import Arc
from wireladder.characterise.states import StateError, combined_sense, largest_point, largest_tables

NS = 1e-9


def tables_of(pin, states):
    """CellResult-style tables from {state: (delay rows, slew rows)} of the rise edge."""
    tables = {}
    for state, (delay, slew) in states.items():
        tables[(pin, state, "rise", "delay")] = delay
        tables[(pin, state, "rise", "slew")] = slew
    return tables


# ----------------------------------------------------------------------------
# Pick of one point
# ----------------------------------------------------------------------------

def test_pick_unequal_both_orders():
    assert largest_point([1.0, 2.0]) == 1
    assert largest_point([2.0, 1.0]) == 0
    assert largest_point([1.0, 3.0, 2.0]) == 1


def test_pick_of_equal_values_is_the_first():
    assert largest_point([2.0, 2.0]) == 0


@pytest.mark.parametrize("values", [[], [float("nan")], [float("inf"), 1.0]])
def test_pick_of_garbled_values_fails(values):
    with pytest.raises(StateError):
        largest_point(values)


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def test_largest_slew_is_taken_apart_from_the_slowest_state():
    # The slower state has the smaller slew, as on xor2_1 A->X at the largest slew (T8)
    tables = tables_of("A", {
        "B0": ([[95.0, 6.0]], [[95.0, 60.0]]),
        "B1": ([[90.0, 7.0]], [[301.0, 50.0]]),
    })
    for order in (["B0", "B1"], ["B1", "B0"]):
        delay, slew, picked = largest_tables(tables, "A", order, "rise")
        assert delay == [[95.0, 7.0]]
        assert slew == [[301.0, 60.0]]
        assert picked == {"delay": [["B0", "B1"]], "slew": [["B1", "B0"]]}


def test_states_trading_places_between_points():
    # B0 is slower at small loads, B1 at large loads, and they swap again in the last row
    tables = tables_of("A", {
        "B0": ([[5.0, 6.0, 7.0], [8.0, 9.0, 30.0]], [[50.0, 40.0, 70.0], [80.0, 90.0, 10.0]]),
        "B1": ([[4.0, 6.5, 9.0], [7.0, 10.0, 20.0]], [[41.0, 42.0, 43.0], [44.0, 45.0, 46.0]]),
    })
    delay, slew, picked = largest_tables(tables, "A", ["B0", "B1"], "rise")
    assert picked["delay"] == [["B0", "B1", "B1"], ["B0", "B1", "B0"]]
    assert delay == [[5.0, 6.5, 9.0], [8.0, 10.0, 30.0]]
    assert picked["slew"] == [["B0", "B1", "B0"], ["B0", "B0", "B1"]]
    assert slew == [[50.0, 42.0, 70.0], [80.0, 90.0, 46.0]]


def test_order_of_states_does_not_change_the_tables():
    tables = tables_of("A", {
        "B0": ([[1.0, 4.0]], [[10.0, 40.0]]),
        "B1": ([[2.0, 3.0]], [[20.0, 30.0]]),
    })
    forward = largest_tables(tables, "A", ["B0", "B1"], "rise")
    backward = largest_tables(tables, "A", ["B1", "B0"], "rise")
    assert forward[:2] == backward[:2] == ([[2.0, 4.0]], [[20.0, 40.0]])


def test_missing_side_state_table_fails():
    tables = tables_of("B1", {"A10_A20": ([[1.0]], [[2.0]]), "A10_A21": ([[1.5]], [[2.5]])})
    del tables[("B1", "A10_A21", "rise", "slew")]
    with pytest.raises(StateError, match="side state A10_A21 has no rise slew table"):
        largest_tables(tables, "B1", ["A10_A20", "A10_A21"], "rise")
    with pytest.raises(StateError, match="A11_A20 has no rise delay"):
        largest_tables(tables, "B1", ["A10_A20", "A11_A20"], "rise")
    with pytest.raises(StateError):
        largest_tables(tables, "B1", [], "rise")


def test_tables_of_unequal_shape_fail():
    tables = tables_of("A", {"B0": ([[1.0, 2.0]], [[1.0, 2.0]]), "B1": ([[1.0]], [[1.0]])})
    with pytest.raises(StateError, match="differ in shape"):
        largest_tables(tables, "A", ["B0", "B1"], "rise")


def test_senses():
    assert combined_sense(["negative_unate"] * 3) == "negative_unate"
    assert combined_sense(["positive_unate", "negative_unate"]) == "non_unate"
    assert combined_sense(["negative_unate", "positive_unate"]) == "non_unate"
    with pytest.raises(StateError):
        combined_sense([])


# ----------------------------------------------------------------------------
# Refinement judges every state and the largest
# ----------------------------------------------------------------------------

def fake_runner(functions):
    """A runner whose known values are functions of (state, slew, load) in ns, the same for both edges."""
    def value(arc, slew, load, edge, quantity):
        return functions[arc.state](slew, load)[quantity] * NS
    return SimpleNamespace(header=SimpleNamespace(units={"time_unit": NS}), value=value)


def worst(runner, arcs, slews, loads):
    worst_slew = [0.0] * (len(slews) - 1)
    worst_load = [0.0] * (len(loads) - 1)
    for tables, probe in judged_tables(runner, arcs, slews, loads):
        ratio_s, ratio_l = grid.interval_ratios(slews, loads, tables, probe, NS)
        worst_slew = [max(a, b) for a, b in zip(worst_slew, ratio_s)]
        worst_load = [max(a, b) for a, b in zip(worst_load, ratio_l)]
    return worst_slew, worst_load


def arcs_of(states):
    return [Arc("case_xor", "A", {"B": k}, sense, "X", "A^B")
            for k, sense in zip(states, ("positive_unate", "negative_unate"))]


def test_bent_table_of_the_second_state_is_found():
    slews, loads = [0.0, 1.0, 2.0], [0.0, 1.0]
    flat = lambda s, c: {"delay": 1.0 + s + c, "slew": 1.0 + s}
    bent = lambda s, c: {"delay": 1.0 + c + (s - 1.0) ** 2 if s > 1.0 else 1.0 + c, "slew": 1.0}
    runner = fake_runner({"B0": flat, "B1": bent})
    ratio_s, ratio_l = worst(runner, arcs_of([0, 1]), slews, loads)
    assert ratio_s[0] == pytest.approx(0.0, abs=1e-9)
    assert ratio_s[1] > 1.0
    assert grid.worst_interval(ratio_s) == 1


def test_states_crossing_bend_only_the_largest_table():
    # Each state is linear, so its own interpolation is exact, but their
    # maximum has a kink at slew 1.5 that the largest table must catch.
    slews, loads = [0.0, 1.0, 2.0, 3.0], [0.0, 1.0]
    rising = lambda s, c: {"delay": 1.0 + s + c, "slew": 2.0}
    falling = lambda s, c: {"delay": 4.0 - s + c, "slew": 3.0}
    runner = fake_runner({"B0": rising, "B1": falling})
    arcs = arcs_of([0, 1])
    for arc in arcs:
        alone, _ = worst(runner, [arc], slews, loads)
        assert max(alone) == pytest.approx(0.0, abs=1e-9)
    ratio_s, _ = worst(runner, arcs, slews, loads)
    assert grid.worst_interval(ratio_s) == 1
    assert ratio_s[0] == pytest.approx(0.0, abs=1e-9)


def test_largest_slew_of_crossing_states_is_judged():
    # Equal delays, and slews that cross at slew 1.5: each state's slew is
    # linear and exact, while their maximum bends there and is caught
    slews, loads = [0.0, 1.0, 2.0, 3.0], [0.0, 1.0]
    rising = lambda s, c: {"delay": 1.0 + c, "slew": 1.0 + s}
    falling = lambda s, c: {"delay": 1.0 + c, "slew": 4.0 - s}
    runner = fake_runner({"B0": rising, "B1": falling})
    slew_table, slew_probe = judged_tables(runner, arcs_of([0, 1]), slews, loads)[-1]
    assert slew_table["t"][1] == [3.0, 3.0] and slew_table["t"][2] == [3.0, 3.0]
    assert slew_probe["t"](1.5, 0.0) == 2.5
    ratio_s, ratio_l = grid.interval_ratios(slews, loads, slew_table, slew_probe, NS)
    assert grid.worst_interval(ratio_s) == 1
    assert ratio_s[0] == pytest.approx(0.0, abs=1e-9)


def test_largest_slew_below_the_greater_state_is_found():
    # The largest slew table is held to the greater state's slew, not to the range of both
    slews, loads = [0.0, 1.0, 2.0], [0.0, 1.0]
    bent = lambda s, c: {"delay": 5.0, "slew": 1.0}
    greater = lambda s, c: {"delay": 1.0, "slew": 2.0 + (s - 1.0) ** 2 if s > 1.0 else 2.0}
    for states in ({"B0": bent, "B1": greater}, {"B0": greater, "B1": bent}):
        slew_table, slew_probe = judged_tables(fake_runner(states), arcs_of([0, 1]), slews, loads)[-1]
        ratio_s, _ = grid.interval_ratios(slews, loads, slew_table, slew_probe, NS)
        assert ratio_s[0] == 0.0 and ratio_s[1] > 1.0
