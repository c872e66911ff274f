# CLK slew bound of DFFR_X1
import argparse
import json
import math
import shutil
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from gravel import ROOT
from gravel.char import decks, measure
from gravel.char.combinational import LOADS, SETTLED_SHARE, SLEW_SPAN, SLEWS
from gravel.char.decks import DeckError
from gravel.char.measure import MeasureError
from gravel.char.pool import RunError, Task, run_all

CELL = "DFFR_X1"
BUILD = ROOT / "build"
NETLIST = BUILD / "extracted" / f"{CELL}.spice"

# Corner
PROCESS = "ff"
TEMPERATURE = 125
SUPPLIES = (1.08, 1.20, 1.32)

# Search between the characteriser's fastest and slowest index slews
FASTEST = SLEWS[0]
LARGEST = SLEWS[-1]
RESOLUTION = 0.02
STEPS = 16

# D edges by name: D's level before and after, and Q holds the level before
EDGES = {"rise": (0, 1), "fall": (1, 0)}

# D edge placement, as the shift of its 50 % point from the CLK ramp's 50 % point, in ramps.
# The set runs from the ramp's start to its end. The master gate opens once CLK passes the
# clock inverter's threshold, near the middle of the ramp, and the slave gate closes soon
# after. A D edge at the ramp's start has settled before the master opens and meets the
# whole overlap, and the later points show whether an edge inside the overlap does worse.
OFFSETS = (-0.5, -0.25, 0.0, 0.25, 0.5)

# Bench timing. CLK rises once to load Q with D's first level and stays high for SETTLE
# before its slow fall. Q is watched up to WATCH past the end of the ramp, so that a
# half-written slave has time to resolve. CLK then rises again, and Q must take D's new
# level, so that a bench whose D never reaches the cell cannot pass. That edge's CLK to Q
# is measured, and a search whose WATCH is under WATCH_MARGIN times the largest of them
# is refused. The time step follows the ramp's length.
START = 0.1e-9
EDGE = 30e-12
SETTLE = 1e-9
WATCH = 3e-9
STEP = 5e-12
POINTS = 2000
WATCH_MARGIN = 10
LOAD = LOADS[0]

# Q reaches its new level once it moves more than this share of the supply off its held rail
REACH_SHARE = 0.1

VECTORS = ["v(clk)", "v(d)", "v(q)"]


class SearchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Case:
    vdd: float
    edge: str
    offset: float

    @property
    def label(self):
        return f"{corner_name(self.vdd)} D {self.edge} at offset {self.offset:+g} ramp"


def corner_name(vdd):
    volts = f"{vdd:.2f}".replace(".", "p")
    return f"fast_{volts}V_{TEMPERATURE}C"


def corner(vdd):
    return {"name": corner_name(vdd), "process": PROCESS, "temp": TEMPERATURE, "vdd": vdd,
            "res": "typ", "cap": "typ"}


# Bench

def plan(slew, offset, vdd, edge):
    """Times and PWL points of one bench: load Q, fall CLK with the slew, move D, capture."""
    before, after = EDGES[edge]
    ramp = slew / SLEW_SPAN
    fall = START + EDGE + SETTLE
    data = fall + ramp / 2 + offset * ramp - EDGE / 2
    watch_start = min(fall, data)
    watch_end = fall + ramp + WATCH
    stop = watch_end + EDGE + SETTLE
    clock = [(0.0, 0.0), (START, 0.0), (START + EDGE, vdd), (fall, vdd), (fall + ramp, 0.0),
             (watch_end, 0.0), (watch_end + EDGE, vdd)]
    d = [(0.0, before * vdd), (data, before * vdd), (data + EDGE, after * vdd)]
    return {"clock": clock, "d": d, "held": before, "new": after, "watch_start": watch_start,
            "watch_end": watch_end, "stop": stop}


def pwl(points):
    """PWL points to 12 digits, so that a 30 ps edge keeps its length late in a microsecond run."""
    return " ".join(f"{moment:.12g} {level:.6g}" for moment, level in points)


def deck(name, case, slew, netlist):
    """One transient run of a case at a slew, writing CLK, D and Q to name.txt."""
    vdd = case.vdd
    timing = plan(slew, case.offset, vdd, case.edge)
    port_list = decks.ports(netlist, CELL)
    lines = decks.header(f"{name}: {CELL} D {case.edge} at a CLK fall of {slew * 1e12:.4g} ps",
                         corner(vdd), netlist)
    lines.append(decks.instance(CELL, port_list))
    lines += [
        f"vvdd vdd 0 {vdd}",
        "vvss vss 0 0",
        f"vreset_b reset_b 0 {vdd}",
        f"vclk clk 0 pwl({pwl(timing['clock'])})",
        f"vd d 0 pwl({pwl(timing['d'])})",
        f"cload_q q 0 {LOAD:.6g}",
        f".option {decks.TRANSIENT_OPTIONS} abstol={vdd * 1e-9:.6g}",
    ]
    data = f"{name}.txt"
    step = max(STEP, slew / SLEW_SPAN / POINTS)

    # Write times to 15 digits: near a breakpoint of a long run ngspice steps by a few fs,
    # which the default 8 digits print as two equal times
    body = [
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=15",
        f"save {' '.join(VECTORS)}",
        f"tran {step:.6g} {timing['stop'] * decks.RUN_OVER:.6g} 0 {step:.6g}",
        f"wrdata {data} {' '.join(VECTORS)}",
    ]
    context = {"vdd": vdd, "data": data, **{key: timing[key] for key in
                                           ("held", "new", "watch_start", "watch_end", "stop")}}
    return "\n".join(lines + decks.control(body)) + "\n", context


# Measurements

def excursion(wave, name, level, vdd, start, stop):
    """Largest distance of a vector from level between start and stop, as a share of the supply."""
    if wave.time[-1] < stop:
        raise MeasureError(f"{wave.source}: ends at {wave.time[-1]:g} s, before {stop:g} s")
    values = [value for moment, value in zip(wave.time, wave[name]) if start <= moment <= stop]
    if not values:
        raise MeasureError(f"{wave.source}: holds no point from {start:g} to {stop:g} s")
    return max(abs(value - level) for value in values) / vdd


def reaches(share):
    return share > REACH_SHARE


def measure_race(deck_path, log, context):
    folder = Path(deck_path).parent
    wave = measure.read_wrdata(folder / context["data"], VECTORS)
    vdd = context["vdd"]
    held, new = context["held"] * vdd, context["new"] * vdd
    tolerance = SETTLED_SHARE * vdd
    measure.settled(wave, "v(q)", held, context["watch_start"], tolerance)
    share = excursion(wave, "v(q)", held, vdd, context["watch_start"], context["watch_end"])
    try:
        measure.settled(wave, "v(q)", new, context["stop"], tolerance)
    except MeasureError as error:
        raise MeasureError(f"Q does not take D at the CLK rise after the bench, so the bench shows "
                           f"nothing: {error}") from None

    # CLK to Q of the capture edge, where Q still had its held level
    clock_to_q = None
    if not reaches(share):
        clock_to_q = measure.delay(wave, "v(clk)", "v(q)", vdd, context["watch_end"], True, new > held)
    (folder / context["data"]).unlink()
    return {"excursion": share, "reaches": reaches(share), "clock_to_q": clock_to_q}


MEASURES = {"race": measure_race}


# Search

def search(cases, passes, fastest=FASTEST, largest=LARGEST, resolution=RESOLUTION, steps=STEPS):
    """Largest passing slew of every case, by geometric bisection between a passing and a failing slew.

    passes takes a list of (case, slew) and returns a list of booleans, so that each round
    runs every open case together. A case that passes at the largest slew keeps that slew as
    a lower bound, marked limited. A case that fails at the fastest slew is an error.
    """
    if not 0 < fastest < largest:
        raise SearchError(f"the largest slew {largest:g} s is not above the fastest, {fastest:g} s")
    found = {}
    at_largest = passes([(case, largest) for case in cases])
    open_cases = []
    for case, passed in zip(cases, at_largest):
        if passed:
            found[case] = {"slew": largest, "limited": True}
        else:
            open_cases.append(case)

    at_fastest = passes([(case, fastest) for case in open_cases]) if open_cases else []
    for case, passed in zip(open_cases, at_fastest):
        if not passed:
            raise SearchError(f"{case.label}: D reaches Q at the fastest slew, {fastest * 1e12:g} ps")

    # Bisect every open case together, on the geometric middle of its bracket
    brackets = {case: [fastest, largest] for case in open_cases}
    for step in range(steps + 1):
        pending = [case for case, (low, high) in brackets.items() if high / low > 1 + resolution]
        if not pending:
            break
        if step == steps:
            raise SearchError(f"{pending[0].label}: the bracket is still wider than {resolution:.0%} "
                              f"after {steps} steps")
        middles = [math.sqrt(brackets[case][0] * brackets[case][1]) for case in pending]
        for case, middle, passed in zip(pending, middles, passes(list(zip(pending, middles)))):
            brackets[case][0 if passed else 1] = middle
    for case, (low, high) in brackets.items():
        found[case] = {"slew": low, "limited": False, "failing": high}
    return found


def check_watch(clock_to_q):
    if clock_to_q is not None and clock_to_q * WATCH_MARGIN > WATCH:
        raise SearchError(f"CLK to Q reaches {clock_to_q * 1e12:.1f} ps, so a watch of {WATCH * 1e9:g} ns "
                          f"past the ramp is under {WATCH_MARGIN} times it")


def least(results):
    """The key of the least slew, and its result."""
    if not results:
        raise SearchError("no result to take the least of")
    return min(results.items(), key=lambda item: item[1]["slew"])


def summarise(found):
    """Worst offset of every supply and D edge, the least over edges of each supply, and the bound."""
    rows = []
    for vdd in sorted({case.vdd for case in found}):
        for edge in sorted({case.edge for case in found if case.vdd == vdd}):
            by_offset = {case.offset: result for case, result in found.items()
                         if case.vdd == vdd and case.edge == edge}
            offset, worst = least(by_offset)

            # Name no worst offset where every offset passed at the largest slew
            if worst["limited"]:
                offset = None
            rows.append({"vdd": vdd, "corner": corner_name(vdd), "edge": edge, "offset": offset, **worst})
    supplies = {}
    for vdd in sorted({row["vdd"] for row in rows}):
        _, worst = least({index: row for index, row in enumerate(rows) if row["vdd"] == vdd})
        supplies[vdd] = worst
    _, bound_row = least(supplies)
    return rows, supplies, bound_row


# Runs

class Runner:
    """The pass function of the search on ngspice: one deck for each case and slew, run in the pool."""

    def __init__(self, netlist, folder, workers=None):
        self.netlist = Path(netlist)
        self.folder = Path(folder)
        self.workers = workers
        self.init = decks.spiceinit()
        self.round = 0
        self.runs = 0
        self.cpu = 0.0
        self.records = []

    def __call__(self, requests):
        tasks = []
        for index, (case, slew) in enumerate(requests):
            name = f"r{self.round}_{index}_{corner_name(case.vdd)}_{case.edge}"
            text, context = deck(name, case, slew, self.netlist)
            tasks.append(Task(name, text, "race", context))
        print(f"clock_slew: round {self.round}, {len(tasks)} runs")
        results, runs, cpu = run_all(tasks, self.folder, MEASURES, self.init, self.workers)
        self.round += 1
        self.runs += runs
        self.cpu += cpu
        verdicts = []
        for task, (case, slew) in zip(tasks, requests):
            result = results[task.name]
            self.records.append({"vdd": case.vdd, "edge": case.edge, "offset": case.offset, "slew": slew,
                                 **result})
            verdicts.append(not result["reaches"])
        return verdicts


def bound(netlist=NETLIST, out_folder=BUILD, workers=None, supplies=SUPPLIES, edges=tuple(EDGES),
          largest=LARGEST):
    """Largest CLK slew at which no D edge at the falling CLK edge reaches Q, least over the supplies."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise DeckError(f"{netlist}: the extracted netlist is missing; run signoff extract signoff/gravel.toml")
    decks.ports(netlist, CELL)

    # Clear the decks of an earlier search, so the run folders hold this one only
    folder = Path(out_folder) / "char" / "clock_slew"
    if folder.is_dir():
        shutil.rmtree(folder)
    runner = Runner(netlist, folder, workers)
    cases = [Case(vdd, edge, offset) for vdd in supplies for edge in edges for offset in OFFSETS]
    found = search(cases, runner, largest=largest)
    rows, by_supply, worst = summarise(found)
    clock_to_q = max((record["clock_to_q"] for record in runner.records if record["clock_to_q"] is not None),
                     default=None)
    check_watch(clock_to_q)
    return {
        "cell": CELL,
        "bound": worst["slew"],
        "limited": worst["limited"],
        "supplies": [{"vdd": vdd, "corner": corner_name(vdd), **result} for vdd, result in by_supply.items()],
        "rows": rows,
        "settings": {"process": PROCESS, "temperature": TEMPERATURE, "fastest": FASTEST, "largest": largest,
                     "resolution": RESOLUTION, "offsets": list(OFFSETS), "data_edge": EDGE, "load": LOAD,
                     "watch": WATCH, "watch_margin": WATCH_MARGIN, "reach_share": REACH_SHARE},
        "runs": runner.runs,
        "cpu_seconds": runner.cpu,
        "clock_to_q": clock_to_q,
        "records": runner.records,
    }


def slew_text(result):
    slew = result["slew"]
    text = f"{slew * 1e12:.1f} ps" if slew < 1e-9 else f"{slew * 1e9:.4g} ns"
    return f"at least {text} (passes at the largest slew tried)" if result["limited"] else text


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"Largest CLK slew of {CELL} at which D does not race to Q")
    parser.add_argument("--out", default=str(BUILD))
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--workers", type=int)
    parser.add_argument("--largest", type=float, default=LARGEST, help="largest slew tried, in s")
    args = parser.parse_args(argv)

    began = time.perf_counter()
    try:
        result = bound(args.netlist, args.out, args.workers, largest=args.largest)
    except (DeckError, RunError, MeasureError, SearchError) as error:
        print(f"clock_slew: {error}", file=sys.stderr)
        return 1

    # Table and bound
    print(f"{'supply':>7}  {'D edge':<6}  {'worst offset':<12}  largest passing slew")
    for row in result["rows"]:
        offset = "none" if row["offset"] is None else f"{row['offset']:+5.2f} ramp"
        print(f"{row['vdd']:>6.2f}V  {row['edge']:<6}  {offset:<12}  {slew_text(row)}")
    for supply in result["supplies"]:
        print(f"clock_slew: {supply['corner']}: {slew_text(supply)}")
    if result["clock_to_q"] is not None:
        print(f"clock_slew: largest CLK to Q at the capture edge {result['clock_to_q'] * 1e12:.1f} ps, "
              f"against a watch of {WATCH * 1e9:g} ns past the ramp")
    print(f"clock_slew: bound {slew_text({'slew': result['bound'], 'limited': result['limited']})}, "
          f"least over {len(result['supplies'])} supplies, {result['runs']} ngspice runs, "
          f"{result['cpu_seconds']:.1f} s of CPU time, {time.perf_counter() - began:.1f} s on the clock")

    path = Path(args.out) / "char" / "clock_slew.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(result, indent=1, sort_keys=True) + "\n")
    print(f"clock_slew: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
