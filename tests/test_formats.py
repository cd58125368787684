# ============================================================================
# test_formats.py  Liberty, SPEF and SDF read back, and Yosys mapping
# ============================================================================

import re
from pathlib import Path

import pytest

from conftest import CASES, CORNER, LIBRARY, ROOT
from wireladder.verify.formats import arrival_misses, edge_files, module_pins, read_sdf, write_sdf
from wireladder.verify.sta_paths import read_timing, run_sta
from wireladder.verify.yosys import YosysError, map_design, mapping_misses, used_cells

DESIGN = CASES / "pair_paths.v"
SMALL  = CASES / "map_small.v"
LINES  = ["aggressor", "victim"]


def written_libraries():
    """Every Liberty make models and make sample write, the committed one first."""
    found = [LIBRARY] + sorted((ROOT / "build" / "lib").glob(f"**/{CORNER}/wireladder.lib"))
    return [path for path in found if path.is_file()]


@pytest.fixture(scope="module")
def written(paper_pair_line, tmp_path_factory):
    out = tmp_path_factory.mktemp("paths")
    runs, lines = edge_files("paper_pair", paper_pair_line["folder"].parent, LIBRARY, DESIGN, out)
    return {"spefs": {module: found["spefs"]["quiet"] for module, found in runs.items()}, "runs": runs,
            "pins": module_pins(DESIGN, LIBRARY, lines), "folder": out}


def without_cell(liberty, cell, folder):
    """The library with one cell group cut out."""
    text = Path(liberty).read_text()
    start = text.index(f"  cell ({cell})")
    depth, position = 0, text.index("{", start)
    while True:
        depth += {"{": 1, "}": -1}.get(text[position], 0)
        position += 1
        if depth == 0:
            break
    path = Path(folder) / "without.lib"
    path.write_text(text[:start] + text[position:])
    return path


# ----------------------------------------------------------------------------
# OpenSTA reads every Liberty and SPEF
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("liberty", written_libraries(), ids=lambda p: str(p.relative_to(ROOT)))
def test_opensta_reads_liberty_and_every_spef(written, liberty):
    for module, runs in written["runs"].items():
        pins = written["pins"][module]
        assert len(runs["spefs"]) == 5
        for key, spef in runs["spefs"].items():
            code, log = run_sta(liberty, DESIGN, module, pins, LINES, 0.12, spef=spef,
                                factor=1.0 if key == "quiet" else None)
            timing = read_timing(code, log, pins, LINES)
            assert timing.misses == [], f"{module} {spef.name}: " + "\n".join(timing.misses)


def test_spef_with_a_net_the_design_lacks_fails(written, tmp_path):
    spef = tmp_path / "renamed.spef"
    spef.write_text(written["spefs"]["pair_xor2_1"].read_text().replace("*D_NET victim", "*D_NET nonet"))
    pins = written["pins"]["pair_xor2_1"]
    timing = read_timing(*run_sta(LIBRARY, DESIGN, "pair_xor2_1", pins, LINES, 0.12, spef=spef), pins, LINES)
    assert any("OpenSTA says: Warning" in m and "nonet" in m for m in timing.misses), timing.misses


def test_liberty_with_a_cell_removed_fails_in_opensta(written, tmp_path):
    liberty = without_cell(LIBRARY, "sg13g2_mux2_1", tmp_path)
    pins = written["pins"]["pair_mux2_1"]
    code, log = run_sta(liberty, DESIGN, "pair_mux2_1", pins, LINES, 0.12, spef=written["spefs"]["pair_mux2_1"])
    timing = read_timing(code, log, pins, LINES)
    assert timing.misses and any("sg13g2_mux2_1" in m for m in timing.misses), timing.misses


def test_unparsed_line_fails():
    log = "wireladder design read\nsomething new\nwireladder paths reported\n"
    assert read_timing(0, log, [], []).misses == ["unparsed OpenSTA line: something new"]


def test_arrival_of_either_analysis_missing_fails():
    lines = ["wireladder design read", "wireladder arrival out rise 0.4", "wireladder earliest out rise 0.3",
             "wireladder slew out rise 0.1", "wireladder arrival out fall 0.5", "wireladder earliest out fall 0.35",
             "wireladder slew out fall 0.1", "wireladder paths reported"]
    whole = read_timing(0, "\n".join(lines) + "\n", ["out"], [])
    assert whole.misses == []
    assert (whole.arrival[("out", "rise")], whole.earliest[("out", "rise")]) == (0.4, 0.3)
    for kind in ("arrival", "earliest"):
        cut = [line for line in lines if not line.startswith(f"wireladder {kind} out fall")]
        misses = read_timing(0, "\n".join(cut) + "\n", ["out"], []).misses
        assert misses == ["OpenSTA reported no arrival of each analysis and slew of out fall"]
    garbled = [line.replace("earliest out rise 0.3", "earliest out rise 0.3x") for line in lines]
    assert "unparsed OpenSTA line: wireladder earliest out rise 0.3x" in read_timing(
        0, "\n".join(garbled) + "\n", ["out"], []).misses


# ----------------------------------------------------------------------------
# SDF written and read back
# ----------------------------------------------------------------------------

def test_sdf_read_back_gives_the_same_arrivals(written):
    folder = written["folder"] / "sdf"
    folder.mkdir(exist_ok=True)
    for module, spef in written["spefs"].items():
        pins = written["pins"][module]
        sdf = folder / f"{module}.sdf"
        timed_from_spef = write_sdf(LIBRARY, DESIGN, module, spef, pins, LINES, sdf)
        annotated = read_sdf(LIBRARY, DESIGN, module, sdf, pins)
        assert annotated.misses == [], f"{module}: " + "\n".join(annotated.misses)
        assert arrival_misses(annotated.arrival, timed_from_spef.arrival) == []


def test_truncated_sdf_fails(written, tmp_path):
    pins = written["pins"]["pair_inv_2"]
    whole = tmp_path / "whole.sdf"
    write_sdf(LIBRARY, DESIGN, "pair_inv_2", written["spefs"]["pair_inv_2"], pins, LINES, whole)
    text = whole.read_text()
    cut = tmp_path / "cut.sdf"
    cut.write_text(text[:len(text) // 2])
    assert read_sdf(LIBRARY, DESIGN, "pair_inv_2", cut, pins).misses


def test_sdf_arrival_just_past_the_bound_fails():
    timed_from_spef = {("receive/Y", "rise"): 2.0, ("receive/Y", "fall"): 1.0}
    assert arrival_misses({("receive/Y", "rise"): 2.0019, ("receive/Y", "fall"): 0.9991}, timed_from_spef) == []
    misses = arrival_misses({("receive/Y", "rise"): 2.0021, ("receive/Y", "fall"): 1.0}, timed_from_spef)
    assert len(misses) == 1 and "receive/Y rise" in misses[0]
    assert arrival_misses({("receive/Y", "rise"): 2.0}, timed_from_spef) == ["no annotated arrival of receive/Y fall"]


# ----------------------------------------------------------------------------
# Yosys maps map_small.v
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("liberty", written_libraries(), ids=lambda p: str(p.relative_to(ROOT)))
def test_yosys_maps_map_small(liberty, tmp_path):
    mapped = map_design(SMALL, "map_small", liberty, tmp_path)
    misses, cells = mapping_misses(SMALL, mapped, "map_small", liberty, tmp_path)
    assert misses == [], "\n".join(misses)
    assert len(cells) >= 4


def test_library_with_a_used_cell_removed_fails(tmp_path):
    mapped = map_design(SMALL, "map_small", LIBRARY, tmp_path)
    used = sorted(re.findall(r"^\s*(sg13g2_\w+)\s", mapped.read_text(), re.M))
    liberty = without_cell(LIBRARY, used[0], tmp_path)
    misses, _ = mapping_misses(SMALL, mapped, "map_small", liberty, tmp_path)
    assert misses and misses[0].startswith("Yosys exited with"), misses


def test_mapped_netlist_not_equivalent_fails(tmp_path):
    mapped = map_design(SMALL, "map_small", LIBRARY, tmp_path)
    text = mapped.read_text()
    start = text.index("sg13g2_nand2_1")
    swapped = text[:start] + text[start:].replace(".A(a)", ".A(b)", 1)
    assert swapped != text
    mapped.write_text(swapped)
    misses, _ = mapping_misses(SMALL, mapped, "map_small", LIBRARY, tmp_path)
    assert "Yosys did not prove the mapped netlist equivalent to its source" in misses


def test_too_few_cells_fails(tmp_path):
    source = tmp_path / "tiny.v"
    source.write_text("module tiny (a, y);\n  input a;\n  output y;\n  assign y = ~a;\nendmodule\n")
    mapped = map_design(source, "tiny", LIBRARY, tmp_path)
    misses, cells = mapping_misses(source, mapped, "tiny", LIBRARY, tmp_path)
    assert misses == ["the mapped design uses 1 library cell, fewer than 4"], misses


def test_missing_source_fails(tmp_path):
    with pytest.raises(YosysError, match="missing"):
        map_design(tmp_path / "none.v", "none", LIBRARY, tmp_path)


def test_stat_table_read():
    log = ("        5   63.504 cells\n        1    9.072   sg13g2_a21oi_1\n"
           "        2    29.03   sg13g2_xor2_1\n        9        - wires\n")
    assert used_cells(log) == {"sg13g2_a21oi_1": (1, "9.072"), "sg13g2_xor2_1": (2, "29.03")}
