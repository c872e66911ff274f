# Flip-flop characterisation: arcs, constraints, pulse widths, energy and leakage of DFFR_X1
#
# Every bench starts in reset, with the clear pin low at time zero, so that the operating
# point has one solution, and reaches its state through clock edges. Times are those of an
# edge's 50 % point, as Liberty's thresholds take them.
from dataclasses import dataclass
from pathlib import Path

from gravel.char import decks, measure, search
from gravel.char.combinational import (LEVEL_SHARE, LOADS, SETTLED_SHARE, SLEW_SPAN, SLEWS, START, CharError,
                                      settle_time)
from gravel.char.measure import MeasureError
from gravel.char.pool import Further, Session, Task, printed, run_deck

# Edges that only lead up to a measurement; benches start at the combinational ones' START
FAST = SLEWS[0]

# Internal settle: a multiple of the CLK-to-Q delay that the calibration run measures,
# with a floor. The calibration run starts with long phases and lengthens them tenfold
# while Q has not settled, at most CALIBRATION_TRIES times.
SETTLE_FLOOR = 0.3e-9
SETTLE_DELAYS = 3
CALIBRATION_PHASE = 2e-9
CALIBRATION_TRIES = 3

# Time steps of a run: its transient step is its length over this
STEPS_PER_RUN = 200

# Constraint tables over the constrained pin's slew (rows) and CLK's (columns), with entries
# where the constraints bend, so that a straight line between two entries is close to the
# flip-flop; each index ends at its pin's max_transition, and 0.2 ns is an entry of both.
# A pulse table takes the index of its pin: CLK's pulses the columns', RESET_B's the rows'.
CONSTRAINT_SLEWS = (0.03e-9, 0.2e-9, 0.25e-9, 0.35e-9, 0.4e-9, 0.5e-9, 0.6e-9, 0.7e-9, 0.8e-9, 1.0e-9, 1.2e-9,
                    1.5e-9, 2.0e-9)
CONSTRAINT_CLOCK_SLEWS = (0.03e-9, 0.05e-9, 0.12e-9, 0.2e-9, 0.25e-9, 0.4e-9, 0.5e-9, 0.7e-9, 1.0e-9, 1.2e-9,
                          2.0e-9)
CONSTRAINT_LOAD = LOADS[0]
FIRST_POINT_STEP = 32e-12

# A pulse's least width grows by about half the growth of its ramp, and a point one step of
# slew away from its neighbour starts its bracket with this share of the change of ramp
PULSE_GROWTH = 0.5
STEP_SHARE = 0.15

# Leakage: the operating point of each reachable state, set near the node voltages of a
# transient that ended in it, because floating stack nodes charge for microseconds
# States of (CLK, D, clear pin, Q): any CLK and D with Q high or low, and Q low in reset
REACHABLE = 12


@dataclass(frozen=True)
class Pins:
    clock: str
    data: str
    clear: str
    output: str


def pins_of(module):
    """Clock, data, active-low clear and output of a positive-edge flip-flop recipe."""
    state = getattr(module, "STATE", None)
    inputs = [pin for pin, direction in module.PINS.items() if direction == "input"]
    if not state:
        raise CharError(f"{module.NAME}: has no STATE, so it is not a flip-flop")
    clock, data, clear = state.get("clocked_on"), state.get("next_state"), state.get("clear", "")
    if not clear.startswith("!") or clear[1:] not in inputs:
        raise CharError(f"{module.NAME}: STATE clear {clear!r} is not an active-low input pin; "
                        "this characteriser measures a flip-flop with one")
    if clock not in inputs or data not in inputs:
        raise CharError(f"{module.NAME}: STATE clocked_on {clock!r} and next_state {data!r} "
                        "must each be one input pin")
    outputs = [pin for pin, function in module.FUNCTION.items() if function == state["name"]]
    if len(outputs) != 1 or len(module.FUNCTION) != 1:
        raise CharError(f"{module.NAME}: needs one output whose function is {state['name']}, and no other")
    return Pins(clock, data, clear[1:], outputs[0])


def ramp(slew):
    return slew / SLEW_SPAN


def settle_of(clock_to_q):
    return max(SETTLE_FLOOR, SETTLE_DELAYS * clock_to_q)


# Input waves

class Sequence:
    """Input edges in time order on each pin, from the levels at time zero."""

    def __init__(self, levels):
        self.start = dict(levels)
        self.level = dict(levels)
        self.edges = {pin: [] for pin in levels}

    def edge(self, pin, level, at, slew):
        if self.level[pin] == level:
            raise CharError(f"{pin} is already at {level}, so it has no edge at {at:g} s")
        if at - ramp(slew) / 2 < 0:
            raise CharError(f"the {pin} edge at {at:g} s starts before time zero")
        self.edges[pin].append((at, slew, level))
        self.level[pin] = level
        return at

    def wave(self, pin, vdd, stop):
        """PWL points in volts: the level at time zero plus each edge's ramp, held within the rails.

        Edges that overlap, as the two of a pulse shorter than its ramps do, add, so that the
        pulse reaches only part of the swing.
        """
        ramps = [(at - ramp(slew) / 2, ramp(slew), 1 if level else -1) for at, slew, level in self.edges[pin]]
        times = sorted({0.0, stop * 10, *(start for start, _, _ in ramps), *(start + width for start, width, _ in ramps)})

        def share(time):
            total = self.start[pin] + sum(sign * min(max((time - start) / width, 0.0), 1.0)
                                          for start, width, sign in ramps)
            return min(max(total, 0.0), 1.0)
        return [(time, share(time) * vdd) for time in times]

    def waves(self, vdd, stop):
        return {pin: self.wave(pin, vdd, stop) for pin in self.start}


def reset_start(pins, data, settle):
    """Q low: the clear pin low from time zero, released with a fast edge."""
    sequence = Sequence({pins.clock: 0, pins.data: data, pins.clear: 0})
    at = START + ramp(FAST)
    sequence.edge(pins.clear, 1, at, FAST)
    return sequence, at + settle


def stored_one(pins, settle, output_settle=None):
    """Q high, CLK low and D high: a reset start, then one clock pulse.

    output_settle is the time that Q takes to rise into its load, where that is longer.
    """
    rise = max(settle, output_settle or 0.0)
    sequence, at = reset_start(pins, 1, settle)
    sequence.edge(pins.clock, 1, at, FAST)
    sequence.edge(pins.clock, 0, at + rise, FAST)
    return sequence, at + rise + settle


def run(sequence, vdd, stop, load, data, marks):
    return {"waves": sequence.waves(vdd, stop), "stop": stop, "load": load, "step": stop / STEPS_PER_RUN,
            "data": data, "marks": marks}


# Benches of the constraint searches, one run each at a given offset or width

def constraint_run(kind, pins, level, slews, offset, settle, vdd, data):
    """One trial of a setup, hold, recovery, removal or pulse width.

    kind is setup, hold, recovery, removal, clock_high, clock_low or reset_low; level is
    the data edge of setup and hold (1 rising), the stored level of a clock pulse, or the
    CLK level during a reset pulse. slews holds the constrained pin's slew and CLK's.
    offset is the constraint's time: from the constrained edge to the CLK edge for setup
    and recovery, from the CLK edge to the constrained edge for hold and removal, and the
    pulse's width between its 50 % points.
    """
    own, clock = slews
    clock_ramp, own_ramp = ramp(clock), ramp(own)
    marks = {"kind": kind, "level": level}
    if kind in ("setup", "recovery"):
        if kind == "setup":
            sequence, at = reset_start(pins, 0, settle) if level else stored_one(pins, settle)
            pin, target = pins.data, level
        else:
            sequence = Sequence({pins.clock: 0, pins.data: 1, pins.clear: 0})
            at, pin, target = START + settle, pins.clear, 1
        first = at + max(own_ramp / 2, clock_ramp / 2 - offset)
        sequence.edge(pin, 1 - sequence.level[pin], first, own)
        clock_at = sequence.edge(pins.clock, 1, first + offset, clock)
        end = max(first + own_ramp / 2, clock_at + clock_ramp / 2)
    elif kind in ("hold", "removal"):
        if kind == "hold" and level:
            sequence, at = stored_one(pins, settle)
            sequence.edge(pins.data, 0, at, FAST)
            at, target = at + settle, 0
        elif kind == "hold":
            sequence, at = reset_start(pins, 1, settle)
            target = 1
        else:
            sequence = Sequence({pins.clock: 0, pins.data: 1, pins.clear: 0})
            at, target = START + settle, 0
        pin = pins.data if kind == "hold" else pins.clear
        clock_at = sequence.edge(pins.clock, 1, at + max(clock_ramp / 2, own_ramp / 2 - offset), clock)
        sequence.edge(pin, 1 - sequence.level[pin], clock_at + offset, own)
        end = max(clock_at + clock_ramp / 2, clock_at + offset + own_ramp / 2)
    elif kind == "clock_high":
        if level:
            sequence, at = reset_start(pins, 1, settle)
        else:
            sequence, at = stored_one(pins, settle)
            sequence.edge(pins.data, 0, at, FAST)
            at += settle
        clock_at = sequence.edge(pins.clock, 1, at + clock_ramp / 2, clock)
        sequence.edge(pins.clock, 0, clock_at + offset, clock)
        end, target = max(clock_at, clock_at + offset) + clock_ramp / 2, level
    elif kind == "clock_low":
        sequence, at = reset_start(pins, 1 - level, settle)
        sequence.edge(pins.clock, 1, at, FAST)
        sequence.edge(pins.data, level, at + settle, FAST)
        falls = at + 2 * settle + clock_ramp / 2
        sequence.edge(pins.clock, 0, falls, clock)
        clock_at = sequence.edge(pins.clock, 1, falls + offset, clock)
        end, target = max(falls, clock_at) + clock_ramp / 2, level
    elif kind == "reset_low":
        sequence, at = stored_one(pins, settle)
        if level:
            sequence.edge(pins.clock, 1, at, FAST)
            at += settle
        falls = sequence.edge(pins.clear, 0, at + own_ramp / 2, own)
        sequence.edge(pins.clear, 1, falls + offset, own)
        clock_at, end, target = None, max(falls, falls + offset) + own_ramp / 2, 0
    else:
        raise CharError(f"no constraint bench named {kind}")
    stop = end + settle
    marks.update({"clock_at": clock_at, "clock_slew": clock, "target": target, "watch": at, "end": stop})
    return run(sequence, vdd, stop, CONSTRAINT_LOAD, data, marks)


def trial_outcome(wave, context, marks):
    """Q at the end, the largest stray of Q from its starting rail, and CLK to Q where Q switched."""
    vdd, output, clock = context["vdd"], context["output"], context["clock"]
    final = measure.value_at(wave, output, marks["end"])
    start = measure.value_at(wave, output, marks["watch"])
    rail = vdd if start > vdd / 2 else 0.0
    stray = measure.excursion(wave, output, rail, marks["watch"], marks["end"])
    delay = None
    if marks["clock_at"] is not None:
        begin = marks["clock_at"] - ramp(marks["clock_slew"]) / 2
        try:
            delay = measure.delay(wave, clock, output, vdd, begin, True, bool(marks["target"]))
        except MeasureError:
            delay = None
    return {"final": final, "stray": stray, "delay": delay}


def passes(kind, outcome, target, early, vdd):
    """The plan's rule: Q ends right with CLK to Q within the push-out, or Q holds its rail."""
    if kind == "removal":
        return search.stays(outcome["stray"], vdd)
    if not search.ends_right(outcome["final"], target * vdd, vdd):
        return False
    if kind == "reset_low":
        return True
    return outcome["delay"] is not None and search.within_push_out(outcome["delay"], early)


# Arc benches: CLK to Q for both edges of Q, and the clear with CLK low or high

def clock_arc_run(pins, slew, load, settle, vdd, data):
    """Q rises at one CLK edge and falls at the next; a window of each edge is measured."""
    window = ramp(slew) + max(settle, settle_time(load))
    sequence, at = reset_start(pins, 1, settle)
    rise = sequence.edge(pins.clock, 1, at + ramp(slew) / 2, slew)
    after = rise - ramp(slew) / 2 + window
    sequence.edge(pins.data, 0, after + ramp(FAST) / 2, FAST)
    sequence.edge(pins.clock, 0, after + settle, slew)
    fall = sequence.edge(pins.clock, 1, after + 2 * settle + ramp(slew), slew)
    stop = fall - ramp(slew) / 2 + window
    edges = [
        {"pin": pins.clock, "at": rise, "output_rising": True, "window": window,
         "before": (0, 1, 1, 0), "after": (1, 1, 1, 1)},
        {"pin": pins.clock, "at": fall, "output_rising": False, "window": window,
         "before": (0, 0, 1, 1), "after": (1, 0, 1, 0)},
    ]
    return run(sequence, vdd, stop, load, data, {"edges": edges, "slew": slew})


def clear_arc_run(pins, clock_level, data_level, slew, load, settle, vdd, data):
    """Q falls as the clear pin falls, with CLK held low or high and D at either level."""
    window = ramp(slew) + max(settle, settle_time(load))
    sequence, at = stored_one(pins, settle, settle_time(load))
    if clock_level:
        sequence.edge(pins.clock, 1, at, FAST)
        at += settle
    if not data_level:
        sequence.edge(pins.data, 0, at, FAST)
        at += settle
    falls = sequence.edge(pins.clear, 0, at + ramp(slew) / 2, slew)
    stop = falls - ramp(slew) / 2 + window
    edges = [{"pin": pins.clear, "at": falls, "output_rising": False, "window": window,
              "before": (clock_level, data_level, 1, 1), "after": (clock_level, data_level, 0, 0)}]
    return run(sequence, vdd, stop, load, data, {"edges": edges, "slew": slew})


def measure_edge(wave, context, slew, load, edge):
    """Delay, slew, supply energy and window of one output edge, after checking that it settled."""
    vdd, output = context["vdd"], context["output"]
    rising = edge["output_rising"]
    start = edge["at"] - ramp(slew) / 2
    stop = start + edge["window"]
    tolerance = SETTLED_SHARE * vdd
    measure.settled(wave, output, 0.0 if rising else vdd, start, tolerance)
    measure.settled(wave, output, vdd if rising else 0.0, stop, tolerance)
    pin = decks.node(edge["pin"])
    input_rising = edge["pin"] == context["pins"]["clock"]
    return {
        "delay": measure.delay(wave, f"v({pin})", output, vdd, start, input_rising, rising),
        "slew": measure.slew(wave, output, vdd, start, rising),
        "supply": measure.supply_energy(wave, "i(vvdd)", vdd, start, stop),
        "window": edge["window"], "before": list(edge["before"]), "after": list(edge["after"]),
        "load": load, "rising": rising,
    }


# Pin energy and capacitance: one walk through every state the groups name

# Each step: pin, new level, and the group it is recorded under (None: not recorded, because
# Q changes and the CLK-to-Q arc keeps that energy). States are (CLK, D, clear pin, Q).
WALK = (
    ("clock", 1, "!RESET_B&!D"), ("clock", 0, "!RESET_B&!D"),
    ("data", 1, "!CLK&!RESET_B"),
    ("clock", 1, "!RESET_B&D"), ("clock", 0, "!RESET_B&D"),
    ("data", 0, "!CLK&!RESET_B"),
    ("clear", 1, "!CLK"),
    ("clock", 1, "RESET_B&!D&!Q"),
    ("data", 1, "CLK"),
    ("clock", 0, "RESET_B&D&!Q"),
    ("data", 0, "!CLK&RESET_B"), ("data", 1, "!CLK&RESET_B"),
    ("clock", 1, None),
    ("clock", 0, "RESET_B&D&Q"), ("clock", 1, "RESET_B&D&Q"),
    ("data", 0, "CLK"),
    ("clock", 0, "RESET_B&!D&Q"),
    ("clock", 1, None),
    ("clock", 0, "RESET_B&!D&!Q"),
    ("clear", 0, "!CLK"),
    ("clock", 1, None),
    ("clear", 1, "CLK"), ("clear", 0, "CLK"),
)


def walk_run(pins, slews, settle, vdd, data):
    """Every step of WALK, each pin's edges at its own slew, each step in its own window."""
    names = {"clock": pins.clock, "data": pins.data, "clear": pins.clear}
    sequence = Sequence({pins.clock: 0, pins.data: 0, pins.clear: 0})
    state = {"clock": 0, "data": 0, "clear": 0, "q": 0}
    window = ramp(max(slews.values())) + settle
    at = START + settle
    steps = []
    for role, level, group in WALK:
        pin = names[role]
        before = (state["clock"], state["data"], state["clear"], state["q"])
        middle = sequence.edge(pin, level, at + ramp(slews[pin]) / 2, slews[pin])
        state[role] = level
        if role == "clock" and level and state["clear"]:
            state["q"] = state["data"]
        if not state["clear"]:
            state["q"] = 0
        after = (state["clock"], state["data"], state["clear"], state["q"])
        steps.append({"pin": pin, "slew": slews[pin], "rising": bool(level), "group": group, "at": middle,
                      "window": window, "before": before, "after": after})
        at += window
    return run(sequence, vdd, at, CONSTRAINT_LOAD, data, {"steps": steps})


# The order of edges from reset that visits every reachable state of (CLK, D, clear pin, Q)
LEAKAGE_WALK = (("data", 1), ("clock", 1), ("data", 0), ("clear", 1), ("clock", 0), ("data", 1), ("clock", 1),
                ("data", 0), ("clock", 0), ("data", 1), ("data", 0), ("clock", 1), ("data", 1))


def leakage_runs(pins, settle, vdd, name):
    """A transient for each reachable state, along LEAKAGE_WALK up to its first visit, ending
    a settle time after it with the node voltages written for the operating point."""
    names = {"clock": pins.clock, "data": pins.data, "clear": pins.clear}
    state = {"clock": 0, "data": 0, "clear": 0, "q": 0}
    seen, runs = [], []
    for length in range(len(LEAKAGE_WALK) + 1):
        if length:
            role, level = LEAKAGE_WALK[length - 1]
            state[role] = level
            if role == "clock" and level and state["clear"]:
                state["q"] = state["data"]
        held = (state["clock"], state["data"], state["clear"], state["q"])
        if held in seen:
            continue
        seen.append(held)
        sequence = Sequence({pins.clock: 0, pins.data: 0, pins.clear: 0})
        at = START + settle
        for role, level in LEAKAGE_WALK[:length]:
            sequence.edge(names[role], level, at, FAST)
            at += settle
        key = state_key(held)
        runs.append({**run(sequence, vdd, at, CONSTRAINT_LOAD, f"{name}_{key}.txt", {"state": held}),
                     # wrnodev writes its file name in lower case
                     "nodes": f"{name}_{key}.ic".lower()})
    return runs


def state_key(state):
    return "".join(str(level) for level in state)


# Tasks

def context_of(module, corner, netlist, settle=None):
    pins = pins_of(module)
    return {"vdd": corner["vdd"], "corner": corner, "netlist": str(netlist), "cell": module.NAME,
            "pins": {"clock": pins.clock, "data": pins.data, "clear": pins.clear, "output": pins.output},
            "inputs": [pins.clock, pins.data, pins.clear], "output": f"v({decks.node(pins.output)})",
            "clock": f"v({decks.node(pins.clock)})", "settle": settle}


def pins_from(context):
    return Pins(**context["pins"])


def deck_of(name, context, runs, options=""):
    deck, vectors = decks.sequence(f"{name} at {context['corner']['name']}", context["corner"], context["netlist"],
                                   context["cell"], context["inputs"], runs, options)
    return deck, vectors


def calibration_task(module, corner, netlist, phase=CALIBRATION_PHASE):
    """CLK to Q at the fastest slew and lightest load, with phases long enough to settle."""
    name = f"{module.NAME}_calibration"
    context = context_of(module, corner, netlist)
    context["phase"] = phase
    deck, context["vectors"] = calibration_deck(name, context, phase)
    return Task(name, deck, "calibration", context)


def calibration_deck(name, context, phase):
    pins = pins_from(context)
    sequence, at = reset_start(pins, 1, phase)
    clock_at = sequence.edge(pins.clock, 1, at, FAST)
    stop = clock_at + phase
    marks = {"clock_at": clock_at, "end": stop}
    context["runs"] = [run(sequence, context["vdd"], stop, CONSTRAINT_LOAD, f"{name}.txt", marks)]
    return deck_of(name, context, context["runs"])


def measure_calibration(deck, log, context):
    folder, phase, runs, cpu = Path(deck).parent, context["phase"], 0, 0.0
    for tries in range(CALIBRATION_TRIES):
        if tries:
            phase *= 10
            name = f"{context['cell']}_calibration_{tries}"
            text, vectors = calibration_deck(name, context, phase)
            _, seconds = run_deck(folder, name, text)
            runs, cpu = runs + 1, cpu + seconds
        marks = context["runs"][0]["marks"]
        wave = measure.read_wrdata(folder / context["runs"][0]["data"], context["vectors"])
        vdd = context["vdd"]
        final = measure.value_at(wave, context["output"], marks["end"])
        if abs(final - vdd) <= SETTLED_SHARE * vdd:
            delay = measure.delay(wave, context["clock"], context["output"], vdd,
                                  marks["clock_at"] - ramp(FAST) / 2, True, True)
            return Further({"clock_to_q": delay, "phase": phase}, runs, cpu)
    raise MeasureError(f"Q has not settled {phase:g} s after the CLK edge, after {CALIBRATION_TRIES} tries")


def leakage_task(module, corner, netlist, settle):
    """Transients that reach each state; the measurement then takes each state's operating point."""
    name = f"{module.NAME}_leakage"
    context = context_of(module, corner, netlist, settle)
    runs = leakage_runs(pins_from(context), settle, corner["vdd"], name)
    deck, context["vectors"] = deck_of(name, context, runs)
    context["runs"] = runs
    return Task(name, deck, "leakage", context)


def measure_leakage(deck, log, context):
    folder, vdd = Path(deck).parent, context["vdd"]
    states = []
    for run_ in context["runs"]:
        held = run_["marks"]["state"]
        states.append({"levels": dict(zip(context["inputs"], held[:3])), "nodes": folder / run_["nodes"],
                       "state": held})
        (folder / run_["data"]).unlink()
    name = f"{context['cell']}_leakage_states"
    text = decks.held_states(f"{name} at {context['corner']['name']}", context["corner"], context["netlist"],
                             context["cell"], states)
    log_text, cpu = run_deck(folder, name, text)
    values = printed(log_text, folder / f"{name}.sp")
    output, result = decks.node(context["pins"]["output"]), {}
    for index, state in enumerate(states):
        key = state_key(state["state"])
        for printed_name in (f"power_{index}", f"{output}_{index}"):
            if printed_name not in values:
                raise MeasureError(f"prints no {printed_name}, so state {key} has no leakage")
        level = values[f"{output}_{index}"]
        if abs(level - vdd * state["state"][3]) > LEVEL_SHARE * vdd:
            raise MeasureError(f"Q is {level:.4g} V at the operating point of state {key}, "
                               f"not {vdd * state['state'][3]:g} V")
        if values[f"power_{index}"] <= 0:
            raise MeasureError(f"leakage of state {key} is {values[f'power_{index}']:g} W, not above zero")
        result[key] = values[f"power_{index}"]
    if len(result) != REACHABLE:
        raise MeasureError(f"the leakage walk reaches {len(result)} states, not the {REACHABLE} reachable ones")
    return Further(result, 1, cpu)


def arc_tasks(module, corner, netlist, settle, clock_slews):
    """One deck for each slew of CLK to Q and of each clear arc, holding a run for each load."""
    context = context_of(module, corner, netlist, settle)
    pins, vdd, tasks = pins_from(context), corner["vdd"], []
    benches = [("clock", None, None, clock_slews)]
    benches += [("clear", clock_level, data_level, SLEWS) for clock_level in (0, 1) for data_level in (0, 1)]
    for kind, clock_level, data_level, slews in benches:
        for slew_index, slew in enumerate(slews):
            tag = "clock" if kind == "clock" else f"clear_c{clock_level}_d{data_level}"
            name = f"{module.NAME}_{tag}_s{slew_index}"
            runs = []
            for load_index, load in enumerate(LOADS):
                data = f"{name}_l{load_index}.txt"
                if kind == "clock":
                    runs.append(clock_arc_run(pins, slew, load, settle, vdd, data))
                else:
                    runs.append(clear_arc_run(pins, clock_level, data_level, slew, load, settle, vdd, data))
            deck, vectors = deck_of(name, context, runs)
            tasks.append(Task(name, deck, "edges", {**context, "vectors": vectors, "runs": runs, "bench": tag,
                                                   "slew_index": slew_index}))
    return tasks


def measure_edges(deck, log, context):
    folder, rows = Path(deck).parent, []
    for run_ in context["runs"]:
        wave = measure.read_wrdata(folder / run_["data"], context["vectors"])
        marks = run_["marks"]
        rows.append([measure_edge(wave, context, marks["slew"], run_["load"], edge) for edge in marks["edges"]])
        (folder / run_["data"]).unlink()
    return rows


def walk_tasks(module, corner, netlist, settle, slews_by_pin):
    """One walk for each entry of the pin energy index; each pin's edges take its own index."""
    context = context_of(module, corner, netlist, settle)
    pins, tasks = pins_from(context), []
    count = {len(slews) for slews in slews_by_pin.values()}
    if len(count) != 1:
        raise CharError(f"{module.NAME}: the pins' energy indexes differ in length")
    for index in range(count.pop()):
        name = f"{module.NAME}_walk_s{index}"
        slews = {pin: slews_by_pin[pin][index] for pin in slews_by_pin}
        runs = [walk_run(pins, slews, settle, corner["vdd"], f"{name}.txt")]
        deck, vectors = deck_of(name, context, runs)
        tasks.append(Task(name, deck, "walk", {**context, "vectors": vectors, "runs": runs, "slew_index": index}))
    return tasks


def measure_walk(deck, log, context):
    run_ = context["runs"][0]
    folder = Path(deck).parent
    wave = measure.read_wrdata(folder / run_["data"], context["vectors"])
    vdd, rows = context["vdd"], []
    for step in run_["marks"]["steps"]:
        start = step["at"] - ramp(step["slew"]) / 2
        stop = start + step["window"]
        q_before, q_after = step["before"][3], step["after"][3]
        measure.settled(wave, context["output"], vdd * q_before, start, SETTLED_SHARE * vdd)
        measure.settled(wave, context["output"], vdd * q_after, stop, SETTLED_SHARE * vdd)
        charge = measure.delivered_charge(wave, f"i(v{decks.node(step['pin'])})", start, stop)
        rows.append({
            "pin": step["pin"], "rising": step["rising"], "group": step["group"], "window": step["window"],
            "before": list(step["before"]), "after": list(step["after"]),
            "supply": measure.supply_energy(wave, "i(vvdd)", vdd, start, stop),
            "capacitance": measure.pin_capacitance(charge, vdd, step["rising"]),
        })
    (folder / run_["data"]).unlink()
    return rows


# Constraint searches: each task searches one table in one worker, point after point

CONSTRAINTS = (
    ("setup", 1), ("setup", 0), ("hold", 1), ("hold", 0), ("recovery", 1), ("removal", 1),
    ("clock_high", 1), ("clock_high", 0), ("clock_low", 1), ("clock_low", 0), ("reset_low", 0), ("reset_low", 1),
)
PULSES = ("clock_high", "clock_low", "reset_low")


def constraint_tasks(module, corner, netlist, settle, own_slews, clock_slews):
    """The early-data runs of each table as its deck; the search runs in the measurement."""
    return [constraint_task(module, corner, netlist, settle, kind, level, own_slews, clock_slews)
            for kind, level in CONSTRAINTS]


def constraint_task(module, corner, netlist, settle, kind, level, own_slews, clock_slews, name=None):
    """One table's search over every point: (row, column) of the constrained pin's and CLK's
    slews, or (entry,) of a pulse's slews (CLK's, or the clear pin's for reset_low)."""
    context = context_of(module, corner, netlist, settle)
    pins, vdd = pins_from(context), corner["vdd"]
    name = name or f"{module.NAME}_{kind}_{level}"
    if kind in PULSES:
        slews = clock_slews if kind != "reset_low" else own_slews
        pairs = [(slew, slew) for slew in slews]
        points = [(index,) for index in range(len(slews))]
    else:
        pairs = [(own_slews[len(own_slews) // 2], clock) for clock in clock_slews]
        points = search.grid_order(len(own_slews), len(clock_slews))

    # Early data, or a long pulse: the settle time past both ramps
    runs = [constraint_run(kind, pins, level, (own, clock), settle + ramp(max(own, clock)), settle, vdd,
                           f"{name}_early{index}.txt")
            for index, (own, clock) in enumerate(pairs)]
    deck, vectors = deck_of(name, context, runs)
    return Task(name, deck, "search", {
        **context, "vectors": vectors, "runs": runs, "kind": kind, "level": level, "points": points,
        "own_slews": list(own_slews), "clock_slews": list(clock_slews), "name": name})


def measure_search(deck, log, context):
    """The least passing time of every point of one table, each bracketed from its neighbour's."""
    folder, vdd, kind, level = Path(deck).parent, context["vdd"], context["kind"], context["level"]
    pins = pins_from(context)
    early = []
    for run_ in context["runs"]:
        wave = measure.read_wrdata(folder / run_["data"], context["vectors"])
        outcome = trial_outcome(wave, context, run_["marks"])
        if not passes(kind, outcome, run_["marks"]["target"], outcome["delay"] or 1.0, vdd):
            raise MeasureError(f"the early-data run {run_['data']} does not pass, so its table has no reference")
        early.append(outcome["delay"])
    runs, found, counts = 0, {}, {}
    lines, vectors, outputs = decks.sequence_circuit(f"{context['name']} search at {context['corner']['name']}",
                                                     context["corner"], context["netlist"], context["cell"],
                                                     context["inputs"], context["runs"][0])
    session = Session(folder, f"{context['name']}_search", "\n".join(lines + [".end"]) + "\n")
    if kind in PULSES:
        ramps = [[ramp(slew) for slew in (context["clock_slews"] if kind != "reset_low" else context["own_slews"])]]
    else:
        ramps = [[ramp(slew) for slew in context[axis]] for axis in ("own_slews", "clock_slews")]
    with session:
        session.command("\n".join(decks.vector_setup(vectors)))
        for point in context["points"]:
            if kind in PULSES:
                slew = (context["clock_slews"] if kind != "reset_low" else context["own_slews"])[point[0]]
                slews, reference = (slew, slew), early[point[0]]
            else:
                slews = (context["own_slews"][point[0]], context["clock_slews"][point[1]])
                reference = early[point[1]]

            def trial(offset, slews=slews, reference=reference):
                nonlocal runs
                run_ = constraint_run(kind, pins, level, slews, offset, context["settle"], vdd, f"{context['name']}_trial.txt")
                session.command("\n".join(decks.sequence_commands(run_, context["inputs"], outputs, vectors)))
                runs += 1
                wave = measure.read_wrdata(folder / run_["data"], vectors)
                outcome = trial_outcome(wave, context, run_["marks"])
                (folder / run_["data"]).unlink()
                return passes(kind, outcome, run_["marks"]["target"], reference, vdd)

            start, step = guess_at(point, found, kind, reference, ramps)
            result = search.least_passing(trial, start, step, where=f"{context['name']} point {point}")
            found[point] = result.value
            counts[point] = result.runs
        cpu = session.close()
    key = "_".join
    return Further({"values": {key(map(str, point)): value for point, value in found.items()},
                    "runs": {key(map(str, point)): count for point, count in counts.items()}, "early": early},
                   runs, cpu)


def guess_at(point, found, kind, reference, ramps):
    """Where a point's search starts, and its first step.

    A point with three found neighbours around a corner starts from the plane through them,
    with the search's first step. A point with one found neighbour starts from its value,
    and for a pulse half the change of ramp on top, because a pulse grows with its own ramp;
    its first step is a share of the change of ramp, so that a far point brackets in few
    runs. The first point of a pulse starts near CLK to Q, of a constraint at zero. ramps
    holds each axis's ramp durations.
    """
    if len(point) == 2:
        row, column = point
        for rows, columns in ((-1, -1), (-1, 1), (1, -1), (1, 1)):
            corner = (row + rows, column + columns)
            beside = [(row + rows, column), (row, column + columns)]
            if corner in found and all(other in found for other in beside):
                return found[beside[0]] + found[beside[1]] - found[corner], search.FIRST_STEP
    near = [other for other in found if sum(abs(a - b) for a, b in zip(other, point)) == 1]
    if not near:
        return (reference if kind in PULSES and reference else 0.0), FIRST_POINT_STEP
    source = near[-1]
    change = max(abs(axis[a] - axis[b]) for axis, a, b in zip(ramps, point, source))
    start = found[source] + (PULSE_GROWTH * change if kind in PULSES and point[0] > source[0] else 0.0)
    return start, max(search.FIRST_STEP, STEP_SHARE * change)


MEASURES = {"calibration": measure_calibration, "leakage": measure_leakage, "edges": measure_edges,
            "walk": measure_walk, "search": measure_search}


# Results

def table_slews(entries, last):
    """A constraint index that ends at last, its pin's largest slew: the entries below it, then last."""
    return [slew for slew in entries if slew < last * (1 - 1e-6)] + [last]


def constraint_indexes(clock_slews):
    """The constrained pin's constraint index and CLK's, each ending where its arc index ends."""
    return table_slews(CONSTRAINT_SLEWS, SLEWS[-1]), table_slews(CONSTRAINT_CLOCK_SLEWS, clock_slews[-1])


def leakage_of(leakage, state):
    key = state_key(state)
    if key not in leakage:
        raise CharError(f"no leakage for state {key}")
    return leakage[key]


def internal(edge, leakage, vdd):
    """Supply energy less leakage over the window, less C_load VDD^2 on a rising output."""
    mean = 0.5 * (leakage_of(leakage, edge["before"]) + leakage_of(leakage, edge["after"]))
    return measure.internal_energy(edge["supply"], mean, edge["window"], edge["load"], vdd, edge["rising"])


def slowest_state(states, leakage, vdd, where):
    """Tables of one output edge over states of the other inputs: the slowest state's delay and
    the largest slew at each point, as STA takes an arc's delay from its slowest side state,
    and the mean energy. states holds each state's rows[slew][load][0] edges."""
    slews, loads = range(len(states[0])), range(len(states[0][0]))
    tables = {quantity: [[search.worst((rows[slew][load][0][quantity] for rows in states), f"{where} {quantity}")
                          for load in loads] for slew in slews] for quantity in ("delay", "slew")}
    tables["energy"] = [[sum(internal(rows[slew][load][0], leakage, vdd) for rows in states) / len(states)
                         for load in loads] for slew in slews]
    return tables


def pulse_widths(levels, kind):
    """The least width of a pulse at each slew: the larger of the widths that store either level."""
    entries = {key for values in levels for key in values}
    return [search.worst((values.get(str(index)) for values in levels), f"{kind} pulse")
            for index in range(len(entries))]


def assemble(module, corner, leakage, clock_rows, clear_rows, walks, searches, clock_slews, calibration, bound):
    """Tables by arc, constraints, pulse widths, pin energy and capacitance, and leakage."""
    pins, vdd = pins_of(module), corner["vdd"]
    loads = range(len(LOADS))
    arcs = []

    # CLK to Q: one run holds the rising and the falling edge of Q
    entry = {"output": pins.output, "pin": pins.clock, "side": {}, "positive": True, "when": None,
             "timing_type": "rising_edge", "slews": list(clock_slews)}
    for edge, which in (("rise", 0), ("fall", 1)):
        entry[edge] = {quantity: [[clock_rows[slew][load][which][quantity] for load in loads]
                                  for slew in range(len(clock_slews))] for quantity in ("delay", "slew")}
        entry[edge]["energy"] = [[internal(clock_rows[slew][load][which], leakage, vdd) for load in loads]
                                 for slew in range(len(clock_slews))]
    arcs.append(entry)

    # Clear with CLK low and high
    for clock_level in (0, 1):
        both = [clear_rows[(clock_level, data_level)] for data_level in (0, 1)]
        when = (f"!{pins.clock}", f"{pins.clock} == 1'b0") if not clock_level else (pins.clock, f"{pins.clock} == 1'b1")
        arcs.append({"output": pins.output, "pin": pins.clear, "side": {pins.clock: clock_level}, "positive": True,
                     "when": list(when), "timing_type": "clear",
                     "fall": slowest_state(both, leakage, vdd, f"{pins.clear} to {pins.output}")})

    # Pin energy by group and edge, over each pin's index; capacitance at the fastest slew
    energy, capacitance = {}, {}
    for index, rows in enumerate(walks):
        for row in rows:
            edge = "rise" if row["rising"] else "fall"
            if row["group"] is not None:
                tables = energy.setdefault((row["pin"], row["group"]),
                                           {"rise": [None] * len(walks), "fall": [None] * len(walks)})
                tables[edge][index] = internal({**row, "load": 0.0}, leakage, vdd)
            found = capacitance.setdefault(row["pin"], {"all_rise": [], "all_fall": [], "phases": {}})
            found[f"all_{edge}"].append(row["capacitance"])
            if index == 0:
                phase = found["phases"].setdefault(str(row["before"][0]), {"rise": [], "fall": []})
                phase[edge].append(row["capacitance"])
    pin_energy = {}
    for (pin, group), tables in energy.items():
        pin_energy.setdefault(pin, []).append({"when": None if group == "1" else group, **{
            edge: values for edge, values in tables.items() if all(value is not None for value in values)}})
    capacitances = {}
    for pin, found in capacitance.items():
        # By CLK's level before the edge; D's figure is the larger phase's, both are kept
        phases = {level: {edge: sum(values) / len(values) for edge, values in edges.items() if values}
                  for level, edges in found["phases"].items()}
        entry = {
            "rise_range": [min(found["all_rise"]), max(found["all_rise"])],
            "fall_range": [min(found["all_fall"]), max(found["all_fall"])],
        }
        for edge in ("rise", "fall"):
            values = [phase[edge] for phase in phases.values() if edge in phase]
            if not values:
                raise CharError(f"{module.NAME}: pin {pin} has no {edge} edge in the walk")
            entry[edge] = max(values) if pin == pins.data else sum(values) / len(values)
        if pin == pins.data:
            entry["by_clock"] = phases
        if pin == pins.clock:
            entry["max_transition"] = min(bound, clock_slews[-1])
        capacitances[pin] = entry

    # Constraints and pulse widths, the worse stored level of each pulse
    constraints = {}
    rows, columns = (range(len(index)) for index in constraint_indexes(clock_slews))
    for kind, level in CONSTRAINTS:
        values = searches[f"{module.NAME}_{kind}_{level}"]["values"]
        if kind in PULSES:
            continue
        edge = "rise" if level else "fall"
        constraints.setdefault(kind, {})[edge] = [[values[f"{row}_{column}"] for column in columns] for row in rows]
    pulses = {kind: pulse_widths([searches[f"{module.NAME}_{kind}_{level}"]["values"] for level in (0, 1)], kind)
              for kind in PULSES}

    return {
        "inputs": [pins.clock, pins.data, pins.clear],
        "leakage_pins": [pins.clock, pins.data, pins.clear, pins.output],
        "arcs": arcs, "pins": capacitances, "pin_energy": pin_energy,
        "constraints": constraints, "pulses": pulses,
        "constraint_pins": {"setup": [pins.data], "hold": [pins.data], "recovery": [pins.clear],
                            "removal": [pins.clear]},
        "leakage": leakage, "leakage_mean": sum(leakage.values()) / len(leakage),
        "calibration": calibration,
    }

