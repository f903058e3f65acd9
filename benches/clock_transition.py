#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

from rodivo.waves import BenchError, crossings, edge_transition, environment_number, environment_value, read_columns

LOWER, UPPER = 0.2, 0.8
SETTLE_PERIODS = 4
LEAST_EDGES = 10


def edge_times(times, values, vdd, rising):
    """The 20 to 80% time of every edge of one sense, with the time of its VDD/2 crossing.

    Both levels must be passed between the VDD/2 crossings on either side, or the edge has no time.
    """
    start, end = (LOWER, UPPER) if rising else (UPPER, LOWER)
    middles = crossings(times, values, vdd / 2)
    found = []
    for index, (middle, up) in enumerate(middles):
        if up != rising:
            continue
        earlier = middles[index - 1][0] if index > 0 else -math.inf
        later = middles[index + 1][0] if index + 1 < len(middles) else math.inf
        found.append((middle, edge_transition(times, values, middle, rising, start * vdd, end * vdd, earlier, later)))
    return found


def worst_transitions(times, values, vdd, fin):
    """The slowest rising and falling edge between the settling periods and the last period of the run."""
    first, last = times[0] + SETTLE_PERIODS / fin, times[-1] - 1 / fin
    worst = {}
    for sense, rising in (("rise", True), ("fall", False)):
        edges = edge_times(times, values, vdd, rising)
        judged = [(middle, width) for middle, width in edges if first <= middle <= last]
        if len(judged) < LEAST_EDGES:
            raise BenchError(f"CLK has {len(judged)} {sense} edges to judge, at least {LEAST_EDGES} are needed")
        for middle, width in judged:
            if width is None:
                raise BenchError(f"the CLK {sense} edge at {middle * 1e9:.4f} ns does not pass "
                                 f"{LOWER:.0%} and {UPPER:.0%} of VDD")
        worst[sense] = max(width for _, width in judged)
    return worst


def main(arguments=None):
    parser = argparse.ArgumentParser(description="slowest CLK edges of a bench's wave file, whose second column is CLK")
    parser.add_argument("wave", help="file name in the run folder")
    parser.add_argument("columns", type=int, help="columns of the file, time included")
    options = parser.parse_args(arguments)
    try:
        folder = environment_value("SIGNOFF_DIR")
        vdd = environment_number("SIGNOFF_VDD")
        fin = environment_number("SIGNOFF_FIN")
        if options.columns < 2:
            raise BenchError(f"{options.wave} needs time and CLK, not {options.columns} columns")
        times, clock = read_columns(Path(folder) / options.wave, options.columns)[:2]
        worst = worst_transitions(times, clock, vdd, fin)
    except BenchError as error:
        print(f"clock_transition: {error}", file=sys.stderr)
        return 1

    print(f"clk_rise_ps = {worst['rise'] * 1e12:.4g}")
    print(f"clk_fall_ps = {worst['fall'] * 1e12:.4g}")
    print(f"clk_transition_ps = {max(worst.values()) * 1e12:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
