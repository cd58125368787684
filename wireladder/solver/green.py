# ============================================================================
# green.py  Spectral Green's functions of a layered stack
# ============================================================================

from dataclasses import dataclass

import numpy as np
from scipy.constants import epsilon_0, mu_0

SERIES = "series"
SHUNT  = "shunt"


@dataclass(frozen=True)
class Section:
    thickness: float
    constant:  np.ndarray       # propagation constant, frequencies by alpha
    weight:    np.ndarray       # 1 on the series side, the complex permittivity on the shunt side


# ----------------------------------------------------------------------------
# Layer sections of both sides
# ----------------------------------------------------------------------------

def series_sections(alpha, omega, layers):
    # alpha_i = sqrt(alpha^2 + j w mu0 sigma_i), interconnect paper eq 5
    a = np.asarray(alpha, float)[None, :]
    angular = np.asarray(omega, float)[:, None]
    return [Section(layer.thickness, np.sqrt(a**2 + 1j * angular * mu_0 * layer.conductivity),
                    np.ones((angular.shape[0], 1), complex))
            for layer in layers]


def complex_permittivity(layer, omega):
    omega = np.asarray(omega, float)
    if layer.conductivity == 0.0:
        return np.full(omega.shape, layer.permittivity, complex)
    return layer.permittivity - 1j * layer.conductivity / (omega * epsilon_0)


def shunt_sections(alpha, omega, layers):
    a = np.asarray(alpha, float)[None, :]
    count = np.asarray(omega).size
    return [Section(layer.thickness, np.broadcast_to(a, (count, a.size)),
                    complex_permittivity(layer, omega)[:, None])
            for layer in layers]


# ----------------------------------------------------------------------------
# Transverse transmission-line recursion
# ----------------------------------------------------------------------------

def loaded(section, load):
    # Admittance at one face of a section whose other face sees load, or a
    # short (ground plane) where load is None
    characteristic = section.weight * section.constant
    tangent = np.tanh(section.constant * section.thickness)
    if load is None:
        return characteristic / tangent
    return characteristic * (load + characteristic * tangent) / (characteristic + load * tangent)


def transfer(section, load):
    # Ratio of the potential at the face that sees load to that at the other face
    z = section.constant * section.thickness
    decay = np.exp(-z)
    secant = 2.0 * decay / (1.0 + decay**2)
    characteristic = section.weight * section.constant
    return secant / (1.0 + load / characteristic * np.tanh(z))


def admittances(alpha, sections, ground):
    # Looking down and up from the top face of every layer, air above the stack
    a = np.asarray(alpha, float)[None, :]
    down = [None] * len(sections)
    load = None if ground else np.broadcast_to(a, sections[-1].constant.shape).astype(complex)
    for k in range(len(sections) - 1, -1, -1):
        load = down[k] = loaded(sections[k], load)
    up = [np.broadcast_to(a, sections[0].constant.shape).astype(complex)]
    for k in range(1, len(sections)):
        up.append(loaded(sections[k - 1], up[k - 1]))
    return down, up


def green(alpha, sections, ground, levels):
    # Green's function between the top faces of layers i <= j of levels,
    # divided by mu0 on the series side and times eps0 on the shunt side,
    # with its large-alpha limit of alpha times the function
    levels = sorted(set(levels))
    down, up = admittances(alpha, sections, ground)
    own = {k: 1.0 / (up[k] + down[k]) for k in levels}
    kernels, asymptotes = {}, {}
    for i in levels:
        for j in levels:
            if j < i:
                continue
            value = own[j]
            for k in range(j - 1, i - 1, -1):
                value = value * transfer(sections[k], up[k])
            kernels[i, j] = value
            if i == j:
                above = np.ones(sections[i].weight.shape[0]) if i == 0 else sections[i - 1].weight[:, 0]
                asymptotes[i, j] = 1.0 / (above + sections[i].weight[:, 0])
            else:
                asymptotes[i, j] = np.zeros(sections[i].weight.shape[0])
    return kernels, asymptotes


def series_green(alpha, omega, stack, levels):
    return green(alpha, series_sections(alpha, omega, stack.layers), stack.ground, levels)


def shunt_green(alpha, omega, stack, levels):
    return green(alpha, shunt_sections(alpha, omega, stack.layers), stack.ground, levels)


# ----------------------------------------------------------------------------
# Closed forms of the interconnect paper
# ----------------------------------------------------------------------------

def coth(z):
    return 1.0 / np.tanh(z)


def microstrip(alpha, omega, oxide, silicon, oxide_conductivity, silicon_conductivity):
    # Eqs 7 and 8 over mu0
    a = np.asarray(alpha, float)[None, :]
    angular = np.asarray(omega, float)[:, None]
    alpha_1 = np.sqrt(a**2 + 1j * angular * mu_0 * oxide_conductivity)
    alpha_2 = np.sqrt(a**2 + 1j * angular * mu_0 * silicon_conductivity)
    p = ((alpha_1 + alpha_2 * coth(alpha_2 * silicon) * coth(alpha_1 * oxide))
         / (alpha_2 * coth(alpha_2 * silicon) + alpha_1 * coth(alpha_1 * oxide)))
    return 1.0 / (a + alpha_1 * p)


def coplanar(alpha, omega, oxide, silicon, oxide_conductivity, silicon_conductivity):
    # Eqs 9 and 10, which the paper prints without the factor mu0 of eq 7
    a = np.asarray(alpha, float)[None, :]
    angular = np.asarray(omega, float)[:, None]
    alpha_1 = np.sqrt(a**2 + 1j * angular * mu_0 * oxide_conductivity)
    alpha_2 = np.sqrt(a**2 + 1j * angular * mu_0 * silicon_conductivity)
    q = (alpha_2 + a * coth(alpha_2 * silicon)) / (a + alpha_2 * coth(alpha_2 * silicon))
    return 1.0 / (a + alpha_1 * (alpha_1 + alpha_2 * coth(alpha_1 * oxide) * q)
                  / (alpha_2 * q + alpha_1 * coth(alpha_1 * oxide)))
