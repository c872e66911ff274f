# Second methods for the flip-flop's figures that signoff does not simulate as they are defined
#
# 1. The setup search against a scan: the D offset is stepped in 2 ps steps around the setup
#    time that the characteriser's bisection found at one table point, and the scan must
#    show one pass/fail boundary within 2 ps of it.
# 2. The CLK energy with Q unchanged against charge: the Liberty's CLK rise plus fall
#    energy, plus C_clk VDD^2 from its CLK pin capacitance, against C_clk VDD^2 plus VDD
#    times the charge that ngspice's own integral (meas integ) gives for one CLK rise and
#    fall, which must agree within a factor that a doubled or halved figure exceeds.
import argparse
import json
import math
import sys
from pathlib import Path

from gravel import ROOT
from gravel.char import decks, measure, search, sequential
from gravel.char.pool import RunError, Session, printed, run_deck

BUILD = ROOT / "build"
SCAN_STEP = 2e-12
SCAN_SPAN = 10
SCAN_LIMIT = 2e-12
ENERGY_FACTOR = 1.3
CELL = "DFFR_X1"
CORNER = "typ_1p20V_25C"

# The scanned point: setup of D rising at the entry of 0.2 ns in both constraint indexes
SCAN_SLEW = 0.2e-9


class CheckError(RuntimeError):
    pass


def entry_of(index, slew):
    """The position of slew in an index, which must hold it once."""
    found = [position for position, entry in enumerate(index) if math.isclose(entry, slew)]
    if len(found) != 1:
        raise CheckError(f"the constraint index holds {slew * 1e9:g} ns {len(found)} times, not once")
    return found[0]


def boundaries(scan):
    """Offsets at which the scan's verdict changes, as midpoints between its steps.

    scan is a list of (offset, passes) in rising offset order.
    """
    if len(scan) < 2:
        raise CheckError("the scan has fewer than two steps")
    offsets = [offset for offset, _ in scan]
    if any(later <= earlier for earlier, later in zip(offsets, offsets[1:])):
        raise CheckError("the scan's offsets do not rise")
    return [0.5 * (first[0] + second[0]) for first, second in zip(scan, scan[1:]) if first[1] != second[1]]


def scan_agrees(scan, found, limit=SCAN_LIMIT):
    """One pass/fail boundary, failing below it and passing above, within limit of found."""
    edges = boundaries(scan)
    if len(edges) != 1:
        return False, f"the scan shows {len(edges)} pass/fail boundaries, not one"
    if scan[0][1] or not scan[-1][1]:
        return False, "the scan passes below its boundary and fails above it"
    distance = abs(edges[0] - found)
    verdict = distance <= limit
    return verdict, (f"boundary at {edges[0] * 1e12:.2f} ps, {distance * 1e12:.2f} ps from the search's "
                     f"{found * 1e12:.2f} ps (limit {limit * 1e12:g} ps)")


def energy_agrees(liberty_energy, capacitance, charge, vdd, factor=ENERGY_FACTOR):
    """The Liberty's CLK energy plus C_clk VDD^2 against C_clk VDD^2 plus VDD times the charge."""
    if capacitance <= 0 or charge <= 0 or liberty_energy <= 0:
        raise CheckError("capacitance, charge and energy must all be above zero")
    stated = liberty_energy + capacitance * vdd ** 2
    expected = capacitance * vdd ** 2 + vdd * charge
    ratio = stated / expected
    return 1 / factor <= ratio <= factor, ratio


def setup_scan(netlist, out, corner, settle, slews, found):
    """A 2 ps scan of the D offset around the characterised setup time, in one session."""
    module = sequential_module()
    context = sequential.context_of(module, corner, netlist, settle)
    pins, vdd = sequential.pins_from(context), corner["vdd"]
    folder = Path(out) / "handcheck"
    early_offset = settle + sequential.ramp(max(slews))
    early_run = sequential.constraint_run("setup", pins, 1, slews, early_offset, settle, vdd, "scan_trial.txt")
    lines, vectors, outputs = decks.sequence_circuit(f"setup scan at {corner['name']}", corner, netlist, module.NAME,
                                                     context["inputs"], early_run)
    scan = []
    with Session(folder, "setup_scan", "\n".join(lines + [".end"]) + "\n") as session:
        session.command("\n".join(decks.vector_setup(vectors)))

        def outcome(offset):
            run = sequential.constraint_run("setup", pins, 1, slews, offset, settle, vdd, "scan_trial.txt")
            session.command("\n".join(decks.sequence_commands(run, context["inputs"], outputs, vectors)))
            wave = measure.read_wrdata(folder / run["data"], vectors)
            return sequential.trial_outcome(wave, context, run["marks"]), run["marks"]["target"]

        early, _ = outcome(early_offset)
        if early["delay"] is None:
            raise CheckError("the early-data run gives no CLK-to-Q delay")
        for step in range(-SCAN_SPAN, SCAN_SPAN + 1):
            offset = round(found / SCAN_STEP) * SCAN_STEP + step * SCAN_STEP
            result, target = outcome(offset)
            scan.append((offset, sequential.passes("setup", result, target, early["delay"], vdd)))
        session.close()
    return scan


def clock_charge(netlist, out, corner, settle, slew):
    """Charge from VDD over one CLK rise and fall with D equal to Q, by ngspice's meas integ."""
    module = sequential_module()
    context = sequential.context_of(module, corner, netlist, settle)
    pins, vdd = sequential.pins_from(context), corner["vdd"]
    sequence, at = sequential.stored_one(pins, settle)
    window = sequential.ramp(slew) + settle
    rise = sequence.edge(pins.clock, 1, at + sequential.ramp(slew) / 2, slew)
    start = rise - sequential.ramp(slew) / 2
    sequence.edge(pins.clock, 0, start + window + sequential.ramp(slew) / 2, slew)
    stop = start + 2 * window
    run = sequential.run(sequence, vdd, stop, sequential.CONSTRAINT_LOAD, "clock_charge.txt", {})
    lines, vectors, outputs = decks.sequence_circuit(f"CLK charge at {corner['name']}", corner, netlist, module.NAME,
                                                     context["inputs"], run)
    body = decks.vector_setup(vectors) + decks.sequence_commands(run, context["inputs"], outputs, vectors)[:-1]
    body += [f"meas tran charge integ i(vvdd) from={start:.6g} to={stop:.6g}",
             f"meas tran clock_charge integ i(v{decks.node(pins.clock)}) from={start:.6g} to={start + window:.6g}",
             "let supply = -charge", "let clock = -clock_charge", "print supply", "print clock"]
    text = "\n".join(lines + decks.control(body)) + "\n"
    log, _ = run_deck(Path(out) / "handcheck", "clock_charge", text)
    values = printed(log, "clock_charge")
    for name in ("supply", "clock"):
        if name not in values:
            raise CheckError(f"the CLK charge deck prints no {name}")
    return values["supply"], values["clock"] / vdd


def sequential_module():
    from gravel.library import recipes

    found = [module for module in recipes() if module.NAME == CELL]
    if not found:
        raise CheckError(f"no recipe {CELL}")
    return found[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Second methods for the flip-flop's setup search and CLK energy")
    parser.add_argument("--out", default=str(BUILD))
    parser.add_argument("--netlists", default=str(BUILD / "extracted"))
    args = parser.parse_args(argv)
    out = Path(args.out)
    path = out / "char" / f"{CORNER}.json"
    try:
        data = json.loads(path.read_text())
        measured = data["cells"][CELL]
        corner = data["corner"]
        settle = measured["calibration"]["settle"]
        index = data["index"]
    except (OSError, ValueError, KeyError) as error:
        print(f"handcheck: {path} cannot be read as characterisation of {CELL}: {error}; run make char",
              file=sys.stderr)
        return 1
    netlist = Path(args.netlists) / f"{CELL}.spice"
    failed = False
    try:
        # The run folder's .spiceinit loads the kit's compiled models, as the pool's do
        folder = out / "handcheck"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(decks.spiceinit())
        # Setup of D rising at the scanned point
        row, column = (entry_of(index[axis], SCAN_SLEW) for axis in ("constraint_slews", "constraint_clock_slews"))
        slews = (index["constraint_slews"][row], index["constraint_clock_slews"][column])
        found = measured["constraints"]["setup"]["rise"][row][column]
        scan = setup_scan(netlist, out, corner, settle, slews, found)
        agrees, text = scan_agrees(scan, found)
        marks = "".join("P" if passed else "f" for _, passed in scan)
        print(f"handcheck: setup of D rising at D slew {slews[0] * 1e12:g} ps, CLK slew {slews[1] * 1e12:g} ps: "
              f"characterised {found * 1e12:.2f} ps; scan from "
              f"{scan[0][0] * 1e12:.0f} to {scan[-1][0] * 1e12:.0f} ps in 2 ps steps: {marks}")
        print(f"handcheck: {'pass' if agrees else 'FAIL'}: {text}")
        failed |= not agrees

        # CLK rise and fall with D = Q = 1 at the fastest CLK slew
        group = [entry for entry in measured["pin_energy"]["CLK"] if entry["when"] == "RESET_B&D&Q"]
        if len(group) != 1:
            raise CheckError("the characterisation has no CLK energy group RESET_B&D&Q")
        liberty_energy = group[0]["rise"][0] + group[0]["fall"][0]
        capacitance = 0.5 * (measured["pins"]["CLK"]["rise"] + measured["pins"]["CLK"]["fall"])
        supply, integrated = clock_charge(netlist, out, corner, settle, index["clock_slews"][0])
        agrees, ratio = energy_agrees(liberty_energy, capacitance, supply, corner["vdd"])
        print(f"handcheck: CLK rise plus fall with D = Q = 1: characterised {liberty_energy * 1e15:.3f} fJ plus "
              f"C_clk VDD^2 {capacitance * corner['vdd'] ** 2 * 1e15:.3f} fJ (C_clk {capacitance * 1e15:.3f} fF, "
              f"{integrated * 1e15:.3f} fF by meas integ); VDD times the integrated supply charge "
              f"{supply * corner['vdd'] * 1e15:.3f} fJ plus C_clk VDD^2; ratio {ratio:.3f}")
        print(f"handcheck: {'pass' if agrees else 'FAIL'}: ratio within 1/{ENERGY_FACTOR:g} to {ENERGY_FACTOR:g}")
        failed |= not agrees
    except (CheckError, RunError, measure.MeasureError, decks.DeckError, search.SearchError) as error:
        print(f"handcheck: {error}", file=sys.stderr)
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
