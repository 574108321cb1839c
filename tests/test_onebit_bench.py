import os

import pytest

from ifripple import alu
from ifripple.bench import onebit
from ifripple.bench.slice import BenchError
from ifripple.bench.waves import WaveError, read_table
from test_slice_bench import kit_adder

ROOT = os.path.join(os.path.dirname(__file__), "..")
VDD = 1.8


def test_sixteen_opcodes_and_every_operand_state():
    assert len(onebit.OPERATIONS) == 128
    assert {op.opcode for op in onebit.OPERATIONS} == set(range(16))
    assert sum(len(batch) for batch in onebit.batches()) == 128
    assert all(len({op.opcode for op in batch}) == 4 for batch in onebit.batches())


def test_level_just_inside_and_just_outside_each_band():
    assert onebit.level(0.9 * VDD + 1e-6, VDD, "Y") == 1
    assert onebit.level(0.1 * VDD - 1e-6, VDD, "Y") == 0
    for value in (0.9 * VDD - 1e-3, 0.1 * VDD + 1e-3):
        with pytest.raises(WaveError, match="Y at"):
            onebit.level(value, VDD, "Y")


def test_levels_step_after_the_precharge_move():
    timing = onebit.TIMING["tt"]
    text = onebit.levels([0, 1, 1, 0], VDD, timing)
    assert text.startswith("pwl(0n 0 ")
    start = timing.cycle + onebit.MOVE
    assert f"{start:.6g}n 0 {start + onebit.EDGE:.6g}n 1.8" in text
    assert text.count("n 1.8") == 2


def test_the_slow_corner_has_the_longer_evaluate():
    tt, ss = onebit.TIMING["tt"], onebit.TIMING["ss"]
    assert ss.fall - ss.rise > tt.fall - tt.rise
    for timing in (tt, ss):
        assert onebit.MOVE + onebit.EDGE < timing.rise < timing.fall < timing.cycle


def test_clock_rises_only_where_enabled():
    timing = onebit.TIMING["tt"]
    text = onebit.clock([1, 0, 1], VDD, timing)
    assert text.count(" 1.8") == 4
    assert f"{2 * timing.cycle + timing.rise + onebit.EDGE:.6g}n 1.8" in text


def test_settled_takes_the_last_entry_into_the_band():
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    wave = [0.0, 1.8, 1.0, 1.8, 1.8, 1.8]
    # enters 90 % between 0 and 1, leaves, enters again between 2 and 3
    assert onebit.settled(times, wave, True, VDD, 0.0, 5.0) == pytest.approx(2.0 + 0.62 / 0.8)
    assert onebit.settled(times, [0.0] * 6, False, VDD, 0.5, 5.0) == 0.5


def result(opcode, a, b, cin, **fields):
    op = onebit.Operation(opcode, a, b, cin)
    values = {"op": op, "seen": op.expected, "md": int(op.kind != "add"), "energy_fj": 100.0,
              "adder_fj": 10.0}
    values.update(fields)
    return values


def test_a_wrong_result_carry_or_md_is_a_failure():
    good = result(0x4, 1, 1, 0)
    assert good["seen"] == (0, 1)
    cases = [result(0x4, 1, 1, 0, seen=(1, 1)), result(0x4, 1, 1, 0, seen=(0, 0)),
             result(0x4, 1, 1, 0, seen=(0, "both")), result(0x4, 1, 1, 0, md=1),
             result(0x0, 1, 1, 0, md=0), result(0x0, 1, 1, 0, error="Y at 0.9 V")]
    for case in cases:
        missed = onebit.failures([good, case])
        assert sum(len(misses) for misses in missed.values()) == 1, case
    assert not any(onebit.failures([good]).values())


def test_summary_takes_the_worst_in_either_order():
    first = result(0x0, 1, 1, 0, evaluate_ps=300.0, reset_ps=200.0, md_margin_ps=50.0)
    second = result(0x1, 1, 0, 0, evaluate_ps=400.0, reset_ps=100.0, md_margin_ps=20.0)
    third = result(0x4, 1, 0, 0, evaluate_ps=350.0, reset_ps=250.0)
    for order in ([first, second, third], [third, second, first]):
        figures = onebit.summary(order)
        assert figures["evaluate_ps"] == 400.0
        assert figures["reset_ps"] == 250.0
        assert figures["md_margin_ps"] == 20.0
        assert figures["mismatches"] == 0


def test_summary_means_energy_by_class():
    figures = onebit.summary([result(0x0, 1, 1, 0, energy_fj=100.0, evaluate_ps=1.0, reset_ps=1.0, md_margin_ps=1.0),
                              result(0xC, 1, 1, 0, energy_fj=300.0),
                              result(0x1, 1, 1, 0, energy_fj=50.0),
                              result(0x4, 1, 1, 0, energy_fj=500.0, adder_fj=30.0)])
    assert figures["and_or_fj"] == 200.0
    assert figures["xor_fj"] == 50.0
    assert figures["add_fj"] == 500.0
    assert figures["fa_add_fj"] == 30.0


def test_summary_without_a_delay_or_a_class_fails():
    with pytest.raises(BenchError):
        onebit.summary([result(0x0, 0, 0, 0)])
    with pytest.raises(BenchError, match="xor"):
        onebit.summary([result(0x0, 1, 1, 0, evaluate_ps=1.0, reset_ps=1.0, md_margin_ps=1.0),
                        result(0x4, 1, 1, 0)])


def test_path_delay_is_the_xor_operation():
    assert onebit.path_delay([result(0x0, 1, 1, 0, half_ps=5.0), result(0x1, 1, 0, 0, half_ps=7.0)]) == 7.0
    with pytest.raises(BenchError, match="Liberty"):
        onebit.path_delay([result(0x0, 1, 1, 0, half_ps=5.0)])


def test_transistors_count_the_slice(tmp_path):
    for cell, _ in onebit.SLICE:
        (tmp_path / f"{cell}.spice").write_text(f".subckt {cell} A Y\nXa Y A VGND VGND sky130_fd_pr__nfet_01v8\n.ends\n")
    # two input stages and four other cells of one device each
    assert onebit.transistors(str(tmp_path)) == 6
    (tmp_path / f"{onebit.LOGIC}.spice").write_text(f".subckt {onebit.LOGIC} A Y\n.ends\n")
    with pytest.raises(BenchError, match="no transistors"):
        onebit.transistors(str(tmp_path))
    os.remove(tmp_path / f"{onebit.LOGIC}.spice")
    with pytest.raises(BenchError, match="make netlists"):
        onebit.transistors(str(tmp_path))


def test_the_drawn_slice_is_within_the_plan():
    assert onebit.transistors(os.path.join(ROOT, "netlists")) <= 110


def test_reference_of_the_cases_is_the_alu():
    for op in onebit.OPERATIONS:
        assert op.expected == alu.reference(op.opcode, op.a, op.b, op.cin, 1)


def test_delays_agree_with_a_finer_run(tmp_path):
    """The copied path's operation on the schematics at tt, the smallest deck with every delay and the
    matched delay's margin: the bench's options and step against reltol 1e-4, chgtol 1e-18 and 1 ps."""
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    for cell in onebit.CELLS:
        (netlists / f"{cell}.spice").write_text(open(os.path.join(ROOT, "netlists", cell + ".spice")).read())
    kit_adder(netlists)
    operations = (onebit.XOR_PATH,)
    text, names = onebit.deck("tt", str(netlists), operations, 2.0)
    stop = len(operations) * onebit.TIMING["tt"].cycle
    finer = text.replace(onebit.OPTIONS, ".options reltol=1e-4 chgtol=1e-18 trtol=1")
    finer = finer.replace(f"tran {onebit.STEP_PS}p {stop:.6g}n 0 {onebit.STEP_PS}p", f"tran 0.5p {stop:.6g}n 0 1p")
    assert " 0 1p" in finer and "reltol=1e-4" in finer
    figures = {}
    for variant, deck in (("plain", text), ("finer", finer)):
        onebit.ngspice.run(deck, str(tmp_path / variant))
        table = read_table(str(tmp_path / variant / "wave.txt"), names)
        figures[variant] = onebit.judge(table, operations, VDD, onebit.TIMING["tt"])
    for plain, fine in zip(figures["plain"], figures["finer"]):
        assert plain["seen"] == fine["seen"] == plain["op"].expected
        for key in ("evaluate_ps", "reset_ps", "md_margin_ps", "half_ps"):
            assert abs(plain[key] - fine[key]) < 2.0, (plain["op"], key, plain[key], fine[key])
        assert plain["energy_fj"] == pytest.approx(fine["energy_fj"], rel=0.02)


def test_table_has_a_line_an_operation(tmp_path):
    path = tmp_path / "out" / "tt_operations.txt"
    onebit.write_table([result(0x0, 1, 1, 0, evaluate_ps=900.0), result(0x4, 0, 1, 1, error="no crossing")], str(path))
    lines = path.read_text().splitlines()
    assert len(lines) == 3
    assert lines[1].split()[:8] == ["AND", "1", "1", "0", "1", "None", "1", "-"]
    assert lines[1].split()[8] == "900"
    # ADD ignores the carry-in: 0 + 1 gives 1, no carry
    assert lines[2].split()[4:7] == ["1", "0", "0"]
