import os
import shutil

import pytest

from ifripple.bench import ctree, ngspice
from ifripple.bench.waves import WaveError, read_table

ROOT = os.path.join(os.path.dirname(__file__), "..")
SCHEMATIC = os.path.join(ROOT, "netlists", "ifr_ctree.spice")
HIGH = next(case for case in ctree.cases() if case.name == "high_1100")
LOW = next(case for case in ctree.cases() if case.name == "low_0011")


def test_cases_hold_each_level_with_each_pair_returned():
    found = ctree.cases()
    assert len(found) == 12
    assert all(sorted(case.levels) == [0, 0, 1, 1] for case in found)
    assert {case.levels for case in found if case.level} == {case.levels for case in found if not case.level}


def test_deck_flips_z_then_returns_only_the_pair():
    lines = ctree.deck(SCHEMATIC, "ss_125", HIGH).splitlines()
    assert lines[0] == "* ifr_ctree hold, case high_1100, corner ss_125"
    assert "VD0 D0 0 PWL(0n {0*vdd} 1n {0*vdd} 1.05n {1*vdd})" in lines
    assert "VD2 D2 0 PWL(0n {0*vdd} 1n {0*vdd} 1.05n {1*vdd} 5n {1*vdd} 5.05n {0*vdd})" in lines


# limits

@pytest.mark.parametrize("value, missed", [(100 - ctree.RAIL_PCT - 0.01, True), (100 - ctree.RAIL_PCT, False)])
def test_high_just_under_its_limit_misses(value, missed):
    figures = {"z_set_pct": 100.0, "z_end_pct": value}
    assert bool(ctree.misses(HIGH, figures)) == missed


@pytest.mark.parametrize("value, missed", [(ctree.RAIL_PCT + 0.01, True), (ctree.RAIL_PCT, False)])
def test_low_just_over_its_limit_misses(value, missed):
    figures = {"z_set_pct": 0.0, "z_end_pct": value}
    assert bool(ctree.misses(LOW, figures)) == missed


def test_level_never_set_misses():
    assert ctree.misses(HIGH, {"z_set_pct": 50.0, "z_end_pct": 99.0})


def test_unmeasured_figure_misses():
    assert ctree.misses(HIGH, {"z_set_pct": float("nan"), "z_end_pct": float("nan")})
    assert ctree.misses(LOW, {"z_set_pct": float("nan"), "z_end_pct": float("nan")})


def test_worst_in_either_order():
    a = ("a", {"z_end_pct": 99.0})
    b = ("b", {"z_end_pct": 97.0})
    assert ctree.worst([a, b], "z_end_pct", 1) == (97.0, "b")
    assert ctree.worst([b, a], "z_end_pct", 1) == (97.0, "b")
    assert ctree.worst([a, b], "z_end_pct", 0) == (99.0, "a")
    assert ctree.worst([b, a], "z_end_pct", 0) == (99.0, "a")


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        ctree.worst([], "z_end_pct", 1)


# waves

def test_wave_that_ends_before_the_hold_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1.6\n1e-9 1.6\n5e-7 1.6\n")
    with pytest.raises(WaveError, match="before the hold's end"):
        ctree.measure(read_table(str(path), ["z"]), HIGH, 1.6)


def test_garbled_wave_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1.6\n1e-9 high\n")
    with pytest.raises(WaveError, match="not a number"):
        read_table(str(path), ["z"])


def test_missing_netlist_fails(tmp_path, capsys):
    assert ctree.main(["--netlist", str(tmp_path / "none.spice"), "--out", str(tmp_path / "runs")]) == 1
    assert "signoff extract" in capsys.readouterr().err


# the bench on the schematic, and on a copy whose hold branches are gated by X_Z itself

def test_schematic_holds_and_a_self_gated_hold_branch_fails(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed"
    with open(SCHEMATIC) as handle:
        lines = handle.read().splitlines()
    rewired = []
    for line in lines:
        words = line.split()
        if words and words[0] in ("Xhold_nfet_z", "Xhold_pfet_z"):
            words[2] = "X_Z"
            line = " ".join(words)
        rewired.append(line)
    assert rewired != lines, "no hold branch found to rewire"
    faulty = tmp_path / "self_gated.spice"
    faulty.write_text("\n".join(rewired) + "\n")
    good = ctree.run_case(SCHEMATIC, "tt", HIGH, str(tmp_path / "good"))
    assert not ctree.misses(HIGH, good), good
    bad = ctree.run_case(str(faulty), "tt", HIGH, str(tmp_path / "bad"))
    assert ctree.misses(HIGH, bad) == [f"z_end_pct = {bad['z_end_pct']:.4g}: Z is not within 10 % of VDD at the end "
                                       "of the hold"]


def test_options_agree_with_a_finer_run(tmp_path):
    """One case on the schematic at ss: the bench's options and 1 ns step against reltol 1e-4, chgtol
    1e-18 and 0.1 ns; Z's level as the pair returns and at the end within 0.5 % of VDD."""
    text = ctree.deck(SCHEMATIC, "ss", HIGH)
    finer = text.replace(ctree.OPTIONS, ".options method=gear reltol=1e-4 chgtol=1e-18")
    finer = finer.replace(f"0 {ctree.STEP_NS:g}n", "0 0.1n")
    assert finer.count("0.1n") == 1 and ctree.OPTIONS not in finer
    figures = {}
    for variant, deck in (("plain", text), ("finer", finer)):
        ngspice.run(deck, str(tmp_path / variant))
        figures[variant] = ctree.measure(read_table(str(tmp_path / variant / "wave.txt"), ["z"]), HIGH, 1.6)
    for key in ("z_set_pct", "z_end_pct"):
        assert abs(figures["plain"][key] - figures["finer"][key]) < 0.5, key
