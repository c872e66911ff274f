"""Stream the routed block to GDS with KLayout; run from the project's root:

    python flow/stream.py build/block/6_final.def build/block/6_final.gds

The DEF's wires, vias, special nets and pins come through KLayout's LEF/DEF
reader with the kit's technology LEF and the kit's layer map (sg13g2.map), so
every shape lands on the kit's GDS layer numbers. The cells come from the
library's own GDS in build/gds: no cell is drawn from its LEF, and a master
without a GDS stops the stream.
"""

import os
import sys
from pathlib import Path

import klayout.db as db

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
TECH_LEF = KIT / "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
LAYER_MAP = KIT / "libs.tech/klayout/tech/sg13g2.map"
NEVER_FROM_LEF = 2
VIA_PREFIX = "VIA_"


class StreamError(RuntimeError):
    """A stream that cannot place every master from its own GDS; KLayout raises RuntimeError too."""
    pass


def library_cells(gds_folder):
    """One layout holding every library cell, read from its own GDS file."""
    cells = db.Layout()
    files = sorted(Path(gds_folder).glob("*.gds"))
    if not files:
        raise StreamError(f"{gds_folder}: no cell GDS")
    for path in files:
        cells.read(str(path))
    return cells


def reader_options(lef_folder, cells):
    config = db.LEFDEFReaderConfiguration()
    config.map_file = str(LAYER_MAP)
    site = Path(lef_folder) / "gravel_site.lef"
    cell_lefs = sorted(p for p in Path(lef_folder).glob("*.lef") if p != site)
    config.lef_files = [str(Path(p).resolve()) for p in [TECH_LEF, site] + cell_lefs]
    config.read_lef_with_def = False
    config.macro_resolution_mode = NEVER_FROM_LEF
    config.macro_layouts = [cells]
    config.produce_pins = True
    config.produce_labels = True
    config.produce_via_geometry = True
    config.via_cellname_prefix = VIA_PREFIX
    config.produce_routing = True
    config.produce_special_routing = True
    options = db.LoadLayoutOptions()
    options.lefdef_config = config
    return options


def stream(def_path, gds_path, gds_folder="build/gds", lef_folder="lef"):
    for path in (TECH_LEF, LAYER_MAP, def_path):
        if not Path(path).is_file():
            raise StreamError(f"{path}: missing")
    cells = library_cells(gds_folder)
    layout = db.Layout()
    layout.read(str(def_path), reader_options(lef_folder, cells))

    tops = layout.top_cells()
    if len(tops) != 1:
        raise StreamError(f"{def_path}: {len(tops)} top cells, not one")
    top = tops[0]

    # Every placed master must be the library's GDS cell; the rest are the DEF's vias
    for index in top.each_child_cell():
        child = layout.cell(index)
        source = cells.cell(child.name)
        if source is None:
            if child.name.startswith(VIA_PREFIX):
                continue
            raise StreamError(f"{def_path}: master {child.name} has no GDS in {gds_folder}")
        if child.bbox() != source.bbox():
            raise StreamError(f"master {child.name}: box {child.bbox()} is not its GDS box {source.bbox()}")

    Path(gds_path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds_path))
    return top.name


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python flow/stream.py DEF GDS", file=sys.stderr)
        return 2
    try:
        name = stream(argv[0], argv[1])
    except RuntimeError as error:
        print(f"stream: {error}", file=sys.stderr)
        return 1
    print(f"stream: {argv[1]} holds {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
