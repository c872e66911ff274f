# Tests of the bench of a flip-flop's constraints at its pins' largest slews
import pytest

from gravel.char import largest_slew, search
from gravel.char.largest_slew import CLOCK, LARGEST, OTHER_SLEW, PIN, BenchError, Check
from gravel.char.sequential import Pins
from gravel.writers import liberty

PS = 1e-12
NS = 1e-9
PINS = Pins("CLK", "D", "RESET_B", "Q")
LARGEST_SLEWS = {"CLK": 2 * NS, "D": 1.5 * NS, "RESET_B": 1.8 * NS}

# Constraint tables as planes in ns, value = base + own * own slew + clock * CLK slew, each
# table different, so that a swapped edge, axis or sign gives another figure
PLANES = {
    ("D", "setup_rising", "rise"): (0.11, 0.02, -0.13),
    ("D", "setup_rising", "fall"): (0.05, 0.07, -0.03),
    ("D", "hold_rising", "rise"): (0.17, -0.05, 0.11),
    ("D", "hold_rising", "fall"): (0.03, -0.02, 0.04),
    ("RESET_B", "recovery_rising", "rise"): (-0.07, 0.09, -0.21),
    ("RESET_B", "removal_rising", "rise"): (0.14, -0.15, 0.19),
}
PULSES = {("CLK", "rise"): (0.13, 0.97), ("CLK", "fall"): (0.17, 0.83), ("RESET_B", "fall"): (0.12, 0.81)}
INDEX = (0.1, 1.0)

# Constraint indexes of the scan, each holding the other slew, 0.2 ns
OWN_INDEX = (0.03 * NS, 0.2 * NS, 1.0 * NS, 1.5 * NS)
CLOCK_INDEX = (0.03 * NS, 0.2 * NS, 0.45 * NS, 2.0 * NS)


def every_check():
    return largest_slew.checks(OWN_INDEX, CLOCK_INDEX)


def plane(base, own, clock):
    rows = [", ".join(f"{base + own * row + clock * column:.6g}" for column in INDEX) for row in INDEX]
    return ", ".join(f'"{row}"' for row in rows)


def flop_liberty(path, max_transition=True):
    """A Liberty of one flip-flop whose constraint and pulse tables are planes over two slews.

    OpenSTA finds no check in groups written on one line, so each statement has its own.
    """
    timing = {pin: [] for pin in ("CLK", "D", "RESET_B")}
    kinds = {}
    for (pin, kind, edge), values in PLANES.items():
        kinds.setdefault((pin, kind), []).append(f"{edge}_constraint (constraint_2x2) {{\nvalues ({plane(*values)});\n}}")
    for (pin, kind), tables in kinds.items():
        timing[pin].append(f'timing () {{\nrelated_pin : "CLK";\ntiming_type : {kind};\n' + "\n".join(tables) + "\n}")
    for pin in ("CLK", "RESET_B"):
        tables = [f'{edge}_constraint (pulse_2) {{\nvalues ("{base + slope * INDEX[0]:.6g}, {base + slope * INDEX[1]:.6g}");\n}}'
                  for (name, edge), (base, slope) in PULSES.items() if name == pin]
        timing[pin].append(f'timing () {{\nrelated_pin : "{pin}";\ntiming_type : min_pulse_width;\n'
                           + "\n".join(tables) + "\n}")
    pins = []
    for pin in ("CLK", "D", "RESET_B"):
        lines = [f"pin ({pin}) {{", "direction : input;", "capacitance : 0.002;"]
        lines += ["clock : true;"] if pin == "CLK" else []
        lines += [f"max_transition : {LARGEST_SLEWS[pin] / NS:g};"] if max_transition else []
        pins.append("\n".join(lines + timing[pin] + ["}"]))
    index = ", ".join(f"{value:g}" for value in INDEX)
    header = [
        "library (test) {", "delay_model : table_lookup;", 'time_unit : "1ns";', 'voltage_unit : "1V";',
        'current_unit : "1uA";', "capacitive_load_unit (1, pf);", 'leakage_power_unit : "1pW";',
        *(f"{name}_pct_{edge} : {value};" for name, value in (
            ("input_threshold", 50), ("output_threshold", 50), ("slew_lower_threshold", 20),
            ("slew_upper_threshold", 80)) for edge in ("rise", "fall")),
        "nom_process : 1;", "nom_temperature : 25;", "nom_voltage : 1.2;",
        "lu_table_template (constraint_2x2) {", "variable_1 : constrained_pin_transition;",
        "variable_2 : related_pin_transition;", f'index_1 ("{index}");', f'index_2 ("{index}");', "}",
        "lu_table_template (pulse_2) {", "variable_1 : constrained_pin_transition;", f'index_1 ("{index}");', "}",
        "cell (DFFR_X1) {", "area : 40;", "ff (IQ, IQN) {", 'clocked_on : "CLK";', 'next_state : "D";',
        'clear : "!RESET_B";', "}",
    ]
    path.write_text("\n".join(header + pins + ["pin (Q) {", "direction : output;", 'function : "IQ";', "}", "}", "}"])
                    + "\n")
    return path


def expected(check):
    """The figure of a check from the planes, in s."""
    own, clock = largest_slew.slews_of(check, PINS, LARGEST_SLEWS)
    own, clock = own / NS, clock / NS
    if check.pulse:
        pin, edge = {"clock_high": ("CLK", "rise"), "clock_low": ("CLK", "fall"),
                     "reset_low": ("RESET_B", "fall")}[check.kind]
        base, slope = PULSES[(pin, edge)]
        return (base + slope * (clock if pin == "CLK" else own)) * NS
    pin = largest_slew.constrained_pin(check, PINS)
    base, own_slope, clock_slope = PLANES[(pin, f"{check.kind}_rising", "rise" if check.level else "fall")]
    return (base + own_slope * own + clock_slope * clock) * NS


# The allowance

@pytest.mark.parametrize("table, simulated, passes", [
    (104.9 * PS, 100 * PS, True), (105.1 * PS, 100 * PS, False),
    (-104.9 * PS, -100 * PS, True), (-105.1 * PS, -100 * PS, False),
    (11.9 * PS, 10 * PS, True), (12.1 * PS, 10 * PS, False),
    (8.1 * PS, 10 * PS, True), (7.9 * PS, 10 * PS, False),
])
def test_error_over_allowance_is_5_percent_or_2_ps(table, simulated, passes):
    assert (largest_slew.error_over_allowance(table, simulated) <= 1) is passes


@pytest.mark.parametrize("table, simulated, passes", [
    (95.1 * PS, 100 * PS, True), (94.9 * PS, 100 * PS, False),
    (-104.9 * PS, -100 * PS, True), (-105.1 * PS, -100 * PS, False), (-94.9 * PS, -100 * PS, True),
    (8.1 * PS, 10 * PS, True), (7.9 * PS, 10 * PS, False),
    (250 * PS, 100 * PS, True), (-300 * PS, -100 * PS, False),
])
def test_optimism_over_allowance_judges_a_table_below_the_simulation_alone(table, simulated, passes):
    assert (largest_slew.optimism_over_allowance(table, simulated) <= 1) is passes


def test_optimism_of_a_table_above_the_simulation_is_zero():
    assert largest_slew.optimism_over_allowance(250 * PS, 100 * PS) == 0.0


def test_an_optimistic_check_takes_one_side_and_another_both():
    one = Check("between_setup_rise_pin", "setup", 1, own=0.45 * NS, optimistic=True)
    both = Check("setup_rise_pin", "setup", 1, own=LARGEST)
    assert largest_slew.figure(one, 120 * PS, 100 * PS) == 0.0
    assert largest_slew.figure(both, 120 * PS, 100 * PS) == pytest.approx(4.0)
    assert largest_slew.figure(one, 80 * PS, 100 * PS) == largest_slew.figure(both, 80 * PS, 100 * PS) == \
        pytest.approx(4.0)


@pytest.mark.parametrize("figures", [{"a": 0.4, "b": 1.3}, {"b": 1.3, "a": 0.4}])
def test_the_worst_is_the_greatest_figure_in_either_order(figures):
    assert largest_slew.worst_of(figures) == ("b", 1.3)


def test_no_figure_has_no_worst():
    with pytest.raises(BenchError, match="no figure"):
        largest_slew.worst_of({})


# Checks and their slews

def test_every_check_has_its_own_name():
    names = [check.name for check in every_check()]
    assert len(names) == len(set(names)) == 19 + 6 * (3 + 3)


def test_the_scan_takes_the_middle_of_each_pair_of_entries_on_one_axis():
    found = {check.name: check for check in largest_slew.scanned(every_check())}
    own = [check.own for check in found.values() if check.kind == "setup" and check.level and check.axis == PIN]
    clock = [check.clock for check in found.values() if check.kind == "removal" and check.axis == CLOCK]
    assert own == pytest.approx([0.115 * NS, 0.6 * NS, 1.25 * NS])
    assert clock == pytest.approx([0.115 * NS, 0.325 * NS, 1.225 * NS])
    assert found["scan_hold_fall_clk_0p325"].own == OTHER_SLEW
    assert found["scan_recovery_pin_1p25"].clock == OTHER_SLEW
    assert all(check.optimistic for check in found.values())
    assert {(check.kind, check.level) for check in found.values()} == \
        {("setup", 1), ("setup", 0), ("hold", 1), ("hold", 0), ("recovery", 1), ("removal", 1)}


def test_an_index_without_the_other_slew_fails():
    with pytest.raises(BenchError, match="not an entry of both"):
        largest_slew.checks(OWN_INDEX, (0.03 * NS, 0.3 * NS, 2.0 * NS))


def test_an_index_of_one_entry_fails():
    with pytest.raises(BenchError, match="no point between entries"):
        largest_slew.checks((0.2 * NS,), CLOCK_INDEX)


def test_a_clock_row_puts_clk_at_its_largest_slew_and_the_pin_at_the_other():
    check = Check("setup_rise_clk", "setup", 1, OTHER_SLEW, LARGEST)
    assert largest_slew.slews_of(check, PINS, LARGEST_SLEWS) == (OTHER_SLEW, 2 * NS)


def test_a_between_row_takes_its_stated_slew():
    check = Check("between_removal_clk", "removal", 1, clock=largest_slew.BETWEEN_SLEW)
    assert largest_slew.slews_of(check, PINS, LARGEST_SLEWS) == pytest.approx((OTHER_SLEW, 0.45 * NS))


def test_a_pin_row_puts_the_constrained_pin_at_its_largest_slew():
    assert largest_slew.slews_of(Check("removal_pin", "removal", 1, LARGEST, OTHER_SLEW), PINS, LARGEST_SLEWS) == \
        (1.8 * NS, OTHER_SLEW)
    assert largest_slew.slews_of(Check("hold_fall_pin", "hold", 0, LARGEST, OTHER_SLEW), PINS, LARGEST_SLEWS) == \
        (1.5 * NS, OTHER_SLEW)


# OpenSTA's figures

def test_sta_figures_follow_the_liberty_tables(tmp_path):
    path = flop_liberty(tmp_path / "flop.lib")
    figures = largest_slew.run_sta(path, "DFFR_X1", PINS, LARGEST_SLEWS, tmp_path / "sta", every_check())
    for check in every_check():
        assert figures[check.name] == pytest.approx(expected(check), abs=0.01 * PS), check.name


def test_max_transitions_of_a_cell(tmp_path):
    path = flop_liberty(tmp_path / "flop.lib")
    assert liberty.max_transitions(path, "DFFR_X1") == pytest.approx(LARGEST_SLEWS)


def test_a_pin_without_max_transition_is_left_out(tmp_path):
    path = flop_liberty(tmp_path / "flop.lib", max_transition=False)
    assert liberty.max_transitions(path, "DFFR_X1") == {}


def test_max_transitions_of_a_missing_cell_fails(tmp_path):
    path = flop_liberty(tmp_path / "flop.lib")
    with pytest.raises(liberty.LibertyError, match="0 times"):
        liberty.max_transitions(path, "DFFR_X2")


SETUP_REPORT = """gravel check setup_rise_clk
   0.0000    0.0000 ^ dut/D (DFFR_X1)
            20.0000 ^ dut/CLK (DFFR_X1)
   0.378190   20.378190   library setup time
"""


def test_a_setup_line_is_read_as_minus_its_delay():
    lines = largest_slew.sections(SETUP_REPORT)["setup_rise_clk"]
    assert largest_slew.constraint_figure(lines, Check("setup_rise_clk", "setup", 1, OTHER_SLEW, LARGEST), PINS) == \
        pytest.approx(-0.37819 * NS)


def test_a_report_of_the_other_data_edge_fails():
    lines = largest_slew.sections(SETUP_REPORT)["setup_rise_clk"]
    with pytest.raises(BenchError, match="edge"):
        largest_slew.constraint_figure(lines, Check("setup_fall_clk", "setup", 0, OTHER_SLEW, LARGEST), PINS)


def test_a_report_of_another_kind_of_time_fails():
    lines = largest_slew.sections(SETUP_REPORT)["setup_rise_clk"]
    with pytest.raises(BenchError, match="not a recovery time"):
        largest_slew.constraint_figure(lines, Check("recovery_clk", "recovery", 1, OTHER_SLEW, LARGEST), PINS)


def test_a_report_without_its_library_line_fails():
    lines = largest_slew.sections(SETUP_REPORT.replace("library setup time", "setup"))["setup_rise_clk"]
    with pytest.raises(BenchError, match="0 library time lines"):
        largest_slew.constraint_figure(lines, Check("setup_rise_clk", "setup", 1, OTHER_SLEW, LARGEST), PINS)


def test_a_missing_check_fails():
    with pytest.raises(BenchError, match="no report of setup_fall_clk"):
        largest_slew.sta_figures(SETUP_REPORT, PINS, every_check())


def test_an_error_from_opensta_fails():
    with pytest.raises(BenchError, match="OpenSTA says"):
        largest_slew.sta_figures("Error: cell DFFR_X1 not found.\n" + SETUP_REPORT, PINS, every_check())


def test_a_pulse_report_of_the_other_level_fails():
    lines = ["Pin: dut/CLK", "             0.148200   required pulse width (low)"]
    with pytest.raises(BenchError, match="not one high width"):
        largest_slew.pulse_figure(lines, Check("clk_high", "clock_high", 1, clock=LARGEST), PINS)


def test_a_pulse_report_of_another_pin_fails():
    lines = ["Pin: dut/CLK", "             1.750190   required pulse width (low)"]
    with pytest.raises(BenchError, match="not dut/RESET_B"):
        largest_slew.pulse_figure(lines, Check("reset_low", "reset_low", 1, own=LARGEST), PINS)


def test_a_missing_liberty_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="cannot be read"):
        liberty.max_transitions(tmp_path / "none.lib", "DFFR_X1")


# A pulse's figure over its stored levels

@pytest.mark.parametrize("first, second", [(130 * PS, 150 * PS), (150 * PS, 130 * PS)])
def test_a_pulse_takes_the_larger_of_its_two_levels(first, second):
    results = {"a": {"values": {"0": first}}, "b": {"values": {"0": second}}}
    checks = [Check("clk_high", "clock_high", 1, clock=LARGEST)]
    assert largest_slew.figures_of(results, {"clk_high": [("a", "0"), ("b", "0")]}, checks) == {"clk_high": 150 * PS}


def test_a_level_without_a_value_fails():
    results = {"a": {"values": {"0": 130 * PS}}, "b": {"values": {"0": None}}}
    with pytest.raises(search.SearchError, match="a state has no value"):
        largest_slew.figures_of(results, {"clk_high": [("a", "0"), ("b", "0")]},
                                [Check("clk_high", "clock_high", 1, clock=LARGEST)])


# Outside signoff

def test_the_bench_without_signoff_settings_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert largest_slew.main(["DFFR_X1"]) == 1
    assert "SIGNOFF_CORNER is not set" in capsys.readouterr().err


def test_a_supply_that_is_not_a_number_fails(monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("SIGNOFF_CORNER", "typ_1p20V_25C")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2 V")
    assert largest_slew.main(["DFFR_X1"]) == 1
    assert "SIGNOFF_VDD is not a number" in capsys.readouterr().err


# Searches: one per line of points, one per stored level of a pulse

def test_points_of_one_line_share_one_search_in_slew_order(monkeypatch):
    from gravel.library import recipe

    made = []

    def task(module, corner, netlist, settle, kind, level, own_slews, clock_slews, name=None):
        made.append((name, kind, level, list(own_slews), list(clock_slews)))
        return name

    monkeypatch.setattr(largest_slew.sequential, "constraint_task", task)
    checks = [Check("setup_rise_pin", "setup", 1, own=LARGEST),
              Check("scan_setup_rise_pin_0p6", "setup", 1, own=0.6 * NS, optimistic=True),
              Check("between_setup_rise_pin", "setup", 1, own=0.45 * NS, optimistic=True),
              Check("setup_fall_pin", "setup", 0, own=LARGEST),
              Check("hold_fall_clk", "hold", 0, clock=LARGEST),
              Check("scan_hold_fall_clk_0p115", "hold", 0, clock=0.115 * NS, optimistic=True),
              Check("clk_high", "clock_high", 1, clock=LARGEST)]
    tasks, owners = largest_slew.searches(recipe("DFFR_X1"), {}, "dut.spice", 1e-9, checks, LARGEST_SLEWS)
    lines = {name: (kind, level, own, clock) for name, kind, level, own, clock in made}
    rise = owners["setup_rise_pin"][0][0]
    assert lines[rise] == ("setup", 1, pytest.approx([0.45 * NS, 0.6 * NS, 1.5 * NS]), [OTHER_SLEW])
    assert owners["between_setup_rise_pin"] == [(rise, "0_0")]
    assert owners["scan_setup_rise_pin_0p6"] == [(rise, "1_0")]
    assert owners["setup_rise_pin"] == [(rise, "2_0")]
    fall = owners["setup_fall_pin"][0][0]
    assert fall != rise and lines[fall] == ("setup", 0, [1.5 * NS], [OTHER_SLEW])
    hold = owners["hold_fall_clk"][0][0]
    assert lines[hold] == ("hold", 0, [OTHER_SLEW], pytest.approx([0.115 * NS, 2 * NS]))
    assert owners["scan_hold_fall_clk_0p115"] == [(hold, "0_0")] and owners["hold_fall_clk"] == [(hold, "0_1")]
    assert [lines[name][1] for name, _ in owners["clk_high"]] == [0, 1]
    assert all(key == "0" for _, key in owners["clk_high"])
    assert len(tasks) == 5
