import bisect
import math
import os
from pathlib import Path

from rodivo.characterize.corners import corner as find_corner


class BenchError(Exception):
    pass


def read_columns(path, count, skip=0, increasing=False, names=""):
    """The columns of a wave file that wrdata wrote with wr_singlescale: time and count - 1 vectors.

    ngspice repeats a time point at a breakpoint, so times may stand still unless increasing is asked for.
    """
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    columns = [[] for _ in range(count)]
    lines = path.read_text().splitlines()
    for number, line in enumerate(lines[skip:], skip + 1):
        words = line.split()
        if not words:
            continue
        if len(words) != count:
            raise BenchError(f"{path}:{number} has {len(words)} columns, not {count}" + f" ({names})" * bool(names))
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{path}:{number} is not a line of numbers: {line.strip()[:60]}") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path}:{number} is not a line of finite numbers")
        for column, value in zip(columns, values):
            column.append(value)

    times = columns[0]
    if len(times) < 2:
        raise BenchError(f"{path} holds no waveform")
    if increasing and any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise BenchError(f"{path} has times that do not increase")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise BenchError(f"{path} has times that go backwards")
    return columns


def rising_edges(times, values, low, high):
    """Crossings of the middle of low and high by an edge that passes high after being below low.

    A glitch or a level stuck between low and high is therefore no edge.
    """
    middle = (low + high) / 2
    edges = []
    armed = values[0] < low
    candidate = None
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if armed and before < middle <= after:
            share = (middle - before) / (after - before)
            candidate = times[index - 1] + share * (times[index] - times[index - 1])
        if armed and after < middle:
            candidate = None
        if armed and candidate is not None and after >= high:
            edges.append(candidate)
            armed, candidate = False, None
        elif not armed and after < low:
            armed = True
    return edges



def clock_edges(times, clock, fin, tolerance):
    """Rising edges of a clock between 30% and 70% of its own swing, with those levels and the mean period.

    The clock must run within the tolerance of 1/fin, because a deck whose clock is off judges nothing.
    """
    bottom, top = min(clock), max(clock)
    if top - bottom <= 0:
        raise BenchError("CLK never moves")
    low, high = bottom + 0.3 * (top - bottom), bottom + 0.7 * (top - bottom)

    edges = rising_edges(times, clock, low, high)
    if len(edges) < 3:
        raise BenchError("CLK has fewer than 3 rising edges")
    period = (edges[-1] - edges[0]) / (len(edges) - 1)
    if abs(period * fin - 1) > tolerance:
        raise BenchError(f"CLK runs at {1 / period:.6g} Hz, not at fin = {fin:.6g} Hz")
    return edges, low, high, period

def crossings(times, values, level):
    """Every crossing of a level, linearly interpolated, as (time, True for a rise)."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if (before < level) != (after < level):
            share = (level - before) / (after - before)
            found.append((times[index - 1] + share * (times[index] - times[index - 1]), after > before))
    return found



def edge_transition(times, values, at, rising, start, end, earlier=-math.inf, later=math.inf):
    """Time from the start level to the end level of the edge of one sense that crosses its middle at `at`.

    Only crossings between earlier and later count, and None means that the edge does not pass both levels there.
    """
    before = [time for time, up in crossings(times, values, start) if up == rising and earlier < time <= at]
    after = [time for time, up in crossings(times, values, end) if up == rising and at <= time < later]
    return after[0] - before[-1] if before and after else None

def level_at(times, values, time):
    """The level at a time, linearly interpolated; the end values stand beyond the ends."""
    index = min(max(bisect.bisect_left(times, time), 1), len(times) - 1)
    start, end = times[index - 1], times[index]
    share = (time - start) / (end - start) if end > start else 1
    return values[index - 1] + share * (values[index] - values[index - 1])


# signoff's run environment

def environment_value(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def environment_number(name):
    value = environment_value(name)
    try:
        number = float(value)
    except ValueError:
        raise BenchError(f"{name} is not a number: {value}") from None
    if not math.isfinite(number):
        raise BenchError(f"{name} is not a finite number: {value}")
    return number


def corner_library(name):
    """The stem of the Liberty view of the corner that an environment variable names."""
    try:
        return find_corner(environment_value(name)).library
    except KeyError as error:
        raise BenchError(error.args[0]) from None


def command_paths():
    """The run folder, header and netlist that signoff gives a command bench, each of which must exist."""
    paths = [Path(environment_value(name)).resolve() for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")]
    for path in paths:
        if not path.exists():
            raise BenchError(f"{path} is missing")
    return paths
