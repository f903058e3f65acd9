#!/usr/bin/env python3
import bisect
import sys
from pathlib import Path

from rodivo.waves import (BenchError, edge_transition, environment_number, environment_value, level_at, read_columns,
                          rising_edges)

WAVE_FILE = "core_wave.txt"
NAMES = ("time", "clk_in", "core_clk", "cko", "stage1_qdn", "mc", "core_out", "div_sel_n")
PERIOD_TOLERANCE = 0.01
# core cycles and margins are judged from this many input periods after the start
SETTLE_PERIODS = 16
LEAST_CYCLES = 4
# a core_out cycle still open this many input periods before the end counts as a cycle that long
LONGEST = 9
LOW, HIGH = 0.3, 0.7


# waves

def read_waves(path):
    columns = read_columns(path, len(NAMES), names=", ".join(NAMES))
    return dict(zip(NAMES, columns))


def crossings(times, values, level, sense):
    """Times at which values cross level upward ('rise') or downward ('fall'), linearly interpolated."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if (sense == "rise" and before < level <= after) or (sense == "fall" and before > level >= after):
            share = (level - before) / (after - before)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def clock_edges(times, values, vdd):
    """Rising VDD/2 crossings of a clock that passes 0.7 VDD after being below 0.3 VDD."""
    return rising_edges(times, values, LOW * vdd, HIGH * vdd)


def transition(times, values, at, sense, vdd, window, lower=0.2, upper=0.8):
    """The 20 to 80% time of the edge that crosses VDD/2 at time `at`, within `window` of it."""
    start, end = (lower, upper) if sense == "rise" else (upper, lower)
    width = edge_transition(times, values, at, sense == "rise", start * vdd, end * vdd, at - window, at + window)
    if width is None:
        raise BenchError(f"the {sense} edge at {at * 1e9:.4f} ns does not pass {lower:.0%} and {upper:.0%} of VDD")
    return width


# measure

def decision_edges(clock, stage_edges, cko_edges, period):
    """The decision edge of each rising CKO edge, the stage-1 CLK edge after which qdn_raw rose for it.

    CKO lags that edge by about 290 ps at ss, more than a period at 3.52 GHz, so the last CLK edge
    before CKO can be the one after the decision.
    """
    edges = []
    for cko in cko_edges:
        index = bisect.bisect_left(stage_edges, cko) - 1
        if index < 0 or cko - stage_edges[index] > period:
            raise BenchError(f"CKO rises at {cko * 1e9:.4f} ns, more than a period after stage 1's qdn_raw")
        rise = stage_edges[index]
        index = bisect.bisect_left(clock, rise) - 1
        if index < 0 or rise - clock[index] > period:
            raise BenchError(f"qdn_raw rises at {rise * 1e9:.4f} ns, more than a period after the last stage-1 "
                             "CLK edge")
        edges.append(clock[index])
    return edges


def core_cycles(clock, outputs, cko_edges, decisions, selected, period, end):
    """Lengths in clock cycles of the settled core_out cycles, by the modulus each was given.

    A core cycle starts at the decision edge where Q2 rises, the one before the CKO edge that core_out
    follows. Stage 1 samples MC = div_sel there, so the cycle divides by 8 if div_sel_n was low at
    that edge and by 7 if it was high.
    """
    settled = clock[0] + SETTLE_PERIODS * period
    modes = {8: [], 7: []}

    def mode(time):
        index = bisect.bisect_right(cko_edges, time) - 1
        edge = decisions[index] if index >= 0 else time
        return 7 if selected(edge) else 8

    for start, stop in zip(outputs, outputs[1:]):
        if start < settled:
            continue
        modes[mode(start)].append(bisect.bisect_right(clock, stop) - bisect.bisect_right(clock, start))

    # a core that stops dividing must not pass on the cycles it made before
    last = outputs[-1] if outputs else clock[0]
    if end - last > LONGEST * period:
        modes[mode(last)].append(len(clock) - bisect.bisect_right(clock, last))

    for divide, lengths in modes.items():
        if len(lengths) < LEAST_CYCLES:
            raise BenchError(f"{len(lengths)} settled core cycles in divide by {divide}, at least {LEAST_CYCLES} are needed")
    return modes


def mc_margins(decisions, mc_edges, settled):
    """Setup margin of each MC edge to the next decision edge, and hold from the one before, in seconds."""
    margins = {"rise": [], "fall": []}
    holds = []
    for sense, times in mc_edges.items():
        for time in times:
            if time < settled:
                continue
            index = bisect.bisect_left(decisions, time)
            if index == 0 or index == len(decisions):
                continue
            margins[sense].append(decisions[index] - time)
            holds.append(time - decisions[index - 1])
    for sense, values in margins.items():
        if not values:
            raise BenchError(f"MC has no settled {sense} edge between two decision edges")
    return margins, holds


def low_pulses(times, values, vdd, settled):
    """Width at VDD/2 and lowest level of each low pulse after settling."""
    falls = [time for time in crossings(times, values, vdd / 2, "fall") if time > settled]
    rises = crossings(times, values, vdd / 2, "rise")
    pulses = []
    for fall in falls:
        later = [rise for rise in rises if rise > fall]
        if not later:
            break
        start, stop = bisect.bisect_left(times, fall), bisect.bisect_right(times, later[0])
        pulses.append((later[0] - fall, min(values[start:stop + 1])))
    if not pulses:
        raise BenchError("CKO has no settled low pulse")
    return pulses


def judge(waves, fin, vdd):
    times = waves["time"]
    end = times[-1]
    for name in NAMES[1:]:
        if max(waves[name]) - min(waves[name]) < HIGH * vdd - LOW * vdd:
            raise BenchError(f"{name} never swings from {LOW:.0%} to {HIGH:.0%} of VDD")

    inputs = clock_edges(times, waves["clk_in"], vdd)
    if len(inputs) < 3:
        raise BenchError("clk_in has fewer than 3 rising edges")
    period = (inputs[-1] - inputs[0]) / (len(inputs) - 1)
    if abs(period * fin - 1) > PERIOD_TOLERANCE:
        raise BenchError(f"clk_in runs at {1 / period:.6g} Hz, not at fin = {fin:.6g} Hz")
    selected = lambda time: level_at(times, waves["div_sel_n"], time) > vdd / 2

    clock = clock_edges(times, waves["core_clk"], vdd)
    settled = clock[0] + SETTLE_PERIODS * period
    buffer = [edge - inputs[bisect.bisect_right(inputs, edge) - 1] for edge in clock if edge > inputs[0]]
    clock_transitions = [transition(times, waves["core_clk"], edge, "rise", vdd, period / 2) for edge in clock
                         if settled < edge < end - period]
    outputs = clock_edges(times, waves["core_out"], vdd)
    cko_edges = clock_edges(times, waves["cko"], vdd)
    decisions = decision_edges(clock, clock_edges(times, waves["stage1_qdn"], vdd), cko_edges, period)
    cycles = core_cycles(clock, outputs, cko_edges, decisions, selected, period, end)

    mc_edges = {sense: crossings(times, waves["mc"], vdd / 2, sense) for sense in ("rise", "fall")}
    margins, holds = mc_margins(decisions, mc_edges, settled)
    pulses = low_pulses(times, waves["cko"], vdd, settled)

    return {
        "fin_measured": 1 / period,
        "m8_min": min(cycles[8]), "m8_max": max(cycles[8]),
        "m7_min": min(cycles[7]), "m7_max": max(cycles[7]),
        "miscounts": sum(length != mode for mode, lengths in cycles.items() for length in lengths),
        "mc_rise_margin_ps": min(margins["rise"]) * 1e12,
        "mc_fall_margin_ps": min(margins["fall"]) * 1e12,
        "mc_hold_ps": min(holds) * 1e12,
        "clock_buffer_ps": sum(buffer) / len(buffer) * 1e12,
        "clock_transition_ps": max(clock_transitions) * 1e12,
        "cko_low_ps": min(width for width, _ in pulses) * 1e12,
        "cko_low_v": max(level for _, level in pulses),
    }


# command

def main():
    try:
        folder = environment_value("SIGNOFF_DIR")
        fin = environment_number("SIGNOFF_FIN")
        vdd = environment_number("SIGNOFF_VDD")
        figures = judge(read_waves(Path(folder) / WAVE_FILE), fin, vdd)
    except BenchError as error:
        print(f"core_measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
