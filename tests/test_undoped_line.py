# ============================================================================
# test_undoped_line.py  Stages 1 to 3 of a pair over undoped silicon
# ============================================================================

import json
import math
import shutil

import numpy as np
import pytest

from conftest import CASES, LIBRARY
from wireladder import tools
from wireladder.cascade import build, highest_frequency
from wireladder.solver.__main__ import main as solve
from wireladder.synth.__main__ import main as synthesise
from wireladder.synth.params import read_params
from wireladder.synth.stored import CellError
from wireladder.verify.fit import held_out_errors
from wireladder.verify.netlist import check_ladder
from wireladder.verify.structure import check_cell

CASE      = CASES / "undoped_pair.toml"
NAME      = "undoped_pair"
LENGTH    = 500e-6
FREQUENCY = 1e6
EPS_SI    = 11.9

# Share of the ladder's capacitance at 1 MHz that its series R can move,
# about w R C = 1.5e-6 here
CAPACITANCE_TOLERANCE = 1e-5


@pytest.fixture(scope="module")
def line(tmp_path_factory):
    folder = tmp_path_factory.mktemp("undoped")
    assert solve([str(CASE), "--build", str(folder)]) == 0
    assert synthesise([str(CASE), "--build", str(folder)]) == 0
    made = build(str(CASE), str(folder))
    return {**made, "build": folder, "folder": folder / NAME}


# ----------------------------------------------------------------------------
# Written cell
# ----------------------------------------------------------------------------

def test_cell_has_no_silicon_branch(line):
    path = line["folder"] / "cell.json"
    cell = json.loads(path.read_text())
    assert sorted(cell["shunt"]) == ["Cm", "Cox1", "Cox2"]
    assert cell["silicon"]["sigma"] == 0.0 and cell["silicon"]["rate"] == 0.0
    assert check_cell(path, 0.0, EPS_SI, highest_frequency(LIBRARY)) == []


def test_held_out_g_rows_are_judged_and_zero(line):
    _, errors = held_out_errors(str(CASE), str(line["build"]))
    judged = {entry for row, entry in errors if row == "G"}
    assert judged == {"11", "22", "12"}
    assert all(np.all(errors["G", entry] == 0.0) for entry in judged)


# ----------------------------------------------------------------------------
# Written ladder
# ----------------------------------------------------------------------------

def test_ladder_has_no_silicon_element(line):
    path = line["folder"] / "ladder.sp"
    ladder, misses = check_ladder(path)
    assert misses == []
    elements = [e for cell in ladder.cells.values() for e in cell]
    assert not [e.name for e in elements if e.name.startswith(("rsi", "csi", "cf_"))]
    assert not [e.name for e in elements if any(n.startswith("silicon") for n in e.fields)]
    assert len([e for e in elements if e.name.startswith("cox_")]) == 2 * 2 * line["cells"]
    assert "The silicon is undoped" in path.read_text()


def test_low_frequency_capacitance_in_ngspice(line, tmp_path):
    # Aggressor driven at both ends, victim held at 0 V at both ends
    folder = line["folder"]
    deck = "\n".join([
        "* low-frequency capacitance of the undoped ladder",
        f".include {folder / 'ladder.sp'}",
        f"Xline an af vn vf 0 line_{NAME}",
        "Vnear an 0 dc 0 ac 1", "Vfar af 0 dc 0 ac 1",
        "Vquietnear vn 0 dc 0", "Vquietfar vf 0 dc 0",
        ".control", "set num_threads=1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        "set wr_singlescale", "set wr_vecnames", "option numdgt=15",
        "wrdata capacitance.txt i(Vnear) i(Vfar) i(Vquietnear) i(Vquietfar)",
        "quit", ".endc", ".end", ""])
    tools.run(tmp_path / "run", deck, "capacitance.sp")
    table = tools.read_table(tmp_path / "run" / "capacitance.txt", 9, rows=1)[0]
    assert table[0] == pytest.approx(FREQUENCY, rel=1e-12, abs=0)
    current = table[1::2] + 1j * table[2::2]
    # ngspice counts a source's current from + through the source
    omega = 2 * math.pi * FREQUENCY
    found = np.array([-(current[0] + current[1]).imag, -(current[2] + current[3]).imag]) / omega

    shunt = json.loads((folder / "cell.json").read_text())["shunt"]
    cell = np.array([shunt["Cox1"] + shunt["Cm"], -shunt["Cm"]]) * LENGTH
    assert found == pytest.approx(cell, rel=CAPACITANCE_TOLERANCE, abs=0)
    solved = read_params(str(CASE), str(line["build"]))
    lowest = solved.admittance[0].imag / solved.omega[0]
    assert found == pytest.approx(lowest[0] * LENGTH, rel=CAPACITANCE_TOLERANCE, abs=0)
    assert found[1] < 0.0 < found[0]


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

def test_gsi_on_the_undoped_case_is_refused(line, tmp_path):
    folder = tmp_path / NAME
    folder.mkdir()
    for name in ("params.csv", "solved.json", "cell.json"):
        shutil.copy(line["folder"] / name, folder / name)
    cell = json.loads((folder / "cell.json").read_text())
    for branch, csi in (("1", 150e-12), ("2", 120e-12), ("12", 40e-12)):
        cell["shunt"].update({f"Csi{branch}": csi, f"Gsi{branch}": 1e-3, f"Cf{branch}": 0.0})
    (folder / "cell.json").write_text(json.dumps(cell))
    misses = check_cell(folder / "cell.json", 0.0, EPS_SI, highest_frequency(LIBRARY))
    assert misses == ["Gsi1, Gsi12, Gsi2 given on undoped silicon, which carries no Gsi"]
    with pytest.raises(CellError, match="Gsi1, Gsi12, Gsi2 given on undoped silicon"):
        build(str(CASE), str(tmp_path))
    assert sorted(p.name for p in folder.iterdir()) == ["cell.json", "params.csv", "solved.json"]


@pytest.mark.parametrize("value", ["-1.0", "nan", None])
def test_bad_resistivity_names_key_and_file(tmp_path, capsys, value):
    text = CASE.read_text()
    line = next(row for row in text.splitlines() if row.startswith("silicon_ohm_cm"))
    path = tmp_path / "bad_silicon.toml"
    path.write_text(text.replace(line + "\n", "" if value is None else f"silicon_ohm_cm = {value}\n"))
    assert synthesise([str(path), "--build", str(tmp_path / "build")]) == 1
    said = capsys.readouterr().err
    assert "stack.silicon_ohm_cm" in said and str(path) in said
    assert not (tmp_path / "build").exists()
