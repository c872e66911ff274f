# Verilog model writer
import re

from gravel import ROOT
from gravel.writers import liberty

# Specify values come from stated entries of the typical Liberty's tables, counted from zero.
# Delays take the third row and column of the 7 by 7 index, an input slew of 0.08 ns into a
# 5 fF load. The CLK to Q arcs have their own slew index, so there the row is the third of
# the CLK slews. Setup, hold, recovery and removal take the entry at 0.2 ns on both pins:
# the second row of the 13 D or RESET_B slews and the fourth column of the 11 CLK slews.
# CLK's pulse widths take the fourth of their 11 entries and RESET_B's the second of 13,
# 0.2 ns again. The CLK entries hold while the CLK slew bound leaves CLK's index whole.
TYPICAL_LIBERTY = ROOT / "lib" / "gravel_typ_1p20V_25C.lib"
SPECIFY_ENTRY = (2, 2)
CONSTRAINT_ENTRY = (1, 3)
CLOCK_PULSE_ENTRY = (0, 3)
CLEAR_PULSE_ENTRY = (0, 1)
DELAY_SHAPE = (7, 7)
CONSTRAINT_SHAPE = (13, 11)
CLOCK_PULSE_SHAPE = (1, 11)
CLEAR_PULSE_SHAPE = (1, 13)
FLIP_FLOP_TYPES = ("rising_edge", "clear", "setup_rising", "hold_rising", "recovery_rising", "removal_rising",
                   "min_pulse_width")

LITERAL = re.compile(r" *(!?) *([A-Za-z_][A-Za-z0-9_]*) *")


class VerilogError(ValueError):
    pass


def expression(function):
    return function.replace("!", "~")


def clear_event(module):
    """The edge that starts the clear and the test that holds it, from "PIN" or "!PIN"."""
    clear = module.STATE["clear"]
    match = LITERAL.fullmatch(clear) if isinstance(clear, str) else None
    if not match or module.PINS.get(match.group(2)) != "input":
        raise VerilogError(f"{module.NAME}: STATE clear {clear!r} is not an input pin or its inverse, "
                           "so it gives no single edge for the always block")
    inverted, pin = match.groups()
    edge = "negedge" if inverted else "posedge"
    return f"{edge} {pin}", f"{inverted}{pin}"


def register(module):
    state = module.STATE
    for key in ("name", "inverted", "clocked_on", "next_state"):
        if key not in state:
            raise VerilogError(f"{module.NAME}: STATE has no {key}")
    name, data = state["name"], expression(state["next_state"])
    lines = [f"  reg {name};"]

    # Register, with the asynchronous clear ahead of the clock
    if "clear" in state:
        event, test = clear_event(module)
        lines += [
            f"  always @(posedge {state['clocked_on']} or {event})",
            f"    if ({test}) {name} <= 1'b0;",
            f"    else {name} <= {data};",
        ]
    else:
        lines += [
            f"  always @(posedge {state['clocked_on']})",
            f"    {name} <= {data};",
        ]

    # Inverse, only where a function names it
    inverted = state["inverted"]
    if any(re.search(rf"\b{inverted}\b", function) for function in module.FUNCTION.values()):
        lines.append(f"  wire {inverted} = ~{name};")
    return lines


def delay(value):
    """A table value as the Liberty writer prints it, five significant digits."""
    return f"{value:.5g}"


def specify(module, arcs, liberty_name, entry=SPECIFY_ENTRY):
    """Path delays, rise then fall, at one entry of each arc's delay tables."""
    row, column = entry
    lines = ["  specify"]
    for arc in arcs:
        if arc["pin"] not in module.PINS or module.PINS.get(arc["output"]) != "output":
            raise VerilogError(f"{module.NAME}: {liberty_name} has an arc from {arc['pin']} to "
                               f"{arc['output']}, which the recipe's pins do not hold")
        if (arc["when"] is None) != (arc["sdf_cond"] is None):
            raise VerilogError(f"{module.NAME}: {liberty_name} arc from {arc['pin']} has a when "
                               "without an sdf_cond or the other way round")
        try:
            rise, fall = arc["cell_rise"][row][column], arc["cell_fall"][row][column]
        except IndexError:
            raise VerilogError(f"{module.NAME}: {liberty_name} arc from {arc['pin']} has no entry "
                               f"at row {row + 1}, column {column + 1}") from None
        condition = "" if arc["sdf_cond"] is None else f"if ({arc['sdf_cond']}) "
        lines.append(f"    {condition}({arc['pin']} => {arc['output']}) = ({delay(rise)}, {delay(fall)});")
    lines.append("  endspecify")
    return lines


def named(group):
    return f"{group['timing_type']} timing of {group['pin']} from {group['related_pin']}"


def entry(module, liberty_name, group, table, shape, position):
    """One value of a table, which must have exactly the stated shape."""
    rows = group["tables"].get(table)
    row, column = position
    place = f"row {row + 1}, column {column + 1} of {shape[0]} by {shape[1]}"
    if rows is None:
        raise VerilogError(f"{module.NAME}: {liberty_name} {named(group)} has no {table}, "
                           f"so its entry at {place} is missing")
    if len(rows) != shape[0] or {len(values) for values in rows} != {shape[1]}:
        raise VerilogError(f"{module.NAME}: {liberty_name} {named(group)} {table} is {liberty.size_of(rows)}, "
                           f"not {shape[0]} by {shape[1]}, so it has no entry at {place}")
    return rows[row][column]


def only_group(module, liberty_name, groups, timing_type, pin, related):
    found = [group for group in groups
             if (group["timing_type"], group["pin"], group["related_pin"]) == (timing_type, pin, related)]
    if len(found) != 1:
        raise VerilogError(f"{module.NAME}: {liberty_name} has {len(found)} {timing_type} timings of {pin} "
                           f"from {related}, not one")
    if found[0]["when"] is not None:
        raise VerilogError(f"{module.NAME}: {liberty_name} {named(found[0])} has a when, which the timing "
                           "check does not carry")
    return found[0]


def path_condition(module, liberty_name, group):
    if (group["when"] is None) != (group["sdf_cond"] is None):
        raise VerilogError(f"{module.NAME}: {liberty_name} {named(group)} has a when without an sdf_cond "
                           "or the other way round")
    return "" if group["sdf_cond"] is None else f"if ({group['sdf_cond']}) "


def flip_flop_specify(module, groups, liberty_name):
    """Clock and clear paths, then the flip-flop's timing checks, each at its stated entry."""
    state = module.STATE
    clock = state["clocked_on"]
    inputs = [pin for pin, kind in module.PINS.items() if kind == "input"]
    outputs = [pin for pin, kind in module.PINS.items() if kind == "output"]
    used = []

    def take(*key):
        group = only_group(module, liberty_name, groups, *key)
        used.append(group)
        return group

    def value(group, table, shape, position):
        return delay(entry(module, liberty_name, group, table, shape, position))

    # Pins and timing types the model can state
    for group in groups:
        if group["pin"] not in module.PINS or group["related_pin"] not in module.PINS:
            raise VerilogError(f"{module.NAME}: {liberty_name} has a {named(group)}, and the recipe's pins "
                               f"are {', '.join(module.PINS)}")
        if group["timing_type"] not in FLIP_FLOP_TYPES:
            raise VerilogError(f"{module.NAME}: {liberty_name} has a {named(group)}, a type the flip-flop "
                               "model has no statement for")
    if clock not in inputs:
        raise VerilogError(f"{module.NAME}: STATE clocked_on {clock!r} is not an input pin")
    clear_event_text, clear_pin = clear_event(module) if "clear" in state else (None, None)
    clear_pin = clear_pin and clear_pin.lstrip("!")
    lines = ["  specify",
             f"    // Delays at row {SPECIFY_ENTRY[0] + 1}, column {SPECIFY_ENTRY[1] + 1} of their 7 by 7 tables, "
             f"limits at row {CONSTRAINT_ENTRY[0] + 1}, column {CONSTRAINT_ENTRY[1] + 1} of their",
             f"    // {CONSTRAINT_SHAPE[0]} by {CONSTRAINT_SHAPE[1]} tables, CLK pulse widths at entry "
             f"{CLOCK_PULSE_ENTRY[1] + 1} of {CLOCK_PULSE_SHAPE[1]} and clear pulse widths at entry "
             f"{CLEAR_PULSE_ENTRY[1] + 1} of {CLEAR_PULSE_SHAPE[1]}"]

    # Clock and clear paths to each output, by the level the state gives it
    levels = {state["name"]: ("+", "1'b0", "cell_fall"), state["inverted"]: ("-", "1'b1", "cell_rise")}
    for output in outputs:
        if module.FUNCTION.get(output) not in levels:
            raise VerilogError(f"{module.NAME}: output {output} is neither {state['name']} nor "
                               f"{state['inverted']}, so its paths have no polarity")
        polarity, cleared, cleared_table = levels[module.FUNCTION[output]]
        kinds = [("rising_edge", clock, "clocks")] + ([("clear", clear_pin, "clears")] if clear_pin else [])
        for timing_type, source, verb in kinds:
            paths = [group for group in groups if (group["timing_type"], group["pin"]) == (timing_type, output)]
            if not paths:
                raise VerilogError(f"{module.NAME}: {liberty_name} has no {timing_type} timing of {output} "
                                   f"from {source}")
            for group in paths:
                if group["related_pin"] != source:
                    raise VerilogError(f"{module.NAME}: {liberty_name} has a {named(group)}, and the recipe "
                                       f"{verb} on {source}")
                used.append(group)
                condition = path_condition(module, liberty_name, group)
                if timing_type == "rising_edge":
                    rise, fall = (value(group, table, DELAY_SHAPE, SPECIFY_ENTRY)
                                  for table in ("cell_rise", "cell_fall"))
                    data = expression(state["next_state"])
                    lines.append(f"    {condition}(posedge {clock} => ({output} {polarity}: {data})) = "
                                 f"({rise}, {fall});")
                else:
                    fall = value(group, cleared_table, DELAY_SHAPE, SPECIFY_ENTRY)
                    lines.append(f"    {condition}({clear_event_text} => ({output} +: {cleared})) = {fall};")

    # Setup and hold of each data pin, for either data edge. Limits are written as the Liberty
    # holds them, negative ones too. Icarus 13 drops every timing check, with a warning under
    # -gspecify. Yosys read_verilog skips the block, and with -specify keeps negative limits
    # unchanged but refuses $width.
    for pin in [pin for pin in inputs if re.search(rf"\b{pin}\b", state["next_state"])]:
        setup, hold = take("setup_rising", pin, clock), take("hold_rising", pin, clock)
        for edge, table in (("posedge", "rise_constraint"), ("negedge", "fall_constraint")):
            limits = [value(group, table, CONSTRAINT_SHAPE, CONSTRAINT_ENTRY) for group in (setup, hold)]
            lines.append(f"    $setuphold(posedge {clock}, {edge} {pin}, {', '.join(limits)});")

    # Recovery and removal, from the edge that releases the clear
    if clear_pin:
        asserted = clear_event_text.split()[0]
        release, table = ("posedge", "rise_constraint") if asserted == "negedge" else ("negedge", "fall_constraint")
        limits = [value(take(kind, clear_pin, clock), table, CONSTRAINT_SHAPE, CONSTRAINT_ENTRY)
                  for kind in ("recovery_rising", "removal_rising")]
        lines.append(f"    $recrem({release} {clear_pin}, posedge {clock}, {', '.join(limits)});")

    # Pulse widths: the clock high and low, the clear asserted
    widths = take("min_pulse_width", clock, clock)
    for edge, table in (("posedge", "rise_constraint"), ("negedge", "fall_constraint")):
        lines.append(f"    $width({edge} {clock}, {value(widths, table, CLOCK_PULSE_SHAPE, CLOCK_PULSE_ENTRY)});")
    if clear_pin:
        table = "fall_constraint" if asserted == "negedge" else "rise_constraint"
        width = value(take("min_pulse_width", clear_pin, clear_pin), table, CLEAR_PULSE_SHAPE, CLEAR_PULSE_ENTRY)
        lines.append(f"    $width({clear_event_text}, {width});")

    # Every group must have found its statement
    for group in groups:
        if not any(group is taken for taken in used):
            raise VerilogError(f"{module.NAME}: {liberty_name} has a {named(group)}, which the flip-flop "
                               "model has no statement for")
    lines.append("  endspecify")
    return lines


def model(module, timing=None, liberty_name=None):
    """The cell's behaviour, and a specify block where the typical Liberty gives the cell timing groups."""
    source = module.__name__.replace(".", "/") + ".py"
    if timing:
        source += f" and {liberty_name}"
    pins = list(module.PINS)
    lines = [
        f"// {module.NAME}, generated by src/gravel/writers/verilog.py from {source}; do not edit",
        "`timescale 1ns/1ps",
        f"module {module.NAME} ({', '.join(pins)});",
    ]
    for name, kind in module.PINS.items():
        lines.append(f"  {kind} {name};")
    sequential = getattr(module, "STATE", None) is not None
    if sequential:
        lines += register(module)
    for output, function in module.FUNCTION.items():
        lines.append(f"  assign {output} = {expression(function)};")

    # Specify block from the Liberty's timing groups
    if timing and sequential:
        lines += flip_flop_specify(module, timing, liberty_name)
    elif timing:
        stray = [group for group in timing if group["timing_type"] != "combinational"]
        if stray:
            raise VerilogError(f"{module.NAME}: {liberty_name} has a {named(stray[0])}, and the cell has no state")
        lines += specify(module, liberty.combinational_arcs(module.NAME, timing, liberty_name), liberty_name)
    lines.append("endmodule")
    return "\n".join(lines) + "\n"
