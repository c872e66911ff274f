# Energy bench against the kit's cells (src/gravel/study/energy.py)
import math
import shutil

import pytest

from conftest import ROOT
from gravel.study import energy
from gravel.study.energy import Arc, Bench, Constraint, EnergyError, Figures, FlopFigures, Pair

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
    return Bench(folder, None, [SWITCHES], VDD, slew_cell=pairs[0].cell, pairs=pairs, flops=(), **options)


def inverter_arc():
    return energy.arcs(SWITCH_PAIRS[0])[0]


# Hand cases in ngspice

def test_plain_capacitor_energy_is_c_vdd_squared(tmp_path, ngspice):
    values = bench(tmp_path).arc("SWINV", inverter_arc(), 40.0, energy.LOAD_FF, "1x")
    print(f"supply {-VDD * values['q_vdd_fall']:.4g} J, input {-VDD * values['q_a_rise']:.4g} J")
    assert -VDD * values["q_vdd_fall"] == pytest.approx(C_LOAD * VDD ** 2, rel=0.05, abs=0)
    assert -VDD * values["q_a_rise"] == pytest.approx(C_IN * VDD ** 2, rel=0.05, abs=0)
    total, taken = energy.arc_energy(values, inverter_arc(), ("A",), VDD)
    assert total == pytest.approx((C_LOAD + C_IN) * VDD ** 2 / 2, rel=0.05, abs=0)
    assert taken == pytest.approx(C_IN * VDD ** 2 / 2, rel=0.05, abs=0)


def test_switch_delay_is_0p69_rc(tmp_path, ngspice):
    values = bench(tmp_path).arc("SWINV", inverter_arc(), 40.0, energy.LOAD_FF, "1x")
    for edge in ("rise", "fall"):
        assert values[f"delay_{edge}"] == pytest.approx(math.log(2) * RON * C_LOAD, rel=0.05, abs=0)
        assert values[f"slew_out_{edge}"] == pytest.approx(math.log(4) * RON * C_LOAD, rel=0.05, abs=0)


def test_switch_leakage_is_vdd_squared_over_roff(tmp_path, ngspice):
    assert bench(tmp_path).leakage("SWINV") == pytest.approx(VDD ** 2 / ROFF, rel=0.01, abs=0)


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
        assert -VDD * values["q_vdd_fall"] == pytest.approx(C_LOAD * VDD ** 2, rel=0.05, abs=0)
        total, _ = energy.arc_energy(values, arc, pair.inputs, VDD)
        assert total == pytest.approx((C_LOAD + C_IN) * VDD ** 2 / 2, rel=0.05, abs=0)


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
    assert taken == pytest.approx((2e-15 + 0.3e-15) / 2, rel=1e-6, abs=0)
    assert total == pytest.approx((11e-15 + 2.3e-15) / 2, rel=1e-6, abs=0)


def test_arc_energy_that_is_not_positive_stops():
    values = {"q_vdd_rise": 0.0, "q_vdd_fall": 0.0, "q_a_rise": 0.0, "q_a_fall": 0.0}
    with pytest.raises(EnergyError, match="not positive"):
        energy.arc_energy(values, Arc("A", (), True), ("A",), 1.2)


def test_leakage_counts_high_inputs_and_refuses_a_negative_state():
    values = {"i_vdd_s0": -10e-12, "i_a_s0": 1e-12, "i_vdd_s1": -20e-12, "i_a_s1": -5e-12}
    assert energy.leakage_power(values, ("A",), 1.0) == pytest.approx((10e-12 + 25e-12) / 2, rel=1e-6, abs=0)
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
    assert value == pytest.approx((3e-15 + 0.5e-15) / 2, rel=1e-6, abs=0)


@pytest.mark.parametrize("inputs, expected", [(("A",), 3e-15), (("B",), 0.5e-15)])
def test_input_wiring_of_each_pin_alone(inputs, expected):
    assert energy.input_wiring([CASES / "wiring.spice"], "TWO", inputs) == pytest.approx(expected, rel=1e-6, abs=0)


def test_input_wiring_of_a_missing_cell_fails():
    with pytest.raises(EnergyError, match="no netlist defines THREE"):
        energy.input_wiring([CASES / "wiring.spice"], "THREE", ("A",))


def test_input_wiring_with_a_garbled_capacitor_fails():
    with pytest.raises(EnergyError, match="cannot read the capacitor"):
        energy.input_wiring([CASES / "wiring.spice"], "BROKEN", ("A",))


# Flip-flop: recorded runs of DFFR_X1 from the bench at typ_1p20V_25C

FLOP = energy.FLOPS[0]


def sequence_values(case="flop_sequence.log"):
    _, names = energy.sequence_deck("DFFR_X1", ["CLK", "D", "RESET_B", "Q", "VDD", "VSS"], FLOP, VDD, 53.69,
                                    energy.LOAD_FF, None, [])
    return energy.parse_results((CASES / case).read_text(), names, case)


def trial_values(case):
    return energy.parse_results((CASES / case).read_text(), ["out_start", "out_end", "delay"], case,
                                may_fail=("delay",))


def test_recorded_sequence_leaves_q_where_the_model_puts_it():
    energy.check_states(sequence_values(), energy.sequence_states(), VDD, "flop_sequence.log")


def test_idle_clock_energy_is_the_mean_over_both_stored_levels():
    values = sequence_values()
    states = energy.sequence_states()
    mean, by_q = energy.idle_clock_energy(values, states, VDD)
    for stored, (rise, fall) in energy.IDLE.items():
        hand = -VDD * (values[f"q_vdd_{rise}"] + values[f"q_vdd_{fall}"] + values[f"q_clk_{rise}"])
        print(f"idle clock energy at Q = {stored}: {by_q[stored] * 1e15:.4f} fJ, from charge {hand * 1e15:.4f} fJ")
        assert by_q[stored] == pytest.approx(hand, rel=1e-6, abs=0)
    assert by_q[0] != pytest.approx(by_q[1], rel=1e-6, abs=0)
    assert mean == pytest.approx((by_q[0] + by_q[1]) / 2, rel=1e-6, abs=0)


def test_idle_clock_mean_does_not_depend_on_which_level_costs_more():
    values = sequence_values()
    states = energy.sequence_states()
    mean, by_q = energy.idle_clock_energy(values, states, VDD)
    swapped = dict(values)
    for first, second in zip(energy.IDLE[0], energy.IDLE[1]):
        for source in ("vdd", "clk", "d", "reset_b"):
            swapped[f"q_{source}_{first}"], swapped[f"q_{source}_{second}"] = (
                values[f"q_{source}_{second}"], values[f"q_{source}_{first}"])
    mean_swapped, by_q_swapped = energy.idle_clock_energy(swapped, states, VDD)
    assert by_q_swapped[0] == pytest.approx(by_q[1], rel=1e-6, abs=0) and by_q_swapped[1] == pytest.approx(by_q[0], rel=1e-6, abs=0)
    assert mean_swapped == pytest.approx(mean, rel=1e-6, abs=0)


def test_idle_clock_refuses_a_window_where_d_is_not_q():
    states = energy.sequence_states()
    levels, stored = states["idle1_clock_rise"]
    states["idle1_clock_rise"] = ({**levels, "D": 0}, stored)
    with pytest.raises(EnergyError, match="does not hold D and Q at 1"):
        energy.idle_clock_energy(sequence_values(), states, VDD)


def test_cycle_energy_is_the_mean_of_a_q_rise_and_a_q_fall():
    values = sequence_values()
    mean, by_edge = energy.cycle_energy(values, energy.sequence_states(), VDD)
    up = sum(-VDD * (values[f"q_vdd_{name}"] + values[f"q_d_{name}"])
             for name in ("up_data", "up_clock_rise", "up_clock_fall"))
    up += -VDD * values["q_clk_up_clock_rise"]
    down = -VDD * (values["q_vdd_down_data"] + values["q_vdd_down_clock_rise"] + values["q_clk_down_clock_rise"]
                   + values["q_vdd_down_clock_fall"])
    print(f"cycle energy {by_edge['rise'] * 1e15:.4f} fJ with Q rising, {by_edge['fall'] * 1e15:.4f} fJ falling")
    assert by_edge["rise"] == pytest.approx(up, rel=1e-6, abs=0)
    assert by_edge["fall"] == pytest.approx(down, rel=1e-6, abs=0)
    assert mean == pytest.approx((up + down) / 2, rel=1e-6, abs=0)


def test_idle_clock_energy_agrees_with_pin_capacitance_and_supply_charge():
    values = sequence_values()
    idle, _ = energy.idle_clock_energy(values, energy.sequence_states(), VDD)
    clock = energy.clock_capacitance(values, VDD)
    supply = [-(values[f"q_vdd_{rise}"] + values[f"q_vdd_{fall}"]) for rise, fall in energy.IDLE.values()]
    hand = clock * VDD ** 2 + VDD * sum(supply) / 2
    print(f"idle clock energy {idle * 1e15:.4f} fJ, C_clk {clock * 1e15:.4f} fF, hand {hand * 1e15:.4f} fJ")
    assert energy.idle_clock_hand(values, clock, VDD) == pytest.approx(hand, rel=1e-6, abs=0)
    energy.check_hand("DFFR_X1", idle, hand)
    for wrong in (2 * idle, idle / 2):
        with pytest.raises(EnergyError, match="hand value"):
            energy.check_hand("DFFR_X1", wrong, hand)


@pytest.mark.parametrize("share, passes", [(1.09, True), (1.11, False), (0.91, True), (0.89, False)])
def test_hand_check_just_past_its_tolerance(share, passes):
    if passes:
        energy.check_hand("X", share * 10e-15, 10e-15)
    else:
        with pytest.raises(EnergyError, match="not within 10 %"):
            energy.check_hand("X", share * 10e-15, 10e-15)


def test_pin_capacitance_of_d_in_both_clock_phases():
    values = sequence_values()
    low = energy.charge_over_swing(values, "D", "up_data", "down_data", VDD)
    high = energy.charge_over_swing(values, "D", "high_data_rise", "high_data_fall", VDD)
    print(f"D {low * 1e15:.3f} fF with CLK low, {high * 1e15:.3f} fF with CLK high")
    assert low == pytest.approx((-values["q_d_up_data"] + values["q_d_down_data"]) / 2 / VDD, rel=1e-6, abs=0)
    assert low > 3 * high


def test_pin_capacitance_with_charge_of_the_wrong_sign_stops():
    values = dict(sequence_values())
    values["q_d_down_data"] = -values["q_d_down_data"]
    with pytest.raises(EnergyError, match="not both positive"):
        energy.charge_over_swing(values, "D", "up_data", "down_data", VDD)


def test_q_that_did_not_settle_stops():
    values = dict(sequence_values())
    values["out_up_clock_rise"] = 0.95 * VDD
    with pytest.raises(EnergyError, match="end of up_clock_rise"):
        energy.check_states(values, energy.sequence_states(), VDD, "case")


# Flip-flop among the compared cells

def gate_figures(cell, total):
    return Figures(cell, total, 1.0, 1.0, 0.3, 30.0, 90.0, 95.0, 200.0, 210.0)


def flop_figures(cell, cycle):
    return FlopFigures(cell, {}, 20.0, {0: 21.0, 1: 19.0}, 20.0, cycle, {"rise": cycle + 5, "fall": cycle - 5},
                       {}, 1.8, {}, {})


@pytest.mark.parametrize("factor, share", [(1.001, 75.0), (0.999, 100.0)])
def test_flip_flop_counts_among_four_cells_by_its_cycle_energy(factor, share):
    figures = {}
    for pair in energy.PAIRS:
        figures[pair.cell] = gate_figures(pair.cell, 12.0)
        figures[pair.kit] = gate_figures(pair.kit, 14.0)
    flops = {FLOP.kit: flop_figures(FLOP.kit, 69.0), FLOP.cell: flop_figures(FLOP.cell, factor * 69.0)}
    rows = energy.compared(energy.PAIRS, figures, energy.FLOPS, flops)
    assert [row[0] for row in rows] == ["INV_X1", "NAND2_X1", "AOI21_X1", "DFFR_X1"]
    found, misses = energy.share_below(rows)
    assert found == pytest.approx(share)
    assert [miss[0] for miss in misses] == ([] if factor < 1 else ["DFFR_X1"])


def test_report_prints_both_cells_their_ratio_and_the_idle_clock_ratio():
    flops = {FLOP.cell: flop_figures(FLOP.cell, 51.0), FLOP.kit: flop_figures(FLOP.kit, 69.0)}
    for item, scale in ((flops[FLOP.cell], 1.0), (flops[FLOP.kit], 1.25)):
        item.delay_ps = {(edge, tag): scale * 300.0 for edge in ("rise", "fall") for tag in ("1x", "3x")}
        item.idle_fj = scale * 20.0
        item.data_ff = {"clk_low": scale * 7.0, "clk_high": scale * 1.6}
        item.leakage_pw = {state: scale * 150.0 for state in energy.reachable_states()}
        item.constraint_ps = {constraint.name: scale * 40.0 for constraint in energy.CONSTRAINTS}
    lines = energy.flop_report(FLOP, flops, energy.LOAD_FF, VDD, energy.WINDOW_NS)
    printed = dict(line.split(" = ") for line in lines if " = " in line)
    assert printed["DFFR_X1_idle_clock_ratio"] == "0.8000"
    assert printed["DFFR_X1_cycle_fJ"] == "51.0000" and printed["sg13g2_dfrbp_1_cycle_fJ"] == "69.0000"
    assert printed["sg13g2_dfrbp_1_setup_rise_ps"] == "50.00"
    table = [line for line in lines if line.startswith("  idle_clock_fJ")]
    assert table and table[0].split()[1:] == ["20.0000", "25.0000", "0.800"]
    assert any("Q_N, left unloaded" in line for line in lines)
    assert all(" = " not in line for line in lines if line.startswith("definition"))


# Flip-flop setup and hold rule on recorded trials (DFFR_X1, hold with D rising)

HOLD_RISE = Constraint("hold", True)


def early():
    return trial_values("flop_trial_early.log")["delay"]


def test_trial_within_the_push_out_passes():
    values = trial_values("flop_trial_passing.log")
    print(f"CLK to Q {values['delay'] / early():.4f} times its early value")
    assert energy.trial_passes(values, HOLD_RISE, early(), VDD, "passing")


def test_trial_just_past_the_push_out_fails():
    values = trial_values("flop_trial_pushed_out.log")
    print(f"CLK to Q {values['delay'] / early():.4f} times its early value")
    assert 1.10 < values["delay"] / early() < 1.101
    assert not energy.trial_passes(values, HOLD_RISE, early(), VDD, "pushed out")


def test_trial_where_q_ends_wrong_fails_with_its_failed_measure():
    values = trial_values("flop_trial_q_wrong.log")
    assert values["delay"] is None
    assert not energy.trial_passes(values, HOLD_RISE, early(), VDD, "q wrong")


@pytest.mark.parametrize("share, passes", [(0.09, True), (0.11, False)])
def test_trial_q_just_past_a_tenth_of_its_rail(share, passes):
    values = {"out_start": VDD, "out_end": share * VDD, "delay": early()}
    assert energy.trial_passes(values, HOLD_RISE, early(), VDD, "case") is passes


def test_trial_that_ends_right_without_a_clk_to_q_stops():
    values = {"out_start": VDD, "out_end": 0.0, "delay": None}
    with pytest.raises(EnergyError, match="never crossed"):
        energy.trial_passes(values, HOLD_RISE, early(), VDD, "case")


def test_trial_that_did_not_start_from_the_opposite_level_stops():
    values = {"out_start": 0.0, "out_end": 0.0, "delay": early()}
    with pytest.raises(EnergyError, match="before the tested CLK rise"):
        energy.trial_passes(values, HOLD_RISE, early(), VDD, "case")


def test_failed_clk_to_q_stops_a_run_that_does_not_expect_it():
    with pytest.raises(EnergyError, match="failed"):
        energy.parse_results((CASES / "flop_trial_q_wrong.log").read_text(), ["out_start", "out_end", "delay"],
                             "flop_trial_q_wrong.log")


def test_recorded_hold_search_gives_the_least_passing_time():
    # Each recorded trial time with its outcome, from the DFFR_X1 run
    outcomes = {0.0: False, 8.0: False, 24.0: False, 56.0: False, 120.0: True}

    def trial(time):
        picoseconds = round(time * 1e12, 3)
        if picoseconds in outcomes:
            return outcomes[picoseconds]
        return picoseconds >= 65.0

    found = energy.least_passing(trial, energy.GUESS["hold"])
    assert found.value * 1e12 == pytest.approx(65.0)
    assert (found.value - found.failing) * 1e12 <= 1.0


@pytest.mark.parametrize("constraint, start, target", [
    (Constraint("setup", True), 0, 1), (Constraint("setup", False), 1, 0),
    (Constraint("hold", True), 1, 0), (Constraint("hold", False), 0, 1)])
def test_each_trial_starts_q_opposite_to_where_it_must_end(constraint, start, target):
    assert (constraint.start, constraint.target) == (start, target)


def test_trial_outside_the_bench_stops():
    ports = ["CLK", "D", "RESET_B", "Q", "VDD", "VSS"]
    with pytest.raises(EnergyError, match="outside the bench"):
        energy.trial_deck("DFFR_X1", ports, FLOP, HOLD_RISE, 3000.0, VDD, 53.69, energy.LOAD_FF, None, [])
    energy.trial_deck("DFFR_X1", ports, FLOP, HOLD_RISE, 500.0, VDD, 53.69, energy.LOAD_FF, None, [])


# Flip-flop leakage

def test_leakage_walk_holds_every_state_with_a_defined_q_once():
    slots, states = energy.leakage_schedule()
    assert len(slots) == len(states) == 12
    assert set(states) == energy.reachable_states()
    assert all(stored == 0 for levels, stored in states.values() if not levels["RESET_B"])


def test_clk_rise_while_reset_is_low_keeps_q_at_zero():
    states = energy.flop_states([(("D", 1),), (("CLK", 1),), (("RESET_B", 1),)])
    assert [stored for _, stored in states] == [0, 0, 0]
    states = energy.flop_states([(("RESET_B", 1),), (("D", 1),), (("CLK", 1),), (("RESET_B", 0),)])
    assert [stored for _, stored in states] == [0, 0, 1, 0]


def leakage_values(current):
    _, states = energy.leakage_schedule()
    values = {}
    for name in states:
        values.update({f"i_vdd_{name}": -current, f"i_clk_{name}": 0.0, f"i_d_{name}": 0.0,
                       f"i_reset_b_{name}": 0.0})
    return values, states


def test_leakage_counts_the_drivers_of_high_inputs():
    values, states = leakage_values(100e-12)
    values["i_clk_clk1_d1_reset_b1_q1"] = -10e-12
    values["i_d_clk1_d0_reset_b1_q1"] = -10e-12
    powers = energy.flop_leakage(values, states, VDD)
    assert powers["clk1_d1_reset_b1_q1"] == pytest.approx(VDD * 110e-12, rel=1e-6, abs=0)
    assert powers["clk1_d0_reset_b1_q1"] == pytest.approx(VDD * 100e-12, rel=1e-6, abs=0)


def test_leakage_walk_that_misses_a_state_stops():
    values, states = leakage_values(100e-12)
    del states["clk0_d1_reset_b1_q1"]
    with pytest.raises(EnergyError, match="misses clk0_d1_reset_b1_q1"):
        energy.flop_leakage(values, states, VDD)


def test_leakage_that_is_not_positive_stops():
    values, states = leakage_values(100e-12)
    values["i_vdd_clk0_d0_reset_b1_q1"] = 1e-12
    with pytest.raises(EnergyError, match="clk0_d0_reset_b1_q1 is not positive"):
        energy.flop_leakage(values, states, VDD)


def test_walk_raw_gives_cell_nodes_at_the_last_point_of_a_state():
    names, rows = energy.read_raw(CASES / "walk.raw")
    assert energy.settled_nodes(names, rows, 1.5e-5) == {"out": 1.199, "x_dut.m": 1.1}
    assert energy.settled_nodes(names, rows, 2e-5) == {"out": 0.0, "x_dut.m": 1.19}


def test_walk_raw_with_a_value_missing_stops():
    with pytest.raises(EnergyError, match="whole rows"):
        energy.read_raw(CASES / "walk_short.raw")


def test_missing_walk_raw_stops(tmp_path):
    with pytest.raises(EnergyError, match="missing raw file"):
        energy.read_raw(tmp_path / "walk.raw")


def test_leakage_deck_starts_each_copy_from_its_own_nodes():
    ports = ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"]
    seeds = [("clk0_d0_reset_b1_q1", {"CLK": 0, "D": 0, "RESET_B": 1}, {"x_dut.net5": 1.2, "out": 1.2})]
    text, names = energy.state_leakage_deck("sg13g2_dfrbp_1", ports, FLOP, VDD, None, [], seeds)
    assert "x_0 out_0 open_q_n_0 in_clk_0 in_d_0 in_reset_b_0 vdd_0 0 sg13g2_dfrbp_1" in text
    assert ".nodeset v(out_0)=1.2 v(x_0.net5)=1.2" in text
    assert "v_reset_b_0 in_reset_b_0 0 dc 1.2" in text
    assert names == ["i_vdd_clk0_d0_reset_b1_q1", "i_clk_clk0_d0_reset_b1_q1", "i_d_clk0_d0_reset_b1_q1",
                     "i_reset_b_clk0_d0_reset_b1_q1", "out_clk0_d0_reset_b1_q1"]


# Flip-flop inputs that must stop the bench

def test_missing_flip_flop_netlist_stops(tmp_path):
    with pytest.raises(EnergyError, match="no netlist defines DFFR_X1, sg13g2_dfrbp_1"):
        Bench(tmp_path, None, [SWITCHES], VDD, pairs=SWITCH_PAIRS, slew_cell="SWINV")


def test_failed_measure_in_a_flip_flop_log_stops():
    with pytest.raises(EnergyError, match="delay_fall"):
        sequence_values("flop_sequence_failed_measure.log")


def test_unparsed_line_in_a_flip_flop_log_stops():
    with pytest.raises(EnergyError, match="cannot parse 'RESULT q_vdd_up_data'"):
        sequence_values("flop_sequence_unparsed.log")


def test_flip_flop_ports_leave_q_n_unloaded_and_allow_a_cell_without_it():
    kit = energy.instance_nodes("sg13g2_dfrbp_1", ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"],
                                energy.FLOP_INPUTS, output="Q", unloaded=("Q_N",))
    assert kit == ["out", "open_q_n", "in_clk", "in_d", "in_reset_b", "vdd", "0"]
    ours = energy.instance_nodes("DFFR_X1", ["CLK", "D", "RESET_B", "Q", "VDD", "VSS"], energy.FLOP_INPUTS,
                                 output="Q", unloaded=("Q_N",))
    assert ours == ["in_clk", "in_d", "in_reset_b", "out", "vdd", "0"]
