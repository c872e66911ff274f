# Cold slow bench
import argparse
import json
import math
import subprocess
import sys
import time
from pathlib import Path

from gravel import ROOT
from gravel.char.characterise import EXTRACTED, characterised, corner_results, index
from gravel.char.combinational import CharError
from gravel.char.decks import DeckError
from gravel.char.pool import RunError, worker_count
from gravel.writers import liberty
from gravel.writers.liberty import LibertyError

HOT = "slow_1p08V_125C"
COLD_TEMP = -40
EDGES = ("rise", "fall")
QUANTITIES = ("delay", "slew")
REMAKE = "make char"
COMMAND = "python -m gravel.study.cold"


class ColdError(RuntimeError):
    pass


# Corners

def corner_name(kind, vdd, temp):
    volts = f"{vdd:.2f}".replace(".", "p")
    degrees = f"m{-temp:g}" if temp < 0 else f"{temp:g}"
    return f"{kind}_{volts}V_{degrees}C"


def hot_corner(limits=liberty.LIMITS_FILE):
    try:
        found = liberty.corners(limits)
    except LibertyError as error:
        raise ColdError(str(error)) from error
    for corner in found:
        if corner["name"] == HOT:
            return corner
    raise ColdError(f"{limits}: has no corner {HOT}")


def cold_corner(hot):
    """The hot corner's process, supply and RC at -40 C."""
    return {**hot, "name": corner_name("cold", hot["vdd"], COLD_TEMP), "temp": COLD_TEMP}


# Tables

def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def number_list(value, where, positive=False):
    if not isinstance(value, list) or not value or not all(is_number(item) for item in value):
        raise ColdError(f"{where}: not a list of numbers")
    if positive and any(item <= 0 for item in value):
        raise ColdError(f"{where}: holds a value that is not above zero")
    return value


def table(value, rows, columns, where):
    if not isinstance(value, list) or len(value) != rows:
        raise ColdError(f"{where}: not {rows} rows")
    for row in value:
        if not isinstance(row, list) or len(row) != columns or not all(is_number(item) for item in row):
            raise ColdError(f"{where}: a row is not {columns} numbers")
    return value


def arc_key(cell, arc):
    when = arc["when"][0] if arc["when"] else None
    return cell, arc["output"], arc["pin"], when


def arc_label(key):
    cell, output, pin, when = key
    return f"{cell} {pin} to {output}" + (f" when {when}" if when else "")


def arc_tables(data, source):
    """Delay and slew tables of every arc, by (cell, output, pin, when)."""
    if not isinstance(data, dict) or not isinstance(data.get("cells"), dict) or not data["cells"]:
        raise ColdError(f"{source}: has no cells")
    shared = data.get("index")
    if not isinstance(shared, dict):
        raise ColdError(f"{source}: has no index")
    loads = number_list(shared.get("loads"), f"{source}: index loads", positive=True)
    slews = number_list(shared.get("slews"), f"{source}: index slews", positive=True)

    found = {}
    for cell, entry in data["cells"].items():
        arcs = entry.get("arcs") if isinstance(entry, dict) else None
        if not isinstance(arcs, list) or not arcs:
            raise ColdError(f"{source}: {cell} has no arcs")
        for number, arc in enumerate(arcs):
            where = f"{source}: {cell} arc {number}"
            if not isinstance(arc, dict) or not all(isinstance(arc.get(name), str) for name in ("output", "pin")):
                raise ColdError(f"{where}: has no output and pin")
            if "when" not in arc:
                raise ColdError(f"{where}: has no when")
            when = arc["when"]
            if when is not None and not (isinstance(when, list) and len(when) == 2
                                         and all(isinstance(text, str) for text in when)):
                raise ColdError(f"{where}: when {when!r} is neither null nor a when and sdf_cond pair")
            key = arc_key(cell, arc)
            where = f"{source}: {arc_label(key)}"
            if key in found:
                raise ColdError(f"{where}: appears twice")

            # An arc's own slew index replaces the shared one
            arc_slews = number_list(arc["slews"], f"{where}: slews", positive=True) if "slews" in arc else slews
            edges = {}
            for edge in EDGES:
                if edge not in arc:
                    continue
                if not isinstance(arc[edge], dict):
                    raise ColdError(f"{where}: {edge} is not a table group")
                edges[edge] = {quantity: table(arc[edge].get(quantity), len(arc_slews), len(loads),
                                               f"{where}: {edge} {quantity}")
                               for quantity in QUANTITIES}
            if not edges:
                raise ColdError(f"{where}: has neither a rise nor a fall table")
            found[key] = {"slews": arc_slews, "loads": loads, "edges": edges}
    return found


def read_corner(path):
    """A characterisation json of the characteriser; missing or garbled stops the bench."""
    path = Path(path)
    remake = f"; run {REMAKE} to write it"
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise ColdError(f"{path}: is missing{remake}") from None
    except OSError as error:
        raise ColdError(f"{path}: cannot be read: {error.strerror or error}{remake}") from error
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ColdError(f"{path}: is not JSON ({error}){remake}") from error
    try:
        arc_tables(data, str(path))
    except ColdError as error:
        raise ColdError(f"{error}{remake}") from error
    return data


def same_index(first, second):
    return len(first) == len(second) and all(math.isclose(a, b, rel_tol=1e-9) for a, b in zip(first, second))


# Comparison

def table_figures(hot, cold, slews, loads):
    """Points where cold exceeds hot, and the greatest cold over hot ratio with its slew and load."""
    slower, worst = 0, None
    for row, slew in enumerate(slews):
        for column, load in enumerate(loads):
            hot_value, cold_value = hot[row][column], cold[row][column]
            if hot_value <= 0:
                raise ColdError(f"hot value {hot_value:g} s at slew {slew:g} s and load {load:g} F "
                                "is not above zero, so it gives no ratio")
            if cold_value > hot_value:
                slower += 1
            ratio = cold_value / hot_value
            if worst is None or ratio > worst["ratio"]:
                worst = {"ratio": ratio, "slew": slew, "load": load, "hot": hot_value, "cold": cold_value}
    return {"points": len(slews) * len(loads), "slower": slower, "worst": worst}


def compare(hot, cold, hot_source, cold_source):
    """One row for each arc and output edge, comparing every delay and slew table point."""
    hot_arcs = arc_tables(hot, hot_source)
    cold_arcs = arc_tables(cold, cold_source)

    # Arcs at one corner only
    problems = [f"{arc_label(key)} is in {hot_source} only" for key in hot_arcs if key not in cold_arcs]
    problems += [f"{arc_label(key)} is in {cold_source} only" for key in cold_arcs if key not in hot_arcs]
    if problems:
        raise ColdError("; ".join(problems))

    rows = []
    for key, hot_arc in hot_arcs.items():
        cold_arc = cold_arcs[key]
        label = arc_label(key)
        if not same_index(hot_arc["slews"], cold_arc["slews"]) or not same_index(hot_arc["loads"],
                                                                                   cold_arc["loads"]):
            raise ColdError(f"{label}: the slew or load index differs between {hot_source} and {cold_source}")
        if set(hot_arc["edges"]) != set(cold_arc["edges"]):
            raise ColdError(f"{label}: edges {', '.join(hot_arc['edges'])} in {hot_source} but "
                            f"{', '.join(cold_arc['edges'])} in {cold_source}")
        cell, output, pin, when = key
        for edge in EDGES:
            if edge not in hot_arc["edges"]:
                continue
            row = {"cell": cell, "output": output, "pin": pin, "when": when, "edge": edge}
            for quantity in QUANTITIES:
                try:
                    row[quantity] = table_figures(hot_arc["edges"][edge][quantity],
                                                  cold_arc["edges"][edge][quantity],
                                                  hot_arc["slews"], hot_arc["loads"])
                except ColdError as error:
                    raise ColdError(f"{label}: {edge} {quantity}: {error}") from None
            rows.append(row)
    return rows


def summary(rows):
    arcs = {}
    for row in rows:
        key = (row["cell"], row["output"], row["pin"], row["when"])
        delay, slew = arcs.get(key, (False, False))
        arcs[key] = (delay or row["delay"]["slower"] > 0, slew or row["slew"]["slower"] > 0)
    return {
        "arcs": len(arcs),
        "slower": sum(1 for delay, slew in arcs.values() if delay or slew),
        "slower_delay": sum(1 for delay, _ in arcs.values() if delay),
        "slower_slew": sum(1 for _, slew in arcs.values() if slew),
    }


# Report

def where(worst):
    return f"{worst['slew'] * 1e9:g} ns, {worst['load'] * 1e15:g} fF"


def report_lines(rows, hot, cold, run):
    cold_text = (f"{cold['name']} ({cold['process']}, {cold['vdd']:g} V, {cold['temp']:g} C, "
                 f"res {cold.get('res', 'typ')}, cap {cold.get('cap', 'typ')})")
    lines = [
        f"Cold slow bench: {cold_text} against {hot['name']} at {hot['temp']:g} C.",
        "",
        f"Run: `{run['command']}` at commit {run['commit']}, {run['runs']} ngspice runs at "
        f"{cold['name']}, {run['cpu_s']:.1f} s of CPU time, {run['clock_s']:.1f} s on the clock "
        f"with {run['workers']} workers.",
        "",
    ]
    slower = [row for row in rows if row["delay"]["slower"] or row["slew"]["slower"]]
    if slower:
        lines += [
            "| cell | arc | when | output edge | delay points slower cold | largest delay ratio | at slew, load "
            "| slew points slower cold | largest slew ratio | at slew, load |",
            "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |",
        ]
        for row in slower:
            delay, slew = row["delay"], row["slew"]
            lines.append(
                f"| {row['cell']} | {row['pin']} to {row['output']} | {row['when'] or '-'} | {row['edge']} "
                f"| {delay['slower']} of {delay['points']} | {delay['worst']['ratio']:.4f} | {where(delay['worst'])} "
                f"| {slew['slower']} of {slew['points']} | {slew['worst']['ratio']:.4f} | {where(slew['worst'])} |")
        lines.append("")
    counts = summary(rows)
    lines.append(f"{counts['slower']} of {counts['arcs']} arcs are slower cold at one table point or more "
                 f"({counts['slower_delay']} in delay, {counts['slower_slew']} in output slew).")
    return lines


def commit():
    try:
        result = subprocess.run(["git", "-C", str(ROOT), "describe", "--always", "--dirty", "--abbrev=7"],
                                capture_output=True, text=True)
    except OSError:
        return "unknown"
    return result.stdout.strip() if result.returncode == 0 and result.stdout.strip() else "unknown"


def main(argv=None):
    from gravel.library import recipes

    parser = argparse.ArgumentParser(prog=COMMAND,
                                     description=f"Arcs that are slower at -40 C than at {HOT}")
    parser.add_argument("--out", default=str(ROOT / "build"))
    parser.add_argument("--netlists", default=str(EXTRACTED))
    parser.add_argument("--workers", type=int)
    args = parser.parse_args(argv)
    out = Path(args.out)
    study = out / "study"

    try:
        # Hot corner, as the characteriser wrote it
        hot = hot_corner()
        hot_path = out / "char" / f"{HOT}.json"
        hot_data = read_corner(hot_path)
        if hot_data.get("corner") != hot:
            raise ColdError(f"{hot_path}: its corner is not {HOT} of {liberty.LIMITS_FILE}; "
                            f"run {REMAKE} to write it again")
        print(f"cold: read {hot_path}")

        # Cold corner, every cell that the characteriser measures
        modules = [module for module in recipes() if characterised(module)]
        if not modules:
            raise ColdError("the characteriser measures no cell")
        cold = cold_corner(hot)
        print(f"cold: characterising {', '.join(module.NAME for module in modules)} at {cold['name']}")

        # The flip-flops take the CLK index of the hot corner, whose last entry gives it again
        bound = hot_data.get("index", {}).get("clock_slews", [None])[-1]
        began = time.perf_counter()
        try:
            results, runs, cpu = corner_results(modules, cold, args.netlists, out, args.workers, bound)
        except (CharError, DeckError, RunError) as error:
            raise ColdError(str(error)) from error
        clock = time.perf_counter() - began
        print(f"cold: {cold['name']}: {runs} ngspice runs, {cpu:.1f} s of CPU time, {clock:.1f} s on the clock")

        # Compare the tables as written, so both corners go through the same json
        text = json.dumps({"corner": cold, "index": index(bound), "cells": results}, indent=1, sort_keys=True) + "\n"
        study.mkdir(parents=True, exist_ok=True)
        cold_path = study / f"{cold['name']}.json"
        cold_path.write_text(text)
        cold_data = json.loads(text)

        rows = compare(hot_data, cold_data, str(hot_path), str(cold_path))
    except ColdError as error:
        print(f"cold: {error}", file=sys.stderr)
        return 1

    # Table and figures
    command = " ".join([COMMAND, *(sys.argv[1:] if argv is None else argv)])
    run = {"command": command, "commit": commit(), "runs": runs, "cpu_s": cpu, "clock_s": clock,
           "workers": worker_count(args.workers)}
    lines = report_lines(rows, hot, cold, run)
    print("\n".join(lines))
    (study / "cold.md").write_text("\n".join(lines) + "\n")
    figures = {"hot": hot, "cold": cold, "run": run, "summary": summary(rows), "arcs": rows}
    (study / "cold.json").write_text(json.dumps(figures, indent=1) + "\n")
    print(f"cold: wrote {study / 'cold.md'}, {study / 'cold.json'} and {cold_path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
