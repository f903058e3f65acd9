#!/usr/bin/env python3
import bisect
import math
import sys
from pathlib import Path

from rodivo.waves import BenchError, clock_edges, environment_number, environment_value, level_at, read_columns, rising_edges

WAVE_FILE = "div34_wave.txt"
NAMES = ("time", "clk", "q", "cko", "mc")
SETTLE_CYCLES = 4
# the judged output cycles must span this many clock cycles, however long each one is
LEAST_SPAN = 100
# MC must change this often between clock edges within that span, whatever the cell does
LEAST_SWITCHES = 4
PERIOD_TOLERANCE = 0.01
LONGEST = 4
# an output that stays still for longer than two of the longest cycles at the end of the run has stopped
STOPPED = 2 * LONGEST
LAGS = (0, 1)
# clock edges from an output's launching edge to the decision edge that sets the length of its cycle:
# Q rises entering 10 and the cell leaves 01 three edges later, while CKO rises at the decision edge
DECISIONS = {"q": 3, "cko": 0}


def read_waves(path):
    columns = read_columns(path, len(NAMES), names=", ".join(NAMES))
    return dict(zip(NAMES, columns))


def launching_edges(clock_edges, output_edges):
    """The clock edge that launched each output edge, as an index into clock_edges.

    An output edge is placed on the clock as a fractional edge index, and the circular mean of the
    fractional parts is its typical delay. Each edge goes to the clock edge nearest to it less that
    delay, so a delay of about one period that wanders across a clock edge is still read as one.
    """
    period = (clock_edges[-1] - clock_edges[0]) / (len(clock_edges) - 1)
    positions = []
    for edge in output_edges:
        index = bisect.bisect_right(clock_edges, edge) - 1
        if index < 0:
            continue
        step = clock_edges[index + 1] - clock_edges[index] if index + 1 < len(clock_edges) else period
        positions.append(index + (edge - clock_edges[index]) / step)
    if not positions:
        return []
    angles = [2 * math.pi * (position % 1) for position in positions]
    delay = math.atan2(sum(map(math.sin, angles)), sum(map(math.cos, angles))) / (2 * math.pi) % 1
    return [round(position - delay) for position in positions]


def expected_length(clock_edges, launch, mode_high, decision):
    """Clock cycles that the output cycle launched at clock edge `launch` must last.

    MC is read while CLK is low ahead of the decision edge, `decision` edges after the launch;
    high divides by 4 and low by 3.
    """
    edge = launch + decision
    if launch < 0 or edge < 1 or edge >= len(clock_edges):
        return None
    sample = (clock_edges[edge - 1] + 3 * clock_edges[edge]) / 4
    return 4 if mode_high(sample) else 3


def count_miscounts(clock_edges, output_edges, mode_high, decision, lag=0, settle=SETTLE_CYCLES, least=LEAST_SPAN,
                    switches=LEAST_SWITCHES):
    """Output cycles of the wrong length, where the output follows its launching edge after `lag` more edges."""
    launches = launching_edges(clock_edges, output_edges)
    launches = [launch - lag for launch in launches if launch - lag >= 0][settle:]
    if len(launches) < 2:
        raise BenchError("the output never toggles after settling")

    miscount, span = 0, 0
    for start, end in zip(launches, launches[1:]):
        expected = expected_length(clock_edges, start, mode_high, decision)
        if expected is None:
            break
        span += end - start
        miscount += end - start != expected

    # a cell that stops dividing must not pass on the cycles it made before
    tail = len(clock_edges) - 1 - lag - launches[-1]
    if tail > STOPPED:
        raise BenchError(f"the output stops dividing {tail} clock cycles before the end")
    expected = expected_length(clock_edges, launches[-1], mode_high, decision)
    if tail > (expected or LONGEST):
        miscount += 1

    if span < least:
        raise BenchError(f"the output cycles after settling span {span} clock cycles, at least {least} are needed")
    last = min(launches[0] + span, len(clock_edges) - 1)
    samples = [(clock_edges[edge - 1] + 3 * clock_edges[edge]) / 4 for edge in range(launches[0] + 1, last + 1)]
    modes = [mode_high(sample) for sample in samples]
    changes = sum(before != after for before, after in zip(modes, modes[1:]))
    if changes < switches:
        raise BenchError(f"MC changes {changes} times in the judged clock cycles, at least {switches} are needed")
    return miscount


def least_miscount(clock_edges, output_edges, mode_high, decision, **settings):
    # an output delay of one period more reads the same on the clock, so both readings are counted
    # and the better one that can be judged is kept
    counts, errors = [], []
    for lag in LAGS:
        try:
            counts.append(count_miscounts(clock_edges, output_edges, mode_high, decision, lag, **settings))
        except BenchError as error:
            errors.append(error)
    if not counts:
        raise errors[0]
    return min(counts)


def judge(waves, fin):
    times = waves["time"]
    edges, low, high, period = clock_edges(times, waves["clk"], fin, PERIOD_TOLERANCE)

    middle = (low + high) / 2
    mode_high = lambda time: level_at(times, waves["mc"], time) > middle
    figures = {"fin_measured": 1 / period}
    for output, decision in DECISIONS.items():
        output_edges = rising_edges(times, waves[output], low, high)
        try:
            count = least_miscount(edges, output_edges, mode_high, decision)
        except BenchError as error:
            raise BenchError(f"{output.upper()}: {error}") from None
        figures["miscount" if output == "q" else f"{output}_miscount"] = count
    return figures


def main():
    try:
        folder = environment_value("SIGNOFF_DIR")
        fin = environment_number("SIGNOFF_FIN")
        figures = judge(read_waves(Path(folder) / WAVE_FILE), fin)
    except BenchError as error:
        print(f"div34_miscount: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
