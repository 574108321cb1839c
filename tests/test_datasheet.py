import os

import pytest

from ifripple.char import liberty
from ifripple.char.liberty import LOADS, SLEWS, LibertyError, read_library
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


# a cell with its own load grid

GRID = (0.005, 0.015, 0.04, 0.08, 0.16)


def driver_libraries(tmp_path, monkeypatch, grids):
    from ifripple.cells import FUNCTIONS, CellFunction
    from ifripple.char import liberty
    from ifripple.char.liberty import SLEWS

    monkeypatch.setitem(FUNCTIONS, "test_driver", CellFunction(
        inputs=["A"], outputs={"Y": "A"}, about="test driver", loads=GRID))
    libraries = {}
    for corner, grid in zip(("tt", "ss"), grids):
        rows = [[0.1 + 0.01 * i + j for j in range(len(grid))] for i in range(len(SLEWS))]
        edge = {"delay": rows, "slew": [[0.05] * len(grid)] * len(SLEWS), "energy": rows}
        entry = {"area": 7.0, "inputs": {"A": (0.002, 0.002)}, "leakage": [("!A", 0.1), ("A", 0.2)],
                 "arcs": [{"pin": "A", "output": "Y", "sense": "positive_unate", "rise": edge, "fall": edge}],
                 "constraints": {}, "loads": list(grid)}
        path = tmp_path / f"{corner}.lib"
        path.write_text(liberty.library("test", {"vdd": 1.8, "temp": 25, "name": corner}, {"test_driver": entry}))
        libraries[corner] = (str(path), corner, read_library(str(path)))
    return libraries


def test_datasheet_quotes_the_cell_grid(tmp_path, monkeypatch):
    libraries = driver_libraries(tmp_path, monkeypatch, (GRID, GRID))
    text = datasheet.page("test_driver", 1.38, 5.1, 0.46, 2, libraries)
    assert f"a load of {GRID[datasheet.POINT] * 1e3:.0f} fF" in text


def test_datasheet_of_corners_on_other_grids_fails(tmp_path, monkeypatch):
    other = GRID[:-1] + (0.2,)
    libraries = driver_libraries(tmp_path, monkeypatch, (GRID, other))
    with pytest.raises(datasheet.DatasheetError, match="other load grids"):
        datasheet.page("test_driver", 1.38, 5.1, 0.46, 2, libraries)


# a state-holding cell: its state and the condition of each arc

def ctree_library(folder):
    """Both corners' Liberty of ifr_ctree alone, with made-up tables: each rise 0.3 ns, each fall 0.4 ns."""
    grid = [[0.0] * len(LOADS) for _ in SLEWS]
    arcs = []
    for pin in ("D0", "D1", "D2", "D3"):
        others = [other for other in ("D0", "D1", "D2", "D3") if other != pin]
        for edge, when, delay in (("rise", " & ".join(others), 0.3), ("fall", " & ".join("!" + o for o in others), 0.4)):
            values = {"delay": [[delay] * len(LOADS) for _ in SLEWS], "slew": [[0.1] * len(LOADS) for _ in SLEWS],
                      "energy": grid}
            arcs.append({"pin": pin, "output": "Z", "sense": "positive_unate", "when": when, edge: values})
    data = {"area": 32.844, "inputs": {pin: (0.0045, 0.0045) for pin in ("D0", "D1", "D2", "D3")},
            "leakage": [("!D0 & !D1 & !D2 & !D3 & !Z", 0.4)], "arcs": arcs, "constraints": {}}
    folder.mkdir()
    for _, file, _ in datasheet.CORNERS:
        corner = {"vdd": 1.8, "temp": 25, "name": file}
        (folder / file).write_text(liberty.library(file[:-4], corner, {"ifr_ctree": data}))


def test_datasheet_of_a_state_cell_gives_each_arc_its_condition(tmp_path):
    ctree_library(tmp_path / "lib")
    assert datasheet.main(["--lib", str(tmp_path / "lib"), "--lef", os.path.join(ROOT, "lef"),
                           "--netlists", os.path.join(ROOT, "netlists"), str(tmp_path / "out"), "ifr_ctree"]) == 0
    text = (tmp_path / "out" / "ifr_ctree.md").read_text()
    assert "`IQ` holds its level: it rises where `D0 & D1 & D2 & D3`, falls where `~D0 & ~D1 & ~D2 & ~D3`" in text
    assert "| D0 | Z | rise | `D1 & D2 & D3` | 300.0 |" in text
    assert "| D3 | Z | fall | `!D0 & !D1 & !D2` | 400.0 |" in text
    assert "20 transistors" in text


def binate_library(tmp_path, monkeypatch, senses):
    """A two-input cell whose S moves Y by the given senses, written and read back."""
    from ifripple.cells import FUNCTIONS, CellFunction
    from ifripple.char import liberty
    from ifripple.char.simulate import LOADS, SLEWS
    monkeypatch.setitem(FUNCTIONS, "test_xor", CellFunction(inputs=["A", "S"], outputs={"Y": "A ^ S"},
                                                            about="test xor"))
    grid = [[0.1 + 0.01 * j for j in range(len(LOADS))] for _ in SLEWS]

    def entry(pin, sense):
        tables = {"delay": grid, "slew": grid, "energy": grid}
        return {"pin": pin, "output": "Y", "sense": sense, "rise": tables, "fall": tables}

    data = {"area": 1.0, "inputs": {"A": (0.001, 0.001), "S": (0.001, 0.001)}, "leakage": [("!A & !S", 0.1)],
            "arcs": [entry("A", "positive_unate")] + [entry("S", sense) for sense in senses], "constraints": {}}
    path = tmp_path / "x.lib"
    path.write_text(liberty.library("x", {"vdd": 1.8, "temp": 25, "name": "tt"}, {"test_xor": data}))
    return {"tt": (str(path), "tt", read_library(str(path)))}


def test_datasheet_names_the_inputs_of_both_senses(tmp_path, monkeypatch):
    libraries = binate_library(tmp_path, monkeypatch, ["positive_unate", "negative_unate"])
    text = datasheet.page("test_xor", 1.0, 5.1, 0.46, 4, libraries)
    assert "either way (S to Y)" in text


def test_datasheet_of_unate_inputs_has_no_such_note(tmp_path, monkeypatch):
    libraries = binate_library(tmp_path, monkeypatch, ["positive_unate"])
    assert "either way" not in datasheet.page("test_xor", 1.0, 5.1, 0.46, 4, libraries)
