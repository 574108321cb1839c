"""Runs of ngspice in batch mode, one thread each, one folder each."""

import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

KIT_COMBINED = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined")
KIT_LIBRARY = os.path.join(KIT_COMBINED, "sky130.lib.spice")
KIT_INIT = os.path.join(KIT_COMBINED, "spinit")

CORNERS = {
    "tt": {"process": "tt", "vdd": 1.8, "temp": 25},
    "ss": {"process": "ss", "vdd": 1.6, "temp": 100},
    "ss_125": {"process": "ss", "vdd": 1.6, "temp": 125},
}


class SimulationError(Exception):
    pass


def header(corner):
    values = CORNERS[corner]
    if not os.path.isfile(KIT_LIBRARY):
        raise SimulationError(f"no kit models at {KIT_LIBRARY}")
    return (f".lib {KIT_LIBRARY} {values['process']}\n"
            f".param vdd={values['vdd']}\n"
            f".temp {values['temp']}\n"
            ".options savecurrents=0\n")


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
