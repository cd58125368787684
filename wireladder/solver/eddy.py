# ============================================================================
# eddy.py  Finite-difference eddy-current series impedance of the cross-section
# ============================================================================

import math
from dataclasses import dataclass

import numpy as np
import scipy.sparse as sparse
from scipy.constants import mu_0

from . import difference
from .difference import REFINEMENTS, DifferenceError


@dataclass(frozen=True)
class Solution:
    frequency:        float
    matrix:           np.ndarray
    error:            np.ndarray
    metal:            np.ndarray
    inductance_order: np.ndarray
    resistance_order: np.ndarray
    levels:           tuple
    nodes:            tuple

    @property
    def inductance(self):
        return self.matrix.real

    @property
    def inductance_error(self):
        return self.error.real

    @property
    def resistance(self):
        # Complex inductance L + R / jw, so the silicon's R is -w Im
        metal = self.metal if self.metal.ndim == 2 else np.diag(self.metal)
        return -2 * math.pi * self.frequency * self.matrix.imag + metal + 0.0

    @property
    def resistance_error(self):
        return 2 * math.pi * self.frequency * self.error.imag

    def table(self):
        rows = [f"frequency {self.frequency:.6g} Hz, grids of {', '.join(str(n) for n in self.nodes)} nodes"]
        size = self.matrix.shape[0]
        for i in range(size):
            for j in range(i, size):
                rows.append(f"  L{i + 1}{j + 1} {self.inductance[i, j] * 1e6:12.6f} "
                            f"+- {abs(self.inductance_error[i, j]) * 1e6:.2e} uH/m   "
                            f"R{i + 1}{j + 1} {self.resistance[i, j] / 1e3:12.6f} "
                            f"+- {abs(self.resistance_error[i, j]) / 1e3:.2e} kohm/m")
        return "\n".join(rows)


# ----------------------------------------------------------------------------
# Assembly
# ----------------------------------------------------------------------------

def check_frequency(frequency):
    if not (isinstance(frequency, (int, float)) and math.isfinite(frequency)):
        raise DifferenceError(f"frequency is {frequency!r}; it must be finite")
    if frequency < 0:
        raise DifferenceError(f"frequency is {frequency!r}; it must not be negative")


def check_metal(metal, count):
    if metal is None:
        return np.zeros(count)
    values = np.asarray(metal, dtype=float)
    if values.ndim == 2 and values.shape[0] == values.shape[1] and np.all(np.isfinite(values)):
        return values
    if values.shape != (count,) or not np.all(np.isfinite(values)) or np.any(values < 0):
        raise DifferenceError(f"metal resistance {metal!r} is not one value of zero or more per strip")
    return values


def eddy_term(layers, x, y, frequency):
    # j w sigma over each node's share of the silicon area, a quarter of each cell beside it
    tops = np.cumsum([layer.thickness for layer in layers])
    middle = 0.5 * (y[1:] + y[:-1])
    sigma = np.zeros(len(middle))
    bottom = 0.0
    for layer, top in zip(layers, tops):
        if 0 < layer.conductivity < math.inf:
            sigma[(middle > bottom) & (middle < top)] = layer.conductivity
        bottom = top
    dx, dy = np.diff(x), np.diff(y)
    cell = (sigma * dy)[:, None] * dx[None, :] / 4
    share = np.zeros((len(y), len(x)))
    share[:-1, :-1] += cell
    share[:-1, 1:] += cell
    share[1:, :-1] += cell
    share[1:, 1:] += cell
    return sparse.diags(2j * math.pi * frequency * share.ravel())


def current_matrix(layers, strips, enclosure, frequency, x, y, scale):
    # Perfect conductors each at one A_z, so the matrix maps A_z to the total
    # current, as the charge matrix of the Laplace solver maps potential to charge.
    label = difference.labels(layers, strips, enclosure, x, y, scale)
    matrix = difference.operator(x, y, np.full(len(y) - 1, 1 / mu_0, dtype=complex))
    if frequency > 0:
        matrix = (matrix + eddy_term(layers, x, y, frequency)).tocsc()
    return difference.terminal_matrix(matrix, label, len(strips)), len(label)


# ----------------------------------------------------------------------------
# Solution
# ----------------------------------------------------------------------------

def solve(layers, strips, frequency, refinements=REFINEMENTS, enclosure=None, metal=None, returned=None):
    layers, strips, enclosure = difference.prepared(layers, strips, refinements, enclosure)
    check_frequency(frequency)
    metal = check_metal(metal, len(strips))
    currents, nodes = difference.refined(
        layers, strips, enclosure, refinements,
        lambda x, y, scale: current_matrix(layers, strips, enclosure, frequency, x, y, scale))
    levels = [difference.loop_inductance(np.linalg.inv(matrix), returned) for matrix in currents]
    value, error, inductance_order, resistance_order = difference.extrapolate_complex(levels)
    return Solution(float(frequency), value, error, metal, inductance_order, resistance_order,
                    tuple(levels), tuple(nodes))


# ----------------------------------------------------------------------------
# Line cases
# ----------------------------------------------------------------------------

def cross_section(case, conductivity=None, reach=difference.REACH):
    return difference.case_section(case.stack, case.conductors, conductivity, reach)[:2]


def case_solution(case, frequency, refinements=REFINEMENTS, enclosure=None, reach=difference.REACH):
    from .series import metal_resistance
    from .shunt import returned
    layers, strips, box = difference.case_section(case.stack, case.conductors, reach=reach)
    return solve(list(layers), list(strips), frequency, refinements, enclosure or box,
                 metal_resistance(case), returned(case))


def second_simulation(case, frequency, refinements=REFINEMENTS, reach=difference.REACH):
    # Finite-difference C, G, R and L of a line case, the loop entries where it has a return
    from .shunt import returned
    layers, strips, box = difference.case_section(case.stack, case.conductors, reach=reach)
    shunt_side = difference.solve(list(layers), list(strips), frequency, refinements, box, returned(case))
    series_side = case_solution(case, frequency, refinements, reach=reach)
    return shunt_side, series_side


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(arguments=None):
    import argparse
    import time
    parser = argparse.ArgumentParser(prog="python -m wireladder.solver.eddy")
    parser.add_argument("case", help="TOML file of stacks, strips and runs")
    parser.add_argument("--refinements", type=int, default=REFINEMENTS)
    options = parser.parse_args(arguments)
    for name, layers, strips, frequencies in difference.read_runs(options.case):
        print(f"== {name}")
        for frequency in frequencies:
            start = time.process_time()
            result = solve(layers, strips, frequency, options.refinements)
            print(result.table())
            print(f"  {time.process_time() - start:.2f} CPU seconds")


if __name__ == "__main__":
    main()
