# Cell library build
import argparse
import importlib
import sys
import time
from pathlib import Path

from gravel import ROOT
from gravel.cell import CellError, CellLayout
from gravel.geometry import new_layout
from gravel.rules import load_rules
from gravel.template import load_template

RECIPES = ["inv", "nand2", "aoi21", "dffr", "tap", "fill"]
BUILD = ROOT / "build"
WIDER = 2


def recipes():
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    return [importlib.import_module(f"cells.{name}") for name in RECIPES]


def recipe(name):
    for module in recipes():
        if module.NAME == name:
            return module
    raise KeyError(f"no recipe for cell {name}")


def draw_cell(module, rules=None, template=None, l=None, scale=1.0, layout=None, sites=None, track_shift=None):
    rules = rules or load_rules()
    template = template or load_template(rules=rules)
    layout = layout or new_layout()
    sites = sites or module.SITES
    if track_shift is None:
        track_shift = sites - module.SITES
    cell = CellLayout(layout, module.NAME, sites, rules, template, track_shift=track_shift)
    if l is None:
        module.draw(cell, scale=scale)
    else:
        module.draw(cell, l=l, scale=scale)
    return layout, cell


def draw_variant(module, l=None, scale=1.0, more=WIDER, rules=None, template=None):
    """A variant in the recipe's sites, or in up to `more` extra sites where it needs them.

    In a wider cell the pin tracks of the recipe move right by every extra site or by fewer.
    The energy study marks a variant wider than its recipe; the committed cells use draw_cell.
    """
    error = None
    for sites in range(module.SITES, module.SITES + more + 1):
        for shift in range(sites - module.SITES, -1, -1):
            try:
                return draw_cell(module, rules, template, l=l, scale=scale, sites=sites, track_shift=shift)
            except CellError as failure:
                error = failure
    raise CellError(f"{module.NAME} at L {l} and scale {scale:g} does not fit {module.SITES + more} sites: "
                    f"{error}")


def build(out=BUILD, names=None):
    from gravel import abutted
    from gravel.writers import cdl, lef, liberty, verilog

    rules = load_rules()
    template = load_template(rules=rules)
    out = Path(out)
    for folder in ("gds", "lef", "cdl", "verilog"):
        (out / folder).mkdir(parents=True, exist_ok=True)

    # Specify delays from the committed typical Liberty, so the model matches the library users get
    timing = liberty.cell_timing(verilog.TYPICAL_LIBERTY)
    liberty_name = verilog.TYPICAL_LIBERTY.relative_to(ROOT).as_posix()

    built = []
    for module in recipes():
        if names and module.NAME not in names:
            continue
        start = time.perf_counter()
        layout, cell = draw_cell(module, rules, template)
        layout.write(str(out / "gds" / f"{module.NAME}.gds"))
        (out / "lef" / f"{module.NAME}.lef").write_text(lef.macro(module, cell, template))
        (out / "cdl" / f"{module.NAME}.cdl").write_text(cdl.subcircuit(module))
        (out / "verilog" / f"{module.NAME}.v").write_text(verilog.model(module, timing.get(module.NAME), liberty_name))
        print(f"built {module.NAME:8s} {module.SITES} sites in {time.perf_counter() - start:.2f} s")
        built.append(module.NAME)
    (out / "lef" / "gravel_site.lef").write_text(lef.site(template))

    # Build the abutted rows that the tie benches extract
    abutted.build(out / "ties", rules, template)
    return built


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build the gravel cells and their views")
    parser.add_argument("--out", default=str(BUILD))
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    start = time.perf_counter()
    built = build(args.out, args.cells)
    print(f"built {len(built)} cells and their views in {time.perf_counter() - start:.2f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
