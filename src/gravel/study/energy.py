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


def instance_nodes(cell, ports, inputs):
    """The bench node of each port, in the subcircuit's order."""
    nodes = {SUPPLY: "vdd", GROUND: "0", OUTPUT: "out"}
    nodes.update({pin: f"in_{pin.lower()}" for pin in inputs})
    unknown = [port for port in ports if port not in nodes]
    if unknown:
        raise EnergyError(f"{cell}: port {', '.join(unknown)} is not an input, {OUTPUT}, {SUPPLY} or {GROUND}")
    absent = [port for port in nodes if port not in ports]
    if absent:
        raise EnergyError(f"{cell}: the subcircuit has no port {', '.join(absent)}")
    return [nodes[port] for port in ports]


# Decks

def number(value):
    return f"{value:.6g}"


def deck_head(title, header, netlists, cell, ports, inputs):
    lines = [f"* {title}, generated by {GENERATOR}"]
    if header is not None:
        lines.append(f".include {Path(header).resolve()}")
    lines += [f".include {Path(path).resolve()}" for path in netlists]
    lines.append(f"x_dut {' '.join(instance_nodes(cell, ports, inputs))} {cell}")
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


def parse_results(text, expected, source):
    """The RESULT values of a run's log, each expected name exactly once."""
    failures = [line.strip() for line in text.splitlines() if FAILURE.search(line)]
    if failures:
        raise EnergyError(f"{source}: {failures[0]}")
    values = {}
    for line in text.splitlines():
        if not line.startswith("RESULT"):
            continue
        match = RESULT.match(line)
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


def run_deck(path, text, expected):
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
    return parse_results(done.stdout + done.stderr, expected, path)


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


# The bench

class Bench:
    def __init__(self, folder, header, netlists, vdd, jobs=2, window_ns=WINDOW_NS, pdk_root=None,
                 load_ff=LOAD_FF, pairs=PAIRS, slew_cell=SLEW_CELL):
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
        self.ports = subckt_ports(self.netlists, list(self.cells))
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

    def run(self, corner):
        print(f"energy: {corner}, VDD {self.vdd:g} V, load {self.load_ff:g} fF and "
              f"{HEAVY_FACTOR * self.load_ff:g} fF, runs in {self.folder}", flush=True)
        slew_ps, count = self.input_slew()
        figures = self.figures(slew_ps)
        share, misses = share_below([(pair.cell, figures[pair.cell].total_fj,
                                      pair.kit, figures[pair.kit].total_fj) for pair in self.pairs])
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
        lines.append(f"cells_below_kit_pct = {share:.1f}")
        lines += [f"miss: {cell} at {energy:.4f} fJ is not below {kit} at {kit_energy:.4f} fJ"
                  for cell, energy, kit, kit_energy in misses]
        print("\n".join(lines), flush=True)
        return figures, share, misses


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise EnergyError(f"{name} is not set; the bench runs under signoff")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gravel.study.energy",
                                     description="Energy per transition of each cell beside its kit cell")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each")
    parser.add_argument("--window-ns", type=float, default=WINDOW_NS, help="time after each input edge")
    args = parser.parse_args(argv)
    try:
        vdd_text = environment("SIGNOFF_VDD")
        try:
            vdd = float(vdd_text)
        except ValueError:
            raise EnergyError(f"SIGNOFF_VDD is not a number: {vdd_text!r}") from None
        bench = Bench(Path(environment("SIGNOFF_DIR")) / "energy", environment("SIGNOFF_HEADER"),
                      [environment("SIGNOFF_NETLIST")], vdd, jobs=args.jobs, window_ns=args.window_ns,
                      pdk_root=environment("PDK_ROOT"))
        bench.run(os.environ.get("SIGNOFF_CORNER", "unnamed corner"))
    except EnergyError as error:
        print(f"energy: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
