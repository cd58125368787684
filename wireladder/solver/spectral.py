# ============================================================================
# spectral.py  Chebyshev basis, spectral quadrature and Galerkin systems
# ============================================================================

from dataclasses import dataclass
from functools import lru_cache

import numpy as np
from numpy.polynomial.legendre import leggauss
from scipy.special import jv, sici

# Share of 1 / depth at which the logarithmic panels begin
LOW_START = 1e-3


class GeometryError(Exception):
    pass


# ----------------------------------------------------------------------------
# Strips
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Strips:
    centres: np.ndarray
    halves:  np.ndarray
    levels:  tuple = ()

    @property
    def interfaces(self):
        return self.levels or (0,) * self.count

    @property
    def count(self):
        return self.centres.size

    @property
    def span(self):
        return float(np.max(self.centres + self.halves) - np.min(self.centres - self.halves))


def strips(conductors, extensions=None):
    if extensions is None:
        extensions = [(0.0, 0.0)] * len(conductors)
    extensions = [tuple(float(v) for v in pair) for pair in extensions]
    if len(extensions) != len(conductors) or any(len(pair) != 2 for pair in extensions):
        raise GeometryError(f"{len(conductors)} conductors need as many (left, right) edge extensions")
    lefts, rights = [], []
    for conductor, (left, right) in zip(conductors, extensions):
        if not (np.isfinite(left) and np.isfinite(right)):
            raise GeometryError(f"edge extension of '{conductor.name}' is not finite")
        lefts.append(conductor.left - left)
        rights.append(conductor.right + right)
        if not rights[-1] > lefts[-1]:
            raise GeometryError(f"edge extensions leave '{conductor.name}' no width")
    levels = tuple(getattr(c, "interface", 0) for c in conductors)
    for level in set(levels):
        order = sorted((k for k in range(len(conductors)) if levels[k] == level), key=lambda k: lefts[k])
        for i, j in zip(order, order[1:]):
            if lefts[j] <= rights[i]:
                raise GeometryError(f"widened '{conductors[i].name}' and '{conductors[j].name}' overlap")
    lefts, rights = np.array(lefts), np.array(rights)
    return Strips(0.5 * (lefts + rights), 0.5 * (rights - lefts), levels)


# ----------------------------------------------------------------------------
# Quadrature over alpha
# ----------------------------------------------------------------------------

def panels(edges, points):
    abscissae, unit = leggauss(points)
    lower, upper = edges[:-1, None], edges[1:, None]
    nodes = 0.5 * (upper - lower) * abscissae[None, :] + 0.5 * (upper + lower)
    weights = 0.5 * (upper - lower) * unit[None, :]
    return nodes.ravel(), weights.ravel()


def quadrature(geometry, counts, depth, surface):
    onset = counts.tail_argument / float(np.min(geometry.halves))
    # The kernel must have reached its asymptote, which it does as exp(-2 alpha h).
    onset = max(onset, 40.0 / surface)
    knee = 1.0 / geometry.span
    start = min(LOW_START / depth, 1e-3 * knee)
    edges = np.concatenate((
        [0.0],
        np.geomspace(start, knee, counts.low_panels + 1),
        np.linspace(knee, onset, counts.high_panels + 1)[1:],
    ))
    alpha, weight = panels(edges, counts.points)
    return alpha, weight, onset


# ----------------------------------------------------------------------------
# Chebyshev orders and their signs
# ----------------------------------------------------------------------------

def orders(basis):
    m = np.arange(basis)
    return m[:, None], m[None, :]


def order_sign(basis):
    m, n = orders(basis)
    return (1 - 2 * (((m - n) // 2) % 2)).astype(float)


def odd(basis):
    m, n = orders(basis)
    return ((m + n) % 2).astype(bool)


# ----------------------------------------------------------------------------
# Closed-form tail
# ----------------------------------------------------------------------------

def moments(kappa, onset):
    kappa = np.asarray(kappa, dtype=float)
    x = np.abs(kappa) * onset
    zero = x < 1e-9
    x = np.where(zero, 1.0, x)
    si, ci = sici(x)
    first = -ci + 1j * np.sign(kappa) * (0.5 * np.pi - si)
    phase = np.exp(1j * kappa * onset)
    second = phase / onset + 1j * kappa * first
    third = phase / (2 * onset**2) + 0.5j * kappa * second
    fourth = phase / (3 * onset**3) + 1j * kappa / 3 * third
    second = np.where(zero, 1.0 / onset, second)
    third = np.where(zero, 1.0 / (2 * onset**2), third)
    fourth = np.where(zero, 1.0 / (3 * onset**3), fourth)
    return second, third, fourth


def tail_block(a, b, d, basis, onset):
    # Hankel expansion of J_m(alpha a) J_n(alpha b) to second order, times
    # the trigonometric factor and the 1 / alpha kernel, from onset to infinity.
    m, n = orders(basis)
    mu_m, mu_n = 4.0 * m**2, 4.0 * n**2
    q_m, q_n = (mu_m - 1) / 8, (mu_n - 1) / 8
    p_m, p_n = (mu_m - 1) * (mu_m - 9) / 128, (mu_n - 1) * (mu_n - 9) / 128
    is_odd = odd(basis)
    total = np.zeros((basis, basis), complex)
    for s1 in (1, -1):
        for s2 in (1, -1):
            c1 = 1j * (s1 * q_m / a + s2 * q_n / b)
            c2 = -p_m / a**2 - p_n / b**2 - s1 * s2 * q_m * q_n / (a * b)
            phase = np.exp(-1j * (s1 * (m * np.pi / 2 + np.pi / 4) + s2 * (n * np.pi / 2 + np.pi / 4)))
            for s3 in (1, -1):
                weight = np.where(is_odd, -1j * s3, 1.0)
                second, third, fourth = moments(s1 * a + s2 * b + s3 * d, onset)
                total += weight * phase * (second + c1 * third + c2 * fourth)
    return (2.0 / (np.pi * np.sqrt(a * b))) * total.real / 8.0


# ----------------------------------------------------------------------------
# Galerkin tables
# ----------------------------------------------------------------------------

def blocks(geometry, basis, alpha):
    # Galerkin integrand of every pair of Chebyshev charges, without kernel
    n, size = geometry.count, geometry.count * basis
    sign = order_sign(basis)
    is_odd = odd(basis)
    bessel = [jv(np.arange(basis)[:, None], alpha[None, :] * a) for a in geometry.halves]
    values = np.zeros((alpha.size, size, size))
    for k in range(n):
        for l in range(k, n):
            turn = alpha * (geometry.centres[l] - geometry.centres[k])
            wave = np.where(is_odd[None], np.sin(turn)[:, None, None], np.cos(turn)[:, None, None])
            block = sign[None] * wave * bessel[k].T[:, :, None] * bessel[l].T[:, None, :] / np.pi
            rows, cols = slice(k * basis, (k + 1) * basis), slice(l * basis, (l + 1) * basis)
            values[:, rows, cols] = block
            if l != k:
                values[:, cols, rows] = block.transpose(0, 2, 1)
    return values


def loop_map(count, basis, returned):
    # Charge or current coefficients of the signals alone, the return's total
    # being minus the sum of theirs, eqs 11 and 12 for several signals
    size = count * basis
    kept = [k for k in range(size) if k != returned * basis]
    mapping = np.zeros((size, size - 1))
    mapping[kept, np.arange(size - 1)] = 1.0
    signals = [kept.index(k * basis) for k in range(count) if k != returned]
    mapping[returned * basis, signals] = -1.0
    return mapping, np.array(signals)


class Galerkin:
    def __init__(self, geometry, counts, depth, surface, returned=None, terminals=None):
        self.geometry = geometry
        self.basis = basis = counts.basis
        self.alpha, self.weight, self.onset = quadrature(geometry, counts, depth, surface)
        weight = self.weight
        n, size = geometry.count, geometry.count * basis
        self.weighted = blocks(geometry, basis, self.alpha) * weight[:, None, None]
        self.tail = np.zeros((size, size))
        levels = geometry.interfaces
        for k in range(n):
            for l in range(k, n):
                if levels[k] != levels[l]:
                    continue
                d = geometry.centres[l] - geometry.centres[k]
                tail = order_sign(basis) * tail_block(geometry.halves[k], geometry.halves[l], d, basis,
                                                      self.onset) / np.pi
                rows, cols = slice(k * basis, (k + 1) * basis), slice(l * basis, (l + 1) * basis)
                self.tail[rows, cols] = tail
                if l != k:
                    self.tail[cols, rows] = tail.T
        self.charges = np.arange(n) * basis
        # Terminal of each strip, where sheets of one conductor share one
        self.terminals = np.arange(n) if terminals is None else np.asarray(terminals)
        self.parts = self.split(levels)
        if returned is not None:
            if terminals is not None:
                raise GeometryError("a return and sheets of one conductor are not solved together")
            mapping, self.charges = loop_map(n, basis, returned)
            self.parts = {pair: (np.einsum("ia,kij,jb->kab", mapping, weighted, mapping, optimize=True),
                                 mapping.T @ tail @ mapping)
                          for pair, (weighted, tail) in self.parts.items()}

    def split(self, levels):
        # Integrand and tail of the blocks between the interfaces of each pair of strips
        if len(set(levels)) == 1:
            return {(levels[0], levels[0]): (self.weighted, self.tail)}
        basis, size = self.basis, self.tail.shape[0]
        masks = {}
        for k, first in enumerate(levels):
            for l, second in enumerate(levels):
                mask = masks.setdefault((min(first, second), max(first, second)), np.zeros((size, size)))
                mask[k * basis:(k + 1) * basis, l * basis:(l + 1) * basis] = 1.0
        return {pair: (self.weighted * mask[None], self.tail * mask) for pair, mask in masks.items()}

    @property
    def size(self):
        return next(iter(self.parts.values()))[1].shape[0]

    def matrices(self, kernels, asymptotes):
        if not isinstance(kernels, dict):
            kernels, asymptotes = {(0, 0): kernels}, {(0, 0): asymptotes}
        size = self.size
        total = 0.0
        for pair, (weighted, tail) in self.parts.items():
            kernel = kernels[pair]
            flat = weighted.reshape(self.alpha.size, -1)
            product = kernel.real @ flat + 1j * (kernel.imag @ flat)
            total = total + product.reshape(-1, size, size) \
                + np.asarray(asymptotes[pair])[:, None, None] * tail[None]
        return total

    def reduce(self, matrices):
        size = self.size
        terminals = self.terminals if self.terminals.size == self.charges.size else np.arange(self.charges.size)
        count = int(np.max(terminals)) + 1
        select = np.zeros((size, count))
        select[self.charges, terminals] = 1.0
        solved = np.linalg.solve(matrices, np.broadcast_to(select, matrices.shape[:-2] + select.shape))
        return np.swapaxes(select, 0, 1) @ solved


@lru_cache(maxsize=4)
def cached(centres, halves, levels, counts, depth, surface, returned, terminals):
    return Galerkin(Strips(np.array(centres), np.array(halves), levels), counts, depth, surface, returned,
                    terminals)


def galerkin(geometry, counts, depth, surface, returned=None, terminals=None):
    return cached(tuple(geometry.centres), tuple(geometry.halves), tuple(geometry.levels), counts,
                  float(depth), float(surface), returned, None if terminals is None else tuple(terminals))
