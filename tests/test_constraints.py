import os

import pytest

from ifripple.bench import ngspice
from ifripple.bench.waves import WaveError
from ifripple.cells import FUNCTIONS
from ifripple.char import constraints
from ifripple.char.__main__ import ports_of
from ifripple.char.arcs import HOLD, SETUP, Constraint
from ifripple.char.arcs import constraints as constraints_of
from ifripple.char.constraints import ConstraintError, least_working, pushed, works

VDD = 1.8


# the least working offset

def test_least_working_in_either_order():
    results = [(0.3, True), (0.2, True), (0.1, False), (0.0, False)]
    assert least_working(results) == (0.2, 0.1)
    assert least_working(list(reversed(results))) == (0.2, 0.1)


def test_a_failure_above_a_working_offset_counts():
    results = [(0.3, True), (0.2, False), (0.1, True), (0.0, False)]
    assert least_working(results) == (0.3, 0.2)


def test_failing_at_the_largest_offset_fails():
    with pytest.raises(ConstraintError, match="largest offset"):
        least_working([(0.3, False), (0.2, True)])


def test_working_at_every_offset_keeps_the_least():
    assert least_working([(0.3, True), (0.2, True)]) == (0.2, None)


def test_nothing_to_judge_fails():
    with pytest.raises(ConstraintError):
        least_working([])


# pushout

def test_pushout_just_past_its_limit():
    reference = 0.2
    assert not pushed(reference * (1 + constraints.PUSHOUT), reference)
    assert pushed(reference * (1 + constraints.PUSHOUT) + 1e-6, reference)


# judging the outputs

def wave(times, level_at):
    return [level_at(t) for t in times]


TIMES = [k * 0.001 for k in range(4001)]
EDGES = {"clock_rise": 1.0, "clock_fall": 3.0, "data": 0.5, "stop": 4.0}


def test_low_output_just_past_its_margin_fails():
    high = wave(TIMES, lambda t: VDD if t > 1.2 else 0.0)
    for peak, good in ((constraints.MARGIN * VDD - 1e-6, True), (constraints.MARGIN * VDD + 1e-6, False)):
        low = wave(TIMES, lambda t: peak if 1.5 < t < 1.6 else 0.0)
        assert works(TIMES, {"T": high, "F": low}, SETUP, EDGES, {"T": 1, "F": 0}, VDD) is good


def test_high_output_just_short_of_its_rail_fails():
    for end, good in (((1 - constraints.MARGIN) * VDD, True), ((1 - constraints.MARGIN) * VDD - 1e-6, False)):
        high = wave(TIMES, lambda t: end if t > 1.2 else 0.0)
        low = wave(TIMES, lambda t: 0.0)
        assert works(TIMES, {"T": high, "F": low}, SETUP, EDGES, {"T": 1, "F": 0}, VDD) is good


def test_hold_judges_the_high_output_as_the_clock_falls():
    middle = EDGES["clock_fall"] + constraints.ramp(constraints.SLEW) / 2
    falls_after = wave(TIMES, lambda t: VDD if 1.2 < t < middle + 0.01 else 0.0)
    falls_before = wave(TIMES, lambda t: VDD if 1.2 < t < middle - 0.01 else 0.0)
    low = wave(TIMES, lambda t: 0.0)
    assert works(TIMES, {"T": falls_after, "F": low}, HOLD, EDGES, {"T": 1, "F": 0}, VDD)
    assert not works(TIMES, {"T": falls_before, "F": low}, HOLD, EDGES, {"T": 1, "F": 0}, VDD)


def test_delay_is_that_of_the_last_output_to_rise():
    edges = dict(EDGES, clock_rise=1.0)
    clock = 1.0 + constraints.ramp(constraints.SLEW) / 2
    early = wave(TIMES, lambda t: VDD if t >= clock + 0.1 else 0.0)
    late = wave(TIMES, lambda t: VDD if t >= clock + 0.3 else 0.0)
    for outputs in ({"A": early, "B": late}, {"B": late, "A": early}):
        found = constraints.delay(TIMES, outputs, edges, {"A": 1, "B": 1}, VDD)
        assert found == pytest.approx(0.3, abs=0.002)


def test_delay_with_nothing_rising_is_none():
    assert constraints.delay(TIMES, {"A": wave(TIMES, lambda t: 0.0)}, EDGES, {"A": 0}, VDD) is None
    assert not pushed(None, None)


def test_delay_of_an_output_that_never_rises_fails():
    with pytest.raises(WaveError):
        constraints.delay(TIMES, {"A": wave(TIMES, lambda t: 0.0)}, EDGES, {"A": 1}, VDD)


# the timeline

@pytest.mark.parametrize("kind", [SETUP, HOLD])
@pytest.mark.parametrize("offset", [0.25, 0.0, -0.3])
def test_offset_is_between_half_points(kind, offset):
    clock, data, edges = constraints.waves(kind, offset, 0.6, True, VDD)
    full = constraints.ramp(constraints.SLEW)
    data_middle = edges["data"] + full / 2
    if kind == SETUP:
        assert edges["clock_rise"] + full / 2 - data_middle == pytest.approx(offset)
    else:
        assert data_middle - (edges["clock_fall"] + full / 2) == pytest.approx(offset)
    assert data[-1][0] == edges["stop"] and clock[-1][0] == edges["stop"]
    assert edges["stop"] > edges["data"] + full


def test_offset_beyond_the_extent_fails():
    with pytest.raises(ConstraintError, match="before the deck starts"):
        constraints.waves(SETUP, 2.0, 0.6, True, VDD)


# a second simulation: a plain deck with ngspice's own measures

ROOT = os.path.join(os.path.dirname(__file__), "..")


def plain_deck(cell, netlist, ports, constraint, state, offset, rising, want, by=None):
    """The clock and the input as constraints.waves places them; ngspice measures each output's peak,
    and the time a high one crosses half VDD, or its level at the time by (ns)."""
    vdd = ngspice.CORNERS["tt"]["vdd"]
    clock, data, edges = constraints.waves(constraint.kind, offset, constraints.COARSE[0], rising, vdd)
    lines = ngspice.opening(f"{cell} {constraint.kind} of {constraint.pin} at {offset:g} ns", "tt", netlist)
    for port, level in state:
        lines.append(f"V{port} {port} 0 dc {level * vdd:g}")
    for source, wave in ((constraint.clock, clock), (constraint.pin, data)):
        lines.append(f"V{source} {source} 0 pwl(" + " ".join(f"{t:g}n {v:g}" for t, v in wave) + ")")
    outputs = list(FUNCTIONS[cell].outputs)
    lines += [f"C{output} {output} 0 {constraints.LOAD * 1e3:g}f" for output in outputs]
    lines.append(f"Xdut {ports} {cell}")
    lines.append(".options method=gear reltol=1e-4")
    lines += [".control", "set num_threads=1", f"tran 1p {edges['stop']:g}n 0 2p"]
    for output in outputs:
        lines.append(f"meas tran peak_{output.lower()} max v({output.lower()})")
        if want[output] and by is None:
            lines.append(f"meas tran rise_{output.lower()} when v({output.lower()})={vdd / 2:g} rise=1")
        elif want[output]:
            lines.append(f"meas tran level_{output.lower()} find v({output.lower()}) at={by:g}n")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", edges


def measured(output_text, name):
    for line in output_text.splitlines():
        words = line.replace("=", " ").split()
        if len(words) >= 2 and words[0] == name:
            return float(words[1])
    return None


def test_setup_agrees_with_a_plain_deck(tmp_path):
    """The swept setup of the input stage's first precharge input, on its first side state and rising
    edge: a plain deck just outside it keeps the outputs to the function, and one just inside does not."""
    cell = "ifr_instage"
    netlist = os.path.join(ROOT, "netlists", cell + ".spice")
    ports = ports_of(netlist, cell)
    first = next(c for c in constraints_of(cell) if c.kind == SETUP)
    state = first.states[0]
    one = Constraint(cell, first.pin, first.clock, SETUP, (state,))
    setup = constraints.run(cell, netlist, ports, "tt", one, str(tmp_path / "swept"), "setup")["rise"]
    want = constraints.expected(cell, first.pin, first.clock, state, 1)
    vdd = ngspice.CORNERS["tt"]["vdd"]

    # the input settled early gives the reference delay
    text, edges = plain_deck(cell, netlist, ports, one, state, constraints.COARSE[0], True, want)
    output = ngspice.run(text, str(tmp_path / "early"))
    clock = edges["clock_rise"] + constraints.ramp(constraints.SLEW) / 2
    reference = max(measured(output, f"rise_{o.lower()}") for o in want if want[o]) * 1e9 - clock
    assert reference > 0

    # 5 ps either side of the setup
    verdicts = {}
    for name, offset in (("outside", setup + 0.005), ("inside", setup - 0.005)):
        by = clock + reference * (1 + constraints.PUSHOUT)
        text, edges = plain_deck(cell, netlist, ports, one, state, offset, True, want, by)
        output = ngspice.run(text, str(tmp_path / name))
        low = all(measured(output, f"peak_{o.lower()}") < constraints.MARGIN * vdd for o in want if not want[o])
        high = all(measured(output, f"level_{o.lower()}") >= vdd / 2 for o in want if want[o])
        verdicts[name] = low and high
    assert verdicts == {"outside": True, "inside": False}
