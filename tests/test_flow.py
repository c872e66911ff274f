# The routed block's flow steps and checks (src/gravel/flow, flow/)
import os
import random
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import ROOT
from gravel.flow import checks, genlib
from gravel.flow.checks import FlowError, Component, Def, Row
from gravel.writers.liberty import LibertyError

CASES = ROOT / "tests" / "cases" / "flow"
FIXTURES = ROOT / "tests" / "fixtures" / "flow"
LIBERTY = ROOT / "lib" / "gravel_typ_1p20V_25C.lib"
ROW_CELLS = ["AOI21_X1", "DFFR_X1", "FILL1", "INV_X1", "NAND2_X1", "TAP"]
PINS = checks.row_pins()
SIZES = {"TAP": (1.44, 3.36), "INV_X1": (1.44, 3.36), "NAND2_X1": (1.92, 3.36), "AOI21_X1": (2.4, 3.36),
         "DFFR_X1": (12.96, 3.36), "FILL1": (0.48, 3.36), "GravelSite": (0.48, 3.36)}


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def edited(tmp_path, source, old, new, count=-1):
    """A copy of a case or fixture file with one text replaced, which must be in it."""
    text = Path(source).read_text()
    assert old in text
    path = tmp_path / Path(source).name
    path.write_text(text.replace(old, new, count))
    return path


# The library's row cells

def test_row_cells_are_the_six_recipes():
    assert checks.row_cells() == ROW_CELLS


def test_row_pins_are_the_recipes_pins():
    from gravel.library import recipes
    assert sorted(PINS) == ROW_CELLS
    for module in recipes():
        print(f"{module.NAME}: {PINS[module.NAME]}")
        assert PINS[module.NAME] == module.PINS
    assert PINS["NAND2_X1"] == {"A": "input", "B": "input", "Y": "output"}


# Genlib for abc

def test_genlib_holds_each_combinational_cell_with_its_liberty_area(tmp_path):
    out = tmp_path / "gravel.genlib"
    genlib.write(LIBERTY, out)
    gates = [line for line in out.read_text().splitlines() if line.startswith("GATE")]
    assert gates == ["GATE AOI21_X1 8.064 Y=!((A1 * A2) + B1);",
                     "GATE INV_X1 4.8384 Y=!A;",
                     "GATE NAND2_X1 6.4512 Y=!(A * B);"]


def test_genlib_leaves_out_flip_flops_and_cells_without_output():
    library = {"name": "l", "cells": {
        "FF": {"area": 1.0, "state": {"name": "IQ"}, "pins": {"Q": {"direction": "output", "function": "IQ"}}},
        "TAP": {"area": 1.0, "state": None, "pins": {}},
        "INV": {"area": 2.0, "state": None, "pins": {"A": {"direction": "input", "function": None},
                                                     "Y": {"direction": "output", "function": "!A"}}}}}
    assert genlib.gates(library) == [("INV", 2.0, "Y", "!A")]


def test_genlib_refuses_a_cell_with_two_outputs():
    library = {"name": "l", "cells": {"HA": {"area": 1.0, "state": None, "pins": {
        "S": {"direction": "output", "function": "A"}, "C": {"direction": "output", "function": "A"}}}}}
    with pytest.raises(LibertyError, match="cell HA"):
        genlib.gates(library)


def test_genlib_refuses_a_library_without_a_combinational_cell():
    with pytest.raises(LibertyError, match="no combinational cell"):
        genlib.gates({"name": "l", "cells": {"TAP": {"area": 1.0, "state": None, "pins": {}}}})


def test_genlib_fails_on_a_missing_liberty(tmp_path, capsys):
    assert genlib.main([str(tmp_path / "none.lib"), str(tmp_path / "out.genlib")]) == 1
    assert "cannot be read" in capsys.readouterr().err
    assert not (tmp_path / "out.genlib").exists()


# Synthesised netlist

def test_netlist_counts_each_cell():
    assert checks.synth_cells(CASES / "synth_small.v", PINS) == {"NAND2_X1": 1, "INV_X1": 1, "DFFR_X1": 1}


def test_netlist_reads_an_escaped_net_with_a_comma(tmp_path):
    assert checks.connections(".A(\\n,1 ),\n    .Y(y)") == {"A": "\\n,1", "Y": "y"}
    path = edited(tmp_path, CASES / "synth_small.v", ".A(_0_)", ".A(\\n,1 )")
    assert checks.synth_cells(path, PINS)["INV_X1"] == 1


def test_netlist_takes_a_left_out_output(tmp_path):
    # An output that nothing reads may be left out; only an input floats
    path = edited(tmp_path, CASES / "synth_small.v", "    .B(b),\n    .Y(_0_)\n", "    .B(b)\n")
    assert checks.synth_cells(path, PINS)["NAND2_X1"] == 1


@pytest.mark.parametrize("old, new, says", [
    ("INV_X1 _3_", "sg13g2_inv_1 _3_", "sg13g2_inv_1 is not a gravel cell"),
    ("INV_X1 _3_", "\\$_NOT_ _3_", r"\$_NOT_ is not a gravel cell"),
    ("\\DFFR_X1  _4_", "\\$_DFF_P_  _4_", r"\$_DFF_P_ is not a gravel cell"),
    (".B(b),", ".B(1'b1),", "constant 1'b1"),
    ("endmodule", "endmodule\nmodule other();\nendmodule", "2 modules"),
    ("endmodule", "", "does not end"),
    # Forms yosys 0.69 does not write here, which the check must still read (review K2)
    ("  INV_X1 _3_ (\n    .A(_0_),\n    .Y(_1_)\n  );", "  sg13g2_inv_1 _3_ (.A(_0_), .Y(_1_));",
     "sg13g2_inv_1 is not a gravel cell"),
    ("endmodule", '  \\$scopeinfo #(\n    .TYPE("module")\n  ) _9_ ( );\nendmodule', r"\$scopeinfo is not a gravel cell"),
    ("endmodule", "  always @(posedge clk) y <= a;\nendmodule", "unparsed statement"),
    ("endmodule", "endmodule\n  wire stray", "text after the last statement"),
    # An input pin left out or left empty floats (review L1)
    ("    .B(b),\n", "", "synth_small.v:16: input B of NAND2_X1 _2_ is left out"),
    (".B(b)", ".B()", "input B of NAND2_X1 _2_ is empty"),
    (".B(b)", ".B(  )", "input B of NAND2_X1 _2_ is empty"),
    (".RESET_B(rst_n)", ".RESET_B()", "input RESET_B of DFFR_X1 _4_ is empty"),
    ("    .A(_0_),\n", "", "input A of INV_X1 _3_ is left out"),
    (".B(b)", ".C(b)", "NAND2_X1 _2_ has no pin C"),
    (".B(b)", ".A(b)", "pin A connected twice"),
    ("    .A(a),\n    .B(b),\n    .Y(_0_)\n", "a, b, _0_", "unparsed connection 'a'"),
])
def test_netlist_refuses(tmp_path, old, new, says):
    with pytest.raises(FlowError, match=says):
        checks.synth_cells(edited(tmp_path, CASES / "synth_small.v", old, new), PINS)


def test_netlist_without_instances_fails(tmp_path):
    path = tmp_path / "synth.v"
    path.write_text("module empty(a);\n  input a;\nendmodule\n")
    with pytest.raises(FlowError, match="no cell instance"):
        checks.synth_cells(path, PINS)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FlowError, match="missing netlist"):
        checks.synth_cells(tmp_path / "synth.v", PINS)


# DEF

def test_def_case_reads_rows_and_components():
    layout = checks.read_def(CASES / "two_rows.def")
    assert layout.design == "two_rows" and layout.dbu == 1000
    assert [(r.name, r.y, r.orient, r.count) for r in layout.rows] == [("ROW_0", 0, "N", 34), ("ROW_1", 3360, "FS", 34)]
    assert len(layout.components) == 25
    assert layout.components[2] == Component("u_nand", "NAND2_X1", 2880, 0, "FN")
    assert checks.master_counts(layout) == {"TAP": 4, "INV_X1": 1, "NAND2_X1": 1, "AOI21_X1": 1,
                                            "FILL1": 17, "DFFR_X1": 1}


@pytest.mark.parametrize("old, new, says", [
    ("COMPONENTS 25 ;", "COMPONENTS 26 ;", "COMPONENTS 26 lists 25"),
    ("+ PLACED ( 1440 0 ) N ;", "+ UNPLACED ;", "unplaced or unparsed component"),
    ("+ PLACED ( 1440 0 ) N ;", "+ PLACED ( 1440 0 ) N", "unplaced or unparsed component"),
    ("END DESIGN\n", "", "no END DESIGN"),
    ("ROW ROW_1 GravelSite 0 3360 FS DO 34 BY 1 STEP 480 0 ;",
     "ROW ROW_1 GravelSite 0 3360 FS DO 34 BY 2 STEP 480 3360 ;", "unparsed row"),
    ("TRACKS X", "TRAKS X", "unparsed statement"),
    ("END COMPONENTS\n", "", "COMPONENTS does not end|unplaced or unparsed"),
    ("UNITS DISTANCE MICRONS 1000 ;\n", "", "COMPONENTS before UNITS|no DESIGN or UNITS|unparsed row"),
    ("END DESIGN\n", "END DESIGN\nNETS 0 ;\n", "after END DESIGN"),
])
def test_garbled_def_fails(tmp_path, old, new, says):
    with pytest.raises(FlowError, match=says):
        checks.read_def(edited(tmp_path, CASES / "two_rows.def", old, new, 1))


def test_missing_def_fails(tmp_path):
    with pytest.raises(FlowError, match="missing DEF"):
        checks.read_def(tmp_path / "6_final.def")


# Rows: endcaps, gaps and taps

def test_case_rows_pass_with_their_tap_reach():
    layout = checks.read_def(CASES / "two_rows.def")
    problems, worst = checks.check_rows(layout, SIZES, "TAP", 20)
    assert problems == []
    # DFFR_X1 from 1.44 to 14.40 between taps centred at 0.72 and 15.60: its
    # farthest point is half-way, 7.44 from both centres, plus half a tap
    assert worst == pytest.approx(7.44 + 0.72)


def row_layout(*rows):
    """A Def of rows given as lists of masters placed from x = 0 without gaps."""
    layout = Def("rows", 1000)
    for index, masters in enumerate(rows):
        x = 0
        for n, master in enumerate(masters):
            layout.components.append(Component(f"c{index}_{n}", master, x, index * 3360, "N"))
            x += round(SIZES[master][0] * 1000)
        layout.rows.append(Row(f"ROW_{index}", "GravelSite", 0, index * 3360, "N", x // 480, 480))
    return layout


def test_tap_reach_just_inside_and_just_past_the_latch_up_distance():
    # INV_X1's right edge is 2.88 from the first tap's far edge; the second tap is far off
    layout = row_layout(["TAP", "INV_X1"] + ["FILL1"] * 40 + ["TAP"])
    problems, worst = checks.check_rows(layout, SIZES, "TAP", 2.88)
    assert problems == [] and worst == pytest.approx(2.88)
    problems, _ = checks.check_rows(layout, SIZES, "TAP", 2.87)
    assert len(problems) == 1 and "reaches 2.88 um" in problems[0]


@pytest.mark.parametrize("order", [0, 1])
def test_worst_tap_reach_is_the_greater_in_either_row_order(order):
    near = ["TAP", "INV_X1"] + ["FILL1"] * 40 + ["TAP"]
    far = ["TAP"] + ["FILL1"] * 3 + ["INV_X1"] + ["FILL1"] * 37 + ["TAP"]
    rows = [near, far] if order == 0 else [far, near]
    _, worst = checks.check_rows(row_layout(*rows), SIZES, "TAP", 20)
    # INV_X1 from 2.88 to 4.32 in the far row: 4.32 - 0.72 + 0.72
    assert worst == pytest.approx(4.32)


@pytest.mark.parametrize("order", [0, 1])
def test_nearest_tap_serves_whichever_side_it_is_on(order):
    masters = ["TAP", "INV_X1"] + ["FILL1"] * 30 + ["TAP"]
    if order:
        masters = masters[::-1]
    _, worst = checks.check_rows(row_layout(masters), SIZES, "TAP", 20)
    assert worst == pytest.approx(2.88)


@pytest.mark.parametrize("masters, says", [
    (["FILL1", "TAP", "INV_X1", "TAP"], "starts with FILL1"),
    (["TAP", "INV_X1", "TAP", "FILL1"], "ends with FILL1"),
    (["TAP", "INV_X1", "FILL1"], "ends with FILL1"),
])
def test_row_without_an_endcap_fails(masters, says):
    problems, _ = checks.check_rows(row_layout(masters), SIZES, "TAP", 20)
    assert any(says in p for p in problems), problems


def test_row_with_a_gap_fails():
    layout = row_layout(["TAP", "INV_X1", "FILL1", "TAP"])
    layout.components = [c for c in layout.components if c.master != "FILL1"]
    problems, _ = checks.check_rows(layout, SIZES, "TAP", 20)
    assert problems == ["ROW_0: gap from 2.88 to 3.36"]


def test_row_with_an_overlap_fails():
    layout = row_layout(["TAP", "INV_X1", "FILL1", "TAP"])
    layout.components[2].x -= 480
    problems, _ = checks.check_rows(layout, SIZES, "TAP", 20)
    assert problems == ["ROW_0: c0_2 overlaps at 2.4", "ROW_0: gap from 2.88 to 3.36"]


def test_component_off_every_row_fails():
    layout = row_layout(["TAP", "INV_X1", "TAP"])
    layout.components[1].y = 1000
    with pytest.raises(FlowError, match="in 0 rows"):
        checks.check_rows(layout, SIZES, "TAP", 20)


def test_master_without_lef_size_fails():
    layout = row_layout(["TAP", "INV_X1", "TAP"])
    sizes = {k: v for k, v in SIZES.items() if k != "INV_X1"}
    with pytest.raises(FlowError, match="INV_X1 has no LEF size"):
        checks.check_rows(layout, sizes, "TAP", 20)


def test_lef_sizes_of_the_committed_views():
    sizes = checks.lef_sizes(ROOT / "lef")
    assert sizes == {k: pytest.approx(v) for k, v in SIZES.items()}


def test_lef_without_size_fails(tmp_path):
    (tmp_path / "X.lef").write_text("MACRO X\n  CLASS CORE ;\nEND X\nEND LIBRARY\n")
    with pytest.raises(FlowError, match="MACRO X has no SIZE"):
        checks.lef_sizes(tmp_path)


def test_folder_without_lef_fails(tmp_path):
    with pytest.raises(FlowError, match="no LEF file"):
        checks.lef_sizes(tmp_path)


def test_core_area_of_the_case():
    layout = checks.read_def(CASES / "two_rows.def")
    assert checks.core_area_um2(layout, SIZES) == pytest.approx(2 * 34 * 0.48 * 3.36)


# Router reports

def test_clean_router_log():
    assert checks.read_router_log(FIXTURES / "pnr_clean.log") == {
        "violations": 0, "pins_without_access": 0, "wire_length_um": 4256.0}


def test_router_log_with_violations():
    assert checks.read_router_log(FIXTURES / "pnr_29_violations.log")["violations"] == 29


def edited_log(tmp_path, old, new):
    return edited(tmp_path, FIXTURES / "pnr_clean.log", old, new)


@pytest.mark.parametrize("old, new, says", [
    ("[INFO DRT-0198] Complete detail routing.\n", "", "0 lines"),
    ("[INFO DRT-0198] Complete detail routing.\n",
     "[INFO DRT-0198] Complete detail routing.\n[INFO DRT-0198] Complete detail routing.\n", "2 lines"),
    ("#stdCellPinNoAp        = 0\n", "", "0 lines '#stdCellPinNoAp'"),
    ("#stdCellPinNoAp        = 0\n", "#stdCellPinNoAp        = none\n", "0 lines '#stdCellPinNoAp'"),
    ("[INFO DRT-0199]   Number of violations = ", "[INFO DRT-0199]   Number of violation = ", "no violation count"),
    ("Total wire length = ", "Total wire length: ", "no total wire length"),
    ("[INFO DRT-0198] Complete detail routing.\n",
     "[ERROR DRT-0073] No access point for u_x/A.\n[INFO DRT-0198] Complete detail routing.\n", "ERROR DRT-0073"),
])
def test_router_log_that_does_not_parse_fails(tmp_path, old, new, says):
    with pytest.raises(FlowError, match=says.replace("[", r"\[")):
        checks.read_router_log(edited_log(tmp_path, old, new))


def test_router_log_unaccessed_pins_are_read(tmp_path):
    path = edited_log(tmp_path, "#stdCellPinNoAp        = 0", "#stdCellPinNoAp        = 3")
    assert checks.read_router_log(path)["pins_without_access"] == 3


@pytest.mark.parametrize("counts, final", [((3, 0), 0), ((0, 3), 3)])
def test_router_log_takes_the_last_count_before_the_end(tmp_path, counts, final):
    lines = [f"[INFO DRT-0199]   Number of violations = {n}." for n in counts]
    text = "\n".join(["#stdCellPinNoAp        = 0", *lines, checks.DONE, "Total wire length = 10 um.", ""])
    path = tmp_path / "pnr.log"
    path.write_text(text)
    assert checks.read_router_log(path)["violations"] == final


def test_missing_router_log_fails(tmp_path):
    with pytest.raises(FlowError, match="missing router log"):
        checks.read_router_log(tmp_path / "pnr.log")


def test_router_drc_report_counts_violations(tmp_path):
    assert checks.read_router_drc(FIXTURES / "route_drc_29.rpt") == 29
    empty = tmp_path / "route_drc.rpt"
    empty.write_text("")
    assert checks.read_router_drc(empty) == 0


@pytest.mark.parametrize("old, new", [
    ("bbox = (11.1750, 11.8600)", "bbox = (11.1750 11.8600)"),
    ("violation type: Metal Spacing", "violation: Metal Spacing"),
])
def test_router_drc_report_line_that_does_not_parse_fails(tmp_path, old, new):
    with pytest.raises(FlowError, match="unparsed line"):
        checks.read_router_drc(edited(tmp_path, FIXTURES / "route_drc_29.rpt", old, new, 1))


def test_missing_router_drc_report_fails(tmp_path):
    with pytest.raises(FlowError, match="missing router DRC report"):
        checks.read_router_drc(tmp_path / "route_drc.rpt")


# Antennas

def test_antenna_report_without_a_violation():
    report = checks.read_antenna_report(FIXTURES / "antenna_clean.rpt")
    assert report == {"nets": ["_100_"], "pins": ["_473_/A2 (AOI21_X1)", "_517_/B (NAND2_X1)", "_522_/B (NAND2_X1)"],
                      "violated_nets": [], "violated_pins": []}
    counts = checks.read_antenna_log(FIXTURES / "antenna_clean.log")
    assert counts == {"nets": 0, "pins": 0}
    assert checks.check_antennas(report, counts, 3) == []


def test_antenna_report_with_a_violation():
    report = checks.read_antenna_report(FIXTURES / "antenna_violation.rpt")
    assert report["violated_nets"] == ["_100_"] and len(report["violated_pins"]) == 3
    counts = checks.read_antenna_log(FIXTURES / "antenna_violation.log")
    assert counts == {"nets": 1, "pins": 3}
    assert checks.check_antennas(report, counts, 3) == ["check_antennas finds a violation on 1 nets (_100_)"]


def test_antenna_report_of_a_lef_without_gate_area():
    report = checks.read_antenna_report(FIXTURES / "antenna_no_gate_area.rpt")
    assert report == {"nets": ["_100_"], "pins": [], "violated_nets": [], "violated_pins": []}
    counts = checks.read_antenna_log(FIXTURES / "antenna_no_gate_area.log")
    assert checks.check_antennas(report, counts, 0) == []


@pytest.mark.parametrize("judged", [2, 4])
def test_antenna_gate_pins_one_short_or_one_over_fail(judged):
    report = checks.read_antenna_report(FIXTURES / "antenna_clean.rpt")
    problems = checks.check_antennas(report, {"nets": 0, "pins": 0}, judged)
    assert problems == [f"check_antennas judges 3 gate pins, but the LEF gives {judged} placed input pins a gate area"]


@pytest.mark.parametrize("counts", [{"nets": 0, "pins": 3}, {"nets": 1, "pins": 2}])
def test_antenna_log_that_disagrees_with_the_report_fails(counts):
    report = checks.read_antenna_report(FIXTURES / "antenna_violation.rpt")
    problems = checks.check_antennas(report, counts, 3)
    assert problems[0].startswith("the antenna report has 1 nets and 3 pins with a violation, and its log")


@pytest.mark.parametrize("old, new, count", [
    ("      Required ratio:   20.00 (Gate area) (VIOLATED)", "      Required ratio:   20.00 (Gate area) (VIOLATE)", 1),
    ("    Layer: Via1", "    Layr: Via1", 1),
    ("Partial area ratio:   90.25", "Partial area ratio:   9O.25", 1),
    ("(Cumulative area)", "(Cumulative)", 1),
    ("Net: _100_\n", "", 1),
    ("  Pin:   _473_/A2 (AOI21_X1)\n", "", 1),
])
def test_garbled_antenna_report_fails(tmp_path, old, new, count):
    with pytest.raises(FlowError, match="unparsed line"):
        checks.read_antenna_report(edited(tmp_path, FIXTURES / "antenna_violation.rpt", old, new, count))


def test_empty_antenna_report_fails(tmp_path):
    path = tmp_path / "antenna.rpt"
    path.write_text("\n")
    with pytest.raises(FlowError, match="no net"):
        checks.read_antenna_report(path)


@pytest.mark.parametrize("old, new, says", [
    ("[INFO ANT-0002] Found 1 net violations.\n", "", "0 counts of nets"),
    ("[INFO ANT-0001] Found 3 pin violations.\n", "", "0 counts of pins"),
    ("Found 3 pin violations.", "Found three pin violations.", "0 counts of pins"),
    ("[INFO ANT-0002] Found 1 net violations.\n", "[INFO ANT-0002] Found 1 net violations.\n" * 2, "2 counts of nets"),
    ("[INFO ANT-0002]", "[ERROR ANT-0011] No antenna rule.\n[INFO ANT-0002]", "ERROR ANT-0011"),
])
def test_antenna_log_that_does_not_parse_fails(tmp_path, old, new, says):
    with pytest.raises(FlowError, match=says.replace("[", r"\[")):
        checks.read_antenna_log(edited(tmp_path, FIXTURES / "antenna_violation.log", old, new))


def test_missing_antenna_report_and_log_fail(tmp_path):
    with pytest.raises(FlowError, match="missing antenna report"):
        checks.read_antenna_report(tmp_path / "antenna.rpt")
    with pytest.raises(FlowError, match="missing antenna log"):
        checks.read_antenna_log(tmp_path / "antenna.log")


def test_lef_gate_pins_are_those_with_a_gate_area(tmp_path):
    (tmp_path / "X.lef").write_text(
        "MACRO X\n  SIZE 1 BY 1 ;\n"
        "  PIN A\n    DIRECTION INPUT ;\n    ANTENNAGATEAREA 0.1 LAYER Metal1 ;\n    PORT\n    END\n  END A\n"
        "  PIN B\n    DIRECTION INPUT ;\n    PORT\n    END\n  END B\n"
        "  PIN Y\n    DIRECTION OUTPUT ;\n    ANTENNADIFFAREA 0.3 LAYER Metal1 ;\n    PORT\n    END\n  END Y\n"
        "END X\nEND LIBRARY\n")
    assert checks.lef_gate_pins(tmp_path) == {"X": ["A"]}
    layout = row_layout(["TAP", "INV_X1", "TAP"])
    layout.components[1].master = "X"
    assert checks.placed_gate_pins(layout, {"X": ["A"], "TAP": []}) == 1


def test_lef_gate_pins_name_every_committed_macro():
    assert sorted(checks.lef_gate_pins(ROOT / "lef")) == ROW_CELLS


# The whole routed check on a case folder

def routed_folder(tmp_path, log, report, antenna="antenna_no_gate_area"):
    shutil.copy(CASES / "two_rows.def", tmp_path / "6_final.def")
    shutil.copy(FIXTURES / log, tmp_path / "pnr.log")
    if report:
        shutil.copy(FIXTURES / report, tmp_path / "route_drc.rpt")
    else:
        (tmp_path / "route_drc.rpt").write_text("")
    shutil.copy(FIXTURES / f"{antenna}.rpt", tmp_path / "antenna.rpt")
    shutil.copy(FIXTURES / f"{antenna}.log", tmp_path / "antenna.log")
    return tmp_path


def lef_without_gate_area(tmp_path):
    """The committed LEF less any ANTENNAGATEAREA, as the antenna fixtures were made."""
    folder = tmp_path / "lef"
    folder.mkdir()
    for path in (ROOT / "lef").glob("*.lef"):
        lines = [line for line in path.read_text().splitlines(True) if "ANTENNAGATEAREA" not in line]
        (folder / path.name).write_text("".join(lines))
    return folder


def test_routed_case_passes_with_its_figures(tmp_path):
    problems, figures = checks.routed(routed_folder(tmp_path, "pnr_clean.log", None), lef_without_gate_area(tmp_path))
    assert problems == []
    assert (figures["antenna_nets"], figures["antenna_gate_pins"], figures["antenna_violations"]) == (1, 0, 0)
    assert figures["counts"]["FILL1"] == 17
    core = 2 * 34 * 0.48 * 3.36
    logic = (1.44 + 1.92 + 2.4 + 12.96) * 3.36
    assert figures["utilisation_pct"] == pytest.approx(100 * logic / core)
    assert figures["utilisation_with_taps_pct"] == pytest.approx(100 * (logic + 4 * 1.44 * 3.36) / core)
    assert "wire length 4256 um" in checks.summary(figures)


def test_routed_case_with_violations_fails(tmp_path):
    folder = routed_folder(tmp_path, "pnr_29_violations.log", "route_drc_29.rpt")
    problems, _ = checks.routed(folder, lef_without_gate_area(tmp_path))
    assert problems == ["the detailed router ends with 29 violations"]


def test_routed_log_and_report_that_disagree_fail(tmp_path):
    problems, _ = checks.routed(routed_folder(tmp_path, "pnr_clean.log", "route_drc_29.rpt"),
                                lef_without_gate_area(tmp_path))
    assert problems == ["the router's DRC report lists 29 violations and its log 0"]


def test_routed_case_with_an_antenna_violation_fails(tmp_path):
    # The case's DEF has none of the fixture's three gate pins, so the count differs too
    folder = routed_folder(tmp_path, "pnr_clean.log", None, antenna="antenna_violation")
    problems, figures = checks.routed(folder, lef_without_gate_area(tmp_path))
    assert problems == ["check_antennas finds a violation on 1 nets (_100_)",
                        "check_antennas judges 3 gate pins, but the LEF gives 0 placed input pins a gate area"]
    assert "antenna violations 1 on 1 nets, 3 gate pins judged" in checks.summary(figures)


@pytest.mark.parametrize("name", ["antenna.rpt", "antenna.log"])
def test_routed_case_without_its_antenna_files_fails(tmp_path, name):
    folder = routed_folder(tmp_path, "pnr_clean.log", None)
    (folder / name).unlink()
    with pytest.raises(FlowError, match=f"missing antenna {'report' if name.endswith('rpt') else 'log'}"):
        checks.routed(folder, lef_without_gate_area(tmp_path))


def test_routed_command_fails_on_a_missing_folder(tmp_path, capsys):
    assert checks.main(["routed", str(tmp_path / "none")]) == 1
    assert "missing DEF" in capsys.readouterr().err


# Synthesis of the block, and its function against the RTL

def synthesise(tmp_path, design=None):
    """Run flow/synth.ys as the block stage does, in a folder of its own."""
    for name in ("lib", "flow"):
        (tmp_path / name).symlink_to(ROOT / name)
    block = tmp_path / "build" / "block"
    block.mkdir(parents=True)
    genlib.write(LIBERTY, block / "gravel.genlib")
    script = (ROOT / "flow" / "synth.ys").read_text()
    if design:
        script = script.replace("flow/gravel_block.v", str(design))
    (tmp_path / "synth.ys").write_text(script)
    result = subprocess.run([tool("yosys"), "-q", "-l", str(block / "synth.log"), "synth.ys"],
                            cwd=tmp_path, capture_output=True, text=True)
    return result, block / "synth.v"


def test_block_synthesises_to_gravel_cells_with_every_named_cell(tmp_path):
    result, netlist = synthesise(tmp_path)
    assert result.returncode == 0, result.stderr
    counts = checks.synth_cells(netlist, PINS)
    assert set(counts) == {"AOI21_X1", "DFFR_X1", "INV_X1", "NAND2_X1"}
    assert 200 <= sum(counts.values()) <= 600
    assert counts["DFFR_X1"] == 34
    text = netlist.read_text()
    for instance in ("u_alarm", "u_alarm_inv", "u_carry"):
        assert f" {instance} (" in text or f"\\{instance} (" in text


def test_flip_flop_without_reset_stops_the_block(tmp_path):
    # yosys maps a flip-flop without reset to DFFR_X1 with RESET_B tied to 1'b1,
    # and the library has no tie cell yet, so the netlist check stops it
    design = tmp_path / "no_reset.v"
    rtl = (ROOT / "flow" / "gravel_block.v").read_text()
    old = "    always @(posedge clk or negedge rst_n)\n        if (!rst_n)\n            alarm_q <= 1'b0;\n        else\n"
    assert old in rtl
    design.write_text(rtl.replace(old, "    always @(posedge clk)\n"))
    run = tmp_path / "run"
    run.mkdir()
    result, netlist = synthesise(run, design)
    assert result.returncode == 0, result.stderr
    with pytest.raises(FlowError, match="constant 1'b1; the library has no tie cell"):
        checks.synth_cells(netlist, PINS)


BENCH = """`timescale 1ns/1ps
module bench;
  reg clk = 0, rst_n = 0, en = 0;
  reg [7:0] thr = 0;
  wire [7:0] level_rtl, level_gate;
  wire wrap_rtl, wrap_gate, alarm_rtl, alarm_gate;
  rtl  u_rtl  (.clk(clk), .rst_n(rst_n), .en(en), .thr(thr), .level(level_rtl), .wrap(wrap_rtl), .alarm(alarm_rtl));
  gate u_gate (.clk(clk), .rst_n(rst_n), .en(en), .thr(thr), .level(level_gate), .wrap(wrap_gate), .alarm(alarm_gate));
  integer seed = %(seed)d, cycle, errors = 0, alarms = 0, wraps = 0;
  always #5 clk = ~clk;
  initial begin
    #12 rst_n = 1;
    for (cycle = 0; cycle < %(cycles)d; cycle = cycle + 1) begin
      @(negedge clk);
      // An x or z on a netlist output is an error even where the RTL has the same,
      // because !== takes two x as equal
      if ({level_rtl, wrap_rtl, alarm_rtl} !== {level_gate, wrap_gate, alarm_gate}
          || ^{level_gate, wrap_gate, alarm_gate} === 1'bx) begin
        errors = errors + 1;
        if (errors < 5) $display("cycle %%0d: rtl %%h %%b %%b gate %%h %%b %%b", cycle,
                                 level_rtl, wrap_rtl, alarm_rtl, level_gate, wrap_gate, alarm_gate);
      end
      alarms = alarms + (alarm_rtl === 1'b1);
      wraps = wraps + (wrap_rtl === 1'b1);
      en = ($random(seed) %% 8) != 0;
      if (($random(seed) %% 64) == 0) thr = $random(seed);
      if (cycle == %(reset_at)d) begin rst_n = 0; #3 rst_n = 1; end
    end
    $display("errors %%0d alarms %%0d wraps %%0d", errors, alarms, wraps);
    $finish;
  end
endmodule
"""


def bench(tmp_path, rtl_text, gate_text, cycles=3000):
    """Run the bench on two models of the block; returns its errors, alarms and wraps."""
    rtl = tmp_path / "rtl.v"
    rtl.write_text(rtl_text.replace("module gravel_block", "module rtl"))
    gate = tmp_path / "gate.v"
    gate.write_text(gate_text.replace("module gravel_block", "module gate"))
    source = tmp_path / "bench.v"
    source.write_text(BENCH % {"seed": 8, "cycles": cycles, "reset_at": cycles // 2})
    models = sorted(str(p) for p in (ROOT / "verilog").glob("*.v"))
    simulation = tmp_path / "sim"
    compiled = subprocess.run([tool("iverilog"), "-g2005", "-o", str(simulation), str(source), str(rtl), str(gate),
                               *models], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run([tool("vvp"), "-n", str(simulation)], capture_output=True, text=True, cwd=tmp_path)
    print(run.stdout)
    last = [line for line in run.stdout.splitlines() if line.startswith("errors")]
    assert len(last) == 1, run.stdout + run.stderr
    errors, alarms, wraps = (int(word) for word in last[0].split()[1::2])
    return errors, alarms, wraps


def test_synthesised_block_does_what_the_rtl_does(tmp_path):
    result, netlist = synthesise(tmp_path)
    assert result.returncode == 0, result.stderr
    errors, alarms, wraps = bench(tmp_path, (ROOT / "flow" / "gravel_block.v").read_text(), netlist.read_text())
    assert errors == 0
    # The bench reaches both flags, so the comparison is not of constant outputs
    assert alarms > 0 and wraps > 0


STUB = """module gravel_block (input clk, input rst_n, input en, input [7:0] thr,
                    output [7:0] level, output wrap, output alarm);
  assign level = thr;
  assign wrap = %s;
  assign alarm = en;
endmodule
"""


@pytest.mark.parametrize("value", ["1'bx", "1'bz"])
def test_bench_counts_an_unknown_output_that_both_models_share(tmp_path, value):
    errors, _, wraps = bench(tmp_path, STUB % value, STUB % value, cycles=100)
    assert errors == 100 and wraps == 0


def test_bench_passes_stubs_that_agree_on_known_values(tmp_path):
    errors, alarms, _ = bench(tmp_path, STUB % "1'b0", STUB % "1'b0", cycles=100)
    assert errors == 0 and alarms > 0


def test_floating_gate_input_is_refused_by_the_netlist_check_and_the_bench(tmp_path):
    # u_carry without its B input: yosys check -assert passes it, and the RTL
    # and the netlist both put an x on wrap (review L1)
    design = edited(tmp_path, ROOT / "flow" / "gravel_block.v", ".B(en), ", "")
    run = tmp_path / "run"
    run.mkdir()
    result, netlist = synthesise(run, design)
    assert result.returncode == 0, result.stderr
    with pytest.raises(FlowError, match="input B of NAND2_X1 u_carry is left out"):
        checks.synth_cells(netlist, PINS)
    errors, _, _ = bench(run, design.read_text(), netlist.read_text())
    assert errors > 0


# Supply grid

def test_power_grid_of_the_clean_log():
    assert checks.read_power_grid(FIXTURES / "pnr_clean.log") == ["VDD", "VSS"]


@pytest.mark.parametrize("old, new, says", [
    ("[INFO PSM-0040] All shapes on net VSS are connected.\n", "", "net VSS whole 0 times"),
    ("[INFO PSM-0040] All shapes on net VDD are connected.\n", "", "net VDD whole 0 times"),
    ("[INFO PSM-0040] All shapes on net VDD are connected.\n",
     "[INFO PSM-0040] All shapes on net VDD are connected.\n" * 2, "net VDD whole 2 times"),
    ("[INFO PSM-0040] All shapes on net VSS are connected.\n",
     "[WARNING PSM-0039] Unconnected instance TAP_1/VSS at location (78.000um, 50.400um).\n", "net VSS whole 0"),
])
def test_power_grid_not_found_whole_fails(tmp_path, old, new, says):
    with pytest.raises(FlowError, match=says):
        checks.read_power_grid(edited_log(tmp_path, old, new))


# Utilisation of the floorplan

@pytest.mark.parametrize("value", [None, "", "sixty", "0", "100", "-5"])
def test_place_and_route_refuses_a_missing_or_wrong_utilisation(tmp_path, value):
    from gravel.flow import params
    params.write(tmp_path / "build" / "block" / "params.tcl")
    environment = {key: text for key, text in os.environ.items() if key != "UTILISATION"}
    if value is not None:
        environment["UTILISATION"] = value
    result = subprocess.run([tool("openroad"), "-exit", "-no_init", str(ROOT / "flow" / "pnr.tcl")],
                            cwd=tmp_path, env=environment, capture_output=True, text=True)
    print(result.stdout[-400:], result.stderr[-400:])
    assert result.returncode != 0
    assert f"UTILISATION '{value or ''}' is not a percentage between 0 and 100" in result.stdout + result.stderr


def test_makefile_passes_the_utilisation_to_place_and_route():
    result = subprocess.run(["make", "-n", "block-flow", "UTILISATION=72"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "UTILISATION=72 openroad" in result.stdout
    default = subprocess.run(["make", "-n", "block-flow"], cwd=ROOT, capture_output=True, text=True)
    assert "UTILISATION=60 openroad" in default.stdout


# Stream

def load_stream():
    import importlib.util
    spec = importlib.util.spec_from_file_location("stream", ROOT / "flow" / "stream.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def built_cells(tmp_path_factory):
    from gravel.library import build
    out = tmp_path_factory.mktemp("cells")
    build(out=out)
    return out


def test_stream_places_each_cells_own_gds(tmp_path, built_cells):
    import klayout.db as db
    stream = load_stream()
    out = tmp_path / "two_rows.gds"
    assert stream.stream(CASES / "two_rows.def", out, built_cells / "gds", built_cells / "lef") == "two_rows"
    layout = db.Layout()
    layout.read(str(out))
    top = layout.top_cell()
    children = {layout.cell(i).name for i in top.each_child_cell()}
    assert children == set(ROW_CELLS)

    # Each placed master is its own GDS, layer by layer
    for name in ROW_CELLS:
        source = db.Layout()
        source.read(str(built_cells / "gds" / f"{name}.gds"))
        streamed = layout.cell(name)
        for info in source.layer_infos():
            drawn = db.Region(source.top_cell().begin_shapes_rec(source.layer(info)))
            index = layout.find_layer(info)
            assert index is not None, f"{name}: layer {info} lost"
            placed = db.Region(streamed.begin_shapes_rec(index))
            assert (drawn ^ placed).is_empty(), f"{name}: layer {info} differs"

    # The instances sit where the DEF puts them, in its orientation
    where = {(layout.cell(i.cell_index).name, i.trans.disp.x, i.trans.disp.y, i.trans.is_mirror())
             for i in top.each_inst()}
    assert ("INV_X1", 1440, 0, False) in where
    assert ("DFFR_X1", 1440, 3360 + 3360, True) in where


def test_stream_stops_on_a_master_without_gds(tmp_path, built_cells):
    stream = load_stream()
    gds = tmp_path / "gds"
    shutil.copytree(built_cells / "gds", gds)
    (gds / "FILL1.gds").unlink()
    with pytest.raises(stream.StreamError, match="master FILL1 has no GDS"):
        stream.stream(CASES / "two_rows.def", tmp_path / "out.gds", gds, built_cells / "lef")
    assert not (tmp_path / "out.gds").exists()


def test_stream_stops_on_a_missing_def(tmp_path, built_cells):
    stream = load_stream()
    with pytest.raises(stream.StreamError, match="missing"):
        stream.stream(tmp_path / "none.def", tmp_path / "out.gds", built_cells / "gds", built_cells / "lef")


# Flow parameters from the template and the rule table

@pytest.mark.parametrize("ntap, ptap", [(18.0, 20.0), (20.0, 18.0)])
def test_flow_takes_the_shorter_latch_up_distance_in_either_order(ntap, ptap):
    from types import SimpleNamespace
    from gravel.flow import params
    values = params.figures(rules=SimpleNamespace(latch_up_ntap=ntap, latch_up_ptap=ptap))
    assert values["latch_up_um"] == 18.0


def expected_parameters(template, rules):
    """The Tcl lines that params.py must write, read straight from a template and a rule table."""
    site_width = template.get("site.width")
    values = [
        ("site", template.get("site.name")),
        ("site_width", site_width),
        ("row_height", template.get("height")),
        ("track_pitch", template.get("track_pitch")),
        ("track_x_offset", template.get("pin_tracks.x_offset")),
        ("rail_layer", template.get("rails.layer")),
        ("rail_width", template.get("rails.width")),
        ("tap_cell", template.get("tap.cell")),
        ("tap_width", template.get("tap.sites") * site_width),
        ("latch_up_um", min(rules.values["latch_up_ntap"], rules.values["latch_up_ptap"])),
    ]
    return [f"set gravel({key}) {value:g}" if isinstance(value, float) else f"set gravel({key}) {value}"
            for key, value in values]


def written_parameters(tmp_path, template=None, rules=None):
    from gravel.flow import params
    out = tmp_path / "params.tcl"
    params.write(out, params.figures(template, rules))
    lines = out.read_text().splitlines()
    print("\n".join(lines))
    assert lines[0].startswith("# generated by src/gravel/flow/params.py")
    return lines[1:]


def test_flow_parameters_follow_the_template(tmp_path):
    from gravel.rules import load_rules
    from gravel.template import load_template
    rules = load_rules()
    assert written_parameters(tmp_path) == expected_parameters(load_template(rules=rules), rules)


def test_flow_parameters_follow_a_changed_template_and_rule_table(tmp_path):
    # Every figure differs from the committed files', so a copied figure fails here
    import copy
    from types import MappingProxyType
    from gravel.rules import Rules, load_rules
    from gravel.template import Template, load_template
    template = load_template()
    rules = load_rules()
    data = copy.deepcopy(template.data)
    data["site"].update(name="OtherSite", width=data["site"]["width"] + 0.05)
    data["height"] += 0.35
    data["track_pitch"] += 0.05
    data["pin_tracks"]["x_offset"] += 0.01
    data["rails"].update(layer="Metal2", width=data["rails"]["width"] + 0.02)
    data["tap"].update(cell="OTHER_TAP", sites=data["tap"]["sites"] + 1)
    values = dict(rules.values)
    values.update(latch_up_ntap=values["latch_up_ntap"] + 5, latch_up_ptap=values["latch_up_ntap"] + 3)
    changed = Template(data), Rules(MappingProxyType(values))

    lines = written_parameters(tmp_path, *changed)
    assert lines == expected_parameters(*changed)
    committed = expected_parameters(template, rules)
    assert len(lines) == len(committed)
    for line, old in zip(lines, committed):
        assert line != old
