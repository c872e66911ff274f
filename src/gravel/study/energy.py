"""Energy bench against the kit's cells."""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from itertools import product
from pathlib import Path

from gravel import bench_number, bench_setting
from gravel.char.search import (PUSH_OUT, RAIL_SHARE, RESOLUTION, SearchError, ends_right, least_passing,
                                within_push_out)

GENERATOR = "src/gravel/study/energy.py"
LOAD_FF = 13.47
HEAVY_FACTOR = 3
SLEW_CELL = "sg13g2_inv_1"
SLEW_START_PS = 30.0
SLEW_TOLERANCE_PS = 0.05
SLEW_LIMIT = 12
WINDOW_NS = 2.0
RAMP_START_PS = 100.0
STEP_PS = 1.0
SETTLE_SHARE = 0.01
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
OSDI = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")
SUPPLY, GROUND, OUTPUT = "VDD", "VSS", "Y"


class EnergyError(RuntimeError):
    pass


@dataclass(frozen=True)
class Pair:
    cell: str
    kit: str
    inputs: tuple
    function: object


PAIRS = (
    Pair("INV_X1", "sg13g2_inv_1", ("A",), lambda s: 1 - s["A"]),
    Pair("NAND2_X1", "sg13g2_nand2_1", ("A", "B"), lambda s: 1 - (s["A"] & s["B"])),
    Pair("AOI21_X1", "sg13g2_a21oi_1", ("A1", "A2", "B1"),
         lambda s: 1 - ((s["A1"] & s["A2"]) | s["B1"])),
)


@dataclass(frozen=True)
class Arc:
    pin: str
    side: tuple
    inverting: bool

    @property
    def name(self):
        levels = {0: "lo", 1: "hi"}
        return "_".join([self.pin] + [f"{pin}{levels[level]}" for pin, level in self.side])

    def output_after(self, function, level):
        return function({**dict(self.side), self.pin: level})


@dataclass
class Figures:
    cell: str
    total_fj: float
    own_fj: float
    input_fj: float
    wiring_ff: float
    leakage_pw: float
    delay_ps: float
    delay_worst_ps: float
    delay_heavy_ps: float
    delay_heavy_worst_ps: float


# Arcs from the function

def arcs(pair):
    """Every arc of the pair's inputs: each pin with each side state that lets it
    switch the output."""
    result = []
    for pin in pair.inputs:
        others = [name for name in pair.inputs if name != pin]
        found = []
        for levels in product((0, 1), repeat=len(others)):
            side = tuple(zip(others, levels))
            low = pair.function({**dict(side), pin: 0})
            high = pair.function({**dict(side), pin: 1})
            if low != high:
                found.append(Arc(pin, side, inverting=high < low))
        if not found:
            raise EnergyError(f"{pair.cell}: the function never lets {pin} switch the output")
        result.extend(found)
    return result


# Netlists

def subckt_ports(netlists, cells):
    """Port list of each cell, from the one netlist that defines it."""
    found = {}
    for path in netlists:
        path = Path(path)
        try:
            text = path.read_text()
        except FileNotFoundError:
            raise EnergyError(f"{path}: missing netlist") from None
        text = re.sub(r"\n\+", " ", text)
        for match in re.finditer(r"^\s*\.subckt\s+(\S+)([^\n]*)", text, flags=re.I | re.M):
            name = match.group(1)
            if name not in cells:
                continue
            if name in found:
                raise EnergyError(f"{name} is defined twice: in {found[name][1]} and {path}")
            ports = [word for word in match.group(2).split() if "=" not in word]
            found[name] = (ports, path)
    missing = [cell for cell in cells if cell not in found]
    if missing:
        names = ", ".join(str(path) for path in netlists)
        raise EnergyError(f"no netlist defines {', '.join(missing)} (read {names})")
    return {cell: ports for cell, (ports, _) in found.items()}


CAPACITOR = re.compile(r"^\s*c\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$", flags=re.I)
SCALE = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "": 1.0}


def input_wiring(netlists, cell, inputs):
    """Mean over the input pins of the extracted capacitance on each pin's net, in F.

    Every capacitor of the cell's subcircuit with one end on the pin counts, to any
    other net, so the figure is the pin's wiring and overlap capacitance less the
    transistors' own gate capacitance."""
    body = None
    for path in netlists:
        text = re.sub(r"\n\+", " ", Path(path).read_text())
        match = re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\b.*?$(.*?)^\s*\.ends\b", text,
                          flags=re.I | re.M | re.S)
        if match:
            body = match.group(1)
            break
    if body is None:
        raise EnergyError(f"no netlist defines {cell}")
    totals = {pin: 0.0 for pin in inputs}
    for line in body.splitlines():
        if not re.match(r"^\s*c", line, flags=re.I):
            continue
        match = CAPACITOR.match(line)
        value = None
        if match:
            number_match = re.fullmatch(r"([-+0-9.eE]+?)([fap]?)", match.group(3))
            if number_match:
                try:
                    value = float(number_match.group(1)) * SCALE[number_match.group(2)]
                except ValueError:
                    value = None
        if value is None or value < 0:
            raise EnergyError(f"{cell}: cannot read the capacitor {line.strip()!r}")
        for pin in inputs:
            if pin in (match.group(1), match.group(2)):
                totals[pin] += value
    return sum(totals.values()) / len(totals)


def instance_nodes(cell, ports, inputs, output=OUTPUT, unloaded=()):
    """The bench node of each port, in the subcircuit's order.

    An unloaded output gets a node of its own with nothing else on it, and a cell may
    lack it."""
    nodes = {SUPPLY: "vdd", GROUND: "0", output: "out"}
    nodes.update({pin: f"in_{pin.lower()}" for pin in inputs})
    spare = {pin: f"open_{pin.lower()}" for pin in unloaded if pin in ports}
    unknown = [port for port in ports if port not in nodes and port not in spare]
    if unknown:
        raise EnergyError(f"{cell}: port {', '.join(unknown)} is not an input, {output}, {SUPPLY} or {GROUND}")
    absent = [port for port in nodes if port not in ports]
    if absent:
        raise EnergyError(f"{cell}: the subcircuit has no port {', '.join(absent)}")
    nodes.update(spare)
    return [nodes[port] for port in ports]


# Decks

def number(value):
    return f"{value:.6g}"


def deck_head(title, header, netlists, cell, ports, inputs, **nodes):
    lines = [f"* {title}, generated by {GENERATOR}"]
    if header is not None:
        lines.append(f".include {Path(header).resolve()}")
    lines += [f".include {Path(path).resolve()}" for path in netlists]
    lines.append(f"x_dut {' '.join(instance_nodes(cell, ports, inputs, **nodes))} {cell}")
    return lines


def edge_words(rising):
    return "rise" if rising else "fall"


def arc_deck(cell, ports, inputs, function, arc, vdd, slew_ps, load_ff, header, netlists,
             window_ns=WINDOW_NS):
    """Deck text and result names of one arc: the pin rises at RAMP_START_PS and falls
    one window later, with its side inputs held."""
    ramp = slew_ps / (SLEW_HIGH - SLEW_LOW)
    start = RAMP_START_PS
    window = window_ns * 1000.0
    middle = start + window
    stop = start + 2 * window
    if ramp >= window / 2:
        raise EnergyError(f"{cell}: a ramp of {ramp:.1f} ps does not fit a window of {window:.0f} ps")
    lines = deck_head(f"energy bench: {cell} arc {arc.name} at {number(load_ff)} fF", header,
                      netlists, cell, ports, inputs)
    lines.append(f"v_vdd vdd 0 dc {number(vdd)}")
    side = dict(arc.side)
    for pin in inputs:
        node = f"in_{pin.lower()}"
        if pin == arc.pin:
            points = [(0, 0), (start, 0), (start + ramp, vdd), (middle, vdd), (middle + ramp, 0)]
            wave = " ".join(f"{number(moment)}p {number(level)}" for moment, level in points)
            lines.append(f"v_{pin.lower()} {node} 0 pwl({wave})")
        else:
            lines.append(f"v_{pin.lower()} {node} 0 dc {number(vdd * side[pin])}")
    lines.append(f"c_load out 0 {number(load_ff)}f")

    half, low, high = vdd / 2, SLEW_LOW * vdd, SLEW_HIGH * vdd
    pin_node = f"in_{arc.pin.lower()}"
    out_rise = edge_words(not arc.inverting)
    out_fall = edge_words(arc.inverting)
    measures = {
        "q_vdd_rise": f"integ i(v_vdd) from={number(start)}p to={number(middle)}p",
        "q_vdd_fall": f"integ i(v_vdd) from={number(middle)}p to={number(stop)}p",
        "delay_rise": f"trig v({pin_node}) val={number(half)} rise=1 targ v(out) val={number(half)} {out_rise}=1",
        "delay_fall": f"trig v({pin_node}) val={number(half)} fall=1 targ v(out) val={number(half)} {out_fall}=1",
        "slew_out_rise": f"trig v(out) val={number(low)} rise=1 targ v(out) val={number(high)} rise=1",
        "slew_out_fall": f"trig v(out) val={number(high)} fall=1 targ v(out) val={number(low)} fall=1",
        "out_after_rise": f"find v(out) at={number(middle)}p",
        "out_after_fall": f"find v(out) at={number(stop)}p",
    }
    for pin in inputs:
        source = f"v_{pin.lower()}"
        measures[f"q_{pin.lower()}_rise"] = f"integ i({source}) from={number(start)}p to={number(middle)}p"
        measures[f"q_{pin.lower()}_fall"] = f"integ i({source}) from={number(middle)}p to={number(stop)}p"
    lines += [".control", "set num_threads=1",
              f"tran {number(STEP_PS)}p {number(stop)}p 0 {number(STEP_PS)}p"]
    lines += [f"meas tran {name} {text}" for name, text in measures.items()]
    lines += [f'echo "RESULT {name} $&{name}"' for name in measures]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), list(measures)


def leakage_deck(cell, ports, inputs, vdd, header, netlists):
    """Deck text and result names of the supply and input currents at every input state."""
    lines = deck_head(f"energy bench: {cell} leakage at every input state", header, netlists,
                      cell, ports, inputs)
    lines.append(f"v_vdd vdd 0 dc {number(vdd)}")
    lines += [f"v_{pin.lower()} in_{pin.lower()} 0 dc 0" for pin in inputs]
    lines += [".control", "set num_threads=1"]
    names = []
    for index, levels in enumerate(product((0, 1), repeat=len(inputs))):
        lines += [f"alter v_{pin.lower()} dc={number(vdd * level)}" for pin, level in zip(inputs, levels)]
        lines.append("op")
        for source in ["vdd"] + [pin.lower() for pin in inputs]:
            name = f"i_{source}_s{index}"
            lines += [f"let {name} = i(v_{source})", f'echo "RESULT {name} $&{name}"']
            names.append(name)
    lines += [".endc", ".end", ""]
    return "\n".join(lines), names


# Runs

def spiceinit_text(pdk_root):
    lines = [f"* ngspice start-up, generated by {GENERATOR}"]
    if pdk_root is not None:
        folder = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
        lines += [f"osdi '{folder / name}.osdi'" for name in OSDI]
    return "\n".join(lines) + "\n"


FAILURE = re.compile(r"^\s*error\b|\bfailed\b|\baborted\b|timestep too small", flags=re.I)
RESULT = re.compile(r"^RESULT\s+(\w+)\s+(\S+)\s*$")


def mentions(line, names):
    return any(re.search(rf"\b{re.escape(name)}\b", line) for name in names)


def parse_results(text, expected, source, may_fail=()):
    """The RESULT values of a run's log, each expected name exactly once.

    A measure named in may_fail may fail, and its value is then None; any other
    failure stops."""
    failures = [line.strip() for line in text.splitlines()
                if FAILURE.search(line) and not mentions(line, may_fail)]
    if failures:
        raise EnergyError(f"{source}: {failures[0]}")
    values = {}
    for line in text.splitlines():
        if not line.startswith("RESULT"):
            continue
        match = RESULT.match(line)
        empty = re.fullmatch(r"RESULT\s+(\w+)\s*", line)
        if match is None and empty and empty.group(1) in may_fail:
            if empty.group(1) in values:
                raise EnergyError(f"{source}: {empty.group(1)} is given twice")
            values[empty.group(1)] = None
            continue
        if match is None:
            raise EnergyError(f"{source}: cannot parse {line.strip()!r}")
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise EnergyError(f"{source}: {name} is not a number: {word!r}") from None
        if not math.isfinite(value):
            raise EnergyError(f"{source}: {name} is {word}")
        if name in values:
            raise EnergyError(f"{source}: {name} is given twice")
        values[name] = value
    missing = [name for name in expected if name not in values]
    if missing:
        raise EnergyError(f"{source}: no value for {', '.join(missing)}")
    extra = [name for name in values if name not in expected]
    if extra:
        raise EnergyError(f"{source}: unexpected result {', '.join(extra)}")
    return values


def run_deck(path, text, expected, may_fail=()):
    """Write and run one deck in its folder, whose .spiceinit must exist."""
    path = Path(path)
    path.write_text(text)
    log = path.with_suffix(".log")
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent,
                              capture_output=True, text=True)
    except FileNotFoundError:
        raise EnergyError("ngspice is not on PATH") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise EnergyError(f"{path}: ngspice exited with {done.returncode}, see {log}")
    return parse_results(done.stdout + done.stderr, expected, path, may_fail)


# Figures of one run

def check_settled(values, arc, function, vdd, source):
    for edge, level in (("rise", 1), ("fall", 0)):
        want = arc.output_after(function, level) * vdd
        got = values[f"out_after_{edge}"]
        if abs(got - want) > SETTLE_SHARE * vdd:
            raise EnergyError(f"{source}: the output is {got:.4g} V at the end of the {edge} window, "
                              f"not within {SETTLE_SHARE:.0%} of {want:g} V")


def arc_energy(values, arc, inputs, vdd):
    """(total, input) energy per transition in J, averaged over the pin's rise and fall.

    Each input counts as driven from the same supply. The switching pin's driver takes
    VDD times the charge that flows into the pin while it rises and nothing while it
    falls, because the charge then returns to ground. A side input held high takes
    VDD times its net charge, and one held low takes nothing."""
    supply = -vdd * (values["q_vdd_rise"] + values["q_vdd_fall"])
    side = dict(arc.side)
    taken = 0.0
    for pin in inputs:
        rise, fall = values[f"q_{pin.lower()}_rise"], values[f"q_{pin.lower()}_fall"]
        if pin == arc.pin:
            taken += -vdd * rise
        elif side[pin]:
            taken += -vdd * (rise + fall)
    total = (supply + taken) / 2
    if total <= 0:
        raise EnergyError(f"arc {arc.name}: energy per transition is not positive ({total:.4g} J)")
    return total, taken / 2


def pin_mean(per_arc):
    """Mean over pins of each pin's mean over its side states."""
    by_pin = {}
    for arc, value in per_arc:
        by_pin.setdefault(arc.pin, []).append(value)
    if not by_pin:
        raise EnergyError("no arc to average")
    return sum(sum(values) / len(values) for values in by_pin.values()) / len(by_pin)


def delay_summary(delays):
    """(mean, worst) of arc and edge delays."""
    if not delays:
        raise EnergyError("no delay to summarise")
    for value in delays:
        if not math.isfinite(value) or value <= 0:
            raise EnergyError(f"delay {value!r} is not a positive time")
    return sum(delays) / len(delays), max(delays)


def leakage_power(values, inputs, vdd):
    """Mean over input states of the power taken from VDD, by the cell and by the
    drivers of its high inputs."""
    states = list(product((0, 1), repeat=len(inputs)))
    powers = []
    for index, levels in enumerate(states):
        power = -vdd * values[f"i_vdd_s{index}"]
        for pin, level in zip(inputs, levels):
            if level:
                power += -vdd * values[f"i_{pin.lower()}_s{index}"]
        if power <= 0:
            raise EnergyError(f"leakage at input state {levels} is not positive ({power:.4g} W)")
        powers.append(power)
    return sum(powers) / len(powers)


def share_below(totals):
    """Percentage of (cell, energy, kit, kit energy) pairs whose cell is below its kit
    cell, and the pairs that are not."""
    if not totals:
        raise EnergyError("no pair to compare")
    misses = []
    for cell, energy, kit, kit_energy in totals:
        for name, value in ((cell, energy), (kit, kit_energy)):
            if not math.isfinite(value) or value <= 0:
                raise EnergyError(f"{name}: energy {value!r} is not a positive number")
        if not energy < kit_energy:
            misses.append((cell, energy, kit, kit_energy))
    return 100.0 * (len(totals) - len(misses)) / len(totals), misses


def fixed_point(measure, start, tolerance, limit):
    """(value, count) where measure(value) comes within tolerance of its input."""
    value = start
    seen = [start]
    for count in range(1, limit + 1):
        result = measure(value)
        if not math.isfinite(result) or result <= 0:
            raise EnergyError(f"iteration {count} gave {result!r} from {value!r}")
        seen.append(result)
        if abs(result - value) <= tolerance:
            return result, count
        value = result
    trail = ", ".join(f"{item:.4g}" for item in seen)
    raise EnergyError(f"no fixed point within {tolerance:g} after {limit} iterations ({trail})")


# Flip-flop beside its kit cell

CLOCK, DATA, CLEAR, STORED = "CLK", "D", "RESET_B", "Q"
FLOP_INPUTS = (CLOCK, DATA, CLEAR)
EARLY_PS = 500.0
WALK_HOLD_NS = 10000.0
WALK_STEP_PS = 1e5
HAND_TOLERANCE = 0.10
FLOP_STEP_PS = 2.0
GUESS = {"setup": 50e-12, "hold": 0.0}


@dataclass(frozen=True)
class FlopPair:
    cell: str
    kit: str
    unloaded: tuple = ()


FLOPS = (FlopPair("DFFR_X1", "sg13g2_dfrbp_1", ("Q_N",)),)


@dataclass(frozen=True)
class Slot:
    name: str
    edges: tuple = ()


# One window for each edge. D changes one window before the CLK rise that takes it and
# two windows after the CLK rise before it, so setup and hold are met by far.
SEQUENCE = (
    Slot("release", ((CLEAR, 1),)),
    Slot("idle0_clock_rise", ((CLOCK, 1),)),
    Slot("idle0_clock_fall", ((CLOCK, 0),)),
    Slot("up_data", ((DATA, 1),)),
    Slot("up_clock_rise", ((CLOCK, 1),)),
    Slot("up_clock_fall", ((CLOCK, 0),)),
    Slot("idle1_clock_rise", ((CLOCK, 1),)),
    Slot("idle1_clock_fall", ((CLOCK, 0),)),
    Slot("down_data", ((DATA, 0),)),
    Slot("down_clock_rise", ((CLOCK, 1),)),
    Slot("down_clock_fall", ((CLOCK, 0),)),
    Slot("high_clock_rise", ((CLOCK, 1),)),
    Slot("high_data_rise", ((DATA, 1),)),
    Slot("high_data_fall", ((DATA, 0),)),
)
IDLE = {0: ("idle0_clock_rise", "idle0_clock_fall"), 1: ("idle1_clock_rise", "idle1_clock_fall")}
TOGGLE = {"rise": ("up_data", "up_clock_rise", "up_clock_fall"),
          "fall": ("down_data", "down_clock_rise", "down_clock_fall")}
CLOCK_TO_Q = {"rise": "up_clock_rise", "fall": "down_clock_rise"}
DATA_EDGES = {"clk_low": ("up_data", "down_data"), "clk_high": ("high_data_rise", "high_data_fall")}

# A walk through every state with a defined Q, each once: the four with RESET_B low and
# Q at 0, then the eight of CLK, D and Q with RESET_B high
LEAKAGE_WALK = ((), ((CLOCK, 1),), ((DATA, 1),), ((CLEAR, 1),), ((DATA, 0),), ((CLOCK, 0),),
                ((DATA, 1),), ((CLOCK, 1),), ((DATA, 0),), ((CLOCK, 0),), ((DATA, 1),), ((CLEAR, 0),))


@dataclass(frozen=True)
class Constraint:
    kind: str
    data_rising: bool

    @property
    def name(self):
        return f"{self.kind}_{edge_words(self.data_rising)}"

    @property
    def start(self):
        """Q before the tested CLK rise, the opposite of what that rise must leave."""
        return int(self.data_rising) if self.kind == "hold" else 1 - int(self.data_rising)

    @property
    def target(self):
        return 1 - self.start


CONSTRAINTS = tuple(Constraint(kind, rising) for kind in ("setup", "hold") for rising in (True, False))


@dataclass
class FlopFigures:
    cell: str
    delay_ps: dict
    idle_fj: float
    idle_by_q_fj: dict
    idle_hand_fj: float
    cycle_fj: float
    cycle_by_edge_fj: dict
    data_ff: dict
    clock_ff: float
    leakage_pw: dict
    constraint_ps: dict

    @property
    def leakage_mean_pw(self):
        return sum(self.leakage_pw.values()) / len(self.leakage_pw)


def state_name(levels, stored):
    return f"clk{levels[CLOCK]}_d{levels[DATA]}_reset_b{levels[CLEAR]}_q{stored}"


def reachable_states():
    """Every (CLK, D, RESET_B, Q) with a defined Q, which is 0 while RESET_B is low."""
    return {state_name({CLOCK: clock, DATA: data, CLEAR: clear}, stored)
            for clock, data, clear, stored in product((0, 1), repeat=4) if clear or not stored}


def flop_states(schedule):
    """Input levels and Q after each slot's edges, in order, for a flip-flop that starts
    with every input low, takes D on the CLK rise and holds Q at 0 while RESET_B is low."""
    levels = {CLOCK: 0, DATA: 0, CLEAR: 0}
    stored = 0
    states = []
    for edges in schedule:
        for pin, level in edges:
            if pin == CLOCK and level and not levels[CLOCK] and levels[CLEAR]:
                stored = levels[DATA]
            levels[pin] = level
        if not levels[CLEAR]:
            stored = 0
        states.append((dict(levels), stored))
    return states


def sequence_states():
    return dict(zip((slot.name for slot in SEQUENCE), flop_states(slot.edges for slot in SEQUENCE)))


def leakage_schedule():
    """The leakage walk's slots, each named after the state it holds."""
    states = flop_states(LEAKAGE_WALK)
    slots = [Slot(state_name(*state), edges) for edges, state in zip(LEAKAGE_WALK, states)]
    return slots, {slot.name: state for slot, state in zip(slots, states)}


def flop_deck(title, cell, ports, pair, edges, stop_ps, measures, vdd, slew_ps, load_ff, header,
              netlists, levels, step_ps=FLOP_STEP_PS, closing=()):
    """Deck text and result names of a flip-flop bench whose inputs start at levels and
    ramp at each (time in ps, pin, level) edge."""
    ramp = slew_ps / (SLEW_HIGH - SLEW_LOW)
    lines = deck_head(title, header, netlists, cell, ports, FLOP_INPUTS, output=STORED,
                      unloaded=pair.unloaded)
    lines.append(f"v_vdd vdd 0 dc {number(vdd)}")
    for pin in FLOP_INPUTS:
        level = levels[pin]
        points = [(0.0, vdd * level)]
        for moment, _, after in sorted(edge for edge in edges if edge[1] == pin):
            if after == level:
                raise EnergyError(f"{cell}: {pin} is already at {after} at {moment:.1f} ps")
            if moment < points[-1][0] or moment + ramp > stop_ps:
                raise EnergyError(f"{cell}: the {pin} edge at {moment:.1f} ps overlaps another edge "
                                  f"or the end of the bench")
            points += [(moment, vdd * level), (moment + ramp, vdd * after)]
            level = after
        wave = " ".join(f"{picoseconds(moment)} {number(value)}" for moment, value in points)
        lines.append(f"v_{pin.lower()} in_{pin.lower()} 0 pwl({wave})")
    lines.append(f"c_load out 0 {number(load_ff)}f")
    # Step at most 2 ps: at 1 ps a deck this long stopped with "timestep too small" on an edge
    lines += [".control", "set num_threads=1",
              f"tran {picoseconds(step_ps)} {picoseconds(stop_ps)} 0 {picoseconds(step_ps)}"]
    lines += [f"meas tran {name} {text}" for name, text in measures.items()]
    lines += [f'echo "RESULT {name} $&{name}"' for name in measures]
    lines += list(closing) + [".endc", ".end", ""]
    return "\n".join(lines), list(measures)


def picoseconds(value):
    return f"{value:.12g}p"


def clock_to_q(vdd, after_ps, rising):
    half = number(vdd / 2)
    return (f"trig v(in_clk) val={half} td={picoseconds(after_ps)} rise=1 "
            f"targ v(out) val={half} td={picoseconds(after_ps)} {edge_words(rising)}=1")


def window_charges(measures, name, begin, end):
    for source in ["vdd"] + [pin.lower() for pin in FLOP_INPUTS]:
        measures[f"q_{source}_{name}"] = f"integ i(v_{source}) from={picoseconds(begin)} to={picoseconds(end)}"


def sequence_deck(cell, ports, pair, vdd, slew_ps, load_ff, header, netlists, window_ns=WINDOW_NS):
    """Deck text and result names of the clocked sequence: the charge of every source in
    each window, Q at the window's end, and CLK to Q of both Q edges."""
    window = window_ns * 1000.0
    if slew_ps / (SLEW_HIGH - SLEW_LOW) >= window / 2:
        raise EnergyError(f"{cell}: a slew of {slew_ps:.1f} ps does not fit a window of {window:.0f} ps")
    edges = [(index * window + RAMP_START_PS, pin, level)
             for index, slot in enumerate(SEQUENCE) for pin, level in slot.edges]
    measures = {}
    begins = {}
    for index, slot in enumerate(SEQUENCE):
        begin, end = index * window, (index + 1) * window
        begins[slot.name] = begin
        window_charges(measures, slot.name, begin, end)
        measures[f"out_{slot.name}"] = f"find v(out) at={picoseconds(end)}"
    for edge, slot in CLOCK_TO_Q.items():
        measures[f"delay_{edge}"] = clock_to_q(vdd, begins[slot], edge == "rise")
    return flop_deck(f"energy bench: {cell} clocked sequence at {number(load_ff)} fF", cell, ports, pair,
                     edges, len(SEQUENCE) * window, measures, vdd, slew_ps, load_ff, header, netlists,
                     {CLOCK: 0, DATA: 0, CLEAR: 0})


def walk_deck(cell, ports, pair, vdd, slew_ps, header, netlists, raw):
    """Deck text and result names of the leakage walk, a transient that holds each state with
    a defined Q for a while and writes every node voltage to the ASCII raw file raw."""
    slots, _ = leakage_schedule()
    hold = WALK_HOLD_NS * 1000.0
    edges = [(index * hold + RAMP_START_PS, pin, level)
             for index, slot in enumerate(slots) for pin, level in slot.edges]
    measures = {f"out_{slot.name}": f"find v(out) at={picoseconds((index + 1) * hold)}"
                for index, slot in enumerate(slots)}
    return flop_deck(f"energy bench: {cell} walk through every state with a defined Q", cell, ports, pair,
                     edges, len(slots) * hold, measures, vdd, slew_ps, LOAD_FF, header, netlists,
                     {CLOCK: 0, DATA: 0, CLEAR: 0}, step_ps=WALK_STEP_PS,
                     closing=["set filetype=ascii", f"write {raw}"])


def read_raw(path):
    """(names, rows) of an ASCII raw file, each row the values of one time point."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise EnergyError(f"{path}: missing raw file") from None
    head, found, body = text.partition("\nValues:\n")
    count = re.search(r"^No\. Variables:\s*(\d+)", head, flags=re.M)
    if not found or count is None:
        raise EnergyError(f"{path}: not an ASCII raw file")
    listing = head.split("\nVariables:\n", 1)[-1].splitlines()
    names = [line.split()[1] for line in listing if line.strip()]
    if len(names) != int(count.group(1)):
        raise EnergyError(f"{path}: {len(names)} variables listed, {count.group(1)} announced")
    numbers = body.split()
    width = len(names) + 1
    if not numbers or len(numbers) % width:
        raise EnergyError(f"{path}: the values do not make whole rows of {len(names)}")
    try:
        rows = [[float(word) for word in numbers[place + 1:place + width]]
                for place in range(0, len(numbers), width)]
    except ValueError:
        raise EnergyError(f"{path}: a value is not a number") from None
    return names, rows


def settled_nodes(names, rows, moment):
    """Voltage of each cell node and the output at the last time point up to moment, in V."""
    keep = [index for index, name in enumerate(names)
            if re.fullmatch(r"v\((x_dut\.[^#()]+|out|open_\w+)\)", name)]
    before = [row for row in rows if row[0] <= moment]
    if not before:
        raise EnergyError(f"no time point up to {moment:.4g} s")
    return {names[index][2:-1]: before[-1][index] for index in keep}


def state_leakage_deck(cell, ports, pair, vdd, header, netlists, seeds):
    """Deck text and result names of one operating point of a copy of the cell in each state,
    each copy started from the node voltages that the walk left.

    A latch holds either level at DC, so each copy's .nodeset picks the stored one. The
    nodes inside off stacks would need microseconds to settle in a transient."""
    lines = [f"* energy bench: {cell} leakage in every state with a defined Q, generated by {GENERATOR}"]
    if header is not None:
        lines.append(f".include {Path(header).resolve()}")
    lines += [f".include {Path(path).resolve()}" for path in netlists]
    nodes = instance_nodes(cell, ports, FLOP_INPUTS, output=STORED, unloaded=pair.unloaded)
    measures = {}
    for index, (name, levels, voltages) in enumerate(seeds):
        local = [node if node == "0" else f"{node}_{index}" for node in nodes]
        lines.append(f"x_{index} {' '.join(local)} {cell}")
        lines.append(f"v_vdd_{index} vdd_{index} 0 dc {number(vdd)}")
        lines += [f"v_{pin.lower()}_{index} in_{pin.lower()}_{index} 0 dc {number(vdd * levels[pin])}"
                  for pin in FLOP_INPUTS]
        guesses = []
        for node, value in sorted(voltages.items()):
            local_node = f"x_{index}.{node[6:]}" if node.startswith("x_dut.") else f"{node}_{index}"
            guesses.append(f"v({local_node})={value:.6g}")
        lines.append(f".nodeset {' '.join(guesses)}")
        for source in ["vdd"] + [pin.lower() for pin in FLOP_INPUTS]:
            measures[f"i_{source}_{name}"] = f"i(v_{source}_{index})"
        measures[f"out_{name}"] = f"v(out_{index})"
    lines += [".control", "set num_threads=1", "op"]
    for name, text in measures.items():
        lines += [f"let {name} = {text}", f'echo "RESULT {name} $&{name}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines), list(measures)


def trial_deck(cell, ports, pair, constraint, time_ps, vdd, slew_ps, load_ff, header, netlists,
               window_ns=WINDOW_NS):
    """Deck text and result names of one setup or hold trial.

    RESET_B rises, a first CLK rise takes the start level of Q from D, and the tested CLK
    rise comes two windows in, with one window after it. D's edge starts time_ps before it
    (setup) or after it (hold), so the 50 % points are time_ps apart. A hold trial first
    takes D to the level that the tested rise must keep."""
    step = window_ns * 1000.0 / 2
    ramp = slew_ps / (SLEW_HIGH - SLEW_LOW)
    clock = 4 * step + RAMP_START_PS
    stop = clock + 2 * step
    edges = [(RAMP_START_PS, CLEAR, 1), (step + RAMP_START_PS, CLOCK, 1),
             (2 * step + RAMP_START_PS, CLOCK, 0), (clock, CLOCK, 1)]
    if constraint.kind == "hold":
        edges.append((3 * step + RAMP_START_PS, DATA, constraint.target))
        data = clock + time_ps
    else:
        data = clock - time_ps
    if not 3 * step + RAMP_START_PS + ramp <= data <= stop - ramp:
        raise EnergyError(f"{cell} {constraint.name}: a trial at {time_ps:.1f} ps puts D's edge "
                          f"outside the bench")
    edges.append((data, DATA, int(constraint.data_rising)))
    measures = {"out_start": f"find v(out) at={picoseconds(clock)}",
                "out_end": f"find v(out) at={picoseconds(stop)}",
                "delay": clock_to_q(vdd, clock, bool(constraint.target))}
    return flop_deck(f"energy bench: {cell} {constraint.name} trial at {time_ps:.1f} ps", cell, ports, pair,
                     edges, stop, measures, vdd, slew_ps, load_ff, header, netlists,
                     {CLOCK: 0, DATA: constraint.start, CLEAR: 0})


# Figures of the flip-flop

def check_states(values, states, vdd, source):
    for name, (_, stored) in states.items():
        got = values[f"out_{name}"]
        if abs(got - stored * vdd) > SETTLE_SHARE * vdd:
            raise EnergyError(f"{source}: Q is {got:.4g} V at the end of {name}, "
                              f"not within {SETTLE_SHARE:.0%} of {stored * vdd:g} V")


def window_energy(values, name, levels, pins, vdd):
    """Supply energy of a window plus the energy that the drivers of pins take, in J.

    As for the gates, a driver takes VDD times the charge into its pin while the pin is
    high or rising, and nothing while it is low or falling."""
    taken = sum(-vdd * values[f"q_{pin.lower()}_{name}"] for pin in pins if levels[pin])
    return -vdd * values[f"q_vdd_{name}"] + taken


def idle_clock_energy(values, states, vdd):
    """(mean, by Q) of the energy of one CLK rise and fall with D at Q and RESET_B high:
    supply energy plus CLK's input energy, in J."""
    by_q = {}
    for stored, names in IDLE.items():
        for name in names:
            levels, held = states[name]
            if (levels[DATA], held, levels[CLEAR]) != (stored, stored, 1):
                raise EnergyError(f"{name} does not hold D and Q at {stored} with RESET_B high")
        by_q[stored] = sum(window_energy(values, name, states[name][0], (CLOCK,), vdd) for name in names)
        if by_q[stored] <= 0:
            raise EnergyError(f"idle clock energy at Q = {stored} is not positive ({by_q[stored]:.4g} J)")
    return sum(by_q.values()) / len(by_q), by_q


def cycle_energy(values, states, vdd):
    """(mean, by Q edge) of the energy of a clock cycle in which Q changes: supply energy
    plus CLK's and D's input energy, in J."""
    by_edge = {}
    for edge, names in TOGGLE.items():
        before = states[names[0]][1]
        after = states[names[-1]][1]
        if (before, after) != ((0, 1) if edge == "rise" else (1, 0)):
            raise EnergyError(f"the {edge} cycle takes Q from {before} to {after}")
        by_edge[edge] = sum(window_energy(values, name, states[name][0], (CLOCK, DATA), vdd) for name in names)
        if by_edge[edge] <= 0:
            raise EnergyError(f"energy of the Q {edge} cycle is not positive ({by_edge[edge]:.4g} J)")
    return sum(by_edge.values()) / len(by_edge), by_edge


def charge_over_swing(values, pin, rising, falling, vdd):
    """Mean of the charge into pin over its rise and out of it over its fall, over VDD, in F."""
    taken = -values[f"q_{pin.lower()}_{rising}"]
    given = values[f"q_{pin.lower()}_{falling}"]
    if taken <= 0 or given <= 0:
        raise EnergyError(f"{pin}: charge {taken:.4g} C on the rise and {given:.4g} C on the fall "
                          f"are not both positive")
    return (taken + given) / 2 / vdd


def clock_capacitance(values, vdd):
    per_q = [charge_over_swing(values, CLOCK, *names, vdd) for names in IDLE.values()]
    return sum(per_q) / len(per_q)


def idle_clock_hand(values, clock_farad, vdd):
    """C_clk VDD^2 plus VDD times the supply charge of one CLK rise and fall, mean over Q, in J."""
    supply = [-sum(values[f"q_vdd_{name}"] for name in names) for names in IDLE.values()]
    return clock_farad * vdd ** 2 + vdd * sum(supply) / len(supply)


def check_hand(name, figure, hand, tolerance=HAND_TOLERANCE):
    if not abs(figure - hand) <= tolerance * abs(hand):
        raise EnergyError(f"{name}: {figure * 1e15:.4f} fJ is not within {percent(tolerance)} of the hand "
                          f"value {hand * 1e15:.4f} fJ")


def flop_leakage(values, states, vdd):
    """Power in W of each state, from VDD and from the drivers of its high inputs."""
    names = set(states)
    if names != reachable_states():
        missing = ", ".join(sorted(reachable_states() - names))
        raise EnergyError(f"the leakage walk misses {missing}")
    powers = {}
    for name, (levels, _) in states.items():
        power = -vdd * values[f"i_vdd_{name}"]
        power += sum(-vdd * values[f"i_{pin.lower()}_{name}"] for pin in FLOP_INPUTS if levels[pin])
        if power <= 0:
            raise EnergyError(f"leakage in state {name} is not positive ({power:.4g} W)")
        powers[name] = power
    return powers


def trial_passes(values, constraint, early, vdd, source):
    """Whether a trial passes: Q ends within a tenth of the supply of its rail and CLK to Q
    is no more than a tenth above its value with early data."""
    if abs(values["out_start"] - constraint.start * vdd) > SETTLE_SHARE * vdd:
        raise EnergyError(f"{source}: Q is {values['out_start']:.4g} V before the tested CLK rise, "
                          f"not {constraint.start * vdd:g} V")
    if not ends_right(values["out_end"], constraint.target * vdd, vdd):
        return False
    if values["delay"] is None:
        raise EnergyError(f"{source}: Q ends right but never crossed half the supply after the CLK rise")
    return within_push_out(values["delay"], early)


def compared(pairs, figures, flops, flop_figures):
    """(cell, energy, kit, kit energy) of every compared pair: energy per transition for
    a gate, energy per cycle with Q toggling for a flip-flop, which changes Q once a cycle."""
    rows = [(pair.cell, figures[pair.cell].total_fj, pair.kit, figures[pair.kit].total_fj) for pair in pairs]
    rows += [(pair.cell, flop_figures[pair.cell].cycle_fj, pair.kit, flop_figures[pair.kit].cycle_fj)
             for pair in flops]
    return rows


def flop_rows(figures, load_share_fj):
    """(name, unit, value) of every printed figure of a flip-flop."""
    rows = [(f"clk_q_{edge}{'' if tag == '1x' else '_' + tag}", "ps", figures.delay_ps[edge, tag])
            for tag in ("1x", "3x") for edge in ("rise", "fall")]
    rows += [("idle_clock", "fJ", figures.idle_fj)]
    rows += [(f"idle_clock_q{stored}", "fJ", value) for stored, value in sorted(figures.idle_by_q_fj.items())]
    rows += [("idle_clock_hand", "fJ", figures.idle_hand_fj),
             ("cycle", "fJ", figures.cycle_fj), ("cycle_own", "fJ", figures.cycle_fj - load_share_fj)]
    rows += [(f"cycle_q_{edge}", "fJ", value) for edge, value in figures.cycle_by_edge_fj.items()]
    rows += [(f"d_{phase}", "fF", value) for phase, value in figures.data_ff.items()]
    rows += [("clk", "fF", figures.clock_ff)]
    rows += [(f"leakage_{state}", "pW", value) for state, value in sorted(figures.leakage_pw.items())]
    rows += [("leakage", "pW", figures.leakage_mean_pw)]
    rows += [(name, "ps", value) for name, value in figures.constraint_ps.items()]
    return rows


PRECISION = {"ps": 2, "fJ": 4, "fF": 4, "pW": 3}


def flop_report(pair, flop_figures, load_ff, vdd, window_ns):
    """Printed lines of a flip-flop beside its kit cell: definitions, a table with the
    ratio of each figure, every figure of both cells, and the energy ratios."""
    load_share = load_ff * vdd ** 2 / 2
    window = window_ns * 1000.0
    lines = [
        f"definition: {pair.cell} beside {pair.kit} at the input slew on CLK, D and RESET_B, with "
        f"{number(load_ff)} fF on Q; {pair.kit} also drives {', '.join(pair.unloaded)}, left unloaded",
        f"definition: clk_q is 50 % of CLK to 50 % of Q, at {number(load_ff)} fF and at "
        f"{number(HEAVY_FACTOR * load_ff)} fF (3x)",
        "definition: idle_clock is the supply energy of one CLK rise and fall plus CLK's input energy, "
        "with D held at Q and RESET_B high, the mean over Q at 0 and at 1",
        f"definition: idle_clock_hand is C_clk VDD^2 plus VDD times the supply charge of that rise and "
        f"fall, and must agree with idle_clock within {percent(HAND_TOLERANCE)}",
        f"definition: cycle is the supply energy plus CLK's and D's input energy of a clock cycle in which "
        f"Q changes, the mean of a Q rise and a Q fall; D changes {number(window)} ps before the CLK rise "
        f"that takes it and {number(2 * window)} ps after the one before; cycle_own is less the load's "
        f"{load_share:.3f} fJ",
        "definition: an input's energy is VDD times the charge into it while it is high or rising, and "
        "RESET_B, held high, is not counted",
        "definition: d_clk_low, d_clk_high and clk are the charge over the swing, the mean of rise and "
        "fall, d with CLK held and clk from the idle cycles",
        f"definition: leakage is the power from VDD and the drivers of high inputs at the operating "
        f"point of each state with a defined Q (CLK, D, RESET_B, Q), started from a transient walk "
        f"through the states, and the mean over the {len(reachable_states())} states",
        f"definition: setup and hold are 50 % of D to 50 % of the CLK rise and back, the least passing "
        f"time by bisection to {RESOLUTION * 1e12:g} ps; a time passes when Q ends within "
        f"{percent(RAIL_SHARE)} of its rail and CLK to Q is at most {percent(PUSH_OUT)} above its value with D "
        f"{number(EARLY_PS)} ps from the CLK rise",
        f"definition: cells_below_kit_pct counts {pair.cell} by its cycle energy",
        f"  {'figure':<34}{pair.cell:>16}{pair.kit:>16}{'ratio':>9}",
    ]
    cell_rows = flop_rows(flop_figures[pair.cell], load_share)
    kit_rows = flop_rows(flop_figures[pair.kit], load_share)
    if [row[:2] for row in cell_rows] != [row[:2] for row in kit_rows]:
        raise EnergyError(f"{pair.cell} and {pair.kit} do not have the same figures")
    for (name, unit, value), (_, _, kit_value) in zip(cell_rows, kit_rows):
        digits = PRECISION[unit]
        share = ratio(value, kit_value)
        shown = f"{share:9.3f}" if share is not None else f"{'none':>9}"
        lines.append(f"  {name + '_' + unit:<34}{value:16.{digits}f}{kit_value:16.{digits}f}{shown}")
    for cell, rows in ((pair.cell, cell_rows), (pair.kit, kit_rows)):
        lines += [f"{cell}_{name}_{unit} = {value:.{PRECISION[unit]}f}" for name, unit, value in rows]
    cell, kit = flop_figures[pair.cell], flop_figures[pair.kit]
    lines += [f"{pair.cell}_idle_clock_ratio = {ratio(cell.idle_fj, kit.idle_fj):.4f}",
              f"{pair.cell}_cycle_ratio = {ratio(cell.cycle_fj, kit.cycle_fj):.4f}"]
    return lines


def ratio(cell, kit):
    return cell / kit if kit else None


def percent(share):
    return f"{share * 100:g} %"


# The bench

class Bench:
    def __init__(self, folder, header, netlists, vdd, jobs=2, window_ns=WINDOW_NS, pdk_root=None,
                 load_ff=LOAD_FF, pairs=PAIRS, slew_cell=SLEW_CELL, flops=FLOPS):
        self.folder = Path(folder)
        self.header = header
        self.netlists = list(netlists)
        self.vdd = vdd
        self.jobs = jobs
        self.window_ns = window_ns
        self.load_ff = load_ff
        self.pairs = pairs
        self.slew_cell = slew_cell
        self.cells = {}
        for pair in pairs:
            self.cells[pair.cell] = pair
            self.cells[pair.kit] = pair
        if slew_cell not in self.cells:
            raise EnergyError(f"the slew cell {slew_cell} is in no pair")
        self.flop_pairs = flops
        self.flops = {}
        for pair in flops:
            self.flops[pair.cell] = pair
            self.flops[pair.kit] = pair
        self.ports = subckt_ports(self.netlists, list(self.cells) + list(self.flops))
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(spiceinit_text(pdk_root))

    def arc(self, cell, arc, slew_ps, load_ff, tag):
        pair = self.cells[cell]
        text, names = arc_deck(cell, self.ports[cell], pair.inputs, pair.function, arc, self.vdd,
                               slew_ps, load_ff, self.header, self.netlists, self.window_ns)
        path = self.folder / f"{cell}.{arc.name}.{tag}.sp"
        values = run_deck(path, text, names)
        check_settled(values, arc, pair.function, self.vdd, path)
        return values

    def leakage(self, cell):
        pair = self.cells[cell]
        text, names = leakage_deck(cell, self.ports[cell], pair.inputs, self.vdd, self.header,
                                   self.netlists)
        values = run_deck(self.folder / f"{cell}.leakage.sp", text, names)
        return leakage_power(values, pair.inputs, self.vdd)

    def output_slew(self, slew_ps, count):
        """Mean of the 20-80 % rise and fall slews of the slew cell at the load, in ps."""
        pair = self.cells[self.slew_cell]
        values = self.arc(self.slew_cell, arcs(pair)[0], slew_ps, self.load_ff, f"slew{count}")
        return (values["slew_out_rise"] + values["slew_out_fall"]) / 2 * 1e12

    def input_slew(self):
        count = 0

        def measure(slew_ps):
            nonlocal count
            count += 1
            result = self.output_slew(slew_ps, count)
            print(f"energy: slew iteration {count}, {slew_ps:.3f} ps in, {result:.3f} ps out", flush=True)
            return result

        return fixed_point(measure, SLEW_START_PS, SLEW_TOLERANCE_PS, SLEW_LIMIT)

    def figures(self, slew_ps):
        loads = {"1x": self.load_ff, "3x": HEAVY_FACTOR * self.load_ff}
        jobs = {}
        started = time.monotonic()
        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            for cell, pair in self.cells.items():
                jobs[cell, "leakage"] = pool.submit(self.leakage, cell)
                for arc in arcs(pair):
                    for tag, load in loads.items():
                        jobs[cell, arc, tag] = pool.submit(self.arc, cell, arc, slew_ps, load, tag)
            print(f"energy: {len(jobs)} runs at {slew_ps:.3f} ps, {self.jobs} at a time", flush=True)
            results = {key: job.result() for key, job in jobs.items()}
        print(f"energy: runs done in {time.monotonic() - started:.1f} s", flush=True)

        figures = {}
        load_share = self.load_ff * 1e-15 * self.vdd ** 2 / 2
        for cell, pair in self.cells.items():
            cell_arcs = arcs(pair)
            energies = [(arc, arc_energy(results[cell, arc, "1x"], arc, pair.inputs, self.vdd))
                        for arc in cell_arcs]
            total = pin_mean([(arc, value[0]) for arc, value in energies])
            taken = pin_mean([(arc, value[1]) for arc, value in energies])
            delays = {}
            for tag in loads:
                delays[tag] = delay_summary([results[cell, arc, tag][f"delay_{edge}"] * 1e12
                                             for arc in cell_arcs for edge in ("rise", "fall")])
            wiring = input_wiring(self.netlists, cell, pair.inputs)
            figures[cell] = Figures(cell, total * 1e15, (total - load_share) * 1e15, taken * 1e15, wiring * 1e15,
                                    results[cell, "leakage"] * 1e12, *delays["1x"], *delays["3x"])
        return figures

    def sequence(self, cell, slew_ps, load_ff, tag):
        text, names = sequence_deck(cell, self.ports[cell], self.flops[cell], self.vdd, slew_ps, load_ff,
                                    self.header, self.netlists, self.window_ns)
        path = self.folder / f"{cell}.sequence.{tag}.sp"
        values = run_deck(path, text, names)
        check_states(values, sequence_states(), self.vdd, path)
        return values

    def flop_leakage(self, cell, slew_ps):
        pair = self.flops[cell]
        slots, states = leakage_schedule()
        path = self.folder / f"{cell}.walk.sp"
        raw = path.with_suffix(".raw")
        raw.unlink(missing_ok=True)
        text, names = walk_deck(cell, self.ports[cell], pair, self.vdd, slew_ps, self.header, self.netlists,
                                raw.name)
        check_states(run_deck(path, text, names), states, self.vdd, path)
        variables, rows = read_raw(raw)
        hold = WALK_HOLD_NS * 1e-9
        seeds = [(slot.name, states[slot.name][0], settled_nodes(variables, rows, (index + 1) * hold))
                 for index, slot in enumerate(slots)]

        text, names = state_leakage_deck(cell, self.ports[cell], pair, self.vdd, self.header, self.netlists,
                                         seeds)
        path = self.folder / f"{cell}.leakage.sp"
        values = run_deck(path, text, names)
        check_states(values, states, self.vdd, path)
        return flop_leakage(values, states, self.vdd)

    def trial(self, cell, constraint, time_ps, slew_ps, tag):
        text, names = trial_deck(cell, self.ports[cell], self.flops[cell], constraint, time_ps, self.vdd,
                                 slew_ps, self.load_ff, self.header, self.netlists, self.window_ns)
        path = self.folder / f"{cell}.{constraint.name}.{tag}.sp"
        return run_deck(path, text, names, may_fail=("delay",)), path

    def constraint(self, cell, constraint, slew_ps):
        """Least passing setup or hold time in ps, searched from a guess."""
        values, path = self.trial(cell, constraint, EARLY_PS, slew_ps, "early")
        early = values["delay"]
        if early is None or not ends_right(values["out_end"], constraint.target * self.vdd, self.vdd):
            raise EnergyError(f"{path}: Q does not end right with D {EARLY_PS:g} ps from the CLK rise")
        count = 0

        def trial(time):
            nonlocal count
            count += 1
            values, path = self.trial(cell, constraint, time * 1e12, slew_ps, f"trial{count}")
            return trial_passes(values, constraint, early, self.vdd, path)

        found = least_passing(trial, GUESS[constraint.kind], where=f"{cell} {constraint.name}")
        print(f"energy: {cell} {constraint.name} {found.value * 1e12:.1f} ps after {found.runs} trials",
              flush=True)
        return found.value * 1e12

    def flop_figures(self, slew_ps):
        loads = {"1x": self.load_ff, "3x": HEAVY_FACTOR * self.load_ff}
        jobs = {}
        started = time.monotonic()
        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            for cell in self.flops:
                for constraint in CONSTRAINTS:
                    jobs[cell, constraint.name] = pool.submit(self.constraint, cell, constraint, slew_ps)
                for tag, load in loads.items():
                    jobs[cell, tag] = pool.submit(self.sequence, cell, slew_ps, load, tag)
                jobs[cell, "leakage"] = pool.submit(self.flop_leakage, cell, slew_ps)
            print(f"energy: {len(jobs)} flip-flop runs and searches at {slew_ps:.3f} ps, "
                  f"{self.jobs} at a time", flush=True)
            results = {key: job.result() for key, job in jobs.items()}
        print(f"energy: flip-flop runs done in {time.monotonic() - started:.1f} s", flush=True)

        figures = {}
        states = sequence_states()
        for cell in self.flops:
            values = results[cell, "1x"]
            idle, idle_by_q = idle_clock_energy(values, states, self.vdd)
            cycle, cycle_by_edge = cycle_energy(values, states, self.vdd)
            clock = clock_capacitance(values, self.vdd)
            hand = idle_clock_hand(values, clock, self.vdd)
            check_hand(f"{cell} idle clock energy", idle, hand)
            delays = {}
            for tag in loads:
                for edge in CLOCK_TO_Q:
                    delays[edge, tag] = delay_summary([results[cell, tag][f"delay_{edge}"] * 1e12])[0]
            figures[cell] = FlopFigures(
                cell, delays, idle * 1e15, {q: value * 1e15 for q, value in idle_by_q.items()}, hand * 1e15,
                cycle * 1e15, {edge: value * 1e15 for edge, value in cycle_by_edge.items()},
                {phase: charge_over_swing(values, DATA, *names, self.vdd) * 1e15
                 for phase, names in DATA_EDGES.items()},
                clock * 1e15, {state: power * 1e12 for state, power in results[cell, "leakage"].items()},
                {constraint.name: results[cell, constraint.name] for constraint in CONSTRAINTS})
        return figures

    def run(self, corner):
        print(f"energy: {corner}, VDD {self.vdd:g} V, load {self.load_ff:g} fF and "
              f"{HEAVY_FACTOR * self.load_ff:g} fF, runs in {self.folder}", flush=True)
        slew_ps, count = self.input_slew()
        figures = self.figures(slew_ps)
        flop_figures = self.flop_figures(slew_ps) if self.flop_pairs else {}
        share, misses = share_below(compared(self.pairs, figures, self.flop_pairs, flop_figures))
        lines = [f"input_slew_ps = {slew_ps:.3f}", f"slew_iterations = {count}",
                 f"load_share_fJ = {self.load_ff * self.vdd ** 2 / 2:.3f}"]
        for pair in self.pairs:
            for cell in (pair.cell, pair.kit):
                item = figures[cell]
                lines += [f"{cell}_total_fJ = {item.total_fj:.4f}",
                          f"{cell}_own_fJ = {item.own_fj:.4f}",
                          f"{cell}_input_fJ = {item.input_fj:.4f}",
                          f"{cell}_input_wiring_fF = {item.wiring_ff:.4f}",
                          f"{cell}_leakage_pW = {item.leakage_pw:.3f}",
                          f"{cell}_delay_ps = {item.delay_ps:.2f}",
                          f"{cell}_delay_worst_ps = {item.delay_worst_ps:.2f}",
                          f"{cell}_delay_3x_ps = {item.delay_heavy_ps:.2f}",
                          f"{cell}_delay_3x_worst_ps = {item.delay_heavy_worst_ps:.2f}"]
        for pair in self.flop_pairs:
            lines += flop_report(pair, flop_figures, self.load_ff, self.vdd, self.window_ns)
        lines.append(f"cells_below_kit_pct = {share:.1f}")
        lines += [f"miss: {cell} at {energy:.4f} fJ is not below {kit} at {kit_energy:.4f} fJ"
                  for cell, energy, kit, kit_energy in misses]
        print("\n".join(lines), flush=True)
        return {**figures, **flop_figures}, share, misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gravel.study.energy",
                                     description="Energy per transition of each cell beside its kit cell")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each")
    parser.add_argument("--window-ns", type=float, default=WINDOW_NS, help="time after each input edge")
    args = parser.parse_args(argv)
    try:
        vdd = bench_number("SIGNOFF_VDD", EnergyError)
        folder = Path(bench_setting("SIGNOFF_DIR", EnergyError)) / "energy"
        header, netlist = bench_setting("SIGNOFF_HEADER", EnergyError), bench_setting("SIGNOFF_NETLIST", EnergyError)
        bench = Bench(folder, header, [netlist], vdd, jobs=args.jobs, window_ns=args.window_ns,
                      pdk_root=bench_setting("PDK_ROOT", EnergyError))
        bench.run(os.environ.get("SIGNOFF_CORNER", "unnamed corner"))
    except (EnergyError, SearchError) as error:
        print(f"energy: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
