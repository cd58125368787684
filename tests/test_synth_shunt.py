# ============================================================================
# test_synth_shunt.py  Shunt synthesis on known networks of figure 8
# ============================================================================

import math

import numpy as np
import pytest

import synthetic
from wireladder.synth import rows
from wireladder.synth.model import relaxation, shunt_admittance
from wireladder.synth.cell import CellError, synthesise
from wireladder.synth.shunt import decomposition, fit_shunt, shunt_rows

PAIR = ("Cox1", "Cox2", "Cm", "Csi1", "Csi2", "Csi12", "Gsi1", "Gsi2", "Gsi12")


def test_single_line_admittance_by_hand():
    # Cox 40 pF/m in series with Csi 100 pF/m || Gsi || Cf 12 pF/m, 2 S/m silicon, 1 GHz
    rate = 2.0 / (8.8541878188e-12 * 11.9)
    shunt = {"Cox1": 40e-12, "Csi1": 100e-12, "Gsi1": rate * 100e-12, "Cf1": 12e-12}
    w = 2 * math.pi * 1e9
    a, b, c = rate * 100e-12, w * 112e-12, w * 40e-12
    real = a / (a * a + b * b)
    imag = -b / (a * a + b * b) - 1 / c
    size = real * real + imag * imag
    y = shunt_admittance(shunt, w)[0, 0, 0]
    assert y.real == pytest.approx(real / size, rel=1e-12, abs=0)
    assert y.imag / w == pytest.approx(-imag / size / w, rel=1e-12, abs=0)
    assert y.real == pytest.approx(0.0265548, rel=1e-5, abs=0)
    assert y.imag / w == pytest.approx(37.8736e-12, rel=1e-5, abs=0)


@pytest.mark.parametrize("silicon", ["heavy", "light"])
def test_single_line_fit_recovers_elements(silicon):
    w = synthetic.training()
    shunt, _, _ = fit_shunt(w, synthetic.admittance("single", silicon, w), synthetic.rate(silicon))
    true = synthetic.shunt("single", silicon)
    for name in ("Cox1", "Csi1", "Gsi1"):
        assert shunt[name] == pytest.approx(true[name], rel=1e-6, abs=0), name
    held = synthetic.held_out()
    assert rows.meets(shunt_rows(shunt, held, synthetic.admittance("single", silicon, held)))


def test_pair_fit_recovers_elements_on_light_silicon():
    w = synthetic.training()
    shunt, _, _ = fit_shunt(w, synthetic.admittance("pair", "light", w), synthetic.rate("light"))
    true = synthetic.shunt("pair", "light")
    for name in true:
        assert shunt[name] == pytest.approx(true[name], rel=1e-6, abs=0), name
    held = synthetic.held_out()
    found = shunt_rows(shunt, held, synthetic.admittance("pair", "light", held))
    assert found["C"][0] < 1e-6 and found["G"][0] < 1e-6


def test_pair_fit_meets_rows_on_heavy_silicon():
    # relaxation near 15 THz, so Cf hardly shows in the band
    w = synthetic.training()
    shunt, _, _ = fit_shunt(w, synthetic.admittance("pair", "heavy", w), synthetic.rate("heavy"))
    true = synthetic.shunt("pair", "heavy")
    for name in PAIR:
        assert shunt[name] == pytest.approx(true[name], rel=1e-4, abs=0), name
    held = synthetic.held_out()
    assert rows.meets(shunt_rows(shunt, held, synthetic.admittance("pair", "heavy", held)))


def test_equation_15_exact_without_cm_only():
    w = synthetic.training()
    rate = synthetic.rate("light")
    true = synthetic.shunt("pair", "light")
    apart = {**true, "Cm": 0.0}
    start = decomposition(w, shunt_admittance(apart, w), rate)
    for name in PAIR:
        if name != "Cm":
            assert start[name] == pytest.approx(apart[name], rel=1e-6, abs=0), name
    start = decomposition(w, shunt_admittance(true, w), rate)
    for name in ("Cox1", "Cox2", "Cm"):
        assert start[name] == pytest.approx(true[name], rel=1e-6, abs=0), name
    assert abs(start["Csi12"] / true["Csi12"] - 1) > 1.0
    assert not rows.meets(shunt_rows(start, w, shunt_admittance(true, w)))


def test_cf_bound_holds_where_best_cf_is_negative():
    w = synthetic.training()
    y = synthetic.admittance("negative", "light", w)
    rate = synthetic.rate("light")
    free, _, _ = fit_shunt(w, y, rate, cf_bound=-np.inf)
    assert free["Cf12"] < 0.0
    bounded, _, _ = fit_shunt(w, y, rate)
    assert bounded["Cf12"] == 0.0
    assert min(bounded[n] for n in bounded if n.startswith("Cf")) >= 0.0


def test_ratio_is_exact_in_every_branch():
    w = synthetic.training()
    rate = synthetic.rate("light")
    shunt, _, _ = fit_shunt(w, synthetic.admittance("pair", "light", w), rate)
    for branch in ("1", "2", "12"):
        assert shunt[f"Gsi{branch}"] / shunt[f"Csi{branch}"] == pytest.approx(rate, rel=1e-12, abs=0)
    assert relaxation(2.0) == pytest.approx(rate, rel=1e-15, abs=0)


def test_shunt_errors_by_hand():
    w = 2 * np.pi * np.array([1e8, 1e9])
    solved = np.zeros((2, 2, 2), complex)
    solved[:, 0, 0] = 0.02 + 1j * w * 60e-12
    solved[:, 1, 1] = 0.01 + 1j * w * 45e-12
    solved[:, 0, 1] = solved[:, 1, 0] = 0.004 - 1j * w * 12e-12

    def judged(c11_share, g12_share):
        model = solved.copy()
        model[:, 0, 0] += 1j * w * 60e-12 * c11_share
        model[:, 0, 1] += [0.0, -0.004 * g12_share]
        return rows.worst(rows.shunt_errors(model, solved, w))

    found = judged(0.0101, 0.0501)
    assert found["C"] == (pytest.approx(0.0101, rel=1e-6, abs=0), "11")
    assert found["G"] == (pytest.approx(0.0501, rel=1e-6, abs=0), "12")
    assert not rows.meets(found)
    assert rows.meets(judged(0.0099, 0.0499))
    assert not rows.meets(judged(0.0099, 0.0501))
    assert not rows.meets(judged(0.0101, 0.0499))


# ----------------------------------------------------------------------------
# Undoped silicon, whose cell has no silicon branch
# ----------------------------------------------------------------------------

F_MAX = 18.8e9


def undoped(name):
    """A network of figure 8 whose every Gsi is zero, as a shunt dict and its Y(w)."""
    values = synthetic.shunt(name, "light")
    values.update({n: 0.0 for n in values if n.startswith("Gsi")})
    omega = synthetic.training()
    return values, omega, shunt_admittance(values, omega)


def test_undoped_silicon_synthesises_without_gsi():
    values, omega, y = undoped("pair")
    assert np.all(y.real == 0.0)
    cell = synthesise("undoped", omega, synthetic.impedance("three", omega), y, 0.0, F_MAX)
    assert sorted(cell["shunt"]) == ["Cm", "Cox1", "Cox2"]
    assert cell["silicon"]["rate"] == 0.0
    capacitance = y[0].imag / omega[0]
    assert cell["shunt"]["Cm"] == pytest.approx(-capacitance[0, 1], rel=1e-9, abs=0)
    assert cell["shunt"]["Cox1"] == pytest.approx(capacitance[0, 0] + capacitance[0, 1], rel=1e-9, abs=0)
    assert cell["shunt"]["Cox2"] == pytest.approx(capacitance[1, 1] + capacitance[0, 1], rel=1e-9, abs=0)
    assert cell["fit"]["training"]["G"]["error"] == 0.0
    held = synthetic.held_out()
    found = shunt_rows(cell["shunt"], held, shunt_admittance(values, held))
    assert found["G"] == (0.0, "11") and found["C"][0] < 1e-9


def test_undoped_single_line_is_one_capacitance():
    values, omega, y = undoped("single")
    shunt, start, _ = fit_shunt(omega, y, 0.0)
    assert sorted(shunt) == ["Cox1"]
    assert shunt["Cox1"] == pytest.approx(y[0, 0, 0].imag / omega[0], rel=1e-9, abs=0)
    assert shunt_admittance(shunt, omega).real.max() == 0.0


@pytest.mark.parametrize("entry", [(0, 0), (0, 1)])
def test_any_conductance_fails_a_lossless_entry(entry):
    w = 2 * np.pi * np.array([1e8, 1e9])
    solved = np.zeros((2, 2, 2), complex)
    solved[:, 0, 0] = 1j * w * 60e-12
    solved[:, 1, 1] = 1j * w * 45e-12
    solved[:, 0, 1] = solved[:, 1, 0] = -1j * w * 12e-12
    assert rows.worst(rows.shunt_errors(solved, solved, w))["G"] == (0.0, "11")
    model = solved.copy()
    model[1, entry[0], entry[1]] += 1e-30
    found = rows.worst(rows.shunt_errors(model, solved, w))
    assert found["G"] == (math.inf, rows.label(entry))
    assert not rows.meets(found)


def test_lossless_entry_beside_a_lossy_one_is_judged_apart():
    w = 2 * np.pi * np.array([1e8, 1e9])
    solved = np.zeros((2, 2, 2), complex)
    solved[:, 0, 0] = 0.02 + 1j * w * 60e-12
    solved[:, 1, 1] = 1j * w * 45e-12
    solved[:, 0, 1] = solved[:, 1, 0] = -1j * w * 12e-12
    model = solved.copy()
    model[:, 0, 0] += 0.02 * 0.0499
    assert rows.worst(rows.shunt_errors(model, solved, w))["G"] == (pytest.approx(0.0499, rel=1e-9), "11")
    model[0, 1, 1] += 1e-30
    assert rows.worst(rows.shunt_errors(model, solved, w))["G"] == (math.inf, "22")


@pytest.mark.parametrize("rate", [-1.0, math.nan, -math.inf, math.inf, None, "0"])
def test_bad_silicon_rate_names_key_and_file(rate):
    _, omega, y = undoped("pair")
    with pytest.raises(CellError) as error:
        synthesise("undoped", omega, synthetic.impedance("three", omega), y, rate, F_MAX,
                   case_file="lines/nokit_line.toml")
    assert "silicon_ohm_cm" in str(error.value)
    assert "lines/nokit_line.toml" in str(error.value)
