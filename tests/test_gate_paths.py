# ============================================================================
# test_gate_paths.py  Library cells loaded by gates, OpenSTA against ngspice
# ============================================================================

import os
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from conftest import CASES, CORNER, LIBRARY, ROOT
from test_paths import pin_capacitance
from wireladder.characterise.kit import read_limits
from wireladder.verify.design import DesignError, read_design
from wireladder.verify.gates import INPUT_TRANSITION, GateError, endpoint_driver, measure, module_rows
from wireladder.verify.lookup import bilinear, inside, read_arcs, stage_arc
from wireladder.verify.paths import output_pins
from wireladder.verify.sta_paths import timed
from wireladder.writers.liberty import group_span

DESIGN   = CASES / "gate_paths.v"
NETLISTS = ROOT / "build" / "extracted"
MODULES  = ("gate_a21oi_1", "gate_xor2_1", "gate_nand2_1", "gate_chain", "gate_inv_chain",
            "gate_a21oi_1_chain", "gate_xor2_1_chain_3", "gate_xor2_1_chain_7")
LIMIT    = 10.0

# Listed misses, each in signoff/pending
GATE_MISS = pytest.mark.xfail(strict=True, reason=(
    "listed miss: the written pin capacitance is the input charge of the whole edge over VDD, while a receiving "
    "gate takes much of it after its driver's 50 % crossing, so OpenSTA is 12.8 % slower than ngspice on "
    "gate_a21oi_1 and 10.8 % on gate_xor2_1 in both analyses (signoff/pending, plan:miss:gate_load)"))
SIDE_MISS = pytest.mark.xfail(strict=True, reason=(
    "listed miss: OpenSTA's max analysis takes the slews of the timing groups whose when is false with the side "
    "inputs tied, so chains of one cell with tied side inputs lie over 10 % slow (signoff/pending, "
    "plan:miss:tied_side_inputs)"))

PATHS = [("gate_a21oi_1", "rise"), ("gate_a21oi_1", "fall"), ("gate_xor2_1", "rise"), ("gate_xor2_1", "fall"),
         ("gate_nand2_1", "rise"), ("gate_nand2_1", "fall"), ("gate_chain", "rise"), ("gate_chain", "fall"),
         ("gate_inv_chain", "rise"), ("gate_inv_chain", "fall"), ("gate_a21oi_1_chain", "rise"),
         ("gate_a21oi_1_chain", "fall"), ("gate_xor2_1_chain_3", "rise"), ("gate_xor2_1_chain_3", "fall"),
         ("gate_xor2_1_chain_7", "rise"), ("gate_xor2_1_chain_7", "fall")]
MISSES = {("max", "gate_a21oi_1", "rise"): GATE_MISS, ("max", "gate_xor2_1", "fall"): GATE_MISS,
          ("min", "gate_a21oi_1", "rise"): GATE_MISS, ("min", "gate_xor2_1", "fall"): GATE_MISS,
          ("max", "gate_a21oi_1_chain", "rise"): SIDE_MISS, ("max", "gate_a21oi_1_chain", "fall"): SIDE_MISS,
          ("max", "gate_xor2_1_chain_3", "fall"): SIDE_MISS}
CASES_RUN = [pytest.param(analysis, module, edge, marks=MISSES.get((analysis, module, edge), ()))
             for analysis in ("max", "min") for module, edge in PATHS]


@pytest.fixture(scope="module")
def rows(tmp_path_factory):
    kit, corners, _ = read_limits(ROOT / "signoff" / "wireladder.limits.toml")
    folder = tmp_path_factory.mktemp("gates")
    with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        found = pool.map(lambda m: module_rows(LIBRARY, DESIGN, m, NETLISTS, kit, corners[CORNER], folder), MODULES)
        return {(r.module, r.edge): r for rows in found for r in rows}


# ----------------------------------------------------------------------------
# Paths
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("analysis, module, edge", CASES_RUN)
def test_gate_loaded_path_within_the_path_limit(rows, analysis, module, edge):
    found = rows[(module, edge)]
    opensta, error = (found.opensta, found.error) if analysis == "max" else (found.earliest, found.early_error)
    assert abs(100 * error) <= LIMIT, (f"{module} input {edge}, {analysis} analysis: OpenSTA {opensta * 1e12:.2f} ps, "
                                       f"ngspice {found.ngspice * 1e12:.2f} ps, {100 * error:+.2f} %")


def test_endpoint_edge_follows_the_cells(rows):
    assert rows[("gate_a21oi_1", "rise")].endpoint == "rise"
    assert rows[("gate_xor2_1", "rise")].endpoint == "fall"
    assert rows[("gate_inv_chain", "rise")].endpoint == "fall"
    assert rows[("gate_chain", "fall")].endpoint == "fall"


def test_arrival_is_the_sum_of_table_lookups():
    # No wire, so each stage delay is one table lookup at the sum of its pins
    design = read_design(DESIGN)["gate_a21oi_1"]
    outputs = output_pins(LIBRARY)
    pins = ["launch/A", "launch/Y", "path/B1", "path/Y"]
    timing = timed(LIBRARY, DESIGN, "gate_a21oi_1", pins, ["launched", "out"], INPUT_TRANSITION)
    arcs = read_arcs(LIBRARY)
    assert endpoint_driver(design, outputs) == "path/Y"
    for in_edge, launched, out in (("rise", "fall", "rise"), ("fall", "rise", "fall")):
        first = (pin_capacitance(LIBRARY, "sg13g2_a21oi_1", "B1", launched)
                 + 7 * pin_capacitance(LIBRARY, "sg13g2_inv_2", "A", launched))
        second = 7 * pin_capacitance(LIBRARY, "sg13g2_inv_2", "A", out)
        launch = stage_arc(arcs, "sg13g2_inv_2", "A", {})
        path = stage_arc(arcs, "sg13g2_a21oi_1", "B1", {"A1": 0, "A2": 0})
        slew = timing.slew[("path/B1", launched)]
        assert inside(launch.tables[f"cell_{launched}"], INPUT_TRANSITION, first)
        assert inside(path.tables[f"cell_{out}"], slew, second)
        total = (bilinear(launch.tables[f"cell_{launched}"], INPUT_TRANSITION, first)
                 + bilinear(path.tables[f"cell_{out}"], slew, second))
        assert timing.arrival[("path/Y", out)] == pytest.approx(total, rel=0.01, abs=0)
        assert timing.earliest[("path/Y", out)] == pytest.approx(total, rel=0.01, abs=0)


# ----------------------------------------------------------------------------
# Receiver capacitance in OpenSTA
# ----------------------------------------------------------------------------

RECEIVER = """      receiver_capacitance () {
        receiver_capacitance1_rise (receiver) { values ("0.001, 0.001"); }
        receiver_capacitance1_fall (receiver) { values ("0.001, 0.001"); }
        receiver_capacitance2_rise (receiver) { values ("0.001, 0.001"); }
        receiver_capacitance2_fall (receiver) { values ("0.001, 0.001"); }
      }
"""
TEMPLATE = """  lu_table_template (receiver) {
    variable_1 : input_net_transition;
    index_1 ("0.0186, 8");
  }
"""


@pytest.mark.parametrize("calculator", ["dmp_ceff_elmore", "dmp_ceff_two_pole", "ccs_ceff", "prima", "arnoldi"])
def test_opensta_takes_no_receiver_capacitance(tmp_path, calculator):
    # A receiver model of 1 fF on every inv_2 input, a sixth of its pin
    # capacitance, moves no arrival, which is why the fault stays open
    text = LIBRARY.read_text()
    head = text.index("  lu_table_template (delay_sg13g2_inv_2)")
    cell = text.index("cell (sg13g2_inv_2)")
    found = re.compile(r"^      fall_capacitance : [0-9.e-]+;\n", re.M).search(text, cell)
    assert found, "the written inv_2 has no fall_capacitance"
    changed = (text[:head] + TEMPLATE + text[head:found.end()] + RECEIVER + text[found.end():])
    liberty = tmp_path / "receiver.lib"
    liberty.write_text(changed)
    pins = ["path/Y"]
    plain = timed(LIBRARY, DESIGN, "gate_a21oi_1", pins, ["out"], INPUT_TRANSITION, calculator=calculator)
    model = timed(liberty, DESIGN, "gate_a21oi_1", pins, ["out"], INPUT_TRANSITION, calculator=calculator)
    default = timed(LIBRARY, DESIGN, "gate_a21oi_1", pins, ["out"], INPUT_TRANSITION)
    assert changed.count("receiver_capacitance1_rise") == 1
    for edge in ("rise", "fall"):
        assert model.arrival[("path/Y", edge)] == plain.arrival[("path/Y", edge)] == default.arrival[("path/Y", edge)]


# ----------------------------------------------------------------------------
# Slews of the groups whose when is false
# ----------------------------------------------------------------------------

TIMING_GROUP = re.compile(r"^      timing \(\) \{\n.*?^      \}\n", re.M | re.S)


def test_max_analysis_takes_the_slews_of_groups_whose_when_is_false(tmp_path):
    # With only the group whose when holds, the max analysis of the a21oi_1
    # chain falls to the min analysis of the whole library
    text = LIBRARY.read_text()
    start, end = group_span(text, "cell", "sg13g2_a21oi_1")
    cell = text[start:end]
    cut = [g for g in TIMING_GROUP.findall(cell)
           if 'related_pin : "B1";' in g and 'when : "!A1&!A2";' not in g]
    assert len(cut) == 3, f"a21oi_1 B1 has {len(cut)} groups besides !A1&!A2, not three"
    for group in cut:
        cell = cell.replace(group, "")
    text = text[:start] + cell + text[end:]
    liberty = tmp_path / "held.lib"
    liberty.write_text(text)
    pins = ["path_6/Y"]
    whole = timed(LIBRARY, DESIGN, "gate_a21oi_1_chain", pins, [], INPUT_TRANSITION)
    held = timed(liberty, DESIGN, "gate_a21oi_1_chain", pins, [], INPUT_TRANSITION)
    for edge in ("rise", "fall"):
        assert held.arrival[("path_6/Y", edge)] == pytest.approx(whole.earliest[("path_6/Y", edge)], rel=0.002)
        assert whole.arrival[("path_6/Y", edge)] > 1.08 * held.arrival[("path_6/Y", edge)]


# ----------------------------------------------------------------------------
# Measure and figure
# ----------------------------------------------------------------------------

def run_table(out_first=0.0, out_last=1.08, glitch=False):
    time = np.linspace(0, 4e-9, 4001)
    source = np.interp(time, [0, 1e-9, 1.2e-9, 4e-9], [0, 0, 1.08, 1.08])
    if glitch:
        source = np.interp(time, [0, 1e-9, 1.2e-9, 2e-9, 2.2e-9, 4e-9], [0, 0, 1.08, 1.08, 0.2, 1.08])
    endpoint = np.interp(time, [0, 1.5e-9, 2.5e-9, 4e-9], [out_first, out_first, out_last, out_last])
    return np.column_stack([time, source, endpoint])


def test_measure_by_hand():
    delay, edge = measure(run_table(), 1.08, 0.5, True)
    assert delay == pytest.approx(2.0e-9 - 1.1e-9, rel=1e-6, abs=0)
    assert edge == "rise"
    delay, edge = measure(run_table(1.08, 0.0), 1.08, 0.5, True)
    assert edge == "fall"


def test_endpoint_short_of_its_rail_fails():
    with pytest.raises(GateError, match="not from one rail to the other"):
        measure(run_table(0.0, 1.08 * 0.979), 1.08, 0.5, True)
    measure(run_table(0.0, 1.08 * 0.981), 1.08, 0.5, True)


def test_input_that_crosses_twice_fails():
    with pytest.raises(GateError, match="input crossed 2 times"):
        measure(run_table(glitch=True), 1.08, 0.5, True)


def test_missing_module_and_design_fail(tmp_path):
    kit, corners, _ = read_limits(ROOT / "signoff" / "wireladder.limits.toml")
    with pytest.raises(GateError, match="has no module gate_nokit"):
        module_rows(LIBRARY, DESIGN, "gate_nokit", NETLISTS, kit, corners[CORNER], tmp_path)
    with pytest.raises(DesignError, match="none.v is missing"):
        module_rows(LIBRARY, tmp_path / "none.v", "gate_a21oi_1", NETLISTS, kit, corners[CORNER], tmp_path)


def test_endpoint_without_one_driver_fails(tmp_path):
    text = DESIGN.read_text().replace(".Y(out));", ".Y(unused));", 1)
    (tmp_path / "gates.v").write_text(text)
    module = read_design(tmp_path / "gates.v")["gate_a21oi_1"]
    with pytest.raises(GateError, match="0 cells drive out"):
        endpoint_driver(module, output_pins(LIBRARY))
