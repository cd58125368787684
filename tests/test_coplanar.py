# ============================================================================
# test_coplanar.py  Loop matrices of coplanar lines without a ground plane
# ============================================================================

import dataclasses

import numpy as np
import pytest

from wireladder.solver import difference, eddy, edges
from wireladder.solver.cases import Stack, load_case, with_silicon
from wireladder.solver.green import series_green, shunt_green
from wireladder.solver.series import series
from wireladder.solver.shunt import nearest, returned, shunt
from wireladder.solver.spectral import galerkin, strips

CASE = "paper_coplanar"


def integrands(case, green, omega):
    # Galerkin integrand of the signal's charge or current, partial and loop,
    # at the quadrature nodes below 1 / (100 depth)
    geometry = strips(case.conductors)
    depth, surface = case.stack.depth, nearest(case.stack, geometry.interfaces)
    partial = galerkin(geometry, case.counts, depth, surface)
    loop = galerkin(geometry, case.counts, depth, surface, returned(case))
    kernels, _ = green(partial.alpha, np.array([omega]), case.stack, geometry.interfaces)
    kernel = kernels[0, 0][0]
    low = partial.alpha < 0.01 / depth
    entries = {}
    for name, table, index in (("signal", partial, 0), ("return", partial, case.counts.basis), ("loop", loop, 0)):
        weighted, _ = table.parts[0, 0]
        entries[name] = (kernel * weighted[:, index, index] / table.weight)[low]
    return partial.alpha[low], entries


@pytest.mark.parametrize("side, omega, silicon", [
    ("shunt", 2 * np.pi * 3e9, None),
    ("series", 2 * np.pi * 3e9, 0.0),
])
def test_loop_integrand_finite_at_zero(side, omega, silicon):
    case = load_case(CASE)
    if silicon is not None:
        case = with_silicon(case, silicon)
    alpha, entries = integrands(case, shunt_green if side == "shunt" else series_green, omega)
    order = np.argsort(alpha)
    alpha = alpha[order]
    assert alpha[0] < 1e-3 * alpha[-1]
    for name in ("signal", "return"):
        grown = np.abs(entries[name][order]) * alpha
        if silicon == 0.0:
            assert np.max(np.abs(grown / grown[-1] - 1)) < 0.01, name
        else:
            # The lossy silicon over air steepens the rise to 1 / alpha^2
            # between 1 / (|eps| h) and 1 / h, so 1 / alpha is a floor there
            assert np.all(np.diff(grown) <= 1e-9 * grown[:-1]), name
    loop = np.abs(entries["loop"][order])
    assert np.all(np.isfinite(loop))
    assert np.max(loop) <= 1.01 * loop[-1]
    assert loop[0] < 1e-3 * np.abs(entries["signal"][order][0])


def test_lossy_silicon_bounds_the_partial_series_entry():
    # At 3 GHz the 0.01 ohm-cm silicon carries the return current, so even
    # the partial entry saturates below alpha of the order of its skin depth
    _, entries = integrands(load_case(CASE), series_green, 2 * np.pi * 3e9)
    assert np.all(np.isfinite(entries["signal"]))


# ----------------------------------------------------------------------------
# Loop entries against the partial ones of eqs 11 and 12
# ----------------------------------------------------------------------------

def test_eqs_11_and_12_over_a_ground_plane():
    # Over a ground plane the partial matrices are finite, and the loop
    # entry must be L_s + L_g - 2 L_sg of them
    case = load_case(CASE)
    coplanar = dataclasses.replace(case, stack=Stack(case.stack.layers, True))
    partial = dataclasses.replace(coplanar, conductors=tuple(
        dataclasses.replace(c, name="back") if c.name == "return" else c for c in case.conductors))
    frequencies = [1e8, 3e9, 3e10]
    whole = series(partial, frequencies)
    loop = series(coplanar, frequencies)
    z = whole.resistance + 1j * whole.inductance
    expected = z[:, 0, 0] + z[:, 1, 1] - 2 * z[:, 0, 1]
    assert np.allclose(loop.resistance[:, 0, 0], expected.real, rtol=1e-6)
    assert np.allclose(loop.inductance[:, 0, 0], expected.imag, rtol=1e-6)
    cap = shunt(partial, frequencies)
    y = cap.capacitance + cap.conductance / (2j * np.pi * np.array(frequencies))[:, None, None]
    potential = np.linalg.inv(y)
    expected = 1 / (potential[:, 0, 0] + potential[:, 1, 1] - 2 * potential[:, 0, 1])
    ours = shunt(coplanar, frequencies)
    assert np.allclose(ours.capacitance[:, 0, 0], expected.real, rtol=1e-6)


# ----------------------------------------------------------------------------
# Interconnect paper section III.A, coplanar against microstrip
# ----------------------------------------------------------------------------

def change(values):
    return float(abs(values[-1] / values[0] - 1))


def test_coplanar_depends_less_on_the_silicon():
    # "the lossy silicon substrate has more significant impact on the
    # frequency-dependence of the line parameters for microstrip interconnect
    # as compared to the coplanar strip interconnect"
    band = np.geomspace(1e6, 50e9, 12)
    figures = {}
    for name in ("paper_coplanar", "paper_microstrip"):
        case = load_case(name)
        impedance, admittance = series(case, band), shunt(case, band)
        figures[name] = (change(impedance.inductance[:, 0, 0]), change(impedance.resistance[:, 0, 0]),
                         change(admittance.capacitance[:, 0, 0]))
    coplanar, microstrip = figures["paper_coplanar"], figures["paper_microstrip"]
    print(f"\nchange from 1 MHz to 50 GHz, coplanar against microstrip: L {100 * coplanar[0]:.2f} % / "
          f"{100 * microstrip[0]:.2f} %, R rise {100 * coplanar[1]:.1f} % / {100 * microstrip[1]:.1f} %, "
          f"C {100 * coplanar[2]:.4f} % / {100 * microstrip[2]:.4f} %")
    assert all(c < m for c, m in zip(coplanar, microstrip))
    assert 2 * coplanar[0] < microstrip[0] and 2 * coplanar[1] < microstrip[1]


# ----------------------------------------------------------------------------
# Second simulation, finite differences without a ground plane
# ----------------------------------------------------------------------------

COARSE      = 2
FREQUENCIES = (0.3e9, 3e9, 30e9)
BOX         = 0.002      # largest change of an entry when the box doubles
AGREEMENT   = 0.02


def difference_entries(case, frequency, reach=difference.REACH):
    shunt_side, series_side = eddy.second_simulation(case, frequency, COARSE, reach)
    return {"C": shunt_side.capacitance[0, 0], "G": shunt_side.conductance[0, 0],
            "L": series_side.inductance[0, 0], "R": series_side.resistance[0, 0]}


@pytest.fixture(scope="module")
def coplanar_against_difference():
    case = load_case(CASE)
    shunt_fit = edges.fit(case, refinements=COARSE)
    series_fit = edges.series_fit(case, refinements=COARSE)
    impedance = series(case, FREQUENCIES, extensions=series_fit.extensions)
    admittance = shunt(case, FREQUENCIES, extensions=shunt_fit.extensions)
    rows = {}
    for k, frequency in enumerate(FREQUENCIES):
        spectral = {"C": admittance.capacitance[k, 0, 0], "G": admittance.conductance[k, 0, 0],
                    "L": impedance.inductance[k, 0, 0], "R": impedance.resistance[k, 0, 0]}
        rows[frequency] = (spectral, difference_entries(case, frequency))
    return case, rows


@pytest.mark.parametrize("frequency", FREQUENCIES)
def test_coplanar_against_difference(coplanar_against_difference, frequency):
    _, rows = coplanar_against_difference
    spectral, reference = rows[frequency]
    errors = {k: spectral[k] / reference[k] - 1 for k in "CGLR"}
    print(f"\npaper_coplanar {frequency / 1e9:g} GHz: " + ", ".join(f"{k} {100 * v:+.3f} %" for k, v in errors.items()))
    assert all(abs(v) <= AGREEMENT for v in errors.values())


def test_doubled_box_moves_no_entry(coplanar_against_difference):
    case, rows = coplanar_against_difference
    frequency = FREQUENCIES[1]
    _, base = rows[frequency]
    wide = difference_entries(case, frequency, 2 * difference.REACH)
    moves = {k: wide[k] / base[k] - 1 for k in "CGLR"}
    print("\ndoubled box: " + ", ".join(f"{k} {100 * v:+.4f} %" for k, v in moves.items()))
    assert all(abs(v) <= BOX for v in moves.values())
    layers, strips, box = difference.case_section(case.stack, case.conductors)
    span = max(s.left + s.width for s in strips) - min(s.left for s in strips)
    assert box.right - box.left >= 40 * span and box.top >= 40 * span
