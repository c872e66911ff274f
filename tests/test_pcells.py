# GRAVEL PCell tests
import json
import re
import shutil
import subprocess

import klayout.db as kdb
import pytest

from conftest import ROOT
from gravel.cell import CellError
from gravel.device import DeviceError, build_device
from gravel.geometry import LAYERS, Drawing, new_layout
from gravel.library import recipes
from gravel.pcells import NAME, register
from gravel.rules import load_rules

SCRIPT = """
import json
import sys

sys.path.insert(0, root + "/src")

import pya
from gravel.pcells import NAME, register

library = register()
layout = pya.Layout()
variants = [(name, {}) for name in library.layout().pcell_names()] + [
    ("nmos", {"w": 0.64, "l": 0.2, "ng": 2}),
    ("pmos", {"w": 1.0, "ng": 3}),
    ("stack", {"kind": "nmos", "w": 0.42, "order": "VSS A - B Y"}),
    ("INV_X1", {"scale": 1.2}),
    ("INV_X1", {"l": 0.2}),
    ("AOI21_X1", {"l": 0.3}),
    ("NAND2_X1", {"scale": 0.49}),
]
for name, parameters in variants:
    cell = layout.create_cell(name, NAME, parameters)
    counts = {}
    for index in layout.layer_indexes():
        count = cell.shapes(index).size()
        if count:
            info = layout.get_info(index)
            counts[f"{info.layer}/{info.datatype}"] = count
    print("pcell", json.dumps({"name": name, "parameters": parameters,
                               "bbox": str(cell.dbbox()), "shapes": counts}), flush=True)
"""


def instantiate(name, parameters=None):
    layout = new_layout()
    register()
    return layout, layout.create_cell(name, NAME, parameters or {})


def region(layout, cell, name):
    return kdb.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name])))


def test_every_pcell_builds_inside_klayout(tmp_path):
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH"

    # Run the script in KLayout's own Python
    script = tmp_path / "pcells.py"
    script.write_text(SCRIPT)
    print(f"running {klayout} -zz -r {script}")
    result = subprocess.run([klayout, "-zz", "-r", str(script), "-rd", f"root={ROOT}"],
                            capture_output=True, text=True, timeout=300)
    print(result.stdout, result.stderr)
    assert result.returncode == 0, result.stderr

    # Check every variant drew shapes
    built = [json.loads(line[len("pcell "):]) for line in result.stdout.splitlines() if line.startswith("pcell ")]
    expected = {"nmos", "pmos", "stack"} | {module.NAME for module in recipes()}
    assert {variant["name"] for variant in built} == expected
    assert len(built) == len(expected) + 7
    for variant in built:
        print(f"{variant['name']} {variant['parameters']}: {sum(variant['shapes'].values())} shapes "
              f"in {variant['bbox']}")
        assert variant["shapes"], f"{variant['name']} {variant['parameters']} drew nothing"
    assert "ERROR" not in result.stderr


def test_nmos_pcell_matches_build_device():
    layout, cell = instantiate("nmos")

    # Draw the same device directly
    direct = new_layout()
    reference = direct.create_cell("nmos")
    build_device(Drawing(direct, reference), load_rules(), "nmos", 0.15, 0.13, 1)

    for name in ("Activ", "GatPoly", "Cont", "Metal1"):
        ours = region(layout, cell, name)
        theirs = region(direct, reference, name)
        print(f"nmos {name}: {ours.count()} PCell shapes, {theirs.count()} direct shapes")
        assert not theirs.is_empty()
        assert (ours ^ theirs).is_empty(), f"nmos PCell differs from build_device on {name}"


def drawn_layers(layout, cell):
    return {name for name in LAYERS if not region(layout, cell, name).is_empty()}


@pytest.mark.parametrize("kind", ["pmos", "nmos"])
@pytest.mark.parametrize("w, l", [(0.15, 0.13), (0.16, 0.13), (0.3, 0.13), (0.5, 0.2), (1.0, 0.13)])
def test_one_device_stack_matches_the_device_on_every_shared_layer(kind, w, l):
    stack_layout, stack_cell = instantiate("stack", {"kind": kind, "w": w, "l": l, "order": "S G D"})
    device_layout, device_cell = instantiate(kind, {"w": w, "l": l, "ng": 1})

    # Compare every layer that both draw
    shared = drawn_layers(stack_layout, stack_cell) & drawn_layers(device_layout, device_cell)
    print(f"{kind} W {w} L {l}: shared layers {', '.join(sorted(shared))}")
    wells = {"pSD", "NWell"} if kind == "pmos" else set()
    assert shared == {"Activ", "GatPoly", "Cont", "Metal1"} | wells
    assert drawn_layers(stack_layout, stack_cell) == shared
    for name in sorted(shared):
        difference = region(stack_layout, stack_cell, name) ^ region(device_layout, device_cell, name)
        assert difference.is_empty(), f"{kind} stack differs from the {kind} device on {name}: {difference}"


def test_pmos_stack_of_two_gates_sits_in_its_implant_and_well():
    rules = load_rules()
    layout, cell = instantiate("stack", {"kind": "pmos", "w": 0.64, "order": "VDD A - B Y"})
    activ = region(layout, cell, "Activ")
    for name, enclosure in (("pSD", rules.psd_over_pactiv), ("NWell", rules.nwell_over_pactiv)):
        grown = activ.sized(round(enclosure / layout.dbu))
        print(f"{name}: {region(layout, cell, name).bbox()} over Activ {activ.bbox()}")
        assert (grown - region(layout, cell, name)).is_empty(), f"{name} encloses Activ by less than {enclosure}"


@pytest.mark.parametrize("name, parameters, value", [
    ("stack", {"kind": "xmos"}, "'xmos'"),
    ("nmos", {"w": 0.1}, "W 0.1 um"),
    ("pmos", {"w": 0.35, "ng": 4}, "W 0.35 um with ng 4 gives a finger width of 0.085 um"),
    ("stack", {"order": "VSS A -"}, "'VSS A -'"),
])
def test_bad_parameter_names_the_value(name, parameters, value):
    # Call produce directly, because KLayout logs a produce error and leaves the cell empty
    declaration = register().layout().pcell_declaration(name)
    values = [parameters.get(item.name, item.default) for item in declaration.get_parameters()]
    layout = new_layout()
    with pytest.raises(DeviceError, match=re.escape(value)) as error:
        declaration.produce(layout, [], values, layout.create_cell("scratch"))
    print(f"{name} {parameters}: {error.value}")

    # Check the library variant draws nothing but KLayout's error text
    layout, cell = instantiate(name, parameters)
    errors = [shape.text_string for shape in cell.shapes(layout.error_layer()).each()]
    print(f"{name} {parameters}: error layer holds {errors}")
    assert all(cell.shapes(index).is_empty() for index in layout.layer_indexes())
    assert any(value in text for text in errors)


def test_recipe_pcell_refuses_a_variant_that_fits_no_width():
    # KLayout logs a produce error and leaves the cell empty, so call produce directly
    declaration = register().layout().pcell_declaration("AOI21_X1")
    values = [{"scale": 1.2}.get(item.name, item.default) for item in declaration.get_parameters()]
    layout = new_layout()
    with pytest.raises(CellError, match="no room for a wire beside the pmos straps"):
        declaration.produce(layout, [], values, layout.create_cell("scratch"))
