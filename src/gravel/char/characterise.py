# Characterisation driver
import argparse
import json
import sys
import time
from pathlib import Path

from gravel import ROOT
from gravel.char import combinational, decks
from gravel.char.combinational import CharError
from gravel.char.decks import DeckError
from gravel.char.pool import RunError, run_all
from gravel.writers import liberty

BUILD = ROOT / "build"
EXTRACTED = BUILD / "extracted"


def characterised(module):
    """Cells that this characteriser measures: logic without state."""
    return bool(module.FUNCTION) and getattr(module, "STATE", None) is None


def corner_results(modules, corner, netlists, out, workers=None):
    """Leakage, then every arc's tables, of each module at one corner."""
    folder = Path(out) / "char" / corner["name"]
    init = decks.spiceinit()
    netlist = {module.NAME: Path(netlists) / f"{module.NAME}.spice" for module in modules}

    # Leakage first, because each arc's energy leaves out the leakage of its two states
    leak_tasks = [combinational.leakage_task(module, corner, netlist[module.NAME]) for module in modules]
    leakage, runs, cpu = run_all(leak_tasks, folder, combinational.MEASURES, init, workers)

    arc_tasks, owners = [], {}
    for module in modules:
        for arc in combinational.arcs(module):
            found = leakage[f"{module.NAME}_leakage"]
            for task in combinational.arc_tasks(module, arc, corner, netlist[module.NAME], found):
                arc_tasks.append(task)
                owners[task.name] = (module.NAME, arc, int(task.name.rsplit("_s", 1)[1]))
    rows, arc_runs, arc_cpu = run_all(arc_tasks, folder, combinational.MEASURES, init, workers)

    results = {}
    for module in modules:
        arc_list = combinational.arcs(module)
        by_arc = {arc: [None] * len(combinational.SLEWS) for arc in arc_list}
        for name, (cell, arc, slew) in owners.items():
            if cell == module.NAME:
                by_arc[arc][slew] = rows[name]
        results[module.NAME] = combinational.assemble(module, arc_list, leakage[f"{module.NAME}_leakage"], by_arc)
    return results, runs + arc_runs, cpu + arc_cpu


def index():
    return {"slews": list(combinational.SLEWS), "loads": list(combinational.LOADS)}


def main(argv=None):
    from gravel.library import recipes
    from gravel.template import load_template

    parser = argparse.ArgumentParser(description="Characterise the gravel cells and write their Liberty")
    parser.add_argument("--out", default=str(BUILD))
    parser.add_argument("--netlists", default=str(EXTRACTED))
    parser.add_argument("--workers", type=int)
    parser.add_argument("--corner", action="append", help="a corner of signoff/gravel.limits.toml; default all")
    args = parser.parse_args(argv)

    modules = [module for module in recipes() if characterised(module)]
    all_corners = liberty.corners()
    names = [corner["name"] for corner in all_corners]
    for name in args.corner or []:
        if name not in names:
            print(f"char: corner {name} is not one of {', '.join(names)}", file=sys.stderr)
            return 2
    chosen = [corner for corner in all_corners if not args.corner or corner["name"] in args.corner]

    out = Path(args.out)
    data = {}
    start = time.perf_counter()
    for corner in chosen:
        began = time.perf_counter()
        try:
            results, runs, cpu = corner_results(modules, corner, args.netlists, out, args.workers)
        except (CharError, DeckError, RunError) as error:
            print(f"char: {error}", file=sys.stderr)
            return 1
        print(f"char: {corner['name']}: {runs} ngspice runs, {cpu:.1f} s of CPU time, "
              f"{time.perf_counter() - began:.1f} s on the clock")
        data[corner["name"]] = {"corner": corner, "index": index(), "cells": results}
        path = out / "char" / f"{corner['name']}.json"
        path.write_text(json.dumps(data[corner["name"]], indent=1, sort_keys=True) + "\n")

    # Liberty for every corner, only once all are measured
    if args.corner:
        print("char: a chosen corner alone writes no Liberty")
        return 0
    template = load_template()
    for path in liberty.write_all(recipes(), out / "lib", template, characterisation=data):
        print(f"char: wrote {path.relative_to(out)}")
    print(f"char: done in {time.perf_counter() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
