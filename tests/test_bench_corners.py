from ifripple.bench import ngspice


def misses(figures):
    return ["late"] if figures["delay_ps"] > 100 else []


def test_every_corner_printed_and_passed(capsys):
    assert ngspice.run_corners(["tt", "ss"], 2, lambda corner: {"delay_ps": 50.0}, misses, (ValueError,))
    out = capsys.readouterr().out
    assert "tt.delay_ps = 50" in out and "ss.delay_ps = 50" in out


def test_a_miss_at_one_corner_fails(capsys):
    figures = {"tt": {"delay_ps": 50.0}, "ss": {"delay_ps": 100.5}}
    assert not ngspice.run_corners(["tt", "ss"], 2, figures.get, misses, (ValueError,))
    assert "error: ss: late" in capsys.readouterr().err


def test_a_corner_that_cannot_run_fails(capsys):
    def run(corner):
        if corner == "ss":
            raise ValueError("no crossing")
        return {"delay_ps": 1.0}
    assert not ngspice.run_corners(["tt", "ss"], 1, run, misses, (ValueError,))
    assert "error: ss: no crossing" in capsys.readouterr().err
