# ============================================================================
# test_line_cases.py  Line case loader and frequency grid
# ============================================================================

import numpy as np
import pytest

from wireladder.solver import frequencies
from wireladder.solver.cases import LINES, CaseError, load_case
from wireladder.solver.frequencies import FrequencyError

CASES = ["paper_pair", "paper_pair_50ohmcm", "paper_fig3_pair", "paper_microstrip", "paper_fig2_single"]


def variant(tmp_path, old, new, source="paper_pair"):
    text = (LINES / f"{source}.toml").read_text()
    assert old in text, f"'{old}' is not in {source}.toml"
    path = tmp_path / "variant.toml"
    path.write_text(text.replace(old, new, 1))
    return path


# ----------------------------------------------------------------------------
# Shipped cases
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", CASES)
def test_every_case_loads(name):
    case = load_case(name)
    assert case.name == name
    assert case.counts.basis >= 1


def test_paper_pair_in_si_units():
    case = load_case()
    assert case.name == "paper_pair"
    assert case.names == ("aggressor", "victim")
    aggressor, victim = case.conductors
    assert aggressor.width == pytest.approx(2e-6, rel=1e-6, abs=0)
    assert victim.width == pytest.approx(1e-6, rel=1e-6, abs=0)
    assert victim.left - aggressor.right == pytest.approx(2e-6, rel=1e-6, abs=0)
    assert aggressor.thickness == pytest.approx(1e-6, rel=1e-6, abs=0)
    assert aggressor.resistivity == pytest.approx(3.6e-8, rel=1e-6, abs=0)
    assert aggressor.dc_resistance == pytest.approx(18000.0, rel=1e-6, abs=0)
    assert victim.dc_resistance == pytest.approx(36000.0, rel=1e-6, abs=0)
    assert case.stack.silicon_conductivity == pytest.approx(1e4, rel=1e-6, abs=0)
    assert case.stack.silicon_thickness == pytest.approx(300e-6, rel=1e-6, abs=0)
    assert case.stack.oxide_thickness == pytest.approx(3e-6, rel=1e-6, abs=0)
    assert case.length == pytest.approx(5e-3, rel=1e-6, abs=0)
    assert case.cells == 10


def test_substrate_of_the_kit():
    assert load_case("paper_pair_50ohmcm").stack.silicon_conductivity == pytest.approx(2.0, rel=1e-6, abs=0)


def test_lossless_strips_add_nothing():
    assert all(c.dc_resistance == 0.0 for c in load_case("paper_fig3_pair").conductors)


def test_sweep_of_figure_2():
    sweep = load_case("paper_fig2_single").sweep
    assert len(sweep.frequencies) == 3
    assert min(sweep.silicon_conductivity) == pytest.approx(1e-3, rel=1e-6, abs=0)
    assert max(sweep.silicon_conductivity) == pytest.approx(1e6, rel=1e-6, abs=0)


# ----------------------------------------------------------------------------
# Case errors, each naming the key and the file
# ----------------------------------------------------------------------------

ERRORS = [
    ("oxide_um       = 3.0\n", "", "stack.oxide_um"),
    ("oxide_eps      = 3.9", "oxide_eps = 3.9\noxide_epsilon = 3.9", "stack.oxide_epsilon"),
    ("[solver]", "[solvers]", "solvers"),
    ('width_um     = 2.0', 'width_um     = -2.0', "width_um"),
    ('width_um     = 2.0', 'width_um     = 0.0', "width_um"),
    ("length_um = 5000.0", "length_um = 0.0", "case.length_um"),
    ("length_um = 5000.0\n", "", "case.length_um"),
    ("left_um      = 4.0", "left_um      = 1.5", "left_um"),
    ("left_um      = 4.0", "left_um      = 2.0", "left_um"),
    ("silicon_ohm_cm = 0.01", "silicon_ohm_cm = -0.01", "stack.silicon_ohm_cm"),
    ("silicon_ohm_cm = 0.01", "silicon_ohm_cm = 0.0", "stack.silicon_ohm_cm"),
    ("silicon_um     = 300.0", "silicon_um     = -300.0", "stack.silicon_um"),
    ("silicon_eps    = 11.9", "silicon_eps    = 0.5", "stack.silicon_eps"),
    ("silicon_eps    = 11.9", 'silicon_eps    = "11.9"', "stack.silicon_eps"),
    ("thickness_um = 1.0", "thickness_um = 0.0", "thickness_um"),
    ("thickness_um = 1.0", "thickness_um = -1.0", "thickness_um"),
    ("metal_ohm_m  = 3.6e-8", "metal_ohm_m  = -3.6e-8", "metal_ohm_m"),
    ('name         = "victim"', 'name         = "aggressor"', "name"),
    ("cells     = 10", "cells     = 0", "case.cells"),
    ("cells     = 10", "cells     = 10.5", "case.cells"),
    ("basis         = 8", "basis         = 0", "solver.basis"),
    ("points        = 16", "points        = 1", "solver.points"),
    ("tail_argument = 400.0", "tail_argument = 10.0", "solver.tail_argument"),
    ("tail_argument = 400.0\n", "", "solver.tail_argument"),
]


@pytest.mark.parametrize("old, new, key", ERRORS)
def test_case_error_names_key_and_file(tmp_path, old, new, key):
    path = variant(tmp_path, old, new)
    with pytest.raises(CaseError) as error:
        load_case(path)
    assert key in str(error.value)
    assert str(path) in str(error.value)


def test_missing_table(tmp_path):
    text = (LINES / "paper_pair.toml").read_text()
    path = tmp_path / "variant.toml"
    path.write_text(text[:text.index("# Fixed counts")])
    with pytest.raises(CaseError, match="'solver' is missing"):
        load_case(path)


def test_sweep_with_negative_conductivity(tmp_path):
    path = variant(tmp_path, "silicon_ohm_cm = [1e5,", "silicon_ohm_cm = [-1e5,", "paper_fig2_single")
    with pytest.raises(CaseError, match="sweep.silicon_ohm_cm.*negative conductivity"):
        load_case(path)


def test_garbled_and_missing_file(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("[case\ntitle = 1\n")
    with pytest.raises(CaseError, match="not valid TOML"):
        load_case(path)
    with pytest.raises(CaseError, match="no file"):
        load_case("nokit_line")


def test_undoped_silicon_is_allowed(tmp_path):
    path = variant(tmp_path, "silicon_ohm_cm = 0.01", "silicon_ohm_cm = inf")
    assert load_case(path).stack.silicon_conductivity == 0.0


# ----------------------------------------------------------------------------
# Frequencies
# ----------------------------------------------------------------------------

def test_training_grid():
    grid = frequencies.training()
    assert grid.size == 41
    assert grid[0] == pytest.approx(1e6, rel=1e-6, abs=0)
    assert grid[-1] == pytest.approx(50e9, rel=1e-6, abs=0)
    assert np.allclose(np.diff(np.log(grid)), np.log(50e3) / 40)


def test_held_out_frequencies():
    grid = frequencies.training()
    held = frequencies.held_out()
    assert held.size == 60
    middles = np.sqrt(grid[:-1] * grid[1:])
    assert all(np.any(np.isclose(held, m, rtol=1e-12)) for m in middles)
    assert np.all((held > 1e6) & (held < 50e9))
    assert np.min(np.abs(np.log(held[:, None] / grid[None, :]))) > 1e-6
    assert np.array_equal(held, frequencies.held_out())


def test_sweep_marks():
    grid, training = frequencies.sweep()
    assert grid.size == 101
    assert training.sum() == 41
    assert np.all(np.diff(grid) > 0)
    assert np.allclose(grid[training], frequencies.training())


@pytest.mark.parametrize("value", [0.999e6, 50.001e9, -1e9, float("nan")])
def test_frequency_outside_fails(value):
    with pytest.raises(FrequencyError) as error:
        frequencies.check([1e9, value])
    assert "outside 1 MHz to 50 GHz" in str(error.value)


def test_frequency_ends_pass():
    assert frequencies.check([1e6, 50e9]).size == 2


# ----------------------------------------------------------------------------
# Conductor names, which become SPICE nodes and SPEF nets
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("names, key", [
    (("sense", "bias"), None),
    (("line_1", "Line2"), None),
    (("sense", "1bias"), "conductor '1bias'.name"),
    (("sense", "bias-line"), "conductor 'bias-line'.name"),
    (("sense", "ground"), "conductor 'ground'.name"),
    (("mutual_victim", "victim"), "conductor 'mutual_victim'.name"),
    (("silicon_a", "b"), "conductor 'silicon_a'.name"),
    (("bias", "bias_1"), "conductor 'bias_1'.name"),
    (("bias_1", "bias"), "conductor 'bias_1'.name"),
    (("Bias", "bias"), "conductor 'bias'.name"),
])
def test_conductor_names(tmp_path, names, key):
    text = (LINES / "paper_pair.toml").read_text()
    text = text.replace('"aggressor"', f'"{names[0]}"').replace('"victim"', f'"{names[1]}"')
    path = tmp_path / "named.toml"
    path.write_text(text)
    if key is None:
        assert load_case(path).names == names
    else:
        with pytest.raises(CaseError, match=f"{path}: '{key}'"):
            load_case(path)


def test_file_elsewhere_with_a_shipped_name_is_refused(tmp_path):
    path = tmp_path / "paper_pair.toml"
    path.write_text((LINES / "paper_pair.toml").read_text())
    with pytest.raises(CaseError, match="shipped case"):
        load_case(path)
    assert load_case(LINES / "paper_pair.toml").name == "paper_pair"
