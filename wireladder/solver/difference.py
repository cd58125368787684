# ============================================================================
# difference.py  Finite-difference complex capacitance of the cross-section
# ============================================================================

import math
from dataclasses import dataclass

import numpy as np
import scipy.sparse as sparse
from scipy.sparse.linalg import splu

EPSILON0 = 8.8541878188e-12

# Grid refinement
REFINEMENTS = 3          # halvings of every spacing after the base grid
DIVISIONS   = 4          # base cells across the smallest strip, gap or top layer
GROWTH      = 0.3        # growth of the base spacing per unit distance
REACH       = 100        # truncation distance over the larger of stack and strip span

# Richardson extrapolation
ORDER_LOW   = 0.5
ORDER_HIGH  = 4.0
ROUNDOFF    = 1e-11      # relative change treated as converged


class DifferenceError(ValueError):
    pass


@dataclass(frozen=True)
class Layer:
    thickness:    float
    permittivity: float
    conductivity: float = 0.0


@dataclass(frozen=True)
class Strip:
    left:      float
    width:     float
    thickness: float
    depth:     float = 0.0      # of its bottom face below the top of the layers


@dataclass(frozen=True)
class Enclosure:
    left:  float
    right: float
    top:   float
    wall:  str = "ground"


@dataclass(frozen=True)
class Solution:
    frequency:         float
    matrix:            np.ndarray
    error:             np.ndarray
    capacitance_order: np.ndarray
    conductance_order: np.ndarray
    levels:            tuple
    nodes:             tuple

    @property
    def capacitance(self):
        return self.matrix.real

    @property
    def capacitance_error(self):
        return self.error.real

    @property
    def conductance(self):
        return -2 * math.pi * self.frequency * self.matrix.imag + 0.0

    @property
    def conductance_error(self):
        return 2 * math.pi * self.frequency * self.error.imag

    def table(self, unit=1e-12):
        rows = [f"frequency {self.frequency:.6g} Hz, grids of {', '.join(str(n) for n in self.nodes)} nodes"]
        size = self.matrix.shape[0]
        for i in range(size):
            for j in range(i, size):
                rows.append(f"  C{i + 1}{j + 1} {self.capacitance[i, j] / unit:12.5f} "
                            f"+- {self.capacitance_error[i, j] / unit:.2e} pF/m   "
                            f"G{i + 1}{j + 1} {self.conductance[i, j]:12.6g} "
                            f"+- {self.conductance_error[i, j]:.2e} S/m")
        return "\n".join(rows)


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def positive(value, name):
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
        raise DifferenceError(f"{name} is {value!r}; it must be positive and finite")


def check_layers(layers):
    layers = list(layers)
    if not layers:
        raise DifferenceError("the layer list is empty; give at least one layer above the ground plane")
    for k, layer in enumerate(layers):
        positive(layer.thickness, f"layer {k} thickness")
        positive(layer.permittivity, f"layer {k} permittivity")
        sigma = layer.conductivity
        if not isinstance(sigma, (int, float)) or math.isnan(sigma) or sigma < 0:
            raise DifferenceError(f"layer {k} conductivity is {sigma!r}; it must be zero, positive or math.inf")
    if math.isinf(layers[-1].conductivity):
        raise DifferenceError("the top layer is a ground conductor, so every strip would touch ground")
    return layers


def check_strips(strips):
    strips = list(strips)
    if not strips:
        raise DifferenceError("the strip list is empty")
    for k, strip in enumerate(strips):
        if not (isinstance(strip.left, (int, float)) and math.isfinite(strip.left)):
            raise DifferenceError(f"strip {k} left edge is {strip.left!r}; it must be finite")
        positive(strip.width, f"strip {k} width")
        thickness = strip.thickness
        if not (isinstance(thickness, (int, float)) and math.isfinite(thickness) and thickness >= 0):
            raise DifferenceError(f"strip {k} thickness is {thickness!r}; it must be zero or positive")
        if not (isinstance(strip.depth, (int, float)) and math.isfinite(strip.depth) and strip.depth >= 0):
            raise DifferenceError(f"strip {k} depth is {strip.depth!r}; it must be zero or positive")
    for a in range(len(strips)):
        for b in range(a + 1, len(strips)):
            first, second = strips[a], strips[b]
            across = (first.left <= second.left + second.width and second.left <= first.left + first.width)
            upright = (first.depth - first.thickness <= second.depth
                       and second.depth - second.thickness <= first.depth)
            if across and upright:
                raise DifferenceError(f"strips {a} and {b} overlap or touch")
    return strips


def check_frequency(frequency, layers):
    if not (isinstance(frequency, (int, float)) and math.isfinite(frequency)):
        raise DifferenceError(f"frequency is {frequency!r}; it must be finite")
    if frequency < 0:
        raise DifferenceError(f"frequency is {frequency!r}; it must not be negative")
    if frequency == 0:
        for k, layer in enumerate(layers):
            if 0 < layer.conductivity < math.inf:
                raise DifferenceError(f"layer {k} conductivity {layer.conductivity:g} S/m has no static limit; "
                                      "give 0 or math.inf at frequency 0")


def check_enclosure(enclosure, strips, surface):
    if enclosure.wall not in ("ground", "mirror"):
        raise DifferenceError(f"enclosure wall {enclosure.wall!r} is neither 'ground' nor 'mirror'")
    for name in ("left", "right", "top"):
        value = getattr(enclosure, name)
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise DifferenceError(f"enclosure {name} is {value!r}; it must be finite")
    for k, strip in enumerate(strips):
        top = surface - strip.depth + strip.thickness
        inside = (enclosure.left <= strip.left and strip.left + strip.width <= enclosure.right
                  and top <= enclosure.top and strip.depth < surface)
        touches = (enclosure.left == strip.left or strip.left + strip.width == enclosure.right
                   or top == enclosure.top)
        if not inside or (touches and enclosure.wall == "ground"):
            raise DifferenceError(f"strip {k} does not lie inside the enclosure")


# ----------------------------------------------------------------------------
# Graded grid
# ----------------------------------------------------------------------------

def spacing(points, features):
    where = np.asarray(points)[:, None]
    place = np.array([f[0] for f in features])[None, :]
    least = np.array([f[1] for f in features])[None, :]
    return np.min(least + GROWTH * np.abs(where - place), axis=1)


def graded_axis(breaks, features):
    breaks = np.unique(np.asarray(breaks, dtype=float))
    finest = min(f[1] for f in features)
    nodes = [breaks[:1]]
    for a, b in zip(breaks, breaks[1:]):
        length = b - a
        offsets = np.geomspace(finest / 16, length, 200)
        samples = np.unique(np.concatenate(([a, b], a + offsets, b - offsets)))
        samples = samples[(samples >= a) & (samples <= b)]
        density = 1.0 / spacing(samples, features)
        mapped = np.concatenate(([0.0], np.cumsum(0.5 * (density[1:] + density[:-1]) * np.diff(samples))))
        count = max(1, math.ceil(mapped[-1] - 1e-9))
        targets = np.linspace(0.0, mapped[-1], count + 1)
        inner = np.interp(targets, mapped, samples)
        inner[0], inner[-1] = a, b
        nodes.append(inner[1:])
    return np.concatenate(nodes)


def halve(axis, times):
    for _ in range(times):
        middle = 0.5 * (axis[1:] + axis[:-1])
        axis = np.insert(axis, np.arange(1, len(axis)), middle)
    return axis


def merge_close(values, scale):
    values = np.sort(np.asarray(values, dtype=float))
    kept = [values[0]]
    for v in values[1:]:
        if v - kept[-1] > 1e-9 * scale:
            kept.append(v)
    return kept


def base_grid(layers, strips, enclosure):
    tops = np.cumsum([layer.thickness for layer in layers])
    surface = tops[-1]
    sizes = [s.width for s in strips] + [s.thickness for s in strips if s.thickness > 0]
    sizes.append(layers[-1].thickness)
    for depth in {s.depth for s in strips}:
        order = sorted((s for s in strips if s.depth == depth), key=lambda s: s.left)
        sizes += [b.left - (a.left + a.width) for a, b in zip(order, order[1:])]
    fine = min(sizes) / DIVISIONS
    scale = max(surface, max(s.left + s.width for s in strips) - min(s.left for s in strips))

    edges = [e for s in strips for e in (s.left, s.left + s.width)]
    x_features = [(e, fine) for e in edges]
    x_breaks = [enclosure.left, enclosure.right] + edges

    y_features = [(0.0, layers[0].thickness / DIVISIONS), (surface, fine)]
    bottoms = np.concatenate(([0.0], tops))
    for k in range(len(layers) - 1):
        thinner = min(layers[k].thickness, layers[k + 1].thickness)
        y_features.append((tops[k], thinner / DIVISIONS))
    y_features += [(surface - s.depth, fine) for s in strips if s.depth > 0]
    y_features += [(surface - s.depth + s.thickness, fine) for s in strips if s.thickness > 0]
    y_breaks = list(bottoms) + [surface - s.depth for s in strips] \
        + [surface - s.depth + s.thickness for s in strips] + [enclosure.top]

    x = graded_axis(merge_close(x_breaks, scale), x_features)
    y = graded_axis(merge_close(y_breaks, scale), y_features)
    return x, y, scale


def default_enclosure(layers, strips):
    surface = sum(layer.thickness for layer in layers)
    left = min(s.left for s in strips)
    right = max(s.left + s.width for s in strips)
    distance = REACH * max(surface, right - left)
    top = surface + max(s.thickness for s in strips) + distance
    return Enclosure(left - distance, right + distance, top, "ground")


# ----------------------------------------------------------------------------
# Cross-section of a line case
# ----------------------------------------------------------------------------

def case_section(stack, conductors, conductivity=None, reach=REACH):
    # Layers from the bottom up. Without a ground plane an air layer as deep
    # as the box is wide fills the space under the silicon.
    silicon = stack.silicon_conductivity if conductivity is None else conductivity
    layers = [Layer(layer.thickness, layer.permittivity, layer.conductivity) for layer in reversed(stack.layers)]
    layers[0] = Layer(layers[0].thickness, layers[0].permittivity, silicon)
    strips = [Strip(c.left, c.width, c.thickness, stack.interface(c.interface)) for c in conductors]
    left = min(s.left for s in strips)
    right = max(s.left + s.width for s in strips)
    distance = reach * max(stack.depth, right - left)
    if not stack.ground:
        layers.insert(0, Layer(distance, 1.0))
    surface = sum(layer.thickness for layer in layers)
    top = surface + max(s.thickness for s in strips) + distance
    return tuple(layers), tuple(strips), Enclosure(left - distance, right + distance, top, "ground")


def loop_map(count, returned):
    mapping = np.delete(np.eye(count), returned, axis=1)
    mapping[returned, :] = -1.0
    return mapping


def loop_capacitance(matrix, returned):
    # Charge of the signals per loop voltage, the return holding minus their sum
    if returned is None:
        return matrix
    mapping = loop_map(matrix.shape[0], returned)
    return np.linalg.inv(mapping.T @ np.linalg.inv(matrix) @ mapping)


def loop_inductance(matrix, returned):
    if returned is None:
        return matrix
    mapping = loop_map(matrix.shape[0], returned)
    return mapping.T @ matrix @ mapping


# ----------------------------------------------------------------------------
# Assembly and solution
# ----------------------------------------------------------------------------

def cell_permittivity(layers, y, frequency):
    middle = 0.5 * (y[1:] + y[:-1])
    tops = np.cumsum([layer.thickness for layer in layers])
    values = np.full(len(middle), EPSILON0, dtype=complex)
    omega = 2 * math.pi * frequency
    bottom = 0.0
    for layer, top in zip(layers, tops):
        inside = (middle > bottom) & (middle < top)
        sigma = layer.conductivity
        if math.isinf(sigma) or sigma == 0:
            values[inside] = EPSILON0 * layer.permittivity
        else:
            values[inside] = EPSILON0 * layer.permittivity - 1j * sigma / omega
        bottom = top
    return values


def operator(x, y, row_permittivity):
    nx, ny = len(x), len(y)
    dx, dy = np.diff(x), np.diff(y)
    index = np.arange(nx * ny).reshape(ny, nx)
    cell = row_permittivity[:, None] * np.ones((1, nx - 1))

    # horizontal links
    share = np.zeros((ny, nx - 1), dtype=complex)
    share[:-1] += cell * dy[:, None] / 2
    share[1:] += cell * dy[:, None] / 2
    horizontal = share / dx[None, :]

    # vertical links
    share = np.zeros((ny - 1, nx), dtype=complex)
    share[:, :-1] += cell * dx[None, :] / 2
    share[:, 1:] += cell * dx[None, :] / 2
    vertical = share / dy[:, None]

    first = np.concatenate((index[:, :-1].ravel(), index[:-1, :].ravel()))
    second = np.concatenate((index[:, 1:].ravel(), index[1:, :].ravel()))
    weight = np.concatenate((horizontal.ravel(), vertical.ravel()))
    rows = np.concatenate((first, second, first, second))
    cols = np.concatenate((first, second, second, first))
    data = np.concatenate((weight, weight, -weight, -weight))
    return sparse.csc_matrix((data, (rows, cols)), shape=(nx * ny, nx * ny))


def labels(layers, strips, enclosure, x, y, scale):
    tolerance = 1e-9 * scale
    label = np.zeros((len(y), len(x)), dtype=int)
    label[0, :] = -1
    bottom = 0.0
    for layer in layers:
        top = bottom + layer.thickness
        if math.isinf(layer.conductivity):
            label[(y >= bottom - tolerance) & (y <= top + tolerance), :] = -1
        bottom = top
    if enclosure.wall == "ground":
        label[:, 0] = label[:, -1] = label[-1, :] = -1
    surface = bottom
    for k, strip in enumerate(strips):
        columns = (x >= strip.left - tolerance) & (x <= strip.left + strip.width + tolerance)
        base = surface - strip.depth
        rows = (y >= base - tolerance) & (y <= base + strip.thickness + tolerance)
        label[np.ix_(rows, columns)] = k + 1
    return label.ravel()


def terminal_matrix(matrix, label, count):
    free = np.flatnonzero(label == 0)
    fixed = np.flatnonzero(label > 0)
    owner = sparse.csc_matrix((np.ones(len(fixed)), (fixed, label[fixed] - 1)), shape=(len(label), count))
    if not np.iscomplexobj(matrix.data) or not np.any(matrix.data.imag):
        matrix = matrix.real.tocsc()
    drive = (matrix[free][:, fixed] @ owner[fixed]).toarray()
    factors = splu(matrix[free][:, free].tocsc(), permc_spec="MMD_AT_PLUS_A")
    potential = -factors.solve(drive)
    charge = (owner[fixed].T @ (matrix[fixed][:, fixed] @ owner[fixed])).toarray()
    charge = charge + owner[fixed].T @ (matrix[fixed][:, free] @ potential)
    return np.asarray(charge, dtype=complex)


def charge_matrix(layers, strips, enclosure, frequency, x, y, scale):
    label = labels(layers, strips, enclosure, x, y, scale)
    matrix = operator(x, y, cell_permittivity(layers, y, frequency))
    return terminal_matrix(matrix, label, len(strips)), len(label)


# ----------------------------------------------------------------------------
# Richardson extrapolation
# ----------------------------------------------------------------------------

def extrapolate(coarse, middle, fine):
    first, second = middle - coarse, fine - middle
    floor = ROUNDOFF * max(np.max(np.abs(fine)), 1e-300)
    value = np.array(fine, dtype=float)
    error = np.maximum(np.abs(first), np.abs(second))
    order = np.full(fine.shape, np.nan)
    steady = np.abs(second) <= floor
    error[steady] = np.abs(second[steady])
    monotone = ~steady & (first * second > 0) & (np.abs(first) > np.abs(second))
    ratio = np.where(monotone, first / np.where(second == 0, 1, second), 2.0)
    power = np.clip(np.log2(ratio), ORDER_LOW, ORDER_HIGH)
    correction = second / (2 ** power - 1)
    value[monotone] += correction[monotone]
    error[monotone] = np.abs(correction[monotone])
    order[monotone] = power[monotone]
    return value, error, order


def prepared(layers, strips, refinements, enclosure):
    layers = check_layers(layers)
    strips = check_strips(strips)
    if not isinstance(refinements, int) or refinements < 2:
        raise DifferenceError(f"refinements is {refinements!r}; Richardson extrapolation needs at least 2")
    surface = sum(layer.thickness for layer in layers)
    enclosure = enclosure or default_enclosure(layers, strips)
    check_enclosure(enclosure, strips, surface)
    return layers, strips, enclosure


def refined(layers, strips, enclosure, refinements, assemble):
    # One terminal matrix per grid, each spacing halved from the grid before
    x, y, scale = base_grid(layers, strips, enclosure)
    levels, nodes = [], []
    for level in range(refinements + 1):
        matrix, count = assemble(halve(x, level), halve(y, level), scale)
        levels.append(matrix)
        nodes.append(count)
    return levels, nodes


def extrapolate_complex(levels):
    coarse, middle, fine = levels[-3:]
    real = extrapolate(coarse.real, middle.real, fine.real)
    imaginary = extrapolate(coarse.imag, middle.imag, fine.imag)
    return real[0] + 1j * imaginary[0], real[1] + 1j * imaginary[1], real[2], imaginary[2]


def solve(layers, strips, frequency, refinements=REFINEMENTS, enclosure=None, returned=None):
    layers, strips, enclosure = prepared(layers, strips, refinements, enclosure)
    check_frequency(frequency, layers)
    levels, nodes = refined(layers, strips, enclosure, refinements,
                            lambda x, y, scale: charge_matrix(layers, strips, enclosure, frequency, x, y, scale))
    levels = [loop_capacitance(level, returned) for level in levels]
    return Solution(float(frequency), *extrapolate_complex(levels), tuple(levels), tuple(nodes))


def admittance(layers, strips, frequency, refinements=REFINEMENTS, enclosure=None):
    return solve(layers, strips, frequency, refinements, enclosure).matrix


def capacitance(layers, strips, refinements=REFINEMENTS, enclosure=None):
    return solve(layers, strips, 0.0, refinements, enclosure).matrix.real


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def read_runs(path):
    import tomllib
    with open(path, "rb") as handle:
        case = tomllib.load(handle)
    runs = []
    for k, run in enumerate(case.get("runs", [])):
        for key in ("name", "stack", "strips", "frequencies"):
            if key not in run:
                raise DifferenceError(f"{path}: run {k} has no {key}")
        if run["stack"] not in case.get("stacks", {}):
            raise DifferenceError(f"{path}: run {k} names stack {run['stack']!r}, which is not defined")
        if run["strips"] not in case.get("strips", {}):
            raise DifferenceError(f"{path}: run {k} names strips {run['strips']!r}, which are not defined")
        try:
            layers = [Layer(**layer) for layer in case["stacks"][run["stack"]]]
            strips = [Strip(**strip) for strip in case["strips"][run["strips"]]]
        except TypeError as fault:
            raise DifferenceError(f"{path}: run {k}: {fault}") from None
        runs.append((run["name"], layers, strips, [float(f) for f in run["frequencies"]]))
    if not runs:
        raise DifferenceError(f"{path}: no runs")
    return runs


def main(arguments=None):
    import argparse
    import time
    parser = argparse.ArgumentParser(prog="python -m wireladder.solver.difference")
    parser.add_argument("case", help="TOML file of stacks, strips and runs")
    parser.add_argument("--refinements", type=int, default=REFINEMENTS)
    options = parser.parse_args(arguments)
    for name, layers, strips, frequencies in read_runs(options.case):
        print(f"== {name}")
        for frequency in frequencies:
            start = time.process_time()
            result = solve(layers, strips, frequency, options.refinements)
            seconds = time.process_time() - start
            print(result.table())
            size = len(strips)
            for i in range(size):
                for j in range(i + 1, size):
                    print(f"  Cm{i + 1}{j + 1} {-result.capacitance[i, j] * 1e12:12.5f} pF/m")
            print(f"  {seconds:.2f} CPU seconds")


if __name__ == "__main__":
    main()
