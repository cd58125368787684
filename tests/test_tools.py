# ============================================================================
# test_tools.py  Runs and log checks of ngspice, OpenSTA and Yosys
# ============================================================================

import re
import threading

import pytest

from wireladder import tools
from wireladder.tools import NGSPICE_LINES, Processes, RunError, ToolError, opensta_misses, unknown_lines

# Three inductors, two of them coupled to the first alone, as one loop group
COUPLED = """* coupled inductors
V1 a 0 dc 0 ac 1
R1 a b 1
L1 b 0 1n
L2 c 0 1n
L3 d 0 1n
R2 c 0 1
R3 d 0 1
K1 L1 L2 {first}
K2 L1 L3 0.5
{third}
.control
set wr_singlescale
ac dec 2 1e6 1e9
wrdata out.txt v(b)
quit
.endc
.end
"""

NOTICE = ("The Inductive System consisting of\n l.xline.lloop_a_1_1 l.xline.lmain_a_1 l.xline.lloop_a_1_2\n"
          " k.xline.kloop_a_1_1 k.xline.kloop_a_1_2\n"
          "has an incomplete set of K couplings, (missing ones are implicitly 0)\n\n")


# ----------------------------------------------------------------------------
# ngspice log
# ----------------------------------------------------------------------------

def test_incomplete_coupling_notice_is_known():
    assert unknown_lines(NOTICE, NGSPICE_LINES) == []


@pytest.mark.parametrize("line", [
    "is not positive definite",
    " |k.xline.kloop_a_1_1| > 1",
    " l.xline.lloop_a_1_1 < 0",
    "has duplicate K instances",
    "Warning: singular matrix:  check node a",
    "Error: no such vector v(x)",
])
def test_unknown_line_fails(line):
    assert unknown_lines(NOTICE + line + "\n", NGSPICE_LINES) == [line.strip()]


def test_incomplete_group_runs_and_a_coupling_above_one_fails(tmp_path, ngspice):
    log = tools.run(tmp_path / "loops", COUPLED.format(first="0.5", third=""), "loops.sp")
    assert "incomplete set of K couplings" in log
    log = tools.run(tmp_path / "complete", COUPLED.format(first="0.5", third="K3 L2 L3 0"), "complete.sp")
    assert "incomplete" not in log
    with pytest.raises(RunError, match="not positive definite"):
        tools.run(tmp_path / "above", COUPLED.format(first="1.5", third=""), "above.sp")


def test_hang_guard_fails(tmp_path, ngspice):
    deck = "* long\nV1 a 0 sin(0 1 1e9)\nR1 a 0 1\n.control\ntran 1e-13 1e-3\nquit\n.endc\n.end\n"
    with pytest.raises(RunError, match="ran past 1 s"):
        tools.ngspice(tmp_path, deck, "long.sp", error=RunError, hang=1)


def test_stopped_run_fails(tmp_path, ngspice):
    deck = "* long\nV1 a 0 sin(0 1 1e9)\nR1 a 0 1\n.control\ntran 1e-13 1e-3\nquit\n.endc\n.end\n"
    processes = Processes()
    stopper = threading.Timer(1.0, processes.stop)
    stopper.start()
    with pytest.raises(ToolError, match="stopped"):
        tools.ngspice(tmp_path / "one", deck, "long.sp", processes=processes)
    with pytest.raises(ToolError, match="stopped"):
        tools.ngspice(tmp_path / "two", deck, "long.sp", processes=processes)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RunError, match="not on PATH"):
        tools.run(tmp_path / "run", "* none\n.end\n", "none.sp")


# ----------------------------------------------------------------------------
# OpenSTA log
# ----------------------------------------------------------------------------

KNOWN = [re.compile(p) for p in (r"^$", r"^wireladder (start|end)$", r"^value \d+$")]
MARKS = ("wireladder start", "wireladder end")


def test_opensta_log_read_line_by_line():
    seen = []
    log = "wireladder start\nvalue 3\n\nvalue 4\nwireladder end\n"
    assert opensta_misses(0, log, KNOWN, MARKS, lambda line: seen.append(line) or []) == []
    assert seen == ["wireladder start", "value 3", "", "value 4", "wireladder end"]


@pytest.mark.parametrize("code, log, miss", [
    (1, "wireladder start\nwireladder end\n", "OpenSTA exited with 1"),
    (0, "wireladder start\nWarning: pin x not found\nwireladder end\n", "OpenSTA says: Warning: pin x not found"),
    (0, "wireladder start\nvalue x\nwireladder end\n", "unparsed OpenSTA line: value x"),
    (0, "wireladder start\n", "OpenSTA did not reach 'wireladder end'"),
])
def test_opensta_log_misses(code, log, miss):
    assert opensta_misses(code, log, KNOWN, MARKS) == [miss]


def test_missing_opensta_and_yosys_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ToolError, match="OpenSTA"):
        tools.opensta(tmp_path / "none.tcl", {}, "none")
    with pytest.raises(ToolError, match="Yosys"):
        tools.yosys("", tmp_path, "none")


def test_yosys_error_line():
    assert tools.yosys_error("a\nERROR: first\nb\nERROR: last\n") == "ERROR: last"
    assert tools.yosys_error("fine\n") == "no ERROR line in the log"
