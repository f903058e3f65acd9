from dataclasses import dataclass

from rodivo.characterize import spice
from rodivo.characterize.spice import SpiceError, ramp
from rodivo.characterize.trials import LIGHT_LOAD, net

CLOCK_EDGE = 0.9e-9
REACH = 0.6e-9
RESOLUTION = 3e-12
# searches run at the lightest load, where every output settles within 0.6 ns of the last edge
SETTLE = 0.6e-9
TRAN = "tran 10p $&stop_time 0 100p"
# the cell stores right when every output ends at its level, no output that stands crosses VDD/2 and each
# one that switches passes VDD/2 within twice its own delay. This is the loss of the value rather than a
# first push-out, because the divider's MC path slows by more than a tenth well before its mode fails.
PUSH_OUT = 2.0
MOST_RUNS = 24


@dataclass
class Search:
    """A bisection over the time between two edges, in one ngspice process.

    The offset is the setup or hold (data edge against the clock edge, both at their middle) or the pulse
    width, and a larger offset is always the easier one.
    """

    kind: str
    clock_slew: float
    data_slew: float
    low: float
    high: float
    # the low end is taken to fail, so that a search which passes at high only confirms a bound
    checked: bool = False


def _names(outputs, before, after):
    switching = {pin: level for pin, old, level in zip(outputs, before, after) if old != level}
    standing = {pin: level for pin, old, level in zip(outputs, before, after) if old == level}
    return switching, standing


def settle(delays):
    """How long a run goes on after its last edge: past the latest time at which an output is judged."""
    return max([SETTLE, *(PUSH_OUT * delay + 0.2e-9 for delay in delays.values())])


def _reference(switching, delays):
    """Control lines that hold the storing clock edge's own delays, from the edge sweep at the same slew and load."""
    lines = []
    for pin in switching:
        if pin not in delays:
            raise SpiceError(f"the storing edge, run alone, does not switch {pin}")
        lines.append(f"let delay_{net(pin)} = {delays[pin]:.6e}")
    return lines


def _judge(vdd, switching, standing, edge_time):
    """Control lines that set ok when the cell stores right."""
    middle, lines, terms = vdd / 2, [], []
    for pin, level in switching.items():
        node = net(pin)
        lines += [f"let check_{node} = {edge_time} + {PUSH_OUT} * delay_{node}",
                  f"meas tran past_{node} find v({node}) at=$&check_{node}",
                  f"meas tran end_{node} find v({node}) at=$&end_time"]
        terms += [f"(past_{node} {'gt' if level else 'lt'} {middle:g})",
                  f"(end_{node} {'gt' if level else 'lt'} {(0.9 if level else 0.1) * vdd:g})"]
    for pin, level in standing.items():
        node = net(pin)
        lines.append(f"meas tran peak_{node} {'min' if level else 'max'} v({node}) from=0 to=$&end_time")
        terms.append(f"(peak_{node} {'gt' if level else 'lt'} {middle:g})")
    return lines + ["let ok = " + " and ".join(terms or ["1"])]


def _bisection(bracket, declare, alter, judge, floor, ceiling, accept_floor):
    """The control block of a bracket search down to RESOLUTION.

    The bracket is halved until it is RESOLUTION wide, and an end that no run has decided is then tried.
    An end that turns out on the wrong side moves outward by a width that doubles each time, and the new
    end is tried at once.
    """
    low, high = bracket.low, bracket.high
    lines = [f"let low = {low:.6e}", f"let high = {high:.6e}", f"let low_known = {int(bracket.checked)}", "let high_known = 0",
             f"let width = {max(high - low, 4 * RESOLUTION):.6e}", "let t = 0", "let branch = 0", "let ok = 0", "let count = 0",
             "let edge_time = 0", "let stop_time = 0", "let end_time = 0", "let span = 0", "let widening = 0", *declare,
             f"while count lt {MOST_RUNS}",
             "let span = high - low",
             "let branch = 3",
             "if widening eq 1", "let branch = 1", "end",
             "if widening eq 2", "let branch = 2", "end",
             "if branch eq 3",
             f"if span gt {RESOLUTION * 1.01:.6e}", "let branch = 0", "else",
             "if high_known eq 0", "let branch = 1", "else",
             "if low_known eq 0", "let branch = 2", "else", "break", "end",
             "end", "end", "end",
             "let widening = 0",
             "if branch eq 0", "let t = (low + high) / 2", "end",
             "if branch eq 1", "let t = high", "end",
             "if branch eq 2", "let t = low", "end",
             *alter, *judge, "print t ok",
             "if ok",
             "if branch eq 2"]
    if accept_floor:
        lines += [f"if low le {floor:.6e}", "let high = low", "let high_known = 1", f"let low = low - {RESOLUTION:.6e}",
                  "let low_known = 1", "else"]
    lines += ["let high = low", "let high_known = 1", "let low = low - width", "let low_known = 0", "let width = 2 * width",
              "let widening = 2", f"if low lt {floor:.6e}", f"let low = {floor:.6e}", "end"]
    if accept_floor:
        lines.append("end")
    lines += ["else", "let high = t", "let high_known = 1", "end",
              "else",
              "if branch eq 1",
              "let low = high", "let low_known = 1", "let high = high + width", "let high_known = 0", "let width = 2 * width",
              "let widening = 1", f"if high gt {ceiling:.6e}", "break", "end",
              "else", "let low = t", "let low_known = 1", "end",
              "end",
              "destroy all", "let count = count + 1", "end",
              "print low high low_known high_known count"]
    return lines


def _result(log):
    """(the least passing offset, the transients run)."""
    values = {name: spice.printed(log, name) for name in ("low", "high", "low_known", "high_known", "count")}
    if any(len(found) != 1 for found in values.values()):
        raise SpiceError("the search printed no result")
    low, high, low_known, high_known, count = (found[0] for found in values.values())
    if not (low_known and high_known) or high - low > 1.01 * RESOLUTION + 1e-18:
        raise SpiceError(f"the search did not close: [{low:.4g}, {high:.4g}] after {count:g} runs")
    return high, int(count)


def _source(fixture, pin, points, stop):
    """alter lines for a PWL source whose times are control expressions or numbers."""
    words = []
    for time, level in [*points, (f"{stop + 1e-9:.6e}", points[-1][1])]:
        words += [time if isinstance(time, str) else f"{time:.6e}", f"{level * fixture.vdd:g}"]
    return f"alter @v_{net(pin)}[pwl] = [ {' '.join(words)} ]"


def constraint(fixture, ic_lines, race, search, delays, folder):
    """Setup or hold of race.data against the rising race.clock: the least offset at which the cell stores right.

    delays are those of the clock edge that stores, run alone from the state it starts in.
    """
    model = fixture.model
    setup = search.kind == "setup"
    switching, standing = _names(model.outputs, race.before, race.data_first if setup else race.clock_first)
    levels = dict(zip(model.inputs, race.start[1]))
    data_start, data_end = levels[race.data], 1 - levels[race.data]
    clock_half, data_half = ramp(search.clock_slew) / 2, ramp(search.data_slew) / 2
    tail = settle(delays)
    latest = CLOCK_EDGE + REACH + data_half + tail

    # each run stops a settling time after its last edge
    clock_points = [(0.0, 0), (CLOCK_EDGE - clock_half, 0), (CLOCK_EDGE + clock_half, 1)]
    sign = "-" if setup else "+"
    data_lines = [f"let data_start = {CLOCK_EDGE:.6e} {sign} t - {data_half:.6e}",
                  f"let data_end = {CLOCK_EDGE:.6e} {sign} t + {data_half:.6e}",
                  _source(fixture, race.data, [(0.0, data_start), ("$&data_start", data_start), ("$&data_end", data_end)], latest),
                  f"let stop_time = {CLOCK_EDGE + clock_half + tail:.6e}",
                  f"if data_end + {tail:.6e} gt stop_time", f"let stop_time = data_end + {tail:.6e}", "end",
                  "let end_time = stop_time - 1e-12"]
    judge = [TRAN, *_judge(fixture.vdd, switching, standing, f"{CLOCK_EDGE:.6e}")]
    lines = [f"* {model.name}: {search.kind} of {race.data} {'rising' if race.edge else 'falling'} from {race.start}",
             *fixture.lines(levels, LIGHT_LOAD, spice.SEARCH_OPTIONS), *ic_lines, ".control",
             _source(fixture, race.clock, clock_points, latest)]
    lines += _bisection(search, _reference(switching, delays), data_lines, judge, -REACH, REACH, accept_floor=False)
    log = spice.run("\n".join(lines + [".endc", ".end"]) + "\n", folder, "search")
    return _result(log)


def pulse(fixture, ic_lines, start, clock, expected, search, delays, folder):
    """The shortest clock pulse, high from a low clock or low from a high one, after which the cell shows expected.

    delays are those of the rising clock edge that stores, run alone.
    """
    model = fixture.model
    levels = dict(zip(model.inputs, start[1]))
    first = levels[clock]
    switching, standing = _names(model.outputs, model.shown(*start), expected)
    half = ramp(search.clock_slew) / 2
    begin = 0.1e-9 + half
    tail = settle(delays)
    latest = begin + REACH + 2 * half + tail
    floor = 2 * half + RESOLUTION
    clock_lines = [f"let fall_start = {begin:.6e} + t - {half:.6e}", f"let fall_end = {begin:.6e} + t + {half:.6e}",
                   _source(fixture, clock, [(0.0, first), (begin - half, first), (begin + half, 1 - first),
                                            ("$&fall_start", 1 - first), ("$&fall_end", first)], latest),
                   f"let stop_time = fall_end + {tail:.6e}", "let end_time = stop_time - 1e-12"]
    # the storing edge is the first one of a high pulse and the second one of a low pulse
    clock_lines.append(f"let edge_time = {begin:.6e}" if first == 0 else f"let edge_time = {begin:.6e} + t")
    judge = [TRAN, *_judge(fixture.vdd, switching, standing, "edge_time")]
    lines = [f"* {model.name}: {'high' if first == 0 else 'low'} pulse of {clock} from {start}",
             *fixture.lines(levels, LIGHT_LOAD, spice.SEARCH_OPTIONS), *ic_lines, ".control"]
    bracket = Search(search.kind, search.clock_slew, 0.0, max(search.low, floor), max(search.high, floor + RESOLUTION), search.checked)
    lines += _bisection(bracket, _reference(switching, delays), clock_lines, judge, floor, REACH, accept_floor=True)
    log = spice.run("\n".join(lines + [".endc", ".end"]) + "\n", folder, "search")
    return _result(log)
