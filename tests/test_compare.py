import os

import pytest

from ifripple.char.compare import figures, interpolate, read_cell
from ifripple.char.liberty import LibertyError

CASE = os.path.join(os.path.dirname(__file__), "cases", "char", "two_arcs.lib")
SLEWS, LOADS, ROWS = [0.1, 0.2], [0.01, 0.02], [[0.1, 0.2], [0.3, 0.4]]


def test_interpolation_at_a_grid_point_is_the_entry():
    assert interpolate(SLEWS, LOADS, ROWS, 0.2, 0.01) == pytest.approx(0.3)


def test_interpolation_between_points_is_bilinear():
    assert interpolate(SLEWS, LOADS, ROWS, 0.15, 0.015) == pytest.approx(0.25)
    assert interpolate(SLEWS, LOADS, ROWS, 0.1, 0.015) == pytest.approx(0.15)


def test_interpolation_just_past_the_table_fails():
    with pytest.raises(LibertyError, match="outside"):
        interpolate(SLEWS, LOADS, ROWS, 0.2001, 0.01)
    with pytest.raises(LibertyError, match="outside"):
        interpolate(SLEWS, LOADS, ROWS, 0.1, 0.0099)


def test_worst_arc_in_either_order():
    _, arcs = read_cell(CASE, "two")
    # at the first slew and load A gives 0.10 and B 0.15; at the last A gives 0.40
    assert figures(arcs, 0.1, 0.01)["cell_rise"] == pytest.approx(0.15)
    assert figures(list(reversed(arcs)), 0.1, 0.01)["cell_rise"] == pytest.approx(0.15)
    assert figures(arcs, 0.2, 0.02)["cell_rise"] == pytest.approx(0.40)
    assert figures(list(reversed(arcs)), 0.2, 0.02)["cell_rise"] == pytest.approx(0.40)


def test_cycle_energy_is_rise_plus_fall_of_one_arc():
    _, arcs = read_cell(CASE, "two")
    assert figures(arcs, 0.1, 0.01)["cycle_energy"] == pytest.approx(0.012)


def test_missing_cell_fails():
    with pytest.raises(LibertyError, match="no cell"):
        read_cell(CASE, "nokit_cell")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "table.lib"
    path.write_text(open(CASE).read().replace("0.30, 0.40", "0.30, x"))
    with pytest.raises(LibertyError, match="garbled numbers"):
        read_cell(str(path), "two")


def test_short_table_fails(tmp_path):
    path = tmp_path / "short.lib"
    path.write_text(open(CASE).read().replace(', \\\n                    "0.30, 0.40"', ""))
    with pytest.raises(LibertyError, match="rows"):
        read_cell(str(path), "two")
