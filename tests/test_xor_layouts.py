# Layout XOR tool
import klayout.db as kdb
import pytest

from gravel.library import draw_cell, recipe
from tools import xor_layouts


def write_inv(folder, change=None):
    """INV_X1 drawn into folder/gds, with `change` applied to its layout first."""
    layout, cell = draw_cell(recipe("INV_X1"))
    if change:
        change(layout, cell.cell)
    (folder / "gds").mkdir(parents=True, exist_ok=True)
    layout.write(str(folder / "gds" / "INV_X1.gds"))


def move_first_metal1(layout, cell):
    shapes = cell.shapes(layout.layer(8, 0))
    first = next(iter(shapes.each()))
    shapes.replace(first, first.box.moved(1, 0))


def run(before, after, capsys):
    code = xor_layouts.main([str(before), str(after)])
    output = capsys.readouterr().out
    print(output)
    return code, output


def test_equal_layouts_give_no_difference(tmp_path, capsys):
    write_inv(tmp_path / "a")
    write_inv(tmp_path / "b")
    code, output = run(tmp_path / "a", tmp_path / "b", capsys)
    assert code == 0
    assert "1 files compared, 0 differ" in output


def test_a_shape_moved_by_one_database_unit_differs(tmp_path, capsys):
    write_inv(tmp_path / "a")
    write_inv(tmp_path / "b", move_first_metal1)
    code, output = run(tmp_path / "a", tmp_path / "b", capsys)
    assert code == 1
    assert "layer 8/0" in output


def test_a_changed_label_differs(tmp_path, capsys):
    def rename(layout, cell):
        shapes = cell.shapes(layout.layer(8, 25))
        first = next(iter(shapes.each()))
        shapes.replace(first, kdb.Text("Z", first.text.trans))

    write_inv(tmp_path / "a")
    write_inv(tmp_path / "b", rename)
    code, output = run(tmp_path / "a", tmp_path / "b", capsys)
    assert code == 1
    assert "layer 8/25: labels differ" in output


def test_a_layer_only_in_the_second_layout_differs(tmp_path, capsys):
    def add(layout, cell):
        cell.shapes(layout.layer(10, 0)).insert(kdb.Box(0, 0, 100, 100))

    write_inv(tmp_path / "a")
    write_inv(tmp_path / "b", add)
    code, output = run(tmp_path / "b", tmp_path / "a", capsys)
    assert code == 1
    assert "layer 10/0" in output


def test_a_file_missing_from_one_folder_fails(tmp_path, capsys):
    write_inv(tmp_path / "a")
    (tmp_path / "b").mkdir()
    code, output = run(tmp_path / "a", tmp_path / "b", capsys)
    assert code == 2
    assert "GDS in only one folder: gds/INV_X1.gds" in output


def test_an_empty_folder_fails(tmp_path, capsys):
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    code, output = run(tmp_path / "a", tmp_path / "b", capsys)
    assert code == 2
    assert "holds no GDS" in output


def test_a_garbled_file_fails(tmp_path, capsys):
    write_inv(tmp_path / "a")
    (tmp_path / "b" / "gds").mkdir(parents=True)
    (tmp_path / "b" / "gds" / "INV_X1.gds").write_bytes(b"not a layout")
    with pytest.raises(xor_layouts.XorError, match="cannot be read"):
        xor_layouts.compare(tmp_path / "a" / "gds" / "INV_X1.gds", tmp_path / "b" / "gds" / "INV_X1.gds")
    code, output = run(tmp_path / "a", tmp_path / "b", capsys)
    assert code == 2
