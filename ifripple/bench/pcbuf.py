"""PC and PCA of the extracted ifr_pcbuf at the clock loads of ifr_alu8: their delays, and the order
of their edges."""

import argparse
import os
import sys

from ifripple import options
from ifripple.bench import ngspice
from ifripple.bench.slice import CARRY, DONE, MET1_FF_PER_UM, TAP, BenchError, ports_of
from ifripple.bench.waves import WaveError, crossing, read_table
from ifripple.char.liberty import LibertyError, read_library
from ifripple.views.lef import LefError, read_size

CELL = "ifr_pcbuf"

# nine slices, as the plan sizes the buffer for N + 1 at N = 8; the matched delay is one slice
SLICES = 9
INSTAGE, LOGIC, MDSLICE = "ifr_instage", "ifr_logic", "ifr_mdslice"

# sources, ns: REQ rises and falls with ADD high, then again with ADD low, as an add and then a
# logical operation; ADD moves only while REQ is low
REQ_SLEW = 0.15           # 20 to 80 %, the Liberty's middle slew
CYCLE = 4.0
REQ_RISE = 1.0
REQ_FALL = 2.5
STOP = REQ_RISE + 2 * CYCLE

OPTIONS = ".options reltol=2e-3 chgtol=1e-17 trtol=3"
STEP_PS = 2

# PCA stays within this share of VDD while ADD is low
QUIET_MAX_PCT = 10.0


def clock_loads(liberty_path, lef_folder, slices=SLICES):
    """fF on PC and on PCA: the clock pins of the slices and the met1 over as many columns."""
    try:
        cells = read_library(liberty_path)
    except LibertyError as error:
        raise BenchError(str(error)) from None
    try:
        pin = {(cell, name): cells[cell]["pins"][name]["capacitance"] * 1e3
               for cell, name in ((INSTAGE, "PC"), (CARRY, "PC"), (CARRY, "PCA"), (LOGIC, "PC"), (MDSLICE, "PC"))}
    except KeyError as error:
        raise BenchError(f"{liberty_path}: no {error.args[0]}; run `make lib`") from None
    except TypeError:
        raise BenchError(f"{liberty_path}: a clock pin without capacitance") from None
    try:
        column = sum(read_size(os.path.join(lef_folder, name + ".lef"))[0] for name in (CARRY, DONE, TAP))
    except LefError as error:
        raise BenchError(f"{error}; run `make lef`") from None
    wire = slices * column * MET1_FF_PER_UM
    pc = slices * (2 * pin[(INSTAGE, "PC")] + pin[(CARRY, "PC")] + pin[(LOGIC, "PC")]) + pin[(MDSLICE, "PC")] + wire
    pca = slices * pin[(CARRY, "PCA")] + pin[(INSTAGE, "PC")] + wire
    return {"pc_load_ff": pc, "pca_load_ff": pca, "wire_um": slices * column, "wire_ff": wire}


def ramp(start, low, high, vdd):
    full = REQ_SLEW / 0.6
    return f"{start}n {low * vdd:.4g} {start + full:.6g}n {high * vdd:.4g}"


def deck(corner, netlist, loads):
    """The cell with its loads, through an add and a logical operation."""
    vdd = ngspice.CORNERS[corner]["vdd"]
    lines = ngspice.opening(f"{CELL} at the clock loads of ifr_alu8, corner {corner}", corner, netlist)
    points = ["0 0"]
    for cycle in range(2):
        start = cycle * CYCLE
        points += [ramp(start + REQ_RISE, 0, 1, vdd), ramp(start + REQ_FALL, 1, 0, vdd)]
    lines.append(f"Vreq REQ 0 pwl({' '.join(points)})")
    lines.append(f"Vadd ADD 0 pwl(0 {{vdd}} {REQ_FALL + CYCLE / 2}n {{vdd}} {REQ_FALL + CYCLE / 2 + 0.1}n 0)")
    lines.append(f"Cpc PC 0 {loads['pc_load_ff']:.4g}f")
    lines.append(f"Cpca PCA 0 {loads['pca_load_ff']:.4g}f")
    lines.append(f"Xdut {' '.join(ports_of(netlist, CELL))} {CELL}")
    names = ["v(req)", "v(pc)", "v(pca)"]
    lines += [OPTIONS, ".control", "set num_threads=1", f"tran {STEP_PS}p {STOP}n 0 {STEP_PS}p",
              "wrdata wave.txt " + " ".join(names), ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def measure(table, vdd):
    """Delays from REQ to PC and PCA at 50 %, in ps; the skews, each positive when PCA's high time
    lies inside PC's; PCA's peak in the logical operation."""
    half = vdd / 2
    times = [t * 1e9 for t in table["time"]]
    req, pc, pca = table["v(req)"], table["v(pc)"], table["v(pca)"]
    req_up = crossing(times, req, half, True, 0, REQ_FALL)
    req_down = crossing(times, req, half, False, REQ_FALL, CYCLE)
    figures = {}
    for name, wave in (("pc", pc), ("pca", pca)):
        for edge, rising, start, stop in (("rise", True, req_up, REQ_FALL), ("fall", False, req_down, CYCLE)):
            middle = crossing(times, wave, half, rising, start, stop)
            low = crossing(times, wave, 0.2 * vdd if rising else 0.8 * vdd, rising, start, stop)
            high = crossing(times, wave, 0.8 * vdd if rising else 0.2 * vdd, rising, start, stop)
            figures[f"{name}_{edge}_ps"] = (middle - start) * 1e3
            figures[f"{name}_{edge}_slew_ps"] = (high - low) * 1e3
    figures["rise_skew_ps"] = figures["pca_rise_ps"] - figures["pc_rise_ps"]
    figures["fall_skew_ps"] = figures["pc_fall_ps"] - figures["pca_fall_ps"]
    quiet = [v for t, v in zip(times, pca) if CYCLE + REQ_RISE - 0.5 <= t <= STOP]
    if not quiet:
        raise WaveError(f"no samples of PCA after {CYCLE + REQ_RISE - 0.5:g} ns")
    figures["pca_quiet_peak_pct"] = 100 * max(quiet) / vdd
    return figures


def misses(figures):
    """The order and level limits that the figures miss, each as a line to print."""
    found = []
    for key, what in (("rise_skew_ps", "PCA rose before PC"), ("fall_skew_ps", "PCA fell after PC")):
        if not figures[key] >= 0:
            found.append(f"{key} = {figures[key]:.4g}, under 0: {what}")
    if not figures["pca_quiet_peak_pct"] <= QUIET_MAX_PCT:
        found.append(f"pca_quiet_peak_pct = {figures['pca_quiet_peak_pct']:.4g}, over {QUIET_MAX_PCT:g}: "
                     "PCA moved with ADD low")
    return found


def run_corner(corner, netlist, loads, folder):
    text, names = deck(corner, netlist, loads)
    work = os.path.join(folder, corner)
    ngspice.run(text, work)
    table = read_table(os.path.join(work, "wave.txt"), names)
    return measure(table, ngspice.CORNERS[corner]["vdd"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ifripple.bench.pcbuf")
    parser.add_argument("--netlist", default=f"build/extracted/{CELL}.spice", help="from signoff extract")
    parser.add_argument("--lib", default="lib/ifripple__tt_025C_1v80.lib", help="Liberty of the clocked cells")
    parser.add_argument("--lef", default="lef")
    parser.add_argument("--out", default="build/bench/pcbuf", help="run folders")
    options.add_corners(parser, "tt,ss")
    parser.add_argument("--slices", type=int, default=SLICES, help="slices on the clocks, N + 1")
    options.add_jobs(parser)
    args = parser.parse_args(argv)
    corners = options.corners_of(parser, args)
    try:
        loads = clock_loads(args.lib, args.lef, args.slices)
        ports_of(args.netlist, CELL, "--netlist")
        options.output_folder(args.out, "--out")
    except (BenchError, options.PathError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"# python -m ifripple.bench.pcbuf --netlist {args.netlist}: REQ slew {REQ_SLEW * 1e3:g} ps "
          f"(20 to 80 %), delays 50 % to 50 %, slews 20 to 80 %; loads of {args.slices} slices from {args.lib} and "
          f"{loads['wire_um']:.1f} um of met1 at {MET1_FF_PER_UM:.4g} fF/um; {OPTIONS[1:]}, largest step "
          f"{STEP_PS} ps")
    for key in ("pc_load_ff", "pca_load_ff", "wire_ff"):
        print(f"{key} = {loads[key]:.4g}")
    passed = ngspice.run_corners(corners, args.jobs, lambda corner: run_corner(corner, args.netlist, loads, args.out), misses,
                                 (BenchError, WaveError, ngspice.SimulationError))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
