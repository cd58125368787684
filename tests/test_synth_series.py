# ============================================================================
# test_synth_series.py  Series synthesis on known eq 14 cells
# ============================================================================

import numpy as np
import pytest

import synthetic
from wireladder.synth import rows
from wireladder.synth.model import cell_impedance, port_impedance, series_impedance
from wireladder.synth.series import (MARGIN, MAX_LOOPS, PLAN_LOOPS, SeriesError, bounded_fit, elements, entry_meets,
                                     fit_series, passivity_band, refusal)


def test_one_loop_impedance_by_hand():
    # Rdc 20 kohm/m, L0 = Ls = 1 uH/m, Rs 10 kohm/m, M 0.6 uH/m, at 1e10 rad/s:
    # w^2 M^2 / (Rs + j w Ls) = 3.6e7 / (1e4 (1 + j)) = 1800 - 1800 j
    port = {"Rdc": 20e3, "L0": 1e-6, "loops": [{"Ls": 1e-6, "Rs": 1e4, "M": 0.6e-6, "K": 0.6}]}
    z = port_impedance(port, 1e10)[0]
    assert z.real == pytest.approx(21800.0, rel=1e-12, abs=0)
    assert z.imag / 1e10 == pytest.approx(0.82e-6, rel=1e-12, abs=0)
    z = series_impedance([[20e3]], [[1e-6]], [1e10], [[[0.36e-6]]], 1e10)[0, 0, 0]
    assert z == pytest.approx(21800.0 + 8200.0j, rel=1e-12, abs=0)


F_MAX = 18.8e9


def recovered(fit, name):
    rdc, l0, ports = synthetic.entry_series(name)
    assert fit["loops"] == {key: len(poles) for key, (poles, _) in ports.items()}
    for key, (poles, residues) in ports.items():
        assert fit["ports"][key]["poles"] == pytest.approx(poles, rel=1e-4, abs=0)
        assert fit["ports"][key]["residues"] == pytest.approx(residues, rel=1e-4, abs=0)
    assert np.diag(fit["rdc"]) == pytest.approx(np.diag(rdc), rel=1e-4, abs=0)
    assert fit["l0"].ravel() == pytest.approx(l0.ravel(), rel=1e-4, abs=0)


@pytest.mark.parametrize("name", ["one", "two", "three", "own"])
def test_fit_recovers_cells(name):
    w = synthetic.training()
    fit = fit_series(w, synthetic.impedance(name, w), name, F_MAX)
    recovered(fit, name)
    held = synthetic.held_out()
    model = cell_impedance(elements(fit), held)
    assert rows.meets(rows.worst(rows.series_errors(model, synthetic.impedance(name, held), held)))


def test_z12_pole_of_its_own_is_fitted_exactly():
    # z12 has one loop at 3 GHz, z11 and z22 two at 1 and 20 GHz, so no pole is shared
    w = synthetic.training()
    fit = fit_series(w, synthetic.impedance("own", w), "own", F_MAX)
    assert fit["loops"] == {"11": 2, "22": 2, "12": 1}
    assert fit["ports"]["12"]["poles"] == pytest.approx([2 * np.pi * 3e9], rel=1e-6, abs=0)
    assert max(value for value, _ in fit["rows"].values()) < 1e-6
    assert fit["tried"]["12"][1]["R12"] < 1e-6
    assert fit["tried"]["11"][1]["R"] > rows.LIMITS["R"]
    assert sorted(fit["tried"]["11"]) == [1, 2]
    assert fit["rdc"][0, 1] == 0.0
    assert "Rdc" not in elements(fit)["12"]


def test_passivity_band_has_400_points_to_100_f_max():
    band = passivity_band(F_MAX)
    assert len(band) == 400
    assert band[0] == 0.0
    assert band[-1] == pytest.approx(2 * np.pi * 100 * F_MAX, rel=1e-12, abs=0)
    assert np.all(np.diff(np.log(band[1:])) == pytest.approx(np.log(band[2] / band[1]), rel=1e-9, abs=0))


# ----------------------------------------------------------------------------
# Constraints just violated by the data
# ----------------------------------------------------------------------------

def known_pair(l0_12=0.6e-6, c12=0.15e-6, p12=3e9, share=1.0):
    """A one-loop pair with its z12 set, and the z12 one-port's own pole."""
    rdc = np.diag([18e3, 36e3])
    l0 = np.array([[1.2e-6, l0_12], [l0_12, 1.3e-6]])
    ports = {"11": (np.array([2 * np.pi * 1e9]), np.array([0.2e-6])),
             "22": (np.array([2 * np.pi * 1e9]), np.array([0.2e-6 * share])),
             "12": (np.array([2 * np.pi * p12]), np.array([c12]))}
    w = synthetic.training()
    s = 1j * w
    z = np.zeros((len(w), 2, 2), complex)
    for key, (poles, residues) in ports.items():
        i, j = int(key[0]) - 1, int(key[1]) - 1
        z[:, i, j] = z[:, j, i] = rdc[i, j] + s * l0[i, j] - residues[0] * s**2 / (s + poles[0])
    return w, z, {key: poles for key, (poles, _) in ports.items()}


def real_parts(fit, omega):
    z = cell_impedance(elements(fit), omega)
    return z[:, 0, 0].real, z[:, 1, 1].real, z[:, 0, 1].real


@pytest.mark.parametrize("over", [0.999, 1.01])
def test_k_row_just_past_its_limit(over):
    # sum c_12 at `over` times (1 - m) L0_12
    w, z, poles = known_pair(l0_12=0.6e-6, c12=over * (1 - MARGIN) * 0.6e-6)
    fit = bounded_fit(w, z, poles, F_MAX)
    c = fit["ports"]["12"]["residues"].sum()
    assert c <= (1 - MARGIN) * fit["l0"][0, 1] * (1 + 1e-9)
    if over > 1:
        assert fit["worst"]["12"] > 0.01
    else:
        assert fit["worst"]["12"] < 1e-6


@pytest.mark.parametrize("over", [0.999, 1.01])
def test_low_inductance_row_just_past_its_limit(over):
    w, z, poles = known_pair(l0_12=over * (1 - MARGIN) * 1.2e-6, c12=0.3e-6)
    fit = bounded_fit(w, z, poles, F_MAX)
    assert fit["l0"][0, 1] <= (1 - MARGIN) * fit["l0"][0, 0] * (1 + 1e-9)
    assert (fit["worst"]["11"] + fit["worst"]["12"] > 0.01) == (over > 1)


@pytest.mark.parametrize("over", [0.999, 1.01])
def test_resistance_row_just_past_its_limit_at_infinity(over):
    # Re z12 at w to infinity is c12 p12, set at `over` times Re z11 there
    p12 = 40e9
    top11 = 18e3 + 0.2e-6 * 2 * np.pi * 1e9
    c12 = over * top11 / (2 * np.pi * p12)
    w, z, poles = known_pair(l0_12=0.6e-6, c12=c12, p12=p12)
    fit = bounded_fit(w, z, poles, F_MAX)
    tops = {key: fit["rdc"][int(key[0]) - 1, int(key[1]) - 1] + np.sum(found["poles"] * found["residues"])
            for key, found in fit["ports"].items()}
    assert tops["12"] <= tops["11"] * (1 + 1e-9)
    r11, r22, r12 = real_parts(fit, passivity_band(F_MAX))
    assert np.all(np.abs(r12) <= np.minimum(r11, r22) * (1 + 1e-9))
    assert (max(fit["worst"].values()) > 1e-3) == (over > 1)


def test_high_inductance_row_holds_where_data_breaks_it():
    # L0 - sum c has L12 above (1 - m) L22 once c22 is four times c11
    w, z, poles = known_pair(l0_12=0.6e-6, c12=0.05e-6, share=4.0)
    fit = bounded_fit(w, z, poles, F_MAX)
    high = fit["l0"] - np.array([[fit["ports"][k]["residues"].sum() for k in row]
                                 for row in (("11", "12"), ("12", "22"))])
    assert abs(high[0, 1]) <= (1 - MARGIN) * min(high[0, 0], high[1, 1]) * (1 + 1e-9)
    assert fit["worst"]["22"] + fit["worst"]["12"] > 0.01


def test_constraints_hold_where_data_breaks_them():
    w = synthetic.training()
    poles = {key: [2 * np.pi * 2e9] for key in ("11", "22", "12")}
    fit = bounded_fit(w, synthetic.impedance("overcoupled", w), poles, F_MAX)
    for key, found in fit["ports"].items():
        i, j = int(key[0]) - 1, int(key[1]) - 1
        assert found["residues"].sum() <= (1 - MARGIN) * fit["l0"][i, j] * (1 + 1e-9)
    assert fit["rdc"][0, 1] == 0.0
    assert all(loop["K"] < 1 for port in elements(fit).values() for loop in port["loops"])


def test_shared_return_sets_rdc_12():
    w, z, poles = known_pair()
    z = z + 1.8e3
    fit = bounded_fit(w, z, poles, F_MAX, shared=1.8e3)
    assert fit["rdc"][0, 1] == 1.8e3
    assert np.linalg.eigvalsh(fit["rdc"]).min() > 0
    assert elements(fit)["12"]["Rdc"] == 1.8e3
    assert fit["worst"]["12"] < 1e-6


# ----------------------------------------------------------------------------
# Cases no three or no four loops meet
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, entry", [("five", "11"), ("seven", "11"), ("crowded", "12")])
def test_three_loops_cannot_meet_names_row_entry_and_error(name, entry):
    w = synthetic.training()
    with pytest.raises(SeriesError, match=rf"{name}: no fit of 1 to 3 loops meets the rows of z{entry}; "
                                          rf"the best, \d loops?, has (R|L|R12|L12) of z{entry} off by 0\.\d+") as caught:
        fit_series(w, synthetic.impedance(name, w), name, F_MAX, most=PLAN_LOOPS)
    assert sorted(caught.value.tried[entry]) == [1, 2, 3]
    assert entry not in caught.value.counts


@pytest.mark.parametrize("name, entry", [("five", "11"), ("seven", "11"), ("crowded", "12")])
def test_a_fourth_loop_only_after_three_miss(name, entry):
    w = synthetic.training()
    fit = fit_series(w, synthetic.impedance(name, w), name, F_MAX)
    assert fit["loops"][entry] == MAX_LOOPS
    assert sorted(fit["tried"][entry]) == [1, 2, 3, 4]


def test_four_loops_cannot_meet_names_row_entry_and_error():
    w = synthetic.training()
    with pytest.raises(SeriesError, match=r"nine: no fit of 1 to 4 loops meets the rows of z11; "
                                          r"the best, \d loops?, has (R|L) of z11 off by 0\.\d+") as caught:
        fit_series(w, synthetic.impedance("nine", w), "nine", F_MAX)
    assert sorted(caught.value.tried["11"]) == [1, 2, 3, 4]


def tried(first, second, third):
    return {"12": {1: {"R12": first, "L12": 0.001}, 2: {"R12": second, "L12": 0.001},
                   3: {"R12": 0.001, "L12": third}}}


@pytest.mark.parametrize("found, best, row, value", [
    (tried(0.5, 0.03, 0.025), 3, "L12", "0.025"),
    (tried(0.5, 0.025, 0.03), 2, "R12", "0.025"),
    (tried(0.021, 0.5, 0.6), 1, "R12", "0.021"),
])
def test_refusal_names_the_best_count(found, best, row, value):
    error = refusal("case", "12", found)
    assert f"the best, {best} loop" in str(error)
    assert f"has {row} of z12 off by {value} " in str(error)


@pytest.mark.parametrize("found, meets", [
    ({"R": 0.02, "L": 0.0199}, True),
    ({"R": 0.0201, "L": 0.001}, False),
    ({"L": 0.0201, "R": 0.001}, False),
    ({"R12": 0.001, "L12": 0.0201}, False),
])
def test_entry_meets_at_the_limit(found, meets):
    assert entry_meets(found) == meets


def test_empty_rows_never_meet():
    with pytest.raises(rows.RowError):
        rows.meets({})
    with pytest.raises(rows.RowError):
        entry_meets({})


def test_bad_pole_is_refused():
    w, z, poles = known_pair()
    poles["12"] = np.array([-1.0])
    with pytest.raises(SeriesError, match="pole"):
        bounded_fit(w, z, poles, F_MAX)


def test_worst_row_in_both_orders():
    first = {("R", "11"): [0.01, 0.03], ("R", "22"): [0.02], ("L", "11"): [0.001]}
    second = {("R", "11"): [0.02], ("R", "22"): [0.03, 0.01], ("L", "11"): [0.001]}
    assert rows.worst(first)["R"] == (0.03, "11")
    assert rows.worst(second)["R"] == (0.03, "22")
    assert rows.worst_ratio(rows.worst(first)) == (pytest.approx(1.5, rel=1e-6, abs=0), "R")


def test_r12_floor_of_one_percent():
    w = 2 * np.pi * np.array([1e6, 1e9])
    solved = np.zeros((2, 2, 2), complex)
    solved[:, 0, 0] = 18e3 + 1j * w * 1.2e-6
    solved[:, 1, 1] = 32e3 + 1j * w * 1.3e-6
    floor = 0.01 * np.sqrt(18e3 * 32e3)
    solved[:, 0, 1] = solved[:, 1, 0] = [0.1 * floor, 10 * floor] + 1j * w * 0.9e-6

    def r12_error(shift):
        model = solved.copy()
        model[:, 0, 1] += shift
        return rows.worst(rows.series_errors(model, solved, w))["R12"][0]

    assert r12_error([0.021 * floor, 0.0]) == pytest.approx(0.021, rel=1e-6, abs=0)
    assert r12_error([0.019 * floor, 0.0]) < rows.LIMITS["R12"]
    assert r12_error([0.0, 0.021 * 10 * floor]) == pytest.approx(0.021, rel=1e-6, abs=0)
    assert r12_error([0.0, 0.019 * 10 * floor]) < rows.LIMITS["R12"]


# ----------------------------------------------------------------------------
# Comparison with scikit-rf
# ----------------------------------------------------------------------------

def test_own_element_count_by_hand():
    from wireladder.verify.compare import own_element_count, spice_element_count
    loop = {"Ls": 1e-6, "Rs": 1e3, "M": 0.5e-6, "K": 0.5}
    single = {"11": {"Rdc": 1e4, "L0": 1e-6, "loops": [loop]}}
    assert own_element_count(single) == 5
    pair = {"11": {"Rdc": 1e4, "L0": 1e-6, "loops": [loop, loop]},
            "22": {"Rdc": 2e4, "L0": 1e-6, "loops": [loop, loop]},
            "12": {"L0": 0.8e-6, "loops": [loop, loop]}}
    # 8 + 8 for the self ports, 2 x 7 for the z12 copies, 6 sources
    assert own_element_count(pair) == 36
    text = "* title\n.SUBCKT s p1 p2\nV1 p1 s1 0\nR1 s1 0 50\n*\nGd1 0 s1 p1 0 1e-3\n.ENDS\n"
    assert spice_element_count(text) == 3


def test_comparison_on_a_known_cell():
    from wireladder.verify.compare import compare
    w, held = synthetic.training(), synthetic.held_out()
    fit = fit_series(w, synthetic.impedance("two", w), "two", F_MAX)
    found = compare(w, synthetic.impedance("two", w), held, synthetic.impedance("two", held), fit, F_MAX)
    assert found["poles"] == 6
    assert found["own"]["elements"] == 36
    assert found["own"]["passive"]
    assert rows.meets(found["own"]["rows"])
    assert found["scikit"]["elements"] > 0
    assert set(found["scikit"]["rows"]) == set(found["own"]["rows"])
    assert all(np.isfinite(v) for v, _ in found["scikit"]["rows"].values())
