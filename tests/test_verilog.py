import os

from ifripple.views import verilog

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_specify_takes_the_middle_entry_and_one_delay_for_a_rise_only_arc():
    rise = [[0.1 * (i + j) for j in range(5)] for i in range(5)]
    fall = [[0.01 * (i + j) for j in range(5)] for i in range(5)]
    delays = {("ifr_carry", "PC", "COT"): {"rise": rise, "fall": fall},
              ("ifr_carry", "CIT", "COT"): {"rise": rise}}
    text = "\n".join(verilog.specify("ifr_carry", delays))
    assert "(PC => COT) = (0.400, 0.040);" in text
    assert "(CIT => COT) = 0.400;" in text


def test_no_specify_without_arcs_of_the_cell():
    assert verilog.specify("ifr_cdone", {("ifr_carry", "PC", "COT"): {"rise": [[0.1]]}}) == []


def test_missing_liberty_fails(tmp_path):
    assert verilog.main([str(tmp_path), "--liberty", str(tmp_path / "none.lib")]) == 1


def test_committed_models_carry_specify():
    with open(os.path.join(ROOT, "verilog", "ifr_instage.v")) as handle:
        assert "specify" in handle.read()
