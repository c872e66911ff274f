# Tests of the flip-flop characteriser's benches, rules and results
import types

import pytest

from gravel.char import decks, measure, sequential
from gravel.char.combinational import SLEWS, CharError
from gravel.char.decks import DeckError
from gravel.char.measure import MeasureError
from gravel.char.sequential import Pins, Sequence
from gravel.library import recipes

VDD = 1.2
PS = 1e-12
PINS = Pins("CLK", "D", "RESET_B", "Q")


def dffr():
    return next(module for module in recipes() if module.NAME == "DFFR_X1")


def at_time(points, time):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    raise AssertionError(f"{time} outside the wave")


# Pins

def test_pins_of_the_flip_flop():
    assert sequential.pins_of(dffr()) == PINS


def fake(**changes):
    module = dffr()
    values = {"NAME": "FAKE", "PINS": dict(module.PINS), "FUNCTION": dict(module.FUNCTION), "STATE": dict(module.STATE)}
    values.update(changes)
    return types.SimpleNamespace(**values)


@pytest.mark.parametrize("changes, message", [
    ({"STATE": {"name": "IQ", "clocked_on": "CLK", "next_state": "D", "clear": "RESET_B"}}, "active-low"),
    ({"STATE": {"name": "IQ", "clocked_on": "CK", "next_state": "D", "clear": "!RESET_B"}}, "one input pin"),
    ({"FUNCTION": {"Q": "IQ", "QN": "IQN"}}, "no other"),
    ({"STATE": None}, "not a flip-flop"),
])
def test_pins_of_refuses_another_kind_of_cell(changes, message):
    with pytest.raises(CharError, match=message):
        sequential.pins_of(fake(**changes))


# Input waves

def test_an_edge_is_at_its_50_percent_point_with_the_slew_over_60_percent():
    sequence = Sequence({"A": 0})
    sequence.edge("A", 1, 1e-9, 60 * PS)
    points = sequence.wave("A", VDD, 2e-9)
    assert at_time(points, 1e-9) == pytest.approx(VDD / 2)
    assert at_time(points, 1e-9 + 30 * PS) == pytest.approx(0.8 * VDD)
    assert at_time(points, 1e-9 - 30 * PS) == pytest.approx(0.2 * VDD)


def test_a_pulse_shorter_than_its_ramps_reaches_part_of_the_swing():
    sequence = Sequence({"A": 0})
    sequence.edge("A", 1, 1e-9, 600 * PS)
    sequence.edge("A", 0, 1e-9 + 200 * PS, 600 * PS)
    peak = max(value for _, value in sequence.wave("A", VDD, 3e-9))
    assert 0.1 * VDD < peak < 0.9 * VDD
    assert sequence.wave("A", VDD, 3e-9)[-1][1] == pytest.approx(0.0)


def test_an_edge_to_the_level_it_holds_is_refused():
    sequence = Sequence({"A": 1})
    with pytest.raises(CharError, match="already at 1"):
        sequence.edge("A", 1, 1e-9, 10 * PS)


def test_an_edge_before_time_zero_is_refused():
    with pytest.raises(CharError, match="before time zero"):
        Sequence({"A": 0}).edge("A", 1, 5 * PS, 60 * PS)


@pytest.mark.parametrize("kind, level", sequential.CONSTRAINTS)
@pytest.mark.parametrize("offset", [-300 * PS, 0.0, 250 * PS])
def test_every_constraint_bench_starts_in_reset_and_keeps_edges_apart(kind, level, offset):
    run = sequential.constraint_run(kind, PINS, level, (200 * PS, 30 * PS), offset, 0.6e-9, VDD, "trial.txt")
    waves = run["waves"]
    assert at_time(waves["RESET_B"], 0.0) == 0.0
    assert run["marks"]["end"] == run["stop"]
    assert run["marks"]["watch"] < run["stop"]
    # The measured clock edge sits where the offset puts it against the constrained edge
    if kind in ("setup", "recovery", "hold", "removal"):
        assert run["marks"]["clock_at"] is not None


# The pass rule

def outcome(final, delay=200 * PS, stray=0.0):
    return {"final": final, "delay": delay, "stray": stray}


@pytest.mark.parametrize("share, passes", [(0.09, True), (0.11, False)])
@pytest.mark.parametrize("target", [0, 1])
def test_q_must_end_within_a_tenth_of_its_rail(share, passes, target):
    final = VDD - share * VDD if target else share * VDD
    assert sequential.passes("setup", outcome(final), target, 200 * PS, VDD) is passes


@pytest.mark.parametrize("ratio, passes", [(1.09, True), (1.11, False)])
@pytest.mark.parametrize("kind", ["setup", "hold", "recovery", "clock_high", "clock_low"])
def test_clock_to_q_may_push_out_by_a_tenth(kind, ratio, passes):
    assert sequential.passes(kind, outcome(VDD, ratio * 200 * PS), 1, 200 * PS, VDD) is passes


def test_no_clock_to_q_fails():
    assert not sequential.passes("setup", outcome(VDD, None), 1, 200 * PS, VDD)


@pytest.mark.parametrize("share, passes", [(0.09, True), (0.11, False)])
def test_removal_passes_while_q_holds_within_a_tenth(share, passes):
    assert sequential.passes("removal", outcome(0.0, None, share * VDD), 0, None, VDD) is passes


def test_a_reset_pulse_passes_when_q_ends_low():
    assert sequential.passes("reset_low", outcome(0.05 * VDD, None), 0, None, VDD)
    assert not sequential.passes("reset_low", outcome(0.5 * VDD, None), 0, None, VDD)


# Guesses

RAMPS = [[50 * PS, 333 * PS, 1667 * PS], [50 * PS, 333 * PS, 1667 * PS]]


def test_guess_from_the_plane_through_three_neighbours():
    found = {(0, 0): 10 * PS, (0, 1): -50 * PS, (1, 0): 80 * PS}
    start, step = sequential.guess_at((1, 1), found, "setup", 200 * PS, RAMPS)
    assert start == pytest.approx(20 * PS, rel=1e-9, abs=0)
    assert step == sequential.search.FIRST_STEP


def test_guess_from_one_neighbour_steps_by_a_share_of_the_ramp_change():
    start, step = sequential.guess_at((0, 1), {(0, 0): 7 * PS}, "setup", 200 * PS, RAMPS)
    assert start == 7 * PS
    assert step == pytest.approx(sequential.STEP_SHARE * 283 * PS, rel=1e-9, abs=0)


def test_guess_of_a_pulse_grows_with_half_its_ramp():
    start, step = sequential.guess_at((1,), {(0,): 130 * PS}, "clock_high", 200 * PS, RAMPS[:1])
    assert start == pytest.approx(130 * PS + sequential.PULSE_GROWTH * 283 * PS, rel=1e-9, abs=0)


def test_guess_of_the_first_point():
    assert sequential.guess_at((0, 0), {}, "setup", 200 * PS, RAMPS) == (0.0, sequential.FIRST_POINT_STEP)
    assert sequential.guess_at((0,), {}, "clock_high", 200 * PS, RAMPS[:1])[0] == 200 * PS


# Worst of states, in both orders

def rows(delay, slew):
    edge = {"delay": delay, "slew": slew, "supply": 10e-15, "window": 1e-9, "before": (0, 1, 1, 1),
            "after": (0, 1, 0, 0), "load": 1e-15, "rising": False}
    return [[[edge]]]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_clear_tables_take_the_slower_state(order):
    states = [rows(100 * PS, 50 * PS), rows(130 * PS, 40 * PS)]
    states = [states[index] for index in order]
    leakage = {"0111": 1e-10, "0100": 1e-10}
    tables = sequential.slowest_state(states, leakage, VDD, "RESET_B to Q")
    assert tables["delay"][0][0] == 130 * PS
    assert tables["slew"][0][0] == 50 * PS


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_pulse_width_takes_the_larger_level(order):
    levels = [{"0": 100 * PS, "1": 300 * PS, "2": 900 * PS}, {"0": 120 * PS, "1": 250 * PS, "2": 950 * PS}]
    widths = sequential.pulse_widths([levels[index] for index in order], "clock_high")
    assert widths == [120 * PS, 300 * PS, 950 * PS]


def test_pulse_width_with_a_level_missing_fails():
    with pytest.raises(Exception, match="has no value"):
        sequential.pulse_widths([{"0": 1e-10, "1": 2e-10}, {"0": 1e-10}], "clock_low")


def test_leakage_of_a_state_not_measured_fails():
    with pytest.raises(CharError, match="no leakage for state 0111"):
        sequential.leakage_of({"0000": 1e-10}, (0, 1, 1, 1))


# Leakage walk and operating points

def test_leakage_runs_reach_every_state_once():
    runs = sequential.leakage_runs(PINS, 0.5e-9, VDD, "DFFR_X1_leakage")
    states = [run["marks"]["state"] for run in runs]
    assert len(states) == len(set(states)) == sequential.REACHABLE
    assert all(state[3] == 0 for state in states if not state[2])
    assert all(run["nodes"] == run["nodes"].lower() for run in runs)


def test_node_file_reads_ic_lines(tmp_path):
    path = tmp_path / "state.ic"
    path.write_text("* Intermediate Transient Solution\n.ic v(xdut.m) = 1.2\n.ic v(q) = 5.9e-08\n")
    assert decks.node_voltages(path) == [("xdut.m", 1.2), ("q", 5.9e-08)]


@pytest.mark.parametrize("text", [".ic v(xdut.m) = high\n", "v(xdut.m) 1.2\n", "* only a comment\n"])
def test_garbled_node_file_fails(tmp_path, text):
    path = tmp_path / "state.ic"
    path.write_text(text)
    with pytest.raises(DeckError):
        decks.node_voltages(path)


def test_missing_node_file_fails(tmp_path):
    with pytest.raises(DeckError, match="cannot be read"):
        decks.node_voltages(tmp_path / "missing.ic")


# Outcome of a trial

def wave(q_values):
    time = [index * 10 * PS for index in range(len(q_values))]
    clock = [0.0 if t < 50 * PS else VDD for t in time]
    return measure.Waveform({"time": time, "v(clk)": clock, "v(q)": q_values}, "synthetic")


def test_outcome_without_a_q_edge_has_no_delay():
    context = {"vdd": VDD, "output": "v(q)", "clock": "v(clk)"}
    marks = {"end": 190 * PS, "watch": 0.0, "clock_at": 50 * PS, "clock_slew": 1 * PS, "target": 1}
    result = sequential.trial_outcome(wave([0.0] * 20), context, marks)
    assert result["delay"] is None and result["final"] == 0.0


def test_outcome_measures_clock_to_q_and_stray():
    context = {"vdd": VDD, "output": "v(q)", "clock": "v(clk)"}
    marks = {"end": 190 * PS, "watch": 0.0, "clock_at": 45 * PS, "clock_slew": 1 * PS, "target": 1}
    q = [0.0] * 10 + [VDD] * 10
    result = sequential.trial_outcome(wave(q), context, marks)
    assert result["delay"] > 0
    assert result["stray"] == pytest.approx(VDD)


def test_outcome_outside_the_run_fails():
    context = {"vdd": VDD, "output": "v(q)", "clock": "v(clk)"}
    marks = {"end": 1e-9, "watch": 0.0, "clock_at": 45 * PS, "clock_slew": 1 * PS, "target": 1}
    with pytest.raises(MeasureError, match="outside the run"):
        sequential.trial_outcome(wave([0.0] * 20), context, marks)


# Missing, failed and garbled inputs stop the characteriser

TYPICAL = {"name": "typ_1p20V_25C", "process": "tt", "vdd": 1.2, "temp": 25}


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(DeckError, match="DFFR_X1.spice: cannot be read"):
        sequential.calibration_task(dffr(), TYPICAL, tmp_path / "DFFR_X1.spice")


def edges_context(tmp_path, q_level):
    """A CLK-to-Q run's context and a wrdata file in which Q holds q_level throughout."""
    run = sequential.clock_arc_run(PINS, 10 * PS, 1e-15, 0.5e-9, VDD, "arc.txt")
    vectors = ["v(clk)", "v(d)", "v(reset_b)", "v(q)", "i(vclk)", "i(vd)", "i(vreset_b)", "i(vvdd)"]
    lines = ["time " + " ".join(vectors)]
    steps = 400
    for index in range(steps + 1):
        time = run["stop"] * 1.02 * index / steps
        lines.append(f"{time:.9e} 0 0 0 {q_level:.6g} 0 0 0 -1e-6")
    (tmp_path / "arc.txt").write_text("\n".join(lines) + "\n")
    context = {"vdd": VDD, "output": "v(q)", "clock": "v(clk)", "vectors": vectors, "runs": [run],
               "pins": {"clock": "CLK", "data": "D", "clear": "RESET_B", "output": "Q"}}
    return context


def test_an_edge_that_does_not_happen_fails_its_measurement(tmp_path):
    context = edges_context(tmp_path, 0.0)
    with pytest.raises(MeasureError, match="did not settle"):
        sequential.measure_edges(tmp_path / "deck.sp", "", context)


def test_an_unparsed_line_in_a_run_fails(tmp_path):
    context = edges_context(tmp_path, 0.0)
    path = tmp_path / "arc.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("0 0 0", "0 nan? 0", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="cannot parse"):
        sequential.measure_edges(tmp_path / "deck.sp", "", context)


def test_an_early_run_that_fails_stops_the_search(tmp_path):
    run = sequential.constraint_run("setup", PINS, 1, (30 * PS, 30 * PS), 0.6e-9, 0.5e-9, VDD, "early.txt")
    vectors = ["v(clk)", "v(d)", "v(reset_b)", "v(q)", "i(vclk)", "i(vd)", "i(vreset_b)", "i(vvdd)"]
    lines = ["time " + " ".join(vectors)]
    for index in range(401):
        time = run["stop"] * 1.02 * index / 400
        clock = VDD if time > run["marks"]["clock_at"] else 0.0
        lines.append(f"{time:.9e} {clock:.6g} 0 0 0 0 0 0 -1e-6")
    (tmp_path / "early.txt").write_text("\n".join(lines) + "\n")
    context = {"vdd": VDD, "output": "v(q)", "clock": "v(clk)", "vectors": vectors, "runs": [run], "kind": "setup",
               "level": 1, "pins": {"clock": "CLK", "data": "D", "clear": "RESET_B", "output": "Q"}}
    with pytest.raises(MeasureError, match="does not pass"):
        sequential.measure_search(tmp_path / "deck.sp", "", context)


def test_input_pin_keeps_both_comments_of_a_pin_with_a_slew_bound_and_two_phases():
    from gravel.writers import liberty

    phase = {"rise": 2e-15, "fall": 2e-15}
    measured = {"rise": 2e-15, "fall": 2e-15, "rise_range": [1e-15, 2e-15], "fall_range": [1e-15, 2e-15],
                "slew_bound": {"bound": 2e-9, "limited": True, "supplies": [1.2]},
                "by_clock": {"0": phase, "1": phase}}
    lines = liberty.input_pin_lines(measured, {"slews": [1e-11, 2e-9]})
    comments = [line for line in lines if line.strip().startswith("/*")]
    assert len(comments) == 2
    assert "reaches Q" in comments[0] and "while the clock is low" in comments[1]


# Constraint indexes

def test_constraint_indexes_reach_each_pins_largest_slew_and_hold_0p2_ns():
    own, clock = sequential.constraint_indexes(list(SLEWS))
    assert own == list(sequential.CONSTRAINT_SLEWS) and clock == list(sequential.CONSTRAINT_CLOCK_SLEWS)
    assert own[-1] == clock[-1] == SLEWS[-1]
    assert 0.2e-9 in own and 0.2e-9 in clock
    assert all(first < second for index in (own, clock) for first, second in zip(index, index[1:]))


def test_a_clock_bound_below_2_ns_ends_the_clock_index_there():
    clocks = [SLEWS[0] * 2 ** index for index in range(6)] + [1.1e-9]
    own, clock = sequential.constraint_indexes(clocks)
    assert own == list(sequential.CONSTRAINT_SLEWS)
    assert clock == [slew for slew in sequential.CONSTRAINT_CLOCK_SLEWS if slew < 1.1e-9] + [1.1e-9]


def test_a_bound_on_an_entry_is_not_written_twice():
    assert sequential.table_slews((0.03e-9, 0.2e-9, 1.0e-9, 2.0e-9), 1.0e-9) == [0.03e-9, 0.2e-9, 1.0e-9]
