# ============================================================================
# test_paths_report.py  Report of the paths bench from its results file
# ============================================================================

import json

import pytest

from conftest import ROOT
from wireladder.reports.paths import ReportError, main, read_results, read_rows, render

FILES = ("against rise", "against fall", "with rise", "with fall")


def results():
    rows = []
    for case in ("quiet", "against", "with"):
        rows.append({"module": "pair_xor2_1", "case": case, "factor": {"rise": 2.1227, "fall": 1.5938},
                     "line_edge": {"rise": "rise", "fall": "fall"}, "offset": {"rise": -0.25, "fall": 0.0},
                     "opensta": {"rise": 4.3e-9, "fall": 2.0e-9}, "ngspice": {"rise": 4.0e-9, "fall": 2.1e-9}})
    return {
        "run":     {"commit": "abc1234", "changed": False, "command": "python3 benches/paths.py",
                    "by_signoff": True, "workers": 1, "wall_s": 600, "processor_s": 590},
        "modules": {"pair_xor2_1": {"driver": "sg13g2_xor2_1", "receiver": "sg13g2_buf_8",
                                    "neighbour": "sg13g2_xor2_1", "line": "victim",
                                    "slews": {"victim rise": 1.2, "victim fall": 0.8, "aggressor rise": 0.9,
                                              "aggressor fall": 1.1},
                                    "factors": {f: {"victim": 2.0, "aggressor": 1.5} for f in FILES}}},
        "rows":    rows,
        "runs":    19,
        "figures": {"quiet_error_pct": 7.5, "against_error_pct": 7.5, "against_optimistic_pct": 4.76,
                    "missed_pair_xor2_1_with_error_pct": 11.2, "spef_capacitance_error_pct": 1e-7},
        "missed":  ["pair_xor2_1 with"],
    }


def test_report_names_its_run_and_rows(tmp_path):
    path = tmp_path / "paths.json"
    path.write_text(json.dumps(results()))
    text = render(read_results(path), read_rows(ROOT / "signoff" / "wireladder.toml"))
    assert "on the tree of commit abc1234. The run made 19 ngspice runs with 1 worker" in text
    assert "run by signoff as its `paths` bench" in text
    assert "| against_error_pct | 7.5 % | `paths_against`, at most 10 % |" in text
    assert "| missed_pair_xor2_1_with_error_pct | 11.2 % | no row, listed in signoff/pending |" in text
    # rise endpoint 4.3 against 4.0 ns, offset -0.25 of the worst alignment
    assert "| pair_xor2_1 | rise | rise | +2.123 | 4.3000 ns | 4.0000 ns | +7.50 % | -0.25 |" in text
    assert "| pair_xor2_1 | 1.2000 | 0.8000 | 0.9000 | 1.1000 |" in text


def test_missing_or_garbled_results_fail(tmp_path):
    with pytest.raises(ReportError, match="missing"):
        read_results(tmp_path / "none.json")
    path = tmp_path / "paths.json"
    path.write_text('{"run": ')
    with pytest.raises(ReportError, match="garbled"):
        read_results(path)
    found = results()
    del found["figures"]
    path.write_text(json.dumps(found))
    with pytest.raises(ReportError, match="hold no figures"):
        read_results(path)


def test_module_without_a_case_fails(tmp_path):
    found = results()
    found["rows"] = found["rows"][:2]
    path = tmp_path / "paths.json"
    path.write_text(json.dumps(found))
    with pytest.raises(ReportError, match="pair_xor2_1 has rows of against, quiet"):
        read_results(path)


def test_run_without_a_commit_fails(tmp_path):
    found = results()
    found["run"]["commit"] = None
    path = tmp_path / "paths.json"
    path.write_text(json.dumps(found))
    with pytest.raises(ReportError, match="no commit"):
        render(read_results(path), read_rows(ROOT / "signoff" / "wireladder.toml"))


def test_garbled_row_fails_on_the_command_line(tmp_path):
    found = results()
    del found["rows"][0]["opensta"]
    path = tmp_path / "paths.json"
    path.write_text(json.dumps(found))
    assert main(["--results", str(path), "--out", str(tmp_path / "paths.md")]) == 1
    assert not (tmp_path / "paths.md").exists()
