#!/usr/bin/env python3
import argparse
import bisect
import os
import re
import sys
from pathlib import Path

from rodivo import cycle, liberty, supply
from rodivo.characterize import spice
from rodivo.waves import (BenchError, command_paths, corner_library, crossings, environment_number, level_at,
                          read_columns, rising_edges)

DECK_FILE = "count"
STOPPED_FILE = "count_stopped"
WAVE_FILE = "count_wave.txt"
STOPPED_WAVE_FILE = "count_stopped_wave.txt"
NAMES = ("time", "clk_in", "core_clk", "stage1_qdn", "q2", "mc_core", "div_sel_n", "fout", "idd")
STAGE_ONE = "rodivo_tspc_div34_4"
EDGE = 20e-12
# against a 10 ps step, 25 ps moved fout's crossing by 8 ps and the div_sel margins by 3 ps at tt, and
# ran 28% faster
STEP = "25p"
# ngspice's default tolerances with the KLU solver: the characteriser's gear and trtol 1 took four times
# as long on the block, and the current is averaged over whole periods, where trapezoidal ringing cancels
OPTIONS = ".option klu"
# input periods simulated past the model's second rising fout edge, for the clk_in to fout delay
TAIL = 6
PERIOD_TOLERANCE = 0.01
LOW, HIGH = 0.3, 0.7
# the supply current is taken once a corner, at code 101 at 3.20 GHz, against a run with clk_in held low
SUPPLY_POINT = (5, 3.20e9)
STOPPED_NS = 3.0
STOPPED_SETTLE_NS = 1.0
PADS = ("core_out", "div_out", "div_sel", "fout")
PAD_LOAD = 5e-15
# the block's ports in its subcircuit order and the deck's nets on them
PORTS = {"clk_in": "clk_in", "core_out": "core_out", "div_out": "div_out", "div_sel": "div_sel", "fout": "fout",
         "mc": "mc", "code[2]": "code2", "code[1]": "code1", "code[0]": "code0", "vdd": "vdd", "vss": "vss"}
# nets that the deck's sources charge, not the supply
SOURCED = ("clk_in", "mc", "code[2]", "code[1]", "code[0]")
NODE_FILE = "count_nodes_{}.txt"
NODES_A_FILE = 60


# start state

def registers(state):
    """Each register of the block at a count start: instance, kind, Q, QD and the level of its clock.

    clk_in is low at the start, so stage 1 and the test path rest with their clocks low. Stage 2 is
    clocked by CKO, the complement of stage 1's QD, and the counters by core_out, which follows Q2.
    """
    core_out = state.q2
    cko = 1 - state.qd
    found = [
        ("stage1", "divider", state.q, state.qd, 0),
        ("stage2", "divider", state.q2, state.qd2, cko),
        ("divider", "divider", 0, 0, 0),
        ("divider23_4", "divider", 0, 0, 0),
        ("resample", "flip_flop", 0, None, 0),
        ("retime", "flip_flop", 0, None, 0),
    ]
    for name, width, value in (("p", 3, state.p), ("s", 4, state.s)):
        found += [(f"counter_{name}{bit}", "flip_flop", value >> bit & 1, None, core_out) for bit in range(width)]
    return found


def storage_levels(kind, q, qd, clock):
    """Inner node levels (0 or 1) of a TSPC register that holds Q (and QD) with its clock at that level.

    With the clock low the precharged nodes are high and the output latch holds. With the clock high
    every stage drives its node from the one before, so each is set to the level that state gives it.
    The divide-by-2/3 and divide-by-3/4 cells share these node names and levels.
    """
    if kind == "flip_flop":
        levels = {"store": 1 - q}
        levels.update({"eval": q, "latch": 1 - q} if clock else {"eval": 1})
        return levels
    levels = {"q_raw": q, "qdn_raw": 1 - qd}
    levels.update({"q_eval": 1 - q, "q_latch": q, "d_eval": qd, "d_latch": 1 - qd} if clock
                  else {"q_eval": 1, "d_eval": 1})
    return levels


def initial_conditions(state, netlist_text):
    """The .ic line of every storage node of the block, named as in its extracted netlist."""
    nodes = set(re.findall(r"[^\s=]+", netlist_text))
    settings = []
    for name, kind, q, qd, clock in registers(state):
        for node, level in storage_levels(kind, q, qd, clock).items():
            net = f"x{name}_{node}"
            if net not in nodes:
                raise BenchError(f"the extracted block has no net {net} for {name}")
            settings.append(f"v(xdut.{net})={'{vdd}' if level else '0'}")
    return ".ic " + " ".join(settings)


# deck

def node_vectors(nets):
    """The vector of each net of the block, at the deck's net for a port."""
    return [f"v({PORTS[net]})" if net in PORTS else f"v(xdut.{net})" for net in nets]


def deck(header, netlist, state, code, fin, stop, running=True, nets=()):
    period = 1 / fin
    clock = (f"PULSE(0 {{vdd}} {period / 2 - EDGE / 2:.6e} {EDGE:.6e} {EDGE:.6e} {period / 2 - EDGE:.6e} {period:.6e})"
             if running else "0")
    bits = " ".join(f"code{bit}" for bit in (2, 1, 0))
    wave = WAVE_FILE if running else STOPPED_WAVE_FILE
    lines = [
        f"count bench of rodivo_core at code {code:03b}" + ("" if running else ", clk_in held low"),
        f".include {header}",
        f".include {netlist}",
        OPTIONS,
        "",
        "VDD vdd 0 {vdd}",
        "VSS vss 0 0",
        f"VCLK clk_in 0 {clock}",
        "VMC mc 0 {vdd}",
        *(f"VCODE{bit} code{bit} 0 {'{vdd}' if code >> bit & 1 else '0'}" for bit in (2, 1, 0)),
        f"XDUT clk_in core_out div_out div_sel fout mc {bits} vdd vss rodivo_core",
        *(f"C{pad.upper()} {pad} 0 {PAD_LOAD:g}" for pad in PADS),
        "",
        initial_conditions(state, Path(netlist).read_text()),
        f".tran {STEP} {stop:.6e}",
        "",
        ".control",
        "set wr_singlescale",
        "run",
        "let idd = -i(VDD)",
        f"wrdata {wave} v(clk_in) v(xdut.core_clk) v(xdut.xstage1_qdn_raw) v(xdut.q2) v(xdut.mc_core) "
        "v(xdut.div_sel_n) v(fout) idd",
        *(f"wrdata {NODE_FILE.format(index)} " + " ".join(node_vectors(nets[start:start + NODES_A_FILE]))
          for index, start in enumerate(range(0, len(nets), NODES_A_FILE))),
        ".endc",
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# waves

def read_waves(path):
    columns = read_columns(path, len(NAMES), names=", ".join(NAMES))
    return dict(zip(NAMES, columns))


def average(times, values, start, stop):
    """The mean of a piecewise linear wave between two times."""
    if not times[0] <= start < stop <= times[-1]:
        raise BenchError(f"no wave from {start * 1e9:.4f} to {stop * 1e9:.4f} ns")
    points = [start] + [time for time in times if start < time < stop] + [stop]
    area = sum((later - earlier) * (level_at(times, values, earlier) + level_at(times, values, later)) / 2
               for earlier, later in zip(points, points[1:]))
    return area / (stop - start)


def largest_setup(path):
    """The largest setup of stage 1's MC on CLK in a Liberty view, in seconds."""
    library = liberty.read(path)
    unit = liberty.time_unit(library)
    timings = [timing for timing in library.find("cell", STAGE_ONE).find("pin", "MC").all("timing")
               if timing.get("related_pin") == "CLK" and timing.get("timing_type") == "setup_rising"]
    if len(timings) != 1:
        raise BenchError(f"{path}: pin MC of {STAGE_ONE} has {len(timings)} setup_rising groups on CLK, not one")
    values = [value for sense in ("rise", "fall")
              for row in liberty.table(timings[0].find(f"{sense}_constraint"), library).values for value in row]
    return max(values) * unit


def sampling_edges(waves, vdd, period):
    """The decision edges at which stage 1 samples div_sel, those with Q2 low before them.

    A decision edge is the rising core_clk edge after which stage 1's qdn_raw rises, as QD falls.
    CKO lags that edge by about 290 ps at ss, more than a period at 3.52 GHz, so it cannot mark it.
    """
    times = waves["time"]
    clock = rising_edges(times, waves["core_clk"], LOW * vdd, HIGH * vdd)
    samples = []
    for rise in rising_edges(times, waves["stage1_qdn"], LOW * vdd, HIGH * vdd):
        index = bisect.bisect_left(clock, rise) - 1
        if index < 0 or rise - clock[index] > period:
            raise BenchError(f"stage 1's qdn_raw rises at {rise * 1e9:.4f} ns, "
                             "more than a period after the last core_clk edge")
        if level_at(times, waves["q2"], clock[index]) < vdd / 2:
            samples.append(clock[index])
    if not samples:
        raise BenchError("Q2 never rises at a decision edge")
    return samples


def div_sel_margins(waves, vdd, setup, period):
    """Setup and hold of div_sel_n at the decision edges where Q2 rises, in seconds.

    Q2 is low before those edges, so mc_core is the complement of div_sel_n there. The setup runs to
    the edge less stage 1's setup, from mc_core's last crossing after div_sel_n's last crossing, or
    from div_sel_n's own crossing where the NAND2 already held mc_core at the new level. An mc_core
    that has not followed div_sel_n by the edge is timed from the crossing that brings it there, so
    its setup reads negative. The hold runs from the edge to div_sel_n's next crossing. Either is None
    where div_sel_n does not move on that side of an edge, as at codes 101 and above, whose S is
    reloaded before it reaches zero.
    """
    times = waves["time"]
    changes = [time for time, _rising in crossings(times, waves["div_sel_n"], vdd / 2)]
    moves = [time for time, _rising in crossings(times, waves["mc_core"], vdd / 2)]
    setups, holds = [], []
    for edge in sampling_edges(waves, vdd, period):
        index = bisect.bisect_left(changes, edge)
        if index > 0:
            change = changes[index - 1]
            selected = level_at(times, waves["div_sel_n"], edge) < vdd / 2
            if (level_at(times, waves["mc_core"], edge) > vdd / 2) == selected:
                inside = [time for time in moves if change < time < edge]
                start = inside[-1] if inside else change
            else:
                late = [time for time in moves if time >= edge]
                if not late:
                    raise BenchError(f"mc_core never follows div_sel_n after the decision edge at {edge * 1e9:.4f} ns")
                start = late[0]
            setups.append(edge - setup - start)
        if index < len(changes):
            holds.append(changes[index] - edge)
    return min(setups, default=None), min(holds, default=None)


def judge(waves, fin, vdd, setup, skip=0):
    """Figures of a running count, between the rising fout edges skip + 1 and skip + 2, and those two times."""
    times = waves["time"]
    inputs = rising_edges(times, waves["clk_in"], LOW * vdd, HIGH * vdd)
    if len(inputs) < 3:
        raise BenchError("clk_in has fewer than 3 rising edges")
    period = (inputs[-1] - inputs[0]) / (len(inputs) - 1)
    if abs(period * fin - 1) > PERIOD_TOLERANCE:
        raise BenchError(f"clk_in runs at {1 / period:.6g} Hz, not at fin = {fin:.6g} Hz")

    rises = rising_edges(times, waves["fout"], LOW * vdd, HIGH * vdd)
    if len(rises) < skip + 2:
        raise BenchError(f"{len(rises)} rising fout edges, {skip + 2} are needed")
    first, second = rises[skip:skip + 2]
    figures = {
        "fin_measured": 1 / period,
        "m": bisect.bisect_right(inputs, second) - bisect.bisect_right(inputs, first),
        "idd_running_ma": average(times, waves["idd"], first, second) * 1e3,
    }
    for name, margin in zip(("div_sel_setup_ps", "div_sel_hold_ps"), div_sel_margins(waves, vdd, setup, period)):
        if margin is not None:
            figures[name] = margin * 1e12
    return figures, (first, second)


def block_text(netlist_text):
    """The lines of the rodivo_core subcircuit."""
    found = re.search(r"^\.subckt\s+rodivo_core\s.*?^\.ends\b", netlist_text, re.M | re.S | re.I)
    if not found:
        raise BenchError("the netlist has no rodivo_core subcircuit")
    return found.group()


def switched_capacitance(netlist_text):
    """The capacitance of each net that the supply charges, with the deck's pads on the outputs."""
    capacitance = supply.capacitances(block_text(netlist_text))
    for net in SOURCED:
        capacitance.pop(net, None)
    for pad in PADS:
        capacitance[pad] = capacitance.get(pad, 0.0) + PAD_LOAD
    return capacitance


def estimated_current(folder, nets, capacitance, start, stop):
    """The C·V·f estimate over a window from the node waves of a run, in mA."""
    waves = {}
    for index, begin in enumerate(range(0, len(nets), NODES_A_FILE)):
        chosen = nets[begin:begin + NODES_A_FILE]
        columns = read_columns(folder / NODE_FILE.format(index), 1 + len(chosen), names="time and node voltages")
        waves.update((net, (columns[0], values)) for net, values in zip(chosen, columns[1:]))
    return supply.estimate(capacitance, waves, start, stop) * 1e3


def stopped_current(waves):
    """The mean supply current of the stopped run once its start has settled, in mA."""
    times = waves["time"]
    return average(times, waves["idd"], STOPPED_SETTLE_NS * 1e-9, times[-1]) * 1e3


# command

def environment_code():
    code = environment_number("SIGNOFF_CODE")
    if code != int(code) or not 0 <= code <= 7:
        raise BenchError(f"SIGNOFF_CODE is no channel code: {os.environ['SIGNOFF_CODE']}")
    return int(code)


def simulate(folder, stem, text):
    try:
        spice.run(text, folder, stem, timeout=None)
    except spice.SpiceError as error:
        raise BenchError(f"ngspice failed: {error}") from None


def main(arguments=None):
    parser = argparse.ArgumentParser(description="count bench of the extracted rodivo_core")
    parser.add_argument("--worst-start", action="store_true",
                        help="start from the slowest power-up state and count between the second and third fout rises")
    parser.add_argument("--liberty-dir", default="lib", help="folder of the Liberty views")
    options = parser.parse_args(arguments)
    try:
        stem = corner_library("SIGNOFF_CORNER")
        folder, header, netlist = command_paths()
        vdd = environment_number("SIGNOFF_VDD")
        fin = environment_number("SIGNOFF_FIN")
        code = environment_code()
        setup = largest_setup(Path(options.liberty_dir) / f"{stem}.lib")

        # from the worst start the first full period may be wrong, so that count skips it
        state = cycle.WORST_START if options.worst_start else cycle.count_start(code)[0]
        skip = int(options.worst_start)
        rises = cycle.fout_rises(state, code, skip + 2)
        if len(rises) < skip + 2:
            raise BenchError(f"the cycle model gives {len(rises)} rising fout edges from {tuple(state)}")
        stop = (rises[-1] + TAIL) / fin
        supply_point = not options.worst_start and (code, fin) == SUPPLY_POINT
        capacitance = switched_capacitance(netlist.read_text()) if supply_point else {}
        nets = sorted(capacitance)
        (folder / WAVE_FILE).unlink(missing_ok=True)
        simulate(folder, DECK_FILE, deck(header, netlist, state, code, fin, stop, nets=nets))
        figures, window = judge(read_waves(folder / WAVE_FILE), fin, vdd, setup, skip)

        if supply_point:
            figures["idd_estimate_ma"] = estimated_current(folder, nets, capacitance, *window)
            (folder / STOPPED_WAVE_FILE).unlink(missing_ok=True)
            simulate(folder, STOPPED_FILE, deck(header, netlist, state, code, fin, STOPPED_NS * 1e-9, running=False))
            stopped = stopped_current(read_waves(folder / STOPPED_WAVE_FILE))
            figures["idd_stopped_ma"] = stopped
            figures["idd_ma"] = figures["idd_running_ma"] - stopped
            figures["idd_ratio"] = figures["idd_ma"] / figures["idd_estimate_ma"]
    except (BenchError, liberty.LibertyError, supply.SupplyError, ValueError) as error:
        print(f"count: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
