"""Draw the routed block to a PNG with KLayout, in the kit's layer colours:

    python flow/picture.py build/block/6_final.gds doc/gravel_block.png

Only the routing and cell layers from Metal1 up are shown, so the wires
stand out over the rows; the picture is for the README.
"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
LAYER_PROPERTIES = KIT / "libs.tech/klayout/tech/sg13g2.lyp"

# Kit layer numbers (layer, datatype) that the picture shows: Metal1 to Metal5, Via1 to Via4
SHOWN = {(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (19, 0), (29, 0), (49, 0), (66, 0)}
PIXELS = 900


def draw(gds_path, png_path):
    if not Path(gds_path).is_file():
        raise FileNotFoundError(f"{gds_path}: missing")
    view = lay.LayoutView()
    view.load_layout(str(gds_path), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    layout = view.cellview(0).layout()
    for node in view.each_layer():
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        node.visible = info is not None and (info.layer, info.datatype) in SHOWN
    view.zoom_fit()
    Path(png_path).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png_path), PIXELS, PIXELS)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python flow/picture.py GDS PNG", file=sys.stderr)
        return 2
    draw(argv[0], argv[1])
    print(f"picture: {argv[1]}, {Path(argv[1]).stat().st_size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
