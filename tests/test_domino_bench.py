import os
import shutil

import pytest

from ifripple.bench import domino, ngspice
from ifripple.bench.waves import read_table

ROOT = os.path.join(os.path.dirname(__file__), "..")
SCHEMATIC = os.path.join(ROOT, "netlists", "ifr_instage.spice")


def test_worst_picks_largest_in_either_order():
    a = ("a", {"evaluate_ps": 10.0})
    b = ("b", {"evaluate_ps": 12.0})
    assert domino.worst([a, b], "evaluate_ps") == (12.0, "b")
    assert domino.worst([b, a], "evaluate_ps") == (12.0, "b")


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        domino.worst([], "evaluate_ps")


def test_delay_agrees_with_ngspice_measure(tmp_path):
    """The crossing code against ngspice's own .meas on the same run, rising and falling edges."""
    assert shutil.which("ngspice"), "ngspice is needed"
    case = domino.CELLS["ifr_instage"]["cases"][0]
    text, names = domino.deck("ifr_instage", SCHEMATIC, "tt", case)
    half = ngspice.CORNERS["tt"]["vdd"] / 2
    measures = [
        f"meas tran rise_delay trig v(pc) val={half} rise=1 targ v(t) val={half} rise=1",
        f"meas tran fall_delay trig v(pc) val={half} fall=1 targ v(t) val={half} fall=1",
        "print rise_delay fall_delay",
    ]
    text = text.replace(".endc", "\n".join(measures) + "\n.endc")
    output = ngspice.run(text, str(tmp_path))
    values = {}
    for line in output.splitlines():
        parts = line.replace("=", " ").split()
        if len(parts) >= 2 and parts[0] in ("rise_delay", "fall_delay"):
            values[parts[0]] = float(parts[1])
    assert set(values) == {"rise_delay", "fall_delay"}, output[-2000:]
    table = read_table(str(tmp_path / "wave.txt"), names)
    figures = domino.measure(table, case, ngspice.CORNERS["tt"]["vdd"])
    assert figures["evaluate_ps"] == pytest.approx(values["rise_delay"] * 1e12, rel=0.01)
    assert figures["precharge_ps"] == pytest.approx(values["fall_delay"] * 1e12, rel=0.01)
    assert figures["settled_pct"] > 90
    assert figures["other_peak_pct"] < 10


def test_failed_simulation_is_an_error(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run("* broken deck\nXdut a b nosuchcell\n.end\n", str(tmp_path))
