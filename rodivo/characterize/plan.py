import statistics
from dataclasses import dataclass, field
from pathlib import Path

from rodivo.characterize import grid, logic, measure, search, spice, sweeps, trials
from rodivo.characterize.spice import SpiceError, ramp

# first brackets; a search widens its bracket by doubling where the answer lies outside
FIRST = {"setup": (-0.1e-9, 0.15e-9), "hold": (-0.1e-9, 0.15e-9), "pulse": (0.0, 0.25e-9)}


@dataclass
class Figures:
    """Everything measured of one cell at one corner."""

    model: object
    corner: object
    leakage: dict = field(default_factory=dict)
    arcs: dict = field(default_factory=dict)
    quiet: dict = field(default_factory=dict)
    capacitance: dict = field(default_factory=dict)
    constraints: dict = field(default_factory=dict)
    pulses: dict = field(default_factory=dict)
    runs: int = 0


def groups(model):
    """{input: changes of it that move an output} and {(input, edge): changes that move none}."""
    moving, quiet = {}, {}
    for change in logic.changes(model):
        if change.switching(model.outputs):
            moving.setdefault(change.pin, []).append(change)
        else:
            quiet.setdefault((change.pin, change.edge), []).append(change)
    return moving, quiet


def half_ramps(slews):
    return [ramp(slew) / 2 for slew in slews]


def predicted(table, row, column, rows, columns, growth=0.0):
    """A bracket for point (row, column) of a constraint table from the points already found.

    Three neighbours give a plane. Along the first row or column the last step is carried on, scaled by the
    change in half ramp and damped, because the tables flatten toward long slews. The first step along an
    axis is guessed as growth times the change in half ramp.
    """
    if row and column:
        centre = table[row][column - 1] + table[row - 1][column] - table[row - 1][column - 1]
        return centre - 6e-12, centre + 6e-12
    along, index = (columns, column) if row == 0 else (rows, row)

    def value(at):
        return table[0][at] if row == 0 else table[at][0]

    if index == 1:
        step = along[1] - along[0]
        centre, width = value(0) + growth * step, 4e-12 + 0.8 * step
        return centre - width, centre + width
    shift = (value(index - 1) - value(index - 2)) * (along[index] - along[index - 1]) / (along[index - 1] - along[index - 2]) * 0.5
    centre = value(index - 1) + shift
    width = 4e-12 + 0.6 * abs(shift)
    return centre - width, centre + width


def tables(points_by_case, slews, loads, vdd):
    """{kind: {(output, edge): table}}: the slowest side state's delay and transition, and the mean internal energy.

    The internal energy of an input edge is the supply energy less the energy stored in the loads of the outputs
    that rise, shared equally among the outputs that switch.
    """
    found = {"delay": {}, "transition": {}, "energy": {}}
    for points in points_by_case:
        at = {(round(point.slew, 15), round(point.load, 18)): point for point in points}
        for row, slew in enumerate(slews):
            for column, load in enumerate(loads):
                point = at.get((round(slew, 15), round(load, 18)))
                if point is None:
                    raise SpiceError(f"no run at slew {slew:g} s and load {load:g} F")
                rising = [pin for pin, level in point.edges.items() if level == 1]
                share = (point.energy - len(rising) * load * vdd ** 2) / len(point.edges)
                for pin, level in point.edges.items():
                    for kind, value in (("delay", point.delays[pin]), ("transition", point.transitions[pin]), ("energy", share)):
                        found[kind].setdefault((pin, level), {}).setdefault((row, column), []).append(value)
    choose = {"delay": measure.worst, "transition": measure.worst, "energy": statistics.fmean}
    return {kind: {key: [[choose[kind](cells[(row, column)]) for column in range(len(loads))] for row in range(len(slews))]
                   for key, cells in found[kind].items()} for kind in found} | {"slews": slews, "loads": loads}


def constraint_groups(model):
    """{(data, clock, data edge): races}, each group one setup and one hold table."""
    found = {}
    for race in logic.races(model):
        found.setdefault((race.data, race.clock, race.edge), []).append(race)
    return found


def pulse_groups(model):
    """{(clock, level at the start): [(state, what the cell shows after the pulse)]}: high pulses start low."""
    found = {}
    for node, clock, level in logic.pulses(model):
        found.setdefault((clock, level), []).append((node, model.shown(*logic.apply(model, node, [clock, clock]))))
    return found


def _maxima(table):
    return [[None if cell is None else cell["greatest"] for cell in row] for row in table]


def greatest(group, bracket, run, neighbour):
    """The greatest result over a group of races at one table point.

    At a table's first point every race is searched. At a later one the race that was greatest at the
    neighbouring point leads and is searched, and each other race is only run at the greatest value so far,
    which it must pass; one that fails there is searched upward from it and may take the lead.
    """
    values, runs = {}, 0
    if neighbour is None:
        for index, race in enumerate(group):
            values[index], count = run(race, *bracket)
            runs += count
    else:
        leader = neighbour["leader"]
        values[leader], runs = run(group[leader], *bracket)
        for index, race in enumerate(group):
            if index == leader:
                continue
            highest = max(values.values())
            found, count = run(race, highest - search.RESOLUTION, highest, checked=True)
            runs += count
            if found > highest:
                values[index] = found
    leader = max(values, key=lambda index: values[index])
    return {"greatest": values[leader], "leader": leader, "runs": runs}


def schedule(scheduler, model, corner, netlist):
    """Add every task that characterises one cell at one corner. The last, ('figures', cell, corner), gathers them."""
    fixture = trials.Fixture(model, corner, Path(netlist))
    tag = (model.name, corner.name)
    paths = model.paths()
    nodes = [node for node in paths if model.known(node)]
    moving, quiet = groups(model)
    captured = ("capture", *tag)
    keys = []

    def capture(results, folder):
        log = spice.run(trials.capture_deck(fixture, nodes, paths), folder, "capture")
        states = {}
        for index, node in enumerate(nodes):
            current = spice.printed(log, f"supply{index}")
            if len(current) != 1:
                raise SpiceError(f"{model.name}: no supply current for state {node}")
            lines = trials.read_state(folder / f"state{index}.ic", model, model.shown(*node), corner.vdd)
            states[node] = (lines, -current[0] * corner.vdd)
        return states

    scheduler.add(captured, capture)

    def leakage(results, folder):
        states = [(node, results[captured][node][0]) for node in nodes]
        return trials.leakage(fixture, states, folder)

    leaked = ("leakage", *tag)
    scheduler.add(leaked, leakage, [captured])
    keys.append(leaked)

    # input edges that move an output
    base = [(slew, load) for slew in grid.SLEWS for load in grid.LOADS]
    for pin, cases in moving.items():
        first = []
        for number, change in enumerate(cases):
            def sweep(results, folder, change=change):
                return sweeps.edge_sweep(fixture, results[captured][change.start][0], change, base, folder)

            first.append(("delay", *tag, pin, number))
            scheduler.add(first[-1], sweep, [captured])

        def refine(results, folder, pin=pin, cases=cases, first=first):
            found = tables([results[key] for key in first], grid.SLEWS, grid.LOADS, corner.vdd)
            new_slews, new_loads = grid.added_points([*found["delay"].values(), *found["transition"].values()],
                                                     grid.SLEWS, grid.LOADS)
            slews, loads = sorted(grid.SLEWS + new_slews), sorted(grid.LOADS + new_loads)
            extra = [(slew, load) for slew in slews for load in loads if slew in new_slews or load in new_loads]
            later = []
            for number, change in enumerate(cases if extra else []):
                def more(results, folder, change=change):
                    return sweeps.edge_sweep(fixture, results[captured][change.start][0], change, extra, folder)

                later.append(("more", *tag, pin, number))
                scheduler.add(later[-1], more, [captured])

            def assemble(results, folder):
                points = [results[key] + (results[later[number]] if later else []) for number, key in enumerate(first)]
                return tables(points, slews, loads, corner.vdd)

            scheduler.add(("arcs", *tag, pin), assemble, later)
            return {"slews": new_slews, "loads": new_loads}

        scheduler.add(("refine", *tag, pin), refine, first)
        keys += [("refine", *tag, pin), *first]

    # input edges that move no output
    for (pin, edge), cases in quiet.items():
        for number, change in enumerate(cases):
            def still(results, folder, change=change):
                light = [(slew, trials.LIGHT_LOAD) for slew in grid.INPUT_ENERGY_SLEWS]
                return sweeps.edge_sweep(fixture, results[captured][change.start][0], change, light, folder)

            keys.append(("quiet", *tag, pin, edge, number))
            scheduler.add(keys[-1], still, [captured])

    swept = [(("delay", *tag, pin, number), change) for pin, cases in moving.items() for number, change in enumerate(cases)]
    swept += [(("quiet", *tag, pin, edge, number), change) for (pin, edge), cases in quiet.items() for number, change in enumerate(cases)]
    edges = [key for key, _ in swept]

    def reference(results, node, pin, slew):
        """The output delays of a rising clock edge from node, run alone at this slew and the lightest load."""
        for key, change in swept:
            if (change.start, change.pin, change.edge) == (node, pin, 1):
                for point in results[key]:
                    if abs(point.slew - slew) < 1e-15 and point.load == trials.LIGHT_LOAD:
                        return point.delays
        raise SpiceError(f"{model.name}: no edge sweep of {pin} rising from {node} at {slew:g} s")

    # setup and hold: each point of a table brackets its search from the points found before it
    slews = grid.CONSTRAINT_SLEWS
    halves = half_ramps(slews)
    order = [(0, 0), (0, 1), (1, 0), (1, 1), (0, 2), (2, 0), (1, 2), (2, 1), (2, 2)]
    for (data, clock, edge), group in constraint_groups(model).items():
        for kind in ("setup", "hold"):
            for position, (row, column) in enumerate(order):
                earlier = [("search", *tag, kind, data, edge, *point) for point in order[:position]
                           if point[0] <= row and point[1] <= column]

                def point(results, folder, group=group, kind=kind, row=row, column=column, earlier=earlier):
                    table = [[None] * len(slews) for _ in slews]
                    for key in earlier:
                        table[key[-2]][key[-1]] = results[key]
                    bracket = predicted(_maxima(table), row, column, halves, halves) if earlier else FIRST[kind]
                    neighbour = table[row][column - 1] if column else table[row - 1][column] if row else None

                    def run(race, low, high, checked=False):
                        found = search.Search(kind, slews[row], slews[column], low, high, checked)
                        node = logic.apply(model, race.start, [race.data]) if kind == "setup" else race.start
                        edge = reference(results, node, race.clock, slews[row])
                        return search.constraint(fixture, results[captured][race.start][0], race, found, edge, folder)

                    return greatest(group, bracket, run, neighbour)

                keys.append(("search", *tag, kind, data, edge, row, column))
                scheduler.add(keys[-1], point, [captured, *edges, *earlier])

    # shortest clock pulses after which the cell still stores
    pulse_halves = half_ramps(grid.PULSE_SLEWS)
    for (clock, level), group in pulse_groups(model).items():
        for row, slew in enumerate(grid.PULSE_SLEWS):
            earlier = [("pulse", *tag, clock, level, index) for index in range(row)]

            def widths(results, folder, group=group, clock=clock, level=level, slew=slew, row=row, earlier=earlier):
                column = [[results[key]] for key in earlier] + [[None]]
                bracket = predicted(_maxima(column), row, 0, pulse_halves, [0.0], growth=0.85) if earlier else FIRST["pulse"]

                def run(race, low, high, checked=False):
                    node, expected = race
                    found = search.Search("pulse", slew, 0.0, low, high, checked)
                    storing = node if level == 0 else logic.apply(model, node, [clock])
                    edge = reference(results, storing, clock, slew)
                    return search.pulse(fixture, results[captured][node][0], node, clock, expected, found, edge, folder)

                return greatest(group, bracket, run, column[row - 1][0] if row else None)

            keys.append(("pulse", *tag, clock, level, row))
            scheduler.add(keys[-1], widths, [captured, *edges, *earlier])

    def gather(results, folder):
        return figures(model, corner, results, tag, moving, quiet)

    arcs = [("arcs", *tag, pin) for pin in moving]

    # the arcs tasks exist only once refine has run, so gather waits on refine and then reads them
    def wait_for_arcs(results, folder):
        scheduler.add(("figures", *tag), gather, [captured, *keys, *arcs])

    scheduler.add(("gather", *tag), wait_for_arcs, [captured, *keys])
    return ("figures", *tag)


def figures(model, corner, results, tag, moving, quiet):
    found = Figures(model, corner)
    # the operating point gives the current once every dynamic node has settled; where it loses the state,
    # the current at the end of the capturing run stands instead
    held = results[("leakage", *tag)]
    found.leakage = {node: held[node][0] if held[node][1] else watts for node, (_, watts) in results[("capture", *tag)].items()}
    found.arcs = {pin: results[("arcs", *tag, pin)] for pin in moving}

    # input charge and energy: charge from every edge of the pin at the lightest load, energy from quiet edges only
    charges = {}
    for pin, cases in moving.items():
        for number, change in enumerate(cases):
            for key in (("delay", *tag, pin, number), ("more", *tag, pin, number)):
                for point in results.get(key, []):
                    if point.load == trials.LIGHT_LOAD:
                        charges.setdefault((pin, change.edge), []).append(abs(point.charge))
    for (pin, edge), cases in quiet.items():
        energies = {}
        for number in range(len(cases)):
            for point in results[("quiet", *tag, pin, edge, number)]:
                energies.setdefault(point.slew, []).append(point.energy)
                charges.setdefault((pin, edge), []).append(abs(point.charge))
        found.quiet[(pin, edge)] = [(slew, statistics.fmean(values)) for slew, values in sorted(energies.items())]
    for (pin, edge), values in charges.items():
        found.capacitance.setdefault(pin, {})[edge] = statistics.fmean(values) / corner.vdd

    # constraints and pulses: the greatest over the races
    slews = grid.CONSTRAINT_SLEWS
    for (data, clock, edge), group in constraint_groups(model).items():
        for kind in ("setup", "hold"):
            points = [[results[("search", *tag, kind, data, edge, row, column)] for column in range(len(slews))]
                      for row in range(len(slews))]
            found.constraints[(data, clock, kind, edge)] = _maxima(points)
            found.runs += sum(point["runs"] for row in points for point in row)
    for (clock, level), group in pulse_groups(model).items():
        points = [results[("pulse", *tag, clock, level, row)] for row in range(len(grid.PULSE_SLEWS))]
        found.pulses[(clock, "high" if level == 0 else "low")] = [point["greatest"] for point in points]
        found.runs += sum(point["runs"] for point in points)
    return found
