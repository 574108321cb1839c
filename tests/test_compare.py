import os
import re

import pytest

from ifripple.char import compare
from ifripple.char.compare import figures, interpolate, main, pair, read_cell, read_leakage, read_pins, side
from ifripple.char.kit import PAIRS, kit_liberty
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


# energy groups and pins

def test_cycle_energy_is_the_largest_group_in_either_order():
    _, arcs = read_cell(CASE, "whens")
    # rise plus fall of one group: 0.012 under B, 0.005 under !B; never the sum of both groups
    assert figures(arcs, 0.1, 0.01)["cycle_energy"] == pytest.approx(0.012)
    assert figures(list(reversed(arcs)), 0.1, 0.01)["cycle_energy"] == pytest.approx(0.012)


def test_figures_only_from_the_pins_asked_for():
    _, arcs = read_cell(CASE, "two")
    assert figures(arcs, 0.2, 0.02, inputs=["B"], outputs=["Y"])["cell_rise"] == pytest.approx(0.15)
    assert figures(arcs, 0.2, 0.02, inputs=["A"], outputs=["Y"])["cell_rise"] == pytest.approx(0.40)
    assert figures(arcs, 0.2, 0.02, inputs=["A"], outputs=["X"]) == {}


def test_input_capacitance_is_the_largest_in_either_order():
    for pins in (["A", "B", "Y"], ["B", "A", "Y"]):
        figures_of, _ = side(CASE, "whens", pins, 0.1, 0.01)
        assert figures_of["capacitance"] == pytest.approx(0.002)


def test_leakage_is_the_mean_of_the_states():
    assert read_leakage(OURS, "ifr_buf_1") == pytest.approx(0.35)
    assert read_leakage(KIT, "sky130_fd_sc_hd__buf_1") == pytest.approx(0.2)


def test_leakage_without_states_is_the_cell_figure():
    assert read_leakage(KIT, "sky130_fd_sc_hd__conb_1") == pytest.approx(0.0032)


def test_garbled_leakage_fails(tmp_path):
    path = tmp_path / "ours.lib"
    path.write_text(open(OURS).read().replace("value : 0.5;", "value : 0.5x;"))
    with pytest.raises(LibertyError, match="garbled leakage"):
        read_leakage(str(path), "ifr_buf_1")


def test_no_leakage_fails(tmp_path):
    path = tmp_path / "kit.lib"
    path.write_text(open(KIT).read().replace("cell_leakage_power : 0.0032;", ""))
    with pytest.raises(LibertyError, match="no leakage"):
        read_leakage(str(path), "sky130_fd_sc_hd__conb_1")


# our cell beside its kit cell

OURS = os.path.join(os.path.dirname(__file__), "cases", "char", "pair_ours.lib")
KIT = os.path.join(os.path.dirname(__file__), "cases", "char", "pair_kit.lib")


def test_pair_by_hand():
    """Three times the kit's 5 fF is 15 fF, a quarter of the way from 10 to 30 fF, and 150 ps is half
    way from 100 to 200 ps; our Y is the kit's X."""
    kit, load, ours, theirs = pair("ifr_buf_1", OURS, KIT, KIT, 0.15, 3.0)
    assert kit == "sky130_fd_sc_hd__buf_1"
    assert load == pytest.approx(0.015)

    def by_hand(row_low, row_high):
        low = row_low[0] + (row_low[1] - row_low[0]) * 0.25
        high = row_high[0] + (row_high[1] - row_high[0]) * 0.25
        return low + (high - low) * 0.5

    assert ours["cell_rise"] == pytest.approx(by_hand([0.10, 0.20], [0.30, 0.40]))        # 0.225
    assert ours["cell_fall"] == pytest.approx(by_hand([0.05, 0.15], [0.25, 0.35]))        # 0.175
    assert ours["rise_transition"] == pytest.approx(by_hand([0.02, 0.06], [0.04, 0.08]))  # 0.045
    assert ours["fall_transition"] == pytest.approx(by_hand([0.01, 0.05], [0.03, 0.07]))  # 0.035
    assert ours["cycle_energy"] == pytest.approx(by_hand([0.010, 0.020], [0.030, 0.040])
                                                 + by_hand([0.002, 0.004], [0.006, 0.008]))
    assert theirs["cycle_energy"] == pytest.approx(0.0225 - 0.0125)
    assert (ours["capacitance"], theirs["capacitance"]) == (pytest.approx(0.003), pytest.approx(0.005))
    assert (ours["area"], theirs["area"]) == (9.0, 4.0)
    assert (theirs["cell_rise"], theirs["cell_fall"]) == (pytest.approx(0.20), pytest.approx(0.10))
    assert (theirs["rise_transition"], theirs["fall_transition"]) == (pytest.approx(0.04), pytest.approx(0.05))


def test_kit_inverter_by_hand():
    """The installed kit's inv_1 at tt, 150 ps into four times its 2.302 fF, from its 7 x 7 tables:
    the entries at slews 0.122474 and 0.282311 ns and loads 3.56533 and 9.52062 fF."""
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must name the installed kit"
    path = kit_liberty("tt_025C_1v80")
    load = 4 * read_pins(path, "sky130_fd_sc_hd__inv_1")["A"]["capacitance"]
    assert load == pytest.approx(4 * 0.002302)
    kit, _ = side(path, "sky130_fd_sc_hd__inv_1", ["A", "Y"], 0.15, load)
    u = (0.15 - 0.122474) / (0.282311 - 0.122474)
    v = (load - 0.00356533) / (0.00952062 - 0.00356533)

    def by_hand(a, b, c, d):
        return (a + (b - a) * v) * (1 - u) + (c + (d - c) * v) * u

    assert kit["cell_rise"] == pytest.approx(by_hand(0.0847049, 0.1211221, 0.1281064, 0.1863159), rel=1e-4)
    assert kit["cell_rise"] == pytest.approx(0.1302, abs=1e-4)
    assert kit["cell_fall"] == pytest.approx(by_hand(0.0579953, 0.0872580, 0.0803595, 0.1251743), rel=1e-4)
    rise = by_hand(0.0124018, 0.0220691, 0.0126015, 0.0221454)
    fall = by_hand(-0.0073060, -0.0167240, -0.0072092, -0.0167699)
    assert kit["cycle_energy"] == pytest.approx(rise + fall, rel=1e-3)
    assert kit["leakage"] == pytest.approx((0.0104575 + 0.0001958) / 2)
    assert kit["capacitance"] == pytest.approx(0.002302)


def test_pair_just_past_our_table_fails():
    # 6 times 5 fF is our last load, 30 fF
    pair("ifr_buf_1", OURS, KIT, KIT, 0.15, 6.0)
    with pytest.raises(LibertyError, match="outside"):
        pair("ifr_buf_1", OURS, KIT, KIT, 0.15, 6.001)


def test_tie_has_area_and_leakage_alone():
    _, load, ours, theirs = pair("ifr_tie", OURS, KIT, KIT, 0.15, 4.0)
    assert load is None
    assert ours == {"area": 7.0, "leakage": 0.0}
    assert theirs == {"area": 3.75, "leakage": pytest.approx(0.0032)}


def test_unpaired_cell_fails():
    with pytest.raises(LibertyError, match="no kit cell is paired with ifr_cdone"):
        pair("ifr_cdone", OURS, KIT, KIT, 0.15, 4.0)


def test_kit_cell_without_the_mapped_pin_fails(monkeypatch):
    monkeypatch.setitem(PAIRS, "ifr_buf_1", ("sky130_fd_sc_hd__buf_1", {"A": "A", "Y": "Y"}))
    with pytest.raises(LibertyError, match="sky130_fd_sc_hd__buf_1 has no pin Y"):
        pair("ifr_buf_1", OURS, KIT, KIT, 0.15, 4.0)


def test_pins_of_other_directions_fail(monkeypatch):
    monkeypatch.setitem(PAIRS, "ifr_buf_1", ("sky130_fd_sc_hd__buf_1", {"A": "X", "Y": "A"}))
    with pytest.raises(LibertyError, match="is an input"):
        pair("ifr_buf_1", OURS, KIT, KIT, 0.15, 4.0)


def without(kind, source, path):
    """The case with every table of one kind, or every internal_power group, left out."""
    if kind == "internal_power":
        pattern = r"internal_power \(\) \{(?:[^{}]|\{[^{}]*\})*\}"
    else:
        pattern = rf"{kind} \(\"t\"\) \{{[^}}]*\}}"
    text, count = re.subn(pattern, "", open(source).read())
    assert count
    path.write_text(text)
    return str(path)


def test_energy_on_the_kit_side_only_fails(tmp_path):
    ours = without("internal_power", OURS, tmp_path / "ours.lib")
    with pytest.raises(LibertyError, match="sky130_fd_sc_hd__buf_1 has a cycle energy and ifr_buf_1 none"):
        pair("ifr_buf_1", ours, KIT, KIT, 0.15, 4.0)


def test_energy_on_our_side_only_fails(tmp_path):
    kit = without("internal_power", KIT, tmp_path / "kit.lib")
    with pytest.raises(LibertyError, match="ifr_buf_1 has a cycle energy and sky130_fd_sc_hd__buf_1 none"):
        pair("ifr_buf_1", OURS, kit, KIT, 0.15, 4.0)


@pytest.mark.parametrize("kind", ["cell_rise", "cell_fall", "rise_transition", "fall_transition"])
def test_missing_timing_table_fails(tmp_path, kind):
    kit = without(kind, KIT, tmp_path / "kit.lib")
    with pytest.raises(LibertyError, match=f"sky130_fd_sc_hd__buf_1: no {kind} from A to X"):
        pair("ifr_buf_1", OURS, kit, KIT, 0.15, 4.0)
    ours = without(kind, OURS, tmp_path / "ours.lib")
    with pytest.raises(LibertyError, match=f"ifr_buf_1: no {kind} from A to Y"):
        pair("ifr_buf_1", ours, KIT, KIT, 0.15, 4.0)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(LibertyError, match="cannot read"):
        pair("ifr_buf_1", str(tmp_path / "none.lib"), KIT, KIT, 0.15, 4.0)


@pytest.mark.parametrize("old, new, words", [
    ('time_unit : "1ns";', 'time_unit : "1ps";', "time_unit is \"1ps\""),
    ('leakage_power_unit : "1nW";', 'leakage_power_unit : "1uW";', "leakage_power_unit is"),
    ('capacitive_load_unit (1.0, "pf");', 'capacitive_load_unit (1.0, "ff");', "capacitive_load_unit is"),
    ('time_unit : "1ns";', "", "no time_unit"),
])
def test_liberty_in_other_units_fails(tmp_path, old, new, words):
    path = tmp_path / "units.lib"
    path.write_text(open(OURS).read().replace(old, new))
    with pytest.raises(LibertyError, match=re.escape(words)):
        pair("ifr_buf_1", str(path), KIT, KIT, 0.15, 4.0)


def test_garbled_kit_table_fails(tmp_path):
    path = tmp_path / "kit.lib"
    path.write_text(open(KIT).read().replace('values("0.20, 0.20"', 'values("0.20, 0..20"'))
    with pytest.raises(LibertyError, match="garbled numbers"):
        pair("ifr_buf_1", OURS, str(path), KIT, 0.15, 4.0)


def test_missing_kit_cell_fails(tmp_path):
    path = tmp_path / "kit.lib"
    path.write_text(open(KIT).read().replace("sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_8"))
    with pytest.raises(LibertyError, match="no cell sky130_fd_sc_hd__buf_1"):
        pair("ifr_buf_1", OURS, str(path), KIT, 0.15, 4.0)


# the command with --pairs

def test_pairs_table(monkeypatch, capsys):
    monkeypatch.setattr(compare, "kit_liberty", lambda corner: KIT)
    assert main(["--pairs", "--ours", OURS, "ifr_buf_1", "ifr_tie"]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0].startswith("tt, input slew 150 ps, load 4 times the kit cell's input capacitance; ours from ")
    assert out[-6:] == [
        "| ifr_buf_1 | 20.00 | 9.00 | 250.0 | 200.0 | 50.0 | 40.0 | 3.00 | 30.00 | 350.00 |",
        "| sky130_fd_sc_hd__buf_1 | 20.00 | 4.00 | 200.0 | 100.0 | 40.0 | 50.0 | 5.00 | 10.00 | 200.00 |",
        "| ours / kit | | 2.250 | 1.250 | 2.000 | 1.250 | 0.800 | 0.600 | 3.000 | 1.750 |",
        "| ifr_tie | – | 7.00 | – | – | – | – | – | – | 0.00 |",
        "| sky130_fd_sc_hd__conb_1 | – | 3.75 | – | – | – | – | – | – | 3.20 |",
        "| ours / kit | | 1.867 | – | – | – | – | – | – | 0.000 |",
    ]


def test_pairs_just_past_the_tables_names_times(monkeypatch, capsys):
    monkeypatch.setattr(compare, "kit_liberty", lambda corner: KIT)
    assert main(["--pairs", "--ours", OURS, "--times", "6.001", "ifr_buf_1"]) == 1
    captured = capsys.readouterr()
    assert "give a --slew and --times inside every table" in captured.err
    assert captured.out == ""


def test_pairs_with_a_load_is_refused(capsys):
    with pytest.raises(SystemExit):
        main(["--pairs", "--load", "0.01", "ifr_buf_1"])
    assert "--times" in capsys.readouterr().err


def test_kit_liberty_without_pairs_is_refused(capsys):
    with pytest.raises(SystemExit):
        main(["--kit", KIT, "ifr_buf_1"])
    assert "go with --pairs" in capsys.readouterr().err


def test_pairs_without_pdk_root_names_the_variable(monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert main(["--pairs", "--ours", OURS, "--kit", KIT, "ifr_buf_1"]) == 1
    captured = capsys.readouterr()
    assert "PDK_ROOT is unset" in captured.err
    assert captured.out == ""


def test_pairs_failure_after_a_good_pair_prints_no_table(monkeypatch, capsys):
    monkeypatch.setattr(compare, "kit_liberty", lambda corner: KIT)
    assert main(["--pairs", "--ours", OURS, "ifr_buf_1", "ifr_inv_1"]) == 1
    captured = capsys.readouterr()
    assert "no cell sky130_fd_sc_hd__inv_1" in captured.err
    assert captured.out == ""


@pytest.mark.parametrize("pins", [{"A": "A", "B": "B", "Y": "Y"}, {"B": "B", "A": "A", "Y": "Y"}])
def test_load_from_the_largest_kit_input_in_either_order(monkeypatch, pins):
    monkeypatch.setitem(PAIRS, "whens", ("whens", pins))
    _, load, _, _ = pair("whens", CASE, CASE, CASE, 0.15, 6.0)
    assert load == pytest.approx(6 * 0.002)


def test_kit_liberty_of_the_load_without_the_mapped_pin_fails(tmp_path):
    # the kit's cells by our characteriser have the pin; the Liberty that gives the load has not
    stated = tmp_path / "stated.lib"
    stated.write_text(open(KIT).read().replace('pin ("X")', 'pin ("Z")'))
    with pytest.raises(LibertyError, match="stated.lib: sky130_fd_sc_hd__buf_1 has no pin X"):
        pair("ifr_buf_1", OURS, KIT, str(stated), 0.15, 4.0)
