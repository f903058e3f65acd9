import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "hold_measure.py"
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("hold_measure", SCRIPT)
measure = importlib.util.module_from_spec(spec)
spec.loader.exec_module(measure)

# the hold_div23 row of the sign-off configuration
LEAST_HOLD_NS = 3


def place(folder, dff="hold_dff_kept.txt", div23="hold_div23_quiet.txt", dff_2="hold_dff_kept.txt"):
    if dff:
        shutil.copy(CASES / dff, folder / measure.DFF_FILE)
    if dff_2:
        shutil.copy(CASES / dff_2, folder / measure.DFF_2_FILE)
    if div23:
        shutil.copy(CASES / div23, folder / measure.DIV23_FILE)
    return folder


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment, cwd=ROOT)


def figures(done):
    assert done.returncode == 0, done.stderr
    return {name.strip(): float(value) for name, value in (line.split("=") for line in done.stdout.splitlines())}


# flip-flop

def test_flip_flop_that_keeps_every_state(tmp_path):
    assert figures(run(place(tmp_path)))["dff_lost"] == 0


def test_flip_flop_that_flips_late_in_the_hold(tmp_path):
    done = run(place(tmp_path, dff="hold_dff_lost_late.txt"))
    assert figures(done)["dff_lost"] == 1
    assert "rodivo_tspc_dff_1 dff_1_low lost its state 99500 ns" in done.stderr


def test_mc_flip_flop_counted_apart(tmp_path):
    done = run(place(tmp_path, dff_2="hold_dff_lost_late.txt"))
    values = figures(done)
    assert (values["dff_lost"], values["dff_2_lost"]) == (0, 1)
    assert "rodivo_tspc_dff_2 dff_1_low lost its state 99500 ns" in done.stderr


def test_mc_flip_flop_wave_missing_fails(tmp_path):
    done = run(place(tmp_path, dff_2=None))
    assert done.returncode != 0
    assert "hold_dff_2.txt is missing" in done.stderr
    assert "=" not in done.stdout


def test_flip_flop_that_never_reached_its_state_fails(tmp_path):
    done = run(place(tmp_path, dff="hold_dff_never_set.txt"))
    assert done.returncode != 0
    assert "dff_0_high: Q never reached its state" in done.stderr
    assert "dff_lost" not in done.stdout


# divider

def test_divider_node_crossing_just_after_the_limit(tmp_path):
    hold = figures(run(place(tmp_path, div23="hold_div23_inside.txt")))["div23_hold_ns"]
    assert hold == pytest.approx(3.1, abs=0.01)
    assert hold >= LEAST_HOLD_NS


def test_divider_node_crossing_just_before_the_limit(tmp_path):
    hold = figures(run(place(tmp_path, div23="hold_div23_past.txt")))["div23_hold_ns"]
    assert hold == pytest.approx(2.9, abs=0.01)
    assert hold < LEAST_HOLD_NS


@pytest.mark.parametrize("name, low, high, node", [
    ("hold_div23_high_first.txt", 9000, 4000, "qdn_raw"),
    ("hold_div23_low_first.txt", 4000, 5000, "d_eval"),
])
def test_least_hold_over_cases_and_nodes_in_either_order(tmp_path, name, low, high, node):
    values = figures(run(place(tmp_path, div23=name)))
    assert values["div23_hold_ns"] == pytest.approx(4000)
    assert values["div23_hold_low_ns"] == pytest.approx(low)
    assert values["div23_hold_high_ns"] == pytest.approx(high)

    holds = {case: first for case, _, first in measure.judge_div23(CASES / name)}
    assert holds["div23_mc1_01_high"][1] == node
    assert holds["div23_mc1_01_high"][0] == pytest.approx(5000e-9)


def test_divider_with_no_crossing_reports_the_whole_hold(tmp_path):
    done = run(place(tmp_path))
    assert figures(done)["div23_hold_ns"] == pytest.approx(measure.HOLD * 1e9)
    assert "no storage node crosses" in done.stderr


@pytest.mark.parametrize("name, message", [
    ("hold_div23_never_set.txt", "d_eval is at 0.400 V"),
    ("hold_div23_wrong_state.txt", "q_raw is at 0.000 V"),
])
def test_divider_that_never_reached_its_state_fails(tmp_path, name, message):
    done = run(place(tmp_path, div23=name))
    assert done.returncode != 0
    assert message in done.stderr
    assert "div23_hold_ns" not in done.stdout


# inputs that cannot be judged

@pytest.mark.parametrize("dff, div23, message", [
    (None, "hold_div23_quiet.txt", "hold_dff.txt is missing"),
    ("hold_dff_kept.txt", None, "hold_div23.txt is missing"),
    ("hold_dff_truncated.txt", "hold_div23_quiet.txt", "has 5 columns, not 9"),
    ("hold_dff_kept.txt", "hold_div23_garbled.txt", "has 6 columns, not 71"),
    ("hold_dff_short.txt", "hold_div23_quiet.txt", "the wave ends"),
    ("hold_dff_kept.txt", "hold_div23_short.txt", "the wave ends"),
])
def test_unreadable_or_short_waves_fail(tmp_path, dff, div23, message):
    done = run(place(tmp_path, dff, div23))
    assert done.returncode != 0
    assert message in done.stderr
    assert "=" not in done.stdout


def test_text_in_place_of_numbers_fails(tmp_path):
    lines = (CASES / "hold_dff_kept.txt").read_text().splitlines()
    lines[4] = " ".join(["Reference"] * 9)
    (tmp_path / measure.DFF_FILE).write_text("\n".join(lines) + "\n")
    place(tmp_path, dff=None)
    done = run(tmp_path)
    assert done.returncode != 0
    assert "is not a line of numbers" in done.stderr


def test_missing_environment_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment, cwd=ROOT)
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr
