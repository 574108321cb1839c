import os
import shutil

import pytest

from ifripple.bench import ngspice
from ifripple.bench.waves import WaveError
from ifripple.char import simulate
from ifripple.char.__main__ import slowest
from ifripple.char.arcs import Arc, arcs, evaluate
from ifripple.char.liberty import LibertyError, read_delays

HERE = os.path.dirname(__file__)


# measurements

def synthetic(delay, rise_time, slew, load=0.001, vdd=1.8, stop_extra=0.0, final=1.0):
    """Time (s), pin, output and supply columns: the pin ramps at START, the output follows."""
    first, second = simulate.edges(slew, load)
    full = simulate.ramp(slew)
    end = second + full + simulate.settle(slew, load) + stop_extra
    times, pin, out, supply = [], [], [], []
    t = 0.0
    while t <= end:
        times.append(t * 1e-9)
        pin.append(vdd * min(1, max(0, (t - first) / full)) if t < second else vdd * max(0, 1 - (t - second) / full))
        start_out = first + full / 2 + delay - rise_time / 2
        level = min(final, max(0, (t - start_out) / rise_time))
        out.append(vdd * level)
        supply.append(0.0)
        t += 0.001
    return [times, pin, out, supply]


def test_delay_and_slew_of_a_clean_edge():
    columns = synthetic(delay=0.1, rise_time=0.2, slew=0.05)
    result = simulate.measure_point(columns, ["Y"], "Y", "positive_unate", 1.8, 0.05, 0.001, rise_only=True)
    assert result["rise"]["delay"] == pytest.approx(0.1, abs=0.002)
    assert result["rise"]["slew"] == pytest.approx(0.2 * 0.6, abs=0.002)


def test_crossing_just_after_the_window_fails():
    late = simulate.ramp(0.05) / 2 + simulate.settle(0.05, 0.001) + 0.01
    columns = synthetic(delay=late, rise_time=0.02, slew=0.05, stop_extra=1.0)
    with pytest.raises(WaveError):
        simulate.measure_point(columns, ["Y"], "Y", "positive_unate", 1.8, 0.05, 0.001, rise_only=True)


def test_crossing_just_inside_the_window_measures():
    inside = simulate.ramp(0.05) / 2 + simulate.settle(0.05, 0.001) - 0.05
    columns = synthetic(delay=inside, rise_time=0.02, slew=0.05)
    result = simulate.measure_point(columns, ["Y"], "Y", "positive_unate", 1.8, 0.05, 0.001, rise_only=True)
    assert result["rise"]["delay"] == pytest.approx(inside, abs=0.002)


def test_output_short_of_its_rail_fails():
    columns = synthetic(delay=0.1, rise_time=0.2, slew=0.05, final=1 - 2 * simulate.SETTLED)
    with pytest.raises(WaveError, match="not settled"):
        simulate.measure_point(columns, ["Y"], "Y", "positive_unate", 1.8, 0.05, 0.001, rise_only=True)


def test_output_just_inside_its_rail_measures():
    columns = synthetic(delay=0.1, rise_time=0.2, slew=0.05, final=1 - simulate.SETTLED / 2)
    simulate.measure_point(columns, ["Y"], "Y", "positive_unate", 1.8, 0.05, 0.001, rise_only=True)


def test_settling_grows_with_slew_and_load():
    assert simulate.settle(0.4, 0.001) > simulate.settle(0.05, 0.001)
    assert simulate.settle(0.05, 0.06) > simulate.settle(0.05, 0.001)


@pytest.mark.parametrize("text, words", [
    ("0 0.1 0.2\n1e-12 0.1\n", "2 fields"),
    ("0 0.1 x\n", "not a number"),
    ("", "empty"),
])
def test_garbled_or_truncated_table_fails(tmp_path, text, words):
    path = tmp_path / "point0.txt"
    path.write_text(text)
    with pytest.raises(WaveError, match=words):
        simulate.read_point(str(path), 2)


def test_garbled_leakage_fails():
    with pytest.raises(WaveError, match="garbled"):
        simulate.parse_leakage("leak 0 1.2e-9\nleak 1 one\n", 2)


def test_truncated_leakage_fails():
    with pytest.raises(WaveError, match="no leakage for states"):
        simulate.parse_leakage("leak 0 1.2e-9\n", 2)


def test_leakage_reads_upper_case_exponents():
    assert simulate.parse_leakage("leak 0 3.8E-10\n", 1) == [pytest.approx(0.38)]


# the slowest side state

def test_slowest_in_either_order():
    a = {"rise": {"delay": 0.10}, "fall": {"delay": 0.30}}
    b = {"rise": {"delay": 0.20}, "fall": {"delay": 0.05}}
    assert slowest(["a", "b"], [a, b], "rise") == "b"
    assert slowest(["b", "a"], [b, a], "rise") == "b"
    assert slowest(["a", "b"], [a, b], "fall") == "a"
    assert slowest(["b", "a"], [b, a], "fall") == "a"


def test_slowest_of_nothing_fails():
    with pytest.raises(ValueError):
        slowest([], [], "rise")


# arcs from the function table

def test_evaluate():
    assert evaluate("PC & (ZERO | ~(D ^ INV))", {"PC": 1, "ZERO": 0, "D": 1, "INV": 1}) == 1
    assert evaluate("PC & (ZERO | ~(D ^ INV))", {"PC": 0, "ZERO": 1, "D": 1, "INV": 1}) == 0
    with pytest.raises(ValueError):
        evaluate("A &", {"A": 1})


def test_precharged_cell_arcs():
    found = {(a.pin, a.output, a.rise_only) for a in arcs("ifr_carry")}
    assert ("PC", "COT", False) in found and ("ADD", "COT", True) in found
    assert not any(pin in ("AT", "AF", "BT", "BF") for pin, _, _ in found)
    assert {(a.pin, a.output) for a in arcs("ifr_instage")} == {("PC", "T"), ("PC", "F")}


# the reader of our own Liberty

def test_liberty_without_arcs_fails(tmp_path):
    path = tmp_path / "empty.lib"
    path.write_text('library ("x") { cell ("c") { area : 1.0; pin ("Y") { direction : "output"; } } }\n')
    with pytest.raises(LibertyError, match="no timing arcs"):
        read_delays(str(path))


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(LibertyError, match="cannot read"):
        read_delays(str(tmp_path / "none.lib"))


# energy of one inverter cycle against C V^2

def test_inverter_cycle_energy_is_c_v_squared(tmp_path):
    """Load 50 fF plus the netlist's 1.5 fF: a cycle draws about C V^2 from VPWR, far from 2x off."""
    assert shutil.which("ngspice"), "ngspice is needed"
    netlist = os.path.join(HERE, "cases", "char", "inverter.spice")
    arc = Arc("test_inverter", "A", "Y", "negative_unate", ((),))
    load = 0.05
    results = simulate.run_points("test_inverter", netlist, "A VGND VNB VPB VPWR Y", "tt", arc,
                                  [(0.05, load, ())], ["Y"], str(tmp_path), "inverter cycle")
    vdd = ngspice.CORNERS["tt"]["vdd"]
    drawn = results[0]["rise"]["energy"] + results[0]["fall"]["energy"] + load * vdd * vdd
    expected = (load + 0.0015) * vdd * vdd
    assert drawn == pytest.approx(expected, rel=0.25)


# output load limits

def test_carry_outputs_state_their_load_limit():
    lines = open(os.path.join(HERE, "..", "lib", "ifripple__tt_025C_1v80.lib")).read().splitlines()
    for output, limit in (("COT", "0.0200"), ("COF", "0.0200"), ("XT", "0.0600")):
        start = lines.index(f'        pin ("{output}") {{')
        found = next(line for line in lines[start:] if "max_capacitance" in line)
        assert found.strip() == f"max_capacitance : {limit};"
