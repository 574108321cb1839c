"""Runs of ngspice in batch mode, one thread each, one folder each."""

import os
import re
import shutil
import subprocess
import sys
import tempfile
import threading
from concurrent.futures import ThreadPoolExecutor

KIT_COMBINED = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined")
KIT_LIBRARY = os.path.join(KIT_COMBINED, "sky130.lib.spice")
KIT_INIT = os.path.join(KIT_COMBINED, "spinit")
KIT_DEVICES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref", "sky130_fd_pr", "spice")

# The kit's combined library costs seconds of parsing a process. Decks load only the FET models that
# the cells use, cut from the kit's own files into build/models on first use; tests/test_models.py
# holds a deck on this file equal to the same deck on the whole library.
MODEL_FOLDER = os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))),
                            "build", "models")
FETS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_hvt")
SPECIAL_FET = "sky130_fd_pr__special_nfet_01v8"
_models_lock = threading.Lock()
_models_written = {}

CORNERS = {
    "tt": {"process": "tt", "vdd": 1.8, "temp": 25},
    "ss": {"process": "ss", "vdd": 1.6, "temp": 100},
    "ss_125": {"process": "ss", "vdd": 1.6, "temp": 125},
}


class SimulationError(Exception):
    pass


def header(corner, whole_library=False):
    """Models, supply and temperature of a corner: the FET models alone, or the kit's whole library."""
    values = CORNERS[corner]
    if whole_library:
        if not os.path.isfile(KIT_LIBRARY):
            raise SimulationError(f"no kit models at {KIT_LIBRARY}")
        models = f".lib {KIT_LIBRARY} {values['process']}"
    else:
        models = f".include {fet_models(values['process'])}"
    return (f"{models}\n"
            f".param vdd={values['vdd']}\n"
            f".temp {values['temp']}\n"
            ".options savecurrents=0\n")


def _read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise SimulationError(f"{path}: cannot read the kit's models: {error.strerror}") from None


def library_section(text, section):
    """The lines of one .lib section of the kit's combined library."""
    match = re.search(rf"^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl\s+{re.escape(section)}\s*$", text,
                      re.M | re.S)
    if not match:
        raise SimulationError(f"{KIT_LIBRARY}: no section {section}")
    return match.group(1).splitlines()


def subcircuit(text, name, path):
    """One .subckt ... .ends block of a model file."""
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*$", text, re.M | re.S | re.I)
    if not match:
        raise SimulationError(f"{path}: no .subckt {name}")
    return match.group(0)


def fet_model_text(process):
    """The section's parameters and includes but those of devices the cells do not use, with the FET
    subcircuits cut from the kit's FET file and the special nfet's own files."""
    section = library_section(_read(KIT_LIBRARY), process)
    lines = [f"* FET models of the ifripple cells, process {process}: generated at run time by",
             "* ifripple.bench.ngspice from the kit's combined library; not a committed file"]
    fet_file = None
    for line in section:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".param":
            lines.append(line)
            continue
        if words[0].lower() != ".include":
            raise SimulationError(f"{KIT_LIBRARY}: unexpected line in section {process}: {line.strip()!r}")
        path = os.path.join(KIT_COMBINED, words[1].strip('"'))
        base = os.path.basename(path)
        if base.startswith(("parameters_", "models_global")):
            lines.append(f".include {path}")
        elif base == "models_fet.spice":
            fet_file = path
    if fet_file is None:
        raise SimulationError(f"{KIT_LIBRARY}: section {process} includes no models_fet.spice")
    fets = _read(fet_file)
    lines += [subcircuit(fets, name, fet_file) for name in FETS]
    for suffix in (f"{process}.pm3", "mismatch.corner"):
        path = os.path.join(KIT_DEVICES, f"{SPECIAL_FET}__{suffix}.spice")
        if not os.path.isfile(path):
            raise SimulationError(f"no kit model file {path}")
        lines.append(f".include {path}")
    return "\n".join(lines) + "\n"


def fet_models(process, folder=None):
    """Path of the FET-only model file of a process, written once a process and replaced whole; later
    decks of the same process take the path without reading the kit again."""
    folder = folder or MODEL_FOLDER
    path = os.path.join(folder, f"sky130_fets_{process}.spice")
    key = (KIT_LIBRARY, process, path)
    with _models_lock:
        if _models_written.get(key) and os.path.isfile(path):
            return path
        text = fet_model_text(process)
        try:
            with open(path) as handle:
                if handle.read() == text:
                    _models_written[key] = True
                    return path
        except OSError:
            pass
        os.makedirs(folder, exist_ok=True)
        handle, part = tempfile.mkstemp(dir=folder, suffix=".part")
        with os.fdopen(handle, "w") as out:
            out.write(text)
        os.replace(part, path)
        _models_written[key] = True
    return path


def ports_of(netlist, cell, option="--netlists"):
    """The port names of a cell's .subckt, as one string; option names the command's netlist option."""
    try:
        with open(netlist) as handle:
            for line in handle:
                words = line.split()
                if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
                    return " ".join(words[2:])
    except FileNotFoundError:
        raise SimulationError(f"{netlist}: no extracted netlist of {cell}; run `make extracted`, or give {option}") \
            from None
    except (OSError, UnicodeDecodeError) as error:
        raise SimulationError(f"{netlist}: cannot read: {getattr(error, 'strerror', None) or error}") from None
    raise SimulationError(f"{netlist}: no .subckt {cell}; run `make extracted` again, or give {option}")


def opening(title, corner, netlist):
    """A deck's first lines around one cell: title, models, the cell's netlist and its supplies."""
    return [f"* {title}", header(corner).rstrip(), f".include {os.path.abspath(netlist)}",
            "Vpwr VPWR 0 {vdd}", "Vpb VPB 0 {vdd}", "Vgnd VGND 0 0", "Vnb VNB 0 0"]


def run(deck, folder, name="deck", limit_steps=None):
    """Run one deck; ngspice's own failure or a missing output table is an error."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    os.makedirs(folder, exist_ok=True)

    # the kit's ngspice set-up (BSIM compatibility, no model check) beside the deck
    if not os.path.isfile(KIT_INIT):
        raise SimulationError(f"no kit ngspice set-up at {KIT_INIT}")
    shutil.copyfile(KIT_INIT, os.path.join(folder, ".spiceinit"))
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder, capture_output=True, text=True,
                            env=environment)
    with open(os.path.join(folder, name + ".out"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    text = result.stdout + result.stderr
    if result.returncode != 0 or "Error" in text or "error:" in text.lower():
        lines = [line for line in text.splitlines() if "rror" in line][:3]
        raise SimulationError(f"{path}: ngspice failed: {' | '.join(lines) or result.returncode}")
    return text


def run_corners(corners, jobs, run, misses, errors):
    """run(corner) for each corner in parallel; prints each corner's figures as `corner.name = value`
    and each error or missed limit as an error line. True when every corner ran and met its limits."""
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, len(corners)))) as pool:
        futures = {corner: pool.submit(run, corner) for corner in corners}
    passed = True
    for corner, future in futures.items():
        try:
            figures = future.result()
        except errors as error:
            print(f"error: {corner}: {error}", file=sys.stderr)
            passed = False
            continue
        for key, value in figures.items():
            print(f"{corner}.{key} = {value:.4g}")
        for line in misses(figures):
            print(f"error: {corner}: {line}", file=sys.stderr)
            passed = False
    return passed
