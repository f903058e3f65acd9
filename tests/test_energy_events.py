import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

import pytest

from rodivo import liberty
from rodivo.characterize.corners import CORNERS

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
EXTRACTED = ROOT / "build" / "extracted"

SLEW_NS, LOAD_FF = 0.03, 2
RAMP = SLEW_NS * 1e-9 / 0.6
PERIOD = 2e-9
FIRST_EDGE = 1e-9
# each rising edge is integrated until 0.8 ns after its ramp starts, before the falling edge at 1 ns, and the
# standing current is the mean over the last 0.1 ns of that window
WINDOW = 0.8e-9
TAIL = 0.1e-9
FACTOR = 1.35


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: list
    outputs: list
    # (rising CLK edge, outputs before, outputs after), counted from the first edge at 0
    events: list
    # (time, pin, level) of the data and mode changes, in the middle of a low clock phase
    changes: list
    start: dict


def start_nets(name="rodivo_tspc_div23_1"):
    with open(ROOT / "signoff" / "rodivo.toml", "rb") as stream:
        cells = tomllib.load(stream).get("cell", [])
    return next(cell["start"] for cell in cells if cell.get("name") == name)


def low_phase(edge):
    return FIRST_EDGE + edge * PERIOD + 1.5e-9


# (Q, QD) = 10 shows as Q QN QD QDN = 1001, 01 as 0110 and 00 as 0101
DIVIDER = Cell("rodivo_tspc_div23_1", ["CLK", "MC"], ["Q", "QN", "QD", "QDN"],
               [(1, "1001", "0110"), (2, "0110", "0101"), (3, "0101", "1001"), (4, "1001", "0110"), (5, "0110", "1001")],
               [(0.0, "MC", 1), (low_phase(3), "MC", 0)], start_nets())
# with CKO, the complement of QD, last: 10 shows as 10011, 01 as 01100 and 00 as 01011
DIVIDER_CKO = Cell("rodivo_tspc_div23_4", ["CLK", "MC"], ["Q", "QN", "QD", "QDN", "CKO"],
                   [(1, "10011", "01100"), (2, "01100", "01011"), (3, "01011", "10011"), (4, "10011", "01100"),
                    (5, "01100", "10011")],
                   [(0.0, "MC", 1), (low_phase(3), "MC", 0)], start_nets("rodivo_tspc_div23_4"))
FLIP_FLOP = Cell("rodivo_tspc_dff_1", ["CLK", "D"], ["Q", "QN"], [(1, "01", "10"), (2, "10", "01")],
                 [(0.0, "D", 0), (low_phase(0), "D", 1), (low_phase(1), "D", 0)], {})


def edge_time(edge):
    return FIRST_EDGE + edge * PERIOD


def wave(points):
    return " ".join(f"{time:.6e} {volts:g}" for time, volts in points)


def deck(cell, corner):
    vdd = corner.vdd
    last = max(edge for edge, _, _ in cell.events)
    clock = [(0.0, 0.0)]
    for edge in range(last + 1):
        rise = edge_time(edge)
        clock += [(rise - RAMP / 2, 0), (rise + RAMP / 2, vdd), (rise + PERIOD / 2 - RAMP / 2, vdd), (rise + PERIOD / 2 + RAMP / 2, 0)]
    lines = [f"* {cell.name}: supply energy of each rising clock edge",
             f".lib {KIT / 'models' / 'cornerMOSlv.lib'} mos_{corner.process}",
             f".temp {corner.temp:g}",
             f".include {EXTRACTED / (cell.name + '.spice')}",
             f"v_vdd vdd 0 {vdd:g}", "v_vss vss 0 0", f"v_clk clk 0 pwl({wave(clock)})"]
    data = [pin for pin in cell.inputs if pin != "CLK"][0]
    level = next(level for time, pin, level in cell.changes if time == 0.0)
    points = [(0.0, level * vdd)]
    for time, pin, new in cell.changes[1:]:
        points += [(time - RAMP / 2, level * vdd), (time + RAMP / 2, new * vdd)]
        level = new
    lines.append(f"v_{data.lower()} {data.lower()} 0 pwl({wave(points)})")
    lines.append(f"x_cell {' '.join(pin.lower() for pin in cell.inputs + cell.outputs)} vdd vss {cell.name}")
    lines += [f"c_{pin.lower()} {pin.lower()} 0 {LOAD_FF}f" for pin in cell.outputs]
    lines += [f".ic v(x_cell.{node})={vdd if net == 'vdd' else 0:g}" for node, net in cell.start.items()]
    lines.append(f".tran 1p {edge_time(last) + WINDOW + 0.1e-9:.6e} 0 10p")
    for edge, _, _ in cell.events:
        begin = edge_time(edge) - RAMP / 2
        end = begin + WINDOW
        lines += [f".meas tran charge{edge} integ i(v_vdd) from={begin:.6e} to={end:.6e}",
                  f".meas tran standing{edge} avg i(v_vdd) from={end - TAIL:.6e} to={end:.6e}"]
        for pin in cell.outputs:
            lines += [f".meas tran before_{pin.lower()}{edge} find v({pin.lower()}) at={begin:.6e}",
                      f".meas tran after_{pin.lower()}{edge} find v({pin.lower()}) at={end:.6e}"]
    return "\n".join(lines + [".end", ""])


def simulate(text, folder):
    shutil.copy(KIT / ".spiceinit", folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as stream:
        stream.write("\nset num_threads=1\n")
    (folder / "energy.sp").write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "energy.sp"], cwd=folder, env=environment, capture_output=True, text=True,
                          timeout=120)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    assert not re.search(r"^\s*error\b|failed", log, re.I | re.M), log
    return log


def measured(log, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.M)
    assert len(found) == 1, f"{name} was not measured"
    return float(found[0])


def internal_energy(library, cell, pin, kind):
    found = [group for group in cell.find("pin", pin).all("internal_power") if group.get("related_pin") == "CLK"]
    assert len(found) == 1, f"{cell.name}: {len(found)} internal_power groups of {pin} related to CLK"
    return liberty.table(found[0].find(kind), library).at(SLEW_NS, LOAD_FF)


@pytest.mark.parametrize("corner_name", list(CORNERS))
@pytest.mark.parametrize("cell", [DIVIDER, DIVIDER_CKO, FLIP_FLOP], ids=lambda cell: cell.name)
def test_each_clock_edge_energy_matches_the_liberty_sum(tmp_path, cell, corner_name):
    corner = CORNERS[corner_name]
    vdd = corner.vdd
    log = simulate(deck(cell, corner), tmp_path)
    library = liberty.read(ROOT / "lib" / f"{corner.library}.lib")
    entry = library.find("cell", cell.name)

    ratios = {}
    for edge, before, after in cell.events:
        for pin, was, now in zip(cell.outputs, before, after):
            assert abs(measured(log, f"before_{pin.lower()}{edge}") - int(was) * vdd) < 0.1 * vdd, (edge, pin)
            assert abs(measured(log, f"after_{pin.lower()}{edge}") - int(now) * vdd) < 0.1 * vdd, (edge, pin)
        supply = -vdd * (measured(log, f"charge{edge}") - measured(log, f"standing{edge}") * WINDOW) * 1e15

        predicted = 0.0
        for pin, was, now in zip(cell.outputs, before, after):
            if was == now:
                continue
            predicted += internal_energy(library, entry, pin, "rise_power" if now == "1" else "fall_power")
            if now == "1":
                predicted += LOAD_FF * vdd ** 2
        ratios[f"{before}->{after} at edge {edge}"] = predicted / supply
        print(f"{cell.name} {corner_name} edge {edge} {before}->{after}: Liberty {predicted:.3f} fJ, "
              f"ngspice {supply:.3f} fJ, ratio {predicted / supply:.3f}")

    outside = {event: ratio for event, ratio in ratios.items() if not 1 / FACTOR <= ratio <= FACTOR}
    assert not outside, outside
