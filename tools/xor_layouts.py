# Layout XOR of two folders
import argparse
import sys
from pathlib import Path

import klayout.db as kdb


class XorError(ValueError):
    pass


def read(path):
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise XorError(f"{path}: cannot be read as a layout: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise XorError(f"{path}: holds {len(tops)} top cells, not one")
    return layout, tops[0]


def layers(layout, top):
    """Every layer with shapes, flattened, by (layer, datatype)."""
    regions = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        region = kdb.Region(top.begin_shapes_rec(index))
        texts = kdb.Texts(top.begin_shapes_rec(index))
        if not region.is_empty() or not texts.is_empty():
            regions[(info.layer, info.datatype)] = (region, sorted(str(t) for t in texts.each()))
    return regions


def compare(before, after):
    """Differences of two GDS files: one line for each layer that differs, empty when equal."""
    layout_a, top_a = read(before)
    layout_b, top_b = read(after)
    if layout_a.dbu != layout_b.dbu:
        raise XorError(f"{after}: database unit {layout_b.dbu} differs from {layout_a.dbu}")
    if top_a.name != top_b.name:
        return [f"top cell {top_a.name} became {top_b.name}"]
    shapes_a, shapes_b = layers(layout_a, top_a), layers(layout_b, top_b)
    lines = []
    for key in sorted(set(shapes_a) | set(shapes_b)):
        empty = (kdb.Region(), [])
        region_a, texts_a = shapes_a.get(key, empty)
        region_b, texts_b = shapes_b.get(key, empty)
        xor = region_a ^ region_b
        if not xor.is_empty():
            lines.append(f"layer {key[0]}/{key[1]}: {xor.count()} polygons of XOR, "
                         f"{xor.area() * layout_a.dbu ** 2:.6f} um2")
        if texts_a != texts_b:
            lines.append(f"layer {key[0]}/{key[1]}: labels differ")
    return lines


def compare_folders(before, after):
    """Compare every GDS below `before` with the file of the same path below `after`."""
    before, after = Path(before), Path(after)
    names_a = {p.relative_to(before) for p in before.rglob("*.gds")}
    names_b = {p.relative_to(after) for p in after.rglob("*.gds")}
    if not names_a:
        raise XorError(f"{before}: holds no GDS")
    missing = sorted(names_a ^ names_b)
    if missing:
        raise XorError(f"GDS in only one folder: {', '.join(str(m) for m in missing)}")
    results = {}
    for name in sorted(names_a):
        results[name] = compare(before / name, after / name)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="XOR every layer of every GDS in two folders")
    parser.add_argument("before")
    parser.add_argument("after")
    args = parser.parse_args(argv)
    try:
        results = compare_folders(args.before, args.after)
    except XorError as error:
        print(f"error: {error}")
        return 2
    differ = 0
    for name, lines in results.items():
        print(f"{name}: {'no difference' if not lines else f'{len(lines)} layers differ'}")
        for line in lines:
            print(f"  {line}")
        differ += bool(lines)
    print(f"{len(results)} files compared, {differ} differ")
    return 1 if differ else 0


if __name__ == "__main__":
    sys.exit(main())
