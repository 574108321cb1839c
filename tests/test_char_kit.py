import os
import shutil
import statistics
import subprocess

import pytest

from ifripple.cells import FUNCTIONS
from ifripple.char import simulate
from ifripple.char.__main__ import Runner, ports_of
from ifripple.char.__main__ import main as characterise
from ifripple.char.arcs import arcs
from ifripple.char.compare import interpolate, read_cell
from ifripple.char.kit import KIT_FUNCTIONS, KitError, function_of, kit_area, kit_liberty

HERE = os.path.dirname(__file__)
ROOT = os.path.join(HERE, "..")
CELLS = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nor2_1")

# Nine points of the kit's own 7 x 7 grid around its middle, so that its figures need no interpolation:
# input slews 53, 122 and 282 ps, loads 3.6, 9.5 and 25 fF.
SLEWS = (0.0531329, 0.122474, 0.282311)
LOADS = (0.00356533, 0.00952062, 0.0254232)


# the kit's cells by our characteriser, against the kit's Liberty

@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """The kit's layouts extracted by signoff into a folder of the test's own."""
    assert shutil.which("signoff"), "signoff is needed to extract the kit's cells"
    folder = tmp_path_factory.mktemp("kit")
    result = subprocess.run(["signoff", "extract", "--out", str(folder / "signoff"), "--to", str(folder / "extracted"),
                             "signoff/ifripple.toml", *CELLS], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, f"signoff extract failed:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}"
    return folder


def test_falling_delays_agree_with_the_kit(extracted):
    """Median error of the falling delays of inv_1 (A to Y) and nor2_1 (A to Y, B to Y) at tt, at the
    nine points, within 5 % of the kit's Liberty; the rising delays are printed, not judged."""
    library = kit_liberty("tt_025C_1v80")
    errors = {"rise": [], "fall": []}
    for cell in CELLS:
        netlist = str(extracted / "extracted" / f"{cell}.spice")
        ports = ports_of(netlist, cell)
        _, tables = read_cell(library, cell)
        for arc in arcs(cell):
            assert len(arc.states) == 1
            points = [(slew, load, arc.states[0]) for slew in SLEWS for load in LOADS]
            results = simulate.run_points(cell, netlist, ports, "tt", arc, points, list(function_of(cell).outputs),
                                          str(extracted / "work" / f"{cell}_{arc.pin}"),
                                          f"{cell}: {arc.pin} to {arc.output}")
            for (slew, load, _), result in zip(points, results):
                for edge in ("rise", "fall"):
                    table = next(t for t in tables if t.related == arc.pin and t.output == arc.output
                                 and t.kind == f"cell_{edge}")
                    kit = interpolate(table.index_1, table.index_2, table.rows, slew, load)
                    errors[edge].append(result[edge]["delay"] / kit - 1)
    assert len(errors["fall"]) == 27
    fall = statistics.median(abs(e) for e in errors["fall"])
    print(f"median error against the kit's Liberty: fall {statistics.median(errors['fall']):+.1%} "
          f"({fall:.1%} unsigned), rise {statistics.median(errors['rise']):+.1%}")
    assert fall <= 0.05


# kit cells in the characteriser, apart from the library

def test_kit_functions_stay_out_of_the_library():
    assert not set(KIT_FUNCTIONS) & set(FUNCTIONS)
    assert function_of("sky130_fd_sc_hd__buf_1").outputs == {"X": "A"}
    with pytest.raises(KeyError):
        function_of("sky130_fd_sc_hd__nokit_1")


def test_kit_area_from_the_kit_lef():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must name the installed kit"
    assert kit_area("sky130_fd_sc_hd__inv_1") == pytest.approx(1.38 * 2.72)
    assert kit_area("sky130_fd_sc_hd__buf_4") == pytest.approx(2.76 * 2.72)


def test_kit_area_of_a_missing_or_sizeless_macro_fails(tmp_path):
    lef = tmp_path / "kit.lef"
    lef.write_text("MACRO sky130_fd_sc_hd__inv_1\n  CLASS CORE ;\nEND sky130_fd_sc_hd__inv_1\n"
                   "MACRO sky130_fd_sc_hd__inv_2\n  SIZE 1.380 BY 2.720 ;\nEND sky130_fd_sc_hd__inv_2\n")
    assert kit_area("sky130_fd_sc_hd__inv_2", str(lef)) == pytest.approx(1.38 * 2.72)
    with pytest.raises(KitError, match="has no SIZE"):
        kit_area("sky130_fd_sc_hd__inv_1", str(lef))
    with pytest.raises(KitError, match="no MACRO sky130_fd_sc_hd__inv_4"):
        kit_area("sky130_fd_sc_hd__inv_4", str(lef))
    with pytest.raises(KitError, match="cannot read"):
        kit_area("sky130_fd_sc_hd__inv_1", str(tmp_path / "none.lef"))


def test_kit_area_without_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is unset"):
        kit_area("sky130_fd_sc_hd__inv_1")


def fake_cell(self, name):
    function = function_of(name)
    return {"area": 3.75, "inputs": {pin: (0.002, 0.002) for pin in function.inputs},
            "leakage": [("A", 1.0), ("!A", 2.0)], "arcs": []}


def test_kit_cell_written_under_its_own_library(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(Runner, "cell", fake_cell)
    out = tmp_path / "kit.lib"
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / "sky130_fd_sc_hd__inv_1.spice").write_text(
        ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n")
    assert characterise(["--corner", "tt", "--netlists", str(tmp_path / "extracted"), "--work", str(tmp_path / "work"),
                         "--jobs", "1", "-o", str(out), "--library", "kit_by_ifripple", "sky130_fd_sc_hd__inv_1"]) == 0
    text = out.read_text()
    assert text.count('library ("kit_by_ifripple") {') == 1
    assert 'cell ("sky130_fd_sc_hd__inv_1") {' in text and 'function : "(!A)";' in text


def test_kit_cell_without_a_function_is_refused(tmp_path, capsys):
    with pytest.raises(SystemExit):
        characterise(["--corner", "tt", "-o", str(tmp_path / "kit.lib"), "sky130_fd_sc_hd__nokit_1"])
    assert "no function for sky130_fd_sc_hd__nokit_1" in capsys.readouterr().err
    assert not (tmp_path / "kit.lib").exists()


def test_kit_cell_without_pdk_root_names_the_variable(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / "sky130_fd_sc_hd__inv_1.spice").write_text(
        ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n")
    assert characterise(["--corner", "tt", "--netlists", str(tmp_path / "extracted"), "--work", str(tmp_path / "work"),
                         "--jobs", "1", "-o", str(tmp_path / "kit.lib"), "sky130_fd_sc_hd__inv_1"]) == 1
    assert "PDK_ROOT is unset" in capsys.readouterr().err
    assert not (tmp_path / "kit.lib").exists()
