"""ifr_donesel through changes of operation class: DONE falls only once both of its sources have."""

import argparse
import os
import sys
from dataclasses import dataclass

from ifripple import options
from ifripple.bench import ngspice
from ifripple.bench.slice import BenchError, ports_of
from ifripple.bench.waves import WaveError, crossing, read_table

CELL = "ifr_donesel"

# Each cycle is an evaluate, where the operation's source rises (MD in a logical operation, TREE in
# an add), and a precharge, where it falls. The class changes in every precharge, both ways.
OPERATIONS = ("logical", "add", "logical")
SOURCE = {"logical": "md", "add": "tree"}
EVALUATE = 5.0            # ns from the cycle's start to the source's rise, and from there to its fall
CYCLE = 2 * EVALUATE
SLEW = 0.15               # 20 to 80 %, ns
STOP = len(OPERATIONS) * CYCLE
LOAD_FF = 1.0             # DONE carries no load but the probe (Cells, Output loads)

OPTIONS = ".options reltol=2e-3 chgtol=1e-17 trtol=3"
STEP_PS = 2


@dataclass(frozen=True)
class Edge:
    source: str        # tree or md
    rising: bool
    at: float          # ns, the start of the source's ramp


def edges():
    """The sources' edges, in time order."""
    found = []
    for number, operation in enumerate(OPERATIONS):
        start = number * CYCLE + EVALUATE / 2
        found += [Edge(SOURCE[operation], True, start), Edge(SOURCE[operation], False, start + EVALUATE)]
    return found


def source_wave(source, vdd):
    """PWL of one source: its ramps at the edges that are its own, low elsewhere."""
    full = SLEW / 0.6
    points = ["0 0"]
    for edge in edges():
        if edge.source != source:
            continue
        low, high = (0, vdd) if edge.rising else (vdd, 0)
        points.append(f"{edge.at:.6g}n {low:.4g} {edge.at + full:.6g}n {high:.4g}")
    return "pwl(" + " ".join(points) + ")"


def deck(corner, netlist):
    vdd = ngspice.CORNERS[corner]["vdd"]
    lines = ngspice.opening(f"{CELL} through {', '.join(OPERATIONS)}, corner {corner}", corner, netlist)
    lines.append(f"Vtree TREE 0 {source_wave('tree', vdd)}")
    lines.append(f"Vmd MD 0 {source_wave('md', vdd)}")
    lines.append(f"Cdone DONE 0 {LOAD_FF}f")
    lines.append(f"Xdut {' '.join(ports_of(netlist, CELL))} {CELL}")
    names = ["v(tree)", "v(md)", "v(done)"]
    lines += [OPTIONS, ".control", "set num_threads=1", f"tran {STEP_PS}p {STOP}n 0 {STEP_PS}p",
              "wrdata wave.txt " + " ".join(names), ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def crossings(times, values, level):
    """Every crossing of level, as (time, rising)."""
    found = []
    for k in range(1, len(times)):
        v0, v1 = values[k - 1], values[k]
        if v0 < level <= v1 or v0 > level >= v1:
            found.append((times[k - 1] + (level - v0) * (times[k] - times[k - 1]) / (v1 - v0), v1 > v0))
    return found


def last_fall(times, wave, level, before):
    """The last falling crossing of level before a time, or None where the wave never fell."""
    falls = [t for t, rising in crossings(times, wave, level) if not rising and t <= before]
    return falls[-1] if falls else None


def fall_after(times, sources, done, level, start, stop):
    """ps from the later of the sources' last falls before stop to DONE's first fall in [start, stop];
    negative where DONE fell first."""
    done_fall = crossing(times, done, level, False, start, stop)
    falls = [last_fall(times, wave, level, stop) for wave in sources]
    falls = [t for t in falls if t is not None]
    if not falls:
        raise WaveError(f"neither source fell before {stop:g} ns")
    return (done_fall - max(falls)) * 1e3


def measure(table, vdd):
    """Delays of each edge of each source to DONE, at 50 %, in ps; for each change of class, how long
    after the later of the two sources' falls DONE fell; and DONE's edges beyond one up and one down
    a cycle."""
    half = vdd / 2
    times = [t * 1e9 for t in table["time"]]
    waves = {"tree": table["v(tree)"], "md": table["v(md)"]}
    done = table["v(done)"]
    figures = {}
    for edge in edges():
        source_at = crossing(times, waves[edge.source], half, edge.rising, edge.at, edge.at + EVALUATE)
        done_at = crossing(times, done, half, edge.rising, source_at, edge.at + EVALUATE)
        key = f"{edge.source}_{'rise' if edge.rising else 'fall'}_ps"
        figures[key] = max(figures.get(key, 0.0), (done_at - source_at) * 1e3)

    # each change of class: DONE falls after the later of the two sources' last falls
    for number in range(len(OPERATIONS) - 1):
        start = number * CYCLE + EVALUATE / 2 + EVALUATE
        stop = (number + 1) * CYCLE + EVALUATE / 2
        key = f"{OPERATIONS[number]}_to_{OPERATIONS[number + 1]}_fall_after_ps"
        figures[key] = fall_after(times, list(waves.values()), done, half, start, stop)

    figures["extra_edges"] = len(crossings(times, done, half)) - 2 * len(OPERATIONS)
    return figures


def misses(figures):
    """The limits that the figures miss, each as a line to print."""
    found = []
    for key, value in figures.items():
        if key.endswith("_fall_after_ps") and not value > 0:
            found.append(f"{key} = {value:.4g}, not over 0: DONE fell before both sources had")
    if figures.get("extra_edges") != 0:
        found.append(f"extra_edges = {figures.get('extra_edges')}, not 0: DONE moved other than once up and "
                     "once down a cycle")
    return found


def run_corner(corner, netlist, folder):
    text, names = deck(corner, netlist)
    work = os.path.join(folder, corner)
    ngspice.run(text, work)
    table = read_table(os.path.join(work, "wave.txt"), names)
    return measure(table, ngspice.CORNERS[corner]["vdd"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ifripple.bench.donesel")
    parser.add_argument("--netlist", default=f"build/extracted/{CELL}.spice", help="from signoff extract")
    parser.add_argument("--out", default="build/bench/donesel", help="run folders")
    options.add_corners(parser, "tt,ss")
    options.add_jobs(parser)
    args = parser.parse_args(argv)
    corners = options.corners_of(parser, args)
    try:
        ports_of(args.netlist, CELL, "--netlist")
        options.output_folder(args.out, "--out")
    except (BenchError, options.PathError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"# python -m ifripple.bench.donesel --netlist {args.netlist}: {', '.join(OPERATIONS)}; MD high "
          f"in a logical operation and TREE in an add, {EVALUATE:g} ns each, {SLEW * 1e3:g} ps slews (20 to "
          f"80 %); {LOAD_FF:g} fF on DONE; delays 50 % to 50 %; {OPTIONS[1:]}, largest step {STEP_PS} ps")
    passed = ngspice.run_corners(corners, args.jobs, lambda corner: run_corner(corner, args.netlist, args.out), misses,
                                 (BenchError, WaveError, ngspice.SimulationError))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
