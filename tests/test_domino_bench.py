import os
import shutil

import pytest

from ifripple.bench import domino, ngspice
from ifripple.bench.waves import read_table

ROOT = os.path.join(os.path.dirname(__file__), "..")
SCHEMATIC = os.path.join(ROOT, "netlists", "ifr_instage.spice")


def test_worst_picks_largest_in_either_order():
    a = ("a", {"evaluate_ps": 10.0})
    b = ("b", {"evaluate_ps": 12.0})
    assert domino.worst([a, b], "evaluate_ps") == (12.0, "b")
    assert domino.worst([b, a], "evaluate_ps") == (12.0, "b")


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        domino.worst([], "evaluate_ps")


def test_delay_agrees_with_ngspice_measure(tmp_path):
    """The crossing code against ngspice's own .meas on the same run, rising and falling edges."""
    assert shutil.which("ngspice"), "ngspice is needed"
    case = domino.CELLS["ifr_instage"]["cases"][0]
    text, names = domino.deck("ifr_instage", SCHEMATIC, "tt", case)
    half = ngspice.CORNERS["tt"]["vdd"] / 2
    measures = [
        f"meas tran rise_delay trig v(pc) val={half} rise=1 targ v(t) val={half} rise=1",
        f"meas tran fall_delay trig v(pc) val={half} fall=1 targ v(t) val={half} fall=1",
        "print rise_delay fall_delay",
    ]
    text = text.replace(".endc", "\n".join(measures) + "\n.endc")
    output = ngspice.run(text, str(tmp_path))
    values = {}
    for line in output.splitlines():
        parts = line.replace("=", " ").split()
        if len(parts) >= 2 and parts[0] in ("rise_delay", "fall_delay"):
            values[parts[0]] = float(parts[1])
    assert set(values) == {"rise_delay", "fall_delay"}, output[-2000:]
    table = read_table(str(tmp_path / "wave.txt"), names)
    figures = domino.measure(table, case, ngspice.CORNERS["tt"]["vdd"])
    assert figures["evaluate_ps"] == pytest.approx(values["rise_delay"] * 1e12, rel=0.01)
    assert figures["precharge_ps"] == pytest.approx(values["fall_delay"] * 1e12, rel=0.01)
    assert figures["settled_pct"] > 90
    assert figures["other_peak_pct"] < 10


def test_failed_simulation_is_an_error(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run("* broken deck\nXdut a b nosuchcell\n.end\n", str(tmp_path))


# limits

def test_settled_just_under_its_limit_misses():
    assert domino.misses({"settled_pct": domino.SETTLED_MIN_PCT - 0.01})
    assert not domino.misses({"settled_pct": domino.SETTLED_MIN_PCT})


def test_other_rail_just_over_its_limit_misses():
    assert domino.misses({"other_peak_pct": domino.OTHER_PEAK_MAX_PCT + 0.01})
    assert not domino.misses({"other_peak_pct": domino.OTHER_PEAK_MAX_PCT})


def test_unmeasured_figure_misses():
    assert domino.misses({"settled_pct": float("nan"), "other_peak_pct": float("nan")})


def test_rails_that_clash_fail_the_bench(tmp_path, capsys):
    """A copy of the input stage whose F inverter reads T's dynamic node: F follows T."""
    with open(SCHEMATIC) as handle:
        lines = handle.read().splitlines()
    clashing = []
    for line in lines:
        words = line.split()
        if words and words[0].lower().startswith("xf_out_") and words[1:3] == ["F", "X_F"]:
            words[2] = "X_T"
            line = " ".join(words)
        clashing.append(line)
    assert clashing != lines, "no inverter of F found to rewire"
    netlist = tmp_path / "clash.spice"
    netlist.write_text("\n".join(clashing) + "\n")
    status = domino.main(["ifr_instage", "--netlist", str(netlist), "--corners", "tt",
                          "--out", str(tmp_path / "runs")])
    assert status == 1
    assert "the rail that must stay low rose" in capsys.readouterr().err


def test_options_agree_with_a_finer_run(tmp_path):
    """The bench's 2 ps step against a 0.5 ps, reltol 1e-5 run of the same deck: delays within 2 ps."""
    case = domino.CELLS["ifr_instage"]["cases"][0]
    text, names = domino.deck("ifr_instage", SCHEMATIC, "tt", case)
    fine = text.replace(f"tran {domino.STEP_PS}p {domino.STOP}n 0 {domino.STEP_PS}p", f"tran 0.2p {domino.STOP}n 0 0.5p")
    fine = fine.replace(domino.OPTIONS, ".options reltol=1e-5 chgtol=1e-19")
    assert fine.count("0.5p") == 1 and "chgtol=1e-19" in fine and domino.OPTIONS not in fine
    figures = {}
    for variant, deck in (("plain", text), ("finer", fine)):
        ngspice.run(deck, str(tmp_path / variant))
        table = read_table(str(tmp_path / variant / "wave.txt"), names)
        figures[variant] = domino.measure(table, case, ngspice.CORNERS["tt"]["vdd"])
    for key in ("evaluate_ps", "precharge_ps"):
        assert abs(figures["plain"][key] - figures["finer"][key]) < 2.0


def test_the_matched_delay_gets_a_longer_window():
    fall, stop = domino.window("ifr_mdslice")
    assert fall > domino.PC_FALL and stop > fall
    assert domino.window("ifr_instage") == (domino.PC_FALL, domino.STOP)
    text, _ = domino.deck("ifr_mdslice", SCHEMATIC, "tt", domino.CELLS["ifr_mdslice"]["cases"][0])
    assert f"{fall}n {{vdd}} {fall + domino.EDGE}n 0" in text and f"tran {domino.STEP_PS}p {stop}n" in text
