# Kit PCell against a gravel device
# Run as: klayout -zz -r tests/kit/xor_kit_device.py -rd ours=FILE -rd kind=nmos -rd w=0.15 -rd l=0.13
# with KLAYOUT_PATH set to the kit's klayout folder. Prints one line per layer and exits 1 on a difference.
import sys

import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
if pya.Library.library_by_name("SG13_dev") is None:
    print("xor: the kit's SG13_dev library is not loaded; is KLAYOUT_PATH set?")
    sys.exit(2)
kit = layout.create_cell(kind, "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "ng": "1"})
if kit is None:
    print(f"xor: the kit has no {kind} PCell")
    sys.exit(2)

theirs = pya.Layout()
theirs.read(ours)
gravel = theirs.top_cell()

# Compare every layer the kit draws, TEXT aside
failed = False
compared = 0
for index in layout.layer_indexes():
    info = layout.get_info(index)
    if (info.layer, info.datatype) == (63, 0):
        continue
    kit_region = pya.Region(kit.begin_shapes_rec(index))
    if kit_region.is_empty():
        continue
    other = theirs.find_layer(info.layer, info.datatype)
    our_region = pya.Region() if other is None else pya.Region(gravel.begin_shapes_rec(other))
    difference = kit_region ^ our_region
    compared += 1
    status = "clean" if difference.is_empty() else f"{difference.count()} differences"
    print(f"xor {kind} {info.layer}/{info.datatype}: {status}")
    failed = failed or not difference.is_empty()

# Layers that only the gravel device draws
for index in theirs.layer_indexes():
    info = theirs.get_info(index)
    if layout.find_layer(info.layer, info.datatype) is None and not pya.Region(gravel.begin_shapes_rec(index)).is_empty():
        print(f"xor {kind} {info.layer}/{info.datatype}: drawn by gravel only")
        failed = True

if compared == 0:
    print("xor: the kit cell drew nothing")
    sys.exit(2)
sys.exit(1 if failed else 0)
