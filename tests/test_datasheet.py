import os

import pytest

from ifripple.char.liberty import LibertyError, read_library
from ifripple.views import datasheet

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_datasheet_quotes_the_middle_table_entry(tmp_path):
    assert datasheet.main(["--lib", os.path.join(ROOT, "lib"), "--lef", os.path.join(ROOT, "lef"),
                           "--netlists", os.path.join(ROOT, "netlists"), str(tmp_path), "ifr_cdone"]) == 0
    text = (tmp_path / "ifr_cdone.md").read_text()
    tt = read_library(os.path.join(ROOT, "lib", "ifripple__tt_025C_1v80.lib"))["ifr_cdone"]
    delay = tt["arcs"][("CT", "D")]["cell_rise"][2][2] * 1e3
    row = next(line for line in text.splitlines() if line.startswith("| CT | D | rise |"))
    assert row.split("|")[4].strip() == f"{delay:.1f}"
    assert "6 transistors" in text


def test_datasheet_without_liberty_fails(tmp_path, capsys):
    out = tmp_path / "out"
    assert datasheet.main(["--lib", str(tmp_path), "--lef", os.path.join(ROOT, "lef"),
                           str(out), "ifr_cdone"]) == 1
    assert "cannot read" in capsys.readouterr().err
    assert not out.exists()


def test_datasheet_of_an_unknown_cell_fails(tmp_path, capsys):
    out = tmp_path / "out"
    assert datasheet.main(["--lib", os.path.join(ROOT, "lib"), "--lef", os.path.join(ROOT, "lef"),
                           str(out), "ifr_cdone", "nokit_inv"]) == 1
    assert "no function for nokit_inv" in capsys.readouterr().err
    assert not out.exists()


def test_datasheet_without_lef_fails(tmp_path, capsys):
    out = tmp_path / "out"
    assert datasheet.main(["--lib", os.path.join(ROOT, "lib"), "--lef", str(tmp_path),
                           "--netlists", os.path.join(ROOT, "netlists"), str(out), "ifr_cdone"]) == 1
    assert "cannot read" in capsys.readouterr().err
    assert not out.exists()


LIBERTY = ('library ("x") {{ cell ("c") {{ area : 1.0; pin ("Y") {{ direction : "output";\n'
           'timing () {{ related_pin : "A"; cell_rise ("t") {{ {table} }} }} }} }} }}\n')


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "table.lib"
    path.write_text(LIBERTY.format(table='index_1("0.1"); index_2("0.01, 0.02"); values("0.1, x");'))
    with pytest.raises(LibertyError, match="garbled numbers"):
        read_library(str(path))


def test_table_without_index_fails(tmp_path):
    path = tmp_path / "table.lib"
    path.write_text(LIBERTY.format(table='values("0.1, 0.2");'))
    with pytest.raises(LibertyError, match="no index_1"):
        read_library(str(path))


def test_well_formed_table_reads(tmp_path):
    path = tmp_path / "table.lib"
    path.write_text(LIBERTY.format(table='index_1("0.1"); index_2("0.01, 0.02"); values("0.1, 0.2");'))
    assert read_library(str(path))["c"]["arcs"][("A", "Y")]["cell_rise"] == [[0.1, 0.2]]


def test_transistor_count(tmp_path):
    path = tmp_path / "two.spice"
    path.write_text(".subckt two A Y VGND VPWR\nXn Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
                    "Xp Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15\n.ends\n"
                    ".subckt other A Y\nXn Y A 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends\n")
    assert datasheet.devices_of(str(path), "two") == 2
