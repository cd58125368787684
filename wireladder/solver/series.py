# ============================================================================
# series.py  Complex inductance from the vector-potential Green's function
# ============================================================================

from dataclasses import dataclass

import numpy as np
from scipy.constants import epsilon_0, mu_0

from .frequencies import check
from .shunt import air_capacitance, conductivity
from .spectral import galerkin, strips


@dataclass(frozen=True)
class Series:
    frequencies: np.ndarray
    resistance:  np.ndarray
    inductance:  np.ndarray


# ----------------------------------------------------------------------------
# Vector-potential kernel, interconnect paper eqs 7 and 8
# ----------------------------------------------------------------------------

def coth(z):
    return 1.0 / np.tanh(z)


def vector_kernel(alpha, omega, oxide, silicon, oxide_conductivity, silicon_conductivity):
    # Green's function over mu_0. Eq 8 as printed follows from A and dA/dy
    # continuous at the oxide-silicon interface and A = 0 on the ground plane.
    a = alpha[None, :]
    angular = np.asarray(omega, float)[:, None]
    alpha_1 = np.sqrt(a**2 + 1j * angular * mu_0 * oxide_conductivity)
    alpha_2 = np.sqrt(a**2 + 1j * angular * mu_0 * silicon_conductivity)
    below = alpha_2 * coth(alpha_2 * silicon)
    p = (alpha_1 + below * coth(alpha_1 * oxide)) / (below + alpha_1 * coth(alpha_1 * oxide))
    return 1.0 / (a + alpha_1 * p), np.full(angular.shape[0], 0.5)


# ----------------------------------------------------------------------------
# Public solver
# ----------------------------------------------------------------------------

def series(case, frequencies, extensions=None, counts=None):
    frequencies = check(frequencies)
    sigma = conductivity(case.stack)
    omega = 2 * np.pi * frequencies
    stack = case.stack
    geometry = strips(case.conductors, extensions)
    table = galerkin(geometry, counts or case.counts,
                     stack.oxide_thickness + stack.silicon_thickness, stack.oxide_thickness)
    kernel, asymptote = vector_kernel(table.alpha, omega, stack.oxide_thickness,
                                      stack.silicon_thickness, 0.0, sigma)
    complex_inductance = mu_0 * np.linalg.inv(table.reduce(table.matrices(kernel, asymptote)))
    impedance = 1j * omega[:, None, None] * complex_inductance
    impedance += np.diag([c.dc_resistance for c in case.conductors])[None]
    return Series(frequencies, impedance.real, impedance.imag / omega[:, None, None])


def air_inductance(case, depth, extensions=None, counts=None):
    # Perfect conductors in a uniform medium, architecture 3.3
    return mu_0 * epsilon_0 * np.linalg.inv(air_capacitance(case, depth, extensions, counts))
