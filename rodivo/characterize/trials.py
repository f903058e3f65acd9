import re
from dataclasses import dataclass
from pathlib import Path

from rodivo.characterize import spice
from rodivo.characterize.grid import LOADS
from rodivo.characterize.spice import SpiceError, edge_points, pwl

QUICK_SLEW = 50e-12
STEP = 1e-9
HOLD = 2e-9
START = 0.1e-9
LIGHT_LOAD = LOADS[0]
SUPPLIES = ("VDD", "VSS")


def net(pin):
    return pin.lower()


def ports(netlist, name):
    """The port order of the cell's .subckt in a netlist."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SpiceError(f"{netlist} is missing: run signoff extract first")
    found = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", netlist.read_text(), re.M | re.I)
    if not found:
        raise SpiceError(f"{netlist} has no .subckt {name}")
    return found[1].split()


@dataclass
class Fixture:
    """The cell in a deck: a PWL source on each input, a load on each output, and the supplies."""

    model: object
    corner: object
    netlist: Path

    @property
    def vdd(self):
        return self.corner.vdd

    def lines(self, levels, loads, options=spice.OPTIONS):
        order = ports(self.netlist, self.model.name)
        known = set(self.model.inputs) | set(self.model.outputs) | set(SUPPLIES)
        if unknown := [port for port in order if port not in known]:
            raise SpiceError(f"{self.model.name}: ports {', '.join(unknown)} are neither pins nor supplies")
        lines = [*spice.header(self.corner, self.netlist, options), f"v_vdd vdd 0 {self.vdd:g}", "v_vss vss 0 0",
                 f"xdut {' '.join(net(port) for port in order)} {self.model.name}"]
        for pin in self.model.inputs:
            volts = self.vdd * levels[pin]
            lines.append(f"v_{net(pin)} {net(pin)} 0 pwl(0 {volts:g} 1 {volts:g})")
        for pin in self.model.outputs:
            lines.append(f"c_{net(pin)} {net(pin)} 0 {loads:.6e}")
        return lines

    def start_lines(self):
        return [f".ic v(xdut.{node})={self.vdd if level == 'vdd' else 0:g}" for node, level in self.model.start_nets.items()]

    def probes(self, *pins):
        return " ".join([*(f"v({net(pin)})" for pin in [*self.model.inputs, *self.model.outputs]), "i(v_vdd)",
                         *(f"i(v_{net(pin)})" for pin in pins)])


def walk(model, path, step=STEP, slew=QUICK_SLEW):
    """{pin: PWL points} that apply each vector of the path one step after the last."""
    points = {pin: [(0.0, path[0][k])] for k, pin in enumerate(model.inputs)}
    for at in range(1, len(path)):
        for k, pin in enumerate(model.inputs):
            if path[at][k] != path[at - 1][k]:
                points[pin] += edge_points(at * step, slew, path[at - 1][k], path[at][k])
    return points


def scaled(points, vdd):
    return [(time, level * vdd) for time, level in points]


def capture_deck(fixture, nodes, paths):
    """Each state reached from power-up along its path, its node voltages written out and its supply current averaged."""
    model = fixture.model
    lines = [f"* {model.name}: states reached from power-up", *fixture.lines(dict.fromkeys(model.inputs, 0), LIGHT_LOAD),
             *fixture.start_lines(), ".control"]
    for index, node in enumerate(nodes):
        path = paths[node]
        end = (len(path) - 1) * STEP + HOLD
        for pin, points in walk(model, path).items():
            lines.append(f"alter @v_{net(pin)}[pwl] = [ {pwl(scaled(points + [(end + 1e-9, points[-1][1])], fixture.vdd))} ]")
        lines += [f"tran 10p {end:.6e}", f"wrnodev state{index}.ic",
                  f"meas tran supply{index} avg i(v_vdd) from={end - 1e-9:.6e} to={end:.6e}", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_state(path, model, expected, vdd):
    """The .ic lines of the cell's own nodes and outputs, after checking that the outputs show the expected state."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path} is missing")
    kept, outputs = [], {}
    for line in path.read_text().splitlines():
        found = re.fullmatch(r"\.ic v\(([^)]+)\) = (\S+)", line.strip())
        if not found:
            continue
        node, volts = found[1], float(found[2])
        if node.startswith("xdut."):
            kept.append(line.strip())
        for pin in model.outputs:
            if node == net(pin):
                kept.append(line.strip())
                outputs[pin] = volts
    if set(outputs) != set(model.outputs):
        raise SpiceError(f"{path} lacks outputs {sorted(set(model.outputs) - set(outputs))}")
    for pin, level in zip(model.outputs, expected):
        if abs(outputs[pin] - level * vdd) > 0.1 * vdd:
            raise SpiceError(f"{model.name}: {pin} is at {outputs[pin]:.3f} V, not {level}, in {path.name}")
    return kept


def leakage_deck(fixture, states):
    """One copy of the cell for each state, its nodes set near the captured voltages, and one operating point for all."""
    model = fixture.model
    order = ports(fixture.netlist, model.name)
    lines = [f"* {model.name}: supply current in each state", *spice.header(fixture.corner, fixture.netlist)]
    prints = []
    for index, (node, ic_lines) in enumerate(states):
        levels = dict(zip(model.inputs, node[1]))
        lines += [f".subckt state{index}", f"v_vdd vdd 0 {fixture.vdd:g}", "v_vss vss 0 0",
                  f"xdut {' '.join(net(port) for port in order)} {model.name}",
                  *(f"v_{net(pin)} {net(pin)} 0 {fixture.vdd * levels[pin]:g}" for pin in model.inputs),
                  *(f"c_{net(pin)} {net(pin)} 0 {LIGHT_LOAD:.6e}" for pin in model.outputs), ".ends", f"x{index} state{index}"]
        for line in ic_lines:
            found = re.fullmatch(r"\.ic v\(([^)]+)\) = (\S+)", line)
            lines.append(f".nodeset v(x{index}.{found[1]})={found[2]}")
        prints += [f"let supply{index} = -i(v.x{index}.v_vdd)", f"print supply{index}",
                   *(f"print v(x{index}.{net(pin)})" for pin in model.outputs)]
    return "\n".join([*lines, ".control", "op", *prints, ".endc", ".end"]) + "\n"


def read_leakage(log, fixture, states):
    """{state: (supply watts, whether the operating point keeps the state's outputs)}."""
    model, found = fixture.model, {}
    for index, (node, _) in enumerate(states):
        current = spice.printed(log, f"supply{index}")
        outputs = [spice.printed(log, f"v(x{index}.{net(pin)})") for pin in model.outputs]
        if len(current) != 1 or any(len(values) != 1 for values in outputs):
            raise SpiceError(f"{model.name}: the operating point printed no figures for state {node}")
        held = all(abs(values[0] - level * fixture.vdd) < 0.1 * fixture.vdd for values, level in zip(outputs, model.shown(*node)))
        found[node] = (current[0] * fixture.vdd, held)
    return found


def leakage(fixture, states, folder):
    """{state: (supply watts, whether the operating point keeps the state's outputs)}.

    The states share one operating point, whose Newton steps can pull a bistable copy into its other state
    (the flip-flops at ff with CLK and Q low), so a state lost there is solved again in a deck of its own.
    """
    log = spice.run(leakage_deck(fixture, states), folder, "leakage")
    found = read_leakage(log, fixture, states)
    for state in states:
        if not found[state[0]][1]:
            alone = spice.run(leakage_deck(fixture, [state]), folder, "leakage_alone")
            found[state[0]] = read_leakage(alone, fixture, [state])[state[0]]
    return found
