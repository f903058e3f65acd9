from rodivo.characterize.spice import SpiceError

LOWER, MIDDLE, UPPER = 0.2, 0.5, 0.8


def crossings(times, values, level, edge):
    """Times at which values cross level, rising (edge 1) or falling (edge 0), by linear interpolation."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1] - level, values[index] - level
        if (edge and before < 0 <= after) or (not edge and before > 0 >= after):
            share = before / (before - after)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def output_edge(times, values, vdd, edge, since):
    """(delay point, transition) of an output's last edge after since: its middle crossing and its lower-to-upper time."""
    def last(level):
        found = [time for time in crossings(times, values, level * vdd, edge) if time >= since]
        if not found:
            raise SpiceError(f"the output never crosses {level:.0%} of the rail {'rising' if edge else 'falling'}")
        return found[-1]

    middle = last(MIDDLE)
    first, second = (last(LOWER), last(UPPER)) if edge else (last(UPPER), last(LOWER))
    if not first <= middle <= second:
        raise SpiceError("the output's last edge is not monotonic through its thresholds")
    return middle, second - first


def integral(times, values, start, end):
    """The trapezoidal integral of values over [start, end]."""
    total = 0.0
    for index in range(1, len(times)):
        left, right = max(times[index - 1], start), min(times[index], end)
        if right <= left:
            continue
        span = times[index] - times[index - 1]

        def at(time):
            share = (time - times[index - 1]) / span if span else 0.0
            return values[index - 1] + share * (values[index] - values[index - 1])

        total += (at(left) + at(right)) / 2 * (right - left)
    return total


def value_at(times, values, time):
    if time > times[-1] + 1e-15:
        raise SpiceError(f"the run ends at {times[-1]:.4g} s, before {time:.4g} s")
    time = min(time, times[-1])
    for index in range(1, len(times)):
        if times[index] >= time:
            span = times[index] - times[index - 1]
            share = (time - times[index - 1]) / span if span else 1.0
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise SpiceError(f"the run ends at {times[-1]:.4g} s, before {time:.4g} s")


def delivered(times, currents, start, end):
    """Charge that a source delivers into the circuit over [start, end], less the standing current at end.

    ngspice gives a source's current flowing into its positive node from the circuit, so a source that
    delivers charge shows a negative current. The standing current is taken where the window ends, after
    the edge has settled, because some states of a semi-static cell draw a static current.
    """
    standing = value_at(times, currents, end)
    return -(integral(times, currents, start, end) - standing * (end - start))


def worst(values, key=lambda value: value):
    """The greatest of the values measured over side states; ties keep the first."""
    if not values:
        raise SpiceError("no side state was measured")
    best = values[0]
    for value in values[1:]:
        if key(value) > key(best):
            best = value
    return best
