"""Decks that hold a whole table of one arc, and what they measure."""

import os
import re

from ifripple.bench import ngspice
from ifripple.bench.waves import WaveError, crossing, read_rows
from ifripple.cells import FUNCTIONS
from ifripple.char.arcs import output_edges

# sky130_fd_sc_hd's thresholds: delays at 50 %, slews from 20 % to 80 %
DELAY_AT = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8

# the characterisation grid: input slew (20 to 80 %, ns) and output load (pF)
SLEWS = (0.01, 0.05, 0.15, 0.4, 1.0)
LOADS = (0.001, 0.004, 0.012, 0.03, 0.06)

START = 0.2       # ns before the first edge
STEP = 0.1        # ns, largest time step; the source's corners are breakpoints
OTHER_LOAD = 0.001  # pF on the outputs an arc does not measure
SETTLED = 0.02    # of VDD: how far from its rail an output may end a window
END_SLACK = 1e-6  # ns a table may end short of its last window: wrdata writes time to nine digits

# time after each edge: fixed, plus the input ramp twice and 100 ns a pF of load; ifr_mdslice's
# output rises 2 ns after PC at ss, so the fixed part is 3 ns
SETTLE_FIXED = 3.0
SETTLE_PER_PF = 100.0


def ramp(slew):
    """Full 0 to 100 % ramp of a straight edge whose 20 to 80 % time is slew."""
    return slew / (SLEW_HIGH - SLEW_LOW)


# A charge tolerance under the charge of a few-fF node: ngspice's default (1e-14 C) is more, so its
# error control never acts on an edge and only a largest step of a few ps kept tables true. With
# chgtol 1e-17 the error control sets the step on every edge, and a table lands within 1 % or 1 ps of
# a Gear run at reltol 1e-4, chgtol 1e-18 and 1 ps (tests/test_char.py). Trapezoidal integration
# takes about a fifth fewer points than Gear at the same trtol and lands as close.
OPTIONS = ".options reltol=1e-3 trtol=0.3 chgtol=1e-17"


def settle(slew, load):
    return SETTLE_FIXED + 2 * ramp(slew) + SETTLE_PER_PF * load


def pulse(level_from, level_to, vdd, slew, load):
    """PWL points of an input that moves once at START and back after the settling time."""
    full = ramp(slew)
    wait = settle(slew, load)
    first = START
    second = START + full + wait
    low, high = level_from * vdd, level_to * vdd
    return [(0, low), (first, low), (first + full, high), (second, high), (second + full, low),
            (second + full + wait, low)]


def edges(slew, load):
    return START, START + ramp(slew) + settle(slew, load)


def stop_of(slew, load, windows=2):
    """ns at which a point's run ends: after its first window, or its second."""
    points = pulse(0, 1, 1, slew, load)
    return points[3][0] if windows == 1 else points[-1][0]


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g}n {v:.6g}" for t, v in points) + ")"


def deck(cell, netlist, ports, corner, pin, points, outputs, title, measured=None, falling=False, start=None,
         windows=2):
    """One deck: at each point (slew, load, state) the pin pulses up and back, the others held; with
    falling, down and back. start gives outputs their level as each run begins, where no input sets it.
    With one window a run ends before the pin moves back; with no measured output every output takes
    the point's load."""
    vdd = ngspice.CORNERS[corner]["vdd"]
    lines = ngspice.opening(title, corner, netlist)
    held = dict(points[0][2])
    for port in held:
        lines.append(f"V{port} {port} 0 dc {held[port] * vdd:.6g}")
    first_slew, first_load, _ = points[0]
    levels = (1, 0) if falling else (0, 1)
    lines.append(f"V{pin} {pin} 0 {pwl(pulse(*levels, vdd, first_slew, first_load))}")
    loaded = [output for output in outputs if measured in (None, output)]
    for output in outputs:
        load = first_load if output in loaded else OTHER_LOAD
        lines.append(f"Cload_{output} {output} 0 {load * 1e3:.6g}f")
    lines.append(f"Xdut {ports} {cell}")

    # held only through the operating point; each run starts from it
    for output, level in (start or {}).items():
        lines.append(f".ic v({output.lower()})={level * vdd:.6g}")

    # slews are read between the points the error control chose
    lines.append(OPTIONS)
    names = [f"v({pin.lower()})"] + [f"v({o.lower()})" for o in outputs] + ["i(vpwr)"]
    lines += [".control", "set num_threads=1", "set wr_singlescale"]
    for index, (slew, load, state) in enumerate(points):
        stop = stop_of(slew, load, windows)
        for port, level in state:
            lines.append(f"alter @V{port}[dc] = {level * vdd:.6g}")
        lines.append(f"alter @V{pin}[pwl] = [ " + " ".join(
            f"{t * 1e-9:.6g} {v:.6g}" for t, v in pulse(*levels, vdd, slew, load)) + " ]")
        for output in loaded:
            lines.append(f"alter Cload_{output} = {load * 1e-12:.6g}")

        # nine digits, as wrdata writes time: at a slew off the grid six would end the run short of its window
        lines.append(f"tran {min(STEP, ramp(slew) / 20):.6g}n {stop:.9g}n 0 {STEP:.6g}n")
        lines.append(f"wrdata point{index}.txt " + " ".join(names))
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def read_point(path, count):
    """A wr_singlescale table, as columns: time then count values a line."""
    return [list(column) for column in zip(*read_rows(path, count + 1))]


def measure_point(columns, outputs, output, sense, vdd, slew, load, rise_only=False, edge=None):
    """Delay, slew and energy of the output's two edges at one grid point, in ns and pJ; a rise-only
    arc's output answers the first edge alone, and so does a state-holding cell's, whose pin's first
    edge is the arc's edge."""
    if len(columns) != len(outputs) + 3 or any(len(column) != len(columns[0]) for column in columns):
        raise WaveError(f"{len(columns)} columns of {'/'.join(str(len(c)) for c in columns)} samples; expected "
                        f"time, pin, {len(outputs)} outputs and supply, of one length")
    times = [t * 1e9 for t in columns[0]]
    pin = columns[1]
    wave = columns[2 + outputs.index(output)]
    supply = columns[-1]
    first, second = edges(slew, load)
    full = ramp(slew)
    wait = settle(slew, load)
    rising_out = sense == "positive_unate"
    windows = (("first", first, True), ("second", second, False))
    if edge:
        windows = (("first", first, edge == "rise"),)
    elif rise_only:
        windows = windows[:1]
    result = {}
    for _, start, pin_rising in windows:
        stop = start + full + wait
        if times[-1] < stop - END_SLACK:
            raise WaveError(f"samples end at {times[-1]:g} ns, before the window's end at {stop:g} ns")
        out_rising = pin_rising == rising_out
        for when in (baseline_start(start, stop), stop):
            _settled(times, wave, vdd if out_rising else 0.0, vdd, when)
        t_in = crossing(times, pin, DELAY_AT * vdd, pin_rising, start, start + full)
        t_out = crossing(times, wave, DELAY_AT * vdd, out_rising, start, stop)
        low = crossing(times, wave, (SLEW_LOW if out_rising else SLEW_HIGH) * vdd, out_rising, start, stop)
        high = crossing(times, wave, (SLEW_HIGH if out_rising else SLEW_LOW) * vdd, out_rising, start, stop)
        energy = _energy(times, supply, vdd, start, stop) - _baseline(times, supply, vdd, start, stop)
        if out_rising:
            energy -= load * vdd * vdd
        key = "rise" if out_rising else "fall"
        result[key] = {"delay": t_out - t_in, "slew": high - low, "energy": energy}
    return result


def baseline_start(start, stop):
    """ns from which a window's current is taken as leakage: its last tenth."""
    return stop - (stop - start) / 10


def _settled(times, wave, rail, vdd, stop):
    """The output must be near its rail once the leakage baseline starts and at the window's end, or
    the window was too short and the baseline would hold the edge's own current."""
    index = max(k for k, t in enumerate(times) if t <= stop) if times[0] <= stop else None
    if index is None:
        raise WaveError(f"no samples before {stop:g} ns")
    if abs(wave[index] - rail) > SETTLED * vdd:
        raise WaveError(f"output at {wave[index]:.3f} V, not settled to {rail:g} V by {stop:g} ns")


def _energy(times, current, vdd, start, stop):
    """pJ drawn from VPWR between start and stop (ns); ngspice's source current is negative."""
    total = 0.0
    for k in range(1, len(times)):
        t0, t1 = times[k - 1], times[k]
        if t1 <= start or t0 >= stop:
            continue
        a, b = max(t0, start), min(t1, stop)
        if b <= a:
            continue
        frac0 = (a - t0) / (t1 - t0) if t1 > t0 else 0
        frac1 = (b - t0) / (t1 - t0) if t1 > t0 else 1
        i0 = current[k - 1] + (current[k] - current[k - 1]) * frac0
        i1 = current[k - 1] + (current[k] - current[k - 1]) * frac1
        total += -(i0 + i1) / 2 * (b - a)
    return total * vdd * 1e3  # A ns V is nJ; in pJ


def _baseline(times, current, vdd, start, stop):
    """Leakage over the window, from the current in its last tenth, in pJ."""
    tail = [-i for t, i in zip(times, current) if baseline_start(start, stop) <= t <= stop]
    if not tail:
        raise WaveError(f"no samples to take leakage from before {stop:g} ns")
    return sum(tail) / len(tail) * (stop - start) * vdd * 1e3


def pin_moves(arc, edges):
    """The pin's first edge (None: rising, and measured in each window it moves) and the windows a
    run needs, for the output edges wanted of an arc."""
    if set(edges) - set(output_edges(arc)) or len(set(edges)) != len(edges) or not edges:
        raise ValueError(f"{arc.cell}: {arc.pin} to {arc.output} has no edges {', '.join(edges) or 'given'}")
    if arc.edge:
        return arc.edge, 1
    if len(edges) == 2:
        return None, 2
    if arc.rise_only:
        return None, 1
    return ("rise" if (edges[0] == "rise") == (arc.sense == "positive_unate") else "fall"), 1


def run_points(cell, netlist, ports, corner, arc, points, outputs, folder, title, edges=None):
    """Measure the arc's output edges (default: all it has) at each point (slew, load, state). Both
    edges take two windows, the pin up and back; one edge takes one window, with the pin moving the
    way that gives it."""
    edges = tuple(edges or output_edges(arc))
    start = None
    sources = points
    if arc.edge:
        # a state-holding cell: the node has no source, and the output starts at the other rail
        node = FUNCTIONS[cell].state.node
        sources = [(slew, load, tuple((p, v) for p, v in state if p != node)) for slew, load, state in points]
        start = {arc.output: 0 if output_edges(arc) == ("rise",) else 1}
    pin_edge, windows = pin_moves(arc, edges)
    text, names = deck(cell, netlist, ports, corner, arc.pin, sources, outputs, title, measured=arc.output,
                       falling=pin_edge == "fall", start=start, windows=windows)
    ngspice.run(text, folder)
    vdd = ngspice.CORNERS[corner]["vdd"]
    results = []
    for index, (slew, load, state) in enumerate(points):
        columns = read_point(os.path.join(folder, f"point{index}.txt"), len(names))
        try:
            results.append(measure_point(columns, outputs, arc.output, arc.sense, vdd, slew, load,
                                         arc.rise_only, pin_edge))
        except WaveError as error:
            raise WaveError(f"{title}, slew {slew} ns, load {load} pF, {dict(state)}: {error}") from None
    return results



def probe_pin(cell, netlist, ports, corner, found, outputs, slew, load, folder, title):
    """Measure arcs of one pin at one grid point in each of their side states, from one deck over the
    union of those states, every output at the load; results a state, in each arc's order."""
    pins = {arc.pin for arc in found}
    if len(pins) != 1 or any(arc.edge for arc in found):
        raise ValueError(f"{cell}: a probe deck serves one pin of a cell that holds no state, not {sorted(pins)}")
    union = list(dict.fromkeys(state for arc in found for state in arc.states))
    windows = 2 if any(len(output_edges(arc)) == 2 for arc in found) else 1
    points = [(slew, load, state) for state in union]
    text, names = deck(cell, netlist, ports, corner, found[0].pin, points, outputs, title, windows=windows)
    ngspice.run(text, folder)
    vdd = ngspice.CORNERS[corner]["vdd"]
    columns = {state: read_point(os.path.join(folder, f"point{index}.txt"), len(names))
               for index, state in enumerate(union)}
    results = {}
    for arc in found:
        results[arc] = []
        for state in arc.states:
            try:
                results[arc].append(measure_point(columns[state], outputs, arc.output, arc.sense, vdd, slew, load,
                                                  arc.rise_only or windows == 1))
            except WaveError as error:
                raise WaveError(f"{title}, {arc.output}, {dict(state)}: {error}") from None
    return results


# pin capacitance: charge over swing

CAP_SLEW = 0.05   # ns
CAP_SETTLE = 1.0  # ns


def capacitance_deck(cell, netlist, ports, corner, pin, states, outputs, title):
    vdd = ngspice.CORNERS[corner]["vdd"]
    lines = ngspice.opening(title, corner, netlist)
    for port, level in states[0]:
        lines.append(f"V{port} {port} 0 dc {level * vdd:.6g}")
    full = ramp(CAP_SLEW)
    edge = [(0, 0), (START, 0), (START + full, vdd), (START + full + CAP_SETTLE, vdd),
            (START + 2 * full + CAP_SETTLE, 0), (START + 2 * full + 2 * CAP_SETTLE, 0)]
    lines.append(f"V{pin} {pin} 0 {pwl(edge)}")
    for output in outputs:
        lines.append(f"Cload_{output} {output} 0 1f")
    lines += [f"Xdut {ports} {cell}", OPTIONS, ".control", "set num_threads=1", "set wr_singlescale"]
    names = [f"v({pin.lower()})", f"i(v{pin.lower()})"]
    for index, state in enumerate(states):
        for port, level in state:
            lines.append(f"alter @V{port}[dc] = {level * vdd:.6g}")
        lines.append(f"tran {STEP / 10:.6g}n {edge[-1][0]:.6g}n 0 {STEP:.6g}n")
        lines.append(f"wrdata cap{index}.txt " + " ".join(names))
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def capacitances(cell, netlist, ports, corner, pin, states, outputs, folder, title):
    """Rise and fall capacitance in pF of one input, one pair a state."""
    ngspice.run(capacitance_deck(cell, netlist, ports, corner, pin, states, outputs, title), folder)
    vdd = ngspice.CORNERS[corner]["vdd"]
    full = ramp(CAP_SLEW)
    result = []
    for index in range(len(states)):
        columns = read_point(os.path.join(folder, f"cap{index}.txt"), 2)
        times = [t * 1e9 for t in columns[0]]
        rise = _charge(times, columns[2], START, START + full + CAP_SETTLE)
        fall = _charge(times, columns[2], START + full + CAP_SETTLE, START + 2 * full + 2 * CAP_SETTLE)
        result.append((abs(rise) / vdd, abs(fall) / vdd))
    return result


def _charge(times, current, start, stop):
    """pC through a source between start and stop (ns)."""
    total = 0.0
    for k in range(1, len(times)):
        t0, t1 = times[k - 1], times[k]
        a, b = max(t0, start), min(t1, stop)
        if b > a:
            i0 = current[k - 1] + (current[k] - current[k - 1]) * (a - t0) / (t1 - t0)
            i1 = current[k - 1] + (current[k] - current[k - 1]) * (b - t0) / (t1 - t0)
            total += (i0 + i1) / 2 * (b - a)
    if total == 0.0:
        raise WaveError(f"no charge between {start:g} and {stop:g} ns")
    return total * 1e3  # A ns is nC; in pC


# leakage

LEAK_LINE = re.compile(r"^(leak|level)\s+(\d+)\s+(-?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")

# an output held by the cell must end the operating point this close to its rail, as a share of VDD
HELD_MARGIN = 0.1


def leakage(cell, netlist, ports, corner, inputs, states, folder, title, start=None):
    """Leakage power in nW of each state at DC: the power that every source delivers, the supplies,
    the nwell's and the inputs' held high. start gives outputs the level that a state-holding cell
    holds in every state; each operating point is led there and must end there."""
    vdd = ngspice.CORNERS[corner]["vdd"]
    lines = ngspice.opening(title, corner, netlist)
    for port in inputs:
        lines.append(f"V{port} {port} 0 dc 0")
    lines.append(f"Xdut {ports} {cell}")
    for output, level in (start or {}).items():
        lines.append(f".nodeset v({output.lower()})={level * vdd:.6g}")
    lines += [".control", "set num_threads=1"]
    for index, state in enumerate(states):
        for port, level in state:
            lines.append(f"alter @V{port}[dc] = {level * vdd:.6g}")
        power = [f"i(vpwr) * {vdd}", f"i(vpb) * {vdd}"]
        power += [f"i(v{port.lower()}) * {level * vdd:.6g}" for port, level in state if level]
        lines += ["op", "let leak = -(" + " + ".join(power) + ")", f"echo leak {index} $&leak"]
        for output in start or {}:
            lines += [f"let held = v({output.lower()})", f"echo level {index} $&held"]
    lines += [".endc", ".end"]
    output = ngspice.run("\n".join(lines) + "\n", folder)
    return parse_leakage(output, len(states), start, vdd)


def parse_leakage(output, count, start=None, vdd=None):
    """Leakage of each state in nW; with start, the held output's level of each state must be its own."""
    values, levels = {}, {}
    for line in output.splitlines():
        if not line.startswith(("leak", "level")):
            continue
        match = LEAK_LINE.match(line.strip())
        if not match:
            raise WaveError(f"garbled leakage line {line.strip()!r}")
        if match.group(1) == "leak":
            values[int(match.group(2))] = float(match.group(3)) * 1e9
        else:
            levels.setdefault(int(match.group(2)), []).append(float(match.group(3)))
    missing = [k for k in range(count) if k not in values]
    if missing:
        raise WaveError(f"no leakage for states {missing}")
    if start:
        wanted = list(start.values())
        for k in range(count):
            found = levels.get(k, [])
            if len(found) != len(wanted):
                raise WaveError(f"no held output level for state {k}")
            for level, value in zip(wanted, found):
                if abs(value - level * vdd) > HELD_MARGIN * vdd:
                    raise WaveError(f"state {k}: the held output is at {value:.3f} V, not {level * vdd:g} V")
    return [values[k] for k in range(count)]
