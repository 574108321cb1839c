import os

import pytest

from ifripple.bench import ngspice

HERE = os.path.dirname(__file__)
CARRY = os.path.join(HERE, "..", "netlists", "ifr_carry.spice")


def carry_deck(corner, whole_library):
    """ifr_carry's schematic, which holds all four FET kinds, through one evaluate and precharge."""
    ports = open(CARRY).read().split(".subckt ifr_carry")[1].split("\n")[0].split()
    lines = [f"* models of ifr_carry, corner {corner}", ngspice.header(corner, whole_library).rstrip(),
             f".include {os.path.abspath(CARRY)}", "Vpwr vpwr 0 {vdd}", "Vgnd vgnd 0 0",
             "Vclock clock 0 pwl(0 0 0.2n 0 0.25n {vdd} 1.2n {vdd} 1.25n 0)",
             "Vhigh high 0 pwl(0 0 0.3n 0 0.35n {vdd} 1.2n {vdd} 1.25n 0)"]
    nets = {"VGND": "vgnd", "VNB": "vgnd", "VPB": "vpwr", "VPWR": "vpwr", "PC": "clock", "PCA": "clock",
            "AT": "high", "BF": "high", "CIT": "high"}
    lines.append("Xdut " + " ".join(nets.get(port, port.lower()) for port in ports) + " ifr_carry")
    lines += [".options reltol=1e-3 chgtol=1e-17", ".control", "set num_threads=1", "tran 2p 2n 0 20p",
              "wrdata wave.txt v(xt) v(cot) v(s) i(vpwr)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_fet_models_equal_the_whole_library(tmp_path, corner):
    """The same deck on the FET-only file and on the kit's combined library gives the same table."""
    tables = {}
    for whole in (False, True):
        folder = tmp_path / ("whole" if whole else "fets")
        ngspice.run(carry_deck(corner, whole), str(folder))
        tables[whole] = (folder / "wave.txt").read_text()
    assert len(tables[False].splitlines()) > 50
    assert tables[False] == tables[True]


def test_model_file_holds_the_cells_devices(tmp_path):
    text = open(ngspice.fet_models("ss", str(tmp_path))).read()
    for name in ngspice.FETS:
        assert f".subckt  {name} " in text or f".subckt {name} " in text
    assert "special_nfet_01v8__ss.pm3.spice" in text and "parameters_fet_ss.spice" in text
    assert "models_fet.spice" not in text and "20v0" not in text


def test_model_file_is_written_once(tmp_path):
    path = ngspice.fet_models("tt", str(tmp_path))
    stamp = os.stat(path).st_mtime_ns
    assert ngspice.fet_models("tt", str(tmp_path)) == path and os.stat(path).st_mtime_ns == stamp
    assert [name for name in os.listdir(tmp_path)] == ["sky130_fets_tt.spice"]


def test_a_process_the_kit_has_not_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="no section nokit"):
        ngspice.fet_models("nokit", str(tmp_path))


@pytest.mark.parametrize("body,message", [
    (".include continuous/models_global.spice\n", "no models_fet.spice"),
    ("M1 d g s b nfet\n", "unexpected line")])
def test_a_kit_without_the_fet_file_or_with_a_garbled_section_fails(tmp_path, monkeypatch, body, message):
    library = tmp_path / "sky130.lib.spice"
    library.write_text(".lib tt\n.param corner_factor=1\n" + body + ".endl tt\n")
    monkeypatch.setattr(ngspice, "KIT_LIBRARY", str(library))
    with pytest.raises(ngspice.SimulationError, match=message):
        ngspice.fet_models("tt", str(tmp_path / "out"))


def test_a_process_asked_again_reads_the_kit_no_more(tmp_path, monkeypatch):
    path = ngspice.fet_models("ss", str(tmp_path))
    monkeypatch.setattr(ngspice, "fet_model_text", lambda process: pytest.fail("the kit was read again"))
    assert ngspice.fet_models("ss", str(tmp_path)) == path


def test_a_model_file_removed_is_written_again(tmp_path):
    path = ngspice.fet_models("tt", str(tmp_path))
    os.remove(path)
    assert ngspice.fet_models("tt", str(tmp_path)) == path and os.path.isfile(path)
