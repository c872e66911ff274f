# Characteriser tests
import math
import re
import subprocess
from types import SimpleNamespace

import pytest

from conftest import ROOT, extracted_netlist
from gravel.char import combinational, decks, measure, pool
from gravel.char.combinational import Arc, CharError
from gravel.char.decks import DeckError
from gravel.char.measure import MeasureError
from gravel.char.pool import RunError, Task
from gravel.library import recipe
from gravel.template import load_template
from gravel.writers import liberty, verilog

CASES = ROOT / "tests" / "cases" / "char"
LIBS = sorted((ROOT / "lib").glob("gravel_*.lib"))
TYPICAL = {"name": "typ_1p20V_25C", "process": "tt", "vdd": 1.2, "temp": 25}
VDD = 1.2
R, C, LOAD = 10e3, 10e-15, 1e-15

def exponential(rc, rising=True, stop_constants=12, points=4000, delay=0.0):
    """A step at time delay into an RC, sampled finely."""
    time = [stop_constants * rc * index / points for index in range(points + 1)]
    step = [0.0 if t < delay else VDD for t in time]
    response = [0.0 if t < delay else VDD * (1 - math.exp(-(t - delay) / rc)) for t in time]
    if not rising:
        step = [VDD - value for value in step]
        response = [VDD - value for value in response]
    return measure.Waveform({"time": time, "v(a)": step, "v(y)": response}, "exponential")


# Measurements against hand calculations

@pytest.mark.parametrize("rising", [True, False])
def test_rc_step_delay_is_0_69_rc_and_slew_1_39_rc(rising):
    rc = 100e-12
    wave = exponential(rc, rising, delay=1e-12)
    delay = measure.delay(wave, "v(a)", "v(y)", VDD, 0.0, rising, rising)
    slew = measure.slew(wave, "v(y)", VDD, 0.0, rising)
    print(f"rising {rising}: delay {delay / rc:.4f} RC, slew {slew / rc:.4f} RC")
    assert delay / rc == pytest.approx(math.log(2), rel=0.01)
    assert slew / rc == pytest.approx(math.log(4), rel=0.01)


def test_internal_energy_takes_the_load_off_a_rising_output_only():
    supply, load = 5e-15, 2e-15
    rising = measure.internal_energy(supply, 1e-9, 1e-9, load, VDD, output_rising=True)
    falling = measure.internal_energy(supply, 1e-9, 1e-9, load, VDD, output_rising=False)
    print(f"rising {rising:g} J, falling {falling:g} J")
    assert rising == pytest.approx(supply - 1e-18 - load * VDD ** 2, rel=1e-9, abs=0)
    assert falling == pytest.approx(supply - 1e-18, rel=1e-9, abs=0)


@pytest.mark.parametrize("rise_charge, fall_charge", [(2e-15, 3e-15), (3e-15, 2e-15)])
def test_pin_capacitance_keeps_each_edge_under_its_own_name(rise_charge, fall_charge):
    rise = measure.pin_capacitance(rise_charge * VDD, VDD, rising=True)
    fall = measure.pin_capacitance(-fall_charge * VDD, VDD, rising=False)
    print(f"rise {rise:g} F, fall {fall:g} F")
    assert (rise, fall) == pytest.approx((rise_charge, fall_charge), rel=1e-9, abs=0)


def test_pin_capacitance_refuses_charge_of_the_wrong_sign():
    with pytest.raises(MeasureError, match="no positive capacitance"):
        measure.pin_capacitance(-1e-15, VDD, rising=True)


def test_ramp_spans_the_slew_over_sixty_percent_of_the_swing():
    plan = combinational.run_plan(0.06e-9, 5e-15, "x.txt")
    (t0, _), (t1, _), (t2, _) = plan["points"][:3]
    print(f"ramp {t2 - t1:g} s for a 20 to 80 % slew of 0.06 ns")
    assert t2 - t1 == pytest.approx(0.1e-9, rel=1e-9, abs=0)


# Limits of the settle check, just inside and just past

@pytest.mark.parametrize("share, passes", [(0.0199, True), (0.0201, False)])
def test_settle_check_at_its_limit(share, passes):
    wave = measure.Waveform({"time": [0.0, 1e-9, 2e-9], "v(y)": [VDD * share] * 3}, "flat")
    if passes:
        measure.settled(wave, "v(y)", 0.0, 1.5e-9, combinational.SETTLED_SHARE * VDD)
    else:
        with pytest.raises(MeasureError, match="did not settle"):
            measure.settled(wave, "v(y)", 0.0, 1.5e-9, combinational.SETTLED_SHARE * VDD)


# Garbled and missing input

def test_wrdata_with_an_unparsed_line_fails():
    with pytest.raises(MeasureError, match=r"garbled.txt:3: cannot parse"):
        measure.read_wrdata(CASES / "garbled.txt", ["v(a)", "v(y)"])


def test_wrdata_without_the_vector_fails():
    with pytest.raises(MeasureError, match="header"):
        measure.read_wrdata(CASES / "wrong_vector.txt", ["v(a)", "v(y)"])


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot be read"):
        measure.read_wrdata(tmp_path / "none.txt", ["v(a)"])


def test_output_that_never_crosses_fails():
    wave = measure.Waveform({"time": [0.0, 1e-9], "v(a)": [0.0, VDD], "v(y)": [0.0, 0.1]}, "stuck")
    with pytest.raises(MeasureError, match="does not rise through 0.6"):
        measure.delay(wave, "v(a)", "v(y)", VDD, 0.0, True, True)


def test_window_outside_the_run_fails():
    with pytest.raises(MeasureError, match="not inside the run"):
        measure.integral([0.0, 1.0], [1.0, 1.0], 0.5, 2.0)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(DeckError, match="extracted netlist is missing"):
        decks.header("t", TYPICAL, tmp_path / "INV_X1.spice")


def test_a_corner_with_a_header_file_takes_its_models_from_it(tmp_path):
    (tmp_path / "header.spice").write_text("* typ\n")
    lines = decks.header("t", {"name": "typ", "vdd": 1.2, "header": tmp_path / "header.spice"}, CASES / "rc.spice")
    assert lines[1] == f'.include "{(tmp_path / "header.spice").resolve()}"'
    assert not any(line.startswith((".lib", ".temp")) for line in lines)


def test_a_missing_header_file_fails(tmp_path):
    with pytest.raises(DeckError, match="header file is missing"):
        decks.header("t", {"name": "typ", "vdd": 1.2, "header": tmp_path / "none.spice"}, CASES / "rc.spice")


def test_netlist_without_the_cell_fails():
    with pytest.raises(DeckError, match="has no subcircuit RC"):
        decks.ports(CASES / "no_subckt.spice", "RC")


def test_wrong_kit_fails(tmp_path):
    with pytest.raises(DeckError, match="MOS corner library is missing"):
        decks.model_lines(TYPICAL, kit_root=tmp_path / "nokit")


def test_unknown_process_fails():
    with pytest.raises(DeckError, match="process 'xx'"):
        decks.model_lines({**TYPICAL, "process": "xx"})


def test_ngspice_error_line_fails():
    with pytest.raises(RunError, match="ngspice says"):
        pool.check_log("Circuit: * x\nError: no such vector v(q)\n", "x.sp")


def test_printed_value_that_is_not_a_number_fails():
    with pytest.raises(RunError, match="cannot parse"):
        pool.printed("power_0 = nan(ind)x\n", "x.sp")


def test_printed_name_twice_fails():
    with pytest.raises(RunError, match="prints power_0 twice"):
        pool.printed("power_0 = 1e-12\npower_0 = 2e-12\n", "x.sp")


def test_leakage_of_zero_is_refused():
    context = {"vdd": VDD, "states": [{"A": 0}], "expected": {"y": [False]}, "inputs": ["A"]}
    with pytest.raises(MeasureError, match="not above zero"):
        combinational.measure_leakage("x.sp", "power_0 = 0\ny_0 = 0\n", context)


def test_leakage_state_that_breaks_the_function_is_refused():
    context = {"vdd": VDD, "states": [{"A": 0}], "expected": {"y": [True]}, "inputs": ["A"]}
    with pytest.raises(MeasureError, match="not the function's 1.2 V"):
        combinational.measure_leakage("x.sp", "power_0 = 1e-11\ny_0 = 0.01\n", context)


@pytest.mark.parametrize("share, passes", [(0.099, True), (0.101, False)])
def test_leakage_state_level_at_its_limit(share, passes):
    context = {"vdd": VDD, "states": [{"A": 0}], "expected": {"y": [True]}, "inputs": ["A"]}
    log = f"power_0 = 1e-11\ny_0 = {VDD * (1 - share)}\n"
    if passes:
        assert combinational.measure_leakage("x.sp", log, context) == {"0": 1e-11}
    else:
        with pytest.raises(MeasureError, match="not the function's"):
            combinational.measure_leakage("x.sp", log, context)


@pytest.mark.parametrize("fall, passes", [(-0.999e-15, True), (-1.001e-15, False)])
def test_cycle_energy_at_its_limit(fall, passes):
    row = {"rise": {"energy": 1e-15}, "fall": {"energy": fall}}
    if passes:
        assert combinational.check_cycle(row, 5e-15) > 0
    else:
        with pytest.raises(MeasureError, match="not above zero"):
            combinational.check_cycle(row, 5e-15)


def test_leakage_that_is_not_printed_is_refused():
    context = {"vdd": VDD, "states": [{"A": 0}], "expected": {"y": [False]}, "inputs": ["A"]}
    with pytest.raises(MeasureError, match="prints no power_0"):
        combinational.measure_leakage("x.sp", "y_0 = 0\n", context)


def test_worker_count_below_one_fails():
    with pytest.raises(RunError, match="below 1"):
        pool.worker_count(0)


# ngspice against hand calculations

def rc_deck(tmp_path, slew=1e-12):
    plan = combinational.run_plan(slew, LOAD, "rc.txt")
    deck, vectors = decks.transient("rc", TYPICAL, CASES / "rc.spice", "RC", {"A": None},
                                    [combinational.scaled_points(plan, VDD)])
    (tmp_path / ".spiceinit").write_text(decks.spiceinit())
    text, cpu = pool.run_deck(tmp_path, "rc", deck)
    return plan, measure.read_wrdata(tmp_path / "rc.txt", vectors), cpu


def test_ngspice_rc_gives_0_69_rc_delay_and_c_vdd_squared(tmp_path):
    plan, wave, cpu = rc_deck(tmp_path)
    rc = R * (C + LOAD)
    delay = measure.delay(wave, "v(a)", "v(y)", VDD, plan["rise"], True, True)
    slew = measure.slew(wave, "v(y)", VDD, plan["rise"], True)
    energy = measure.supply_energy(wave, "i(va)", VDD, plan["rise"], plan["fall"])
    charge = measure.delivered_charge(wave, "i(va)", plan["rise"], plan["fall"])
    capacitance = measure.pin_capacitance(charge, VDD, rising=True)
    fall_charge = measure.delivered_charge(wave, "i(va)", plan["fall"], plan["fall"] + plan["half"])
    fall_capacitance = measure.pin_capacitance(fall_charge, VDD, rising=False)
    print(f"delay {delay / rc:.3f} RC, slew {slew / rc:.3f} RC, energy {energy / ((C + LOAD) * VDD ** 2):.4f} C VDD^2, "
          f"capacitance {capacitance * 1e15:.3f} and {fall_capacitance * 1e15:.3f} fF, {cpu:.2f} s CPU")
    assert delay / rc == pytest.approx(math.log(2), rel=0.02)
    assert slew / rc == pytest.approx(math.log(4), rel=0.02)
    assert energy == pytest.approx((C + LOAD) * VDD ** 2, rel=0.05, abs=0)


# Listed miss: until this issue the comparisons below ran with pytest.approx's default
# absolute tolerance of 1e-12, which passes any femtofarad figure. At 1 % the rising edge's
# charge gives 10.874 fF against 11 fF: the trapezoid over the points that ngspice writes
# (maximum step a fifth of the half-period) loses about 1 %.
@pytest.mark.xfail(strict=True, reason="charge over swing of the RC is 1.15 % low on the rising edge, "
                                       "from the trapezoid over ngspice's written points")
def test_ngspice_rc_charge_over_swing_is_c_within_1_percent(tmp_path):
    plan, wave, _ = rc_deck(tmp_path)
    charge = measure.delivered_charge(wave, "i(va)", plan["rise"], plan["fall"])
    capacitance = measure.pin_capacitance(charge, VDD, rising=True)
    fall_charge = measure.delivered_charge(wave, "i(va)", plan["fall"], plan["fall"] + plan["half"])
    fall_capacitance = measure.pin_capacitance(fall_charge, VDD, rising=False)
    print(f"capacitance {capacitance * 1e15:.3f} and {fall_capacitance * 1e15:.3f} fF against {(C + LOAD) * 1e15:g} fF")
    assert capacitance == pytest.approx(C + LOAD, rel=0.01, abs=0)
    assert fall_capacitance == pytest.approx(C + LOAD, rel=0.01, abs=0)


def test_ngspice_ramp_has_the_index_slew(tmp_path):
    plan, wave, _ = rc_deck(tmp_path, slew=0.2e-9)
    slew = measure.slew(wave, "v(a)", VDD, plan["rise"], True)
    print(f"input slew {slew * 1e12:.2f} ps for an index of 200 ps")
    assert slew == pytest.approx(0.2e-9, rel=0.01, abs=0)


def test_ngspice_leakage_of_a_resistor_is_v_squared_over_r(tmp_path):
    module = SimpleNamespace(NAME="LEAKY", PINS={"A": "input", "Y": "output"}, FUNCTION={"Y": "A"})
    task = combinational.leakage_task(module, TYPICAL, CASES / "leaky.spice")
    (tmp_path / ".spiceinit").write_text(decks.spiceinit())
    text, _ = pool.run_deck(tmp_path, task.name, task.deck)
    result = combinational.measure_leakage(tmp_path / f"{task.name}.sp", text, task.context)
    print(f"leakage {result} W against {VDD ** 2 / 1e9:g} W")
    assert result == pytest.approx({"0": VDD ** 2 / 1e9, "1": VDD ** 2 / 1e9}, rel=0.01, abs=0)


def test_pool_stops_on_a_failing_deck_and_names_it(tmp_path):
    good = Task("good", "* good\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(a)\nquit\n.endc\n.end\n", "log")
    bad = Task("bad", "* bad\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(nowhere)\nquit\n.endc\n.end\n", "log")
    with pytest.raises(RunError, match=r"bad\.sp"):
        pool.run_all([good, bad], tmp_path, {"log": lambda deck, text, context: text}, "", workers=2)


# Arcs, side states and their conditions

def test_aoi21_has_one_arc_for_each_decisive_side_state():
    found = combinational.arcs(recipe("AOI21_X1"))
    by_pin = {}
    for arc in found:
        by_pin.setdefault(arc.pin, []).append(dict(arc.side))
    print(by_pin)
    assert by_pin["A1"] == [{"A2": 1, "B1": 0}]
    assert by_pin["A2"] == [{"A1": 1, "B1": 0}]
    assert by_pin["B1"] == [{"A1": 0, "A2": 0}, {"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}]
    assert all(not arc.positive for arc in found)


def test_binate_pin_gets_both_senses():
    module = SimpleNamespace(NAME="XOR", PINS={"A": "input", "B": "input", "Y": "output"},
                             FUNCTION={"Y": "(A & !B) | (!A & B)"})
    senses = {(arc.pin, dict(arc.side)["B" if arc.pin == "A" else "A"]): arc.positive
              for arc in combinational.arcs(module)}
    print(senses)
    assert senses == {("A", 0): True, ("A", 1): False, ("B", 0): True, ("B", 1): False}


def test_when_and_sdf_cond_of_a_side_state():
    arc = Arc("Y", "B1", (("A1", 0), ("A2", 1)), False)
    print(combinational.when(arc, [arc, arc]))
    assert combinational.when(arc, [arc, arc]) == ("!A1&A2", "A1 == 1'b0 && A2 == 1'b1")
    assert combinational.when(arc, [arc]) is None


@pytest.mark.parametrize("path", LIBS, ids=lambda path: path.stem)
def test_when_conditions_cover_every_side_state_once(path):
    tables = liberty.timing_tables(path)
    for name in ("INV_X1", "NAND2_X1", "AOI21_X1"):
        module = recipe(name)
        pairs = {}
        for arc in tables[name]:
            pairs.setdefault((arc["output"], arc["pin"]), []).append(arc["when"])
        for (output, pin), conditions in pairs.items():
            missing, doubled, stray = combinational.when_coverage(module, output, pin, conditions)
            print(f"{path.name} {name} {pin} to {output}: {conditions}")
            assert (missing, doubled, stray) == ([], [], [])
        assert {pin for _, pin in pairs} == set(combinational.inputs_of(module))


def test_when_coverage_finds_a_forgotten_state():
    module = recipe("AOI21_X1")
    missing, doubled, stray = combinational.when_coverage(module, "Y", "B1", ["!A1&!A2", "!A1&A2"])
    print(missing, doubled, stray)
    assert missing == ["A1=1 A2=0"] and not doubled and not stray


def test_when_coverage_finds_a_state_taken_twice():
    module = recipe("AOI21_X1")
    missing, doubled, stray = combinational.when_coverage(module, "Y", "B1",
                                                          ["!A1&!A2", "!A1&A2", "A1&!A2", "!A2"])
    print(missing, doubled, stray)
    assert doubled == ["A1=0 A2=0", "A1=1 A2=0"] and not missing


def test_when_coverage_finds_a_condition_where_the_pin_decides_nothing():
    module = recipe("AOI21_X1")
    missing, doubled, stray = combinational.when_coverage(module, "Y", "B1",
                                                          ["!A1&!A2", "!A1&A2", "A1&!A2", "A1&A2"])
    print(missing, doubled, stray)
    assert stray == ["A1=1 A2=1"]


# Assembled results

def synthetic_rows(capacitances):
    """Rows of one arc whose input-rise capacitance runs through the given values."""
    values = iter(capacitances * 100)
    rows = []
    for slew in combinational.SLEWS:
        row = []
        for load in combinational.LOADS:
            row.append({
                "fall": {"delay": 2e-11, "slew": 3e-11, "energy": 1e-15, "capacitance": next(values),
                         "input_edge": "rise"},
                "rise": {"delay": 4e-11, "slew": 5e-11, "energy": 2e-15, "capacitance": 2e-15,
                         "input_edge": "fall"},
            })
        rows.append(row)
    return rows


@pytest.mark.parametrize("order", [(1e-15, 3e-15), (3e-15, 1e-15)])
def test_capacitance_range_takes_least_and_greatest_in_either_order(order):
    module = recipe("INV_X1")
    arc = combinational.arcs(module)[0]
    result = combinational.assemble(module, [arc], {"0": 1e-11, "1": 3e-11}, {arc: synthetic_rows(list(order))})
    pin = result["pins"]["A"]
    print(pin)
    assert pin["rise_range"] == [1e-15, 3e-15]
    assert pin["rise"] == order[0]
    assert result["leakage_mean"] == pytest.approx(2e-11, rel=1e-9, abs=0)


# The Liberty files as written

def characterised(tmp_path):
    module = recipe("INV_X1")
    arc = combinational.arcs(module)[0]
    cell = combinational.assemble(module, [arc], {"0": 1e-11, "1": 3e-11}, {arc: synthetic_rows([1e-15])})
    index = {"slews": list(combinational.SLEWS), "loads": list(combinational.LOADS)}
    data = {corner["name"]: {"index": index, "cells": {"INV_X1": cell}} for corner in liberty.corners()}
    return liberty.write_all([module], tmp_path, load_template(), characterisation=data)


def test_written_tables_keep_rise_and_fall_apart(tmp_path):
    for path in characterised(tmp_path):
        arc = liberty.timing_tables(path)["INV_X1"][0]
        print(f"{path.name}: cell_rise {arc['cell_rise'][0][0]}, cell_fall {arc['cell_fall'][0][0]}")
        assert arc["cell_rise"][0][0] == pytest.approx(0.04)
        assert arc["cell_fall"][0][0] == pytest.approx(0.02)
        assert arc["rise_transition"][0][0] == pytest.approx(0.05)
        assert arc["fall_transition"][0][0] == pytest.approx(0.03)
        text = path.read_text()
        assert "rise_capacitance : 0.001;" in text and "fall_capacitance : 0.002;" in text


def test_characterised_corner_missing_writes_nothing(tmp_path):
    module = recipe("INV_X1")
    with pytest.raises(liberty.LibertyError, match="is not characterised"):
        liberty.write_all([module], tmp_path, load_template(), characterisation={})
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("path", LIBS, ids=lambda path: path.stem)
def test_committed_liberty_thresholds_are_percent(path):
    text = path.read_text()
    for key, value in (("input_threshold_pct_rise", 50), ("output_threshold_pct_fall", 50),
                       ("slew_lower_threshold_pct_rise", 20), ("slew_upper_threshold_pct_fall", 80)):
        assert f"  {key} : {value};" in text


@pytest.mark.parametrize("path", LIBS, ids=lambda path: path.stem)
def test_committed_liberty_reads_back_with_positive_figures(path):
    library = liberty.read(path)
    tables = liberty.timing_tables(path)
    text = path.read_text()
    print(f"{path.name}: {len(library['cells'])} cells")
    for name in ("INV_X1", "NAND2_X1", "AOI21_X1"):
        for arc in tables[name]:
            for table in ("rise_transition", "fall_transition"):
                assert len(arc[table]) == 7 and all(len(row) == 7 for row in arc[table])
                assert min(min(row) for row in arc[table]) > 0
        body = text[text.index(f"cell ({name})"):]
        body = body[:body.index("\n  cell (") if "\n  cell (" in body else len(body)]
        leakage = [float(value) for value in re.findall(r"value : ([-0-9.e]+);", body)]
        capacitance = [float(value) for value in re.findall(r"\n      capacitance : ([-0-9.e]+);", body)]
        print(f"  {name}: leakage {leakage} pW, capacitance {capacitance} pF")
        assert len(leakage) == 2 ** len(combinational.inputs_of(recipe(name)))
        assert min(leakage) > 0 and min(capacitance) > 0


POWER_TABLE = re.compile(r"(rise|fall)_power \((\w+)\) \{\s*values \((.*?)\);", re.DOTALL)


@pytest.mark.parametrize("path", LIBS, ids=lambda path: path.stem)
def test_committed_internal_energy_of_a_cycle_is_positive(path):
    text = path.read_text()
    assert "fall_power may be negative, rise plus fall is not" in text
    groups = re.findall(r"internal_power \(\) \{(.*?)\n      \}", text, flags=re.DOTALL)
    assert groups
    for group in groups:
        tables = {edge: [float(value) for value in re.findall(r"[-0-9.e]+", values)]
                  for edge, _, values in POWER_TABLE.findall(group)}
        assert tables, group
        if len(tables) == 2:
            assert len(tables["rise"]) == len(tables["fall"]) in (7, 49)
            assert min(r + f for r, f in zip(tables["rise"], tables["fall"])) > 0
        else:
            # An edge alone (a flip-flop's edge whose other edge changes Q) draws energy
            (values,) = tables.values()
            assert min(values) > 0


def test_flip_flop_when_conditions_cover_every_state_once():
    """RESET_B to Q by CLK level, and CLK's energy by D, Q and RESET_B, each state once."""
    path = ROOT / "lib" / "gravel_typ_1p20V_25C.lib"
    text = path.read_text()
    body = text[text.index("cell (DFFR_X1)"):]
    clear = [arc["when"] for arc in liberty.cell_timing(path)["DFFR_X1"]
             if arc.get("timing_type") == "clear"]
    levels = [{"CLK": level} for level in (0, 1)]
    tests = [combinational.evaluator(when, "clear when") for when in clear]
    assert [sum(test(state) for test in tests) for state in levels] == [1, 1]
    clock = body[body.index("pin (CLK)"):body.index("pin (D)")]
    whens = re.findall(r'internal_power \(\) \{\s*when : "([^"]+)";', clock)
    tests = [combinational.evaluator(when, "CLK when") for when in whens]
    states = [{"RESET_B": reset, "D": data, "Q": q} for reset in (0, 1) for data in (0, 1) for q in (0, 1)
              if reset or not q]
    assert [sum(test(state) for test in tests) for state in states] == [1] * len(states)


# Verilog specify delays against the typical Liberty

SPECIFY = re.compile(r"^    (?:if \((.*)\) )?\((\w+) => (\w+)\) = \(([-0-9.e]+), ([-0-9.e]+)\);$", re.MULTILINE)


@pytest.mark.parametrize("name", ["INV_X1", "NAND2_X1", "AOI21_X1"])
def test_specify_delays_equal_the_stated_table_entry(name):
    row, column = verilog.SPECIFY_ENTRY
    tables = liberty.timing_tables(verilog.TYPICAL_LIBERTY)[name]
    text = (ROOT / "verilog" / f"{name}.v").read_text()
    found = SPECIFY.findall(text)
    print(f"{name}: {found}")
    assert len(found) == len(tables)
    for condition, pin, output, rise, fall in found:
        arc = next(arc for arc in tables if arc["pin"] == pin and (arc["sdf_cond"] or "") == condition)
        assert float(rise) == arc["cell_rise"][row][column]
        assert float(fall) == arc["cell_fall"][row][column]


def test_specify_entry_is_the_stated_slew_and_load():
    row, column = verilog.SPECIFY_ENTRY
    print(f"slew {combinational.SLEWS[row]:g} s, load {combinational.LOADS[column]:g} F")
    assert combinational.SLEWS[row] == pytest.approx(0.08e-9, rel=1e-9, abs=0)
    assert combinational.LOADS[column] == pytest.approx(5e-15, rel=1e-9, abs=0)


def test_opensta_writes_one_conditional_iopath_for_each_b1_state(tmp_path):
    (tmp_path / "top.v").write_text(
        "module top (a1, a2, b1, y);\n  input a1, a2, b1;\n  output y;\n"
        "  AOI21_X1 u0 (.A1(a1), .A2(a2), .B1(b1), .Y(y));\nendmodule\n")
    (tmp_path / "sdf.tcl").write_text(
        f"read_liberty {verilog.TYPICAL_LIBERTY}\nread_verilog top.v\nlink_design top\n"
        "write_sdf top.sdf\nexit\n")
    result = subprocess.run(["sta", "-no_init", "-exit", "sdf.tcl"], cwd=tmp_path, capture_output=True, text=True)
    print(result.stdout[-500:], result.stderr[-500:])
    assert result.returncode == 0
    sdf = (tmp_path / "top.sdf").read_text()
    conditions = re.findall(r"\(COND (.*?)\n\s*\(IOPATH B1 Y", sdf)
    print(conditions)
    assert sorted(conditions) == ["A1 == 1'b0 && A2 == 1'b0", "A1 == 1'b0 && A2 == 1'b1", "A1 == 1'b1 && A2 == 1'b0"]
    assert len(re.findall(r"IOPATH B1 Y", sdf)) == 3


def test_specify_refuses_a_when_without_sdf_cond():
    arc = {"pin": "A", "output": "Y", "when": "B", "sdf_cond": None, "cell_rise": [[1.0]], "cell_fall": [[1.0]]}
    with pytest.raises(verilog.VerilogError, match="when without an sdf_cond"):
        verilog.specify(recipe("NAND2_X1"), [arc], "x.lib", entry=(0, 0))


@pytest.mark.parametrize("path", LIBS, ids=lambda path: path.stem)
def test_tap_and_fill_are_in_the_library_without_logic(path):
    cells = liberty.read(path)["cells"]
    text = path.read_text()
    for name in ("TAP", "FILL1"):
        body = text[text.index(f"  cell ({name})"):]
        body = body[:body.index("\n  }\n")]
        print(f"{path.name} {name}: {cells[name]}")
        assert cells[name]["pins"] == {} and "dont_use : true;" in body and "dont_touch : true;" in body
        assert ("is_filler_cell : true;" in body) == (name == "FILL1")


# The characteriser's fixed-load energy against the energy bench, written apart from it

@pytest.fixture(scope="module")
def inverter_netlist():
    return extracted_netlist("INV_X1")


def test_fixed_load_energy_agrees_with_the_energy_bench(tmp_path, inverter_netlist):
    from gravel.study import energy

    slew, load = 53.69e-12, energy.LOAD_FF * 1e-15
    (tmp_path / ".spiceinit").write_text(decks.spiceinit())

    # Characteriser: one run at the bench's slew and load, leakage from its own deck
    module = recipe("INV_X1")
    leak_task = combinational.leakage_task(module, TYPICAL, inverter_netlist)
    text, _ = pool.run_deck(tmp_path, leak_task.name, leak_task.deck)
    leakage = combinational.measure_leakage(tmp_path / f"{leak_task.name}.sp", text, leak_task.context)
    plan = combinational.run_plan(slew, load, "inv.txt")
    deck, vectors = decks.transient("inv", TYPICAL, inverter_netlist, "INV_X1", {"A": None},
                                    [combinational.scaled_points(plan, VDD)])
    pool.run_deck(tmp_path, "inv", deck)
    wave = measure.read_wrdata(tmp_path / "inv.txt", vectors)
    context = {"vdd": VDD, "output": "v(y)", "input": "v(a)", "input_current": "i(va)", "positive": False,
               "leak_low": leakage["0"], "leak_high": leakage["1"]}
    edges = dict(combinational.measure_edge(wave, context, plan, start, rising)
                 for start, rising in ((plan["rise"], True), (plan["fall"], False)))
    leak = (leakage["0"] + leakage["1"]) / 2 * plan["half"]
    supply = edges["rise"]["energy"] + edges["fall"]["energy"] + load * VDD ** 2 + 2 * leak
    own_input = edges["fall"]["capacitance"] * VDD ** 2
    characteriser = (supply + own_input) / 2

    # Energy bench: its own deck, measures and arithmetic
    header = tmp_path / "header.spice"
    header.write_text("\n".join(decks.model_lines(TYPICAL) + [".temp 25"]) + "\n")
    pair = next(pair for pair in energy.PAIRS if pair.cell == "INV_X1")
    arc = energy.arcs(pair)[0]
    ports = energy.subckt_ports([inverter_netlist], ["INV_X1"])["INV_X1"]
    text, names = energy.arc_deck("INV_X1", ports, pair.inputs, pair.function, arc, VDD, slew * 1e12,
                                  energy.LOAD_FF, header, [inverter_netlist])
    values = energy.run_deck(tmp_path / "bench.sp", text, names)
    bench, _ = energy.arc_energy(values, arc, pair.inputs, VDD)
    print(f"energy per transition: characteriser {characteriser * 1e15:.4f} fJ, bench {bench * 1e15:.4f} fJ")
    assert characteriser == pytest.approx(bench, rel=0.03, abs=0)


def test_ports_read_across_a_continuation_line():
    ports = decks.ports(CASES / "wrapped.spice", "WRAPPED")
    print(ports)
    assert ports == ["A", "B", "Y", "VDD", "VSS"]


# One ngspice session for many runs

def session_circuit():
    return "\n".join(["* session", "r1 a y 10k", "c1 y 0 10f", "va a 0 pwl(0 0 1n 0 1.01n 1.2)", ".end"]) + "\n"


def test_session_runs_transients_one_after_another(tmp_path):
    (tmp_path / ".spiceinit").write_text(decks.spiceinit())
    with pool.Session(tmp_path, "rc", session_circuit()) as session:
        for stop in ("3n", "4n"):
            session.command(f"tran 1p {stop}")
            printed = session.command("meas tran t50 when v(y)=0.6 rise=1")
            delay = float(re.search(r"t50\s*=\s*(\S+)", printed).group(1)) - 1.005e-9
            print(f"stop {stop}: delay {delay * 1e12:.2f} ps")
            assert delay == pytest.approx(math.log(2) * 10e3 * 10e-15, rel=0.02, abs=0)
            session.command("destroy all")
        cpu = session.close()
    assert cpu > 0
    assert "meas tran" in (tmp_path / "rc.log").read_text()


def test_session_stops_on_an_ngspice_error(tmp_path):
    (tmp_path / ".spiceinit").write_text(decks.spiceinit())
    with pytest.raises(RunError, match="ngspice says"):
        with pool.Session(tmp_path, "rc", session_circuit()) as session:
            session.command("meas tran t50 when v(nowhere)=0.6 rise=1")


def test_session_that_ngspice_leaves_stops(tmp_path):
    (tmp_path / ".spiceinit").write_text(decks.spiceinit())
    with pytest.raises(RunError, match="ngspice ended during command"):
        with pool.Session(tmp_path, "rc", session_circuit()) as session:
            session.command("quit")
