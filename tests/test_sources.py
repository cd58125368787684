# ============================================================================
# test_sources.py  Stage inputs by hash, and stage 3 of own conductor names
# ============================================================================

import json
import os
import shutil
import signal
import subprocess
import sys
import time

import pytest

from conftest import LIBRARY, ROOT
from wireladder import cascade
from wireladder.solver.cases import LINES
from wireladder.sources import SourceError, check_cell, read_solved, record, write_solved
from wireladder.synth.__main__ import main as synthesise


def solved_folder(tmp_path):
    case = tmp_path / "named.toml"
    case.write_text((LINES / "paper_pair.toml").read_text())
    folder = tmp_path / "build" / "named"
    folder.mkdir(parents=True)
    params = folder / "params.csv"
    params.write_text("frequency_Hz,set\n1e6,training\n")
    write_solved(folder, case, params)
    return case, folder, params


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def test_solved_record_read_back(tmp_path):
    case, folder, params = solved_folder(tmp_path)
    found = read_solved(folder, case)
    assert found["case"] == record(case)
    assert found["params"]["sha256"] == record(params)["sha256"]
    assert record(LINES / "paper_pair.toml")["path"] == "lines/paper_pair.toml"


@pytest.mark.parametrize("spoil, says", [
    (lambda case, folder, params: case.write_text(case.read_text() + "\n"), "case file .* changed"),
    (lambda case, folder, params: params.write_text("frequency_Hz,set\n2e6,training\n"), "params.csv .* changed"),
    (lambda case, folder, params: (folder / "solved.json").unlink(), "no solved.json"),
    (lambda case, folder, params: (folder / "solved.json").write_text("{"), "garbled"),
    (lambda case, folder, params: (folder / "solved.json").write_text("{}"), "no record"),
])
def test_stale_or_missing_record_fails(tmp_path, spoil, says):
    case, folder, params = solved_folder(tmp_path)
    spoil(case, folder, params)
    with pytest.raises(SourceError, match=says):
        read_solved(folder, case)


def test_cell_of_another_case_or_table_fails(tmp_path):
    case, folder, params = solved_folder(tmp_path)
    cell = {"sources": read_solved(folder, case)}
    check_cell(cell, "cell.json", case, params)
    with pytest.raises(SourceError, match="records no sources"):
        check_cell({}, "cell.json", case, params)
    params.write_text("frequency_Hz,set\n3e6,training\n")
    with pytest.raises(SourceError, match="params.csv .* changed"):
        check_cell(cell, "cell.json", case, params)
    params.unlink()
    with pytest.raises(SourceError, match="is gone"):
        check_cell(cell, "cell.json", case, params)


# ----------------------------------------------------------------------------
# Stages 2 and 3 on the command line
# ----------------------------------------------------------------------------

@pytest.fixture
def line_copy(paper_pair_line, tmp_path):
    folder = tmp_path / "build"
    shutil.copytree(paper_pair_line["folder"], folder / "paper_pair")
    return folder


def test_stale_cell_writes_no_ladder(line_copy, capsys):
    # A failed synthesis after a new solve leaves the old cell.json beside the new table
    for name in ("ladder.sp", "line.spef"):
        (line_copy / "paper_pair" / name).unlink()
    params = line_copy / "paper_pair" / "params.csv"
    params.write_text(params.read_text().replace("e-", "E-", 1))
    code = cascade.main(["paper_pair", "--build", str(line_copy), "--liberty", str(LIBRARY)])
    assert code == 1
    assert "stale" in capsys.readouterr().err
    assert not (line_copy / "paper_pair" / "ladder.sp").exists()
    assert not (line_copy / "paper_pair" / "line.spef").exists()
    assert synthesise(["paper_pair", "--build", str(line_copy)]) == 1


def test_ladder_and_spef_name_the_case_file(paper_pair_line):
    digest = record(LINES / "paper_pair.toml")["sha256"]
    ladder = (paper_pair_line["folder"] / "ladder.sp").read_text()
    spef = (paper_pair_line["folder"] / "line.spef").read_text()
    assert ladder.startswith("* ")
    assert f"* Case file lines/paper_pair.toml, sha256 {digest}." in ladder.splitlines()
    assert f"// Case file lines/paper_pair.toml, sha256 {digest}." in spef.splitlines()
    assert "*   victim_far           far end of conductor victim" in ladder.splitlines()


def test_own_conductor_names_reach_both_files(line_copy, tmp_path):
    # The case's own names, which the path design does not hold, become SPEF ports
    case = tmp_path / "sensor_pair.toml"
    case.write_text((LINES / "paper_pair.toml").read_text().replace('"aggressor"', '"sense"')
                    .replace('"victim"', '"bias"'))
    folder = line_copy / "sensor_pair"
    shutil.copytree(line_copy / "paper_pair", folder)
    cell = json.loads((folder / "cell.json").read_text())
    cell.update(case="sensor_pair", names=["sense", "bias"])
    write_solved(folder, case, folder / "params.csv")
    cell["sources"] = read_solved(folder, case)
    (folder / "cell.json").write_text(json.dumps(cell))
    made = cascade.build(str(case), str(line_copy), LIBRARY)
    spef = made["spef"].read_text()
    assert "*D_NET sense " in spef and "*D_NET bias " in spef
    assert "*P sense_near I" in spef and "*P sense_far O" in spef
    assert ".subckt line_sensor_pair sense_near sense_far bias_near bias_far ground" in made["ladder"].read_text()


def test_failed_spef_writes_no_ladder(line_copy, tmp_path):
    design = tmp_path / "two_drivers.v"
    design.write_text("module two (a);\n  input a;\n  wire aggressor;\n  wire victim;\n"
                      "  sg13g2_inv_2 one (.A(a), .Y(aggressor));\n  sg13g2_inv_2 two (.A(a), .Y(aggressor));\n"
                      "  sg13g2_inv_2 three (.A(aggressor), .Y(victim));\n"
                      "  sg13g2_inv_2 four (.A(victim), .Y(a));\nendmodule\n")
    for name in ("ladder.sp", "line.spef"):
        (line_copy / "paper_pair" / name).unlink()
    code = cascade.main(["paper_pair", "--build", str(line_copy), "--liberty", str(LIBRARY), "--design", str(design)])
    assert code == 1
    assert not (line_copy / "paper_pair" / "ladder.sp").exists()


# ----------------------------------------------------------------------------
# Ctrl-C
# ----------------------------------------------------------------------------

def test_interrupted_stage_prints_one_line(tmp_path):
    # A fresh build folder makes stage 1 fit its edge extensions, which takes seconds
    process = subprocess.Popen([sys.executable, "-m", "wireladder.solver", "paper_pair", "--build", str(tmp_path)],
                               cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                               env={**os.environ, "PYTHONPATH": str(ROOT)})
    time.sleep(3.0)
    process.send_signal(signal.SIGINT)
    out, err = process.communicate(timeout=60)
    assert process.returncode == 130
    assert err.splitlines() == ["solve: stopped by Ctrl-C; files finished before the stop are kept, and the next "
                                "stage refuses any whose sources changed"]
    assert not (tmp_path / "paper_pair" / "params.csv").exists()
