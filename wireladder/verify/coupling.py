# ============================================================================
# coupling.py  Per-edge coupling factors from the quiet line slews
# ============================================================================

import math

SWITCHING = ("against", "with")
EDGES     = ("rise", "fall")

# Share of the neighbour's swing seen within the victim's slew, at most
LARGEST_RATIO = 2.0


class CouplingError(Exception):
    pass


def opposite(edge):
    if edge not in EDGES:
        raise CouplingError(f"edge {edge!r} is not one of {', '.join(EDGES)}")
    return "fall" if edge == "rise" else "rise"


def neighbour_edge(case, edge):
    """The neighbour's edge while the victim makes edge in that case."""
    if case not in SWITCHING:
        raise CouplingError(f"case {case!r} is not one of {', '.join(SWITCHING)}")
    return opposite(edge) if case == "against" else edge


def factor(case, victim, neighbour):
    """k of architecture 7.1 from the victim's slew and the neighbour's slew on its edge."""
    if case not in SWITCHING:
        raise CouplingError(f"case {case!r} is not one of {', '.join(SWITCHING)}")
    for name, value in (("victim", victim), ("neighbour", neighbour)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise CouplingError(f"{name} slew {value!r} is not a positive number")
    ratio = min(LARGEST_RATIO, victim / neighbour)
    return 1 + ratio if case == "against" else 1 - ratio


# ----------------------------------------------------------------------------
# Slews of the quiet run
# ----------------------------------------------------------------------------

def line_slews(slews, ends):
    """Mean of the near-end and far-end slew of each line and edge.

    slews maps (pin, edge) to a slew, ends maps each line to its driver pin
    and its load pin."""
    found = {}
    for net, pins in ends.items():
        for edge in EDGES:
            values = []
            for pin in pins:
                value = slews.get((pin, edge))
                if value is None:
                    raise CouplingError(f"the quiet run has no {edge} slew at {pin} on line {net}")
                values.append(value)
            found[(net, edge)] = sum(values) / len(values)
    return found


def edge_factors(slews, line, neighbour):
    """Factors of both lines for each switching case and each edge of line."""
    found = {}
    for case in SWITCHING:
        for edge in EDGES:
            other = neighbour_edge(case, edge)
            for key in ((line, edge), (neighbour, other)):
                if key not in slews:
                    raise CouplingError(f"no {key[1]} slew of line {key[0]}")
            victim, aggressor = slews[(line, edge)], slews[(neighbour, other)]
            found[(case, edge)] = {line: factor(case, victim, aggressor), neighbour: factor(case, aggressor, victim)}
    return found
