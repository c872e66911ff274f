# Liberty writer and reader
import math
import re
import tomllib
from pathlib import Path

from gravel import ROOT

LIMITS_FILE = ROOT / "signoff" / "gravel.limits.toml"
GENERATOR = "src/gravel/writers/liberty.py"
SOURCES = "cells/*.py and signoff/gravel.limits.toml"
SUPPLIES = {"VDD": "primary_power", "VSS": "primary_ground"}
DIRECTIONS = ("input", "output")
READ_DIRECTIONS = ("input", "output", "inout", "internal")
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
SIMPLE = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\s*:")
TOKEN = re.compile(r" *(?:([A-Za-z_][A-Za-z0-9_]*)|([!&|()]))")
STATE_KEYS = ("name", "inverted", "clocked_on", "next_state", "clear")
STATE_REQUIRED = ("name", "inverted", "clocked_on", "next_state")
FF_KEYS = ("clocked_on", "next_state", "clear", "preset")

# Table templates and the scale from SI units to the library's ns, pF, pJ and pW
DELAY_TEMPLATE = "delay_7x7"
ENERGY_TEMPLATE = "energy_7x7"
CLOCK_DELAY_TEMPLATE = "delay_clock_7x7"
CLOCK_ENERGY_TEMPLATE = "energy_clock_7x7"
PASSIVE_TEMPLATE = "passive_7"
CLOCK_PASSIVE_TEMPLATE = "passive_clock_7"
CONSTRAINT_TYPES = (("setup", "setup_rising"), ("hold", "hold_rising"), ("recovery", "recovery_rising"),
                    ("removal", "removal_rising"))
TIME = 1e9
CAPACITANCE = 1e12
ENERGY = 1e12
POWER = 1e12


class LibertyError(ValueError):
    pass


def number(value):
    text = f"{round(value, 6):.6f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


# Recipe functions

def function_names(expression, where, kind="function"):
    """Names in a recipe function of !, &, |, parentheses and pin names."""
    tokens = []
    position = 0
    expression = expression.rstrip(" ")
    while position < len(expression):
        match = TOKEN.match(expression, position)
        if not match:
            character = expression[position:].lstrip(" ")[0]
            raise LibertyError(f"{where}: {kind} {expression!r} has {character!r}, "
                               "which is not a pin name, !, &, |, ( or )")
        tokens.append(match.group(1) or match.group(2))
        position = match.end()

    names = []
    index = 0

    def peek():
        return tokens[index] if index < len(tokens) else None

    def take():
        nonlocal index
        token = peek()
        if token is None:
            raise LibertyError(f"{where}: {kind} {expression!r} ends early")
        index += 1
        return token

    def either():
        both()
        while peek() == "|":
            take()
            both()

    def both():
        single()
        while peek() == "&":
            take()
            single()

    def single():
        token = take()
        if token == "!":
            single()
        elif token == "(":
            either()
            if take() != ")":
                raise LibertyError(f"{where}: {kind} {expression!r} has an unclosed parenthesis")
        elif NAME.fullmatch(token):
            names.append(token)
        else:
            raise LibertyError(f"{where}: {kind} {expression!r} has {token!r} where a pin, ! or ( belongs")

    either()
    if peek() is not None:
        raise LibertyError(f"{where}: {kind} {expression!r} has {peek()!r} after a complete expression")
    return names


def is_logic(module):
    return bool(module.FUNCTION)


def state_of(module):
    return getattr(module, "STATE", None)


def check_state(module, inputs):
    name, state = module.NAME, module.STATE
    if not isinstance(state, dict):
        raise LibertyError(f"{name}: STATE {state!r} is not a table")
    for key, value in state.items():
        if key not in STATE_KEYS:
            raise LibertyError(f"{name}: STATE entry {key!r} is not one of {', '.join(STATE_KEYS)}")
        if not isinstance(value, str):
            raise LibertyError(f"{name}: STATE {key} {value!r} is not text")
    for key in STATE_REQUIRED:
        if key not in state:
            raise LibertyError(f"{name}: STATE has no {key}")

    # State variables
    for key in ("name", "inverted"):
        variable = state[key]
        if not NAME.fullmatch(variable) or variable in module.PINS or variable in SUPPLIES:
            raise LibertyError(f"{name}: STATE {key} {variable!r} is not a name apart from the pins")
    if state["name"] == state["inverted"]:
        raise LibertyError(f"{name}: STATE name and inverted are both {state['name']}")

    # Clock, data and clear against the input pins
    clock = state["clocked_on"]
    if clock not in inputs:
        raise LibertyError(f"{name}: STATE clocked_on {clock!r} is not an input pin in PINS")
    for key in ("next_state", "clear"):
        if key not in state:
            continue
        for pin in function_names(state[key], f"{name} STATE {key}", "expression"):
            if pin not in inputs:
                raise LibertyError(f"{name}: STATE {key} {state[key]!r} names {pin}, "
                                   "which is not an input pin in PINS")
            if key == "clear" and pin == clock:
                raise LibertyError(f"{name}: STATE clear {state[key]!r} names {pin}, "
                                   "which is the clocked_on pin")


def check_recipe(module):
    name = getattr(module, "NAME", None)
    if not isinstance(name, str) or not NAME.fullmatch(name):
        raise LibertyError(f"recipe {getattr(module, '__name__', module)!r}: NAME {name!r} is not a cell name")
    if isinstance(module.SITES, bool) or not isinstance(module.SITES, int) or module.SITES < 1:
        raise LibertyError(f"{name}: SITES {module.SITES!r} is not a positive whole number")

    # Pins
    for pin, direction in module.PINS.items():
        if not NAME.fullmatch(pin) or pin in SUPPLIES:
            raise LibertyError(f"{name}: pin name {pin!r} is not a signal pin name")
        if direction not in DIRECTIONS:
            raise LibertyError(f"{name}: pin {pin} has direction {direction!r}, not input or output")

    # State
    inputs = {pin for pin, direction in module.PINS.items() if direction == "input"}
    variables = set()
    if state_of(module) is not None:
        check_state(module, inputs)
        variables = {module.STATE["name"], module.STATE["inverted"]}

    # Functions against the pins and the state
    for output, text in module.FUNCTION.items():
        if module.PINS.get(output) != "output":
            raise LibertyError(f"{name}: FUNCTION drives {output}, which is not an output pin in PINS")
        if not isinstance(text, str):
            raise LibertyError(f"{name}: function of {output} is {text!r}, not text")
        for pin in function_names(text, f"{name} pin {output}"):
            if pin not in inputs and pin not in variables:
                also = " or a STATE name" if variables else ""
                raise LibertyError(f"{name}: function of {output} names {pin}, "
                                   f"which is not an input pin in PINS{also}")
    for pin, direction in module.PINS.items():
        if direction == "output" and pin not in module.FUNCTION:
            raise LibertyError(f"{name}: output {pin} has no FUNCTION")


# Corners

def check_corner(corner, where):
    if not isinstance(corner, dict):
        raise LibertyError(f"{where}: corner {corner!r} is not a table")
    name = corner.get("name")
    if not isinstance(name, str) or not re.fullmatch(r"[A-Za-z0-9_]+", name):
        raise LibertyError(f"{where}: corner name {name!r} is missing or not a plain name")
    for key in ("vdd", "temp"):
        if key not in corner:
            raise LibertyError(f"{where}: corner {name} has no {key}")
        if not is_number(corner[key]):
            raise LibertyError(f"{where}: corner {name} {key} {corner[key]!r} is not a number")
    if corner["vdd"] <= 0:
        raise LibertyError(f"{where}: corner {name} vdd {corner['vdd']} is not above 0")
    process = corner.get("process")
    if not isinstance(process, str) or not re.fullmatch(r"[A-Za-z0-9_]+", process):
        raise LibertyError(f"{where}: corner {name} process {process!r} is missing or not a plain name")
    return corner


def corners(limits_path=LIMITS_FILE):
    path = Path(limits_path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise LibertyError(f"{path}: cannot be read: {error.strerror or error}") from error
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise LibertyError(f"{path}: {error}") from error
    found = data.get("corner")
    if not isinstance(found, list) or not found:
        raise LibertyError(f"{path}: no [[corner]] table")
    names = set()
    for corner in found:
        check_corner(corner, path)
        if corner["name"] in names:
            raise LibertyError(f"{path}: corner {corner['name']} appears twice")
        names.add(corner["name"])
    return found


# Writer

def library_name(corner):
    return f"gravel_{corner['name']}"


def header(corner, index=None):
    name = library_name(corner)
    vdd, temp = number(corner["vdd"]), number(corner["temp"])
    sources = SOURCES if index is None else f"{SOURCES} and build/char/{corner['name']}.json"
    return [
        f"/* {name}, generated by {GENERATOR} from {sources}; do not edit */",
        f"library ({name}) {{",
        f"  comment : \"corner {corner['name']}, process {corner['process']}, {vdd} V, {temp} C\";",
        "  delay_model : table_lookup;",
        "  time_unit : \"1ns\";",
        "  voltage_unit : \"1V\";",
        "  current_unit : \"1uA\";",
        "  capacitive_load_unit (1, pf);",
        "  leakage_power_unit : \"1pW\";",
        "  pulling_resistance_unit : \"1kohm\";",
        "  input_threshold_pct_rise : 50;",
        "  input_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        "  output_threshold_pct_fall : 50;",
        "  slew_lower_threshold_pct_rise : 20;",
        "  slew_lower_threshold_pct_fall : 20;",
        "  slew_upper_threshold_pct_rise : 80;",
        "  slew_upper_threshold_pct_fall : 80;",
        "  slew_derate_from_library : 1;",

        # Liberty's process is a derating factor, not a corner name, so it stays at 1 and
        # the corner's process name goes into the comment above.
        "  nom_process : 1;",
        f"  nom_temperature : {temp};",
        f"  nom_voltage : {vdd};",
        f"  voltage_map (VDD, {vdd});",
        "  voltage_map (VSS, 0);",
        f"  operating_conditions ({corner['name']}) {{",
        "    process : 1;",
        f"    temperature : {temp};",
        f"    voltage : {vdd};",
        "  }",
        f"  default_operating_conditions : {corner['name']};",
        *templates(index),
    ]


def templates(index):
    if index is None:
        return []
    lines = [
        f"  default_max_transition : {significant(index['slews'][-1] * TIME)};",

        # Internal energy is the VDD supply's energy over the edge's window less leakage over
        # the window, less C_load VDD^2 on a rising output. The input's coupling returns
        # charge to VDD on the edge that pulls the output low, so a fall_power entry can be
        # below zero at light loads; rise plus fall, the energy of a cycle, never is.
        "  /* internal_power: VDD energy of the edge, less leakage over its window, less C_load VDD^2 "
        "on a rising output; fall_power may be negative, rise plus fall is not */",
    ]
    for kind, group, first in (("lu_table_template", DELAY_TEMPLATE, "input_net_transition"),
                               ("power_lut_template", ENERGY_TEMPLATE, "input_transition_time")):
        lines += template(kind, group, [(first, index["slews"], TIME),
                                        ("total_output_net_capacitance", index["loads"], CAPACITANCE)])
    if "clock_slews" not in index:
        return lines

    # Flip-flops: CLK's own index within its slew bound, constraint and pulse tables, and
    # input-pin energy over the slew alone
    clocks, own, clock_table = index["clock_slews"], index["constraint_slews"], index["constraint_clock_slews"]
    names = constraint_templates(index)
    loads = ("total_output_net_capacitance", index["loads"], CAPACITANCE)
    lines += template("lu_table_template", CLOCK_DELAY_TEMPLATE, [("input_net_transition", clocks, TIME), loads])
    lines += template("power_lut_template", CLOCK_ENERGY_TEMPLATE, [("input_transition_time", clocks, TIME), loads])
    lines += template("lu_table_template", names["constraint"], [("constrained_pin_transition", own, TIME),
                                                                 ("related_pin_transition", clock_table, TIME)])
    lines += template("lu_table_template", names["pulse"], [("constrained_pin_transition", own, TIME)])
    lines += template("lu_table_template", names["clock_pulse"], [("constrained_pin_transition", clock_table, TIME)])
    lines += template("power_lut_template", PASSIVE_TEMPLATE, [("input_transition_time", index["slews"], TIME)])
    lines += template("power_lut_template", CLOCK_PASSIVE_TEMPLATE, [("input_transition_time", clocks, TIME)])
    return lines


def constraint_templates(index):
    """Names of the constraint and pulse templates, by the length of their indexes."""
    own, clock = len(index["constraint_slews"]), len(index["constraint_clock_slews"])
    return {"constraint": f"constraint_{own}x{clock}", "pulse": f"pulse_{own}", "clock_pulse": f"pulse_clock_{clock}"}


def size_of(rows):
    """A table's size as text, its row count by each row length it holds ("4 by 3/4")."""
    widths = sorted({len(row) for row in rows})
    return f"{len(rows)} by {'/'.join(map(str, widths)) or 0}"


def shaped(rows, shape, where):
    """rows, refused unless they are shape[0] rows of shape[1] entries each."""
    if len(rows) != shape[0] or any(len(row) != shape[1] for row in rows):
        raise LibertyError(f"{where} is {size_of(rows)}, not {shape[0]} by {shape[1]} as its index")
    return rows


def template(kind, name, axes):
    """A table template over (variable, index, scale) axes."""
    lines = [f"  {kind} ({name}) {{"]
    for number_, (variable, values, scale) in enumerate(axes, 1):
        lines.append(f"    variable_{number_} : {variable};")
    for number_, (variable, values, scale) in enumerate(axes, 1):
        lines.append(f"    index_{number_} (\"{', '.join(significant(value * scale) for value in values)}\");")
    lines.append("  }")
    return lines


def significant(value):
    text = f"{value:.5g}"
    return "0" if text == "-0" else text


def table(name, template, rows, scale, indent="        "):
    lines = [f"{indent}{name} ({template}) {{", f"{indent}  values ( \\"]
    for number_, row in enumerate(rows):
        tail = ", \\" if number_ < len(rows) - 1 else " \\"
        lines.append(f"{indent}    \"{', '.join(significant(value * scale) for value in row)}\"{tail}")
    lines += [f"{indent}  );", f"{indent}}}"]
    return lines


def timing_groups(arcs, output):
    lines = []
    for arc in arcs:
        if arc["output"] != output:
            continue
        kind = arc.get("timing_type", "combinational")
        clocked = "slews" in arc
        condition = []
        if arc["when"] is not None:
            condition = [f"        when : \"{arc['when'][0]}\";", f"        sdf_cond : \"{arc['when'][1]}\";"]
        if kind == "rising_edge":
            sense = "non_unate"
        else:
            sense = "positive_unate" if arc["positive"] else "negative_unate"
        lines += ["      timing () {", f"        related_pin : \"{arc['pin']}\";",
                  f"        timing_sense : {sense};", f"        timing_type : {kind};", *condition]
        delay_template = CLOCK_DELAY_TEMPLATE if clocked else DELAY_TEMPLATE
        for edge in ("rise", "fall"):
            if edge in arc:
                lines += table(f"cell_{edge}", delay_template, arc[edge]["delay"], TIME)
                lines += table(f"{edge}_transition", delay_template, arc[edge]["slew"], TIME)
        lines.append("      }")
    for arc in arcs:
        if arc["output"] != output:
            continue
        condition = [] if arc["when"] is None else [f"        when : \"{arc['when'][0]}\";"]
        lines += ["      internal_power () {", f"        related_pin : \"{arc['pin']}\";", *condition]
        energy_template = CLOCK_ENERGY_TEMPLATE if "slews" in arc else ENERGY_TEMPLATE
        for edge in ("rise", "fall"):
            if edge in arc:
                lines += table(f"{edge}_power", energy_template, arc[edge]["energy"], ENERGY)
        lines.append("      }")
    return lines


def constraint_groups(measured, pin, clock, index):
    """Setup, hold, recovery and removal of one pin against the rising clock; rows are the
    pin's slew, columns the clock's, and a rise_constraint is the pin's own rising edge."""
    lines = []
    name = constraint_templates(index)["constraint"]
    shape = (len(index["constraint_slews"]), len(index["constraint_clock_slews"]))
    for kind, timing_type in CONSTRAINT_TYPES:
        tables = measured["constraints"].get(kind, {})
        if pin not in measured["constraint_pins"].get(kind, ()):
            continue
        lines += ["      timing () {", f"        related_pin : \"{clock}\";", f"        timing_type : {timing_type};"]
        for edge in ("rise", "fall"):
            if edge in tables:
                rows = shaped(tables[edge], shape, f"{kind} {edge}_constraint of {pin}")
                lines += table(f"{edge}_constraint", name, rows, TIME)
        lines.append("      }")
    return lines


def pulse_group(pin, high, low, template_name, entries):
    """The least pulse width of a pin: rise_constraint for a high pulse, fall_constraint for a low one."""
    lines = ["      timing () {", f"        related_pin : \"{pin}\";", "        timing_type : min_pulse_width;"]
    for edge, widths in (("rise", high), ("fall", low)):
        if widths is not None:
            rows = shaped([widths], (1, entries), f"min_pulse_width {edge}_constraint of {pin}")
            lines += table(f"{edge}_constraint", template_name, rows, TIME)
    return lines + ["      }"]


def pin_energy_groups(groups, template_name):
    """Energy of an input pin's own edges that leave the output unchanged, by state."""
    lines = []
    for group in groups:
        condition = [] if group["when"] is None else [f"        when : \"{group['when']}\";"]
        lines += ["      internal_power () {", *condition]
        for edge in ("rise", "fall"):
            if edge in group:
                lines += table(f"{edge}_power", template_name, [group[edge]], ENERGY)
        lines.append("      }")
    return lines


def flop_pin_lines(module, pin, measured, index):
    """Constraints, pulse widths and pin energy of one input of a flip-flop."""
    state = module.STATE
    clock, clear = state["clocked_on"], state["clear"].lstrip("!")
    lines = constraint_groups(measured, pin, clock, index)
    pulses, names = measured["pulses"], constraint_templates(index)
    if pin == clock:
        lines += pulse_group(pin, pulses["clock_high"], pulses["clock_low"], names["clock_pulse"],
                             len(index["constraint_clock_slews"]))
    elif pin == clear:
        lines += pulse_group(pin, None, pulses["reset_low"], names["pulse"], len(index["constraint_slews"]))
    template_name = CLOCK_PASSIVE_TEMPLATE if pin == clock else PASSIVE_TEMPLATE
    return lines + pin_energy_groups(measured["pin_energy"].get(pin, []), template_name)


def leakage_groups(measured):
    inputs = measured.get("leakage_pins", measured["inputs"])
    lines = [f"    cell_leakage_power : {significant(measured['leakage_mean'] * POWER)};"]
    for key, value in sorted(measured["leakage"].items()):
        condition = "&".join(pin if level == "1" else f"!{pin}" for pin, level in zip(inputs, key))
        lines += ["    leakage_power () {", f"      when : \"{condition}\";",
                  f"      value : {significant(value * POWER)};", "    }"]
    return lines


def input_pin_lines(measured, index):
    rise, fall = measured["rise"], measured["fall"]
    bound = measured.get("max_transition", index["slews"][-1])
    phases = []
    if "slew_bound" in measured:
        # The CLK slew at which a D edge at the falling CLK edge would reach Q
        found = measured["slew_bound"]
        reach = "at least " if found["limited"] else ""
        supplies = ", ".join(number(vdd) for vdd in found["supplies"])
        phases.append(f"      /* no D edge at the falling CLK edge reaches Q up to a CLK slew of {reach}"
                      f"{significant(found['bound'] * TIME)} ns at ff, 125 C and {supplies} V */")
    if "by_clock" in measured:
        # A pin whose load changes with the clock: the figures are the larger phase's
        low, high = (measured["by_clock"][level] for level in ("0", "1"))
        phases.append(f"      /* {significant((low['rise'] + low['fall']) / 2 * CAPACITANCE)} pF while the clock is low, "
                      f"{significant((high['rise'] + high['fall']) / 2 * CAPACITANCE)} pF while it is high */")
    return [*phases,
        f"      capacitance : {significant((rise + fall) / 2 * CAPACITANCE)};",
        f"      rise_capacitance : {significant(rise * CAPACITANCE)};",
        f"      fall_capacitance : {significant(fall * CAPACITANCE)};",
        "      rise_capacitance_range ("
        f"{', '.join(significant(value * CAPACITANCE) for value in measured['rise_range'])});",
        "      fall_capacitance_range ("
        f"{', '.join(significant(value * CAPACITANCE) for value in measured['fall_range'])});",
        f"      max_transition : {significant(bound * TIME)};",
    ]


def cell(module, template, measured=None, index=None):
    area = module.SITES * template.site_width * template.height
    lines = [
        f"  cell ({module.NAME}) {{",
        f"    area : {number(area)};",
    ]
    if measured is not None:
        lines += leakage_groups(measured)
    for supply, kind in SUPPLIES.items():
        lines += [
            f"    pg_pin ({supply}) {{",
            f"      pg_type : {kind};",
            f"      voltage_name : {supply};",
            "    }",
        ]

    # State ahead of the pins that name it
    state = state_of(module)
    clock = None
    if state is not None:
        clock = state["clocked_on"]
        lines.append(f"    ff ({state['name']}, {state['inverted']}) {{")
        for key in ("clocked_on", "next_state", "clear"):
            if key in state:
                lines.append(f"      {key} : \"{state[key]}\";")
        lines.append("    }")

    for pin, direction in module.PINS.items():
        lines.append(f"    pin ({pin}) {{")
        lines.append(f"      direction : {direction};")
        if pin == clock:
            lines.append("      clock : true;")
        if pin in module.FUNCTION:
            lines.append(f"      function : \"{module.FUNCTION[pin]}\";")
        lines.append("      related_power_pin : VDD;")
        lines.append("      related_ground_pin : VSS;")
        if measured is not None and direction == "input":
            lines += input_pin_lines(measured["pins"][pin], index)
            if state is not None:
                lines += flop_pin_lines(module, pin, measured, index)
        if measured is not None and direction == "output":
            lines.append(f"      max_capacitance : {significant(index['loads'][-1] * CAPACITANCE)};")
            lines += timing_groups(measured["arcs"], pin)
        lines.append("    }")
    lines.append("  }")
    return lines


def physical_cell(module, template):
    """A cell without logic: area, supplies, and the marks that keep synthesis and sizing off it."""
    area = module.SITES * template.site_width * template.height
    lines = [f"  cell ({module.NAME}) {{", f"    area : {number(area)};", "    dont_touch : true;",
             "    dont_use : true;"]
    if module.LEF_CLASS == "CORE SPACER":
        lines.append("    is_filler_cell : true;")
    for supply, kind in SUPPLIES.items():
        lines += [f"    pg_pin ({supply}) {{", f"      pg_type : {kind};", f"      voltage_name : {supply};", "    }"]
    lines.append("  }")
    return lines


def library(modules, corner, template, characterised=None):
    """Liberty text of one corner; characterised holds that corner's index and measured cells."""
    check_corner(corner, "corner")
    logic, physical = [], []
    for module in modules:
        if is_logic(module):
            check_recipe(module)
            logic.append(module)
        elif module.PINS:
            raise LibertyError(f"{module.NAME}: has pins but no FUNCTION, and the writer knows no other kind of cell")
        elif characterised is not None:
            physical.append(module)
    if not logic:
        raise LibertyError("no logic cell among the recipes")
    names = [module.NAME for module in logic]
    for name in names:
        if names.count(name) > 1:
            raise LibertyError(f"{name}: two recipes have this name")

    index = None if characterised is None else characterised["index"]
    measured = {} if characterised is None else characterised["cells"]
    for name in measured:
        if name not in names:
            raise LibertyError(f"{name}: is characterised at {corner['name']} but has no logic recipe")
    lines = header(corner, index)
    for module in sorted(logic, key=lambda module: module.NAME):
        lines += cell(module, template, measured.get(module.NAME), index)
    for module in sorted(physical, key=lambda module: module.NAME):
        lines += physical_cell(module, template)
    lines.append("}")
    return "\n".join(lines) + "\n"


def write_all(modules, out_folder, template, limits_path=LIMITS_FILE, characterisation=None):
    # Render every corner ahead of writing, so bad input leaves no file behind
    texts = {}
    for corner in corners(limits_path):
        characterised = None
        if characterisation is not None:
            if corner["name"] not in characterisation:
                raise LibertyError(f"corner {corner['name']} is not characterised")
            characterised = characterisation[corner["name"]]
        texts[f"{library_name(corner)}.lib"] = library(modules, corner, template, characterised)

    out = Path(out_folder)
    out.mkdir(parents=True, exist_ok=True)
    paths = []
    for name, text in texts.items():
        path = out / name
        path.write_text(text)
        paths.append(path)
    return paths


# Reader

def only(group, key, where, path):
    values = group.get_attributes(key)
    if not values:
        raise LibertyError(f"{path}: {where} has no {key}")
    if len(values) > 1:
        raise LibertyError(f"{path}: {where} has {key} {len(values)} times")
    return values[0]


def numeric(group, key, where, path):
    value = only(group, key, where, path)
    if not is_number(value) or not math.isfinite(value):
        raise LibertyError(f"{path}: {where} {key} {value!s} is not a number")
    return float(value)


def plain(value):
    return getattr(value, "value", value)


def single_name(group, where, path):
    if len(group.args) != 1:
        raise LibertyError(f"{path}: {where} {group.group_name} has {len(group.args)} names, not one")
    name = str(plain(group.args[0]))
    if not NAME.fullmatch(name):
        raise LibertyError(f"{path}: {where} {group.group_name} name {name!r} is not a name")
    return name


def boolean(group, key, where, path):
    """The text of a Boolean attribute and the names in it."""
    from liberty.boolean_functions import parse_boolean_function
    from liberty.types import ArithExpression, EscapedString

    value = only(group, key, where, path)
    if not isinstance(value, (str, EscapedString, ArithExpression)):
        raise LibertyError(f"{path}: {where} {key} {value!s} is not text")
    text = str(plain(value))

    # The parser keeps a lone closing quote as part of an unquoted value
    if '"' in text:
        raise LibertyError(f"{path}: {where} {key} {text} has an unpaired quote")
    try:
        names = {str(symbol) for symbol in parse_boolean_function(text).free_symbols}
    except Exception as error:
        reason = str(error).splitlines()[0] if str(error) else type(error).__name__
        raise LibertyError(f"{path}: {where} {key} {text!r} cannot be read: {reason}") from error
    return text, names


def read_pin(group, cell_name, pins, variables, path):
    name = single_name(group, f"cell {cell_name}", path)
    where = f"cell {cell_name} pin {name}"
    direction = str(plain(only(group, "direction", where, path)))
    if direction not in READ_DIRECTIONS:
        raise LibertyError(f"{path}: {where} direction {direction!r} is not one of {', '.join(READ_DIRECTIONS)}")

    function = None
    if "function" in group:
        function, names = boolean(group, "function", where, path)
        unknown = sorted(names - set(pins) - set(variables))
        if unknown:
            kind = "pins or states" if variables else "pins"
            raise LibertyError(f"{path}: {where} function {function!r} names {kind} the cell lacks: "
                               f"{', '.join(unknown)}")
    return name, {"direction": direction, "function": function}


def ff_variables(group, where, pins, path):
    if len(group.args) != 2:
        raise LibertyError(f"{path}: {where} ff has {len(group.args)} names, not two")
    variables = [str(plain(arg)) for arg in group.args]
    for variable in variables:
        if not NAME.fullmatch(variable) or variable in pins:
            raise LibertyError(f"{path}: {where} ff name {variable!r} is not a name apart from the pins")
    if variables[0] == variables[1]:
        raise LibertyError(f"{path}: {where} ff names {variables[0]} twice")
    return variables


def read_state(group, variables, pins, where, path):
    where = f"{where} ff"
    for attribute in group.attributes:
        if attribute.name not in FF_KEYS:
            raise LibertyError(f"{path}: {where} has {attribute.name}, which is not one of {', '.join(FF_KEYS)}")
    if group.groups:
        raise LibertyError(f"{path}: {where} holds a {group.groups[0].group_name} group")

    # Clock, clear and preset name inputs only, and the next state may also name the state
    inputs = {pin for pin, entry in pins.items() if entry["direction"] == "input"}
    state = {"name": variables[0], "inverted": variables[1]}
    for key in FF_KEYS:
        if key not in ("clocked_on", "next_state") and not group.get_attributes(key):
            continue
        text, names = boolean(group, key, where, path)
        allowed = inputs | set(variables) if key == "next_state" else inputs
        unknown = sorted(names - allowed)
        if unknown:
            raise LibertyError(f"{path}: {where} {key} {text!r} names {', '.join(unknown)}, "
                               "which is not an input pin of the cell")
        state[key] = text
    return state


def read_cell(group, library, path):
    name = single_name(group, library, path)
    where = f"cell {name}"
    area = numeric(group, "area", where, path)
    if area <= 0:
        raise LibertyError(f"{path}: {where} area {area:g} is not above 0")

    # Pin names first, so a function may name a pin declared after it
    if group.get_attributes("pin"):
        raise LibertyError(f"{path}: {where} has a pin without a body")
    pin_groups = group.get_groups("pin")
    if not pin_groups:
        # Only a cell that synthesis must not use (TAP, FILL1) may go without signal pins
        marked = [str(plain(value)) for value in group.get_attributes("dont_use")]
        if marked != ["true"]:
            raise LibertyError(f"{path}: {where} has no pin and is not marked dont_use")
        return name, {"area": area, "pins": {}, "state": None}
    pin_names = [single_name(pin, where, path) for pin in pin_groups]

    # State variables next, which a function may name as well
    if group.get_attributes("ff"):
        raise LibertyError(f"{path}: {where} has an ff without a body")
    ff_groups = group.get_groups("ff")
    if len(ff_groups) > 1:
        raise LibertyError(f"{path}: {where} has {len(ff_groups)} ff groups, not one")
    variables = ff_variables(ff_groups[0], where, pin_names, path) if ff_groups else []

    pins = {}
    for pin_group in pin_groups:
        pin, entry = read_pin(pin_group, name, pin_names, variables, path)
        if pin in pins:
            raise LibertyError(f"{path}: {where} has pin {pin} twice")
        pins[pin] = entry
    state = read_state(ff_groups[0], variables, pins, where, path) if ff_groups else None
    return name, {"area": area, "pins": pins, "state": state}


def syntax_error(path, error):
    from liberty.tokenized import UnexpectedEndOfFile, UnexpectedToken

    line = getattr(error, "line_num", None)
    where = f"{path}:{line + 1}" if isinstance(line, int) else str(path)
    inner = getattr(error, "e", error)
    if isinstance(inner, UnexpectedEndOfFile) or (isinstance(inner, UnexpectedToken) and inner.actual is None):
        return f"{where}: syntax error, the file ends early (an unbalanced brace or a truncated file)"
    if isinstance(inner, UnexpectedToken):
        expected, actual = ("".join(item) if isinstance(item, list) else str(item)
                            for item in (inner.expected, inner.actual))
        return f"{where}: syntax error, {actual!r} where {expected} belongs"
    return f"{where}: syntax error: {inner!r}"


def read(path):
    """Read a Liberty file into a plain structure, or raise LibertyError naming the file."""
    # Import here, because liberty-parser loads sympy and writing needs neither
    from liberty.parser import parse_multi_liberty

    path = Path(path)
    try:
        data = path.read_text()
    except OSError as error:
        raise LibertyError(f"{path}: cannot be read: {error.strerror or error}") from error
    except UnicodeDecodeError as error:
        raise LibertyError(f"{path}: is not text: {error}") from error

    # Comments blanked, keeping the line numbers
    body = re.sub(r"/\*.*?\*/", lambda m: "\n" * m.group(0).count("\n"), data, flags=re.S)

    # Parse, then check the structure that the parser lets through
    try:
        groups = parse_multi_liberty(data)
    except Exception as error:
        # A lost closing quote swallows text up to the next quote, so the parser trips a
        # line or more below it. Name the line with the odd quote instead.
        for line_number, line in enumerate(body.splitlines(), 1):
            if line.count('"') % 2:
                raise LibertyError(f"{path}:{line_number}: {line.strip()!r} has an unpaired quote") from error
        raise LibertyError(syntax_error(path, error)) from error

    # Refuse a simple attribute without its semicolon, which the parser lets through
    for line_number, line in enumerate(body.splitlines(), 1):
        text = line.strip()
        if SIMPLE.match(text) and not text.endswith(";"):
            raise LibertyError(f"{path}:{line_number}: attribute {text!r} has no semicolon")

    if len(groups) != 1:
        raise LibertyError(f"{path}: holds {len(groups)} top groups, not one library")
    top = groups[0]
    if top.group_name != "library":
        raise LibertyError(f"{path}: top group is {top.group_name}, not library")
    name = single_name(top, "file", path)
    where = f"library {name}"
    result = {
        "name": name,
        "voltage": numeric(top, "nom_voltage", where, path),
        "temperature": numeric(top, "nom_temperature", where, path),
        "cells": {},
    }
    if top.get_attributes("cell"):
        raise LibertyError(f"{path}: {where} has a cell without a body")
    cell_groups = top.get_groups("cell")
    if not cell_groups:
        raise LibertyError(f"{path}: {where} has no cell")
    for group in cell_groups:
        cell_name, entry = read_cell(group, where, path)
        if cell_name in result["cells"]:
            raise LibertyError(f"{path}: {where} has cell {cell_name} twice")
        result["cells"][cell_name] = entry
    return result


# Timing tables

def parsed(path):
    from liberty.parser import parse_liberty

    path = Path(path)
    try:
        return parse_liberty(path.read_text())
    except OSError as error:
        raise LibertyError(f"{path}: cannot be read: {error.strerror or error}") from error
    except Exception as error:
        raise LibertyError(syntax_error(path, error)) from error


def text_of(group, key):
    values = group.get_attributes(key)
    return None if not values else str(plain(values[0]))


TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                 "rise_constraint", "fall_constraint")
DELAY_TABLES = TIMING_TABLES[:4]


def values_of(table, where, path):
    try:
        return [[float(value) for value in row] for row in table.get_array("values")]
    except Exception as error:
        raise LibertyError(f"{path}: {where} values cannot be read: {error}") from error


def cell_timing(path):
    """Every timing group of every cell: its pin, related pin, type, sense, when, sdf_cond and tables."""
    top = parsed(path)
    result = {}
    for cell_group in top.get_groups("cell"):
        name = str(plain(cell_group.args[0]))
        groups = []
        for pin_group in cell_group.get_groups("pin"):
            pin = str(plain(pin_group.args[0]))
            for timing in pin_group.get_groups("timing"):
                where = f"cell {name} pin {pin} timing"
                related = text_of(timing, "related_pin")
                if related is None:
                    raise LibertyError(f"{path}: {where} has no related_pin")
                where = f"{where} from {related}"

                # Tables present, each at most once
                tables = {}
                for table in TIMING_TABLES:
                    found = timing.get_groups(table)
                    if len(found) > 1:
                        raise LibertyError(f"{path}: {where} has {len(found)} {table} tables, not one")
                    if found:
                        tables[table] = values_of(found[0], f"{where} {table}", path)
                groups.append({
                    "pin": pin, "related_pin": related,
                    "timing_type": text_of(timing, "timing_type") or "combinational",
                    "timing_sense": text_of(timing, "timing_sense"),
                    "when": text_of(timing, "when"), "sdf_cond": text_of(timing, "sdf_cond"),
                    "tables": tables,
                })
        result[name] = groups
    return result


def combinational_arcs(name, groups, path):
    """The combinational groups of one cell as arcs, each with its four delay and slew tables."""
    arcs = []
    for group in groups:
        if group["timing_type"] != "combinational":
            continue
        for table in DELAY_TABLES:
            if table not in group["tables"]:
                raise LibertyError(f"{path}: cell {name} pin {group['pin']} timing from "
                                   f"{group['related_pin']} has 0 {table} tables, not one")
        arcs.append({
            "output": group["pin"], "pin": group["related_pin"], "when": group["when"],
            "sdf_cond": group["sdf_cond"], "sense": group["timing_sense"],
            **{table: group["tables"][table] for table in DELAY_TABLES},
        })
    return arcs


def timing_tables(path):
    """Every combinational arc of every cell: output, related pin, when, sdf_cond and delay tables."""
    return {name: combinational_arcs(name, groups, path) for name, groups in cell_timing(path).items()}


def max_transitions(path, cell):
    """Each pin's max_transition of one cell, in s; a pin without one is left out."""
    top = parsed(path)
    groups = [group for group in top.get_groups("cell") if str(plain(group.args[0])) == cell]
    if len(groups) != 1:
        raise LibertyError(f"{path}: holds cell {cell} {len(groups)} times, not once")
    found = {}
    for pin_group in groups[0].get_groups("pin"):
        pin = str(plain(pin_group.args[0]))
        if pin_group.get_attributes("max_transition"):
            found[pin] = numeric(pin_group, "max_transition", f"cell {cell} pin {pin}", path) / TIME
    return found
