import os
import subprocess
import sys

import pytest

from ifripple import options
from ifripple.bench import ctree, domino, donesel, pcbuf
from ifripple.bench import slice as bench
from ifripple.sticks import StickError, read
from ifripple.views import datasheet, verilog

ROOT = os.path.join(os.path.dirname(__file__), "..")
SCHEMATICS = os.path.join(ROOT, "netlists")


@pytest.fixture
def plain(tmp_path):
    path = tmp_path / "plain"
    path.write_text("not a folder\n")
    return path


# output folders

def test_an_output_folder_is_made(tmp_path):
    options.output_folder(str(tmp_path / "a" / "b"), "--out")
    assert (tmp_path / "a" / "b").is_dir()


def test_an_output_folder_that_is_a_file_fails(plain):
    with pytest.raises(options.PathError, match="a file, not a folder"):
        options.output_folder(str(plain), "--out")


def test_an_output_folder_under_a_file_names_the_file(plain):
    with pytest.raises(options.PathError, match=f"{plain} is a file, not a folder"):
        options.output_folder(str(plain / "runs"), "--out")


def test_an_output_file_that_is_a_folder_fails(tmp_path):
    with pytest.raises(options.PathError, match="a folder, not a file"):
        options.output_file(str(tmp_path), "-o")


def test_an_output_file_under_a_file_fails_and_nothing_is_made(tmp_path, plain):
    with pytest.raises(options.PathError, match=f"{plain} is a file"):
        options.output_file(str(plain / "x" / "cells.lib"), "-o")
    options.output_file(str(tmp_path / "new" / "cells.lib"), "-o")
    assert not (tmp_path / "new").exists()


@pytest.mark.parametrize("main,argv", [
    (ctree.main, ["--netlist", os.path.join(SCHEMATICS, "ifr_ctree.spice")]),
    (donesel.main, ["--netlist", os.path.join(SCHEMATICS, "ifr_donesel.spice")]),
    (domino.main, ["ifr_carry", "--netlist", os.path.join(SCHEMATICS, "ifr_carry.spice")]),
])
def test_a_bench_whose_out_is_a_file_says_so(main, argv, plain, capsys):
    assert main(argv + ["--out", str(plain)]) == 1
    assert "--out" in capsys.readouterr().err


def test_the_views_say_an_output_that_is_a_file(plain, capsys):
    assert verilog.main([str(plain), "ifr_inv_1"]) == 1
    assert "a file, not a folder" in capsys.readouterr().err
    lib = os.path.join(ROOT, "lib")
    lef = os.path.join(ROOT, "lef")
    assert datasheet.main([str(plain), "ifr_inv_1", "--lib", lib, "--lef", lef, "--netlists", SCHEMATICS]) == 1
    assert "a file, not a folder" in capsys.readouterr().err


# netlists checked before any run

def test_the_domino_bench_checks_its_netlist_first(tmp_path, capsys):
    assert domino.main(["ifr_carry", "--netlist", str(tmp_path / "none.spice"), "--out", str(tmp_path / "runs")]) == 1
    err = capsys.readouterr().err
    assert err.count("error:") == 1 and "no extracted netlist of ifr_carry" in err
    assert not (tmp_path / "runs").exists()


@pytest.mark.parametrize("main", [donesel.main, pcbuf.main])
def test_benches_of_one_netlist_name_their_own_option(main, tmp_path, capsys):
    assert main(["--netlist", str(tmp_path / "none.spice"), "--out", str(tmp_path / "runs")]) == 1
    err = capsys.readouterr().err
    assert "give --netlist" in err and "--netlists" not in err


def test_the_slice_bench_run_as_a_command_says_what_is_missing(tmp_path):
    python = sys.executable
    result = subprocess.run([python, "-m", "ifripple.bench.slice", "--netlists", str(tmp_path / "none"),
                             "--out", str(tmp_path / "runs")], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "Traceback" not in result.stderr and result.stderr.startswith("error: ")
    assert "no extracted netlist" in result.stderr


# options every command shares

@pytest.mark.parametrize("main", [ctree.main, donesel.main, pcbuf.main, bench.main])
def test_an_unknown_corner_names_the_corners(main, capsys):
    with pytest.raises(SystemExit) as stopped:
        main(["--corners", "nokit"])
    assert stopped.value.code == 2
    assert "unknown corner nokit; the corners are tt, ss, ss_125" in capsys.readouterr().err


def test_no_jobs_is_refused(capsys):
    with pytest.raises(SystemExit):
        donesel.main(["--jobs", "0"])
    assert "--jobs 0: at least one" in capsys.readouterr().err


# stick diagrams

def test_a_stick_that_is_not_utf8_names_its_line(tmp_path):
    path = tmp_path / "bad.stick"
    path.write_bytes(b"cell bad\n# caf\xe9\n")
    with pytest.raises(StickError, match=r"bad.stick:2: not UTF-8"):
        read(str(path))
