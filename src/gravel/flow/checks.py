"""Checks of the routed block's flow: the synthesised netlist, the routed DEF's
masters and rows, the detailed router's reports and the antenna report.

    python -m gravel.flow.checks synth build/block/synth.v
    python -m gravel.flow.checks routed build/block

Each check reads its input whole and stops with FlowError on a missing file,
a line it cannot parse or a figure it cannot find; nothing missing counts as
zero. `routed` prints the block's figures and writes them to summary.txt.
"""

import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from gravel.flow.params import figures as template_figures
from gravel.library import recipes

FILL_CELL = "FILL1"
VERILOG_KEYWORDS = {"module", "endmodule", "input", "output", "inout", "wire", "reg", "assign"}


class FlowError(ValueError):
    pass


def row_cells():
    """The library's row cells, as the recipes name them."""
    return sorted(module.NAME for module in recipes())


def row_pins():
    """Each row cell's signal pins and their directions, from its recipe."""
    return {module.NAME: dict(module.PINS) for module in recipes()}


def read_text(path, what):
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise FlowError(f"{path}: missing {what}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise FlowError(f"{path}: cannot be read as {what}: {error}") from None


# Synthesised netlist

NAME = r"(?:\\\S+|[A-Za-z_][\w$]*)"
# A cell instance: cell name, optional parameters, instance name and its connections
INSTANCE = re.compile(rf"({NAME})\s*(?:#\s*\(.*\)\s*)?({NAME})\s*\((.*)\)", flags=re.S)
CONNECTION = re.compile(rf"\.({NAME})\s*\((.*)\)", flags=re.S)
DECLARATION = re.compile(rf"(input|output|inout|wire)\s+(?:\[\d+:\d+\]\s*)?{NAME}(?:\s*,\s*{NAME})*", flags=re.S)
ASSIGN = re.compile(rf"assign\s+.+=.+", flags=re.S)
CONSTANT = re.compile(r"\d*'[bBhHdD][0-9a-fA-FxXzZ_]+")


def blank(match):
    """A comment or attribute as spaces, keeping its newlines so line numbers hold."""
    return re.sub(r"[^\n]", " ", match.group(0))


def netlist_statements(text):
    """(line, statement) for each statement of a one-module netlist, comments removed."""
    text = re.sub(r"/\*.*?\*/|//[^\n]*|\(\*.*?\*\)", blank, text, flags=re.S)
    # endmodule ends a statement of its own
    text = re.sub(r"\bendmodule\b", "endmodule;", text)
    result = []
    position = 0
    for match in re.finditer(r"[^;]*;", text):
        position = match.end()
        statement = match.group(0).strip().rstrip(";").strip()
        offset = match.start() + len(match.group(0)) - len(match.group(0).lstrip())
        result.append((text.count("\n", 0, offset) + 1, statement))
    rest = text[position:].strip()
    return result, rest


def split_connections(body):
    """The comma-separated parts of an instance's connection list."""
    parts = []
    depth = start = index = 0
    while index < len(body):
        character = body[index]
        # An escaped name runs to the next white space and may hold commas
        if character == "\\":
            while index < len(body) and not body[index].isspace():
                index += 1
            continue
        if character in "({":
            depth += 1
        elif character in ")}":
            depth -= 1
        elif character == "," and depth == 0:
            parts.append(body[start:index])
            start = index + 1
        index += 1
    parts.append(body[start:])
    return [part.strip() for part in parts]


def connections(body):
    """Pin to net text of an instance's named connections; refuses a positional one."""
    wired = {}
    parts = split_connections(body)
    if parts == [""]:
        return wired
    for part in parts:
        match = CONNECTION.fullmatch(part)
        if not match:
            raise FlowError(f"unparsed connection {part[:40]!r}")
        pin = match.group(1).removeprefix("\\").strip()
        if pin in wired:
            raise FlowError(f"pin {pin} connected twice")
        wired[pin] = match.group(2).strip()
    return wired


def check_pins(cell, instance, wired, pins):
    """Refuse a pin the cell lacks, and an input pin left out or left empty."""
    for pin in wired:
        if pin not in pins:
            raise FlowError(f"{cell} {instance} has no pin {pin}")
    for pin, direction in pins.items():
        if direction == "input" and pin not in wired:
            raise FlowError(f"input {pin} of {cell} {instance} is left out")
        if direction == "input" and not wired[pin]:
            raise FlowError(f"input {pin} of {cell} {instance} is empty")


def synth_cells(path, library):
    """Instance count by cell of a yosys netlist, given each library cell's pins.

    Refuses unknown cells, constants, an input pin that is left out or empty, and
    any statement that is not a port, wire, assignment or cell instance.
    """
    text = read_text(path, "netlist")
    parsed, rest = netlist_statements(text)
    if rest:
        raise FlowError(f"{path}: text after the last statement: {rest[:40]!r}")
    heads = [s for _, s in parsed if re.match(r"module\b", s)]
    if len(heads) != 1:
        raise FlowError(f"{path}: {len(heads)} modules, not one flat module")
    if not parsed or parsed[-1][1] != "endmodule":
        raise FlowError(f"{path}: the module does not end")
    counts = {}
    for number, statement in parsed:
        constant = CONSTANT.search(statement)
        if constant:
            raise FlowError(f"{path}:{number}: constant {constant.group(0)}; the library has no tie cell")
        if statement == "endmodule" or re.match(r"module\b", statement):
            continue
        if DECLARATION.fullmatch(statement) or ASSIGN.fullmatch(statement):
            continue
        match = INSTANCE.fullmatch(statement)
        if not match or match.group(1) in VERILOG_KEYWORDS:
            raise FlowError(f"{path}:{number}: unparsed statement {statement[:60]!r}")
        cell = match.group(1).removeprefix("\\")
        if cell not in library:
            raise FlowError(f"{path}:{number}: cell {cell} is not a gravel cell")
        instance = match.group(2).removeprefix("\\")
        try:
            check_pins(cell, instance, connections(match.group(3)), library[cell])
        except FlowError as error:
            raise FlowError(f"{path}:{number}: {error}") from None
        counts[cell] = counts.get(cell, 0) + 1
    if not counts:
        raise FlowError(f"{path}: no cell instance")
    return counts


# LEF sizes

def lef_groups(folder):
    """(path, kind, name, body) of every MACRO and SITE in the LEF files of a folder."""
    files = sorted(Path(folder).glob("*.lef"))
    if not files:
        raise FlowError(f"{folder}: no LEF file")
    for path in files:
        text = read_text(path, "LEF")
        for kind, name, body in re.findall(r"^(MACRO|SITE)\s+(\S+)(.*?)^END\s+\2\b", text, flags=re.M | re.S):
            yield path, kind, name, body


def lef_sizes(folder):
    """(width, height) in um of every MACRO and SITE in the LEF files of a folder."""
    sizes = {}
    for path, kind, name, body in lef_groups(folder):
        size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", body, flags=re.M)
        if not size:
            raise FlowError(f"{path}: {kind} {name} has no SIZE")
        sizes[name] = (float(size.group(1)), float(size.group(2)))
    return sizes


def lef_gate_pins(folder):
    """The pins of every MACRO in the LEF files of a folder that carry an ANTENNAGATEAREA."""
    pins = {}
    for _, kind, name, body in lef_groups(folder):
        if kind != "MACRO":
            continue
        pins[name] = sorted(pin for pin, pin_body in
                            re.findall(r"^\s*PIN\s+(\S+)(.*?)^\s*END\s+\1\b", body, flags=re.M | re.S)
                            if re.search(r"^\s*ANTENNAGATEAREA\s", pin_body, flags=re.M))
    return pins


# DEF

@dataclass
class Row:
    name: str
    site: str
    x: int
    y: int
    orient: str
    count: int
    step: int


@dataclass
class Component:
    name: str
    master: str
    x: int
    y: int
    orient: str


@dataclass
class Def:
    design: str
    dbu: int
    rows: list = field(default_factory=list)
    components: list = field(default_factory=list)


ROW = re.compile(r"ROW (\S+) (\S+) (-?\d+) (-?\d+) (\S+) DO (\d+) BY 1 STEP (\d+) 0")
PLACED = re.compile(r"- (\S+) (\S+) .*\+ (?:PLACED|FIXED) \( (-?\d+) (-?\d+) \) (N|S|FN|FS|E|W|FE|FW)$")


def statements(text):
    """The DEF's statements, each with its first line number, comments removed.

    DEF has no comment inside a string that this flow writes, so # starts a comment.
    """
    result = []
    start = None
    parts = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        # A section's END line has no semicolon
        if start is None and re.fullmatch(r"END [A-Z]+", line):
            result.append((number, line))
            continue
        while line:
            if start is None:
                start = number
            head, semicolon, line = line.partition(";")
            parts.append(head.strip())
            if semicolon:
                result.append((start, " ".join(p for p in parts if p)))
                start, parts = None, []
            line = line.strip()
    if parts and any(parts):
        raise FlowError(f"line {start}: statement without its semicolon")
    return result


def read_def(path):
    text = read_text(path, "DEF")
    design = dbu = None
    layout = None
    section = None
    expected = None
    ended = False
    for number, statement in statements(text):
        words = statement.split()
        head = words[0]
        if ended:
            raise FlowError(f"{path}:{number}: {statement!r} after END DESIGN")
        if section == "COMPONENTS":
            if statement == "END COMPONENTS":
                if len(layout.components) != expected:
                    raise FlowError(f"{path}: COMPONENTS {expected} lists {len(layout.components)}")
                section = None
                continue
            match = PLACED.match(statement)
            if not match or words.count("-") != 1:
                raise FlowError(f"{path}:{number}: unplaced or unparsed component {statement!r}")
            name, master, x, y, orient = match.groups()
            layout.components.append(Component(name, master, int(x), int(y), orient))
            continue
        if section:
            if statement == f"END {section}":
                section = None
            continue
        if head == "DESIGN":
            design = words[1]
        elif statement.startswith("UNITS DISTANCE MICRONS"):
            dbu = int(words[3])
            layout = Def(design, dbu)
        elif head == "ROW":
            match = ROW.fullmatch(statement)
            if not match or layout is None:
                raise FlowError(f"{path}:{number}: unparsed row {statement!r}")
            name, site, x, y, orient, count, step = match.groups()
            layout.rows.append(Row(name, site, int(x), int(y), orient, int(count), int(step)))
        elif head == "COMPONENTS":
            if layout is None:
                raise FlowError(f"{path}:{number}: COMPONENTS before UNITS")
            section, expected = "COMPONENTS", int(words[1])
        elif head in ("VIAS", "PINS", "SPECIALNETS", "NETS", "BLOCKAGES", "REGIONS", "GROUPS",
                      "NONDEFAULTRULES", "PROPERTYDEFINITIONS"):
            section = head
        elif head == "END" and words[1:] == ["DESIGN"]:
            ended = True
        elif head not in ("VERSION", "DIVIDERCHAR", "BUSBITCHARS", "DIEAREA", "TRACKS", "GCELLGRID"):
            raise FlowError(f"{path}:{number}: unparsed statement {statement!r}")
    if not ended:
        raise FlowError(f"{path}: no END DESIGN")
    if layout is None or design is None:
        raise FlowError(f"{path}: no DESIGN or UNITS")
    if section:
        raise FlowError(f"{path}: {section} does not end")
    if not layout.rows or not layout.components:
        raise FlowError(f"{path}: no rows or no components")
    return layout


def master_counts(layout):
    counts = {}
    for component in layout.components:
        counts[component.master] = counts.get(component.master, 0) + 1
    return counts


def row_of(layout, component):
    rows = [row for row in layout.rows if row.y == component.y]
    if len(rows) != 1:
        raise FlowError(f"component {component.name} at y {component.y / layout.dbu:g} is in {len(rows)} rows")
    return rows[0]


def tap_reach(point, taps, half):
    """Distance from a point to the far edge of the nearest tap: its ties lie inside it."""
    return min(abs(point - centre) + half for centre in taps)


def check_rows(layout, sizes, tap_cell, latch_up_um):
    """Endcaps, gaps and tap distance row by row; returns (problems, worst reach in um)."""
    dbu = layout.dbu
    width = {name: round(size[0] * dbu) for name, size in sizes.items()}
    by_row = {row.name: [] for row in layout.rows}
    for component in layout.components:
        if component.master not in width:
            raise FlowError(f"master {component.master} has no LEF size")
        by_row[row_of(layout, component).name].append(component)

    problems = []
    worst = 0.0
    half = width[tap_cell] / 2
    for row in layout.rows:
        placed = sorted(by_row[row.name], key=lambda c: c.x)
        end = row.x + row.count * row.step
        if not placed:
            problems.append(f"{row.name}: empty")
            continue
        if placed[0].master != tap_cell or placed[0].x != row.x:
            problems.append(f"{row.name}: starts with {placed[0].master} at {placed[0].x / dbu:g}, not {tap_cell}")
        last = placed[-1]
        if last.master != tap_cell or last.x + width[last.master] != end:
            problems.append(f"{row.name}: ends with {last.master} at {(last.x + width[last.master]) / dbu:g}, "
                            f"not {tap_cell} at {end / dbu:g}")
        edge = row.x
        for component in placed:
            if component.x > edge:
                problems.append(f"{row.name}: gap from {edge / dbu:g} to {component.x / dbu:g}")
            elif component.x < edge:
                problems.append(f"{row.name}: {component.name} overlaps at {component.x / dbu:g}")
            edge = component.x + width[component.master]
        if edge < end:
            problems.append(f"{row.name}: gap from {edge / dbu:g} to {end / dbu:g}")

        taps = [c.x + half for c in placed if c.master == tap_cell]
        if not taps:
            continue
        breaks = [(a + b) / 2 for a, b in zip(taps, taps[1:])]
        for component in placed:
            if component.master in (tap_cell, FILL_CELL):
                continue
            left, right = component.x, component.x + width[component.master]
            points = [left, right] + [p for p in breaks if left < p < right]
            reach = max(tap_reach(p, taps, half) for p in points) / dbu
            worst = max(worst, reach)
            if reach > latch_up_um:
                problems.append(f"{row.name}: {component.name} reaches {reach:g} um from a {tap_cell}, "
                                f"over the latch-up distance {latch_up_um:g} um")
    return problems, worst


def core_area_um2(layout, sizes):
    height = {name: size[1] for name, size in sizes.items()}
    return sum(row.count * row.step / layout.dbu * height[row.site] for row in layout.rows)


# Detailed router

VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
NO_ACCESS = re.compile(r"^#stdCellPinNoAp\s+= (\d+)$")
WIRE = re.compile(r"^Total wire length = ([\d.]+) um\.$")
DONE = "[INFO DRT-0198] Complete detail routing."


def read_router_log(path):
    """The detailed router's final violation count, unreached cell pins and wire length."""
    lines = read_text(path, "router log").splitlines()
    errors = [line for line in lines if line.startswith("[ERROR")]
    if errors:
        raise FlowError(f"{path}: {errors[0]}")
    done = [i for i, line in enumerate(lines) if line.strip() == DONE]
    if len(done) != 1:
        raise FlowError(f"{path}: {len(done)} lines {DONE!r}, not one")
    counts = [(i, int(m.group(1))) for i, line in enumerate(lines) if (m := VIOLATIONS.search(line))]
    before = [count for i, count in counts if i < done[0]]
    if not before:
        raise FlowError(f"{path}: no violation count before {DONE!r}")
    access = [int(m.group(1)) for line in lines if (m := NO_ACCESS.match(line.strip()))]
    if len(access) != 1:
        raise FlowError(f"{path}: {len(access)} lines '#stdCellPinNoAp', not one")
    wires = [float(m.group(1)) for line in lines[done[0]:] if (m := WIRE.match(line.strip()))]
    if not wires:
        raise FlowError(f"{path}: no total wire length after {DONE!r}")
    return {"violations": before[-1], "pins_without_access": access[0], "wire_length_um": wires[0]}


NUMBER = r" ?-?[\d.]+"
GRID = re.compile(r"^\[INFO PSM-0040\] All shapes on net (\S+) are connected\.$")


def read_power_grid(path, nets=("VDD", "VSS")):
    """The supply nets that OpenROAD's check_power_grid found whole; each must be found once."""
    lines = read_text(path, "router log").splitlines()
    found = [m.group(1) for line in lines if (m := GRID.match(line.strip()))]
    for net in nets:
        if found.count(net) != 1:
            raise FlowError(f"{path}: check_power_grid found net {net} whole {found.count(net)} times, not once")
    return sorted(set(found))


DRC_LINE = re.compile(r"^(violation type: .+|srcs: .*|comment: .*|"
                      rf"bbox = \({NUMBER},{NUMBER} ?\) - \({NUMBER},{NUMBER} ?\) on Layer \S+)$")


def read_router_drc(path):
    """The number of violations in the detailed router's DRC report; an unknown line fails."""
    count = 0
    for number, line in enumerate(read_text(path, "router DRC report").splitlines(), 1):
        text = line.strip()
        if not text:
            continue
        if not DRC_LINE.match(text):
            raise FlowError(f"{path}:{number}: unparsed line {text!r}")
        count += text.startswith("violation type:")
    return count


# Antennas

ANTENNA_COUNTS = {
    "nets": re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$"),
    "pins": re.compile(r"^\[INFO ANT-0001\] Found (\d+) pin violations\.$"),
}
ANTENNA_NET = re.compile(r"Net: (\S+)")
ANTENNA_PIN = re.compile(r"  Pin: +(\S+) \((\S+)\)")
ANTENNA_LAYER = re.compile(r"    Layer: (\S+)")
ANTENNA_RATIO = re.compile(r"      (?:Partial|Cumulative) area ratio: +(\d+\.\d+)")
ANTENNA_REQUIRED = re.compile(r"      Required ratio: +(\d+\.\d+) \((Gate|Side|Cumulative|Cumulative side) area\)"
                              r"( \(VIOLATED\))?")


def read_antenna_log(path):
    """check_antennas's counts of nets and pins with a violation; each must be in the log once."""
    lines = [line.strip() for line in read_text(path, "antenna log").splitlines()]
    errors = [line for line in lines if line.startswith("[ERROR")]
    if errors:
        raise FlowError(f"{path}: {errors[0]}")
    counts = {}
    for key, pattern in ANTENNA_COUNTS.items():
        found = [int(m.group(1)) for line in lines if (m := pattern.match(line))]
        if len(found) != 1:
            raise FlowError(f"{path}: {len(found)} counts of {key} with an antenna violation, not one")
        counts[key] = found[0]
    return counts


def read_antenna_report(path):
    """Nets, gate pins and violations in a check_antennas -verbose report; an unknown line fails."""
    nets, pins, violated_nets, violated_pins = [], [], [], []
    net = pin = layer = None
    for number, line in enumerate(read_text(path, "antenna report").splitlines(), 1):
        line = line.rstrip()
        if not line:
            continue
        if match := ANTENNA_NET.fullmatch(line):
            net, pin, layer = match.group(1), None, None
            nets.append(net)
        elif (match := ANTENNA_PIN.fullmatch(line)) and net:
            pin, layer = f"{match.group(1)} ({match.group(2)})", None
            pins.append(pin)
        elif (match := ANTENNA_LAYER.fullmatch(line)) and pin:
            layer = match.group(1)
        elif ANTENNA_RATIO.fullmatch(line) and layer:
            pass
        elif (match := ANTENNA_REQUIRED.fullmatch(line)) and layer:
            if match.group(3):
                if net not in violated_nets:
                    violated_nets.append(net)
                if pin not in violated_pins:
                    violated_pins.append(pin)
        else:
            raise FlowError(f"{path}:{number}: unparsed line {line.strip()!r}")
    if not nets:
        raise FlowError(f"{path}: no net")
    return {"nets": nets, "pins": pins, "violated_nets": violated_nets, "violated_pins": violated_pins}


def check_antennas(report, counts, expected_pins):
    """Problems of the antenna check: a violation, a log that disagrees with the report, or a
    gate pin count other than the placed input pins that the LEF gives a gate area."""
    problems = []
    found = (len(report["violated_nets"]), len(report["violated_pins"]))
    if found != (counts["nets"], counts["pins"]):
        problems.append(f"the antenna report has {found[0]} nets and {found[1]} pins with a violation, "
                        f"and its log {counts['nets']} and {counts['pins']}")
    if report["violated_nets"]:
        problems.append(f"check_antennas finds a violation on {len(report['violated_nets'])} nets "
                        f"({', '.join(report['violated_nets'][:3])})")
    if len(report["pins"]) != expected_pins:
        problems.append(f"check_antennas judges {len(report['pins'])} gate pins, but the LEF gives "
                        f"{expected_pins} placed input pins a gate area")
    return problems


def placed_gate_pins(layout, gate_pins):
    """The number of placed pins that carry a gate area, by the LEF's pins of each master."""
    return sum(len(gate_pins.get(component.master, ())) for component in layout.components)


# The whole block

def routed(folder, lef_folder="lef"):
    """Every check of the routed block; returns (problems, figures)."""
    folder = Path(folder)
    params = template_figures()
    layout = read_def(folder / "6_final.def")
    sizes = lef_sizes(lef_folder)
    problems, worst = check_rows(layout, sizes, params["tap_cell"], params["latch_up_um"])
    router = read_router_log(folder / "pnr.log")
    drc = read_router_drc(folder / "route_drc.rpt")
    supplies = read_power_grid(folder / "pnr.log")
    if router["violations"]:
        problems.append(f"the detailed router ends with {router['violations']} violations")
    if drc != router["violations"]:
        problems.append(f"the router's DRC report lists {drc} violations and its log {router['violations']}")
    if router["pins_without_access"]:
        problems.append(f"{router['pins_without_access']} cell pins without an access point")
    antenna = read_antenna_report(folder / "antenna.rpt")
    expected_pins = placed_gate_pins(layout, lef_gate_pins(lef_folder))
    problems += check_antennas(antenna, read_antenna_log(folder / "antenna.log"), expected_pins)

    counts = master_counts(layout)
    core = core_area_um2(layout, sizes)
    area = {m: n * sizes[m][0] * sizes[m][1] for m, n in counts.items()}
    figures = {
        "counts": counts,
        "rows": len(layout.rows),
        "core_area_um2": core,
        "utilisation_pct": 100 * sum(a for m, a in area.items() if m not in (FILL_CELL, params["tap_cell"])) / core,
        "utilisation_with_taps_pct": 100 * sum(a for m, a in area.items() if m != FILL_CELL) / core,
        "tap_reach_um": worst,
        **router,
        "drc_report_violations": drc,
        "supplies_whole": supplies,
        "antenna_nets": len(antenna["nets"]),
        "antenna_gate_pins": len(antenna["pins"]),
        "antenna_violations": len(antenna["violated_nets"]),
    }
    return problems, figures


def summary(figures):
    lines = ["master      count"]
    lines += [f"{m:<10} {n:>6}" for m, n in sorted(figures["counts"].items())]
    lines += [
        f"rows {figures['rows']}, core area {figures['core_area_um2']:.1f} um2",
        f"utilisation {figures['utilisation_pct']:.1f} % (logic), "
        f"{figures['utilisation_with_taps_pct']:.1f} % with taps",
        f"wire length {figures['wire_length_um']:g} um",
        f"router violations {figures['violations']} (DRC report {figures['drc_report_violations']})",
        f"cell pins without access {figures['pins_without_access']}",
        f"supplies found whole by check_power_grid: {', '.join(figures['supplies_whole'])}",
        f"antenna violations {figures['antenna_violations']} on {figures['antenna_nets']} nets, "
        f"{figures['antenna_gate_pins']} gate pins judged",
        f"farthest row cell point from a tap's far edge {figures['tap_reach_um']:.2f} um",
    ]
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if len(argv) == 2 and argv[0] == "synth":
            counts = synth_cells(argv[1], row_pins())
            print("synth: " + ", ".join(f"{m} {n}" for m, n in sorted(counts.items())))
            return 0
        if len(argv) == 2 and argv[0] == "routed":
            problems, figures = routed(argv[1])
            text = summary(figures)
            print(text)
            (Path(argv[1]) / "summary.txt").write_text(text + "\n")
            for problem in problems:
                print(f"routed: {problem}", file=sys.stderr)
            return 1 if problems else 0
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print("usage: python -m gravel.flow.checks synth NETLIST | routed FOLDER", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
