import argparse
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from rodivo import liberty
from rodivo.characterize import spice
from rodivo.waves import BenchError, command_paths, corner_library, crossings, environment_number, read_columns
from rodivo.waves import level_at as interpolated

# a slow clock, so that every MC ramp fits in the low half period ahead of the decision edge
FREQUENCY = 1.0e9
READ_AFTER = 0.85
LATE_SHARE = 0.3
LOW, HIGH = 0.2, 0.8
PERIOD_TOLERANCE = 0.01
SWING_TOLERANCE = 0.02
CROSSING_TOLERANCE = 0.5e-12
LOAD = "2f"
STEP = "5p"
TIMEOUT = 900
START = {"q_raw": "0", "qdn_raw": "{vdd}"}
SUPPLIES = {"CLK": "clk", "VDD": "vdd", "VSS": "vss"}
SEARCH_COPIES = 8
SEARCH_ROUNDS = 3


@dataclass(frozen=True)
class Divider:
    """A dual-modulus TSPC cell whose MC is looked at in state 01, and which leaves 01 for 00 with MC high."""

    label: str
    cell: str
    pins: tuple
    decision_edge: int
    next_state: Callable

    @property
    def deck_file(self):
        return f"{self.label}.sp"

    @property
    def wave_file(self):
        return f"{self.label}_wave.txt"

    def state_after(self, edges, mc):
        state = (0, 0)
        for _ in range(edges):
            state = self.next_state(state, mc)
        return state


@dataclass(frozen=True)
class Case:
    name: str
    edge: str
    late: bool = False

    @property
    def mode_before(self):
        return 1 if self.edge == "fall" else 0

    @property
    def nets(self):
        return f"mc_{self.name}", f"q_{self.name}", f"qd_{self.name}"


CASES = (
    Case("rise_at_setup", "rise", False),
    Case("rise_late", "rise", True),
    Case("fall_at_setup", "fall", False),
    Case("fall_late", "fall", True),
)


@dataclass(frozen=True)
class Plan:
    divider: Divider
    frequency: float
    vdd: float
    clock_ramp: float
    mc_ramps: dict
    setups: dict
    slews: dict

    @property
    def period(self):
        return 1 / self.frequency

    def edge_time(self, index):
        return (index + 0.5) * self.period

    def offset(self, case):
        """Time from MC's 50% crossing to the decision edge's, positive when MC comes first."""
        setup = self.setups[case.edge]
        return setup - LATE_SHARE * abs(setup) if case.late else setup

    def placed(self):
        return {case: self.offset(case) for case in CASES}

    @property
    def stop(self):
        return self.edge_time(self.divider.decision_edge) + (READ_AFTER + 0.1) * self.period

    def check(self, placed=None):
        # every MC ramp must lie inside the low half period ahead of the decision edge, where the
        # first stage looks at MC, and Q must be read before the next edge starts
        placed = self.placed() if placed is None else placed
        clock_half = self.clock_ramp / 2
        for case, offset in placed.items():
            half = self.mc_ramps[case.edge] / 2
            before = offset + half
            after = half - offset
            if before > self.period / 2 - clock_half:
                raise BenchError(f"{case.name}: MC starts {before * 1e12:.1f} ps before the decision edge, "
                                 f"before CLK has fallen at {self.frequency:g} Hz")
            if after > READ_AFTER * self.period:
                raise BenchError(f"{case.name}: MC ends {after * 1e12:.1f} ps after the decision edge, after Q is read")
        if READ_AFTER * self.period > self.period - clock_half:
            raise BenchError("Q would be read on the next CLK edge")
        edge = self.divider.decision_edge
        for case in placed:
            state = self.divider.state_after(edge, case.mode_before)
            if state != (0, 1):
                raise BenchError(f"{case.name}: the cell is in state {state[0]}{state[1]}, not 01, ahead of CLK edge {edge}")


# liberty

def full_ramp(library, slew, direction):
    """Rail-to-rail duration of a straight ramp whose Liberty transition is `slew`, in the unit of `slew`."""
    lower = library.number(f"slew_lower_threshold_pct_{direction}")
    upper = library.number(f"slew_upper_threshold_pct_{direction}")
    derate = library.number("slew_derate_from_library") if "slew_derate_from_library" in library.attributes else 1.0
    if not 0 <= lower < upper <= 100 or derate <= 0:
        raise BenchError(f"slew thresholds {lower:g} and {upper:g} % with derate {derate:g} make no ramp")
    return slew / derate / ((upper - lower) / 100)


def constraint_table(library, group):
    templates = [other for other in library.groups if other.kind.endswith("_template") and other.name == group.name]
    if len(templates) != 1:
        raise BenchError(f"{group.kind} names template {group.name!r}, which the library holds {len(templates)} times")
    template = templates[0]
    if (template.get("variable_1"), template.get("variable_2")) != ("related_pin_transition", "constrained_pin_transition"):
        raise BenchError(f"template {template.name} is not indexed by CLK slew, then MC slew")
    table = liberty.table(group, library)
    for axis in (table.slews, table.loads):
        if not axis or any(later <= earlier for earlier, later in zip(axis, axis[1:])):
            raise BenchError(f"{group.kind}: an index of {template.name} is empty or not increasing")
    return table


def mc_setups(path, cell):
    """The library, its first CLK slew, and the MC slew and setup of each MC edge at that point, in seconds."""
    library = liberty.read(path)
    unit = liberty.time_unit(library)
    for direction in ("rise", "fall"):
        if library.number(f"input_threshold_pct_{direction}") != 50:
            raise BenchError(f"{path}: input_threshold_pct_{direction} is not 50")

    pin = library.find("cell", cell).find("pin", "MC")
    timings = [timing for timing in pin.all("timing")
               if timing.get("related_pin") == "CLK" and timing.get("timing_type") == "setup_rising"]
    if len(timings) != 1:
        raise BenchError(f"{path}: pin MC of {cell} has {len(timings)} setup_rising groups on CLK, not one")

    clock_slews, mc_slews, setups = set(), {}, {}
    for edge in ("rise", "fall"):
        table = constraint_table(library, timings[0].find(f"{edge}_constraint"))
        clock_slew, mc_slew = table.slews[0], table.loads[0]
        clock_slews.add(clock_slew * unit)
        mc_slews[edge] = mc_slew * unit
        setups[edge] = table.at(clock_slew, mc_slew) * unit
    if len(clock_slews) != 1:
        raise BenchError(f"{path}: the rise and fall constraints start at different CLK slews")
    return library, clock_slews.pop(), mc_slews, setups


def plan_from_liberty(divider, path, vdd, frequency=FREQUENCY):
    library, clock_slew, mc_slews, setups = mc_setups(path, divider.cell)
    mc_ramps = {edge: full_ramp(library, slew, edge) for edge, slew in mc_slews.items()}
    plan = Plan(divider, frequency, vdd, full_ramp(library, clock_slew, "rise"), mc_ramps, setups,
                {"clock": clock_slew, **mc_slews})
    plan.check()
    return plan


# deck

def mc_source(case, offset, plan):
    ramp = plan.mc_ramps[case.edge]
    start = plan.edge_time(plan.divider.decision_edge) - offset - ramp / 2
    before, after = ("0", "{vdd}") if case.edge == "rise" else ("{vdd}", "0")
    return f"V{case.name} {case.nets[0]} 0 PWL(0 {before} {start:.6e} {before} {start + ramp:.6e} {after})"


def instance(divider, case):
    mc, q, qd = case.nets
    nets = {**SUPPLIES, "MC": mc, "Q": q, "QD": qd}
    pins = [nets.get(pin, f"{pin.lower()}_{case.name}") for pin in divider.pins]
    outputs = [net for pin, net in zip(divider.pins, pins) if pin not in SUPPLIES and pin != "MC"]
    start = " ".join(f"v(x{case.name}.{node})={level}" for node, level in START.items())
    return [f"X{case.name} {' '.join(pins)} {divider.cell}",
            *(f"C{net} {net} 0 {LOAD}" for net in outputs),
            f".ic {start}"]


def deck(plan, placed, header, netlist):
    divider, ramp = plan.divider, plan.clock_ramp
    lines = [
        f"{divider.cell} MC setup at the decision edge, both mode changes",
        f".include {header}",
        f".include {netlist}",
        "",
        "VDD vdd 0 {vdd}",
        "VSS vss 0 0",
        f"VCLK clk 0 PULSE(0 {{vdd}} {plan.period / 2 - ramp / 2:.6e} {ramp:.6e} {ramp:.6e} "
        f"{plan.period / 2 - ramp:.6e} {plan.period:.6e})",
    ]
    for case, offset in placed.items():
        lines += ["", mc_source(case, offset, plan), *instance(divider, case)]
    vectors = " ".join(f"v({net})" for net in wave_columns(placed)[1:])
    lines += [
        "",
        f".tran {STEP} {plan.stop:.6e}",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata {divider.wave_file} {vectors}",
        ".endc",
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_ngspice(folder, plan, placed, header, netlist):
    (folder / plan.divider.wave_file).unlink(missing_ok=True)
    try:
        spice.run(deck(plan, placed, header, netlist), folder, Path(plan.divider.deck_file).stem, timeout=TIMEOUT)
    except spice.SpiceError as error:
        raise BenchError(f"ngspice failed: {error}") from None


# wave file

def wave_columns(cases=CASES):
    return ["time", "clk", *(net for case in cases for net in case.nets)]


def read_waves(path, cases=CASES):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    lines = path.read_text().splitlines()
    names = wave_columns(cases)
    heading = [word.removeprefix("v(").removesuffix(")") for word in lines[0].split()] if lines else []
    if heading != names:
        raise BenchError(f"{path}: the first line does not name the columns {' '.join(names)}")
    return dict(zip(names, read_columns(path, len(names), skip=1, increasing=True)))


def level_at(times, values, time):
    if not times[0] <= time <= times[-1]:
        raise BenchError(f"the wave file ends at {times[-1] * 1e9:.3f} ns, before {time * 1e9:.3f} ns")
    return interpolated(times, values, time)


def logic(voltage, vdd):
    """1 or 0 for a level past the 80% or 20% threshold; None for a half-switched node."""
    if voltage >= HIGH * vdd:
        return 1
    if voltage <= LOW * vdd:
        return 0
    return None


# measure

def clock_edges(waves, plan):
    times, clock = waves["time"], waves["clk"]
    decision = plan.divider.decision_edge
    top = max(clock)
    if abs(top / plan.vdd - 1) > SWING_TOLERANCE or abs(min(clock)) > SWING_TOLERANCE * plan.vdd:
        raise BenchError(f"CLK swings from {min(clock):.3f} to {top:.3f} V, not rail to rail at {plan.vdd:g} V")
    edges = [time for time, rising in crossings(times, clock, plan.vdd / 2) if rising]
    if len(edges) <= decision:
        raise BenchError(f"CLK has {len(edges)} rising edges, the decision edge is number {decision + 1}")
    period = (edges[decision] - edges[0]) / decision
    if abs(period * plan.frequency - 1) > PERIOD_TOLERANCE:
        raise BenchError(f"CLK runs at {1 / period:.6g} Hz, not at {plan.frequency:.6g} Hz")
    return edges, period


def state_at(waves, case, time, vdd):
    _, q, qd = case.nets
    levels = [level_at(waves["time"], waves[net], time) for net in (q, qd)]
    return tuple(logic(level, vdd) for level in levels), levels


def decision_state(waves, plan, case, offset, edges, period):
    """(Q, QD) as logic levels, None where half-switched, and as voltages, read after the decision edge."""
    times = waves["time"]
    mc, _, _ = case.nets
    decision = plan.divider.decision_edge

    # run-in to state 01
    state = (0, 0)
    for index in range(decision):
        state = plan.divider.next_state(state, case.mode_before)
        read, levels = state_at(waves, case, edges[index] + READ_AFTER * period, plan.vdd)
        if read != state:
            shown = ", ".join(f"{level:.3f} V" for level in levels)
            raise BenchError(f"{case.name}: the cell does not reach state 01 before the decision edge "
                             f"(after CLK edge {index} (Q, QD) is ({shown}), {state[0]}{state[1]} expected)")

    # MC crossing
    passes = crossings(times, waves[mc], plan.vdd / 2)
    if len(passes) != 1 or passes[0][1] != (case.edge == "rise"):
        raise BenchError(f"{case.name}: MC crosses VDD/2 {len(passes)} times, not once {case.edge}ing")
    measured = edges[decision] - passes[0][0]
    if abs(measured - offset) > CROSSING_TOLERANCE:
        raise BenchError(f"{case.name}: MC crosses {measured * 1e12:.2f} ps before the decision edge, "
                         f"not {offset * 1e12:.2f} ps")

    return state_at(waves, case, edges[decision] + READ_AFTER * period, plan.vdd)


def judge_case(waves, plan, case, offset, edges, period):
    read, levels = decision_state(waves, plan, case, offset, edges, period)
    if None in read or read[1] != 0:
        shown = ", ".join(f"{level:.3f} V" for level in levels)
        raise BenchError(f"{case.name}: (Q, QD) is ({shown}) after the decision edge, neither 10 nor 00")
    took_mc_high = read == (0, 0)
    return int(took_mc_high == (case.edge == "rise"))


def judge(path, plan, placed=None):
    placed = plan.placed() if placed is None else placed
    waves = read_waves(path, placed)
    edges, period = clock_edges(waves, plan)
    figures = {"clock_period_ps": period * 1e12,
               "rise_setup_ps": plan.setups["rise"] * 1e12,
               "fall_setup_ps": plan.setups["fall"] * 1e12}
    for case, offset in placed.items():
        figures[case.name] = judge_case(waves, plan, case, offset, edges, period)
    return figures


# limit search

def next_bracket(offsets, changed):
    """The closest pair of offsets, missed and changed, around the mode-change limit.

    offsets must increase, and the outcome must go from missed to changed exactly once along them.
    """
    if any(later <= earlier for earlier, later in zip(offsets, offsets[1:])):
        raise BenchError("the search offsets do not increase")
    if not changed[-1]:
        raise BenchError(f"MC {offsets[-1] * 1e12:.2f} ps before the decision edge, the earliest tried, misses the mode change")
    if changed[0]:
        raise BenchError(f"MC {offsets[0] * 1e12:.2f} ps before the decision edge, the latest tried, still changes the mode")
    first = changed.index(1)
    if not all(changed[first:]):
        raise BenchError("the mode changes at some MC offsets and not at earlier ones")
    return offsets[first - 1], offsets[first]


def search_outcomes(waves, plan, placed):
    """1 for each copy whose mode changed at the decision edge, 0 for one that kept it or left Q half-switched."""
    edges, period = clock_edges(waves, plan)
    changed = []
    for case, offset in placed.items():
        read, levels = decision_state(waves, plan, case, offset, edges, period)
        if read[1] != 0:
            raise BenchError(f"{case.name}: QD is {levels[1]:.3f} V after the decision edge, not low")
        changed.append(int(read == ((0, 0) if case.edge == "rise" else (1, 0))))
    return changed


def search_limit(plan, edge, low, high, folder, header, netlist, copies=SEARCH_COPIES, rounds=SEARCH_ROUNDS):
    """The offsets of MC, missed and changed, that bracket the mode change at the decision edge.

    Each round runs `copies` cells at evenly spaced offsets across the bracket, ends included.
    """
    for _ in range(rounds):
        step = (high - low) / (copies - 1)
        placed = {Case(f"{edge}_{index}", edge): low + index * step for index in range(copies)}
        plan.check(placed)
        run_ngspice(folder, plan, placed, header, netlist)
        waves = read_waves(folder / plan.divider.wave_file, placed)
        changed = search_outcomes(waves, plan, placed)
        low, high = next_bracket(list(placed.values()), changed)
    return low, high


# command

def main(divider, arguments=None):
    parser = argparse.ArgumentParser(description=f"MC setup bench of {divider.cell}")
    parser.add_argument("--liberty-dir", default="lib", help="folder of the Liberty views (a test library while trying the bench)")
    options = parser.parse_args(arguments)

    try:
        stem = corner_library("SIGNOFF_CORNER")
        vdd = environment_number("SIGNOFF_VDD")
        folder, header, netlist = command_paths()

        plan = plan_from_liberty(divider, Path(options.liberty_dir) / f"{stem}.lib", vdd)
        run_ngspice(folder, plan, plan.placed(), header, netlist)
        figures = judge(folder / divider.wave_file, plan)
    except (BenchError, liberty.LibertyError) as error:
        print(f"{divider.label}: {error}", file=sys.stderr)
        return 1

    print(f"clock_slew_ps = {plan.slews['clock'] * 1e12:.4g}")
    print(f"mc_rise_slew_ps = {plan.slews['rise'] * 1e12:.4g}")
    print(f"mc_fall_slew_ps = {plan.slews['fall'] * 1e12:.4g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0
