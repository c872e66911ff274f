# Flip-flop constraints at the pins' largest slews, and between table entries, against OpenSTA
import argparse
import math
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from gravel import ROOT, bench_number, bench_setting
from gravel.char import characterise, decks, search, sequential
from gravel.char.combinational import CharError
from gravel.char.decks import DeckError
from gravel.char.pool import RunError, run_all
from gravel.writers import liberty

# The other pin's slew while one pin moves, an entry of both constraint indexes, and a slew
# between table entries, the design review's case M2
OTHER_SLEW = 0.2e-9
BETWEEN_SLEW = 0.45e-9
LARGEST = "largest"

# The axis that moves: the constrained pin's slew, or CLK's
PIN, CLOCK = "pin", "clk"

# Constraints scanned off the grid: name, kind and data edge
SCANNED = (("setup_rise", "setup", 1), ("setup_fall", "setup", 0), ("hold_rise", "hold", 1),
           ("hold_fall", "hold", 0), ("recovery", "recovery", 1), ("removal", "removal", 1))

# A Liberty figure may differ from a simulation by 5 % of it or 2 ps, whichever is larger
ALLOWANCE_SHARE = 0.05
ALLOWANCE_FLOOR = 2e-12

# OpenSTA's figures are printed to this many digits, in ns
STA_DIGITS = 6
STA_UNIT = 1e-9
NUMBER = r"-?\d+\.\d+"


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Check:
    """One figure: a constraint or pulse kind, its data edge (setup and hold), and the slews
    of the constrained pin and of CLK, each in s or LARGEST, the pin's max_transition.
    An optimistic check is judged on the side where the table is below the simulated figure
    alone, because a larger figure is the stricter one for every constraint kind."""
    name: str
    kind: str
    level: int
    own: object = OTHER_SLEW
    clock: object = OTHER_SLEW
    optimistic: bool = False

    @property
    def pulse(self):
        return self.kind in sequential.PULSES

    @property
    def axis(self):
        """CLK where the constrained pin sits at the other slew and CLK does not, else the pin."""
        return CLOCK if self.own == OTHER_SLEW and self.clock != OTHER_SLEW else PIN


def middles(index):
    """The middle of each pair of neighbouring entries of an index."""
    return [(first + second) / 2 for first, second in zip(index, index[1:])]


def slew_name(slew):
    return f"{slew / 1e-9:.4g}".replace(".", "p")


def checks(own_index, clock_index):
    """The rows at the largest slews and between entries, then the scan: the middle of each
    pair of neighbouring entries of the constrained pin's index with CLK at the other slew,
    and of CLK's index with the pin at the other slew."""
    if len(own_index) < 2 or len(clock_index) < 2:
        raise BenchError(f"constraint indexes of {len(own_index)} and {len(clock_index)} entries "
                         "have no point between entries")
    if not all(any(math.isclose(entry, OTHER_SLEW) for entry in index) for index in (own_index, clock_index)):
        raise BenchError(f"the other slew {OTHER_SLEW * 1e9:g} ns is not an entry of both constraint "
                         "indexes, so a scan point would be off the grid on both axes")
    found = []
    for suffix, own, clock in (("clk", OTHER_SLEW, LARGEST), ("pin", LARGEST, OTHER_SLEW)):
        for kind, level in (("setup", 1), ("setup", 0), ("hold", 1), ("hold", 0), ("recovery", 1), ("removal", 1)):
            edge = f"_{'rise' if level else 'fall'}" if kind in ("setup", "hold") else ""
            found.append(Check(f"{kind}{edge}_{suffix}", kind, level, own, clock))
    found += [Check("clk_high", "clock_high", 1, clock=LARGEST), Check("clk_low", "clock_low", 1, clock=LARGEST),
              Check("reset_low", "reset_low", 1, own=LARGEST)]
    found += [Check("between_setup_rise_pin", "setup", 1, own=BETWEEN_SLEW, optimistic=True),
              Check("between_setup_fall_pin", "setup", 0, own=BETWEEN_SLEW, optimistic=True),
              Check("between_recovery_pin", "recovery", 1, own=BETWEEN_SLEW, optimistic=True),
              Check("between_removal_clk", "removal", 1, clock=BETWEEN_SLEW, optimistic=True)]
    for base, kind, level in SCANNED:
        for axis, index in ((PIN, own_index), (CLOCK, clock_index)):
            for middle in middles(index):
                slews = {"own": middle} if axis == PIN else {"clock": middle}
                found.append(Check(f"scan_{base}_{axis}_{slew_name(middle)}", kind, level, optimistic=True,
                                   **slews))
    return found


def scanned(checks_):
    return [check for check in checks_ if check.name.startswith("scan_")]


def constrained_pin(check, pins):
    if check.kind in ("setup", "hold"):
        return pins.data
    return pins.clock if check.kind in ("clock_high", "clock_low") else pins.clear


def slews_of(check, pins, largest):
    """The constrained pin's slew and CLK's; largest maps each pin to its max_transition."""
    own = largest[constrained_pin(check, pins)] if check.own == LARGEST else check.own
    clock = largest[pins.clock] if check.clock == LARGEST else check.clock
    return own, clock


# The allowance and a figure's error against it

def allowance(simulated):
    return max(ALLOWANCE_FLOOR, ALLOWANCE_SHARE * abs(simulated))


def error_over_allowance(table, simulated):
    return abs(table - simulated) / allowance(simulated)


def optimism_over_allowance(table, simulated):
    """How far a table lies below the simulated figure, over the allowance; 0 where it lies above."""
    return max(0.0, simulated - table) / allowance(simulated)


def figure(check, table, simulated):
    return (optimism_over_allowance if check.optimistic else error_over_allowance)(table, simulated)


def worst_of(figures):
    """The name and figure of the greatest of named figures."""
    if not figures:
        raise BenchError("no figure to take the worst of")
    name = max(figures, key=lambda key: figures[key])
    return name, figures[name]


# Simulation, by the characteriser's own benches and pass rule

def searches(module, corner, netlist, settle, checks_, largest):
    """Search tasks, and each check's (task, point) pairs.

    A pulse has a search of each stored level. Constraint checks of one kind and data edge
    whose moving slews lie on one line, with the other pin at one slew, share one search of
    that line in slew order, so that each point starts from its neighbour's result.
    """
    pins = sequential.pins_of(module)
    tasks, owners, lines = [], {}, {}
    for check in checks_:
        own, clock = slews_of(check, pins, largest)
        if check.pulse:
            for level in (0, 1):
                name = f"{module.NAME}_{check.name}_{level}"
                tasks.append(sequential.constraint_task(module, corner, netlist, settle, check.kind, level, [own],
                                                        [clock], name))
                owners.setdefault(check.name, []).append((name, "0"))
            continue
        moving, other = (own, clock) if check.axis == PIN else (clock, own)
        line = lines.setdefault((check.kind, check.level, check.axis, other), {})
        line.setdefault(moving, []).append(check.name)
    for number, ((kind, level, axis, other), points) in enumerate(lines.items()):
        slews = sorted(points)
        name = f"{module.NAME}_line{number}_{kind}_{level}_{axis}"
        own_slews, clock_slews = (slews, [other]) if axis == PIN else ([other], slews)
        tasks.append(sequential.constraint_task(module, corner, netlist, settle, kind, level, own_slews, clock_slews,
                                                name))
        for position, slew in enumerate(slews):
            for check_name in points[slew]:
                owners[check_name] = [(name, f"{position}_0" if axis == PIN else f"0_{position}")]
    return tasks, owners


def simulate(module, corner, netlist, folder, largest, checks_, workers=None):
    """The least passing time of every check; a pulse's is the larger over both stored levels."""
    init = decks.spiceinit()
    found, runs, cpu = run_all([sequential.calibration_task(module, corner, netlist)], Path(folder) / "calibration",
                               sequential.MEASURES, init, 1)
    settle = sequential.settle_of(found[f"{module.NAME}_calibration"]["clock_to_q"])
    tasks, owners = searches(module, corner, netlist, settle, checks_, largest)
    results, more_runs, more_cpu = run_all(tasks, Path(folder) / "searches", sequential.MEASURES, init, workers)
    return figures_of(results, owners, checks_), runs + more_runs, cpu + more_cpu, settle


def figures_of(results, owners, checks_):
    """Each check's least passing time from its searches, the larger over a pulse's levels."""
    values = {}
    for check in checks_:
        values[check.name] = search.worst((results[name]["values"][key] for name, key in owners[check.name]),
                                          f"{check.name} over its stored levels")
    return values


# OpenSTA

def netlist_text(cell, pins):
    ports = [pins.clock, pins.data, pins.clear, pins.output]
    connections = ", ".join(f".{pin}({pin})" for pin in ports)
    return (f"module gravel_top ({', '.join(ports)});\n"
            f"  input {pins.clock}, {pins.data}, {pins.clear};\n"
            f"  output {pins.output};\n"
            f"  {cell} dut ({connections});\n"
            "endmodule\n")


def sta_script(liberty_path, verilog_path, pins, largest, checks_):
    """Constraint checks at their slews, then pulse widths with CLK, and then the clear pin,
    as the clock. Each clock's waveform makes the wanted pulse the shortest."""
    pulses = {check.name: slews_of(check, pins, largest) for check in checks_ if check.pulse}
    lines = [f"read_liberty {{{Path(liberty_path).resolve()}}}", f"read_verilog {{{Path(verilog_path).resolve()}}}",
             "link_design gravel_top",
             f"create_clock -name clock -period 100 [get_ports {pins.clock}]",
             "set_propagated_clock [all_clocks]",
             f"set_input_delay 0 -clock clock [get_ports {{{pins.data} {pins.clear}}}]"]
    for check in checks_:
        if check.pulse:
            continue
        own, clock = slews_of(check, pins, largest)
        pin = constrained_pin(check, pins)
        sense = "max" if check.kind in ("setup", "recovery") else "min"
        edge = "rise" if check.level else "fall"
        lines += [f"set_input_transition {clock / STA_UNIT:.6g} [get_ports {pins.clock}]",
                  f"set_input_transition {own / STA_UNIT:.6g} [get_ports {pin}]",
                  f"puts \"gravel check {check.name}\"",
                  f"report_checks -path_delay {sense} -{edge}_to dut/{pin} -digits {STA_DIGITS}"]
    for name, waveform in (("clk_high", "0 1"), ("clk_low", "0 99")):
        lines += [f"set_input_transition {pulses[name][1] / STA_UNIT:.6g} [get_ports {pins.clock}]",
                  f"create_clock -name clock -period 100 -waveform {{{waveform}}} [get_ports {pins.clock}]",
                  "set_propagated_clock [all_clocks]", f"puts \"gravel check {name}\"",
                  f"report_check_types -min_pulse_width -verbose -digits {STA_DIGITS}"]
    lines += ["delete_clock [get_clocks clock]",
              f"set_input_transition {pulses['reset_low'][0] / STA_UNIT:.6g} [get_ports {pins.clear}]",
              f"create_clock -name clear -period 100 -waveform {{0 99}} [get_ports {pins.clear}]",
              "set_propagated_clock [all_clocks]", "puts \"gravel check reset_low\"",
              f"report_check_types -min_pulse_width -verbose -digits {STA_DIGITS}"]
    return "\n".join(lines) + "\n"


def sections(text):
    """The report under each 'gravel check NAME' line."""
    found, name = {}, None
    for line in text.splitlines():
        match = re.fullmatch(r"gravel check (\w+)", line.strip())
        if match:
            name = match.group(1)
            if name in found:
                raise BenchError(f"OpenSTA printed check {name} twice")
            found[name] = []
        elif name is not None:
            found[name].append(line)
    return found


def constraint_figure(lines, check, pins):
    """A setup, hold, recovery or removal time in s from one report_checks path.

    The path's library line holds the time as it moves the required time: a setup or
    recovery time t shows as -t, a hold or removal time as t.
    """
    pin = constrained_pin(check, pins)
    library = [re.fullmatch(rf"\s*({NUMBER})\s+{NUMBER}\s+library (\w+) time\s*", line) for line in lines]
    library = [match for match in library if match]
    if len(library) != 1:
        raise BenchError(f"OpenSTA's report of {check.name} holds {len(library)} library time lines, not one")
    if library[0].group(2) != check.kind:
        raise BenchError(f"OpenSTA's report of {check.name} gives a {library[0].group(2)} time, "
                         f"not a {check.kind} time")
    edges = {match.group(2): match.group(1) for match in
             (re.fullmatch(rf"\s*(?:{NUMBER}\s+)?{NUMBER}\s+([\^v]) dut/(\w+) \(.*\)\s*", line) for line in lines) if match}
    wanted = {pin: "^" if check.level else "v", pins.clock: "^"}
    for name, edge in wanted.items():
        if edges.get(name) != edge:
            raise BenchError(f"OpenSTA's report of {check.name} has {name} at edge {edges.get(name)!r}, not {edge!r}")
    value = float(library[0].group(1)) * STA_UNIT
    return -value if check.kind in ("setup", "recovery") else value


def pulse_figure(lines, check, pins):
    """A least pulse width in s from one report_check_types -min_pulse_width -verbose."""
    pin = constrained_pin(check, pins)
    level = "high" if check.kind == "clock_high" else "low"
    named = [line.split(":", 1)[1].strip() for line in lines if line.startswith("Pin:")]
    if named != [f"dut/{pin}"]:
        raise BenchError(f"OpenSTA's report of {check.name} names pins {named}, not dut/{pin}")
    widths = [re.fullmatch(rf"\s*({NUMBER})\s+required pulse width \((high|low)\)\s*", line) for line in lines]
    widths = [match for match in widths if match]
    if len(widths) != 1 or widths[0].group(2) != level:
        found = [match.group(2) for match in widths]
        raise BenchError(f"OpenSTA's report of {check.name} gives required widths {found}, not one {level} width")
    return float(widths[0].group(1)) * STA_UNIT


def sta_figures(text, pins, checks_):
    """Every check's figure from OpenSTA's output; a missing check or a line that tells of a
    problem fails."""
    for line in text.splitlines():
        if re.match(r"\s*(Error|Warning)\b", line):
            raise BenchError(f"OpenSTA says {line.strip()!r}")
    found = sections(text)
    figures = {}
    for check in checks_:
        if check.name not in found:
            raise BenchError(f"OpenSTA printed no report of {check.name}")
        reader = pulse_figure if check.pulse else constraint_figure
        figures[check.name] = reader(found[check.name], check, pins)
    return figures


def run_sta(liberty_path, cell, pins, largest, folder, checks_):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    verilog = folder / "gravel_top.v"
    verilog.write_text(netlist_text(cell, pins))
    script = folder / "checks.tcl"
    script.write_text(sta_script(liberty_path, verilog, pins, largest, checks_))
    try:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", script.name], cwd=folder,
                              capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"OpenSTA cannot start: {error.strerror or error}") from error
    text = done.stdout + done.stderr
    (folder / "checks.log").write_text(text)
    if done.returncode != 0:
        raise BenchError(f"OpenSTA exits with {done.returncode}; see {folder / 'checks.log'}")
    return sta_figures(text, pins, checks_)


# Bench

def main(argv=None):
    from gravel.library import recipe

    parser = argparse.ArgumentParser(description="A flip-flop's constraints at its pins' largest slews, "
                                                 "simulated and as OpenSTA takes them from the Liberty")
    parser.add_argument("cell")
    parser.add_argument("--liberty", help="default: lib/gravel_CORNER.lib")
    parser.add_argument("--jobs", type=int)
    args = parser.parse_args(argv)
    began = time.perf_counter()
    try:
        name = bench_setting("SIGNOFF_CORNER", BenchError)
        corner = {"name": name, "vdd": bench_number("SIGNOFF_VDD", BenchError),
                  "header": bench_setting("SIGNOFF_HEADER", BenchError)}
        netlist = Path(bench_setting("SIGNOFF_NETLIST", BenchError))
        folder = Path(bench_setting("SIGNOFF_DIR", BenchError))
        liberty_path = Path(args.liberty or ROOT / "lib" / f"gravel_{name}.lib")
        module = recipe(args.cell)
        pins = sequential.pins_of(module)

        # Each pin's largest slew as its Liberty allows it
        limits = liberty.max_transitions(liberty_path, args.cell)
        largest = {}
        for pin in (pins.clock, pins.data, pins.clear):
            if pin not in limits:
                raise BenchError(f"{liberty_path}: pin {pin} of {args.cell} has no max_transition")
            largest[pin] = limits[pin]
        print(f"largest_slew: {args.cell} at {name}, largest slews "
              f"{', '.join(f'{pin} {slew * 1e9:g} ns' for pin, slew in largest.items())}, "
              f"other pin {OTHER_SLEW * 1e9:g} ns", file=sys.stderr, flush=True)

        # The characteriser's constraint indexes, CLK's from its largest slew
        index = characterise.index(largest[pins.clock])
        found = checks(index["constraint_slews"], index["constraint_clock_slews"])

        table = run_sta(liberty_path, args.cell, pins, largest, folder / "sta", found)
        simulated, runs, cpu, settle = simulate(module, corner, netlist, folder / "runs", largest, found, args.jobs)
        figures = {check.name: figure(check, table[check.name], simulated[check.name]) for check in found}
        worst, value = worst_of({check.name: figures[check.name] for check in scanned(found)})
    except (BenchError, CharError, DeckError, RunError, KeyError, liberty.LibertyError, search.SearchError) as error:
        print(f"largest_slew: {error}", file=sys.stderr)
        return 1

    lines = [f"settle_ps = {settle * 1e12:.2f}", f"runs = {runs}", f"cpu_s = {cpu:.1f}"]
    for check in found:
        lines += [f"{check.name}_ps = {simulated[check.name] * 1e12:.2f}",
                  f"{check.name}_sta_ps = {table[check.name] * 1e12:.2f}",
                  f"{check.name}_over_allowance = {figures[check.name]:.4f}"]
    lines += [f"scan_points = {len(scanned(found))}", f"scan_worst_over_allowance = {value:.4f}"]
    print("\n".join(lines), flush=True)
    print(f"largest_slew: the scan's worst point is {worst}", file=sys.stderr)
    print(f"largest_slew: {runs} ngspice runs, {cpu:.1f} s of CPU time, "
          f"{time.perf_counter() - began:.1f} s on the clock", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
