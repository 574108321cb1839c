import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PACKAGE = os.path.join(ROOT, "ifripple")
HDL21_PYTHON = os.path.join(ROOT, ".venv-hdl21", "bin", "python")

# tools known today; the discovery below must find at least these
KNOWN = {"ifripple.sticks", "ifripple.circuits", "ifripple.views.lef", "ifripple.views.verilog",
         "ifripple.views.datasheet", "ifripple.views.picture", "ifripple.char", "ifripple.char.compare",
         "ifripple.bench.domino"}


def tools():
    """Every module that runs as a command: a package's __main__.py, or a file with a __main__ guard."""
    found = []
    for folder, _, files in os.walk(PACKAGE):
        for file in sorted(files):
            if not file.endswith(".py"):
                continue
            path = os.path.join(folder, file)
            with open(path) as handle:
                text = handle.read()
            parts = os.path.relpath(path, ROOT)[:-3].split(os.sep)
            if file == "__main__.py":
                found.append(".".join(parts[:-1]))
            elif re.search(r"^if __name__ == [\"']__main__[\"']:", text, re.M):
                found.append(".".join(parts))
    return sorted(found)


def imports_at_top(folder, module):
    """Whether any file of the folder imports the module at its top level."""
    pattern = re.compile(rf"^(import|from) {module}\b", re.M)
    for file in os.listdir(folder):
        if file.endswith(".py"):
            with open(os.path.join(folder, file)) as handle:
                if pattern.search(handle.read()):
                    return True
    return False


def python_for(module):
    """The interpreter that can import the tool: hdl21's venv, KLayout's Python, or this one."""
    path = os.path.join(ROOT, *module.split("."))
    folder = path if os.path.isdir(path) else os.path.dirname(path)
    if imports_at_top(folder, "hdl21"):
        assert os.access(HDL21_PYTHON, os.X_OK), f"{module} needs {HDL21_PYTHON}; run 'make venv'"
        return HDL21_PYTHON
    if imports_at_top(folder, "klayout"):
        python = os.environ.get("PYTHON_EXE", "")
        assert python, f"{module} needs KLayout's Python; set PYTHON_EXE"
        return python
    return sys.executable


def test_discovery_finds_every_known_tool():
    assert KNOWN <= set(tools()), f"not found: {sorted(KNOWN - set(tools()))}"


@pytest.mark.parametrize("module", tools())
def test_help_answers(module):
    result = subprocess.run([python_for(module), "-m", module, "--help"], cwd=ROOT, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith(f"usage: python -m {module} "), result.stdout[:200]


@pytest.mark.parametrize("module", [m for m in tools() if m.startswith(("ifripple.bench.", "ifripple.char"))])
def test_help_shows_the_jobs_default_and_the_corners(module):
    result = subprocess.run([python_for(module), "-m", module, "--help"], cwd=ROOT, capture_output=True,
                            text=True, timeout=120)
    text = " ".join(result.stdout.split())
    if "--jobs" in text:
        assert f"(default: {len(os.sched_getaffinity(0))}, the cores" in text, text
    if "--corners" in text:
        assert "of tt, ss, ss_125 (default:" in text, text
    if "--corner " in text:
        assert "{ss,tt}" in text, text
