# Energy bench against the kit's cells (src/gravel/study/energy.py)
import math
import shutil

import pytest

from conftest import ROOT
from gravel.study import energy
from gravel.study.energy import Arc, Bench, EnergyError, Pair

CASES = ROOT / "tests" / "cases" / "energy"
SWITCHES = CASES / "switch_cells.spice"
VDD = 1.2
RON = 2e3
ROFF = 1e12
C_IN = 5e-15
C_LOAD = energy.LOAD_FF * 1e-15


def inverter(state):
    return 1 - state["A"]


SWITCH_PAIRS = (Pair("SWINV", "SWINV_WIDE", ("A",), inverter),)


@pytest.fixture(scope="module")
def ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")


def bench(folder, pairs=SWITCH_PAIRS, **options):
    return Bench(folder, None, [SWITCHES], VDD, slew_cell=pairs[0].cell, pairs=pairs, **options)


def inverter_arc():
    return energy.arcs(SWITCH_PAIRS[0])[0]


# Hand cases in ngspice

def test_plain_capacitor_energy_is_c_vdd_squared(tmp_path, ngspice):
    values = bench(tmp_path).arc("SWINV", inverter_arc(), 40.0, energy.LOAD_FF, "1x")
    print(f"supply {-VDD * values['q_vdd_fall']:.4g} J, input {-VDD * values['q_a_rise']:.4g} J")
    assert -VDD * values["q_vdd_fall"] == pytest.approx(C_LOAD * VDD ** 2, rel=0.05)
    assert -VDD * values["q_a_rise"] == pytest.approx(C_IN * VDD ** 2, rel=0.05)
    total, taken = energy.arc_energy(values, inverter_arc(), ("A",), VDD)
    assert total == pytest.approx((C_LOAD + C_IN) * VDD ** 2 / 2, rel=0.05)
    assert taken == pytest.approx(C_IN * VDD ** 2 / 2, rel=0.05)


def test_switch_delay_is_0p69_rc(tmp_path, ngspice):
    values = bench(tmp_path).arc("SWINV", inverter_arc(), 40.0, energy.LOAD_FF, "1x")
    for edge in ("rise", "fall"):
        assert values[f"delay_{edge}"] == pytest.approx(math.log(2) * RON * C_LOAD, rel=0.05)
        assert values[f"slew_out_{edge}"] == pytest.approx(math.log(4) * RON * C_LOAD, rel=0.05)


def test_switch_leakage_is_vdd_squared_over_roff(tmp_path, ngspice):
    assert bench(tmp_path).leakage("SWINV") == pytest.approx(VDD ** 2 / ROFF, rel=0.01)


def test_whole_bench_on_switch_cells(tmp_path, ngspice, capsys):
    figures, share, misses = bench(tmp_path).run("hand case")
    out = capsys.readouterr().out
    printed = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert float(printed["input_slew_ps"]) == pytest.approx(math.log(4) * RON * C_LOAD * 1e12, rel=0.05)
    assert printed["slew_iterations"] == "2"
    assert printed["cells_below_kit_pct"] == "100.0"
    assert figures["SWINV"].own_fj == pytest.approx(C_IN * VDD ** 2 / 2 * 1e15, rel=0.05)
    assert figures["SWINV_WIDE"].own_fj == pytest.approx(2 * C_IN * VDD ** 2 / 2 * 1e15, rel=0.05)
    assert figures["SWINV"].delay_heavy_ps == pytest.approx(3 * figures["SWINV"].delay_ps, rel=0.05)
    assert (share, misses) == (100.0, [])


def test_kit_cell_below_is_printed_as_a_miss(tmp_path, ngspice, capsys):
    pairs = (Pair("SWINV_WIDE", "SWINV", ("A",), inverter),)
    _, share, misses = bench(tmp_path, pairs=pairs).run("hand case")
    out = capsys.readouterr().out
    assert share == 0.0
    assert [miss[0] for miss in misses] == ["SWINV_WIDE"]
    assert "cells_below_kit_pct = 0.0" in out
    assert "miss: SWINV_WIDE at" in out


def test_nand2_side_states_in_ngspice(tmp_path, ngspice):
    pair = Pair("SWNAND2", "SWINV", ("A", "B"), lambda s: 1 - (s["A"] & s["B"]))
    run = bench(tmp_path, pairs=(pair,))
    for arc in energy.arcs(pair):
        values = run.arc("SWNAND2", arc, 40.0, energy.LOAD_FF, "1x")
        assert -VDD * values["q_vdd_fall"] == pytest.approx(C_LOAD * VDD ** 2, rel=0.05)
        total, _ = energy.arc_energy(values, arc, pair.inputs, VDD)
        assert total == pytest.approx((C_LOAD + C_IN) * VDD ** 2 / 2, rel=0.05)


# Failures that must stop the bench

def test_failed_measure_in_ngspice_stops(tmp_path, ngspice):
    pair = Pair("SWSTUCK", "SWINV", ("A",), inverter)
    with pytest.raises(EnergyError, match="failed"):
        bench(tmp_path, pairs=(pair,)).arc("SWSTUCK", inverter_arc(), 40.0, energy.LOAD_FF, "1x")


def test_output_that_has_not_settled_stops(tmp_path, ngspice):
    run = bench(tmp_path, window_ns=0.3)
    with pytest.raises(EnergyError, match="not within 1%"):
        run.arc("SWINV", inverter_arc(), 40.0, 3 * energy.LOAD_FF, "3x")


def test_ramp_longer_than_the_window_stops(tmp_path):
    with pytest.raises(EnergyError, match="does not fit"):
        bench(tmp_path, window_ns=0.1).arc("SWINV", inverter_arc(), 40.0, energy.LOAD_FF, "1x")


def test_missing_kit_netlist_stops(tmp_path):
    with pytest.raises(EnergyError, match="missing netlist"):
        Bench(tmp_path, None, [SWITCHES, tmp_path / "sg13g2_inv_1.spice"], VDD, pairs=SWITCH_PAIRS,
              slew_cell="SWINV")


def test_kit_cell_in_no_netlist_stops(tmp_path):
    with pytest.raises(EnergyError, match="no netlist defines sg13g2_inv_1"):
        energy.subckt_ports([SWITCHES], ["SWINV", "sg13g2_inv_1"])


def test_cell_defined_twice_stops(tmp_path):
    with pytest.raises(EnergyError, match="defined twice"):
        energy.subckt_ports([SWITCHES, SWITCHES], ["SWINV"])


def test_ports_follow_the_subcircuit_order():
    ports = energy.subckt_ports([SWITCHES], ["SWINV", "SWINV_WIDE"])
    assert energy.instance_nodes("SWINV", ports["SWINV"], ("A",)) == ["in_a", "out", "vdd", "0"]
    assert energy.instance_nodes("SWINV_WIDE", ports["SWINV_WIDE"], ("A",)) == ["out", "in_a", "vdd", "0"]


def test_unknown_port_stops():
    with pytest.raises(EnergyError, match="Q_N"):
        energy.instance_nodes("DFF", ["Q", "Q_N", "VDD", "VSS"], ())


def test_missing_port_stops():
    with pytest.raises(EnergyError, match="no port B"):
        energy.instance_nodes("INV", ["A", "Y", "VDD", "VSS"], ("A", "B"))


def test_slew_cell_outside_the_pairs_stops(tmp_path):
    with pytest.raises(EnergyError, match="slew cell"):
        Bench(tmp_path, None, [SWITCHES], VDD, pairs=SWITCH_PAIRS, slew_cell="SWNAND2")


# Logs

def test_good_log_gives_its_values():
    values = energy.parse_results((CASES / "good.log").read_text(), ["q_vdd_rise", "delay_rise"], "good.log")
    assert values == {"q_vdd_rise": 1.74557e-16, "delay_rise": 7.59262e-11}


@pytest.mark.parametrize("case, message", [
    ("failed_measure.log", "failed"),
    ("garbled_value.log", "not a number"),
    ("missing_value.log", "no value for delay_rise"),
    ("aborted_run.log", "Timestep too small"),
])
def test_bad_log_stops(case, message):
    with pytest.raises(EnergyError, match=message):
        energy.parse_results((CASES / case).read_text(), ["q_vdd_rise", "delay_rise"], case)


def test_result_without_value_stops():
    with pytest.raises(EnergyError, match="cannot parse"):
        energy.parse_results("RESULT q_vdd_rise \n", ["q_vdd_rise"], "log")


def test_result_given_twice_stops():
    with pytest.raises(EnergyError, match="twice"):
        energy.parse_results("RESULT x 1\nRESULT x 2\n", ["x"], "log")


def test_result_not_finite_stops():
    with pytest.raises(EnergyError, match="nan"):
        energy.parse_results("RESULT x nan\n", ["x"], "log")


# Slew fixed point

def test_fixed_point_of_a_hand_case():
    value, count = energy.fixed_point(lambda s: 0.5 * s + 10, 30.0, 0.05, 8)
    assert value == pytest.approx(20.0, abs=0.05)
    assert count == 8


def test_fixed_point_one_iteration_past_the_limit_fails():
    with pytest.raises(EnergyError, match="after 7 iterations"):
        energy.fixed_point(lambda s: 0.5 * s + 10, 30.0, 0.05, 7)


def test_fixed_point_on_the_tolerance_converges_and_just_past_it_does_not():
    assert energy.fixed_point(lambda s: s + 0.5, 20.0, 0.5, 1) == (20.5, 1)
    with pytest.raises(EnergyError, match="no fixed point within 0.5 after 1 iterations"):
        energy.fixed_point(lambda s: s + 0.5 + 1e-6, 20.0, 0.5, 1)


def test_fixed_point_that_oscillates_fails_by_count():
    with pytest.raises(EnergyError, match="after 12 iterations"):
        energy.fixed_point(lambda s: 70.0 - s, 30.0, 0.05, 12)


@pytest.mark.parametrize("result", [float("nan"), -1.0, 0.0])
def test_fixed_point_with_a_bad_measure_stops(result):
    with pytest.raises(EnergyError, match="iteration 1 gave"):
        energy.fixed_point(lambda s: result, 30.0, 0.05, 12)


# Share below the kit

def test_share_below_with_values_in_both_orders():
    assert energy.share_below([("X", 1.0, "K", 2.0)]) == (100.0, [])
    assert energy.share_below([("X", 2.0, "K", 1.0)]) == (0.0, [("X", 2.0, "K", 1.0)])
    forward = [("X", 1.0, "K", 2.0), ("Y", 3.0, "L", 2.0)]
    assert energy.share_below(forward) == (50.0, [("Y", 3.0, "L", 2.0)])
    assert energy.share_below(forward[::-1]) == (50.0, [("Y", 3.0, "L", 2.0)])


def test_share_just_past_the_50_percent_line():
    pairs = [("X", 1.0, "K", 2.0), ("Y", 3.0, "L", 2.0), ("Z", 2.0 - 1e-9, "M", 2.0)]
    assert energy.share_below(pairs)[0] == pytest.approx(200 / 3)
    pairs[2] = ("Z", 2.0, "M", 2.0)
    share, misses = energy.share_below(pairs)
    assert share == pytest.approx(100 / 3)
    assert [miss[0] for miss in misses] == ["Y", "Z"]


@pytest.mark.parametrize("bad", [0.0, -1.0, float("nan")])
def test_share_with_a_bad_energy_stops(bad):
    with pytest.raises(EnergyError, match="not a positive number"):
        energy.share_below([("X", bad, "K", 2.0)])
    with pytest.raises(EnergyError, match="not a positive number"):
        energy.share_below([("X", 1.0, "K", bad)])


def test_share_of_no_pair_stops():
    with pytest.raises(EnergyError, match="no pair"):
        energy.share_below([])


# Arcs, averages and worst cases

def test_aoi21_arcs_take_every_side_state():
    pair = energy.PAIRS[2]
    found = {}
    for arc in energy.arcs(pair):
        found.setdefault(arc.pin, []).append(dict(arc.side))
        assert arc.inverting
    assert found == {"A1": [{"A2": 1, "B1": 0}], "A2": [{"A1": 1, "B1": 0}],
                     "B1": [{"A1": 0, "A2": 0}, {"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}]}


def test_nand2_arcs_hold_the_other_input_high():
    assert [(arc.pin, arc.side) for arc in energy.arcs(energy.PAIRS[1])] == [
        ("A", (("B", 1),)), ("B", (("A", 1),))]


def test_pin_that_never_switches_the_output_stops():
    pair = Pair("BUF", "KIT", ("A", "B"), lambda s: s["A"])
    with pytest.raises(EnergyError, match="never lets B switch"):
        energy.arcs(pair)


def test_pin_mean_weights_each_pin_once():
    arcs = [(Arc("A", (("B", 0),), True), 1.0), (Arc("A", (("B", 1),), True), 3.0),
            (Arc("B", (("A", 0),), True), 6.0)]
    assert energy.pin_mean(arcs) == pytest.approx(4.0)
    assert energy.pin_mean(arcs[::-1]) == pytest.approx(4.0)


def test_delay_worst_in_both_orders():
    assert energy.delay_summary([10.0, 30.0, 20.0]) == (20.0, 30.0)
    assert energy.delay_summary([30.0, 10.0, 20.0]) == (20.0, 30.0)


@pytest.mark.parametrize("delays", [[], [10.0, -1.0], [10.0, float("nan")]])
def test_bad_delays_stop(delays):
    with pytest.raises(EnergyError):
        energy.delay_summary(delays)


def test_arc_energy_counts_the_pin_on_its_rise_and_high_side_inputs():
    arc = Arc("A", (("B", 1), ("C", 0)), True)
    values = {"q_vdd_rise": -1e-15, "q_vdd_fall": -10e-15, "q_a_rise": -2e-15, "q_a_fall": 2e-15,
              "q_b_rise": -0.5e-15, "q_b_fall": 0.2e-15, "q_c_rise": 1e-15, "q_c_fall": -1e-15}
    total, taken = energy.arc_energy(values, arc, ("A", "B", "C"), 1.0)
    assert taken == pytest.approx((2e-15 + 0.3e-15) / 2)
    assert total == pytest.approx((11e-15 + 2.3e-15) / 2)


def test_arc_energy_that_is_not_positive_stops():
    values = {"q_vdd_rise": 0.0, "q_vdd_fall": 0.0, "q_a_rise": 0.0, "q_a_fall": 0.0}
    with pytest.raises(EnergyError, match="not positive"):
        energy.arc_energy(values, Arc("A", (), True), ("A",), 1.2)


def test_leakage_counts_high_inputs_and_refuses_a_negative_state():
    values = {"i_vdd_s0": -10e-12, "i_a_s0": 1e-12, "i_vdd_s1": -20e-12, "i_a_s1": -5e-12}
    assert energy.leakage_power(values, ("A",), 1.0) == pytest.approx((10e-12 + 25e-12) / 2)
    values["i_vdd_s1"] = 20e-12
    with pytest.raises(EnergyError, match="not positive"):
        energy.leakage_power(values, ("A",), 1.0)


# Command line

def test_command_outside_signoff_stops(monkeypatch, capsys):
    for name in ("SIGNOFF_VDD", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert energy.main([]) == 1
    assert "SIGNOFF_VDD is not set" in capsys.readouterr().err


def test_command_with_a_garbled_supply_stops(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2V")
    assert energy.main([]) == 1
    assert "not a number" in capsys.readouterr().err


# Input wiring beside the energy

def test_input_wiring_is_the_mean_of_each_pins_capacitance():
    value = energy.input_wiring([CASES / "wiring.spice"], "TWO", ("A", "B"))
    print(f"input wiring {value * 1e15:.3f} fF")
    assert value == pytest.approx((3e-15 + 0.5e-15) / 2)


@pytest.mark.parametrize("inputs, expected", [(("A",), 3e-15), (("B",), 0.5e-15)])
def test_input_wiring_of_each_pin_alone(inputs, expected):
    assert energy.input_wiring([CASES / "wiring.spice"], "TWO", inputs) == pytest.approx(expected)


def test_input_wiring_of_a_missing_cell_fails():
    with pytest.raises(EnergyError, match="no netlist defines THREE"):
        energy.input_wiring([CASES / "wiring.spice"], "THREE", ("A",))


def test_input_wiring_with_a_garbled_capacitor_fails():
    with pytest.raises(EnergyError, match="cannot read the capacitor"):
        energy.input_wiring([CASES / "wiring.spice"], "BROKEN", ("A",))
