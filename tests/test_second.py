# ============================================================================
# test_second.py  Written figures against second simulations
# ============================================================================

import shutil

import pytest
from liberty.parser import parse_liberty

from conftest import CASES, CORNER, KIT, LIBRARY, ROOT
from wireladder.characterise.header import read_header
from wireladder.characterise.kit import read_limits
from wireladder.characterise.run import CharacteriseError, Runner, cell_arcs, cell_facts, drivers
from wireladder.characterise.session import Arc, SessionError
from wireladder.verify.second import op_leakage, state_capacitance

NETLISTS = ROOT / "build" / "extracted"


def corner():
    _, corners, _ = read_limits(ROOT / "signoff" / "wireladder.limits.toml")
    return corners[CORNER]


def written_cell(name):
    library = parse_liberty(LIBRARY.read_text())
    for cell in library.get_groups("cell"):
        if str(cell.args[0]) == name:
            return cell
    raise AssertionError(f"{name} is not in {LIBRARY}")


def netlist(name):
    path = NETLISTS / f"{name}.spice"
    assert path.is_file(), f"{path} is missing; run make netlists"
    return path


# ----------------------------------------------------------------------------
# Pin capacitance against an AC run
# ----------------------------------------------------------------------------

def pin_sides(name, pin):
    arcs = cell_arcs(name, cell_facts(KIT, name, drivers()[name]))
    return [arc.side for arc in arcs if arc.pin == pin]


@pytest.mark.parametrize("name, pin, count", [
    ("sg13g2_inv_2",   "A",  1),
    ("sg13g2_buf_8",   "A",  1),
    ("sg13g2_nand2_1", "B",  1),
    ("sg13g2_a21oi_1", "B1", 3),
    ("sg13g2_mux2_1",  "S",  2),
    ("sg13g2_xor2_1",  "A",  2),
])
def test_pin_capacitance_against_ac_over_states(tmp_path, ngspice, name, pin, count):
    cell = written_cell(name)
    written = float(next(p for p in cell.get_groups("pin") if str(p.args[0]) == pin)["capacitance"]) * 1e-12
    sides = pin_sides(name, pin)
    assert len(sides) == count
    combined, values = state_capacitance(tmp_path / "ac", KIT, corner(), netlist(name), name, pin, sides)
    print(f"\n{name} {pin}: written {written * 1e15:.4f} fF, AC {combined * 1e15:.4f} fF over "
          + ", ".join(f"{v * 1e15:.4f}" for v in values))
    assert written == pytest.approx(combined, rel=0.05, abs=0)


def test_states_combine_by_their_mean(tmp_path, monkeypatch):
    from wireladder.verify import second
    found = {"{'A0': 0, 'A1': 1}": 5.0e-15, "{'A0': 1, 'A1': 0}": 4.0e-15}
    monkeypatch.setattr(second, "ac_capacitance", lambda folder, kit, corner, netlist, cell, pin, side:
                        found[str(side)])
    for sides in ([{"A0": 0, "A1": 1}, {"A0": 1, "A1": 0}], [{"A0": 1, "A1": 0}, {"A0": 0, "A1": 1}]):
        combined, values = second.state_capacitance(tmp_path, KIT, None, None, "sg13g2_mux2_1", "S", sides)
        assert combined == pytest.approx(4.5e-15, rel=1e-12)
        assert sorted(values) == [4.0e-15, 5.0e-15]
    with pytest.raises(SessionError, match="no side state"):
        second.state_capacitance(tmp_path, KIT, None, None, "sg13g2_mux2_1", "S", [])


# ----------------------------------------------------------------------------
# Leakage against the operating point
# ----------------------------------------------------------------------------

def test_leakage_against_op(tmp_path, ngspice):
    cell = written_cell("sg13g2_inv_2")
    states = {str(g["when"]).strip('"'): float(g["value"]) * 1e-12 for g in cell.get_groups("leakage_power")}
    assert set(states) == {"A", "!A"}
    high = op_leakage(tmp_path / "op", KIT, corner(), netlist("sg13g2_inv_2"), "sg13g2_inv_2", {"A": 1})
    assert states["A"] == pytest.approx(high, rel=0.01, abs=0)
    assert states["!A"] != pytest.approx(high, rel=0.01, abs=0)


# ----------------------------------------------------------------------------
# A failed measure aborts the cell
# ----------------------------------------------------------------------------

def test_failed_measure_names_arc_point_and_log(tmp_path, ngspice):
    shutil.copy(CASES / "stuck_inv.spice", tmp_path / "stuck_inv.spice")
    runner = Runner(KIT, corner(), read_header(KIT, CORNER), tmp_path, tmp_path / "runs")
    arc = Arc("stuck_inv", "A", {}, "negative_unate", "Y", "!A")
    with pytest.raises(CharacteriseError) as caught:
        runner.session(arc, [(0.0186, 0.001)], 4000, "t")
    text = str(caught.value)
    assert "stuck_inv arc A->Y" in text
    assert "slew 0.0186, load 0.001" in text
    assert "ngspice.log" in text


def test_missing_netlist_fails(tmp_path):
    runner = Runner(KIT, corner(), read_header(KIT, CORNER), tmp_path, tmp_path / "runs")
    arc = Arc("sg13g2_inv_2", "A", {}, "negative_unate", "Y", "!A")
    with pytest.raises(CharacteriseError, match="signoff extract"):
        runner.session(arc, [(0.0186, 0.001)], 4000, "t")


# ----------------------------------------------------------------------------
# Printed numbers
# ----------------------------------------------------------------------------

def test_number_split_by_a_note_fails():
    from wireladder.characterise.session import SessionError
    from wireladder.verify.second import number_after
    assert number_after("cap = 2.8e-15\ncap = 3.0e-15 \n", "cap") == [2.8e-15, 3.0e-15]
    with pytest.raises(SessionError, match="garbled cap: '2.955060Note: Starting dynamic gmin stepping'"):
        number_after("cap = 2.8e-15\ncap = 2.955060Note: Starting dynamic gmin stepping\n", "cap")
    with pytest.raises(SessionError, match="no cap"):
        number_after("", "cap")
