# Tests of tools/flop_table.py, which reads the flip-flop's figures beside the kit cell's
import importlib.util

import pytest

from conftest import ROOT
from gravel.writers import liberty

spec = importlib.util.spec_from_file_location("flop_table", ROOT / "tools" / "flop_table.py")
flop_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flop_table)
TYPICAL = ROOT / "lib" / "gravel_typ_1p20V_25C.lib"


@pytest.mark.parametrize("at, expected", [(0.5, 15.0), (1.0, 20.0), (3.0, 40.0), (-1.0, 0.0), (5.0, 60.0)])
def test_interpolation_is_linear_and_extrapolates_past_both_ends(at, expected):
    assert flop_table.interpolate([0.0, 1.0, 2.0], [10.0, 20.0, 30.0], at) == pytest.approx(expected)


def test_a_grid_point_reads_the_table_entry():
    library = liberty.parsed(TYPICAL)
    clock_to_q = [arc for arc in liberty.cell_timing(TYPICAL)["DFFR_X1"] if arc.get("timing_type") == "rising_edge"]
    saved = dict(flop_table.DELAY_POINT)
    try:
        flop_table.DELAY_POINT.update(input_net_transition=0.2, total_output_net_capacitance=0.0135)
        found = flop_table.figures(library, "DFFR_X1")
    finally:
        flop_table.DELAY_POINT.clear()
        flop_table.DELAY_POINT.update(saved)
    assert found["CLK to Q rise"] == pytest.approx(clock_to_q[0]["tables"]["cell_rise"][3][3], rel=1e-9, abs=0)
    assert found["CLK to Q fall"] == pytest.approx(clock_to_q[0]["tables"]["cell_fall"][3][3], rel=1e-9, abs=0)


def test_a_missing_cell_fails():
    with pytest.raises(liberty.LibertyError, match="0 cells NOCELL"):
        flop_table.figures(liberty.parsed(TYPICAL), "NOCELL")


def test_missing_liberty_fails(capsys):
    assert flop_table.main(["--corner", "nokit_corner"]) == 1
    assert "cannot be read" in capsys.readouterr().err
