"""One bit slice on extracted cells through the sixteen opcodes: function, delays, energy and the
matched delay's margin."""

import os
from dataclasses import dataclass

from ifripple import alu
from ifripple.bench import ngspice
from ifripple.bench.slice import CARRY, DONE, KIT_ADDER, OPTIONS, BenchError, energy, instance, ports_of
from ifripple.bench.waves import WaveError, crossing, read_table, value_at

STAGE = "ifr_instage"
LOGIC = "ifr_logic"
OUTMUX = "ifr_outmux"
MATCHED = "ifr_mdslice"
CELLS = (STAGE, CARRY, LOGIC, OUTMUX, DONE, MATCHED)

# the bit slice: two input stages, the carry, the logic cell, the output mux and the completion node
SLICE = ((STAGE, 2), (CARRY, 1), (LOGIC, 1), (OUTMUX, 1), (DONE, 1))

# Y at its maximum load (Cells, Output loads); MD sees one gate
Y_LOAD_FF = 50.0
MD_LOAD_FF = 2.0

# One operation, ns from its start: controls and operands move in precharge, PC rises and falls;
# the slow corner takes longer. The sources reach the cells through a resistor: an ideal source on a
# gate stalls ngspice's step control at its edges ("timestep too small").
EDGE = 0.05
MOVE = 0.2
SOURCE_OHMS = 100


@dataclass(frozen=True)
class Timing:
    rise: float
    fall: float
    cycle: float


TIMING = {"tt": Timing(0.6, 2.1, 3.0), "ss": Timing(0.8, 3.6, 5.0)}

# largest step, ps: with the bench's chgtol the error control sets the step on the edges, and no figure
# moves by more than 2 ps from a 10 ps step (reports/simulation_cost.md); one operation is checked against
# a finer run (tests/test_onebit_bench.py)
STEP_PS = 100

# operations a deck: sixteen opcodes x eight operand states in this many decks a corner
DECKS = 4

# Y is judged within this share of VDD of a rail as PC falls
MARGIN = 0.1

CLASSES = ("add", "and_or", "xor")


@dataclass(frozen=True)
class Operation:
    opcode: int
    a: int
    b: int
    cin: int

    @property
    def controls(self):
        return alu.controls(self.opcode, self.cin)

    @property
    def expected(self):
        return alu.reference(self.opcode, self.a, self.b, self.cin, 1)

    @property
    def kind(self):
        function = alu.operation(self.opcode).function
        return {alu.ADD: "add", alu.AND: "and_or", alu.OR: "and_or", alu.XOR: "xor"}[function]


OPERATIONS = tuple(Operation(opcode, a, b, cin) for opcode in range(16) for a in (0, 1) for b in (0, 1)
                   for cin in (0, 1))


def levels(values, vdd, timing):
    """PWL of a static input that takes values[k] from MOVE of operation k on."""
    points = [(0.0, values[0] * vdd)]
    for k in range(1, len(values)):
        if values[k] != values[k - 1]:
            start = k * timing.cycle + MOVE
            points += [(start, values[k - 1] * vdd), (start + EDGE, values[k] * vdd)]
    return "pwl(" + " ".join(f"{t:.6g}n {v:.6g}" for t, v in points) + ")"


def clock(enables, vdd, timing):
    """PWL of PC (every operation) or PCA (the operations that enable it)."""
    points = [(0.0, 0.0)]
    for k, enabled in enumerate(enables):
        if enabled:
            start = k * timing.cycle
            points += [(start + timing.rise, 0.0), (start + timing.rise + EDGE, vdd), (start + timing.fall, vdd),
                       (start + timing.fall + EDGE, 0.0)]
    return "pwl(" + " ".join(f"{t:.6g}n {v:.6g}" for t, v in points) + ")"


def deck(corner, netlists, operations, hop_ff, step_ps=STEP_PS):
    """The slice on supply vslice, the kit's fa_1 on vadder with the same operands; the carry-in stage
    (clocked by PCA, as in the control column), the next bit's carry as a load, and the matched delay
    on vrest."""
    vdd = ngspice.CORNERS[corner]["vdd"]
    timing = TIMING[corner]
    paths = {cell: os.path.join(netlists, cell + ".spice") for cell in CELLS + (KIT_ADDER,)}
    ports = {cell: ports_of(path, cell) for cell, path in paths.items()}
    lines = [f"* one bit slice through {len(operations)} operations, corner {corner}",
             ngspice.header(corner).rstrip()]
    lines += [f".include {os.path.abspath(path)}" for path in paths.values()]
    lines += ["Vslice vslice 0 {vdd}", "Vadder vadder 0 {vdd}", "Vrest vrest 0 {vdd}", "Vgnd vgnd 0 0",
              "Vhigh high 0 {vdd}"]

    # clocks, controls and operands
    lines.append(f"Vpc pc 0 {clock([1] * len(operations), vdd, timing)}")
    lines.append(f"Vpca pca 0 {clock([op.controls['ADD'] for op in operations], vdd, timing)}")
    sources = {name.lower(): [op.controls[name] for op in operations]
               for name in ("APOS", "ANEG", "AZERO", "BPOS", "BNEG", "LOG", "FAND", "FOR", "FXOR", "CSEL")}
    sources.update(a=[op.a for op in operations], b=[op.b for op in operations],
                   cin=[op.cin for op in operations])
    for net, values in sources.items():
        lines.append(f"V{net} {net}_source 0 {levels(values, vdd, timing)}")
        lines.append(f"R{net} {net}_source {net} {SOURCE_OHMS}")

    # the slice
    def supplies(net):
        return {"VGND": "vgnd", "VNB": "vgnd", "VPB": net, "VPWR": net}
    lines.append(instance("stage_a", STAGE, ports[STAGE], dict(
        supplies("vslice"), D="a", POS="apos", NEG="aneg", ZERO="azero", PC="pc", T="at", F="af")))
    lines.append(instance("stage_b", STAGE, ports[STAGE], dict(
        supplies("vslice"), D="b", POS="bpos", NEG="bneg", ZERO="vgnd", PC="pc", T="bt", F="bf")))
    lines.append(instance("carry", CARRY, ports[CARRY], dict(
        supplies("vslice"), AT="at", AF="af", BT="bt", BF="bf", CIT="cit", CIF="cif", PC="pc", PCA="pca",
        XT="xt", XF="xf", COT="cot", COF="cof", S="s")))
    lines.append(instance("logic", LOGIC, ports[LOGIC], dict(
        supplies("vslice"), AT="at", BT="bt", XT="xt", FAND="fand", FOR="for", FXOR="fxor", PC="pc", L="l")))
    lines.append(instance("outmux", OUTMUX, ports[OUTMUX], dict(supplies("vslice"), S="s", L="l", Y="y")))
    lines.append(instance("done", DONE, ports[DONE], dict(supplies("vslice"), CT="cot", CF="cof", D="d")))
    lines.append(f"Cy y 0 {Y_LOAD_FF:g}f")

    # around it
    lines.append(instance("stage_c", STAGE, ports[STAGE], dict(
        supplies("vrest"), D="csel", POS="high", NEG="vgnd", ZERO="vgnd", PC="pca", T="cit", F="cif")))
    lines.append(instance("next", CARRY, ports[CARRY], dict(
        supplies("vrest"), AT="vgnd", AF="vgnd", BT="vgnd", BF="vgnd", CIT="cot", CIF="cof", PC="pc", PCA="pca",
        XT="nxt", XF="nxf", COT="ncot", COF="ncof", S="ns")))
    lines += [f"Chopt cot 0 {hop_ff:.4g}f", f"Chopf cof 0 {hop_ff:.4g}f"]
    lines.append(instance("matched", MATCHED, ports[MATCHED], dict(supplies("vrest"), PC="pc", LOG="log",
                                                                   MD="md")))
    lines.append(f"Cmd md 0 {MD_LOAD_FF:g}f")
    lines.append(instance("adder", KIT_ADDER, ports[KIT_ADDER], dict(
        supplies("vadder"), A="a", B="b", CIN="cin", COUT="fcout", SUM="fsum")))
    lines.append(f"Cfsum fsum 0 {Y_LOAD_FF:g}f")

    names = ["v(pc)", "v(pca)", "v(y)", "v(cot)", "v(cof)", "v(md)", "i(vslice)", "i(vpc)", "i(vpca)",
             "i(vadder)"]
    stop = len(operations) * timing.cycle
    lines += [OPTIONS, ".control", "set num_threads=1", f"tran {step_ps}p {stop:.6g}n 0 {step_ps}p",
              "wrdata wave.txt " + " ".join(names), ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def level(value, vdd, what):
    """1 or 0 where a node is within MARGIN of a rail, else an error naming it."""
    if value >= (1 - MARGIN) * vdd:
        return 1
    if value <= MARGIN * vdd:
        return 0
    raise WaveError(f"{what} at {value:.3f} V, within {MARGIN:.0%} of neither rail")


def settled(times, wave, high, vdd, start, stop):
    """ns at which the wave last enters its final band (within MARGIN of its rail) in [start, stop];
    start where it never leaves it."""
    inside = (lambda v: v >= (1 - MARGIN) * vdd) if high else (lambda v: v <= MARGIN * vdd)
    last = start
    for k in range(1, len(times)):
        t0, t1 = times[k - 1], times[k]
        if t1 < start or t0 > stop:
            continue
        if not inside(wave[k - 1]) and inside(wave[k]):
            band = (1 - MARGIN) * vdd if high else MARGIN * vdd
            last = max(start, t0 + (band - wave[k - 1]) * (t1 - t0) / (wave[k] - wave[k - 1]))
    return last


def judge(table, operations, vdd, timing):
    """Per operation: the result and carry-out seen as PC falls, the evaluate and reset delays of Y
    (PC at 50 % to Y at 90 %, and to Y at 10 %), the energy of its whole cycle, and in logical ones
    the time from Y settling to MD at 50 %."""
    times = [t * 1e9 for t in table["time"]]
    flat = [vdd] * len(times)
    found = []
    for k, op in enumerate(operations):
        start = k * timing.cycle
        sample = start + timing.fall
        result = {"op": op}
        try:
            y = level(value_at(times, table["v(y)"], sample), vdd, "Y")
            cot = level(value_at(times, table["v(cot)"], sample), vdd, "COT")
            cof = level(value_at(times, table["v(cof)"], sample), vdd, "COF")
            md = level(value_at(times, table["v(md)"], sample), vdd, "MD")
            pc_up = crossing(times, table["v(pc)"], vdd / 2, True, start, sample)
            pc_down = crossing(times, table["v(pc)"], vdd / 2, False, sample, start + timing.cycle)
            if y:
                result["half_ps"] = (crossing(times, table["v(y)"], vdd / 2, True, pc_up, sample) - pc_up) * 1e3
                result["evaluate_ps"] = (crossing(times, table["v(y)"], (1 - MARGIN) * vdd, True, pc_up, sample)
                                         - pc_up) * 1e3
                result["reset_ps"] = (crossing(times, table["v(y)"], MARGIN * vdd, False, pc_down,
                                               start + timing.cycle) - pc_down) * 1e3
            if op.kind != "add":
                md_up = crossing(times, table["v(md)"], vdd / 2, True, pc_up, sample)
                result["md_margin_ps"] = (md_up - settled(times, table["v(y)"], y, vdd, pc_up, sample)) * 1e3
        except WaveError as error:
            result["error"] = str(error)
            found.append(result)
            continue
        carry = None if not (cot or cof) else (cot if cot != cof else "both")
        result["seen"] = (y, carry)
        result["md"] = md
        stop = start + timing.cycle
        result["energy_fj"] = (energy(times, table["i(vslice)"], flat, start, stop)
                               + energy(times, table["i(vpc)"], table["v(pc)"], start, stop)
                               + energy(times, table["i(vpca)"], table["v(pca)"], start, stop))
        result["adder_fj"] = energy(times, table["i(vadder)"], flat, start, stop)
        found.append(result)
    return found


def failures(results):
    """Per mnemonic, the operations whose result or carry-out differ from the reference, that could
    not be read, or whose MD rose in an add or stayed low in a logical operation."""
    missed = {}
    for result in results:
        op = result["op"]
        name = alu.operation(op.opcode).mnemonic
        missed.setdefault(name, [])
        wrong = ("error" in result or result["seen"] != op.expected
                 or result["md"] != int(op.kind != "add"))
        if wrong:
            missed[name].append(result)
    return missed


def summary(results):
    """The bench's figures over the operations of one corner."""
    figures = {"ops": len(results), "mismatches": sum(len(v) for v in failures(results).values())}
    good = [result for result in results if "error" not in result]
    evaluate = [result["evaluate_ps"] for result in good if "evaluate_ps" in result]
    reset = [result["reset_ps"] for result in good if "reset_ps" in result]
    margins = [result["md_margin_ps"] for result in good if "md_margin_ps" in result]
    if not evaluate or not reset or not margins:
        raise BenchError("no operation gave a delay or a matched-delay margin")
    figures["evaluate_ps"] = max(evaluate)
    figures["reset_ps"] = max(reset)
    figures["md_margin_ps"] = min(margins)
    for kind in CLASSES:
        energies = [result["energy_fj"] for result in good if result["op"].kind == kind]
        adder = [result["adder_fj"] for result in good if result["op"].kind == kind]
        if not energies:
            raise BenchError(f"no {kind} operation was read")
        figures[f"{kind}_fj"] = sum(energies) / len(energies)
        figures[f"fa_{kind}_fj"] = sum(adder) / len(adder)
    return figures


# the copied path: EOR, A's true rail and B's false rail, XT, L and Y
XOR_PATH = Operation(0x1, 1, 0, 0)


def path_delay(results):
    """ps from PC to Y, both at 50 %, in the operation that takes the XOR path."""
    for result in results:
        if result["op"] == XOR_PATH and "half_ps" in result:
            return result["half_ps"]
    raise BenchError(f"no Y edge of {XOR_PATH} to compare with the Liberty")


def write_table(results, path):
    """One line an operation: what was seen, its delays and energies."""
    keys = ("half_ps", "evaluate_ps", "reset_ps", "md_margin_ps", "energy_fj", "adder_fj")
    lines = ["mnemonic a b cin y carry md " + " ".join(keys)]
    for result in results:
        op = result["op"]
        seen = result.get("seen", ("?", "?"))
        fields = [alu.operation(op.opcode).mnemonic, op.a, op.b, op.cin, seen[0], seen[1], result.get("md", "?")]
        fields += [f"{result[key]:.4g}" if key in result else "-" for key in keys]
        lines.append(" ".join(str(field) for field in fields))
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def transistors(netlists):
    """Devices a bit, from the schematics of the slice's cells."""
    total = 0
    for cell, count in SLICE:
        path = os.path.join(netlists, cell + ".spice")
        try:
            with open(path) as handle:
                devices = [line for line in handle if line[:1] in "Xx" and "fet" in line]
        except OSError as error:
            raise BenchError(f"{path}: cannot read: {error.strerror}; run `make netlists`") from None
        if not devices:
            raise BenchError(f"{path}: no transistors")
        total += count * len(devices)
    return total


def batches(operations=OPERATIONS, decks=DECKS):
    """The operations split into decks of whole opcodes."""
    size = -(-len(operations) // decks)
    return [operations[k:k + size] for k in range(0, len(operations), size)]


def run(corner, netlists, hop_ff, folder, operations, name, step_ps=STEP_PS):
    """Simulate the operations in one deck and judge them."""
    text, names = deck(corner, netlists, operations, hop_ff, step_ps)
    work = os.path.join(folder, f"{corner}_{name}")
    ngspice.run(text, work)
    table = read_table(os.path.join(work, "wave.txt"), names)
    return judge(table, operations, ngspice.CORNERS[corner]["vdd"], TIMING[corner])
