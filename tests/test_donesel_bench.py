import os
import shutil

import pytest

from ifripple.bench import donesel, ngspice
from ifripple.bench.waves import WaveError, read_table
from ramps import stepped

ROOT = os.path.join(os.path.dirname(__file__), "..")
SCHEMATIC = os.path.join(ROOT, "netlists", "ifr_donesel.spice")

VDD = 1.8
TIMES = [k * 0.002 for k in range(int(donesel.STOP / 0.002) + 1)]


def wave(steps):
    return stepped(TIMES, steps, VDD)


def sources(delay_rise=0.3, delay_fall=0.4):
    """TREE and MD as the bench drives them, crossing half VDD at each edge's start, and a DONE
    that follows their OR by the given delays."""
    steps = {"tree": [], "md": [], "done": []}
    for edge in donesel.edges():
        steps[edge.source].append((edge.at, 1 if edge.rising else 0))
        steps["done"].append((edge.at + (delay_rise if edge.rising else delay_fall), 1 if edge.rising else 0))
    return {"time": [t * 1e-9 for t in TIMES], "v(tree)": wave(steps["tree"]), "v(md)": wave(steps["md"]),
            "v(done)": wave(steps["done"])}


def test_measure_of_a_clean_cell():
    figures = donesel.measure(sources(0.3, 0.4), VDD)
    assert figures["tree_rise_ps"] == pytest.approx(300, abs=3)
    assert figures["md_fall_ps"] == pytest.approx(400, abs=3)
    assert figures["logical_to_add_fall_after_ps"] == pytest.approx(400, abs=3)
    assert figures["add_to_logical_fall_after_ps"] == pytest.approx(400, abs=3)
    assert figures["extra_edges"] == 0
    assert donesel.misses(figures) == []


@pytest.mark.parametrize("tree_at, md_at", [(1.0, 2.0), (2.0, 1.0)])
def test_done_between_two_falls_is_seen_in_either_order(tree_at, md_at):
    """Both sources fall in one precharge; DONE falls between them, as a select would let it."""
    tree = wave([(0.2, 1), (tree_at, 0)])
    md = wave([(0.2, 1), (md_at, 0)])
    done = wave([(0.3, 1), (1.5, 0)])
    assert donesel.fall_after(TIMES, [tree, md], done, VDD / 2, 0.5, 3.0) == pytest.approx(-500, abs=3)
    assert donesel.fall_after(TIMES, [md, tree], done, VDD / 2, 0.5, 3.0) == pytest.approx(-500, abs=3)


def test_source_that_never_fell_is_left_out():
    tree = wave([])
    md = wave([(0.2, 1), (1.0, 0)])
    done = wave([(0.3, 1), (1.4, 0)])
    assert donesel.fall_after(TIMES, [tree, md], done, VDD / 2, 0.5, 3.0) == pytest.approx(400, abs=3)


def test_no_source_falling_fails():
    flat = wave([])
    done = wave([(0.3, 1), (1.4, 0)])
    with pytest.raises(WaveError, match="neither source fell"):
        donesel.fall_after(TIMES, [flat, flat], done, VDD / 2, 0.5, 3.0)


def test_done_that_never_falls_fails():
    table = sources()
    table["v(done)"] = [VDD] * len(TIMES)
    with pytest.raises(WaveError):
        donesel.measure(table, VDD)


def test_a_glitch_on_done_is_an_extra_edge():
    table = sources()
    glitch = wave([(1.0, 1), (1.1, 0)])
    table["v(done)"] = [max(a, b) for a, b in zip(table["v(done)"], glitch)]
    figures = donesel.measure(table, VDD)
    assert figures["extra_edges"] == 2
    assert any("extra_edges" in line for line in donesel.misses(figures))


# limits

def test_fall_after_just_over_its_limit_passes_and_at_it_misses():
    assert donesel.misses({"logical_to_add_fall_after_ps": 0.01, "extra_edges": 0}) == []
    assert donesel.misses({"logical_to_add_fall_after_ps": 0.0, "extra_edges": 0})
    assert donesel.misses({"add_to_logical_fall_after_ps": float("nan"), "extra_edges": 0})


def test_missing_edge_count_misses():
    assert donesel.misses({"logical_to_add_fall_after_ps": 10.0})


# runs

def test_missing_netlist_fails(tmp_path, capsys):
    assert donesel.main(["--netlist", str(tmp_path / "none.spice"), "--out", str(tmp_path)]) == 1
    assert "ifr_donesel" in capsys.readouterr().err


def test_garbled_wave_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 0 0 0 0 0\n1e-9 0 x 0 0 0\n")
    with pytest.raises(WaveError):
        read_table(str(path), ["v(tree)", "v(md)", "v(done)"])


def test_delays_agree_with_ngspice_measure(tmp_path):
    """The bench's crossings against ngspice's own .meas on the same run of the schematic."""
    assert shutil.which("ngspice"), "ngspice is needed"
    text, names = donesel.deck("tt", SCHEMATIC)
    half = ngspice.CORNERS["tt"]["vdd"] / 2
    measures = [f"meas tran tree_rise trig v(tree) val={half} rise=1 targ v(done) val={half} rise=2",
                f"meas tran md_fall trig v(md) val={half} fall=1 targ v(done) val={half} fall=1",
                "print tree_rise md_fall"]
    text = text.replace(".endc", "\n".join(measures) + "\n.endc")
    output = ngspice.run(text, str(tmp_path))
    values = {}
    for line in output.splitlines():
        parts = line.replace("=", " ").split()
        if len(parts) >= 2 and parts[0] in ("tree_rise", "md_fall"):
            values[parts[0]] = float(parts[1])
    assert set(values) == {"tree_rise", "md_fall"}, output[-2000:]
    table = read_table(str(tmp_path / "wave.txt"), names)
    figures = donesel.measure(table, ngspice.CORNERS["tt"]["vdd"])
    assert figures["tree_rise_ps"] == pytest.approx(values["tree_rise"] * 1e12, rel=0.01)
    assert figures["md_fall_ps"] == pytest.approx(values["md_fall"] * 1e12, rel=0.01)
    assert figures["extra_edges"] == 0


def test_options_agree_with_a_finer_run(tmp_path):
    """The bench's options and 2 ps step against a 1 ps, reltol 1e-4, chgtol 1e-18 run of the same
    deck: every delay within 2 ps."""
    text, names = donesel.deck("tt", SCHEMATIC)
    fine = text.replace(f"tran {donesel.STEP_PS}p {donesel.STOP}n 0 {donesel.STEP_PS}p",
                        f"tran 0.5p {donesel.STOP}n 0 1p").replace(donesel.OPTIONS, ".options reltol=1e-4 chgtol=1e-18")
    assert " 0 1p" in fine and "reltol=1e-4" in fine
    figures = {}
    for variant, deck in (("plain", text), ("finer", fine)):
        ngspice.run(deck, str(tmp_path / variant))
        table = read_table(str(tmp_path / variant / "wave.txt"), names)
        figures[variant] = donesel.measure(table, ngspice.CORNERS["tt"]["vdd"])
    for key, value in figures["plain"].items():
        assert abs(value - figures["finer"][key]) < 2.0, key
