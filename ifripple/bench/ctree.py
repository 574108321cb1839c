"""Hold of the C-element ifr_ctree's state, from its extracted netlist."""

import argparse
import itertools
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

from ifripple import options
from ifripple.bench import ngspice
from ifripple.bench.waves import WaveError, read_table, value_at

INPUTS = ("D0", "D1", "D2", "D3")
PORTS = "D0 D1 D2 D3 VGND VNB VPB VPWR Z"

# times in ns: all four inputs move from the other level at SET, so that Z flips; two return at MOVE,
# and Z is read HOLD_NS after their edge ends
SET = 1.0
MOVE = 5.0
EDGE = 0.05          # input ramp, 0 to 100 %
HOLD_NS = 1000.0
LOAD_FF = 5.0        # on Z, about one ifr_ctree input and its wire
STEP_NS = 1.0        # largest step; the edges are breakpoints of the sources

# ngspice's default chgtol is more than a few-fF node holds (plan, section 8); checked against a
# finer run of one case (tests/test_ctree_bench.py)
OPTIONS = ".options method=gear reltol=1e-3 chgtol=1e-17"

# Z ends within this share of VDD of the level it holds
RAIL_PCT = 10.0


@dataclass(frozen=True)
class Case:
    name: str
    level: int        # the level Z is set to and must hold
    levels: tuple     # D0 to D3 during the hold, two of each


def cases():
    """Z held high and held low, with each pair of inputs returned."""
    found = []
    for level in (1, 0):
        for pair in itertools.combinations(range(len(INPUTS)), 2):
            levels = tuple(1 - level if k in pair else level for k in range(len(INPUTS)))
            name = f"{'high' if level else 'low'}_{''.join(str(v) for v in levels)}"
            found.append(Case(name, level, levels))
    return found


def stop():
    return MOVE + EDGE + HOLD_NS


def deck(netlist, corner, case):
    vdd = ngspice.CORNERS[corner]["vdd"]
    lines = ngspice.opening(f"ifr_ctree hold, case {case.name}, corner {corner}", corner, netlist)
    other = 1 - case.level
    for pin, final in zip(INPUTS, case.levels):
        points = [(0, other), (SET, other), (SET + EDGE, case.level)]
        if final != case.level:
            points += [(MOVE, case.level), (MOVE + EDGE, final)]
        lines.append(f"V{pin} {pin} 0 PWL(" + " ".join(f"{t:g}n {{{v}*vdd}}" for t, v in points) + ")")
    lines.append(f"Cload Z 0 {LOAD_FF}f")
    lines.append(f"Xdut {PORTS} ifr_ctree")
    lines += [OPTIONS, ".control", "set num_threads=1",
              f"tran {EDGE / 10:g}n {stop():g}n 0 {STEP_NS:g}n", "wrdata wave.txt v(z)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(table, case, vdd):
    """Z as a share of VDD as the two inputs start to return, and at the end of the hold."""
    times = [t * 1e9 for t in table["time"]]
    if times[-1] < stop() - 1e-6:
        raise WaveError(f"samples end at {times[-1]:g} ns, before the hold's end at {stop():g} ns")
    z = table["z"]
    return {"z_set_pct": 100 * value_at(times, z, MOVE) / vdd, "z_end_pct": 100 * value_at(times, z, stop()) / vdd}


def misses(case, figures):
    """The limits a case's figures miss, each as a line to print: Z set to its level by all four
    inputs, and still there at the end."""
    found = []
    for key, when in (("z_set_pct", "once all four inputs set it"), ("z_end_pct", "at the end of the hold")):
        value = figures[key]
        good = value >= 100 - RAIL_PCT if case.level else value <= RAIL_PCT
        if not good:
            rail = "VDD" if case.level else "VGND"
            found.append(f"{key} = {value:.4g}: Z is not within {RAIL_PCT:g} % of {rail} {when}")
    return found


def worst(results, key, level):
    """The figure farthest from the rail Z holds, over (case, figures) pairs, with its case."""
    if not results:
        raise ValueError("no results to pick from")
    pick = min if level else max
    case, figures = pick(results, key=lambda item: item[1][key])
    return figures[key], case


def run_case(netlist, corner, case, folder):
    work = os.path.join(folder, f"{corner}_{case.name}")
    ngspice.run(deck(netlist, corner, case), work)
    table = read_table(os.path.join(work, "wave.txt"), ["z"])
    return measure(table, case, ngspice.CORNERS[corner]["vdd"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ifripple.bench.ctree")
    parser.add_argument("--netlist", default="build/extracted/ifr_ctree.spice",
                        help="extracted netlist, from signoff extract")
    parser.add_argument("--out", default="build/bench", help="run folders")
    options.add_corners(parser, "ss_125")
    options.add_jobs(parser)
    args = parser.parse_args(argv)
    corners = options.corners_of(parser, args)
    if not os.path.isfile(args.netlist):
        print(f"error: {args.netlist}: no netlist; run `signoff extract signoff/ifripple.toml ifr_ctree`",
              file=sys.stderr)
        return 1
    try:
        options.output_folder(args.out, "--out")
    except options.PathError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"# python -m ifripple.bench.ctree --netlist {args.netlist}: ngspice, {LOAD_FF:g} fF on Z; all four "
          f"inputs flip Z at {SET:g} ns, two return at {MOVE:g} ns ({EDGE * 1e3:g} ps edges), Z read {HOLD_NS:g} ns "
          f"later; cases name Z's level and D0 to D3 in the hold; limit: Z within {RAIL_PCT:g} % of its rail "
          "before the return and at the end")
    jobs = [(corner, case) for corner in corners for case in cases()]
    folder = os.path.join(args.out, "ifr_ctree")
    failed = False
    results = {}
    with ThreadPoolExecutor(max_workers=max(1, min(args.jobs, len(jobs)))) as pool:
        futures = {job: pool.submit(run_case, args.netlist, job[0], job[1], folder) for job in jobs}
    for (corner, case), future in futures.items():
        try:
            figures = future.result()
        except (WaveError, ngspice.SimulationError) as error:
            print(f"error: {corner} {case.name}: {error}", file=sys.stderr)
            failed = True
            continue
        for key, value in figures.items():
            print(f"{corner}.{case.name}.{key} = {value:.3f}")
        for line in misses(case, figures):
            print(f"error: {corner} {case.name}: {line}", file=sys.stderr)
            failed = True
        results.setdefault((corner, case.level), []).append((case, figures))

    # worst over cases, by corner and level
    for (corner, level), items in sorted(results.items()):
        value, case = worst(items, "z_end_pct", level)
        print(f"{corner}.{'high' if level else 'low'}.z_end_pct = {value:.3f}  # worst, case {case.name}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
