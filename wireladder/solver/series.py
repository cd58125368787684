# ============================================================================
# series.py  Complex inductance from the vector-potential Green's function
# ============================================================================

from dataclasses import dataclass

import numpy as np
from scipy.constants import epsilon_0, mu_0

from .frequencies import check
from .green import series_green
from .shunt import air_capacitance, conductivity, sheet_form, table
from .spectral import strips


@dataclass(frozen=True)
class Series:
    frequencies: np.ndarray
    resistance:  np.ndarray
    inductance:  np.ndarray


def metal_resistance(case):
    # Loop resistance of the metal, the return's own in series with every signal
    values = np.array([c.dc_resistance for c in case.conductors])
    names = [c.name for c in case.conductors]
    if not case.coplanar:
        return np.diag(values)
    back = names.index("return")
    own = np.delete(values, back)
    return np.diag(own) + values[back]


def series(case, frequencies, extensions=None, counts=None):
    frequencies = check(frequencies)
    conductivity(case.stack)
    omega = 2 * np.pi * frequencies
    stack, conductors, terminals = case.stack, case.conductors, None
    if sheets(case):
        stack, conductors, extensions, terminals = sheet_form(stack, conductors, extensions)
    geometry = strips(conductors, extensions)
    galerkin_table = table(case, stack, geometry, counts, terminals)
    kernels, asymptotes = series_green(galerkin_table.alpha, omega, stack, geometry.interfaces)
    complex_inductance = mu_0 * np.linalg.inv(galerkin_table.reduce(galerkin_table.matrices(kernels, asymptotes)))
    impedance = 1j * omega[:, None, None] * complex_inductance
    impedance += metal_resistance(case)[None]
    return Series(frequencies, impedance.real, impedance.imag / omega[:, None, None])


def sheets(case):
    return case.series_form == "sheets"


def air_inductance(case, depth, extensions=None, counts=None):
    # Perfect conductors in a uniform medium, architecture 3.3
    return mu_0 * epsilon_0 * np.linalg.inv(air_capacitance(case, depth, extensions, counts, sheets(case)))
