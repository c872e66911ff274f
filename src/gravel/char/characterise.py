# Characterisation driver
import argparse
import json
import sys
import time
from pathlib import Path

from gravel import ROOT
from gravel.char import clock_slew, combinational, decks, sequential
from gravel.char.combinational import CharError
from gravel.char.decks import DeckError
from gravel.char.pool import RunError, run_all
from gravel.writers import liberty

BUILD = ROOT / "build"
EXTRACTED = BUILD / "extracted"


def characterised(module):
    """Cells that this characteriser measures: logic, with or without state."""
    return bool(module.FUNCTION)


def is_sequential(module):
    return getattr(module, "STATE", None) is not None


def corner_results(modules, corner, netlists, out, workers=None, clock_bound=None):
    """Leakage, then every arc's tables, of each module at one corner.

    clock_bound is the CLK slew bound of the flip-flops, which holds their CLK index.
    """
    folder = Path(out) / "char" / corner["name"]
    init = decks.spiceinit()
    measures = {**combinational.MEASURES, **{f"ff_{name}": function for name, function in sequential.MEASURES.items()}}
    netlist = {module.NAME: Path(netlists) / f"{module.NAME}.spice" for module in modules}
    logic = [module for module in modules if not is_sequential(module)]
    flops = [module for module in modules if is_sequential(module)]
    if flops and clock_bound is None:
        raise CharError("the flip-flops need the CLK slew bound, which was not given")

    # Leakage first, because each combinational arc's energy leaves out the leakage of its
    # two states, and the flip-flops' CLK-to-Q, which sets the time their benches settle
    first = [combinational.leakage_task(module, corner, netlist[module.NAME]) for module in logic]
    first += [ff(sequential.calibration_task(module, corner, netlist[module.NAME])) for module in flops]
    found, runs, cpu = run_all(first, folder, measures, init, workers)

    tasks, owners = [], {}
    for module in logic:
        for arc in combinational.arcs(module):
            leakage = found[f"{module.NAME}_leakage"]
            for task in combinational.arc_tasks(module, arc, corner, netlist[module.NAME], leakage):
                tasks.append(task)
                owners[task.name] = (module.NAME, arc, int(task.name.rsplit("_s", 1)[1]))
    settles = {}
    for module in flops:
        settle = sequential.settle_of(found[f"{module.NAME}_calibration"]["clock_to_q"])
        settles[module.NAME] = settle
        tasks += [ff(task) for task in flop_tasks(module, corner, netlist[module.NAME], settle, clock_bound)]
    rows, more_runs, more_cpu = run_all(tasks, folder, measures, init, workers)

    results = {}
    for module in logic:
        arc_list = combinational.arcs(module)
        by_arc = {arc: [None] * len(combinational.SLEWS) for arc in arc_list}
        for name, (cell, arc, slew) in owners.items():
            if cell == module.NAME:
                by_arc[arc][slew] = rows[name]
        results[module.NAME] = combinational.assemble(module, arc_list, found[f"{module.NAME}_leakage"], by_arc)
    for module in flops:
        results[module.NAME] = flop_results(module, corner, rows, found, clock_bound, settles[module.NAME])
    return results, runs + more_runs, cpu + more_cpu


def ff(task):
    """A flip-flop task under the pool's name for its measurement."""
    task.measure = f"ff_{task.measure}"
    return task


def flop_tasks(module, corner, netlist, settle, clock_bound):
    clocks = clock_slews(clock_bound)
    pins = sequential.pins_of(module)
    slews_by_pin = {pins.clock: clocks, pins.data: list(combinational.SLEWS), pins.clear: list(combinational.SLEWS)}
    return [
        sequential.leakage_task(module, corner, netlist, settle),
        *sequential.arc_tasks(module, corner, netlist, settle, clocks),
        *sequential.walk_tasks(module, corner, netlist, settle, slews_by_pin),
        *sequential.constraint_tasks(module, corner, netlist, settle, *sequential.constraint_indexes(clocks)),
    ]


def flop_results(module, corner, rows, found, clock_bound, settle):
    name = module.NAME
    clocks = clock_slews(clock_bound)
    clock_rows = [rows[f"{name}_clock_s{index}"] for index in range(len(clocks))]
    clear_rows = {(clock, data): [rows[f"{name}_clear_c{clock}_d{data}_s{index}"]
                                  for index in range(len(combinational.SLEWS))]
                  for clock in (0, 1) for data in (0, 1)}
    walks = [rows[f"{name}_walk_s{index}"] for index in range(len(clocks))]
    searches = {task_name: result for task_name, result in rows.items()
                if task_name.startswith(f"{name}_") and isinstance(result, dict) and "values" in result}
    calibration = {**found[f"{name}_calibration"], "settle": settle}
    return sequential.assemble(module, corner, rows[f"{name}_leakage"], clock_rows, clear_rows, walks, searches,
                               clocks, calibration, clock_bound)


def clock_slews(bound):
    """The CLK slew index: the data index where the bound allows it, else 7 steps up to the bound."""
    slews = list(combinational.SLEWS)
    if bound >= slews[-1]:
        return slews
    ratio = (bound / slews[0]) ** (1 / (len(slews) - 1))
    return [slews[0] * ratio ** index for index in range(len(slews))]


def index(clock_bound=None):
    """The corner's table indexes; with a CLK slew bound, the flip-flops' too."""
    found = {"slews": list(combinational.SLEWS), "loads": list(combinational.LOADS)}
    if clock_bound is not None:
        clocks = clock_slews(clock_bound)
        own, clock = sequential.constraint_indexes(clocks)
        found.update(clock_slews=clocks, constraint_slews=own, constraint_clock_slews=clock)
    return found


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

    # The flip-flops' CLK slew bound first, because it holds their CLK index
    bound, limits = None, {}
    flops = [module for module in modules if is_sequential(module)]
    for module in flops:
        began = time.perf_counter()
        try:
            found = clock_slew.bound(Path(args.netlists) / f"{module.NAME}.spice", out, args.workers)
        except (CharError, DeckError, RunError, clock_slew.SearchError) as error:
            print(f"char: {error}", file=sys.stderr)
            return 1
        bound = found["bound"] if bound is None else min(bound, found["bound"])
        limits[module.NAME] = {"bound": found["bound"], "limited": found["limited"],
                               "supplies": [entry["vdd"] for entry in found["supplies"]]}
        text = clock_slew.slew_text({"slew": found["bound"], "limited": found["limited"]})
        print(f"char: {module.NAME} CLK slew bound: {text} at ff, 125 C; "
              f"{found['runs']} ngspice runs, {found['cpu_seconds']:.1f} s of CPU time, "
              f"{time.perf_counter() - began:.1f} s on the clock")
    for corner in chosen:
        began = time.perf_counter()
        try:
            results, runs, cpu = corner_results(modules, corner, args.netlists, out, args.workers, bound)
        except (CharError, DeckError, RunError) as error:
            print(f"char: {error}", file=sys.stderr)
            return 1
        print(f"char: {corner['name']}: {runs} ngspice runs, {cpu:.1f} s of CPU time, "
              f"{time.perf_counter() - began:.1f} s on the clock")
        for module in flops:
            results[module.NAME]["pins"][module.STATE["clocked_on"]]["slew_bound"] = limits[module.NAME]
        data[corner["name"]] = {"corner": corner, "index": index(bound), "cells": results}
        path = out / "char" / f"{corner['name']}.json"
        path.write_text(json.dumps(data[corner["name"]], indent=1, sort_keys=True) + "\n")

    # Liberty for every corner, only once all are measured
    if args.corner:
        print("char: a chosen corner alone writes no Liberty")
        return 0
    template = load_template()
    for path in liberty.write_all(recipes(), out / "lib", template, characterisation=data):
        print(f"char: wrote {path}")
    print(f"char: done in {time.perf_counter() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
