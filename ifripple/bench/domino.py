"""Precharge and evaluate delays of a domino cell, from its extracted netlist."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

from ifripple import options
from ifripple.bench import ngspice
from ifripple.bench.waves import WaveError, crossing, read_table, value_at

# PC edges, ns; inputs are set before PC rises and held. A cell may give a longer evaluate and
# precharge (the matched delay, which is a delay line).
PC_RISE = 1.0
PC_FALL = 3.0
STOP = 4.0
EDGE = 0.05          # PC ramp, 0 to 100 %
LOAD_FF = 2.0        # on each output
STEP_PS = 2          # also the largest step: delays agree within 0.1 ps with a 0.5 ps, reltol 1e-5 run

# ngspice's default chgtol is more than a few-fF node holds (plan, section 8)
OPTIONS = ".options reltol=1e-3 chgtol=1e-17"

# limits, as signoff's logic check: the rail that evaluates ends within 10 % of VDD before PC falls,
# and the rail that must stay low never leaves its rail by more than 10 % of VDD
SETTLED_MIN_PCT = 90.0
OTHER_PEAK_MAX_PCT = 10.0


@dataclass(frozen=True)
class Case:
    name: str
    inputs: tuple     # static input levels, (port, 0 or 1)
    rises: str        # the output that must evaluate high, or None
    stays: str        # the output that must stay low, or None


CELLS = {
    "ifr_mdslice": {
        "ports": "PC LOG VGND VNB VPB VPWR MD",
        "window": (4.5, 7.0),
        "outputs": ["MD"],
        "cases": [
            Case("logical", (("LOG", 1),), "MD", None),
            Case("add", (("LOG", 0),), None, "MD"),
        ],
    },
    "ifr_carry": {
        # PCA follows PC, as in an add
        "ports": "AT AF BT BF CIT CIF PC PC VGND VNB VPB VPWR XT XF COT COF S",
        "outputs": ["XT", "XF", "COT", "COF", "S"],
        "cases": [
            Case("xor", (("AT", 1), ("AF", 0), ("BT", 0), ("BF", 1), ("CIT", 0), ("CIF", 0)), "XT", "XF"),
            Case("xnor", (("AT", 0), ("AF", 1), ("BT", 0), ("BF", 1), ("CIT", 0), ("CIF", 0)), "XF", "XT"),
            Case("generate", (("AT", 1), ("AF", 0), ("BT", 1), ("BF", 0), ("CIT", 0), ("CIF", 0)),
                 "COT", "COF"),
            Case("kill", (("AT", 0), ("AF", 1), ("BT", 0), ("BF", 1), ("CIT", 0), ("CIF", 0)), "COF", "COT"),
            Case("propagate_true", (("AT", 1), ("AF", 0), ("BT", 0), ("BF", 1), ("CIT", 1), ("CIF", 0)),
                 "COT", "COF"),
            Case("propagate_false", (("AT", 0), ("AF", 1), ("BT", 1), ("BF", 0), ("CIT", 0), ("CIF", 1)),
                 "COF", "COT"),
            Case("sum_of_xor", (("AT", 1), ("AF", 0), ("BT", 0), ("BF", 1), ("CIT", 0), ("CIF", 1)),
                 "S", None),
            Case("sum_of_xnor", (("AT", 1), ("AF", 0), ("BT", 1), ("BF", 0), ("CIT", 1), ("CIF", 0)),
                 "S", None),
            Case("no_sum", (("AT", 1), ("AF", 0), ("BT", 0), ("BF", 1), ("CIT", 1), ("CIF", 0)), None, "S"),
        ],
    },
    "ifr_logic": {
        "ports": "AT BT XT FAND FOR FXOR PC VGND VNB VPB VPWR L",
        "outputs": ["L"],
        "cases": [
            Case("and", (("AT", 1), ("BT", 1), ("FAND", 1)), "L", None),
            Case("or_a", (("AT", 1), ("FOR", 1)), "L", None),
            Case("or_b", (("BT", 1), ("FOR", 1)), "L", None),
            Case("xor", (("XT", 1), ("FXOR", 1)), "L", None),
            Case("and_half", (("AT", 1), ("FAND", 1)), None, "L"),
            Case("xor_off", (("AT", 1), ("BT", 1), ("FXOR", 1)), None, "L"),
        ],
    },
    "ifr_instage": {
        "ports": "D POS NEG ZERO PC VGND VNB VPB VPWR T F",
        "outputs": ["T", "F"],
        "cases": [
            Case("true", (("D", 1), ("POS", 1), ("NEG", 0), ("ZERO", 0)), "T", "F"),
            Case("true_inverted", (("D", 0), ("POS", 0), ("NEG", 1), ("ZERO", 0)), "T", "F"),
            Case("false", (("D", 0), ("POS", 1), ("NEG", 0), ("ZERO", 0)), "F", "T"),
            Case("false_inverted", (("D", 1), ("POS", 0), ("NEG", 1), ("ZERO", 0)), "F", "T"),
            Case("false_zero", (("D", 1), ("POS", 0), ("NEG", 0), ("ZERO", 1)), "F", "T"),
        ],
    },
}


def window(cell):
    """PC's falling edge and the run's end, ns."""
    return CELLS[cell].get("window", (PC_FALL, STOP))


def deck(cell, netlist, corner, case):
    spec = CELLS[cell]
    fall, stop = window(cell)
    lines = ngspice.opening(f"{cell} precharge and evaluate, case {case.name}, corner {corner}", corner, netlist)
    for port, level in case.inputs:
        lines.append(f"V{port} {port} 0 {{{level}*vdd}}")
    lines.append(f"Vpc PC 0 PWL(0 0 {PC_RISE}n 0 {PC_RISE + EDGE}n {{vdd}} {fall}n {{vdd}} "
                 f"{fall + EDGE}n 0)")
    for output in spec["outputs"]:
        lines.append(f"Cload_{output} {output} 0 {LOAD_FF}f")
    lines.append(f"Xdut {spec['ports']} {cell}")
    names = ["pc"] + [output.lower() for output in spec["outputs"]]
    lines += [OPTIONS, ".control", "set num_threads=1", f"tran {STEP_PS}p {stop}n 0 {STEP_PS}p",
              "wrdata wave.txt " + " ".join(f"v({name})" for name in names), ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def measure(table, case, vdd, fall=PC_FALL, stop=STOP):
    """Delays in ps from PC at 50 % to the rising rail at 50 %, and back; checks of the other rail."""
    half = vdd / 2
    times = [t * 1e9 for t in table["time"]]
    pc = table["pc"]
    pc_up = crossing(times, pc, half, True, 0, fall)
    pc_down = crossing(times, pc, half, False, fall, stop)
    figures = {}
    if case.rises:
        rise = table[case.rises.lower()]
        figures["evaluate_ps"] = (crossing(times, rise, half, True, pc_up, pc_down) - pc_up) * 1e3
        figures["precharge_ps"] = (crossing(times, rise, half, False, pc_down, stop) - pc_down) * 1e3
        figures["settled_pct"] = 100 * value_at(times, rise, fall) / vdd
    if case.stays:
        figures["other_peak_pct"] = 100 * max(table[case.stays.lower()]) / vdd
    return figures


def misses(figures):
    """The limits a case's figures miss, each as a line to print."""
    found = []
    if "settled_pct" in figures and not figures["settled_pct"] >= SETTLED_MIN_PCT:
        found.append(f"settled_pct = {figures['settled_pct']:.4g}, under {SETTLED_MIN_PCT:g}: "
                     "the rail did not evaluate before PC fell")
    if "other_peak_pct" in figures and not figures["other_peak_pct"] <= OTHER_PEAK_MAX_PCT:
        found.append(f"other_peak_pct = {figures['other_peak_pct']:.4g}, over {OTHER_PEAK_MAX_PCT:g}: "
                     "the rail that must stay low rose")
    return found


def worst(results, key):
    """Largest figure over (case, figures) pairs, with the case that gave it."""
    if not results:
        raise ValueError("no results to pick from")
    case, figures = max(results, key=lambda item: item[1][key])
    return figures[key], case


def run_case(cell, netlist, corner, case, folder):
    text, names = deck(cell, netlist, corner, case)
    work = os.path.join(folder, f"{corner}_{case.name}")
    ngspice.run(text, work)
    table = read_table(os.path.join(work, "wave.txt"), names)
    return measure(table, case, ngspice.CORNERS[corner]["vdd"], *window(cell))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ifripple.bench.domino")
    parser.add_argument("cell", choices=sorted(CELLS))
    parser.add_argument("--netlist", required=True, help="extracted netlist, from signoff extract")
    parser.add_argument("--out", default="build/bench", help="run folders")
    options.add_corners(parser, "tt,ss,ss_125")
    options.add_jobs(parser)
    args = parser.parse_args(argv)
    corners = options.corners_of(parser, args)
    try:
        ngspice.ports_of(args.netlist, args.cell, "--netlist")
        options.output_folder(args.out, "--out")
    except (ngspice.SimulationError, options.PathError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"# python -m ifripple.bench.domino {args.cell} --netlist {args.netlist}: ngspice, "
          f"{LOAD_FF:g} fF on each output, PC edge {EDGE * 1e3:g} ps, delays 50 % to 50 %, "
          f"largest step {STEP_PS} ps; limits: settled_pct at least {SETTLED_MIN_PCT:g}, "
          f"other_peak_pct at most {OTHER_PEAK_MAX_PCT:g}")
    cases = CELLS[args.cell]["cases"]
    jobs = [(corner, case) for corner in corners for case in cases]
    folder = os.path.join(args.out, args.cell)
    failed = False
    results = {}
    with ThreadPoolExecutor(max_workers=max(1, min(args.jobs, len(jobs)))) as pool:
        futures = {job: pool.submit(run_case, args.cell, args.netlist, job[0], job[1], folder) for job in jobs}
    for (corner, case), future in futures.items():
        try:
            figures = future.result()
        except (WaveError, ngspice.SimulationError) as error:
            print(f"error: {corner} {case.name}: {error}", file=sys.stderr)
            failed = True
            continue
        for key, value in figures.items():
            print(f"{corner}.{case.name}.{key} = {value:.4g}")
        for line in misses(figures):
            print(f"error: {corner} {case.name}: {line}", file=sys.stderr)
            failed = True
        if case.rises:
            results.setdefault((corner, case.rises), []).append((case, figures))

    # worst over cases, by corner and rail
    for (corner, rail), items in sorted(results.items()):
        for key in ("evaluate_ps", "precharge_ps"):
            value, case = worst(items, key)
            print(f"{corner}.{rail}.{key} = {value:.4g}  # worst, case {case.name}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
