# ============================================================================
# test_green.py  Layer recursion against the paper's closed forms
# ============================================================================

import numpy as np
import pytest
from scipy.constants import epsilon_0

from wireladder.solver.cases import Layer, Stack
from wireladder.solver.green import (admittances, coplanar, microstrip, series_green, series_sections,
                                    shunt_green, shunt_sections, transfer)

OXIDE    = 2e-6
SILICON  = 500e-6
ALPHA    = np.geomspace(1e-2, 1e9, 400)
OMEGA    = 2 * np.pi * np.array([1e6, 3e8, 3e9, 3e10, 5e10])
RELATIVE = 1e-12


def stack(ground, sigma=1e4, oxide_sigma=0.0):
    return Stack((Layer("oxide", OXIDE, 3.9, oxide_sigma), Layer("silicon", SILICON, 11.9, sigma)), ground)


def largest_error(ours, theirs):
    return float(np.max(np.abs(ours / theirs - 1)))


# ----------------------------------------------------------------------------
# Series side, eqs 7 to 10
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("sigma", [1e4, 2.0, 1e-6])
def test_ground_plane_is_eqs_7_and_8(sigma):
    kernels, asymptotes = series_green(ALPHA, OMEGA, stack(True, sigma), [0])
    assert largest_error(kernels[0, 0], microstrip(ALPHA, OMEGA, OXIDE, SILICON, 0.0, sigma)) <= RELATIVE
    assert np.allclose(asymptotes[0, 0], 0.5, rtol=1e-15)


@pytest.mark.parametrize("sigma", [1e4, 2.0, 1e-6])
def test_no_ground_plane_is_eqs_9_and_10(sigma):
    kernels, _ = series_green(ALPHA, OMEGA, stack(False, sigma), [0])
    assert largest_error(kernels[0, 0], coplanar(ALPHA, OMEGA, OXIDE, SILICON, 0.0, sigma)) <= RELATIVE


def test_lossy_oxide_enters_as_alpha_1():
    kernels, _ = series_green(ALPHA, OMEGA, stack(True, 1e4, 50.0), [0])
    assert largest_error(kernels[0, 0], microstrip(ALPHA, OMEGA, OXIDE, SILICON, 50.0, 1e4)) <= RELATIVE
    kernels, _ = series_green(ALPHA, OMEGA, stack(False, 1e4, 50.0), [0])
    assert largest_error(kernels[0, 0], coplanar(ALPHA, OMEGA, OXIDE, SILICON, 50.0, 1e4)) <= RELATIVE


def test_ground_and_air_below_differ():
    # Guards against a recursion that ignores what lies under the silicon
    grounded, _ = series_green(ALPHA, OMEGA[:1], stack(True, 1e-6), [0])
    open_, _ = series_green(ALPHA, OMEGA[:1], stack(False, 1e-6), [0])
    low = ALPHA < 1 / SILICON / 100
    assert np.all(np.abs(open_[0, 0][0, low] / grounded[0, 0][0, low]) > 10)


# ----------------------------------------------------------------------------
# Shunt side and buried interfaces
# ----------------------------------------------------------------------------

def test_shunt_side_of_a_lossless_stack_by_hand():
    # Air over oxide over silicon over a ground plane, the potential of eq 7's form
    kernels, asymptotes = shunt_green(ALPHA, OMEGA[:1], stack(True, 0.0), [0])
    a = ALPHA
    below = 11.9 * a / np.tanh(a * SILICON)
    oxide = 3.9 * a * (below + 3.9 * a * np.tanh(a * OXIDE)) / (3.9 * a + below * np.tanh(a * OXIDE))
    assert largest_error(kernels[0, 0][0], 1 / (a + oxide)) <= RELATIVE
    assert asymptotes[0, 0][0] == pytest.approx(1 / 4.9, rel=1e-15)


def test_lossy_silicon_on_the_shunt_side():
    omega = OMEGA[2:3]
    kernels, _ = shunt_green(ALPHA, omega, stack(True, 1e4), [0])
    silicon = 11.9 - 1j * 1e4 / (omega[0] * epsilon_0)
    a = ALPHA
    below = silicon * a / np.tanh(a * SILICON)
    oxide = 3.9 * a * (below + 3.9 * a * np.tanh(a * OXIDE)) / (3.9 * a + below * np.tanh(a * OXIDE))
    assert largest_error(kernels[0, 0][0], 1 / (a + oxide)) <= RELATIVE


@pytest.mark.parametrize("ground", [True, False])
def test_buried_interface_is_reciprocal(ground):
    # The function between two interfaces, once from each side, for a stack
    # of three dielectrics and lossy silicon
    layers = (Layer("top", 1e-6, 4.1), Layer("middle", 2e-6, 3.9), Layer("bottom", 0.5e-6, 6.5),
              Layer("silicon", SILICON, 11.9, 1e4))
    upright = Stack(layers, ground)
    kernels, asymptotes = shunt_green(ALPHA, OMEGA, upright, [0, 2])
    assert set(kernels) == {(0, 0), (0, 2), (2, 2)}
    assert np.all(asymptotes[0, 2] == 0.0)
    assert asymptotes[2, 2] == pytest.approx(np.full(OMEGA.size, 1 / (3.9 + 6.5)), rel=1e-15)
    # From the top interface downwards, each layer loaded by what lies below it
    for function, kernel in ((series_sections, series_green(ALPHA, OMEGA, upright, [0, 2])[0]),
                             (shunt_sections, kernels)):
        sections = function(ALPHA, OMEGA, layers)
        down, _ = admittances(ALPHA, sections, ground)
        downward = kernel[0, 0] * transfer(sections[0], down[1]) * transfer(sections[1], down[2])
        # Beyond alpha 1e8 / m the coupling has decayed below exp(-300)
        near = ALPHA < 1e8
        assert largest_error(kernel[0, 2][:, near], downward[:, near]) <= 1e-12
        assert np.all(np.abs(kernel[0, 2]) < np.abs(kernel[2, 2]))
