# ============================================================================
# shunt.py  Complex capacitance of strips over the layered stack
# ============================================================================

import dataclasses
from dataclasses import dataclass

import numpy as np
from scipy.constants import epsilon_0

from .cases import RETURN, CaseError, Layer, Stack
from .frequencies import check
from .green import shunt_green
from .spectral import galerkin, strips

CONDUCTOR  = "conductor"
DIELECTRIC = "dielectric"


@dataclass(frozen=True)
class Shunt:
    frequencies: np.ndarray
    capacitance: np.ndarray
    conductance: np.ndarray


# ----------------------------------------------------------------------------
# Spectral solution on any stack
# ----------------------------------------------------------------------------

def returned(case):
    names = [c.name for c in case.conductors]
    return names.index(RETURN) if RETURN in names else None


def nearest(stack, levels):
    # Least distance from a strip's interface to another interface, the
    # scale on which its kernel reaches the asymptote
    distances = []
    for level in set(levels):
        distances.append(stack.layers[level].thickness)
        if level > 0:
            distances.append(stack.layers[level - 1].thickness)
    depths = sorted({stack.interface(level) for level in levels})
    distances += [b - a for a, b in zip(depths, depths[1:])]
    return min(distances)


def table(case, stack, geometry, counts):
    return galerkin(geometry, counts or case.counts, stack.depth, nearest(stack, geometry.interfaces),
                    returned(case))


def solve(case, stack, omega, extensions=None, counts=None):
    geometry = strips(case.conductors, extensions)
    galerkin_table = table(case, stack, geometry, counts)
    kernels, asymptotes = shunt_green(galerkin_table.alpha, omega, stack, geometry.interfaces)
    return epsilon_0 * galerkin_table.reduce(galerkin_table.matrices(kernels, asymptotes))


def conductivity(stack):
    for layer in stack.layers:
        value = layer.conductivity
        if not (value >= 0.0 and np.isfinite(value)):
            raise CaseError(f"{layer.name} conductivity {value:g} S/m is negative or not finite")
    return stack.silicon_conductivity


def check_levels(case, stack):
    deepest = max(c.interface for c in case.conductors)
    if deepest >= len(stack.layers):
        raise CaseError(f"{case.name}: a conductor lies below the top of the silicon, which the "
                        f"static stack has removed")


# ----------------------------------------------------------------------------
# Static stacks
# ----------------------------------------------------------------------------

def static_stack(stack, limit):
    if limit == CONDUCTOR:
        return Stack(stack.layers[:-1], True)
    if limit == DIELECTRIC:
        return stack.with_silicon(conductivity=0.0)
    raise ValueError(f"static limit '{limit}' is neither '{CONDUCTOR}' nor '{DIELECTRIC}'")


def air_stack(stack, depth):
    # The stack's interfaces in air, over a ground plane at depth below the
    # top, or over air throughout where depth is None
    layers = [dataclasses.replace(layer, permittivity=1.0, conductivity=0.0) for layer in stack.layers]
    if depth is None:
        return Stack(tuple(layers), False)
    if not depth > 0.0:
        raise ValueError(f"ground plane depth {depth:g} m is not above zero")
    kept, top = [], 0.0
    for layer in layers:
        if top >= depth * (1 - 1e-12):
            break
        kept.append(dataclasses.replace(layer, thickness=min(layer.thickness, depth - top)))
        top += layer.thickness
    if top < depth * (1 - 1e-12):
        kept.append(Layer("air", depth - top, 1.0))
    return Stack(tuple(kept), True)


# ----------------------------------------------------------------------------
# Public solvers
# ----------------------------------------------------------------------------

def shunt(case, frequencies, extensions=None, counts=None):
    frequencies = check(frequencies)
    conductivity(case.stack)
    omega = 2 * np.pi * frequencies
    admittance = solve(case, case.stack, omega, extensions, counts)
    return Shunt(frequencies, admittance.real, -omega[:, None, None] * admittance.imag)


def static_capacitance(case, limit, extensions=None, counts=None):
    stack = static_stack(case.stack, limit)
    check_levels(case, stack)
    return solve(case, stack, np.array([1.0]), extensions, counts)[0].real


def air_capacitance(case, depth, extensions=None, counts=None):
    stack = air_stack(case.stack, depth)
    check_levels(case, stack)
    return solve(case, stack, np.array([1.0]), extensions, counts)[0].real
