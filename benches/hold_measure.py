#!/usr/bin/env python3
import os
import sys
from pathlib import Path

from rodivo.waves import BenchError, read_columns

DFF_FILE = "hold_dff.txt"
DFF_2_FILE = "hold_dff_2.txt"
DIV23_FILE = "hold_div23.txt"
HOLD = 100e-6
SETTLE = 1e-9
STATE_MARGIN = 0.3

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
DIV23_NODES = ("q_raw", "qdn_raw", "q_latch", "q_eval", "d_latch", "d_eval")
STATE_NODES = ("q_raw", "qdn_raw")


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


def at_rail(value, stored, vdd):
    return abs(value - (vdd if stored else 0.0)) <= STATE_MARGIN * vdd


def expected_levels(level, mode, q, qd):
    """Level of each storage node of the divider once it has settled after its last clock edge.

    While CLK is low both evaluate stages are precharged and the first stages are static. While
    CLK is high q_latch is 0 in every state, being pulled down by Q or having sampled 0.
    """
    if level == "low":
        return {"q_raw": q, "qdn_raw": 1 - qd, "q_latch": int(not (q or (mode and qd))),
                "q_eval": 1, "d_latch": 1 - q, "d_eval": 1}
    return {"q_raw": q, "qdn_raw": 1 - qd, "q_latch": 0,
            "q_eval": 1 - q, "d_latch": 0 if q else 1 - qd, "d_eval": qd}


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
        start = level_at(times, output, edge + SETTLE)
        if not at_rail(before, 1 - stored, vdd) or not at_rail(start, stored, vdd):
            raise BenchError(f"{name}: Q never reached its state ({before:.3f} V before the last rising edge, "
                             f"{start:.3f} V at the start of the hold, storing {stored})")

        flips = crossings(times, output, vdd / 2, edge + SETTLE, edge + HOLD)
        if flips:
            lost.append((name, flips[0][0] - edge))
    return lost


def div23_crossings(path):
    """Each case's name, clock level and, for every storage node, its first VDD/2 crossing after the last edge."""
    width = 1 + len(DIV23_NODES)
    columns = read_waves(path, 1 + width * len(DIV23_CASES))
    times = columns[0]
    vdd = supply(columns[1::width])

    cases = []
    for index, (name, level, mode, q, qd) in enumerate(DIV23_CASES):
        base = 1 + width * index
        edge = last_edge(name, times, columns[base], level, vdd)
        check_window(name, times, edge)

        expected = expected_levels(level, mode, q, qd)
        found = {}
        for offset, node in enumerate(DIV23_NODES, 1):
            values = columns[base + offset]
            start = level_at(times, values, edge + SETTLE)
            stored = expected[node]
            placed = at_rail(start, stored, vdd) if node in STATE_NODES else (start > vdd / 2) == bool(stored)
            if not placed:
                raise BenchError(f"{name}: {node} is at {start:.3f} V at the start of the hold, "
                                 f"so the case never reached its state (storing {stored})")
            flips = crossings(times, values, vdd / 2, edge + SETTLE, edge + HOLD)
            found[node] = flips[0][0] - edge if flips else None
        cases.append((name, level, found))
    return cases


def judge_div23(path):
    holds = []
    for name, level, found in div23_crossings(path):
        crossed = [(time, node) for node, time in found.items() if time is not None]
        holds.append((name, level, min(crossed) if crossed else None))
    return holds


def report(dff_lost, div23_holds, dff_2_lost=()):
    lines = [f"dff_lost = {len(dff_lost)}", f"dff_2_lost = {len(dff_2_lost)}"]

    # a case in which no node crosses is entered as the whole hold, which is a lower bound
    def held(case):
        return case[2][0] if case[2] else HOLD

    lines.append(f"div23_hold_ns = {min(held(case) for case in div23_holds) * 1e9:.6g}")
    for level in ("low", "high"):
        cases = [case for case in div23_holds if case[1] == level]
        lines.append(f"div23_hold_{level}_ns = {min(held(case) for case in cases) * 1e9:.6g}")

    notes = [f"{cell} {name} lost its state {time * 1e9:.6g} ns after the last clock edge"
             for cell, lost in (("rodivo_tspc_dff_1", dff_lost), ("rodivo_tspc_dff_2", dff_2_lost)) for name, time in lost]
    for name, _, first in div23_holds:
        if first:
            notes.append(f"{name}: {first[1]} crosses VDD/2 {first[0] * 1e9:.6g} ns after the last clock edge")
        else:
            notes.append(f"{name}: no storage node crosses VDD/2 within {HOLD * 1e9:.6g} ns")
    return lines, notes


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise BenchError("SIGNOFF_DIR is not set")
        dff_lost = judge_dff(Path(folder) / DFF_FILE)
        dff_2_lost = judge_dff(Path(folder) / DFF_2_FILE)
        div23_holds = judge_div23(Path(folder) / DIV23_FILE)
    except BenchError as error:
        print(f"hold_measure: {error}", file=sys.stderr)
        return 1

    lines, notes = report(dff_lost, div23_holds, dff_2_lost)
    for note in notes:
        print(f"hold_measure: {note}", file=sys.stderr)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
