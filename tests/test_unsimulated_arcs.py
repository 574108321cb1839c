import functools
import os
import re

import pytest

from ifripple.bench import ngspice
from ifripple.cells import FUNCTIONS
from ifripple.char import simulate
from ifripple.char.arcs import HOLD, SETUP, Arc, arcs, clocks_of, constraints, evaluate
from ifripple.char.liberty import LibertyError, read_constraints, read_library
from extraction import extract

HERE = os.path.dirname(__file__)
ROOT = os.path.join(HERE, "..")
CARRY = "ifr_carry"
STAGE = "ifr_instage"
TIE = "ifr_tie"
LIBRARIES = {"tt": os.path.join(ROOT, "lib", "ifripple__tt_025C_1v80.lib"),
             "ss": os.path.join(ROOT, "lib", "ifripple__ss_100C_1v60.lib")}

# signoff's arcs check: a table entry within 5 % or 2 ps of ngspice, an energy within a factor of 1.35,
# a constraint that works at its figure and is disturbed 30 % short of it
SHARE = 0.05
FLOOR = 0.002     # ns
FACTOR = 1.35
SHORT = 0.3

# Liberty writes leakage to six decimals of a nW: a figure of zero stands for anything under half the last
LEAKAGE_DIGIT = 0.5e-6   # nW

# Gear at reltol 1e-4, tighter than the characteriser's trapezoidal decks: with a 10 ps largest step the
# carry's delays and slews land within 0.4 ps of the same decks at reltol 1e-5, chgtol 1e-18 and 2 ps
OPTIONS = ".options method=gear reltol=1e-4 chgtol=1e-17"
LARGEST_STEP = 0.01   # ns

# arc decks: time between one input's ramp and the next, and before the pin, for the outputs that the
# side inputs fire (ifr_carry's X pair) to settle
GAP = 0.3         # ns
SIDE_WAIT = 2.0   # ns

# constraint decks, as the characteriser's: the input 0.6 ns early for the reference delay, the evaluate
# time of a hold deck, and the limits of a working output
EARLY = 0.6       # ns
EVALUATE = 2.0    # ns
SETTLE = 2.0      # ns
MARGIN = 0.1      # of VDD
PUSHOUT = 0.1     # of the reference delay


class MeasureError(Exception):
    pass


# judging

def agrees(table, measured):
    """Within 5 % of the table, or 2 ps, whichever is more."""
    return abs(measured - table) <= max(SHARE * abs(table), FLOOR)


def within_factor(table, measured):
    """Both positive and neither more than 1.35 times the other."""
    return table > 0 and measured > 0 and max(table / measured, measured / table) <= FACTOR


def leakage_agrees(stated, measured):
    """Within half the last digit that Liberty writes."""
    return abs(measured - stated) <= LEAKAGE_DIGIT


def slowest(results):
    """The result of the longest delay; results are dicts with a delay."""
    if not results:
        raise MeasureError("no side states to pick from")
    return max(results, key=lambda result: result["delay"])


def short_of(figure):
    """An offset 30 % of the figure on the unsafe side, which is the smaller offset either way."""
    return figure - SHORT * abs(figure)


def works(peaks, levels, want, vdd, late=None):
    """A low output never leaves its rail by 10 % of VDD; a high one is within 10 % of VDD where its level
    is read; with late, each high output is past half VDD by the setup's deadline."""
    for output, high in want.items():
        if high:
            if levels[output] < (1 - MARGIN) * vdd:
                return False
            if late is not None and late[output] < vdd / 2:
                return False
        elif peaks[output] > MARGIN * vdd:
            return False
    return True


def table_entry(path, cell, pin, output, kind, slew, load):
    """One grid point of a table of the committed Liberty; a point off the grid is an error."""
    entry = read_library(path).get(cell)
    if entry is None:
        raise LibertyError(f"{path}: no cell {cell}")
    tables = entry["arcs"].get((pin, output), {})
    if kind not in tables:
        raise LibertyError(f"{path}: {cell} has no {kind} from {pin} to {output}")
    if slew not in simulate.SLEWS or load not in entry["loads"]:
        raise LibertyError(f"{path}: slew {slew:g} ns, load {load:g} pF is no grid point of {cell}")
    return tables[kind][simulate.SLEWS.index(slew)][entry["loads"].index(load)]


# ngspice's measures

MEASURE = re.compile(r"^(\w+)\s*=\s*(\S+)")


def measures(text, names):
    """Values of the named measures, as ngspice prints them; one missing or garbled is an error."""
    found = {}
    for line in text.splitlines():
        match = MEASURE.match(line.strip())
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"garbled measure {line.strip()!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"no measure {', '.join(missing)}")
    return found


# arcs of a precharged cell's evaluate inputs

@functools.lru_cache(maxsize=None)
def carry_arc(pin, output):
    """ifr_carry's rise-only arc of an evaluate input; the cell's arcs take a second to find."""
    return next(arc for arc in arcs(CARRY) if arc.pin == pin and arc.output == output and arc.rise_only)


def arc_steps(cell, arc, state):
    """The input groups that rise in turn from precharge, all low: each clock but the pin, then the side
    inputs that are high in the state, then the pin; with the input levels after each, every one legal."""
    function = FUNCTIONS[cell]
    levels = dict(state)
    clocks = [clock for clock in clocks_of(cell) if clock != arc.pin]
    if any(levels.get(clock) != 1 for clock in clocks):
        raise ValueError(f"{cell}: side state {levels} has a clock low; no evaluate sequence shows it")
    side = [port for port in function.inputs if port not in clocks and port != arc.pin and levels[port]]
    values = {port: 0 for port in function.inputs}
    steps = []
    for group in [[clock] for clock in clocks] + [side, [arc.pin]]:
        if not group:
            continue
        values.update({port: 1 for port in group})
        if function.legal and not evaluate(function.legal, values):
            raise ValueError(f"{cell}: {' '.join(group)} rising leaves the illegal state {values}")
        steps.append((group, dict(values)))
    return steps


def arc_deck(cell, netlist, ports, corner, arc, state, slew, load):
    """A plain deck of one side state: inputs rise in turn on the characteriser's straight ramp, the pin
    last; the measured output takes the load and the others 1 fF, as in the characteriser's decks. Its
    measures, and each output's level before the pin rises and after."""
    vdd = ngspice.CORNERS[corner]["vdd"]
    full = simulate.ramp(slew)
    steps = arc_steps(cell, arc, state)
    final = steps[-1][1]
    starts = {}
    start = simulate.START

    # A clock arc's side inputs are held from the start, as the characteriser and signoff hold them. Raised
    # in precharge instead, they leave the stack's inner nodes otherwise charged, and ifr_instage's PC to T
    # is then 3 % faster.
    if arc.pin in clocks_of(cell):
        steps = steps[-1:]
    for number, (group, _) in enumerate(steps):
        if number and number == len(steps) - 1:
            start += SIDE_WAIT - GAP
        starts.update({port: start for port in group})
        edge = start
        start += full + GAP
    stop = edge + full + simulate.settle(slew, load)
    outputs = FUNCTIONS[cell].outputs
    before = dict(final, **{arc.pin: 0})
    want = {"before": {output: evaluate(expression, before) for output, expression in outputs.items()},
            "after": {output: evaluate(expression, final) for output, expression in outputs.items()}}

    lines = ngspice.opening(f"{cell}: {arc.pin} rising to {arc.output}, {slew * 1e3:g} ps, {load * 1e3:g} fF, "
                            f"{corner}", corner, netlist)
    for port in FUNCTIONS[cell].inputs:
        if port in starts:
            ramp = [(0, 0), (starts[port], 0), (starts[port] + full, vdd), (stop, vdd)]
            lines.append(f"V{port} {port} 0 {simulate.pwl(ramp)}")
        else:
            lines.append(f"V{port} {port} 0 dc {final[port] * vdd:g}")
    for output in outputs:
        lines.append(f"Cload_{output} {output} 0 {(load if output == arc.output else simulate.OTHER_LOAD) * 1e3:g}f")
    lines += [f"Xdut {ports} {cell}", OPTIONS, ".control", "set num_threads=1",
              f"tran {LARGEST_STEP / 5:g}n {stop + 0.01:g}n 0 {LARGEST_STEP:g}n"]

    # energy as the characteriser takes it: the pin's window, less its last tenth's current as leakage
    pin, out = arc.pin.lower(), arc.output.lower()
    lines += [f"meas tran delay trig v({pin}) val={vdd / 2:g} rise=1 targ v({out}) val={vdd / 2:g} rise=1",
              f"meas tran slew trig v({out}) val={simulate.SLEW_LOW * vdd:g} rise=1 "
              f"targ v({out}) val={simulate.SLEW_HIGH * vdd:g} rise=1",
              f"meas tran early max v({out}) from=0 to={edge:g}n",
              f"meas tran charge integ i(vpwr) from={edge:g}n to={stop:g}n",
              f"meas tran tail avg i(vpwr) from={simulate.baseline_start(edge, stop):g}n to={stop:g}n"]
    names = ["delay", "slew", "early", "charge", "tail"]
    for when, at in (("before", edge), ("after", stop)):
        for output in outputs:
            lines.append(f"meas tran {when}_{output.lower()} find v({output.lower()}) at={at:g}n")
            names.append(f"{when}_{output.lower()}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names, want, stop - edge


def measure_arc(cell, netlist, ports, corner, arc, slew, load, folder):
    """Delay and slew (ns) and energy (pJ) of the arc in each side state, from a plain deck each; the
    outputs must keep to the function before the pin rises and after."""
    vdd = ngspice.CORNERS[corner]["vdd"]
    results = []
    for number, state in enumerate(arc.states):
        text, names, want, window = arc_deck(cell, netlist, ports, corner, arc, state, slew, load)
        found = measures(ngspice.run(text, os.path.join(folder, f"state{number}")), names)
        for when, levels in want.items():
            for output, level in levels.items():
                value = found[f"{when}_{output.lower()}"]
                if abs(value - level * vdd) > MARGIN * vdd:
                    raise MeasureError(f"{cell}, {dict(state)}: {output} at {value:.3f} V {when} {arc.pin} rises, "
                                       f"not {level * vdd:g} V")
        if found["early"] > MARGIN * vdd:
            raise MeasureError(f"{cell}, {dict(state)}: {arc.output} reaches {found['early']:.3f} V before "
                               f"{arc.pin} rises")
        energy = (-found["charge"] + found["tail"] * window * 1e-9) * vdd * 1e12 - load * vdd * vdd
        results.append({"state": state, "delay": found["delay"] * 1e9, "slew": found["slew"] * 1e9,
                        "energy": energy})
    return results


def compare_arc(extracted, corner, pin, output, slew, load):
    """The committed table entries and the slowest side state's figures; all are printed."""
    arc = carry_arc(pin, output)
    netlist = str(extracted / f"{CARRY}.spice")
    results = measure_arc(CARRY, netlist, ngspice.ports_of(netlist, CARRY), corner, arc, slew, load,
                          str(extracted / "work" / f"{pin}_{output}_{corner}"))
    table = {kind: table_entry(LIBRARIES[corner], CARRY, pin, output, kind, slew, load)
             for kind in ("cell_rise", "rise_transition", "rise_power")}
    where = f"{CARRY} {pin} rising to {output}, {corner}, {slew * 1e3:g} ps, {load * 1e3:g} fF"
    for result in results:
        print(f"{where}, {dict(result['state'])}: delay {result['delay'] * 1e3:.1f} ps, slew "
              f"{result['slew'] * 1e3:.1f} ps, energy {result['energy'] * 1e3:.1f} fJ")
    worst = slowest(results)
    print(f"{where}: Liberty {table['cell_rise'] * 1e3:.1f} ps, {table['rise_transition'] * 1e3:.1f} ps, "
          f"{table['rise_power'] * 1e3:.1f} fJ; the slowest state {worst['delay'] * 1e3:.1f} ps, "
          f"{worst['slew'] * 1e3:.1f} ps, {worst['energy'] * 1e3:.1f} fJ")
    return table, worst


# setup and hold of a precharge input

def timeline(kind, offset, slew):
    """Clock and input ramps (starts, ns) with the input's 50 % point offset from the clock's edge, positive
    on the safe side: before the rise for a setup, after the fall for a hold."""
    full = simulate.ramp(slew)
    if kind == SETUP:
        rise = simulate.START + EARLY + full
        data = rise - offset
        return {"rise": rise, "fall": None, "data": data, "stop": max(rise, data) + full + SETTLE}
    rise = simulate.START
    fall = rise + full + EVALUATE
    data = fall + offset
    return {"rise": rise, "fall": fall, "data": data, "stop": max(fall, data) + full + SETTLE}


def expected(cell, item, state, rising):
    """Each output's level in evaluate: the input's new level in a setup, its old one in a hold."""
    level = int(rising) if item.kind == SETUP else int(not rising)
    values = dict(state, **{item.pin: level, item.clock: 1})
    return {output: evaluate(expression, values) for output, expression in FUNCTIONS[cell].outputs.items()}


def constraint_deck(cell, netlist, ports, corner, item, rising, offset, deadlines=None, timed=None):
    """One deck, a run for each side state, at the characteriser's constraint slew and load: each output's
    peak and its level where it is judged; with deadlines (ns, one a state) its level then; with timed
    (outputs, one list a state) their 50 % rise."""
    vdd = ngspice.CORNERS[corner]["vdd"]
    slew = simulate.SLEWS[2]
    full = simulate.ramp(slew)
    edges = timeline(item.kind, offset, slew)
    if edges["data"] < simulate.START:
        raise ValueError(f"offset {offset:g} ns moves the input before the deck starts")
    clock = [(0, 0), (edges["rise"], 0), (edges["rise"] + full, vdd)]
    if edges["fall"] is not None:
        clock += [(edges["fall"], vdd), (edges["fall"] + full, 0)]
    clock.append((edges["stop"], clock[-1][1]))
    old, new = (0, vdd) if rising else (vdd, 0)
    data = [(0, old), (edges["data"], old), (edges["data"] + full, new), (edges["stop"], new)]
    judged = edges["stop"] if item.kind == SETUP else edges["fall"] + full / 2
    outputs = [output.lower() for output in FUNCTIONS[cell].outputs]

    lines = ngspice.opening(f"{cell}: {item.kind} of {item.pin} on {item.clock}, {'rising' if rising else 'falling'}, "
                            f"offset {offset * 1e3:g} ps, {corner}", corner, netlist)
    lines += [f"V{item.clock} {item.clock} 0 {simulate.pwl(clock)}", f"V{item.pin} {item.pin} 0 {simulate.pwl(data)}"]
    lines += [f"V{port} {port} 0 dc {level * vdd:g}" for port, level in item.states[0]]
    lines += [f"Cload_{output} {output} 0 {simulate.LOADS[0] * 1e3:g}f" for output in FUNCTIONS[cell].outputs]
    lines += [f"Xdut {ports} {cell}", OPTIONS, ".control", "set num_threads=1"]
    names = []
    for number, state in enumerate(item.states):
        lines += [f"alter @V{port}[dc] = {level * vdd:g}" for port, level in state]
        lines.append(f"tran {LARGEST_STEP / 5:g}n {edges['stop'] + 0.01:g}n 0 {LARGEST_STEP:g}n")
        for output in outputs:
            lines += [f"meas tran peak_{output}_{number} max v({output}) from=0 to={edges['stop']:g}n",
                      f"meas tran level_{output}_{number} find v({output}) at={judged:g}n"]
            names += [f"peak_{output}_{number}", f"level_{output}_{number}"]
            if deadlines:
                lines.append(f"meas tran late_{output}_{number} find v({output}) at={deadlines[number]:g}n")
                names.append(f"late_{output}_{number}")
        for output in (timed[number] if timed else []):
            lines.append(f"meas tran cross_{output.lower()}_{number} when v({output.lower()})={vdd / 2:g} rise=1")
            names.append(f"cross_{output.lower()}_{number}")
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", edges, names


def run_constraint(cell, netlist, ports, corner, item, rising, offset, folder, deadlines=None, timed=None):
    """Each state's measures by kind (peak, level, late, cross) and output; and the deck's edges."""
    text, edges, names = constraint_deck(cell, netlist, ports, corner, item, rising, offset, deadlines, timed)
    found = measures(ngspice.run(text, folder), names)
    runs = [{} for _ in item.states]
    for name, value in found.items():
        kind, output, number = name.split("_")
        runs[int(number)].setdefault(kind, {})[output.upper()] = value
    return runs, edges


def reference_delays(cell, netlist, ports, corner, item, rising, folder):
    """ns from the clock's 50 % point to the last high output's, each state, with the input 0.6 ns early;
    None where no output rises. Every state must work."""
    vdd = ngspice.CORNERS[corner]["vdd"]
    wants = [expected(cell, item, state, rising) for state in item.states]
    timed = [[output for output, high in want.items() if high] for want in wants]
    runs, edges = run_constraint(cell, netlist, ports, corner, item, rising, EARLY, folder, timed=timed)
    clock = edges["rise"] + simulate.ramp(simulate.SLEWS[2]) / 2
    delays = []
    for run, want, state in zip(runs, wants, item.states):
        if not works(run["peak"], run["level"], want, vdd):
            raise MeasureError(f"{cell}, {dict(state)}: fails with {item.pin} {EARLY:g} ns early")
        crossings = run.get("cross", {}).values()
        delays.append(max(crossings) * 1e9 - clock if crossings else None)
    return delays


def judge_constraint(extracted, corner, kind):
    """Both edges of ifr_instage's constraint on D, at the committed figure and 30 % short of it: whether
    each side state works, by edge and offset."""
    item = next(c for c in constraints(STAGE) if c.kind == kind)
    netlist = str(extracted / f"{STAGE}.spice")
    ports = ngspice.ports_of(netlist, STAGE)
    vdd = ngspice.CORNERS[corner]["vdd"]
    figures = read_constraints(LIBRARIES[corner])[(STAGE, item.pin, item.clock, kind)]
    full = simulate.ramp(simulate.SLEWS[2])
    verdicts = {}
    for edge, rising in (("rise", True), ("fall", False)):
        folder = extracted / "work" / f"{kind}_{edge}_{corner}"
        if kind == SETUP:
            references = reference_delays(STAGE, netlist, ports, corner, item, rising, str(folder / "early"))
        for name, offset in (("at", figures[edge]), ("short", short_of(figures[edge]))):
            deadlines = None
            if kind == SETUP:
                clock = timeline(kind, offset, simulate.SLEWS[2])["rise"] + full / 2
                deadlines = [clock + (reference or 0) * (1 + PUSHOUT) for reference in references]
            runs, _ = run_constraint(STAGE, netlist, ports, corner, item, rising, offset, str(folder / name),
                                     deadlines)
            verdicts[(edge, name)] = [works(run["peak"], run["level"], expected(STAGE, item, state, rising), vdd,
                                            run.get("late")) for run, state in zip(runs, item.states)]
            print(f"{STAGE} {kind} of {item.pin} on {item.clock}, {edge}, {corner}: {name} {offset * 1e3:.1f} ps, "
                  f"works in {sum(verdicts[(edge, name)])} of {len(item.states)} side states")
    return verdicts


# leakage of a cell with no arcs

def leakage(cell, netlist, ports, corner, folder):
    """nW that every source delivers at the operating point; the cell has no inputs."""
    vdd = ngspice.CORNERS[corner]["vdd"]
    lines = ngspice.opening(f"{cell}: leakage, {corner}", corner, netlist)
    lines += [f"Xdut {ports} {cell}", OPTIONS, ".control", "set num_threads=1", "op",
              f"let leakage = -(i(vpwr) + i(vpb)) * {vdd:g} * 1e9", "print leakage", ".endc", ".end"]
    return measures(ngspice.run("\n".join(lines) + "\n", folder), ["leakage"])["leakage"]


# the cells extracted by signoff into the test's own folder

@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    return extract([CARRY, STAGE, TIE], tmp_path_factory.mktemp("unsimulated"))


# the judging, on made-up figures

def test_agreement_just_past_five_percent_fails():
    assert agrees(0.400, 0.400 * (1 + SHARE) - 1e-9)
    assert not agrees(0.400, 0.400 * (1 + SHARE) + 1e-9)
    assert not agrees(0.400, 0.400 * (1 - SHARE) - 1e-9)


def test_agreement_just_past_two_picoseconds_fails():
    assert agrees(0.020, 0.020 + FLOOR - 1e-9)
    assert not agrees(0.020, 0.020 + FLOOR + 1e-9)
    assert not agrees(0.020, 0.020 - FLOOR - 1e-9)


def test_energy_just_past_its_factor_fails_either_way():
    assert within_factor(0.080, 0.080 * FACTOR - 1e-9)
    assert not within_factor(0.080, 0.080 * FACTOR + 1e-9)
    assert not within_factor(0.080 * FACTOR + 1e-9, 0.080)
    assert not within_factor(0.080, -0.001)


def test_leakage_just_past_the_last_digit_fails():
    assert leakage_agrees(0.0, LEAKAGE_DIGIT - 1e-12)
    assert not leakage_agrees(0.0, LEAKAGE_DIGIT + 1e-12)
    assert not leakage_agrees(LEAKAGE_DIGIT + 1e-12, 0.0)


def test_slowest_state_in_either_order():
    results = [{"state": "a", "delay": 0.41}, {"state": "b", "delay": 0.45}]
    assert slowest(results)["state"] == "b"
    assert slowest(list(reversed(results)))["state"] == "b"


def test_no_states_fails():
    with pytest.raises(MeasureError):
        slowest([])


def test_short_is_on_the_unsafe_side_of_either_sign():
    assert short_of(0.050) == pytest.approx(0.035)
    assert short_of(-0.036) == pytest.approx(-0.0468)


def test_low_output_just_past_its_margin_fails():
    want = {"T": 1, "F": 0}
    levels = {"T": 1.8, "F": 0.0}
    assert works({"T": 1.8, "F": MARGIN * 1.8 - 1e-6}, levels, want, 1.8)
    assert not works({"T": 1.8, "F": MARGIN * 1.8 + 1e-6}, levels, want, 1.8)


def test_high_output_just_short_of_its_rail_fails():
    want = {"T": 1, "F": 0}
    peaks = {"T": 1.8, "F": 0.0}
    assert works(peaks, {"T": (1 - MARGIN) * 1.8, "F": 0.0}, want, 1.8)
    assert not works(peaks, {"T": (1 - MARGIN) * 1.8 - 1e-6, "F": 0.0}, want, 1.8)


def test_high_output_short_of_half_by_its_deadline_fails():
    want = {"T": 1, "F": 0}
    peaks, levels = {"T": 1.8, "F": 0.0}, {"T": 1.8, "F": 0.0}
    assert works(peaks, levels, want, 1.8, {"T": 0.9, "F": 0.0})
    assert not works(peaks, levels, want, 1.8, {"T": 0.9 - 1e-6, "F": 0.0})


def test_measures_are_read_by_name():
    text = "delay               =  4.530392e-10 targ=  3.1e-09 trig=  2.6e-09\nslew = 6.2e-11\n"
    assert measures(text, ["delay", "slew"]) == {"delay": 4.530392e-10, "slew": 6.2e-11}


def test_missing_measure_fails():
    with pytest.raises(MeasureError, match="no measure slew"):
        measures("delay = 4.5e-10\n", ["delay", "slew"])


def test_garbled_measure_fails():
    with pytest.raises(MeasureError, match="garbled"):
        measures("delay = 4.5e-1x\n", ["delay"])


def test_off_grid_point_fails():
    with pytest.raises(LibertyError, match="no grid point"):
        table_entry(LIBRARIES["tt"], CARRY, "AT", "COT", "cell_rise", 0.06, 0.004)


def test_missing_arc_fails():
    with pytest.raises(LibertyError, match="no cell_fall from AT to COT"):
        table_entry(LIBRARIES["tt"], CARRY, "AT", "COT", "cell_fall", 0.05, 0.004)


def test_liberty_cut_short_fails(tmp_path):
    text = open(LIBRARIES["tt"]).read()
    cell = text.index('cell ("ifr_carry")')
    (tmp_path / "cut.lib").write_text(text[:text.index('pin ("COT")', cell)])
    with pytest.raises(LibertyError):
        table_entry(str(tmp_path / "cut.lib"), CARRY, "AT", "COT", "cell_rise", 0.05, 0.004)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(LibertyError, match="cannot read"):
        table_entry(str(tmp_path / "none.lib"), CARRY, "AT", "COT", "cell_rise", 0.05, 0.004)


def test_sequence_rises_from_precharge_clocks_first():
    arc = Arc(CARRY, "AT", "COT", "positive_unate", (), rise_only=True)
    state = (("AF", 0), ("BT", 1), ("BF", 0), ("CIT", 0), ("CIF", 0), ("PC", 1), ("PCA", 1))
    assert [group for group, _ in arc_steps(CARRY, arc, state)] == [["PC"], ["PCA"], ["BT"], ["AT"]]


def test_illegal_side_state_fails():
    arc = Arc(CARRY, "AT", "COT", "positive_unate", (), rise_only=True)
    with pytest.raises(ValueError, match="illegal"):
        arc_steps(CARRY, arc, (("AF", 1), ("BT", 1), ("BF", 0), ("CIT", 0), ("CIF", 0), ("PC", 1), ("PCA", 1)))


def test_side_state_with_a_clock_low_fails():
    arc = Arc(CARRY, "AT", "COT", "positive_unate", (), rise_only=True)
    with pytest.raises(ValueError, match="clock low"):
        arc_steps(CARRY, arc, (("AF", 0), ("BT", 1), ("BF", 0), ("CIT", 0), ("CIF", 0), ("PC", 1), ("PCA", 0)))


# what signoff's arcs check does not simulate, against plain decks on the extracted cells

def test_operand_to_carry_agrees_with_a_plain_deck(extracted):
    """ifr_carry's AT rising to COT at tt, 50 ps and 4 fF, in its four side states: the operands' arcs into
    the carry pair, through the generate stack or through X and the carry in."""
    table, worst = compare_arc(extracted, "tt", "AT", "COT", simulate.SLEWS[1], 0.004)
    assert agrees(table["cell_rise"], worst["delay"])
    assert agrees(table["rise_transition"], worst["slew"])
    assert within_factor(table["rise_power"], worst["energy"])


def test_carry_in_to_carry_agrees_with_a_plain_deck(extracted):
    """ifr_carry's CIF rising to COF at ss, 400 ps and 12 fF, in its two side states (A ^ B either way)."""
    table, worst = compare_arc(extracted, "ss", "CIF", "COF", simulate.SLEWS[3], 0.012)
    assert agrees(table["cell_rise"], worst["delay"])
    assert agrees(table["rise_transition"], worst["slew"])
    assert within_factor(table["rise_power"], worst["energy"])


@pytest.mark.parametrize("kind", [SETUP, HOLD])
def test_instage_constraint_holds_in_a_plain_deck(extracted, kind):
    """ifr_instage's setup or hold of D on PC at tt, both edges of D: at the committed figure every side
    state works, and 30 % short of it some state is disturbed."""
    verdicts = judge_constraint(extracted, "tt", kind)
    for edge in ("rise", "fall"):
        assert all(verdicts[(edge, "at")]), f"{edge}: fails at the Liberty's figure"
        assert not all(verdicts[(edge, "short")]), f"{edge}: works 30 % short of the Liberty's figure"


def test_tie_leakage_agrees_with_a_plain_deck(extracted):
    """ifr_tie's leakage at ss: finding no arc in the cell, signoff's arcs check judges none of its figures."""
    netlist = str(extracted / f"{TIE}.spice")
    measured = leakage(TIE, netlist, ngspice.ports_of(netlist, TIE), "ss", str(extracted / "work" / "tie"))
    stated = read_library(LIBRARIES["ss"])[TIE]["leakage"]
    print(f"{TIE} leakage, ss: Liberty {stated:.6f} nW, ngspice {measured:.3g} nW")
    assert leakage_agrees(stated, measured)


def test_clock_sequence_sets_the_side_state_in_precharge():
    arc = Arc(STAGE, "PC", "T", "positive_unate", ())
    state = (("D", 0), ("POS", 0), ("NEG", 1), ("ZERO", 0))
    assert [group for group, _ in arc_steps(STAGE, arc, state)] == [["NEG"], ["PC"]]


def test_clock_arc_deck_holds_its_side_state():
    state = (("D", 0), ("POS", 0), ("NEG", 1), ("ZERO", 0))
    arc = Arc(STAGE, "PC", "T", "positive_unate", (state,))
    text, _, want, _ = arc_deck(STAGE, "ifr_instage.spice", "D POS NEG ZERO PC VGND VNB VPB VPWR T F", "tt", arc,
                                state, simulate.SLEWS[2], 0.012)
    assert "VNEG NEG 0 dc 1.8" in text and "VPOS POS 0 dc 0" in text
    assert text.count("VPC PC 0 pwl(") == 1
    assert want == {"before": {"T": 0, "F": 0}, "after": {"T": 1, "F": 0}}


def test_clock_arc_state_just_past_its_rule_fails():
    """POS and NEG high together break ifr_instage's one-hot controls."""
    arc = Arc(STAGE, "PC", "T", "positive_unate", ())
    with pytest.raises(ValueError, match="illegal"):
        arc_steps(STAGE, arc, (("D", 0), ("POS", 1), ("NEG", 1), ("ZERO", 0)))


def test_instage_clock_arc_agrees_in_a_legal_state(extracted):
    """ifr_instage's PC rising to T at tt, 150 ps and 12 fF, with D low and NEG high: the slowest state the
    cell's controls allow for this arc, within 5 % or 2 ps of the committed table."""
    state = (("D", 0), ("POS", 0), ("NEG", 1), ("ZERO", 0))
    arc = Arc(STAGE, "PC", "T", "positive_unate", (state,))
    netlist = str(extracted / f"{STAGE}.spice")
    table = table_entry(LIBRARIES["tt"], STAGE, "PC", "T", "cell_rise", simulate.SLEWS[2], 0.012)
    result, = measure_arc(STAGE, netlist, ngspice.ports_of(netlist, STAGE), "tt", arc, simulate.SLEWS[2], 0.012,
                          str(extracted / "work" / "PC_T_tt"))
    print(f"{STAGE} PC rising to T, tt, 150 ps, 12 fF, D low and NEG high: Liberty {table * 1e3:.1f} ps, "
          f"ngspice {result['delay'] * 1e3:.1f} ps, slew {result['slew'] * 1e3:.1f} ps")
    assert agrees(table, result["delay"])
