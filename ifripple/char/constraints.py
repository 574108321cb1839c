"""Setup and hold of a precharge input against the clock, found by sweeping the input's edge."""

import os

from ifripple.bench import ngspice
from ifripple.bench.waves import WaveError, crossing, value_at
from ifripple.char.arcs import HOLD, SETUP, evaluate
from ifripple.char.kit import function_of
from ifripple.char.simulate import DELAY_AT, LOADS, OPTIONS, SLEWS, pwl, ramp, read_point

# both pins move at the grid's middle slew; every output carries the least load
SLEW = SLEWS[2]
LOAD = LOADS[0]

# an output works if it stays within this share of VDD of its expected rail, and, in a setup deck,
# if it rises no later than this share beyond its delay with the input settled early
MARGIN = 0.1
PUSHOUT = 0.1

# offsets of the input's edge from the clock's, ns; positive is the safe side
COARSE = [round(0.6 - 0.05 * k, 3) for k in range(33)]      # 0.6 down to -1.0
FINE_STEP = 0.002

START = 0.2         # ns before the first edge
EVALUATE = 2.0      # ns from the clock's rise to its fall, in a hold deck
SETTLE = 2.0        # ns after the last edge
STEP = 0.1          # ns, largest time step; the error control sets it on the edges


class ConstraintError(WaveError):
    pass


def timeline(kind, offset, extent):
    """Clock and input edges (0 to 100 % starts, ns) for one offset; extent is the largest offset
    swept, so every deck of a sweep has the same clock."""
    full = ramp(SLEW)
    if kind == SETUP:
        clock_rise = START + extent + full
        data = clock_rise + full / 2 - offset - full / 2
        return {"clock_rise": clock_rise, "clock_fall": None, "data": data,
                "stop": clock_rise + full + SETTLE}
    clock_rise = START
    clock_fall = clock_rise + full + EVALUATE
    data = clock_fall + full / 2 + offset - full / 2
    return {"clock_rise": clock_rise, "clock_fall": clock_fall, "data": data,
            "stop": clock_fall + full + extent + full + SETTLE}


def waves(kind, offset, extent, rising, vdd):
    """PWL points of the clock and the constrained input."""
    full = ramp(SLEW)
    edges = timeline(kind, offset, extent)
    old, new = (0.0, vdd) if rising else (vdd, 0.0)
    data = [(0, old), (edges["data"], old), (edges["data"] + full, new), (edges["stop"], new)]
    clock = [(0, 0.0), (edges["clock_rise"], 0.0), (edges["clock_rise"] + full, vdd)]
    if edges["clock_fall"] is not None:
        clock += [(edges["clock_fall"], vdd), (edges["clock_fall"] + full, 0.0)]
    clock.append((edges["stop"], clock[-1][1]))
    if data[1][0] < 0:
        raise ConstraintError(f"offset {offset:g} ns moves the input before the deck starts")
    return clock, data, edges


def expected(cell, pin, clock, state, level):
    """Each output's level in evaluate with the constrained input at level."""
    values = dict(state, **{pin: level, clock: 1})
    return {output: evaluate(expression, values) for output, expression in function_of(cell).outputs.items()}


def works(times, outputs, kind, edges, want, vdd):
    """The outputs keep to the function: a low output never leaves its rail by MARGIN of VDD; a high
    one is within MARGIN of VDD at the end of a setup deck, and as the clock falls in a hold deck."""
    for output, wave in outputs.items():
        if want[output]:
            when = edges["stop"] if kind == SETUP else edges["clock_fall"] + ramp(SLEW) * DELAY_AT
            if value_at(times, wave, when) < (1 - MARGIN) * vdd:
                return False
        elif max(wave) > MARGIN * vdd:
            return False
    return True


def delay(times, outputs, edges, want, vdd):
    """ns from the clock's rise to the last output that evaluates high, both at half VDD; None where
    every output stays low."""
    clock = edges["clock_rise"] + ramp(SLEW) * DELAY_AT
    rising = [output for output in outputs if want[output]]
    if not rising:
        return None
    return max(crossing(times, outputs[output], vdd * DELAY_AT, True, clock, edges["stop"]) for output in rising) - clock


def pushed(measured, reference):
    """Whether a delay is later than the reference by more than PUSHOUT of it; with no output
    rising there is no delay to push out."""
    if reference is None:
        return False
    return measured > reference * (1 + PUSHOUT)


def least_working(results):
    """The least offset from which every larger offset swept works, and the failing one below it;
    None below it where every offset works. results are (offset, works)."""
    ordered = sorted(results, reverse=True)
    if not ordered:
        raise ConstraintError("no offsets to judge")
    if not ordered[0][1]:
        raise ConstraintError(f"fails even at {ordered[0][0]:g} ns, the largest offset swept")
    least = ordered[0][0]
    for offset, good in ordered[1:]:
        if not good:
            return least, offset
        least = offset
    return least, None


def deck(cell, netlist, ports, corner, pin, clock, kind, sweeps, extent, title):
    """One deck: each sweep (state, rising, offset) moves the input once, the others held."""
    vdd = ngspice.CORNERS[corner]["vdd"]
    function = function_of(cell)
    lines = ngspice.opening(title, corner, netlist)
    first_state, first_rising, first_offset = sweeps[0]
    for port, level in first_state:
        lines.append(f"V{port} {port} 0 dc {level * vdd:.6g}")
    clock_wave, data_wave, _ = waves(kind, first_offset, extent, first_rising, vdd)
    lines.append(f"V{clock} {clock} 0 {pwl(clock_wave)}")
    lines.append(f"V{pin} {pin} 0 {pwl(data_wave)}")
    for output in function.outputs:
        lines.append(f"Cload_{output} {output} 0 {LOAD * 1e3:.6g}f")
    lines.append(f"Xdut {ports} {cell}")
    lines.append(OPTIONS)
    names = [f"v({clock.lower()})", f"v({pin.lower()})"] + [f"v({o.lower()})" for o in function.outputs]
    lines += [".control", "set num_threads=1", "set wr_singlescale"]
    for index, (state, rising, offset) in enumerate(sweeps):
        clock_wave, data_wave, edges = waves(kind, offset, extent, rising, vdd)
        for port, level in state:
            lines.append(f"alter @V{port}[dc] = {level * vdd:.6g}")
        for source, wave in ((clock, clock_wave), (pin, data_wave)):
            lines.append(f"alter @V{source}[pwl] = [ " + " ".join(
                f"{t * 1e-9:.6g} {v:.6g}" for t, v in wave) + " ]")
        lines.append(f"tran {STEP / 5:.6g}n {edges['stop']:.6g}n 0 {STEP:.6g}n")
        lines.append(f"wrdata sweep{index}.txt " + " ".join(names))
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def judge(cell, pin, clock, kind, sweeps, extent, folder, count, vdd):
    """Whether each sweep of a deck run in folder works."""
    outputs = list(function_of(cell).outputs)
    verdicts = []
    for index, (state, rising, offset) in enumerate(sweeps):
        columns = read_point(os.path.join(folder, f"sweep{index}.txt"), count)
        times = [t * 1e9 for t in columns[0]]
        _, _, edges = waves(kind, offset, extent, rising, vdd)
        _check_edges(times, columns, edges, rising, vdd)
        level = 1 if rising else 0
        final = level if kind == SETUP else 1 - level
        want = expected(cell, pin, clock, state, final)
        waves_out = {output: columns[3 + k] for k, output in enumerate(outputs)}
        good = works(times, waves_out, kind, edges, want, vdd)
        verdicts.append((good, delay(times, waves_out, edges, want, vdd) if good and kind == SETUP else None))
    return verdicts


def _check_edges(times, columns, edges, rising, vdd):
    """The sources moved where the timeline says, or the deck is not what it claims."""
    full = ramp(SLEW)
    middle = edges["data"] + full / 2
    found = crossing(times, columns[2], vdd / 2, rising, edges["data"], edges["data"] + full)
    if abs(found - middle) > 1e-3:
        raise WaveError(f"input crosses half VDD at {found:.4f} ns, not {middle:.4f} ns")


def run(cell, netlist, ports, corner, constraint, folder, title):
    """Rise and fall constraint in ns, the worst over the side states."""
    vdd = ngspice.CORNERS[corner]["vdd"]
    extent = COARSE[0]
    count = 2 + len(function_of(cell).outputs)
    cases = [(state, rising) for state in constraint.states for rising in (True, False)]

    def sweep(points, name):
        """Each point (state, rising, offset) run in one deck and judged."""
        text, _ = deck(cell, netlist, ports, corner, constraint.pin, constraint.clock, constraint.kind, points,
                       extent, f"{title}, {name}")
        ngspice.run(text, os.path.join(folder, name))
        return judge(cell, constraint.pin, constraint.clock, constraint.kind, points, extent,
                     os.path.join(folder, name), count, vdd)

    def results(points, verdicts, case):
        return [(offset, judged(case, *verdict)) for (s, r, offset), verdict in zip(points, verdicts)
                if (s, r) == case]

    def judged(case, good, measured):
        return good and (constraint.kind != SETUP or not pushed(measured, references[case]))

    # coarse sweep of every case
    coarse = [(state, rising, offset) for state, rising in cases for offset in COARSE]
    verdicts = sweep(coarse, "coarse")

    # a setup's reference delay is the one with the input settled earliest
    references = {}
    for (state, rising, offset), (good, measured) in zip(coarse, verdicts):
        if offset == extent and constraint.kind == SETUP:
            if not good:
                raise ConstraintError(f"{title}, {dict(state)}: fails even at {extent:g} ns, the largest offset")
            references[(state, rising)] = measured
    bounds = {}
    for case in cases:
        try:
            bounds[case] = least_working(results(coarse, verdicts, case))
        except ConstraintError as error:
            raise ConstraintError(f"{title}, {dict(case[0])}, input {'rising' if case[1] else 'falling'}: "
                                  f"{error}") from None

    # a fine sweep across each boundary; an edge that never disturbs keeps the least offset swept
    fine = []
    for (state, rising), (good, bad) in bounds.items():
        if bad is not None:
            fine += [(state, rising, round(good - FINE_STEP * k, 4)) for k in range(round((good - bad) / FINE_STEP) + 1)]
    verdicts = sweep(fine, "fine") if fine else []
    values = {}
    for case in cases:
        good, bad = bounds[case]
        least = good if bad is None else least_working(results(fine, verdicts, case) + [(bad, False)])[0]
        edge = "rise" if case[1] else "fall"
        values[edge] = max(values.get(edge, least), least)
    return values
