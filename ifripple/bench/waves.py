"""Waveform tables from ngspice's wrdata, and threshold crossings."""

import math


class WaveError(Exception):
    pass


def read_rows(path, width):
    """Rows of a whitespace table with time first: each of width finite numbers, time never falling."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise WaveError(f"{path}: cannot read: {error.strerror}") from None
    if not lines:
        raise WaveError(f"{path}: empty")
    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if len(fields) != width:
            raise WaveError(f"{path}:{number}: {len(fields)} fields, expected {width}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if any(math.isnan(value) or math.isinf(value) for value in values):
            raise WaveError(f"{path}:{number}: not a finite number")
        if rows and values[0] < rows[-1][0]:
            raise WaveError(f"{path}:{number}: time runs backwards")
        rows.append(values)
    return rows


def read_table(path, names):
    """Columns of a wrdata file: time, then one value column per name (ngspice repeats time)."""
    rows = read_rows(path, 2 * len(names))
    table = {"time": [row[0] for row in rows]}
    for k, name in enumerate(names):
        table[name] = [row[2 * k + 1] for row in rows]
    return table


def crossing(times, values, level, rising, start=0.0, stop=math.inf):
    """Time of the first crossing of level in the given sense within [start, stop]."""
    if len(times) != len(values) or len(times) < 2:
        raise WaveError("waveform needs at least two points of time and value")
    for k in range(1, len(times)):
        t0, t1 = times[k - 1], times[k]
        v0, v1 = values[k - 1], values[k]
        if t1 < start:
            continue
        crossed = (v0 < level <= v1) if rising else (v0 > level >= v1)
        if not crossed:
            continue
        when = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if when < start:
            continue
        if when > stop:
            break
        return when
    sense = "rising" if rising else "falling"
    raise WaveError(f"no {sense} crossing of {level:g} between {start:g} and {stop:g}")


def value_at(times, values, when):
    """Linear interpolation at one time inside the waveform."""
    if not times or when < times[0] or when > times[-1]:
        raise WaveError(f"time {when:g} outside the waveform")
    for k in range(1, len(times)):
        if times[k] >= when:
            t0, t1 = times[k - 1], times[k]
            if t1 == t0:
                return values[k]
            return values[k - 1] + (values[k] - values[k - 1]) * (when - t0) / (t1 - t0)
    return values[-1]
