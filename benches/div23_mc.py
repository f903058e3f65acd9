#!/usr/bin/env python3
import argparse
import bisect
import sys
from dataclasses import dataclass
from pathlib import Path

from rodivo import liberty
from rodivo.characterize import spice
from rodivo.waves import BenchError, command_paths, corner_library, crossings, environment_number, read_columns

CELL = "rodivo_tspc_div23_1"

# a slow clock, so that every MC ramp fits in the low half period ahead of the decision edge
FREQUENCY = 1.0e9
DECISION_EDGE = 8
READ_AFTER = 0.85
LATE_SHARE = 0.3
LOW, HIGH = 0.2, 0.8
PERIOD_TOLERANCE = 0.01
SWING_TOLERANCE = 0.02
CROSSING_TOLERANCE = 0.5e-12
LOAD = "2f"
STEP = "5p"
TIMEOUT = 900
DECK_FILE = "div23_mc.sp"
WAVE_FILE = "div23_mc_wave.txt"


@dataclass(frozen=True)
class Case:
    name: str
    edge: str
    late: bool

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

    @property
    def stop(self):
        return self.edge_time(DECISION_EDGE) + (READ_AFTER + 0.1) * self.period

    def check(self):
        # both MC ramps must lie inside the low half period ahead of the decision edge, where the
        # first stage looks at MC, and Q must be read before the next edge starts
        clock_half = self.clock_ramp / 2
        for case in CASES:
            half = self.mc_ramps[case.edge] / 2
            before = self.offset(case) + half
            after = half - self.offset(case)
            if before > self.period / 2 - clock_half:
                raise BenchError(f"{case.name}: MC starts {before * 1e12:.1f} ps before the decision edge, "
                                 f"before CLK has fallen at {self.frequency:g} Hz")
            if after > READ_AFTER * self.period:
                raise BenchError(f"{case.name}: MC ends {after * 1e12:.1f} ps after the decision edge, after Q is read")
        if READ_AFTER * self.period > self.period - clock_half:
            raise BenchError("Q would be read on the next CLK edge")
        for case in CASES:
            state = (0, 0)
            for _ in range(DECISION_EDGE):
                state = next_state(state, case.mode_before)
            if state != (0, 1):
                raise BenchError(f"{case.name}: the cell is in state {state[0]}{state[1]}, not 01, ahead of CLK edge {DECISION_EDGE}")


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


def mc_setups(path):
    """The library, its first CLK slew, and the MC slew and setup of each MC edge at that point, in seconds."""
    library = liberty.read(path)
    unit = liberty.time_unit(library)
    for direction in ("rise", "fall"):
        if library.number(f"input_threshold_pct_{direction}") != 50:
            raise BenchError(f"{path}: input_threshold_pct_{direction} is not 50")

    pin = library.find("cell", CELL).find("pin", "MC")
    timings = [timing for timing in pin.all("timing")
               if timing.get("related_pin") == "CLK" and timing.get("timing_type") == "setup_rising"]
    if len(timings) != 1:
        raise BenchError(f"{path}: pin MC of {CELL} has {len(timings)} setup_rising groups on CLK, not one")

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


def plan_from_liberty(path, vdd, frequency=FREQUENCY):
    library, clock_slew, mc_slews, setups = mc_setups(path)
    mc_ramps = {edge: full_ramp(library, slew, edge) for edge, slew in mc_slews.items()}
    plan = Plan(frequency, vdd, full_ramp(library, clock_slew, "rise"), mc_ramps, setups, {"clock": clock_slew, **mc_slews})
    plan.check()
    return plan


# deck

def mc_source(case, plan):
    ramp = plan.mc_ramps[case.edge]
    start = plan.edge_time(DECISION_EDGE) - plan.offset(case) - ramp / 2
    before, after = ("0", "{vdd}") if case.edge == "rise" else ("{vdd}", "0")
    return f"V{case.name} {case.nets[0]} 0 PWL(0 {before} {start:.6e} {before} {start + ramp:.6e} {after})"


def deck(plan, header, netlist):
    ramp = plan.clock_ramp
    lines = [
        f"{CELL} MC setup at the decision edge, both mode changes",
        f".include {header}",
        f".include {netlist}",
        "",
        "VDD vdd 0 {vdd}",
        "VSS vss 0 0",
        f"VCLK clk 0 PULSE(0 {{vdd}} {plan.period / 2 - ramp / 2:.6e} {ramp:.6e} {ramp:.6e} "
        f"{plan.period / 2 - ramp:.6e} {plan.period:.6e})",
    ]
    for case in CASES:
        mc, q, qd = case.nets
        lines += [
            "",
            mc_source(case, plan),
            f"X{case.name} clk {mc} {q} qn_{case.name} {qd} qdn_{case.name} vdd vss {CELL}",
            *(f"C{net} {net} 0 {LOAD}" for net in (q, f"qn_{case.name}", qd, f"qdn_{case.name}")),
            f".ic v(x{case.name}.q_raw)=0 v(x{case.name}.qdn_raw)={{vdd}}",
        ]
    vectors = " ".join(f"v({net})" for net in wave_columns()[1:])
    lines += [
        "",
        f".tran {STEP} {plan.stop:.6e}",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata {WAVE_FILE} {vectors}",
        ".endc",
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_ngspice(folder, plan, header, netlist):
    (folder / WAVE_FILE).unlink(missing_ok=True)
    try:
        spice.run(deck(plan, header, netlist), folder, Path(DECK_FILE).stem, timeout=TIMEOUT)
    except spice.SpiceError as error:
        raise BenchError(f"ngspice failed: {error}") from None


# wave file

def wave_columns():
    return ["time", "clk", *(net for case in CASES for net in case.nets)]


def read_waves(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    lines = path.read_text().splitlines()
    names = wave_columns()
    heading = [word.removeprefix("v(").removesuffix(")") for word in lines[0].split()] if lines else []
    if heading != names:
        raise BenchError(f"{path}: the first line does not name the columns {' '.join(names)}")
    return dict(zip(names, read_columns(path, len(names), skip=1, increasing=True)))


def level_at(times, values, time):
    if not times[0] <= time <= times[-1]:
        raise BenchError(f"the wave file ends at {times[-1] * 1e9:.3f} ns, before {time * 1e9:.3f} ns")
    index = min(max(bisect.bisect_left(times, time), 1), len(times) - 1)
    start, end = times[index - 1], times[index]
    share = (time - start) / (end - start)
    return values[index - 1] + share * (values[index] - values[index - 1])


def logic(voltage, vdd):
    """1 or 0 for a level past the 80% or 20% threshold; None for a half-switched node."""
    if voltage >= HIGH * vdd:
        return 1
    if voltage <= LOW * vdd:
        return 0
    return None


def next_state(state, mc):
    q, qd = state
    return int(not (q or (mc and qd))), q


# measure

def clock_edges(waves, plan):
    times, clock = waves["time"], waves["clk"]
    top = max(clock)
    if abs(top / plan.vdd - 1) > SWING_TOLERANCE or abs(min(clock)) > SWING_TOLERANCE * plan.vdd:
        raise BenchError(f"CLK swings from {min(clock):.3f} to {top:.3f} V, not rail to rail at {plan.vdd:g} V")
    edges = [time for time, rising in crossings(times, clock, plan.vdd / 2) if rising]
    if len(edges) <= DECISION_EDGE:
        raise BenchError(f"CLK has {len(edges)} rising edges, the decision edge is number {DECISION_EDGE + 1}")
    period = (edges[DECISION_EDGE] - edges[0]) / DECISION_EDGE
    if abs(period * plan.frequency - 1) > PERIOD_TOLERANCE:
        raise BenchError(f"CLK runs at {1 / period:.6g} Hz, not at {plan.frequency:.6g} Hz")
    return edges, period


def state_at(waves, case, time, vdd):
    _, q, qd = case.nets
    levels = [level_at(waves["time"], waves[net], time) for net in (q, qd)]
    return tuple(logic(level, vdd) for level in levels), levels


def judge_case(waves, plan, case, edges, period):
    times = waves["time"]
    mc, _, _ = case.nets

    # run-in to state 01
    state = (0, 0)
    for index in range(DECISION_EDGE):
        state = next_state(state, case.mode_before)
        read, levels = state_at(waves, case, edges[index] + READ_AFTER * period, plan.vdd)
        if read != state:
            shown = ", ".join(f"{level:.3f} V" for level in levels)
            raise BenchError(f"{case.name}: the cell does not reach state 01 before the decision edge "
                             f"(after CLK edge {index} (Q, QD) is ({shown}), {state[0]}{state[1]} expected)")

    # MC crossing
    decision = edges[DECISION_EDGE]
    passes = crossings(times, waves[mc], plan.vdd / 2)
    if len(passes) != 1 or passes[0][1] != (case.edge == "rise"):
        raise BenchError(f"{case.name}: MC crosses VDD/2 {len(passes)} times, not once {case.edge}ing")
    offset = decision - passes[0][0]
    if abs(offset - plan.offset(case)) > CROSSING_TOLERANCE:
        raise BenchError(f"{case.name}: MC crosses {offset * 1e12:.2f} ps before the decision edge, "
                         f"not {plan.offset(case) * 1e12:.2f} ps")

    # outcome at the decision edge
    read, levels = state_at(waves, case, decision + READ_AFTER * period, plan.vdd)
    if None in read or read[1] != 0:
        shown = ", ".join(f"{level:.3f} V" for level in levels)
        raise BenchError(f"{case.name}: (Q, QD) is ({shown}) after the decision edge, neither 10 nor 00")
    divides_by_three = read == (0, 0)
    return int(divides_by_three == (case.edge == "rise"))


def judge(path, plan):
    waves = read_waves(path)
    edges, period = clock_edges(waves, plan)
    figures = {"clock_period_ps": period * 1e12,
               "rise_setup_ps": plan.setups["rise"] * 1e12,
               "fall_setup_ps": plan.setups["fall"] * 1e12}
    for case in CASES:
        figures[case.name] = judge_case(waves, plan, case, edges, period)
    return figures


# command

def main(arguments=None):
    parser = argparse.ArgumentParser(description=f"MC setup bench of {CELL}")
    parser.add_argument("--liberty-dir", default="lib", help="folder of the Liberty views (a test library while trying the bench)")
    options = parser.parse_args(arguments)

    try:
        stem = corner_library("SIGNOFF_CORNER")
        vdd = environment_number("SIGNOFF_VDD")
        folder, header, netlist = command_paths()

        plan = plan_from_liberty(Path(options.liberty_dir) / f"{stem}.lib", vdd)
        run_ngspice(folder, plan, header, netlist)
        figures = judge(folder / WAVE_FILE, plan)
    except (BenchError, liberty.LibertyError) as error:
        print(f"div23_mc: {error}", file=sys.stderr)
        return 1

    print(f"clock_slew_ps = {plan.slews['clock'] * 1e12:.4g}")
    print(f"mc_rise_slew_ps = {plan.slews['rise'] * 1e12:.4g}")
    print(f"mc_fall_slew_ps = {plan.slews['fall'] * 1e12:.4g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
