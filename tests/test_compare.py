import os

import pytest

from ifripple.char.compare import figures, interpolate, main, read_cell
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


# the command: a table or an error, never part of a table

def our_library(folder):
    """The two-arc case under the name of our tt Liberty."""
    path = folder / "ifripple__tt_025C_1v80.lib"
    path.write_text(open(CASE).read())
    return str(folder)


def test_table_of_our_cell(tmp_path, capsys):
    assert main(["--lib", our_library(tmp_path), "--slew", "0.1", "--load", "0.01", "two"]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0] == "tt, input slew 100 ps, load 10 fF"
    assert out[-1] == "| two | 5.00 | 150.0 | – | – | – | 12.0 |"


def test_kit_cell_without_pdk_root_names_the_variable(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert main(["--lib", our_library(tmp_path), "two", "sky130_fd_sc_hd__inv_1"]) == 1
    captured = capsys.readouterr()
    assert "PDK_ROOT is unset" in captured.err and "set PDK_ROOT" in captured.err
    assert captured.out == ""


def test_kit_cell_with_an_empty_pdk_root_names_the_variable(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", "")
    assert main(["--lib", our_library(tmp_path), "sky130_fd_sc_hd__inv_1"]) == 1
    captured = capsys.readouterr()
    assert "PDK_ROOT is unset" in captured.err
    assert captured.out == ""


def test_our_cells_need_no_pdk_root(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert main(["--lib", our_library(tmp_path), "--slew", "0.1", "--load", "0.01", "two"]) == 0


def test_kit_under_a_wrong_pdk_root_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert main(["--lib", our_library(tmp_path), "sky130_fd_sc_hd__inv_1"]) == 1
    captured = capsys.readouterr()
    assert "no such file; set PDK_ROOT" in captured.err
    assert captured.out == ""


def test_kit_cell_from_the_installed_kit(capsys):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must name the installed kit"
    assert main(["sky130_fd_sc_hd__inv_1"]) == 0
    row = capsys.readouterr().out.splitlines()[-1]
    assert row.startswith("| sky130_fd_sc_hd__inv_1 | 3.75 | ")
    assert "–" not in row


def test_missing_liberty_of_ours_names_make_lib(tmp_path, capsys):
    assert main(["--lib", str(tmp_path), "two"]) == 1
    captured = capsys.readouterr()
    assert "make lib" in captured.err
    assert captured.out == ""


def test_failure_after_a_good_cell_prints_no_table(tmp_path, capsys):
    assert main(["--lib", our_library(tmp_path), "--slew", "0.1", "--load", "0.01", "two", "nokit_cell"]) == 1
    captured = capsys.readouterr()
    assert "no cell nokit_cell" in captured.err
    assert captured.out == ""


@pytest.mark.parametrize("slew, load, words", [(0.2001, 0.01, "input slew: 0.2001"), (0.1, 0.0201, "load: 0.0201")])
def test_point_just_past_the_tables_names_the_options(tmp_path, capsys, slew, load, words):
    assert main(["--lib", our_library(tmp_path), "--slew", str(slew), "--load", str(load), "two"]) == 1
    captured = capsys.readouterr()
    assert words in captured.err and "give a --slew and --load inside every table" in captured.err
    assert captured.out == ""
