#!/usr/bin/env python3
import os
import sys
from pathlib import Path

from rodivo.waves import BenchError, read_columns

DFF_FILE = "hold_dff.txt"
DFF_2_FILE = "hold_dff_2.txt"
HOLD = 100e-6
SETTLE = 1e-9
BAND = 0.3

# name, clock level, stored Q, in the deck's column order
DFF_CASES = (
    ("dff_0_low", "low", 0),
    ("dff_1_low", "low", 1),
    ("dff_0_high", "high", 0),
    ("dff_1_high", "high", 1),
)

# name, clock level, MC, Q, QD, in the deck's column order
DIV23_CASES = (
    ("div23_mc1_10_low", "low", 1, 1, 0),
    ("div23_mc1_01_low", "low", 1, 0, 1),
    ("div23_mc1_00_low", "low", 1, 0, 0),
    ("div23_mc1_10_high", "high", 1, 1, 0),
    ("div23_mc1_01_high", "high", 1, 0, 1),
    ("div23_mc1_00_high", "high", 1, 0, 0),
    ("div23_mc0_10_low", "low", 0, 1, 0),
    ("div23_mc0_01_low", "low", 0, 0, 1),
    ("div23_mc0_10_high", "high", 0, 1, 0),
    ("div23_mc0_01_high", "high", 0, 0, 1),
)
DIV23_4_CASES = tuple(("div23_4" + name[len("div23"):], *rest) for name, *rest in DIV23_CASES)
DIV34_4_CASES = (
    ("div34_4_mc1_10_low", "low", 1, 1, 0),
    ("div34_4_mc1_11_low", "low", 1, 1, 1),
    ("div34_4_mc1_01_low", "low", 1, 0, 1),
    ("div34_4_mc1_00_low", "low", 1, 0, 0),
    ("div34_4_mc1_10_high", "high", 1, 1, 0),
    ("div34_4_mc1_11_high", "high", 1, 1, 1),
    ("div34_4_mc1_01_high", "high", 1, 0, 1),
    ("div34_4_mc1_00_high", "high", 1, 0, 0),
    ("div34_4_mc0_10_low", "low", 0, 1, 0),
    ("div34_4_mc0_11_low", "low", 0, 1, 1),
    ("div34_4_mc0_01_low", "low", 0, 0, 1),
    ("div34_4_mc0_10_high", "high", 0, 1, 0),
    ("div34_4_mc0_11_high", "high", 0, 1, 1),
    ("div34_4_mc0_01_high", "high", 0, 0, 1),
)
DIVIDER_NODES = ("q_raw", "qdn_raw", "q_latch", "q_eval", "d_latch", "d_eval")


def div23_levels(level, mode, q, qd):
    """Level of each storage node of a divide-by-2/3 cell once it has settled after its last clock edge.

    While CLK is low both evaluate stages are precharged and the first stages are static. While
    CLK is high q_latch is 0 in every state, being pulled down by Q or having sampled 0.
    """
    if level == "low":
        return {"q_raw": q, "qdn_raw": 1 - qd, "q_latch": int(not (q or (mode and qd))),
                "q_eval": 1, "d_latch": 1 - q, "d_eval": 1}
    return {"q_raw": q, "qdn_raw": 1 - qd, "q_latch": 0,
            "q_eval": 1 - q, "d_latch": 0 if q else 1 - qd, "d_eval": qd}


def div34_levels(level, mode, q, qd):
    """The same for the divide-by-3/4 cell, whose first stage gives !(QD & (Q | MC)).

    While CLK is high q_latch keeps the 1 that it sampled in state 10 only, because its pull-down
    needs QD.
    """
    if level == "low":
        return {"q_raw": q, "qdn_raw": 1 - qd, "q_latch": int(not (qd and (q or mode))),
                "q_eval": 1, "d_latch": 1 - q, "d_eval": 1}
    return {"q_raw": q, "qdn_raw": 1 - qd, "q_latch": int(q and not qd),
            "q_eval": 1 - q, "d_latch": 0 if q else 1 - qd, "d_eval": qd}


# figure name, wave file, cases, settled levels
DIVIDERS = (
    ("div23", "hold_div23.txt", DIV23_CASES, div23_levels),
    ("div23_4", "hold_div23_4.txt", DIV23_4_CASES, div23_levels),
    ("div34_4", "hold_div34_4.txt", DIV34_4_CASES, div34_levels),
)


def read_waves(path, count):
    return read_columns(path, count, increasing=True)


def level_at(times, values, time):
    if not times[0] <= time <= times[-1]:
        raise BenchError(f"no sample at {time:.4g} s")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= time:
            low = middle
        else:
            high = middle
    start, end = times[low], times[high]
    share = (time - start) / (end - start)
    return values[low] + share * (values[high] - values[low])


def crossings(times, values, threshold, start=None, stop=None):
    """Times at which the wave passes threshold, each with its direction (+1 rising, -1 falling)."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if (before < threshold) == (after < threshold):
            continue
        share = (threshold - before) / (after - before)
        time = times[index - 1] + share * (times[index] - times[index - 1])
        if (start is None or time > start) and (stop is None or time <= stop):
            found.append((time, 1 if after >= threshold else -1))
    return found


def supply(clocks):
    vdd = max(max(clock) for clock in clocks)
    if vdd <= 0 or min(min(clock) for clock in clocks) > 0.1 * vdd:
        raise BenchError("the clocks never move")
    return vdd


def last_edge(name, times, clock, level, vdd):
    edges = crossings(times, clock, vdd / 2)
    if not edges:
        raise BenchError(f"{name}: its clock has no edge")
    time, direction = edges[-1]
    if direction != (1 if level == "high" else -1):
        raise BenchError(f"{name}: its clock does not stop {level}")
    return time


def check_window(name, times, edge):
    # a short float tolerance only, because the deck runs past the end of every window
    if times[-1] < edge + HOLD * (1 - 1e-6):
        raise BenchError(f"{name}: the wave ends {(times[-1] - edge) * 1e9:.6g} ns after the last clock edge, "
                         f"not {HOLD * 1e9:.6g} ns")


def band_limit(stored, vdd):
    return (1 - BAND) * vdd if stored else BAND * vdd


def in_band(value, stored, vdd):
    limit = band_limit(stored, vdd)
    return value >= limit if stored else value <= limit


def band_exit(name, node, times, values, stored, vdd, edge):
    """Time from the edge until the node leaves its band, None if it stays in it for the whole hold.

    The hold is judged from SETTLE after the edge, so that the edge's own glitches are left to the
    speed benches. A node that is outside its band by then counts from the time it last left it.
    """
    limit = band_limit(stored, vdd)
    start = edge + SETTLE
    if in_band(level_at(times, values, start), stored, vdd):
        later = crossings(times, values, limit, start, edge + HOLD)
        return later[0][0] - edge if later else None

    left = [time for time, direction in crossings(times, values, limit, edge, start) if (direction > 0) != bool(stored)]
    if not left:
        raise BenchError(f"{name}: {node} is at {level_at(times, values, start):.3f} V at the start of the hold and was "
                         f"never in its band ({'above' if stored else 'below'} {limit:.3f} V) after the last clock edge, "
                         f"so the case never reached its state (storing {stored})")
    return left[-1] - edge


def judge_dff(path):
    columns = read_waves(path, 1 + 2 * len(DFF_CASES))
    times = columns[0]
    vdd = supply(columns[1::2])

    lost = []
    for index, (name, level, stored) in enumerate(DFF_CASES):
        clock, output = columns[1 + 2 * index], columns[2 + 2 * index]
        rising = [time for time, direction in crossings(times, clock, vdd / 2) if direction > 0]
        if len(rising) < 2:
            raise BenchError(f"{name}: its clock has fewer than 2 rising edges")
        edge = last_edge(name, times, clock, level, vdd)
        check_window(name, times, edge)

        before = level_at(times, output, (rising[0] + rising[1]) / 2)
        if not in_band(before, 1 - stored, vdd):
            raise BenchError(f"{name}: Q never reached its state ({before:.3f} V before the last rising edge, "
                             f"storing {1 - stored} there)")
        held = band_exit(name, "Q", times, output, stored, vdd, edge)
        if held is not None:
            lost.append((name, held))
    return lost


def divider_exits(path, cases, levels):
    """Each case's name, clock level and, for every storage node, the time from the last edge until it leaves its band."""
    width = 1 + len(DIVIDER_NODES)
    columns = read_waves(path, 1 + width * len(cases))
    times = columns[0]
    vdd = supply(columns[1::width])

    found = []
    for index, (name, level, mode, q, qd) in enumerate(cases):
        base = 1 + width * index
        edge = last_edge(name, times, columns[base], level, vdd)
        check_window(name, times, edge)

        expected = levels(level, mode, q, qd)
        exits = {node: band_exit(name, node, times, columns[base + offset], expected[node], vdd, edge)
                 for offset, node in enumerate(DIVIDER_NODES, 1)}
        found.append((name, level, exits))
    return found


def judge_divider(path, cases, levels):
    holds = []
    for name, level, exits in divider_exits(path, cases, levels):
        left = [(time, node) for node, time in exits.items() if time is not None]
        holds.append((name, level, min(left) if left else None))
    return holds


def report(dff_lost, dff_2_lost, divider_holds):
    """divider_holds maps each figure name of DIVIDERS to the holds that judge_divider gives."""
    lines = [f"dff_lost = {len(dff_lost)}", f"dff_2_lost = {len(dff_2_lost)}"]
    notes = [f"{cell} {name} left its band {time * 1e9:.6g} ns after the last clock edge"
             for cell, lost in (("rodivo_tspc_dff_1", dff_lost), ("rodivo_tspc_dff_2", dff_2_lost)) for name, time in lost]

    # a case in which every node stays in its band is entered as the whole hold, which is a lower bound
    def held(case):
        return case[2][0] if case[2] else HOLD

    for figure, *_ in DIVIDERS:
        holds = divider_holds[figure]
        lines.append(f"{figure}_hold_ns = {min(held(case) for case in holds) * 1e9:.6g}")
        for level in ("low", "high"):
            lines.append(f"{figure}_hold_{level}_ns = {min(held(case) for case in holds if case[1] == level) * 1e9:.6g}")
        for name, _, first in holds:
            if first:
                notes.append(f"{name}: {first[1]} leaves its band {first[0] * 1e9:.6g} ns after the last clock edge")
            else:
                notes.append(f"{name}: every storage node stays in its band for {HOLD * 1e9:.6g} ns")
    return lines, notes


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise BenchError("SIGNOFF_DIR is not set")
        dff_lost = judge_dff(Path(folder) / DFF_FILE)
        dff_2_lost = judge_dff(Path(folder) / DFF_2_FILE)
        divider_holds = {figure: judge_divider(Path(folder) / wave, cases, levels)
                         for figure, wave, cases, levels in DIVIDERS}
    except BenchError as error:
        print(f"hold_measure: {error}", file=sys.stderr)
        return 1

    lines, notes = report(dff_lost, dff_2_lost, divider_holds)
    for note in notes:
        print(f"hold_measure: {note}", file=sys.stderr)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
