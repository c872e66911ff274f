# Abutted rows for the tie benches (src/gravel/abutted.py)
import klayout.db as kdb
import pytest

from gravel import abutted
from gravel.abutted import RowError
from gravel.geometry import LAYERS
from gravel.library import draw_cell, recipe
from gravel.writers import cdl

NAME = "TAP_INV_X1_FILL1"


def shapes(layout, top, name):
    return kdb.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()


def labels(layout, top):
    found = set()
    for shape in top.shapes(layout.layer(*LAYERS["Metal1.text"])).each():
        if shape.is_text():
            found.add(shape.text.string)
    return found


def test_row_is_its_members_side_by_side_in_one_flat_cell():
    layout, top, width = abutted.draw(NAME)
    print(f"{NAME}: {width} um, cells {[cell.name for cell in layout.each_cell()]}")
    assert width == pytest.approx(1.44 + 1.44 + 0.48)
    assert [cell.name for cell in layout.each_cell()] == [NAME]
    boundary = shapes(layout, top, "prBoundary")
    assert boundary.count() == 1
    assert boundary.bbox() == kdb.Box(0, 0, 3360, 3360)


def test_row_keeps_every_members_shapes_in_place():
    layout, top, _ = abutted.draw(NAME)
    for name, x in (("TAP", 0), ("INV_X1", 1440), ("FILL1", 2880)):
        single, cell = draw_cell(recipe(name))
        for layer in ("Activ", "Cont", "Metal1", "pSD", "NWell"):
            alone = kdb.Region(cell.cell.begin_shapes_rec(single.layer(*LAYERS[layer]))).moved(x, 0)
            assert (alone - shapes(layout, top, layer)).is_empty(), f"{name} {layer}"


def test_row_labels_every_port_in_the_top_cell():
    layout, top, _ = abutted.draw(NAME)
    assert labels(layout, top) == {"A", "Y", "VDD", "VSS"}


def test_schematic_holds_the_neighbours_devices_on_its_ports():
    text = abutted.schematic(NAME)
    print(text)
    lines = text.splitlines()
    assert lines[1] == f".SUBCKT {NAME} A Y VDD VSS"
    inverter = [line for line in cdl.subcircuit(recipe("INV_X1")).splitlines() if line.startswith("M")]
    assert [line for line in lines if line.startswith("M")] == inverter
    assert lines[-1] == ".ENDS"


def test_build_writes_layout_and_schematic(tmp_path):
    assert abutted.build(tmp_path) == [NAME]
    assert (tmp_path / f"{NAME}.gds").stat().st_size > 0
    assert (tmp_path / f"{NAME}.cdl").read_text() == abutted.schematic(NAME)


def test_unknown_row_is_refused():
    with pytest.raises(RowError, match="no abutted row named TAP_NAND2_X1"):
        abutted.draw("TAP_NAND2_X1")


def test_unknown_member_is_refused(monkeypatch):
    monkeypatch.setitem(abutted.ROWS, "TAP_NOR2_X1", ["TAP", "NOR2_X1"])
    with pytest.raises(RowError, match="no recipe for cell NOR2_X1"):
        abutted.draw("TAP_NOR2_X1")


def test_shared_signal_pin_is_refused(monkeypatch):
    monkeypatch.setitem(abutted.ROWS, "INV_X1_TAP_INV_X1", ["INV_X1", "TAP", "INV_X1"])
    with pytest.raises(RowError, match="pin A is on both INV_X1 and INV_X1"):
        abutted.schematic("INV_X1_TAP_INV_X1")


def test_shared_device_name_is_refused(monkeypatch):
    monkeypatch.setitem(abutted.ROWS, "INV_X1_TWICE", ["INV_X1", "INV_X1"])
    monkeypatch.setattr(abutted, "members", lambda name: [recipe("INV_X1"), recipe("INV_X1")])
    with pytest.raises(RowError, match="device MN is in both INV_X1 and INV_X1"):
        abutted.schematic("INV_X1_TWICE")
