# ============================================================================
# states.py  Largest delay and slew over side states, by point
# ============================================================================

import math

ANY = "any"


class StateError(Exception):
    pass


def combined_sense(senses):
    senses = set(senses)
    if not senses:
        raise StateError("no side state to combine")
    return senses.pop() if len(senses) == 1 else "non_unate"


def largest_point(values):
    """Index of the largest of the side states' values at one point; the first of equal values wins."""
    if not values:
        raise StateError("no side state at this point")
    for value in values:
        if not math.isfinite(value):
            raise StateError(f"a side state's value {value} is not finite")
    return max(range(len(values)), key=lambda k: (values[k], -k))


def largest_tables(tables, pin, states, edge):
    """Largest delay and, separately, largest slew over the states at every point, with the states picked.

    tables maps (pin, state, edge, quantity) to a list of rows, as in CellResult.
    A tool without state information must assume both, and the slowest state's
    own slew can be a third of another state's (design review T8).
    """
    if not states:
        raise StateError(f"pin {pin} has no side state")
    found = {"delay": [], "slew": []}
    for state in states:
        for quantity, into in found.items():
            key = (pin, state, edge, quantity)
            if key not in tables:
                raise StateError(f"pin {pin} side state {state} has no {edge} {quantity} table")
            into.append(tables[key])
    shape = [len(row) for row in found["delay"][0]]
    for table in found["delay"] + found["slew"]:
        if [len(row) for row in table] != shape:
            raise StateError(f"pin {pin} {edge}: side-state tables differ in shape")
    largest, picked = {}, {}
    for quantity, values in found.items():
        picks = [[largest_point([table[i][j] for table in values]) for j in range(row)]
                 for i, row in enumerate(shape)]
        largest[quantity] = [[values[k][i][j] for j, k in enumerate(row)] for i, row in enumerate(picks)]
        picked[quantity] = [[states[k] for k in row] for row in picks]
    return largest["delay"], largest["slew"], picked


def pin_groups(arcs):
    """Arcs of each input pin in order, keyed by pin."""
    groups = {}
    for arc in arcs:
        groups.setdefault(arc.pin, []).append(arc)
    return groups


def needs_any_group(pin_arcs):
    # A pin with a single state and no side inputs is already a group without when
    return len(pin_arcs) > 1 or bool(pin_arcs[0].side)
