# ngspice deck writer
import os
import re
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = "ihp-sg13g2"
MODELS = Path("libs.tech/ngspice/models")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
RC_CORNERS = ("typ", "bcs", "wcs")
RUN_OVER = 1.02
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
SUBCKT = re.compile(r"^\.subckt[ \t]+(\S+)((?:[ \t]+\S+)*)[ \t]*$", re.IGNORECASE | re.MULTILINE)

# Transient tolerances as signoff's arcs decks set them, so the tables re-simulate
TRANSIENT_OPTIONS = "noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"


class DeckError(ValueError):
    pass


def model_lines(corner, kit_root=None):
    """The kit's model sections of a corner: MOS, resistors, capacitors, HBT and diodes."""
    kit_root = Path(kit_root) if kit_root else PDK_ROOT / KIT
    process = corner.get("process")
    if process not in PROCESSES:
        raise DeckError(f"corner {corner.get('name')}: process {process!r} is not one of {', '.join(PROCESSES)}")
    sections = {"res": corner.get("res", "typ"), "cap": corner.get("cap", "typ"), "hbt": corner.get("hbt", "typ")}
    for key, value in sections.items():
        if value not in RC_CORNERS:
            raise DeckError(f"corner {corner.get('name')}: {key} {value!r} is not one of {', '.join(RC_CORNERS)}")
    models = kit_root / MODELS
    library = models / "cornerMOSlv.lib"
    if not library.is_file():
        raise DeckError(f"{library}: the kit's MOS corner library is missing")
    return [
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{sections['res']}",
        f".lib {models}/cornerCAP.lib cap_{sections['cap']}",
        f".lib {models}/cornerHBT.lib hbt_{sections['hbt']}",
        f".lib {models}/cornerDIO.lib dio_{process}",
        f".include {models}/sg13g2_bondpad.lib",
    ]


def spiceinit(kit_root=None):
    """The run folder's .spiceinit, which loads the kit's compiled PSP and resistor models."""
    kit_root = Path(kit_root) if kit_root else PDK_ROOT / KIT
    folder = kit_root / "libs.tech" / "ngspice" / "osdi"
    lines = []
    for name in OSDI:
        path = folder / name
        if not path.is_file():
            raise DeckError(f"{path}: the kit's compiled model is missing")
        lines.append(f"osdi '{path}'")
    return "\n".join(lines) + "\n"


def header(title, corner, netlist, kit_root=None):
    """The title, the corner's models, temperature and supply, and the netlist.

    A corner that names a header file (signoff's, under a bench) takes its models,
    temperature and supply from that file.
    """
    netlist = Path(netlist)
    if not netlist.is_file():
        raise DeckError(f"{netlist}: the extracted netlist is missing; run signoff extract signoff/gravel.toml")
    if corner.get("header"):
        given = Path(corner["header"])
        if not given.is_file():
            raise DeckError(f"{given}: the corner's header file is missing")
        setting = [f".include \"{given.resolve()}\""]
    else:
        setting = [*model_lines(corner, kit_root), ".option seed=1", f".temp {corner['temp']}",
                   f".param vdd={corner['vdd']}"]
    return [f"* {title}", *setting, f".include \"{netlist.resolve()}\""]


def ports(netlist, cell):
    """Port order of a cell's subcircuit in an extracted netlist."""
    netlist = Path(netlist)
    try:
        text = netlist.read_text()
    except OSError as error:
        raise DeckError(f"{netlist}: cannot be read: {error.strerror or error}") from error

    # Join continuation lines, so a long port list wrapped with + reads whole
    text = re.sub(r"\n[ \t]*\+", " ", text)
    for match in SUBCKT.finditer(text):
        if match.group(1) == cell:
            return match.group(2).split()
    raise DeckError(f"{netlist}: has no subcircuit {cell}")


def node(pin):
    return pin.lower()


def instance(cell, port_list):
    return f"xdut {' '.join(node(port) for port in port_list)} {cell}"


def pwl(points):
    # Twelve digits, so that a fast edge late in a long run keeps its ramp
    return " ".join(f"{time:.12g} {value:.6g}" for time, value in points)


def control(lines):
    # wrdata with fifteen digits, so that two close time points never print as one
    return [".control", "set num_threads=1", "set numdgt=15", *lines, "quit", ".endc", ".end"]


def cell_circuit(title, corner, netlist, cell, sources, kit_root=None):
    """The header, the cell, its supplies and a source on each input, given as the text after
    its nodes; returns the lines and the outputs, the ports that are neither."""
    port_list = ports(netlist, cell)
    lines = header(title, corner, netlist, kit_root)
    lines.append(instance(cell, port_list))
    lines += [f"vvdd vdd 0 {corner['vdd']}", "vvss vss 0 0"]
    for pin, source in sources.items():
        if pin not in port_list:
            raise DeckError(f"{title}: {cell} has no port {pin}")
        lines.append(f"v{node(pin)} {node(pin)} 0 {source}")
    outputs = [port for port in port_list if port not in sources and port not in ("VDD", "VSS")]
    return lines, outputs


def transient(title, corner, netlist, cell, pins, runs, kit_root=None):
    """One deck of transient runs, each writing its own wrdata file.

    pins maps every input pin to a level or to None for the switching pin, whose
    waveform each run sets. A run is a dict of points, load, stop, step and data.
    """
    vdd = corner["vdd"]

    # Inputs, the switching one as a PWL that each run replaces
    switching = [pin for pin, level in pins.items() if level is None]
    if len(switching) != 1:
        raise DeckError(f"{title}: {len(switching)} switching inputs, not one")
    sources = {pin: f"pwl({pwl(runs[0]['points'])})" if level is None else f"{level * vdd:.6g}"
               for pin, level in pins.items()}
    lines, outputs = cell_circuit(title, corner, netlist, cell, sources, kit_root)
    for output in outputs:
        lines.append(f"cload_{node(output)} {node(output)} 0 1f")
    lines.append(f".option {TRANSIENT_OPTIONS} abstol={vdd * 1e-9:.6g}")

    # Runs
    pin = node(switching[0])
    vectors = [f"v({pin})", *(f"v({node(output)})" for output in outputs), f"i(v{pin})", "i(vvdd)"]
    body = vector_setup(vectors)
    for run in runs:
        body += sequence_commands({**run, "waves": {switching[0]: run["points"]}}, switching, outputs, vectors)
    return "\n".join(lines + control(body)) + "\n", vectors


def sequence_circuit(title, corner, netlist, cell, inputs, first, options="", kit_root=None):
    """The circuit of a sequence deck, each input a PWL source starting as the first run's, and
    the vectors that every run writes."""
    vdd = corner["vdd"]
    for pin in inputs:
        if pin not in first["waves"]:
            raise DeckError(f"{title}: the first run gives no wave for {pin}")
    sources = {pin: f"pwl({pwl(first['waves'][pin])})" for pin in inputs}
    lines, outputs = cell_circuit(title, corner, netlist, cell, sources, kit_root)
    for output in outputs:
        lines.append(f"cload_{node(output)} {node(output)} 0 1f")
    lines.append(f".option {TRANSIENT_OPTIONS} abstol={vdd * 1e-9:.6g} {options}".rstrip())
    vectors = [*(f"v({node(pin)})" for pin in inputs), *(f"v({node(output)})" for output in outputs),
               *(f"i(v{node(pin)})" for pin in inputs), "i(vvdd)"]
    return lines, vectors, outputs


def sequence_commands(run, inputs, outputs, vectors):
    """The commands of one run: its waves and load, the transient, and its wrdata file."""
    body = []
    for pin in inputs:
        body.append(f"alter @v{node(pin)}[pwl] = [ {pwl(run['waves'][pin])} ]")
    for output in outputs:
        body.append(f"alter cload_{node(output)} = {run['load']:.6g}")
    # Run a little past the last window, which the deck's rounding must not cut
    body.append(f"tran {run['step']:.6g} {run['stop'] * RUN_OVER:.6g} 0 {run['step'] * 10:.6g}")
    body.append(f"wrdata {run['data']} {' '.join(vectors)}")
    if run.get("nodes"):
        body.append(f"wrnodev {run['nodes']}")
    body.append("destroy all")
    return body


def vector_setup(vectors):
    return ["set wr_singlescale", "set wr_vecnames", f"save {' '.join(vectors)}"]


def sequence(title, corner, netlist, cell, inputs, runs, options="", kit_root=None):
    """One deck of transient runs in which every input follows its own PWL.

    inputs lists the input pins; a run is a dict of waves (pin to PWL points in volts),
    load, stop, step and data, and each run writes its own wrdata file.
    """
    if not runs:
        raise DeckError(f"{title}: no run")
    lines, vectors, outputs = sequence_circuit(title, corner, netlist, cell, inputs, runs[0], options, kit_root)
    body = vector_setup(vectors)
    for run in runs:
        body += sequence_commands(run, inputs, outputs, vectors)
    return "\n".join(lines + control(body)) + "\n", vectors


def held_states(title, corner, netlist, cell, states, kit_root=None):
    """One deck of operating points of a cell with state: a copy of the cell for each state,
    with its inputs at their levels and its nodes set near the voltages that a transient
    left, so that each copy settles in its own state. A state is a dict of input levels and
    the path of the node file (wrnodev) of a transient that ended in it. Prints each copy's
    power from every source and the voltage of each output."""
    port_list = ports(netlist, cell)
    vdd = corner["vdd"]
    if not states:
        raise DeckError(f"{title}: no state")
    lines = header(title, corner, netlist, kit_root)
    body = []
    for index, state in enumerate(states):
        inputs = state["levels"]
        outputs = [port for port in port_list if port not in inputs and port not in ("VDD", "VSS")]
        lines += [f".subckt state{index}", instance(cell, port_list), f"vvdd vdd 0 {vdd}", "vvss vss 0 0"]
        for pin, level in inputs.items():
            if pin not in port_list:
                raise DeckError(f"{title}: {cell} has no port {pin}")
            lines.append(f"v{node(pin)} {node(pin)} 0 {level * vdd:.6g}")
        lines += [".ends", f"x{index} state{index}"]
        lines += [f".nodeset v(x{index}.{name})={value}" for name, value in node_voltages(state["nodes"], title)
                  if name.startswith("xdut.") or name in map(node, outputs)]
        terms = [f"- {vdd:.6g} * i(v.x{index}.vvdd)"]
        terms += [f"- {level * vdd:.6g} * i(v.x{index}.v{node(pin)})" for pin, level in inputs.items() if level]
        body += [f"let power_{index} = {' '.join(terms)}", f"print power_{index}"]
        body += [line for output in outputs for line in (f"let {node(output)}_{index} = v(x{index}.{node(output)})",
                                                         f"print {node(output)}_{index}")]
    lines.append(".option klu abstol=1e-15 vntol=1e-7 gmin=1e-15")
    return "\n".join(lines + control(["op", *body])) + "\n"


NODE_VOLTAGE = re.compile(r"^\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)\s*$", re.IGNORECASE)


def node_voltages(path, title="deck"):
    """(node, volts) of a wrnodev file; a line that is not a comment or an .ic line is refused."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DeckError(f"{title}: node file {path} cannot be read: {error.strerror or error}") from error
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("*"):
            continue
        match = NODE_VOLTAGE.match(line.strip())
        if not match:
            raise DeckError(f"{path}:{number}: cannot parse {line.strip()!r}")
        try:
            found.append((match.group(1), float(match.group(2))))
        except ValueError:
            raise DeckError(f"{path}:{number}: {match.group(2)!r} is not a number") from None
    if not found:
        raise DeckError(f"{path}: holds no node voltage")
    return found


def leakage(title, corner, netlist, cell, states, kit_root=None):
    """One deck of operating points, one for each input state, printing every source's power."""
    vdd = corner["vdd"]
    if not states:
        raise DeckError(f"{title}: no input state")
    inputs = list(states[0])
    lines, outputs = cell_circuit(title, corner, netlist, cell, {pin: "0" for pin in inputs}, kit_root)
    lines.append(f".option klu abstol=1e-15 vntol=1e-7 gmin=1e-15")

    body = []
    for index, state in enumerate(states):
        for pin in inputs:
            body.append(f"alter v{node(pin)} dc = {state[pin] * vdd:.6g}")
        body.append("op")

        # Power of every source, positive where it feeds the cell
        terms = [f"- {vdd:.6g} * i(vvdd)"] + [f"- {state[pin] * vdd:.6g} * i(v{node(pin)})" for pin in inputs]
        body.append(f"let power_{index} = {' '.join(terms)}")
        body.append(f"print power_{index}")
        for output in outputs:
            body.append(f"let {node(output)}_{index} = v({node(output)})")
            body.append(f"print {node(output)}_{index}")
    return "\n".join(lines + control(body)) + "\n", outputs
