import fnmatch
import importlib.util
import os
import shutil
import statistics
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
DECK = ROOT / "benches" / "hold.sp"
SCRIPT = ROOT / "benches" / "hold_measure.py"
EXTRACTED = ROOT / "build" / "extracted"
NO_KEEPERS = Path(__file__).resolve().parent / "faults" / "dff_1_no_keepers.patch"
FLIP_FLOP = ROOT / "cells" / "rodivo_tspc_dff_1.spice"
MC_FLIP_FLOP = ROOT / "cells" / "rodivo_tspc_dff_2.spice"
MC_NO_KEEPERS = Path(__file__).resolve().parent / "faults" / "dff_2_no_keepers.patch"

spec = importlib.util.spec_from_file_location("hold_measure", SCRIPT)
measure = importlib.util.module_from_spec(spec)
spec.loader.exec_module(measure)

VDD = 1.08
EPSILON_OX = 3.9 * 8.854e-12

# device capacitance from the kit's low-voltage MOS parameters (toxo, lov with toxovo, cjorbot,
# cjorsti, cjorgat), per m2 of gate or junction and per m of edge. Junctions are taken at zero bias
# and gates in inversion, so both are upper bounds, and the outer fringe is left out.
CAPACITANCE = {
    "sg13_lv_nmos": {"oxide": EPSILON_OX / 2.2404e-9, "overlap": EPSILON_OX * 2.9423e-8 / 2.2404e-9,
                     "bottom": 0.97636e-3, "isolation": 2.5279e-11, "gate_edge": 3e-11},
    "sg13_lv_pmos": {"oxide": EPSILON_OX / 1.9704e-9, "overlap": EPSILON_OX * 2.5254e-8 / 1.9704e-9,
                     "bottom": 0.86306e-3, "isolation": 3.1915e-11, "gate_edge": 2.7474e-11},
}

# bias of the nets around a storage node in one bench case. Nets around the node that match `inner`
# are left to settle between the devices around them, as in an off stack.
HAND_MODELS = {
    ("div23_mc1_00_high", "d_latch"): {
        "stored": 1, "inner": [],
        "bias": {"CLK": VDD, "d_pu1": VDD, "q_raw": 0, "d_pd2": 0, "d_eval": 0, "VDD": VDD, "VSS": 0},
    },
    ("div23_mc1_01_high", "qdn_raw"): {
        "stored": 0, "inner": ["d_pd3"],
        "bias": {"CLK": VDD, "d_eval": VDD, "qd_int": VDD, "VDD": VDD, "VSS": 0},
    },
    ("div23_mc0_01_low", "qdn_raw"): {
        "stored": 0, "inner": ["d_pd3"],
        "bias": {"CLK": 0, "d_eval": VDD, "qd_int": VDD, "VDD": VDD, "VSS": 0},
    },
    # the stacks below q_eval and below q_raw have no net names in the extracted netlist
    ("div23_mc0_01_high", "q_eval"): {
        "stored": 1, "inner": ["net_*"],
        "bias": {"CLK": VDD, "q_latch": 0, "q_raw": 0, "VDD": VDD, "VSS": 0},
    },
}


def value(word):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    return float(word[:-1]) * scale[word[-1]] if word[-1] in scale else float(word)


def without_dividers(lines, kept_cases=()):
    """The deck without the divider cases whose instance names do not start with one of kept_cases.

    The cases of rodivo_tspc_div23_1 start with xdiv_, and their waves go to hold_div23.txt.
    """
    kept_waves = {"hold_div23.txt"} if "xdiv_" in kept_cases else set()
    kept, skipping = [], False
    for line in lines:
        words = line.lower().split()
        if words and words[0] == "+" and skipping:
            continue
        skipping = bool(words) and words[0] == "wrdata" and words[1].startswith("hold_div") and words[1] not in kept_waves
        if skipping:
            continue
        name = words[0] if words and words[0].startswith("xdiv") else ""
        if line.lower().startswith(".ic v(xdiv"):
            name = words[1].removeprefix("v(")
        if name and not name.startswith(tuple(kept_cases)):
            continue
        kept.append(line)
    return kept


def prepare(folder, cells, kept_cases=()):
    """The hold deck at ss with its own copies of the cells and only the divider cases kept, run by ngspice in one thread."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = without_dividers(DECK.read_text().splitlines(), kept_cases)
    supply = [index for index, line in enumerate(lines) if line.startswith(".param vdd=")]
    assert len(supply) == 1, "the deck must set vdd on one line"
    lines[supply[0]] = f".param vdd={VDD}"
    deck = [lines[0], f".lib {MODELS}/cornerMOSlv.lib mos_ss", ".temp 125",
            *(f".include {cell}" for cell in cells), *lines[1:]]
    (folder / "run.sp").write_text("\n".join(deck) + "\n")
    shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as init:
        init.write("\nset num_threads=1\n")


def simulate(folder):
    environment = dict(os.environ, PDK="ihp-sg13g2")
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                              capture_output=True, text=True, timeout=1200)
    except subprocess.TimeoutExpired:
        pytest.fail(f"ngspice in {folder} took over 1200 s")
    if done.returncode:
        pytest.fail(done.stdout[-2000:] + done.stderr[-2000:])


def dff_lost(folder, wave=measure.DFF_FILE):
    return len(measure.judge_dff(folder / wave))


def extracted(cell):
    path = EXTRACTED / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run signoff extract signoff/rodivo.toml {cell} first")
    return path


@pytest.fixture(scope="module")
def bench_run(tmp_path_factory):
    # the flip-flops run from their schematics here, so that the keeperless copies have their own originals beside them.
    # Only the cases of rodivo_tspc_div23_1 are kept, which the hand estimates read; signoff runs the whole deck.
    folder = tmp_path_factory.mktemp("hold")
    prepare(folder, [FLIP_FLOP, MC_FLIP_FLOP, extracted("rodivo_tspc_div23_1")], kept_cases=("xdiv_",))
    simulate(folder)
    return folder


# keeperless flip-flop

def keeperless(tmp_path, schematic, patch, keepers):
    """A copy of a flip-flop's schematic with the deliberate test bug applied, checked to lack its keepers."""
    copy = tmp_path / "copy"
    (copy / "cells").mkdir(parents=True)
    shutil.copy(schematic, copy / "cells")
    done = subprocess.run(["patch", "-p1", "--batch", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    patched = copy / "cells" / schematic.name
    names = [line.split()[0] for line in patched.read_text().splitlines() if line.strip()]
    assert not set(keepers) & set(names)
    return patched


def test_flip_flop_without_keepers_loses_its_state(bench_run, tmp_path):
    # the copy is simulated from its schematic, because the layout is drawn from the schematic
    patched = keeperless(tmp_path, FLIP_FLOP, NO_KEEPERS, ("XP4", "XP5", "XP6", "XN5"))
    prepare(tmp_path / "run", [patched, MC_FLIP_FLOP])
    simulate(tmp_path / "run")

    assert dff_lost(tmp_path / "run") >= 1
    assert dff_lost(bench_run) == 0


def test_mc_flip_flop_without_keepers_loses_its_state(bench_run, tmp_path):
    patched = keeperless(tmp_path, MC_FLIP_FLOP, MC_NO_KEEPERS, ("XP4", "XP9", "XP5", "XP6", "XN5"))
    prepare(tmp_path / "run", [FLIP_FLOP, patched])
    simulate(tmp_path / "run")

    assert dff_lost(tmp_path / "run", measure.DFF_2_FILE) >= 1
    assert dff_lost(bench_run, measure.DFF_2_FILE) == 0


# hand estimate of the divider's hold

def read_cell(path):
    devices, wiring = [], []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            devices.append({"name": words[0], "d": words[1], "g": words[2], "s": words[3], "b": words[4],
                            "model": words[5], "sizes": dict(word.split("=") for word in words[6:])})
        elif words and words[0].startswith("Cw"):
            wiring.append((words[1], words[2], value(words[3])))
    return devices, wiring


def node_capacitance(devices, wiring, node):
    parts = {"wiring": sum(farad for first, second, farad in wiring if node in (first, second)),
             "gate": 0.0, "overlap": 0.0, "junction": 0.0}
    for device in devices:
        kind = CAPACITANCE[device["model"]]
        width, length = value(device["sizes"]["w"]), value(device["sizes"]["l"])
        if device["g"] == node:
            parts["gate"] += kind["oxide"] * width * length
            parts["overlap"] += 2 * kind["overlap"] * width
        for terminal, area, perimeter in (("d", "ad", "pd"), ("s", "as", "ps")):
            if device[terminal] == node:
                area, perimeter = value(device["sizes"][area]), value(device["sizes"][perimeter])
                parts["junction"] += (kind["bottom"] * area + kind["isolation"] * (perimeter - width)
                                      + kind["gate_edge"] * width)
                parts["overlap"] += kind["overlap"] * width
    return parts


def node_leakage(devices, node, model, folder):
    """Net current that drives the node out of its band, at 25 points from its stored rail to the band's limit."""
    around = {net for device in devices if node in (device["d"], device["g"], device["s"])
              for net in (device["d"], device["g"], device["s"])}
    inner = {net for net in around - {node} if any(fnmatch.fnmatchcase(net, pattern) for pattern in model["inner"])}
    nets = {node, *inner}
    chosen = [device for device in devices if nets & {device["d"], device["g"], device["s"]}]
    lines = ["leakage of one floating node", f".lib {MODELS}/cornerMOSlv.lib mos_ss", ".temp 125",
             f"VNODE node 0 {VDD}"]
    biased = set()
    for device in chosen:
        terminals = []
        for net in (device["d"], device["g"], device["s"], device["b"]):
            if net == node:
                terminals.append("node")
            elif net in inner:
                terminals.append(f"inner_{net}")
            elif net in model["bias"]:
                terminals.append(f"bias_{net}")
                biased.add(net)
            else:
                pytest.fail(f"{device['name']} reaches {net}, which the hand model of {node} does not bias")
        sizes = " ".join(f"{key}={size}" for key, size in device["sizes"].items())
        lines.append(f"{device['name']} {' '.join(terminals)} {device['model']} {sizes}")
    lines += [f"V_{net} bias_{net} 0 {model['bias'][net]}" for net in sorted(biased)]
    band = measure.BAND * VDD
    low = VDD - band if model["stored"] else 0.0
    lines += [".control", f"dc VNODE {low} {low + band} {band / 24}", "wrdata leakage.txt i(VNODE)", ".endc", ".end"]

    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as init:
        init.write("\nset num_threads=1\n")
    simulate(folder)

    rows = [[float(word) for word in line.split()] for line in (folder / "leakage.txt").read_text().splitlines()
            if line.strip()]
    if len(rows) != 25:
        pytest.fail(f"the leakage sweep has {len(rows)} points, not 25")
    # i(VNODE) is positive where the devices drive current into the node, which would raise it
    return [-row[1] if model["stored"] else row[1] for row in rows]


def hand_estimate(case, node, folder):
    model = HAND_MODELS.get((case, node))
    if model is None:
        pytest.fail(f"{node} of {case} has no hand model")
    devices, wiring = read_cell(extracted("rodivo_tspc_div23_1"))
    parts = node_capacitance(devices, wiring, node)
    current = statistics.mean(node_leakage(devices, node, model, folder))
    return sum(parts.values()), parts, current


def divider_exits(folder):
    return measure.divider_exits(folder / "hold_div23.txt", measure.DIV23_CASES, measure.div23_levels)


def measured_exit(folder, case, node):
    return {name: exits for name, _, exits in divider_exits(folder)}[case][node]


def compare(case, node, measured, folder):
    capacitance, parts, current = hand_estimate(case, node, folder)
    described = ", ".join(f"{part} {farad * 1e15:.2f} fF" for part, farad in parts.items())
    if current <= 0:
        pytest.fail(f"{node} of {case}: the devices around it hold it at its rail (mean {current:.3g} A out of "
                    f"its band over {capacitance * 1e15:.2f} fF: {described}), yet it leaves its band "
                    f"{measured * 1e9:.0f} ns after the last edge in the bench")
    estimate = capacitance * measure.BAND * VDD / current
    ratio = estimate / measured
    assert 0.5 <= ratio <= 2, (f"{node} of {case}: hand estimate {estimate * 1e9:.0f} ns "
                               f"({capacitance * 1e15:.2f} fF: {described}; {current:.3g} A) against "
                               f"{measured * 1e9:.0f} ns in the bench")


# only the estimate's own miss counts, so that a bench run that fails is reported as a failure
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss: the first exit at ss is q_eval of state 01 with CLK high, which the fall "
                   "of q_raw couples to just inside its band at the edge, so it leaves from that level and not from the rail")
def test_hand_estimate_of_the_first_exit(bench_run, tmp_path):
    first = min((time, case, node) for case, _, exits in divider_exits(bench_run)
                for node, time in exits.items() if time is not None)
    holds = measure.judge_divider(bench_run / "hold_div23.txt", measure.DIV23_CASES, measure.div23_levels)
    lines, _ = measure.report([], [], {figure: holds for figure, *_ in measure.DIVIDERS})
    reported = float(next(line for line in lines if line.startswith("div23_hold_ns")).split("=")[1])
    if first[0] * 1e9 != pytest.approx(reported, rel=1e-4):
        pytest.fail(f"the first exit, {first[0] * 1e9:.6g} ns, is not the bench's div23_hold_ns")
    compare(first[1], first[2], first[0], tmp_path / "leakage")


def test_hand_estimate_of_the_clock_low_leak(bench_run, tmp_path):
    measured = measured_exit(bench_run, "div23_mc0_01_low", "qdn_raw")
    assert measured is not None
    compare("div23_mc0_01_low", "qdn_raw", measured, tmp_path / "leakage")
