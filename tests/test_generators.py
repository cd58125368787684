# ============================================================================
# test_generators.py  Every report generator and figure entry resolves
# ============================================================================

import ast
import importlib
from pathlib import Path

import pytest

from conftest import ROOT
from wireladder.reports import fit_report

# Entries of the make targets and of the committed reports
ENTRIES = sorted([f"wireladder.reports.{p.stem}" for p in (ROOT / "wireladder" / "reports").glob("*.py")
                  if p.stem != "__init__"]
                 + ["wireladder.verify.figures", "wireladder.verify.paper_figures", "wireladder.verify.formats"])


def unresolved(name):
    """Names taken from an imported module that the module does not hold."""
    module = importlib.import_module(name)
    tree = ast.parse(Path(module.__file__).read_text())
    modules = {key: value for key, value in vars(module).items() if type(value) is type(module)}
    misses = []
    for node in ast.walk(tree):
        if isinstance(node, ast.Attribute) and isinstance(node.value, ast.Name) and node.value.id in modules:
            if not hasattr(modules[node.value.id], node.attr):
                misses.append(f"{node.value.id}.{node.attr} at line {node.lineno}")
    return misses


@pytest.mark.parametrize("name", ENTRIES)
def test_every_name_a_generator_uses_resolves(name):
    assert unresolved(name) == []


def test_generator_list_is_whole():
    assert {"wireladder.reports.solver_report", "wireladder.reports.fit_report", "wireladder.reports.cells_report",
            "wireladder.reports.stages_report", "wireladder.reports.accuracy",
            "wireladder.reports.report"} <= set(ENTRIES)


def test_a_missing_name_is_found(tmp_path, monkeypatch):
    package = tmp_path / "planted"
    package.mkdir()
    (package / "__init__.py").write_text("")
    (package / "helper.py").write_text("def sweep():\n    return 1\n")
    (package / "user.py").write_text("from planted import helper\n\n\ndef run():\n"
                                     "    return helper.sweep() + helper.figure_2()\n")
    monkeypatch.syspath_prepend(str(tmp_path))
    assert unresolved("planted.user") == ["helper.figure_2 at line 5"]


def test_fit_report_entry_on_one_case(paper_pair_line, tmp_path):
    out = tmp_path / "fit.md"
    code = fit_report.main(["--build", str(paper_pair_line["folder"].parent), "--run", "The test run.",
                            "--out", str(out), "paper_pair"])
    assert code == 0
    assert out.read_text().startswith("# Fit report of the line cells\n")
