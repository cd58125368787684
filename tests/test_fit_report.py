# ============================================================================
# test_fit_report.py  Fit report rendering and its failures
# ============================================================================

import pytest

from wireladder.reports import fit_report
from wireladder.reports.fit_report import SHUNT_NAMES, percent, render


def figures():
    shunt = {name: (1e-11 if not name.startswith("G") else 2.0) for name in SHUNT_NAMES}
    rows = {"C": (0.001, "11"), "G": (0.02, "12"), "R": (0.005, "22"), "L": (0.004, "11"),
            "R12": (0.009, "12"), "L12": (0.003, "12")}
    return {"paper_pair": {
        "cell": {"shunt": shunt}, "loops": 2, "held": rows,
        "lossless": {"C": (0.019, "12"), "G": (0.11, "22")},
        "compare": {"own": {"rows": rows, "elements": 40, "passive": True},
                    "scikit": {"rows": rows, "elements": 40, "passive": False}},
    }}


def test_render_gives_each_row_in_percent_with_its_entry():
    text = render(figures(), "run sentence")
    assert "| paper_pair | 2 | 0.1 % (11) | 2 % (12) | 0.5 % (22) | 0.4 % (11) | 0.9 % (12) | 0.3 % (12) |" in text
    assert "| paper_pair | 0.1 % (11) | 2 % (12) | 1.9 % (12) | 11 % (22) |" in text
    assert "| paper_pair | 10 | 10 | 10 | 10 | 2 | 10 | 10 | 2 | 10 | 10 | 2 | 10 |" in text
    assert "run sentence" in text


def test_missing_row_reads_none():
    assert percent({}, "C") == "none"


def test_failed_case_stops_the_report(tmp_path, monkeypatch):
    monkeypatch.setattr(fit_report, "solve", lambda argv: 1)
    code = fit_report.main(["--run", "x", "--out", str(tmp_path / "fit.md"), "--build", str(tmp_path),
                            "paper_pair"])
    assert code == 1
    assert not (tmp_path / "fit.md").exists()
