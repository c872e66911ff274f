# Tie resistance bench
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from gravel.writers import cdl

# Each body must reach its own rail through the tie
SUPPLY_OF = {cdl.MODELS["nmos"]: "VSS", cdl.MODELS["pmos"]: "VDD"}
FIGURES = {"VSS": "substrate", "VDD": "well"}

# The body is lifted 1 mV above its rail, small against any junction's knee
STEP = 1e-3

# Signal ports rest on 1 Gohm to ground, so an input sits low and an output carries no load
SIGNAL_LOAD = 1e9
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class TieError(Exception):
    pass


def read_subcircuit(text, name):
    """The ports and element lines of subcircuit `name` in SPICE text."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line)

    starts = [at for at, line in enumerate(lines)
              if line.lower().startswith(".subckt ") and line.split()[1:2] == [name]]
    if not starts:
        raise TieError(f"the netlist has no subcircuit {name}")
    if len(starts) > 1:
        raise TieError(f"the netlist defines {name} {len(starts)} times")
    start = starts[0]
    for end in range(start + 1, len(lines)):
        if lines[end].lower().startswith(".ends"):
            return lines[start].split()[2:], lines[start + 1:end]
        if lines[end].lower().startswith(".subckt"):
            break
    raise TieError(f"subcircuit {name} has no .ends")


def bodies(name, ports, elements):
    """{supply: [body nodes]} of the transistors of the subcircuit."""
    found = {supply: [] for supply in FIGURES}
    for line in elements:
        words = line.split()
        models = [at for at, word in enumerate(words) if word.lower() in SUPPLY_OF]
        if words[0][0].lower() not in "xm" or not models:
            continue
        nodes = words[1:models[0]]
        if len(nodes) != 4:
            raise TieError(f"{name}: {words[0]} has {len(nodes)} nodes, not drain, gate, source and body")
        body, supply = nodes[3], SUPPLY_OF[words[models[0]].lower()]
        if body in ports:
            raise TieError(f"{name}: the body of {words[0]} is the port {body} itself, so the netlist holds no "
                           f"tie resistance; extract {name} with parasitics = \"rc\"")
        if body not in found[supply]:
            found[supply].append(body)
    for supply, nodes in found.items():
        if not nodes:
            model = next(model for model, rail in SUPPLY_OF.items() if rail == supply)
            raise TieError(f"{name} has no {model}, so its {FIGURES[supply]} tie cannot be measured")
    for supply in FIGURES:
        if supply not in ports:
            raise TieError(f"{name} has no port {supply}")
    return found


def probes(found):
    """[(probe name, supply, body node)] in a fixed order."""
    return [(f"probe{at}", supply, body)
            for at, (supply, body) in enumerate((supply, body) for supply in FIGURES for body in found[supply])]


def deck(name, ports, elements, found, header, netlist):
    """An ngspice deck that lifts each body by STEP above its rail, one at a time."""
    taken = probes(found)
    pins = {"VDD": "vdd_pin", "VSS": "vss_pin"}
    lines = [
        f"* Tie resistance of {name}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        "",
        "* The subcircuit with its transistor bodies as ports",
        f".subckt {name}_probe {' '.join(ports)} {' '.join(body for _, _, body in taken)}",
        *elements,
        f".ends {name}_probe",
        "",
        "* Supplies, each through a meter at the cell's pin",
        "vsupply_vdd vdd 0 {vdd}",
        "vsupply_vss vss 0 0",
        "vpin_vdd vdd_pin vdd 0",
        "vpin_vss vss_pin vss 0",
        f"xdut {' '.join(pins.get(port, port) for port in ports)} {' '.join(probe for probe, _, _ in taken)} {name}_probe",
    ]
    lines += [f"rload_{port} {port} 0 {SIGNAL_LOAD:g}" for port in ports if port not in pins]
    lines += [f"v{probe} {probe} {supply.lower()} 0" for probe, supply, _ in taken]

    # Baseline, then each body lifted alone
    lines += ["", ".control", "set num_threads=1", "op"]
    lines += [f"let {probe}_base = i(v{probe})" for probe, _, _ in taken]
    lines += [f"let {probe}_pin_base = i(vpin_{supply.lower()})" for probe, supply, _ in taken]
    lines += [f"print {probe}_base {probe}_pin_base" for probe, _, _ in taken]
    for probe, supply, _ in taken:
        lines += [
            f"alter v{probe} dc = {STEP:g}",
            "op",
            f"let {probe}_lifted = i(v{probe})",
            f"let {probe}_pin_lifted = i(vpin_{supply.lower()})",
            f"print {probe}_lifted {probe}_pin_lifted",
            f"alter v{probe} dc = 0",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def values(log):
    """{name: value} of the 'name = number' lines that ngspice printed."""
    found = {}
    for line in log.splitlines():
        match = re.fullmatch(rf"\s*(\w+)\s*=\s*({NUMBER})\s*", line)
        if match:
            found[match[1].lower()] = float(match[2])
    return found


def figures(found, log):
    """[(figure, value)]: resistance from each rail to each body, and the share of the lift's current
    that returns through the rail's own pin."""
    printed = values(log)
    results = []
    for probe, supply, body in probes(found):
        names = [f"{probe}_base", f"{probe}_pin_base", f"{probe}_lifted", f"{probe}_pin_lifted"]
        missing = [name for name in names if name not in printed]
        if missing:
            raise TieError(f"ngspice printed no {', '.join(missing)} for body {body}")
        base, pin_base, lifted, pin_lifted = (printed[name] for name in names)

        # The lift pushes current out of the probe source into the body
        current = base - lifted
        if not current > 0:
            raise TieError(f"lifting body {body} by {STEP:g} V drew {current:g} A, so it is no resistive tie")
        returned = pin_lifted - pin_base
        figure = FIGURES[supply]
        results.append((f"{figure}_tie_ohm", STEP / current))
        results.append((f"{figure}_return_pct", 100 * returned / current))
    return results


def run(name, netlist, header, folder, env=None):
    netlist, header, folder = Path(netlist), Path(header), Path(folder)
    for path, what in ((netlist, "netlist"), (header, "header")):
        if not path.is_file():
            raise TieError(f"the {what} {path} does not exist")
    ports, elements = read_subcircuit(netlist.read_text(), name)
    found = bodies(name, ports, elements)
    print(f"lifting {sum(map(len, found.values()))} transistor bodies of {name} by {STEP:g} V", file=sys.stderr)

    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "ties.sp"
    path.write_text(deck(name, ports, elements, found, header.resolve(), netlist.resolve()))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "ties.log").write_text(log)
    problems = [line.strip() for line in log.splitlines()
                if re.match(r"\s*(Error|ERROR|Fatal)\b|.*(Timestep too small|simulation\(s\) aborted|singular matrix)", line)]
    if done.returncode or problems:
        raise TieError(f"ngspice failed on {path} (exit {done.returncode}): {(problems or ['see ties.log'])[0]}")
    results = figures(found, log)
    for figure, value in results:
        if not math.isfinite(value):
            raise TieError(f"{figure} of {name} is {value}")
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="Resistance from each rail to the transistor bodies of a cell")
    parser.add_argument("cell")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    absent = [flag for flag, value in (("--netlist", args.netlist), ("--header", args.header), ("--dir", args.dir))
              if not value]
    if absent:
        print(f"gravel.ties: give {', '.join(absent)}, or run under signoff, which sets SIGNOFF_NETLIST, "
              "SIGNOFF_HEADER and SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        results = run(args.cell, args.netlist, args.header, args.dir)
    except TieError as problem:
        print(f"gravel.ties: {problem}", file=sys.stderr)
        return 1
    for figure, value in results:
        print(f"{figure} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
