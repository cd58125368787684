# ============================================================================
# capacitance.py  Segment capacitances from per-unit-length shunt values
# ============================================================================

from dataclasses import dataclass

import numpy as np

PENDING = "not computed, capacitances wait for the layered shunt solver"


class ShuntPending(Exception):
    pass


@dataclass(frozen=True)
class PerUnitLength:
    # Per segment, farad per metre to the silicon under it, and per pair of
    # neighbouring segments the coupling in farad per metre of their overlap
    to_silicon: np.ndarray
    coupling:   dict


def per_unit_length(network, stack):
    # The layered 2-D shunt solver of architecture 3.5 (issue 27) supplies
    # these values and the silicon branch. Until it exists no figure is put
    # in their place.
    raise ShuntPending("the layered 2-D shunt solver of architecture 3.5 is not built, so the spiral "
                       "runs as an RL network and its self-resonance is " + PENDING)


def nodal_capacitance(network, values):
    # Half of each segment's capacitance sits at each of its two nodes. The
    # substrate node is the last row.
    size = network.nodes + 1
    silicon = network.nodes
    matrix = np.zeros((size, size))

    def branch(a, b, value):
        matrix[a, a] += value
        matrix[b, b] += value
        matrix[a, b] -= value
        matrix[b, a] -= value

    for index, segment in enumerate(network.segments):
        share = 0.5 * values.to_silicon[index] * segment.length
        for node in segment.nodes:
            branch(node, silicon, share)
    for (first, second), (per_metre, overlap) in values.coupling.items():
        share = 0.5 * per_metre * overlap
        for a, b in zip(network.segments[first].nodes, network.segments[second].nodes):
            branch(a, b, share)
    return matrix


def shunt(network, stack):
    values, silicon = per_unit_length(network, stack)
    matrix = nodal_capacitance(network, values)

    def admittance(omega):
        # Substrate node eliminated, the substrate contact being the reference
        full = 1j * omega * matrix
        full[-1, -1] += silicon(omega)
        return full[:-1, :-1] - np.outer(full[:-1, -1], full[-1, :-1]) / full[-1, -1]

    return admittance
