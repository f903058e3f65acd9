#!/usr/bin/env python3
import argparse
import bisect
import sys
from pathlib import Path

from rodivo import liberty
from rodivo.waves import (BenchError, corner_library, edge_transition, environment_number, environment_value, level_at,
                          read_columns, rising_edges)

WAVE_FILE = "core_wave.txt"
NAMES = ("time", "clk_in", "core_clk", "cko", "mc", "h", "core_out", "div_sel_n")
FLIP_FLOP = "rodivo_tspc_dff_2"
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


def transition(times, values, at, sense, vdd, lower=0.2, upper=0.8):
    """The 20 to 80% time of the edge that crosses VDD/2 at time `at`."""
    start, end = (lower, upper) if sense == "rise" else (upper, lower)
    width = edge_transition(times, values, at, sense == "rise", start * vdd, end * vdd)
    if width is None:
        raise BenchError(f"the {sense} edge at {at * 1e9:.4f} ns does not pass {lower:.0%} and {upper:.0%} of VDD")
    return width


# Liberty

class Constraints:
    """The setup_rising and hold_rising tables of the MC flip-flop's D pin, indexed by CLK, then D transition."""

    def __init__(self, path):
        library = liberty.read(path)
        self.unit = liberty.time_unit(library)
        for name, value in (("slew_lower_threshold_pct_rise", 20), ("slew_upper_threshold_pct_rise", 80),
                            ("slew_lower_threshold_pct_fall", 20), ("slew_upper_threshold_pct_fall", 80),
                            ("input_threshold_pct_rise", 50), ("input_threshold_pct_fall", 50)):
            if library.number(name) != value:
                raise BenchError(f"{path}: {name} is not {value}")
        if "slew_derate_from_library" in library.attributes and library.number("slew_derate_from_library") != 1:
            raise BenchError(f"{path}: slew_derate_from_library is not 1")
        # find() refuses a cell or pin that is missing or stands twice
        pin = library.find("cell", FLIP_FLOP).find("pin", "D")
        self.tables = {}
        for kind in ("setup_rising", "hold_rising"):
            timings = [timing for timing in pin.all("timing")
                       if timing.get("related_pin") == "CLK" and timing.get("timing_type") == kind]
            if len(timings) != 1:
                raise BenchError(f"{path}: pin D of {FLIP_FLOP} has {len(timings)} {kind} groups on CLK, not one")
            for sense in ("rise", "fall"):
                group = timings[0].find(f"{sense}_constraint")
                templates = [other for other in library.groups
                             if other.kind.endswith("_template") and other.name == group.name]
                if len(templates) != 1 or (templates[0].get("variable_1"), templates[0].get("variable_2")) != (
                        "related_pin_transition", "constrained_pin_transition"):
                    raise BenchError(f"{path}: template {group.name} is not indexed by CLK, then D transition")
                table = liberty.table(group, library)
                for axis in (table.slews, table.loads):
                    if len(axis) < 2 or any(later <= earlier for earlier, later in zip(axis, axis[1:])):
                        raise BenchError(f"{path}: an index of {group.name} has fewer than 2 points or does not increase")
                self.tables[kind, sense] = table

    def at(self, kind, sense, clock_transition, data_transition):
        """A constraint of a D edge of this sense, interpolated in both transitions; never extrapolated."""
        table = self.tables[kind, sense]
        first, second = clock_transition / self.unit, data_transition / self.unit
        row, share_row = _bracket(table.slews, first, "CKO transition")
        column, share_column = _bracket(table.loads, second, "h transition")
        value = 0.0
        for r, weight_r in ((row, 1 - share_row), (row + 1, share_row)):
            for c, weight_c in ((column, 1 - share_column), (column + 1, share_column)):
                value += weight_r * weight_c * table.values[r][c]
        return value * self.unit


def _bracket(axis, value, name):
    # a unit conversion can leave an end point a rounding error outside the index
    for end in (axis[0], axis[-1]):
        if abs(value - end) <= 1e-9 * abs(end):
            value = end
    if not axis[0] <= value <= axis[-1]:
        raise BenchError(f"{name} {value:g} lies outside the Liberty index {axis[0]:g} to {axis[-1]:g}")
    position = min(max(bisect.bisect_right(axis, value) - 1, 0), len(axis) - 2)
    return position, (value - axis[position]) / (axis[position + 1] - axis[position])


# measure

def core_cycles(clock, outputs, cko_edges, switches, selected, period, end):
    """Lengths in clock cycles of the settled core_out cycles, by the modulus each was given.

    A core cycle starts as stage 2 enters 01 at a CKO edge, where the MC flip-flop takes div_sel for
    the whole cycle, so it divides by 8 if div_sel_n was low at that edge and by 7 if it was high.
    A cycle whose edge lies within one input period of a switch of div_sel_n is not judged.
    """
    settled = clock[0] + SETTLE_PERIODS * period
    modes = {8: [], 7: []}

    def mode(time):
        index = bisect.bisect_right(cko_edges, time) - 1
        edge = cko_edges[index] if index >= 0 else time
        if any(abs(edge - switch) < period for switch in switches):
            return None
        return 7 if selected(edge) else 8

    for start, stop in zip(outputs, outputs[1:]):
        if start < settled or mode(start) is None:
            continue
        modes[mode(start)].append(bisect.bisect_right(clock, stop) - bisect.bisect_right(clock, start))

    # a core that stops dividing must not pass on the cycles it made before
    last = outputs[-1] if outputs else clock[0]
    if end - last > LONGEST * period:
        open_cycle = len(clock) - bisect.bisect_right(clock, last)
        modes[mode(last) or (7 if selected(last) else 8)].append(open_cycle)

    for divide, lengths in modes.items():
        if len(lengths) < LEAST_CYCLES:
            raise BenchError(f"{len(lengths)} settled core cycles in divide by {divide}, at least {LEAST_CYCLES} are needed")
    return modes


def decision_edges(clock, cko_edges, period):
    """The stage-1 CLK edge that each CKO rising edge follows."""
    edges = []
    for cko in cko_edges:
        index = bisect.bisect_left(clock, cko) - 1
        if index < 0 or cko - clock[index] > period:
            raise BenchError(f"CKO rises at {cko * 1e9:.4f} ns, more than a period after the last stage-1 CLK edge")
        edges.append(clock[index])
    return edges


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


def h_margins(waves, cko_edges, constraints, switches, period, settled, vdd):
    """Setup and hold margins of h at each sampling CKO edge, in seconds, with the sense of h's edge.

    The level the MC flip-flop took at an edge is read from MC just before the CKO edge after it.
    An h that had not reached that level by its setup point has not met it, and its margin runs to
    the crossing that brought it there, not to an earlier one.
    """
    times, h, cko, mc = waves["time"], waves["h"], waves["cko"], waves["mc"]
    found = {sense: crossings(times, h, vdd / 2, sense) for sense in ("rise", "fall")}
    events = sorted((time, sense) for sense, edges in found.items() for time in edges)
    setups, holds = [], []
    for index in range(1, len(cko_edges) - 1):
        launch, sample, following = cko_edges[index - 1], cko_edges[index], cko_edges[index + 1]
        if launch < settled:
            continue
        # h moves with div_sel_n at a switch as well, which no CKO edge launched
        if any(launch < switch + period and sample > switch for switch in switches):
            continue
        taken = level_at(times, mc, following - 1e-12) > vdd / 2
        clock_transition = transition(times, cko, sample, "rise", vdd)

        inside = [(time, sense) for time, sense in events if launch < time < sample]
        late = [(time, sense) for time, sense in events if time >= sample and (sense == "rise") == taken]
        if (level_at(times, h, sample) > vdd / 2) != taken:
            if not late or late[0][0] >= following:
                raise BenchError(f"h does not reach the level that the MC flip-flop took at {sample * 1e9:.4f} ns")
            inside = late[:1]
        if inside:
            time, sense = inside[-1]
            point = sample - constraints.at("setup_rising", sense, clock_transition,
                                            transition(times, h, time, sense, vdd))
            setups.append((point - time, sense))

        after = [(time, sense) for time, sense in events if sample < time < following]
        if after and after[0] not in late[:1]:
            time, sense = after[0]
            hold = constraints.at("hold_rising", sense, clock_transition, transition(times, h, time, sense, vdd))
            holds.append(time - sample - hold)
    if not setups:
        raise BenchError("h never moves between two settled CKO edges")
    return setups, holds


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


def judge(waves, fin, vdd, constraints):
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

    switches = sorted(crossings(times, waves["div_sel_n"], vdd / 2, "rise")
                      + crossings(times, waves["div_sel_n"], vdd / 2, "fall"))
    if not switches:
        raise BenchError("div_sel_n never crosses VDD/2")
    selected = lambda time: level_at(times, waves["div_sel_n"], time) > vdd / 2

    clock = clock_edges(times, waves["core_clk"], vdd)
    settled = clock[0] + SETTLE_PERIODS * period
    buffer = [edge - inputs[bisect.bisect_right(inputs, edge) - 1] for edge in clock if edge > inputs[0]]
    clock_transitions = [transition(times, waves["core_clk"], edge, "rise", vdd) for edge in clock
                         if settled < edge < end - period]
    outputs = clock_edges(times, waves["core_out"], vdd)
    cko_edges = clock_edges(times, waves["cko"], vdd)
    cycles = core_cycles(clock, outputs, cko_edges, switches, selected, period, end)

    decisions = decision_edges(clock, cko_edges, period)
    mc_edges = {sense: crossings(times, waves["mc"], vdd / 2, sense) for sense in ("rise", "fall")}
    margins, holds = mc_margins(decisions, mc_edges, settled)
    h, h_holds = h_margins(waves, cko_edges, constraints, switches, period, settled, vdd)
    pulses = low_pulses(times, waves["cko"], vdd, settled)

    figures = {
        "fin_measured": 1 / period,
        "m8_min": min(cycles[8]), "m8_max": max(cycles[8]),
        "m7_min": min(cycles[7]), "m7_max": max(cycles[7]),
        "miscounts": sum(length != mode for mode, lengths in cycles.items() for length in lengths),
        "mc_rise_margin_ps": min(margins["rise"]) * 1e12,
        "mc_fall_margin_ps": min(margins["fall"]) * 1e12,
        "mc_hold_ps": min(holds) * 1e12,
        "h_margin_ps": min(margin for margin, _ in h) * 1e12,
        "clock_buffer_ps": sum(buffer) / len(buffer) * 1e12,
        "clock_transition_ps": max(clock_transitions) * 1e12,
        "cko_low_ps": min(width for width, _ in pulses) * 1e12,
        "cko_low_v": max(level for _, level in pulses),
    }
    if h_holds:
        figures["h_hold_ps"] = min(h_holds) * 1e12
    for sense in ("rise", "fall"):
        found = [margin for margin, edge in h if edge == sense]
        if found:
            figures[f"h_{sense}_margin_ps"] = min(found) * 1e12
    return figures


# command

def main(arguments=None):
    parser = argparse.ArgumentParser(description="measure of the core bench")
    parser.add_argument("--liberty-dir", default="lib", help="folder of the Liberty views (a test library while trying the measure)")
    options = parser.parse_args(arguments)
    try:
        folder = environment_value("SIGNOFF_DIR")
        stem = corner_library("SIGNOFF_CORNER")
        fin = environment_number("SIGNOFF_FIN")
        vdd = environment_number("SIGNOFF_VDD")
        constraints = Constraints(Path(options.liberty_dir) / f"{stem}.lib")
        figures = judge(read_waves(Path(folder) / WAVE_FILE), fin, vdd, constraints)
    except (BenchError, liberty.LibertyError) as error:
        print(f"core_measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
