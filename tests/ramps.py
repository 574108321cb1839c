def stepped(times, steps, vdd):
    """A wave over times of 10 ps ramps: steps are (ns, level) in time order, from low."""
    values = []
    for t in times:
        level = 0.0
        for at, to in steps:
            if t >= at + 0.01:
                level = to
            elif t > at:
                level = level + (to - level) * (t - at) / 0.01
                break
        values.append(level * vdd)
    return values
