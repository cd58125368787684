# ============================================================================
# test_logic.py  Functions, side states and senses
# ============================================================================

import pytest

from wireladder.characterise.logic import LogicError, evaluate, sdf_cond, side_states, when


def test_precedence():
    assert evaluate("!A&B", {"A": 0, "B": 0}) == 0
    assert evaluate("!A&B", {"A": 0, "B": 1}) == 1
    assert evaluate("A|B&C", {"A": 0, "B": 1, "C": 0}) == 0
    assert evaluate("A^B|C", {"A": 1, "B": 1, "C": 1}) == 1


def test_side_states_of_the_plan_cells():
    assert side_states("!A", "A") == [({}, "negative_unate")]
    assert side_states("A", "A") == [({}, "positive_unate")]
    assert side_states("!((A1&A2)|B1)", "B1") == [({"A1": 0, "A2": 0}, "negative_unate"),
                                                  ({"A1": 0, "A2": 1}, "negative_unate"),
                                                  ({"A1": 1, "A2": 0}, "negative_unate")]
    assert side_states("(A^B)", "B") == [({"A": 0}, "positive_unate"), ({"A": 1}, "negative_unate")]


def test_conditions():
    assert when({"A1": 1, "B1": 0}) == "A1&!B1"
    assert sdf_cond({"A1": 1, "B1": 0}) == "A1 == 1'b1 && B1 == 1'b0"


@pytest.mark.parametrize("function", ["!(A&B", "A&&", "A + B", "A&)"])
def test_garbled_function_fails(function):
    with pytest.raises(LogicError):
        evaluate(function, {"A": 1, "B": 1})


def test_pin_without_effect_fails():
    with pytest.raises(LogicError):
        side_states("A|!A", "A")
