# ============================================================================
# test_liberty_writer.py  Liberty writer on made-up tables
# ============================================================================

import pytest
from liberty.parser import parse_liberty

from conftest import CASES
from wireladder.characterise.header import read_header_text
from wireladder.characterise.kit import Corner
from wireladder.characterise.logic import side_states
from wireladder.characterise.run import CellResult
from wireladder.characterise.session import Arc
from wireladder.writers.liberty import write_liberty

SLEWS = [10.0, 100.0]
LOADS = [1.0, 50.0]


def nand_cell():
    function = "!(A&B)"
    arcs = [Arc("case_nand", pin, side, sense, "Y", function)
            for pin in ("A", "B") for side, sense in side_states(function, pin)]
    cell = CellResult("case_nand", 2.5, function, "Y", ["A", "B"], SLEWS, LOADS, arcs)
    for arc in arcs:
        for edge in ("rise", "fall"):
            for quantity, scale in (("delay", 1e-12), ("slew", 2e-12), ("energy", 1e-15)):
                cell.tables[(arc.pin, arc.state, edge, quantity)] = [[scale * (1 + i + 10 * j) for j in range(2)]
                                                                     for i in range(2)]
    cell.capacitance = {"A": {"rise": 2e-15, "fall": 4e-15}, "B": {"rise": 3e-15, "fall": 3e-15}}
    cell.leakage = {"!A&!B": 1e-9, "!A&B": 2e-9, "A&!B": 3e-9, "A&B": 6e-9}
    return cell


def test_units_conditions_and_values(tmp_path):
    header = read_header_text((CASES / "header_30_70.lib").read_text())
    corner = Corner("case_corner", "tt", 1.2, 25)
    path = write_liberty(tmp_path / "case.lib", "case_library", corner, header, [nand_cell()])
    library = parse_liberty(path.read_text())
    assert str(library["time_unit"]).strip('"') == "1ps"
    cell = library.get_groups("cell")[0]
    # 3e-9 W in nW units, 3 fF mean of A in fF units, 1 ps in ps units
    assert float(cell["cell_leakage_power"]) == pytest.approx(3.0)
    pin_a = [p for p in cell.get_groups("pin") if str(p.args[0]) == "A"][0]
    assert float(pin_a["capacitance"]) == pytest.approx(3.0)
    assert float(pin_a["rise_capacitance"]) == pytest.approx(2.0)
    output = [p for p in cell.get_groups("pin") if str(p.args[0]) == "Y"][0]
    timing = output.get_groups("timing")
    assert [str(t["when"]).strip('"') for t in timing] == ["B", "A"]
    assert str(timing[0]["sdf_cond"]).strip('"') == "B == 1'b1"
    assert str(timing[0]["timing_sense"]) == "negative_unate"
    rise = timing[0].get_groups("cell_rise")[0]
    assert "1, 11" in str(rise["values"][0])
    assert "2, 22" in str(timing[0].get_groups("rise_transition")[0]["values"][0])
    assert float(output["max_capacitance"]) == pytest.approx(50.0)


def test_failed_write_leaves_no_library(tmp_path):
    header = read_header_text((CASES / "header_30_70.lib").read_text())
    corner = Corner("case_corner", "tt", 1.2, 25)
    cell = nand_cell()
    del cell.tables[("B", "A1", "fall", "energy")]
    with pytest.raises(KeyError):
        write_liberty(tmp_path / "case.lib", "case_library", corner, header, [cell])
    assert not (tmp_path / "case.lib").exists()
