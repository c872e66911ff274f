"""Print DFFR_X1's Liberty figures beside sg13g2_dfrbp_1's from the kit's Liberty of the same corner.

Each figure is read at one stated point of both libraries' tables, interpolated along each
axis: delays at an input slew of 0.08 ns into 13.5 fF, constraints at 0.2 ns on both pins,
pulse widths at 0.03 ns, and CLK's idle energy (rise plus fall with D equal to Q at 1) at
0.08 ns. Each library's figures follow its own definitions.

    .venv/bin/python tools/flop_table.py [--corner typ_1p20V_25C]
"""
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

from gravel import ROOT  # noqa: E402
from gravel.writers.liberty import LibertyError, parsed, plain  # noqa: E402

KIT_LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"
CELLS = ("DFFR_X1", "sg13g2_dfrbp_1")
DELAY_POINT = {"input_net_transition": 0.08, "total_output_net_capacitance": 0.0135}
CONSTRAINT_POINT = {"constrained_pin_transition": 0.2, "related_pin_transition": 0.2}
PULSE_POINT = {"constrained_pin_transition": 0.03, "related_pin_transition": 0.03}
ENERGY_POINT = {"input_transition_time": 0.08}


def interpolate(index, values, at):
    """Linear along one axis, extrapolated past its ends."""
    if len(index) == 1:
        return values[0]
    low = max(0, min(len(index) - 2, sum(1 for value in index if value <= at) - 1))
    share = (at - index[low]) / (index[low + 1] - index[low])
    return values[low] + share * (values[low + 1] - values[low])


def numbers(group, key):
    return [float(value) for value in group.get_array(key)[0]]


def lookup(library, table, point, where):
    """A table's value at point, by its template's variables and the table's or template's index."""
    name = str(plain(table.args[0])) if table.args else "scalar"
    templates = [group for kind in ("lu_table_template", "power_lut_template") for group in library.get_groups(kind)
                 if str(plain(group.args[0])) == name]
    values = table.get_array("values")
    if name == "scalar" or not templates:
        if len(values) == 1 and len(values[0]) == 1:
            return float(values[0][0])
        raise LibertyError(f"{where}: table template {name} is not in the library")
    template = templates[0]
    axes = []
    for number in (1, 2):
        variable = template.get_attributes(f"variable_{number}")
        if not variable:
            break
        variable = str(plain(variable[0]))
        if variable not in point:
            raise LibertyError(f"{where}: no point given for {variable}")
        source = table if table.get_attributes(f"index_{number}") else template
        axes.append((numbers(source, f"index_{number}"), point[variable]))
    rows = [[float(value) for value in row] for row in values]
    if len(axes) == 1:
        flat = rows[0] if len(rows) == 1 else [row[0] for row in rows]
        return interpolate(axes[0][0], flat, axes[0][1])
    column = [interpolate(axes[1][0], row, axes[1][1]) for row in rows]
    return interpolate(axes[0][0], column, axes[0][1])


def text(group, key):
    found = group.get_attributes(key)
    return None if not found else str(plain(found[0])).replace(" ", "")


def figures(library, cell_name):
    """The flip-flop's figures at the stated points, by name, in library units (ns, pF, pJ, pW)."""
    cell = [group for group in library.get_groups("cell") if str(plain(group.args[0])) == cell_name]
    if len(cell) != 1:
        raise LibertyError(f"the library has {len(cell)} cells {cell_name}, not one")
    cell = cell[0]
    pins = {str(plain(pin.args[0])): pin for pin in cell.get_groups("pin")}
    found = {}
    for timing in pins["Q"].get_groups("timing"):
        kind, related, when = text(timing, "timing_type"), text(timing, "related_pin"), text(timing, "when")
        for edge in ("rise", "fall"):
            for table in timing.get_groups(f"cell_{edge}"):
                label = f"{related} to Q {edge}" + (f" when {when}" if when else "")
                found[label] = lookup(library, table, DELAY_POINT, f"{cell_name} {label}")
    for pin_name in ("D", "RESET_B", "CLK"):
        pin = pins[pin_name]
        found[f"{pin_name} capacitance"] = float(plain(pin.get_attributes("capacitance")[0]))
        for timing in pin.get_groups("timing"):
            kind = text(timing, "timing_type")
            point = PULSE_POINT if kind == "min_pulse_width" else CONSTRAINT_POINT
            for edge in ("rise", "fall"):
                for table in timing.get_groups(f"{edge}_constraint"):
                    label = f"{kind} {pin_name} {edge}"
                    found[label] = lookup(library, table, point, f"{cell_name} {label}")
    for power in pins["CLK"].get_groups("internal_power"):
        when = text(power, "when") or ""
        terms = set(when.strip("()").replace("*", "&").split("&"))
        if {"D", "RESET_B", "Q"} <= terms:
            found["CLK idle energy, D = Q = 1"] = sum(
                lookup(library, table, ENERGY_POINT, f"{cell_name} CLK energy")
                for edge in ("rise", "fall") for table in power.get_groups(f"{edge}_power"))
    found["leakage"] = float(plain(cell.get_attributes("cell_leakage_power")[0]))
    found["area"] = float(plain(cell.get_attributes("area")[0]))
    return found


ROWS = (
    ("CLK to Q rise (ps)", "CLK to Q rise", 1e3), ("CLK to Q fall (ps)", "CLK to Q fall", 1e3),
    ("RESET_B to Q fall, CLK low (ps)", "RESET_B to Q fall when !CLK", 1e3),
    ("RESET_B to Q fall, CLK high (ps)", "RESET_B to Q fall when CLK", 1e3),
    ("RESET_B to Q fall (ps)", "RESET_B to Q fall", 1e3),
    ("setup, D rising (ps)", "setup_rising D rise", 1e3), ("setup, D falling (ps)", "setup_rising D fall", 1e3),
    ("hold, D rising (ps)", "hold_rising D rise", 1e3), ("hold, D falling (ps)", "hold_rising D fall", 1e3),
    ("recovery (ps)", "recovery_rising RESET_B rise", 1e3), ("removal (ps)", "removal_rising RESET_B rise", 1e3),
    ("CLK high pulse (ps)", "min_pulse_width CLK rise", 1e3), ("CLK low pulse (ps)", "min_pulse_width CLK fall", 1e3),
    ("RESET_B low pulse (ps)", "min_pulse_width RESET_B fall", 1e3),
    ("CLK rise plus fall with D = Q = 1, internal (fJ)", "CLK idle energy, D = Q = 1", 1e3),
    ("D capacitance (fF)", "D capacitance", 1e3), ("CLK capacitance (fF)", "CLK capacitance", 1e3),
    ("RESET_B capacitance (fF)", "RESET_B capacitance", 1e3), ("mean leakage (pW)", "leakage", 1.0),
    ("area (um2)", "area", 1.0),
)


def table(ours, kit):
    lines = ["| figure | DFFR_X1 | sg13g2_dfrbp_1 |", "| --- | --- | --- |"]
    for label, key, scale in ROWS:
        if key not in ours and key not in kit:
            continue
        cells = [f"{found[key] * scale:.4g}" if key in found else "-" for found in (ours, kit)]
        lines.append(f"| {label} | {cells[0]} | {cells[1]} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="typ_1p20V_25C")
    args = parser.parse_args(argv)
    ours_path = ROOT / "lib" / f"gravel_{args.corner}.lib"
    kit_path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_LIBERTY.format(corner=args.corner)
    try:
        ours = figures(parsed(ours_path), CELLS[0])
        kit = figures(parsed(kit_path), CELLS[1])
    except (LibertyError, KeyError, IndexError) as error:
        print(f"flop_table: {error}", file=sys.stderr)
        return 1
    print(f"{args.corner}: {ours_path.relative_to(ROOT)} beside {kit_path}")
    print(table(ours, kit))
    return 0


if __name__ == "__main__":
    sys.exit(main())
