import os
import shutil
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
MAKE = shutil.which("make")


def run_make(target, path, *variables):
    return subprocess.run([MAKE, "--no-print-directory", "-C", ROOT, target, *variables],
                          env={"PATH": path, "HOME": os.environ.get("HOME", "/tmp")},
                          capture_output=True, text=True)


def tool_folder(tmp_path, leave_out):
    folder = tmp_path / "bin"
    folder.mkdir()
    for tool in ("magic", "netgen", "ngspice", "signoff"):
        found = shutil.which(tool)
        if tool != leave_out and found:
            os.symlink(found, folder / tool)
    return str(folder)


@pytest.mark.parametrize("tool", ["magic", "ngspice"])
def test_missing_tool_stops_make(tmp_path, tool):
    result = run_make("tools", tool_folder(tmp_path, tool))
    assert result.returncode != 0
    assert f"error: {tool} is not on PATH" in result.stderr


def test_missing_venv_stops_make(tmp_path):
    result = run_make("tools", tool_folder(tmp_path, None), f"VENV={tmp_path}/no-venv")
    assert result.returncode != 0
    assert "no venv" in result.stderr


def test_unbuilt_target_stops_make(tmp_path):
    result = run_make("macro", tool_folder(tmp_path, None))
    assert result.returncode != 0
    assert "not built yet" in result.stderr
