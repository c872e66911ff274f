# Combinational cell characterisation
import itertools
from dataclasses import dataclass
from pathlib import Path

from gravel.char import decks, measure
from gravel.char.measure import MeasureError
from gravel.char.pool import Task, printed
from gravel.writers.liberty import function_names

# Table index: input slew 20 % to 80 % in s, load in F
SLEWS = (0.01e-9, 0.03e-9, 0.08e-9, 0.2e-9, 0.45e-9, 1.0e-9, 2.0e-9)
LOADS = (0.5e-15, 2e-15, 5e-15, 13.5e-15, 30e-15, 60e-15, 120e-15)

# The share of the swing that a 20 % to 80 % slew spans on a straight ramp
SLEW_SPAN = 0.6

# Edge timing: every run starts settled, and each edge gets time to settle before the next.
# The settle time takes a pull-up or pull-down of 30 kOhm through ten time constants,
# which covers the weakest stack here at the slow corner; a run that still has not
# settled stops the characteriser rather than give a wrong table.
START = 0.1e-9
SETTLE_FLOOR = 0.5e-9
SETTLE_RESISTANCE = 30e3
SETTLE_SELF = 3e-15
SETTLE_CONSTANTS = 10
SETTLED_SHARE = 0.02
POINTS = 50

# A side output that sits within this share of a rail counts as a logic level
LEVEL_SHARE = 0.1


class CharError(RuntimeError):
    pass


@dataclass(frozen=True)
class Arc:
    output: str
    pin: str
    side: tuple          # ((pin, level), ...) of the other inputs
    positive: bool

    @property
    def label(self):
        side = "".join(f"_{pin}{level}" for pin, level in self.side)
        return f"{self.pin}_{self.output}{side}"


# Functions

def evaluator(function, where):
    """A Python function of a dict of pin levels, from a recipe function of !, &, | and pins."""
    names = function_names(function, where)
    text = function.replace("!", " not ").replace("&", " and ").replace("|", " or ").strip()
    code = compile(text, where, "eval")

    def evaluate(levels):
        missing = [name for name in names if name not in levels]
        if missing:
            raise CharError(f"{where}: no level for {', '.join(missing)}")
        return bool(eval(code, {"__builtins__": {}}, {name: bool(levels[name]) for name in names}))
    return evaluate


def inputs_of(module):
    return [pin for pin, direction in module.PINS.items() if direction == "input"]


def states(module):
    """Every input state, first input as the most significant level."""
    pins = inputs_of(module)
    return [dict(zip(pins, levels)) for levels in itertools.product((0, 1), repeat=len(pins))]


def arcs(module):
    """One arc for each output, input and state of the other inputs in which the input decides the output."""
    pins = inputs_of(module)
    found = []
    for output, function in module.FUNCTION.items():
        evaluate = evaluator(function, f"{module.NAME} pin {output}")
        for pin in pins:
            others = [other for other in pins if other != pin]
            for levels in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, levels))
                low, high = evaluate({**side, pin: 0}), evaluate({**side, pin: 1})
                if low != high:
                    found.append(Arc(output, pin, tuple(side.items()), positive=high))
    return found


def when(arc, arcs_of_pin):
    """The Liberty when and sdf_cond of an arc, or None where it is its pin's only arc."""
    if len(arcs_of_pin) == 1:
        return None
    liberty = "&".join(pin if level else f"!{pin}" for pin, level in arc.side)
    sdf = " && ".join(f"{pin} == 1'b{level}" for pin, level in arc.side)
    return liberty, sdf


def when_coverage(module, output, pin, conditions):
    """States of the other inputs in which pin decides output, against the arcs' when conditions.

    conditions holds one entry for each arc of the pin pair, None for an arc without when.
    Returns the decisive states that no arc covers, those that more than one covers, and the
    states that a condition covers although the pin does not decide the output there.
    """
    function = module.FUNCTION.get(output)
    if function is None:
        raise CharError(f"{module.NAME}: {output} is not an output with a function")
    if pin not in inputs_of(module):
        raise CharError(f"{module.NAME}: {pin} is not an input")
    evaluate = evaluator(function, f"{module.NAME} pin {output}")
    tests = [(lambda levels: True) if text is None else evaluator(text, f"{module.NAME} when {text!r}")
             for text in conditions]
    others = [other for other in inputs_of(module) if other != pin]
    missing, doubled, stray = [], [], []
    for levels in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, levels))
        decisive = evaluate({**side, pin: 0}) != evaluate({**side, pin: 1})
        count = sum(1 for test in tests if test(side))
        key = "".join(f"{other}={level} " for other, level in side.items()).strip() or "(none)"
        if decisive and count == 0:
            missing.append(key)
        elif decisive and count > 1:
            doubled.append(key)
        elif not decisive and count and any(text is not None for text in conditions):
            stray.append(key)
    return missing, doubled, stray


# Decks

def settle_time(load):
    return SETTLE_FLOOR + SETTLE_CONSTANTS * SETTLE_RESISTANCE * (load + SETTLE_SELF)


def run_plan(slew, load, data):
    """Input low, a rising edge at START, a falling edge one half-period later."""
    ramp = slew / SLEW_SPAN
    half = ramp + settle_time(load)
    rise, fall = START, START + half
    stop = START + 2 * half
    points = [(0.0, 0.0), (rise, 0.0), (rise + ramp, 1.0), (fall, 1.0), (fall + ramp, 0.0), (stop * 10, 0.0)]
    return {"points": points, "load": load, "stop": stop, "step": half / POINTS, "data": data,
            "rise": rise, "fall": fall, "half": half}


def scaled_points(run, vdd):
    return {**run, "points": [(time, level * vdd) for time, level in run["points"]]}


def arc_tasks(module, arc, corner, netlist, leakage):
    """One deck for each input slew, holding a run for each load."""
    vdd = corner["vdd"]
    tasks = []
    for slew_index, slew in enumerate(SLEWS):
        name = f"{module.NAME}_{arc.label}_s{slew_index}"
        runs = [run_plan(slew, load, f"{name}_l{load_index}.txt") for load_index, load in enumerate(LOADS)]
        pins = {pin: level for pin, level in arc.side}
        pins[arc.pin] = None
        deck, vectors = decks.transient(f"{name} at {corner['name']}", corner, netlist, module.NAME, pins,
                                        [scaled_points(run, vdd) for run in runs])
        side = dict(arc.side)
        context = {
            "vdd": vdd, "runs": runs, "vectors": vectors,
            "input": f"v({decks.node(arc.pin)})", "output": f"v({decks.node(arc.output)})",
            "input_current": f"i(v{decks.node(arc.pin)})", "positive": arc.positive,
            "leak_low": leakage[state_key({**side, arc.pin: 0}, inputs_of(module))],
            "leak_high": leakage[state_key({**side, arc.pin: 1}, inputs_of(module))],
        }
        tasks.append(Task(name, deck, "arc", context))
    return tasks


def leakage_task(module, corner, netlist):
    name = f"{module.NAME}_leakage"
    all_states = states(module)
    deck, outputs = decks.leakage(f"{name} at {corner['name']}", corner, netlist, module.NAME, all_states)
    expected = {}
    for output, function in module.FUNCTION.items():
        evaluate = evaluator(function, f"{module.NAME} pin {output}")
        expected[decks.node(output)] = [evaluate(state) for state in all_states]
    context = {"vdd": corner["vdd"], "states": all_states, "expected": expected,
               "inputs": inputs_of(module)}
    return Task(name, deck, "leakage", context)


def state_key(state, pins):
    return "".join(str(state[pin]) for pin in pins)


# Measurements, run in the pool's workers

def measure_leakage(deck, log, context):
    values = printed(log, deck)
    vdd = context["vdd"]
    result = {}
    for index, state in enumerate(context["states"]):
        key = state_key(state, context["inputs"])
        name = f"power_{index}"
        if name not in values:
            raise MeasureError(f"prints no {name}, so state {key} has no leakage")
        for output, levels in context["expected"].items():
            level = values.get(f"{output}_{index}")
            if level is None:
                raise MeasureError(f"prints no {output}_{index}")
            target = vdd if levels[index] else 0.0
            if abs(level - target) > LEVEL_SHARE * vdd:
                raise MeasureError(f"{output} is {level:.4g} V in state {key}, not the function's {target:g} V")
        power = values[name]
        if power <= 0:
            raise MeasureError(f"leakage of state {key} is {power:g} W, not above zero")
        result[key] = power
    return result


def measure_edge(wave, context, run, start, input_rising):
    vdd = context["vdd"]
    output_rising = input_rising == context["positive"]
    stop = start + run["half"]
    measure.settled(wave, context["output"], 0.0 if output_rising else vdd, start, SETTLED_SHARE * vdd)
    measure.settled(wave, context["output"], vdd if output_rising else 0.0, stop, SETTLED_SHARE * vdd)
    delay = measure.delay(wave, context["input"], context["output"], vdd, start, input_rising, output_rising)
    slew = measure.slew(wave, context["output"], vdd, start, output_rising)
    supply = measure.supply_energy(wave, "i(vvdd)", vdd, start, stop)
    leakage = 0.5 * (context["leak_low"] + context["leak_high"])
    energy = measure.internal_energy(supply, leakage, run["half"], run["load"], vdd, output_rising)
    charge = measure.delivered_charge(wave, context["input_current"], start, stop)
    capacitance = measure.pin_capacitance(charge, vdd, input_rising)
    edge = "rise" if output_rising else "fall"
    return edge, {"delay": delay, "slew": slew, "energy": energy, "capacitance": capacitance}


def check_cycle(row, load):
    """One edge may return charge to VDD through the input's coupling, but never a whole cycle."""
    cycle = row["rise"]["energy"] + row["fall"]["energy"]
    if cycle <= 0:
        raise MeasureError(f"rise plus fall internal energy {cycle:g} J at load {load:g} F is not above zero")
    return cycle


def measure_arc(deck, log, context):
    folder = Path(deck).parent
    names = context["vectors"]
    rows = []
    for run in context["runs"]:
        wave = measure.read_wrdata(folder / run["data"], names)
        row = {}
        for start, input_rising in ((run["rise"], True), (run["fall"], False)):
            edge, values = measure_edge(wave, context, run, start, input_rising)
            row[edge] = {**values, "input_edge": "rise" if input_rising else "fall"}

        check_cycle(row, run["load"])
        rows.append(row)
        (folder / run["data"]).unlink()
    return rows


MEASURES = {"arc": measure_arc, "leakage": measure_leakage}


# Results

def assemble(module, arc_list, leakage, arc_rows):
    """Tables by arc and output edge, pin capacitance and leakage of one cell."""
    table_arcs = []
    capacitance = {pin: {"rise": [], "fall": [], "all_rise": [], "all_fall": []} for pin in inputs_of(module)}
    for arc in arc_list:
        same_pin = [other for other in arc_list if other.pin == arc.pin and other.output == arc.output]
        entry = {"output": arc.output, "pin": arc.pin, "side": dict(arc.side), "positive": arc.positive,
                 "when": when(arc, same_pin)}
        for edge in ("rise", "fall"):
            entry[edge] = {quantity: [[arc_rows[arc][slew][load][edge][quantity] for load in range(len(LOADS))]
                                      for slew in range(len(SLEWS))]
                           for quantity in ("delay", "slew", "energy")}
        table_arcs.append(entry)

        # Pin capacitance by the input's own edge, at the fastest slew and lightest load
        for edge in ("rise", "fall"):
            input_edge = arc_rows[arc][0][0][edge]["input_edge"]
            capacitance[arc.pin][input_edge].append(arc_rows[arc][0][0][edge]["capacitance"])
            capacitance[arc.pin][f"all_{input_edge}"] += [arc_rows[arc][slew][load][edge]["capacitance"]
                                                         for slew in range(len(SLEWS))
                                                         for load in range(len(LOADS))]
    pins = {}
    for pin, values in capacitance.items():
        if not values["rise"] or not values["fall"]:
            raise CharError(f"{module.NAME}: input {pin} reaches no output, so it has no capacitance")
        pins[pin] = {
            "rise": sum(values["rise"]) / len(values["rise"]),
            "fall": sum(values["fall"]) / len(values["fall"]),
            "rise_range": [min(values["all_rise"]), max(values["all_rise"])],
            "fall_range": [min(values["all_fall"]), max(values["all_fall"])],
        }
    return {
        "inputs": inputs_of(module),
        "arcs": table_arcs,
        "pins": pins,
        "leakage": leakage,
        "leakage_mean": sum(leakage.values()) / len(leakage),
    }
