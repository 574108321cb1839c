import os

import pytest

from ifripple.bench import pcbuf
from ifripple.bench.slice import MET1_FF_PER_UM, BenchError
from ifripple.bench.waves import WaveError
from ifripple.cells import FUNCTIONS
from ramps import stepped

ROOT = os.path.join(os.path.dirname(__file__), "..")

VDD = 1.8
TIMES = [k * 0.002 for k in range(int(pcbuf.STOP / 0.002) + 1)]

# clock pins, pF, each of its own value so that a miscount shows
PINS = {("ifr_instage", "PC"): 0.003, ("ifr_carry", "PC"): 0.005, ("ifr_carry", "PCA"): 0.0031,
        ("ifr_logic", "PC"): 0.0019, ("ifr_mdslice", "PC"): 0.0055}
WIDTHS = {"ifr_carry": 20.0, "ifr_cdone": 2.3, "ifr_tap": 0.46}


def views(tmp_path, pins=PINS, widths=WIDTHS):
    cells = {}
    for (cell, pin), value in pins.items():
        cells.setdefault(cell, []).append(f'pin ("{pin}") {{ direction : "input"; capacitance : {value}; }}')
    text = "library (\"test\") {\n" + "".join(
        f'cell ("{cell}") {{ area : 1.0; {" ".join(body)} }}\n' for cell, body in cells.items()) + "}\n"
    lib = tmp_path / "test.lib"
    lib.write_text(text)
    for name, width in widths.items():
        (tmp_path / f"{name}.lef").write_text(f"MACRO {name}\n  SIZE {width:.3f} BY 5.100 ;\nEND {name}\n")
    return str(lib), str(tmp_path)


def test_loads_count_each_pin_and_the_wire(tmp_path):
    loads = pcbuf.clock_loads(*views(tmp_path))
    wire = 9 * 22.76 * MET1_FF_PER_UM
    assert loads["wire_um"] == pytest.approx(9 * 22.76)
    assert loads["pc_load_ff"] == pytest.approx(9 * (2 * 3.0 + 5.0 + 1.9) + 5.5 + wire)
    assert loads["pca_load_ff"] == pytest.approx(9 * 3.1 + 3.0 + wire)


def test_loads_of_fewer_slices(tmp_path):
    nine = pcbuf.clock_loads(*views(tmp_path))
    five = pcbuf.clock_loads(*views(tmp_path), slices=5)
    assert nine["pca_load_ff"] - five["pca_load_ff"] == pytest.approx(4 * (3.1 + 22.76 * MET1_FF_PER_UM))


def test_loads_without_a_clock_pin_fail(tmp_path):
    pins = {key: value for key, value in PINS.items() if key != ("ifr_carry", "PCA")}
    with pytest.raises(BenchError, match="make lib"):
        pcbuf.clock_loads(*views(tmp_path, pins=pins))


def test_loads_without_a_lef_fail(tmp_path):
    widths = {key: value for key, value in WIDTHS.items() if key != "ifr_tap"}
    with pytest.raises(BenchError, match="make lef"):
        pcbuf.clock_loads(*views(tmp_path, widths=widths))


def test_loads_without_a_liberty_fail(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        pcbuf.clock_loads(str(tmp_path / "none.lib"), str(tmp_path))


def test_stated_limits_are_the_nine_slice_loads():
    """ifr_pcbuf's max_capacitance is the load of nine slices from the committed tt Liberty, rounded up
    to 0.1 fF."""
    loads = pcbuf.clock_loads(os.path.join(ROOT, "lib", "ifripple__tt_025C_1v80.lib"), os.path.join(ROOT, "lef"))
    stated = FUNCTIONS["ifr_pcbuf"].max_load
    for output in ("PC", "PCA"):
        load = loads[f"{output.lower()}_load_ff"]
        assert load <= stated[output] * 1e3 < load + 0.1
    assert FUNCTIONS["ifr_pcbuf"].loads[-1] >= stated["PC"]


# measurements on drawn waves

def wave(steps):
    return stepped(TIMES, steps, VDD)


def table(pca_rise, pca_fall, pc_rise=0.25, pc_fall=0.28, quiet=None):
    """REQ at the bench's times; PC and PCA cross half VDD the given ns after REQ does."""
    req_up, req_down = pcbuf.REQ_RISE + 0.125, pcbuf.REQ_FALL + 0.125
    second = pcbuf.CYCLE
    req = wave([(req_up, 1), (req_down, 0), (req_up + second, 1), (req_down + second, 0)])
    pc = wave([(req_up + pc_rise, 1), (req_down + pc_fall, 0), (req_up + second + pc_rise, 1),
               (req_down + second + pc_fall, 0)])
    pca = wave([(req_up + pca_rise, 1), (req_down + pca_fall, 0)] + (quiet or []))
    return {"time": [t * 1e-9 for t in TIMES], "v(req)": req, "v(pc)": pc, "v(pca)": pca}


def test_skews_in_the_order_the_carry_pair_needs():
    figures = pcbuf.measure(table(0.30, 0.23), VDD)
    assert figures["rise_skew_ps"] == pytest.approx(50, abs=1)
    assert figures["fall_skew_ps"] == pytest.approx(50, abs=1)
    assert pcbuf.misses(figures) == []


@pytest.mark.parametrize("pca_rise, pca_fall, words", [(0.20, 0.23, "PCA rose before PC"),
                                                       (0.30, 0.33, "PCA fell after PC")])
def test_skews_out_of_order_miss(pca_rise, pca_fall, words):
    figures = pcbuf.measure(table(pca_rise, pca_fall), VDD)
    assert any(words in line for line in pcbuf.misses(figures))


def test_pca_moving_in_a_logical_operation_misses():
    quiet = [(pcbuf.CYCLE + pcbuf.REQ_RISE + 0.2, 0.5), (pcbuf.CYCLE + pcbuf.REQ_RISE + 0.4, 0)]
    figures = pcbuf.measure(table(0.30, 0.23, quiet=quiet), VDD)
    assert figures["pca_quiet_peak_pct"] == pytest.approx(50, abs=0.1)
    assert any("PCA moved" in line for line in pcbuf.misses(figures))


def test_limits_just_past_and_at():
    good = {"rise_skew_ps": 0.0, "fall_skew_ps": 0.0, "pca_quiet_peak_pct": pcbuf.QUIET_MAX_PCT}
    assert pcbuf.misses(good) == []
    for key, value in (("rise_skew_ps", -0.01), ("fall_skew_ps", -0.01),
                       ("pca_quiet_peak_pct", pcbuf.QUIET_MAX_PCT + 0.01), ("rise_skew_ps", float("nan"))):
        assert len(pcbuf.misses(dict(good, **{key: value}))) == 1


def test_pca_that_never_rises_fails():
    data = table(0.30, 0.23)
    data["v(pca)"] = [0.0] * len(TIMES)
    with pytest.raises(WaveError):
        pcbuf.measure(data, VDD)


def test_missing_netlist_fails(tmp_path, capsys):
    assert pcbuf.main(["--netlist", str(tmp_path / "none.spice"), "--lib",
                       os.path.join(ROOT, "lib", "ifripple__tt_025C_1v80.lib"), "--out", str(tmp_path)]) == 1
    assert "ifr_pcbuf" in capsys.readouterr().err


def test_options_agree_with_a_finer_run(tmp_path):
    """The bench's options and 2 ps step against a 0.5 ps, reltol 1e-5 run of the same deck on the
    schematic: delays and skews within 2 ps."""
    from ifripple.bench import ngspice
    from ifripple.bench.waves import read_table

    loads = {"pc_load_ff": 145.0, "pca_load_ff": 51.0}
    text, names = pcbuf.deck("tt", os.path.join(ROOT, "netlists", "ifr_pcbuf.spice"), loads)
    fine = text.replace(f"tran {pcbuf.STEP_PS}p {pcbuf.STOP}n 0 {pcbuf.STEP_PS}p",
                        f"tran 0.2p {pcbuf.STOP}n 0 0.5p").replace(pcbuf.OPTIONS, ".options reltol=1e-5 chgtol=1e-19")
    assert "0.5p" in fine and "reltol=1e-5" in fine
    figures = {}
    for variant, deck in (("plain", text), ("finer", fine)):
        ngspice.run(deck, str(tmp_path / variant))
        table = read_table(str(tmp_path / variant / "wave.txt"), names)
        figures[variant] = pcbuf.measure(table, ngspice.CORNERS["tt"]["vdd"])
    for key, value in figures["plain"].items():
        if key.endswith("_ps"):
            assert abs(value - figures["finer"][key]) < 2.0, key
    assert figures["plain"]["rise_skew_ps"] > 0 and figures["plain"]["fall_skew_ps"] > 0
