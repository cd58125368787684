# ============================================================================
# test_paths.py  Pair path design, coupling factor, lookups and measures
# ============================================================================

import numpy as np
import pytest
from liberty.parser import parse_liberty

from conftest import CASES, LIBRARY, ROOT
from wireladder.verify.design import (DesignError, chain_levels, functions_of, module_spef, pairs, read_design,
                                      spice_instances)
from wireladder.verify.lookup import Table, bilinear, inside, read_arcs, stage_arc
from wireladder.verify.nets import read_spef
from wireladder.verify.paths import (CASES as NEIGHBOUR_CASES, OFFSETS, PathError, capacitance_error, crossings,
                                     edge_plan, figures, measure, output_pins, read_missed, stage_pins, worst_offset)
from wireladder.verify.sta_paths import timed

DESIGN = CASES / "pair_paths.v"
LINES  = ["aggressor", "victim"]
LENGTH = 5e-3
CELLS  = 10
SIX    = {"sg13g2_inv_2", "sg13g2_buf_8", "sg13g2_nand2_1", "sg13g2_a21oi_1", "sg13g2_mux2_1", "sg13g2_xor2_1"}


@pytest.fixture(scope="module")
def cell(paper_pair_line):
    from wireladder.cascade import read_cell
    return read_cell(paper_pair_line["folder"] / "cell.json")


@pytest.fixture(scope="module")
def spefs(cell, tmp_path_factory):
    folder = tmp_path_factory.mktemp("spef")
    return {name: module_spef(cell, LENGTH, CELLS, module, LIBRARY, folder)
            for name, module in read_design(DESIGN).items()}


# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

def test_every_cell_drives_a_line_and_receives_one():
    found = pairs(DESIGN, LIBRARY, LINES)
    drivers = {p.path[1].cell for p in found}
    receivers = {p.path[2].cell for p in found}
    assert drivers == SIX and receivers == SIX
    assert all({p.line, p.neighbour} == set(LINES) for p in found)


def test_stage_arc_follows_the_ties():
    arcs = read_arcs(LIBRARY)
    assert stage_arc(arcs, "sg13g2_xor2_1", "A", {"B": 1}).sense == "negative_unate"
    assert stage_arc(arcs, "sg13g2_xor2_1", "A", {"B": 0}).sense == "positive_unate"
    assert stage_arc(arcs, "sg13g2_inv_2", "A", {}).when == ""


def test_module_without_a_stage_fails(tmp_path):
    text = DESIGN.read_text().replace("launch_neighbour ", "launch_other ", 1)
    design = tmp_path / "broken.v"
    design.write_text(text)
    with pytest.raises(DesignError, match="no instance launch_neighbour"):
        pairs(design, LIBRARY, LINES)


def test_open_side_input_fails(tmp_path):
    text = DESIGN.read_text().replace(", .B(1'b1), .Y(out_path)", ", .Y(out_path)", 1)
    design = tmp_path / "open.v"
    design.write_text(text)
    with pytest.raises(DesignError, match="pin B of receive is left open"):
        pairs(design, LIBRARY, LINES)


def test_spice_netlist_splits_each_line():
    module = read_design(DESIGN)["pair_buf_8"]
    ports = {"sg13g2_inv_2": ["Y", "A", "VDD", "VSS"], "sg13g2_buf_8": ["X", "A", "VDD", "VSS"],
             "sg13g2_nand2_1": ["Y", "A", "B", "VDD", "VSS"]}
    rows = spice_instances(module, ports, output_pins(LIBRARY), LINES,
                           ("line", ["aggressor_near", "aggressor_far", "victim_near", "victim_far", "0"]))
    assert "Xdrive aggressor_near launched VDD VSS sg13g2_buf_8" in rows
    assert "Xreceive out_path aggressor_far VDD VDD VSS sg13g2_nand2_1" in rows
    assert "Xdrive_neighbour victim_near launched_neighbour VDD VSS sg13g2_inv_2" in rows
    assert rows[-1] == "Xline aggressor_near aggressor_far victim_near victim_far 0 line"


def test_line_with_two_drivers_fails_in_spice():
    module = read_design(DESIGN)["pair_buf_8"]
    module.instances["receive_neighbour"].pins["Y"] = "victim"
    ports = {"sg13g2_inv_2": ["Y", "A", "VDD", "VSS"], "sg13g2_buf_8": ["X", "A", "VDD", "VSS"],
             "sg13g2_nand2_1": ["Y", "A", "B", "VDD", "VSS"]}
    with pytest.raises(DesignError, match="line victim has 2 drivers"):
        spice_instances(module, ports, output_pins(LIBRARY), LINES, ("line", []))


# ----------------------------------------------------------------------------
# Coupling factor in OpenSTA (design review R11)
# ----------------------------------------------------------------------------

def test_factor_two_adds_exactly_cm(spefs):
    pair = next(p for p in pairs(DESIGN, LIBRARY, LINES) if p.module == "pair_nand2_1")
    pins = stage_pins(pair, output_pins(LIBRARY))
    written = read_spef(spefs["pair_nand2_1"])
    wire = {}
    for factor in (0.0, 1.0, 2.0, 3.0):
        timing = timed(LIBRARY, DESIGN, "pair_nand2_1", pins, LINES, 0.12, spef=spefs["pair_nand2_1"],
                       factor=factor)
        wire[factor] = {net: timing.nets[net]["wire"] for net in LINES}
    for net in LINES:
        cm = sum(written[net].coupling.values()) * 1e12
        ground = written[net].ground * 1e12
        # report_net prints six decimals of a picofarad
        assert wire[1.0][net] == pytest.approx(ground + cm, abs=2e-6)
        assert wire[2.0][net] - wire[1.0][net] == pytest.approx(cm, abs=2e-6)
        assert wire[0.0][net] == pytest.approx(ground, abs=2e-6)
        assert wire[3.0][net] - wire[1.0][net] == pytest.approx(2 * cm, abs=2e-6)


def test_factor_two_moves_the_arrival(spefs):
    pair = next(p for p in pairs(DESIGN, LIBRARY, LINES) if p.module == "pair_nand2_1")
    pins = stage_pins(pair, output_pins(LIBRARY))
    found = [timed(LIBRARY, DESIGN, "pair_nand2_1", pins, LINES, 0.12, spef=spefs["pair_nand2_1"], factor=f)
             for f in (1.0, 2.0)]
    assert found[1].arrival[("receive/X", "rise")] > 1.1 * found[0].arrival[("receive/X", "rise")]


# ----------------------------------------------------------------------------
# One path by hand
# ----------------------------------------------------------------------------

def pin_capacitance(liberty, cell, pin, edge):
    library = parse_liberty(liberty.read_text())
    group = next(c for c in library.get_groups("cell") if str(c.args[0]).strip('"') == cell)
    found = next(p for p in group.get_groups("pin") if str(p.args[0]).strip('"') == pin)
    return float(found[f"{edge}_capacitance"])


def test_arrival_is_the_sum_of_table_lookups(spefs):
    # The line is lumped here, so each stage delay is one table lookup at its
    # total load and no wire delay enters. With SPEF, OpenSTA's effective
    # capacitance and wire delay have no hand calculation.
    pair = next(p for p in pairs(DESIGN, LIBRARY, LINES) if p.module == "pair_a21oi_1")
    outputs = output_pins(LIBRARY)
    written = read_spef(spefs["pair_a21oi_1"])
    wire = {net: (written[net].ground + sum(written[net].coupling.values())) * 1e12 for net in LINES}
    pins = stage_pins(pair, outputs)
    timing = timed(LIBRARY, DESIGN, "pair_a21oi_1", pins, LINES, 0.12, wire_loads=wire)
    arcs = read_arcs(LIBRARY)
    launch, drive, receive = pair.path
    functions = functions_of(LIBRARY)
    for in_edge in ("rise", "fall"):
        level = 1 if in_edge == "rise" else 0
        levels = chain_levels(pair.path, functions, level)
        edges = ["rise" if v else "fall" for v in levels]
        inputs = [in_edge] + edges[:2]
        loads = [pin_capacitance(LIBRARY, drive.cell, drive.input, edges[0]),
                 wire[pair.line] + pin_capacitance(LIBRARY, receive.cell, receive.input, edges[1]),
                 pin_capacitance(LIBRARY, "sg13g2_inv_2", "A", edges[2])]
        total = 0.0
        for stage, edge, into, load in zip(pair.path, edges, inputs, loads):
            arc = stage_arc(arcs, stage.cell, stage.input, stage.ties)
            slew = timing.slew[(f"{stage.instance}/{stage.input}", into)]
            assert inside(arc.tables[f"cell_{edge}"], slew, load)
            total += bilinear(arc.tables[f"cell_{edge}"], slew, load)
        endpoint = f"{receive.instance}/{outputs[receive.cell]}"
        assert timing.arrival[(endpoint, edges[2])] == pytest.approx(total, rel=0.01, abs=0)


# ----------------------------------------------------------------------------
# Bilinear lookup
# ----------------------------------------------------------------------------

TABLE = Table(np.array([0.1, 0.3, 0.7]), np.array([0.01, 0.05, 0.2]),
              np.array([[1.0, 2.0, 4.0], [1.5, 2.9, 5.5], [2.2, 3.7, 7.1]]))


def test_bilinear_off_grid_in_both_axes():
    u, v = (0.2 - 0.1) / 0.2, (0.03 - 0.01) / 0.04
    by_hand = (1 - u) * (1 - v) * 1.0 + u * (1 - v) * 1.5 + (1 - u) * v * 2.0 + u * v * 2.9
    assert bilinear(TABLE, 0.2, 0.03) == pytest.approx(by_hand, rel=1e-12, abs=0)


def test_bilinear_in_the_last_interval():
    u, v = (0.6 - 0.3) / 0.4, (0.15 - 0.05) / 0.15
    by_hand = (1 - u) * (1 - v) * 2.9 + u * (1 - v) * 3.7 + (1 - u) * v * 5.5 + u * v * 7.1
    assert bilinear(TABLE, 0.6, 0.15) == pytest.approx(by_hand, rel=1e-12, abs=0)


def test_bilinear_on_the_grid_and_the_range():
    assert bilinear(TABLE, 0.7, 0.2) == pytest.approx(7.1, rel=1e-6, abs=0)
    assert bilinear(TABLE, 0.3, 0.01) == pytest.approx(1.5, rel=1e-6, abs=0)
    assert inside(TABLE, 0.7, 0.2) and not inside(TABLE, 0.7001, 0.2) and not inside(TABLE, 0.1, 0.0099)


# ----------------------------------------------------------------------------
# Edges, measures and figures
# ----------------------------------------------------------------------------

def sta_stub(arrivals, slews=None):
    class Stub:
        pass
    stub = Stub()
    stub.arrival = arrivals
    stub.slew = slews or {key: 1.0 for key in arrivals}
    return stub


def test_neighbour_moves_against_and_with_the_path():
    pair = next(p for p in pairs(DESIGN, LIBRARY, LINES) if p.module == "pair_strong")
    functions = functions_of(LIBRARY)
    shape = {"outputs": output_pins(LIBRARY)}
    arrivals = {("drive/Y", "rise"): 1.3, ("drive/Y", "fall"): 2.1,
                ("drive_neighbour/X", "rise"): 0.37, ("drive_neighbour/X", "fall"): 0.34}
    line = chain_levels(pair.path, functions, 0)[1]
    for case, opposite in (("against", True), ("with", False)):
        plan = edge_plan(pair, functions, case, sta_stub(arrivals), shape, 0.0)
        neighbour = chain_levels(pair.beside, functions, plan["neighbour_start"])[1]
        assert (neighbour != line) == opposite
    plan = edge_plan(pair, functions, "against", sta_stub(arrivals), shape, 0.0)
    # path line rises first (nand2_1 after an inverter), the buf_8 neighbour falls
    assert plan["shifts"] == [pytest.approx((1.3 - 0.34) * 1e-9, rel=1e-6, abs=0), pytest.approx((2.1 - 0.37) * 1e-9, rel=1e-6, abs=0)]
    quiet = edge_plan(pair, functions, "quiet", sta_stub(arrivals), shape, 0.0)
    assert quiet["neighbour_moves"] is False


def test_offset_moves_the_neighbour_by_path_slews():
    pair = next(p for p in pairs(DESIGN, LIBRARY, LINES) if p.module == "pair_strong")
    arrivals = {("drive/Y", "rise"): 1.3, ("drive/Y", "fall"): 2.1,
                ("drive_neighbour/X", "rise"): 0.37, ("drive_neighbour/X", "fall"): 0.34}
    # the slower line sets the unit, the path on its first edge and the neighbour on its second
    slews = {("drive/Y", "rise"): 2.8, ("drive/Y", "fall"): 0.2,
             ("drive_neighbour/X", "rise"): 0.4, ("drive_neighbour/X", "fall"): 0.3}
    plan = edge_plan(pair, functions_of(LIBRARY), "with", sta_stub(arrivals, slews),
                     {"outputs": output_pins(LIBRARY)}, -0.5)
    assert plan["shifts"] == [pytest.approx((1.3 - 0.37 - 1.4) * 1e-9, rel=1e-6, abs=0), pytest.approx((2.1 - 0.34 - 0.15) * 1e-9, rel=1e-6, abs=0)]


def synthetic_run(out_final=1.08, line_final=0.0):
    time = np.linspace(0, 20e-9, 20001)
    vdd = 1.08
    vin = np.interp(time, [0, 1.0e-9, 1.2e-9, 10.9e-9, 11.1e-9, 20e-9], [0, 0, vdd, vdd, 0, 0])
    out = np.interp(time, [0, 3.0e-9, 3.4e-9, 14.0e-9, 14.6e-9, 19e-9, 20e-9], [0, 0, vdd, vdd, 0, 0, out_final])
    line = np.interp(time, [0, 2e-9, 3e-9, 12e-9, 13e-9, 19.5e-9, 20e-9], [vdd, vdd, 0, 0, vdd, vdd, line_final])
    table = np.column_stack([time, vin, out, np.zeros_like(time), line, line, line, line])
    vectors = ["in_path", "out_path", "in_neighbour", "victim_near", "victim_far", "aggressor_near", "aggressor_far"]
    plan = {"path_start": 0, "line_start": 1, "out_start": 0, "neighbour_moves": False}
    window = {"full": 0.2e-9, "first": 1.1e-9, "second": 11.0e-9, "stop": 20e-9}
    return table, vectors, plan, window


def test_measure_by_hand():
    table, vectors, plan, window = synthetic_run(out_final=0.0, line_final=1.08)
    found = measure(table, vectors, plan, window, 1.08, 0.5)
    assert found["rise"] == pytest.approx(3.2e-9 - 1.1e-9, rel=1e-6, abs=0)
    assert found["fall"] == pytest.approx(14.3e-9 - 11.0e-9, rel=1e-6, abs=0)


def test_unsettled_line_just_past_the_bound_fails():
    table, vectors, plan, window = synthetic_run(out_final=0.0, line_final=1.08 * 0.979)
    with pytest.raises(PathError, match="victim_far ends the window"):
        measure(table, vectors, plan, window, 1.08, 0.5)
    table, vectors, plan, window = synthetic_run(out_final=0.0, line_final=1.08 * 0.981)
    measure(table, vectors, plan, window, 1.08, 0.5)


def test_missing_output_edge_fails():
    table, vectors, plan, window = synthetic_run(out_final=0.0, line_final=1.08)
    table[:, 2] = 0.0
    with pytest.raises(PathError, match="output 0 times"):
        measure(table, vectors, plan, window, 1.08, 0.5)


def test_crossings_of_a_glitch_are_all_found():
    time = np.linspace(0, 4, 401)
    value = np.interp(time, [0, 1, 2, 3, 4], [0, 1, 0, 1, 1])
    assert crossings(time, value, 0.5, True) == [pytest.approx(0.5, rel=1e-6, abs=0), pytest.approx(2.5, rel=1e-6, abs=0)]
    assert crossings(time, value, 0.5, False) == [pytest.approx(1.5, rel=1e-6, abs=0)]


def row(module, case, sta, spice, offset=0.0, fall=None):
    return {"module": module, "case": case, "factor": {"rise": 1.0, "fall": 1.0}, "offset": offset,
            "opensta": {"rise": sta, "fall": sta if fall is None else fall}, "ngspice": {"rise": spice, "fall": spice}}


def test_figures_take_the_worst_path_in_either_order():
    rows = []
    for case in NEIGHBOUR_CASES:
        rows += [row("a", case, 1.05, 1.0), row("b", case, 0.8, 1.0), row("pair_strong", case, 0.9, 1.0)]
    for order in (rows, rows[::-1]):
        found = figures(order)
        assert found["quiet_error_pct"] == pytest.approx(20.0, rel=1e-6, abs=0)
        assert found["against_rise_error_pct"] == pytest.approx(20.0, rel=1e-6, abs=0)
        assert found["strong_against_error_pct"] == pytest.approx(10.0, rel=1e-6, abs=0)
        assert found["strong_against_fast_pct"] == pytest.approx(10.0, rel=1e-6, abs=0)


def test_most_optimistic_against_in_either_order():
    rows = [row("pair_strong", c, 1.02, 1.0) for c in NEIGHBOUR_CASES]
    rows += [row("a", "against", 1.09, 1.0, fall=0.97), row("b", "against", 0.95, 1.0, fall=1.08)]
    for order in (1, -1):
        found = figures(rows[::order])
        assert found["against_optimistic_pct"] == pytest.approx(5.0, rel=1e-6, abs=0)
        assert found["against_error_pct"] == pytest.approx(9.0, rel=1e-6, abs=0)
    every = [row("pair_strong", c, 1.02, 1.0) for c in NEIGHBOUR_CASES] + [row("a", "against", 1.04, 1.0)]
    assert figures(every)["against_optimistic_pct"] == pytest.approx(-2.0, rel=1e-6, abs=0)


def test_strong_fast_figure_is_negative_when_opensta_is_slower():
    rows = [row("a", c, 1.0, 1.0) for c in NEIGHBOUR_CASES] + [row("pair_strong", c, 1.05, 1.0)
                                                               for c in NEIGHBOUR_CASES]
    assert figures(rows)["strong_against_fast_pct"] == pytest.approx(-5.0, rel=1e-6, abs=0)


def test_figures_without_pair_strong_fail():
    with pytest.raises(PathError, match="pair_strong was not run"):
        figures([row("a", c, 1.0, 1.0) for c in NEIGHBOUR_CASES])


def test_worst_offset_in_either_order():
    against = [row("a", "against", 1.0, 1.1, -0.5), row("a", "against", 1.0, 1.3, 0.0)]
    with_path = [row("a", "with", 1.0, 0.7, -0.5), row("a", "with", 1.0, 0.9, 0.0)]
    for order in (1, -1):
        assert worst_offset(against[::order])["ngspice"]["rise"] == 1.3
        assert worst_offset(with_path[::order])["ngspice"]["fall"] == 0.7
        assert worst_offset(with_path[::order])["offset"]["fall"] == -0.5
    assert 0.0 in OFFSETS and min(OFFSETS) < 0.0 < max(OFFSETS)


def test_spef_capacitance_against_the_cell(paper_pair_line, cell):
    assert capacitance_error(paper_pair_line["folder"] / "line.spef", cell, LENGTH) < 1e-6
    bent = dict(cell, shunt=dict(cell["shunt"], Cm=cell["shunt"]["Cm"] * 1.01))
    assert capacitance_error(paper_pair_line["folder"] / "line.spef", bent, LENGTH) > 0.1


def test_spef_without_a_net_fails(paper_pair_line, cell, tmp_path):
    text = (paper_pair_line["folder"] / "line.spef").read_text()
    spef = tmp_path / "one.spef"
    spef.write_text(text[:text.index("*D_NET victim")])
    with pytest.raises(Exception, match="victim"):
        capacitance_error(spef, cell, LENGTH)


def test_stage_load_just_past_its_table_fails():
    from wireladder.verify.paths import Setting, table_misses
    setting = Setting(LIBRARY, DESIGN, None, None, None)
    found = [p for p in pairs(DESIGN, LIBRARY, LINES) if p.module == "pair_inv_2"]
    pair = found[0]
    slews = {(f"{s.instance}/{s.input}", e): 0.2 for s in pair.path for e in ("rise", "fall")}
    for load, expected in ((0.8, 0), (0.8001, 1)):
        stub = sta_stub({}, slews)
        stub.nets = {pair.line: {"total": load}}
        misses = table_misses(setting, found, {pair.module: {"timings": {("against", "rise"): stub}}})
        assert len(misses) == expected, misses
    slews[("receive/B1", "fall")] = 8.0001
    stub.nets = {pair.line: {"total": 0.3}}
    misses = table_misses(setting, found, {pair.module: {"timings": {"quiet": stub}}})
    assert "pair_inv_2 quiet: receive (sg13g2_a21oi_1) at slew 8.0001" in misses[0]


# ----------------------------------------------------------------------------
# Pairings listed as misses in signoff/pending
# ----------------------------------------------------------------------------

def missed_rows(value):
    rows = []
    for case in NEIGHBOUR_CASES:
        rows += [row("a", case, 1.05, 1.0), row("pair_strong", case, 1.02, 1.0)]
    rows.append(row("b", "against", 1.0 + value, 1.0))
    rows += [row("b", c, 1.01, 1.0) for c in ("quiet", "with")]
    return rows


def test_listed_miss_is_printed_apart_and_kept_out_of_its_row():
    for order in (1, -1):
        found = figures(missed_rows(0.1945)[::order], {("b", "against")})
        assert found["missed_b_against_error_pct"] == pytest.approx(19.45, rel=1e-9, abs=0)
        assert found["against_error_pct"] == pytest.approx(5.0, rel=1e-9, abs=0)
    assert figures(missed_rows(0.1945))["against_error_pct"] == pytest.approx(19.45, rel=1e-9, abs=0)


def test_listed_miss_that_meets_the_limit_fails():
    assert figures(missed_rows(0.1001), {("b", "against")})["missed_b_against_error_pct"] > 10.0
    with pytest.raises(PathError, match="now meets the limit"):
        figures(missed_rows(0.0999), {("b", "against")})
    with pytest.raises(PathError, match="was not run"):
        figures(missed_rows(0.2), {("c", "against")})


PENDING_HEAD = "# pending\nplan:paths:spare  a row of another kind\nplan:other:a:with  2 %\n"


def test_missed_rows_of_pending_read(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text(PENDING_HEAD + "plan:paths:a:with     factor -1 is 11.66 % slower on the fall\n")
    assert read_missed(pending, {"a"}) == {("a", "with")}
    pending.write_text(PENDING_HEAD)
    assert read_missed(pending, {"a"}) == set()


def test_bad_missed_rows_fail(tmp_path):
    with pytest.raises(PathError, match="missing"):
        read_missed(tmp_path / "none", {"a"})
    pending = tmp_path / "pending"
    for text, message in (("plan:paths:z:against  12.1 %", "z is not a module"),
                          ("plan:paths:a:sideways  12.1 %", "names case 'sideways'"),
                          ("plan:paths:a:with  slower on the fall", "gives no error in %"),
                          ("plan:paths:a:with", "is not plan:paths:MODULE:CASE")):
        pending.write_text(PENDING_HEAD + text + "\n")
        with pytest.raises(PathError, match=message):
            read_missed(pending, {"a"})


def test_committed_pending_reads():
    read_missed(ROOT / "signoff" / "pending", set(read_design(DESIGN)))
