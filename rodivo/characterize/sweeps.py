from dataclasses import dataclass

from rodivo.characterize import measure, spice
from rodivo.characterize.spice import SpiceError, edge_points, pwl, ramp
from rodivo.characterize.trials import START, net

TRAN = "tran 10p {end:.6e} 0 50p"


def window(load):
    """How long a run goes on after its input edge: long enough for the slowest output to settle at that load."""
    return 0.5e-9 + 5e4 * load


@dataclass
class Point:
    """What one input edge did at one slew and load."""

    slew: float
    load: float
    edges: dict
    delays: dict
    transitions: dict
    energy: float
    charge: float


def _deck(fixture, ic_lines, levels, load, title):
    return [f"* {fixture.model.name}: {title}", *fixture.lines(levels, load), *ic_lines, ".control", "set wr_singlescale"]


def _edge_run(fixture, pin, start, end_level, slew, middle, stop, stem):
    points = [(0.0, start), *edge_points(middle, slew, start, end_level), (stop + 1e-9, end_level)]
    return [f"alter @v_{net(pin)}[pwl] = [ {pwl([(time, level * fixture.vdd) for time, level in points])} ]",
            TRAN.format(end=stop), f"wrdata {stem} {fixture.probes(pin)}", "destroy all"]


def edge_sweep(fixture, ic_lines, change, grid, folder):
    """One input edge from one state over a grid of (slew, load).

    Each point gives the edges of the outputs that switch, the supply energy and the charge that the
    input's source delivers. An output that should stand and moves by half the rail fails the sweep.
    """
    model = fixture.model
    levels = dict(zip(model.inputs, change.start[1]))
    switching = change.switching(model.outputs)
    standing = {pin: level for pin, level in zip(model.outputs, change.before) if pin not in switching}
    lines = _deck(fixture, ic_lines, levels, grid[0][1], f"{change.pin} {'rises' if change.edge else 'falls'} from {change.start}")
    runs = []
    for index, (slew, load) in enumerate(grid):
        middle = START + ramp(slew) / 2
        stop = middle + ramp(slew) / 2 + window(load)
        lines += [f"alter c_{net(pin)} = {load:.6e}" for pin in model.outputs]
        lines += _edge_run(fixture, change.pin, 1 - change.edge, change.edge, slew, middle, stop, f"edge{index}.txt")
        runs.append((slew, load, middle, stop))
    spice.run("\n".join(lines + [".endc", ".end"]) + "\n", folder, "edge")

    found = []
    width = 1 + len(model.inputs) + len(model.outputs) + 2
    for index, (slew, load, middle, stop) in enumerate(runs):
        times, *rest = spice.columns(folder / f"edge{index}.txt", width)
        waves = dict(zip([*model.inputs, *model.outputs, "supply", "source"], rest))
        begin = middle - ramp(slew) / 2
        delays, transitions = {}, {}
        for pin, edge in switching.items():
            crossing, transition = measure.output_edge(times, waves[pin], fixture.vdd, edge, begin)
            delays[pin], transitions[pin] = crossing - middle, transition
        for pin, level in standing.items():
            excursion = fixture.vdd - min(waves[pin]) if level else max(waves[pin])
            if excursion > 0.5 * fixture.vdd:
                raise SpiceError(f"{model.name}: {pin} switched as {change.pin} moved, which by the function moves no output")
        energy = fixture.vdd * measure.delivered(times, waves["supply"], begin, stop)
        charge = measure.delivered(times, waves["source"], begin, stop)
        found.append(Point(slew, load, switching, delays, transitions, energy, charge))
    return found
