#!/usr/bin/env python3
import bisect
import os
import sys
from pathlib import Path

from rodivo.waves import BenchError, clock_edges, level_at, read_columns, rising_edges

WAVE_FILE = "div23_wave.txt"
COLUMNS = 4
SETTLE_CYCLES = 4
LEAST_CYCLES = 30
LEAST_PER_MODE = 3
PERIOD_TOLERANCE = 0.01
LONGEST = 3
LAGS = (0, 1)


def read_waves(path):
    columns = read_columns(path, COLUMNS, names="time, clk, q, mc")
    return columns


def launching_edges(clock_edges, output_edges):
    return [bisect.bisect_left(clock_edges, edge) - 1 for edge in output_edges]


def expected_length(clock_edges, launch, mode_high):
    """Clock cycles that the output cycle launched at clock edge `launch` must last.

    Q rises in state 10 and the cell passes through 01 at the next edge. MC is sampled
    while CLK is low ahead of the edge after that, which ends the cycle after 2 clock
    cycles if MC is low and after 3 if it is high.
    """
    if launch < 0 or launch + 2 >= len(clock_edges):
        return None
    sample = (clock_edges[launch + 1] + 3 * clock_edges[launch + 2]) / 4
    return 3 if mode_high(sample) else 2


def count_miscounts(clock_edges, output_edges, mode_high, lag=0, settle=SETTLE_CYCLES, least=LEAST_CYCLES):
    """Output cycles of the wrong length, where Q follows its launching edge after `lag` more edges."""
    launches = launching_edges(clock_edges, output_edges)
    launches = [launch - lag for launch in launches if launch - lag >= 0][settle:]
    if len(launches) < 2:
        raise BenchError("Q never toggles after settling")

    miscount, judged, modes = 0, 0, {2: 0, 3: 0}
    for start, end in zip(launches, launches[1:]):
        expected = expected_length(clock_edges, start, mode_high)
        if expected is None:
            break
        judged += 1
        modes[expected] += 1
        miscount += end - start != expected

    # a cell that stops dividing must not pass on the cycles it made before
    tail = len(clock_edges) - 1 - lag - launches[-1]
    expected = expected_length(clock_edges, launches[-1], mode_high)
    if tail > (expected or LONGEST):
        judged += 1
        miscount += 1

    if judged < least:
        raise BenchError(f"only {judged} output cycles after settling, at least {least} are needed")
    if min(modes.values()) < LEAST_PER_MODE:
        raise BenchError(f"MC did not switch: {modes[3]} cycles expected by 3 and {modes[2]} by 2")
    return miscount


def least_miscount(clock_edges, output_edges, mode_high, **settings):
    # a slow output buffer can push Q past the next clock edge, which the edges alone cannot tell,
    # so both readings are counted and the better one is kept
    return min(count_miscounts(clock_edges, output_edges, mode_high, lag, **settings) for lag in LAGS)


def judge(path, fin):
    times, clock, output, mode = read_waves(path)
    edges, low, high, period = clock_edges(times, clock, fin, PERIOD_TOLERANCE)
    fin_measured = 1 / period

    output_edges = rising_edges(times, output, low, high)
    middle = (low + high) / 2
    miscount = least_miscount(edges, output_edges, lambda time: level_at(times, mode, time) > middle)
    return fin_measured, miscount


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    fin = os.environ.get("SIGNOFF_FIN")
    try:
        if not folder:
            raise BenchError("SIGNOFF_DIR is not set")
        if not fin:
            raise BenchError("SIGNOFF_FIN is not set")
        try:
            fin = float(fin)
        except ValueError:
            raise BenchError(f"SIGNOFF_FIN is not a number: {fin}") from None
        fin_measured, miscount = judge(Path(folder) / WAVE_FILE, fin)
    except BenchError as error:
        print(f"div23_miscount: {error}", file=sys.stderr)
        return 1

    print(f"fin_measured = {fin_measured:.6g}")
    print(f"miscount = {miscount}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
