import pytest

from ifripple.bench.waves import WaveError, crossing, read_table, value_at

TIMES = [0.0, 1.0, 2.0, 3.0, 4.0]
RAMP_UP = [0.0, 0.0, 1.0, 1.0, 1.0]
RAMP_DOWN = [1.0, 1.0, 0.0, 0.0, 0.0]


def test_rising_crossing_interpolates():
    assert crossing(TIMES, RAMP_UP, 0.5, True) == pytest.approx(1.5)


def test_falling_crossing_interpolates():
    assert crossing(TIMES, RAMP_DOWN, 0.25, False) == pytest.approx(1.75)


def test_wrong_sense_finds_nothing():
    with pytest.raises(WaveError, match="no falling crossing"):
        crossing(TIMES, RAMP_UP, 0.5, False)


def test_crossing_just_after_window_fails():
    with pytest.raises(WaveError):
        crossing(TIMES, RAMP_UP, 0.5, True, 0.0, 1.499)


def test_crossing_just_inside_window():
    assert crossing(TIMES, RAMP_UP, 0.5, True, 0.0, 1.501) == pytest.approx(1.5)


def test_crossing_before_window_is_skipped():
    with pytest.raises(WaveError):
        crossing(TIMES, RAMP_UP, 0.5, True, 1.501, 4.0)


def test_value_outside_waveform_fails():
    with pytest.raises(WaveError):
        value_at(TIMES, RAMP_UP, 4.5)
    assert value_at(TIMES, RAMP_UP, 1.25) == pytest.approx(0.25)


def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return str(path)


def test_table_reads_columns(tmp_path):
    path = write(tmp_path, "0 0.1 0 0.2\n1e-9 0.3 1e-9 0.4\n")
    table = read_table(path, ["a", "b"])
    assert table["time"] == [0.0, 1e-9]
    assert table["b"] == [0.2, 0.4]


@pytest.mark.parametrize("text, words", [
    ("0 0.1 0\n", "3 fields"),
    ("0 0.1 0 x\n", "not a number"),
    ("0 0.1 0 0.2\n1 0.1 1 nan\n", "not a finite"),
    ("1 0.1 1 0.2\n0 0.1 0 0.2\n", "backwards"),
    ("", "empty"),
])
def test_garbled_table_fails(tmp_path, text, words):
    with pytest.raises(WaveError, match=words):
        read_table(write(tmp_path, text), ["a", "b"])


def test_missing_table_fails(tmp_path):
    with pytest.raises(WaveError, match="cannot read"):
        read_table(str(tmp_path / "none.txt"), ["a"])
