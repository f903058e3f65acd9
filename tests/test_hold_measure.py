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

# the hold_div23, hold_div23_4 and hold_div34_4 rows of the sign-off configuration
LEAST_HOLD_NS = 3
VDD = 1.08
QUIET = {"div23": "hold_div23_quiet.txt", "div23_4": "hold_div23_4_quiet.txt", "div34_4": "hold_div34_4_quiet.txt"}
WAVES = {figure: wave for figure, wave, _, _ in measure.DIVIDERS}


def place(folder, dff="hold_dff_kept.txt", dff_2="hold_dff_kept.txt", **dividers):
    """Wave files in a run folder; a divider given as None is left out, one not given is quiet."""
    if dff:
        shutil.copy(CASES / dff, folder / measure.DFF_FILE)
    if dff_2:
        shutil.copy(CASES / dff_2, folder / measure.DFF_2_FILE)
    for figure, quiet in QUIET.items():
        name = dividers.get(figure, quiet)
        if name:
            shutil.copy(CASES / name, folder / WAVES[figure])
    return folder


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment, cwd=ROOT)


def figures(done):
    assert done.returncode == 0, done.stderr
    return {name.strip(): float(value) for name, value in (line.split("=") for line in done.stdout.splitlines())}


def column(name, case, node):
    """One storage node's wave in a divider case file."""
    cases = {figure: cases for figure, _, cases, _ in measure.DIVIDERS}[case.rsplit("_mc", 1)[0]]
    index = 1 + (1 + len(measure.DIVIDER_NODES)) * [entry[0] for entry in cases].index(case)
    index += 1 + measure.DIVIDER_NODES.index(node)
    return [float(line.split()[index]) for line in (CASES / name).read_text().splitlines() if line.strip()]


# flip-flop

def test_flip_flop_that_keeps_every_state(tmp_path):
    assert figures(run(place(tmp_path)))["dff_lost"] == 0


def test_flip_flop_that_flips_late_in_the_hold(tmp_path):
    done = run(place(tmp_path, dff="hold_dff_lost_late.txt"))
    assert figures(done)["dff_lost"] == 1
    assert "rodivo_tspc_dff_1 dff_1_low left its band 99499.6 ns" in done.stderr


@pytest.mark.parametrize("name, lost", [
    ("hold_dff_one_inside.txt", 0),
    ("hold_dff_one_past.txt", 1),
    ("hold_dff_zero_inside.txt", 0),
    ("hold_dff_zero_past.txt", 1),
])
def test_flip_flop_q_drifting_to_its_band_limit(tmp_path, name, lost):
    # Q drifts to 5 mV inside or past 0.7 VDD (a stored 1) or 0.3 VDD (a stored 0) and stays, never reaching VDD/2
    assert figures(run(place(tmp_path, dff=name)))["dff_lost"] == lost


def test_mc_flip_flop_counted_apart(tmp_path):
    done = run(place(tmp_path, dff_2="hold_dff_lost_late.txt"))
    values = figures(done)
    assert (values["dff_lost"], values["dff_2_lost"]) == (0, 1)
    assert "rodivo_tspc_dff_2 dff_1_low left its band 99499.6 ns" in done.stderr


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


# dividers

@pytest.mark.parametrize("figure, name, hold", [
    ("div23", "hold_div23_inside.txt", 3.1),
    ("div23", "hold_div23_past.txt", 2.9),
    ("div23_4", "hold_div23_4_inside.txt", 3.1),
    ("div23_4", "hold_div23_4_past.txt", 2.9),
    ("div34_4", "hold_div34_4_inside.txt", 3.1),
    ("div34_4", "hold_div34_4_past.txt", 2.9),
])
def test_divider_node_leaving_its_band_either_side_of_the_row(tmp_path, figure, name, hold):
    values = figures(run(place(tmp_path, **{figure: name})))
    assert values[f"{figure}_hold_ns"] == pytest.approx(hold, abs=1e-3)
    assert (values[f"{figure}_hold_ns"] >= LEAST_HOLD_NS) == (hold > LEAST_HOLD_NS)
    others = [other for other in QUIET if other != figure]
    assert all(values[f"{other}_hold_ns"] == pytest.approx(measure.HOLD * 1e9) for other in others)


@pytest.mark.parametrize("name, case, node, stored, hold_ns", [
    ("hold_div23_one_inside.txt", "div23_mc0_01_high", "q_eval", 1, None),
    ("hold_div23_one_past.txt", "div23_mc0_01_high", "q_eval", 1, 32143.4),
    ("hold_div23_zero_inside.txt", "div23_mc0_01_low", "qdn_raw", 0, None),
    ("hold_div23_zero_past.txt", "div23_mc0_01_low", "qdn_raw", 0, 49240.1),
])
def test_divider_node_drifting_to_its_band_limit(tmp_path, name, case, node, stored, hold_ns):
    # the node settles 5 mV inside or past its limit, far from VDD/2
    settled = column(name, case, node)[-1]
    inside = settled > measure.band_limit(stored, VDD) if stored else settled < measure.band_limit(stored, VDD)
    assert abs(settled - measure.band_limit(stored, VDD)) == pytest.approx(0.005, abs=1e-6)
    assert inside == (hold_ns is None)

    done = run(place(tmp_path, div23=name))
    held = figures(done)["div23_hold_ns"]
    if hold_ns is None:
        assert held == pytest.approx(measure.HOLD * 1e9)
    else:
        assert held == pytest.approx(hold_ns, abs=0.1)
        assert f"{case}: {node} leaves its band" in done.stderr


def test_node_settled_just_above_half_the_supply_is_lost(tmp_path):
    # a precharged node that settles 38 mV above VDD/2 with the clock high, which the VDD/2 rule counted as held
    wave = column("hold_div23_above_half.txt", "div23_mc0_01_high", "q_eval")
    assert min(wave) == pytest.approx(VDD / 2 + 0.038)

    done = run(place(tmp_path, div23="hold_div23_above_half.txt"))
    values = figures(done)
    assert values["div23_hold_ns"] == pytest.approx(97.21, abs=0.01)
    assert values["div23_hold_high_ns"] == pytest.approx(97.21, abs=0.01)
    assert values["div23_hold_low_ns"] == pytest.approx(measure.HOLD * 1e9)


def test_node_coupled_out_of_its_band_at_the_edge_is_lost_from_then(tmp_path):
    # d_eval of state 11 settles at 0.679 V within 0.3 ns of the edge, before the hold is judged
    done = run(place(tmp_path, div34_4="hold_div34_4_coupled.txt"))
    values = figures(done)
    assert values["div34_4_hold_ns"] == pytest.approx(0.2424, abs=1e-3)
    assert values["div34_4_hold_ns"] < LEAST_HOLD_NS
    assert "div34_4_mc1_11_high: d_eval leaves its band 0.242" in done.stderr


def test_glitch_of_the_edge_itself_is_left_out(tmp_path):
    # qdn_raw dips to 0.6 V 50 ps after the edge and is back at VDD within 150 ps
    assert min(column("hold_div23_glitch.txt", "div23_mc1_10_high", "qdn_raw")) == pytest.approx(0.6)
    assert figures(run(place(tmp_path, div23="hold_div23_glitch.txt")))["div23_hold_ns"] == pytest.approx(measure.HOLD * 1e9)


@pytest.mark.parametrize("name, low, high, node", [
    ("hold_div23_high_first.txt", 9000, 4000, "qdn_raw"),
    ("hold_div23_low_first.txt", 4000, 5000, "d_eval"),
])
def test_least_hold_over_cases_and_nodes_in_either_order(tmp_path, name, low, high, node):
    values = figures(run(place(tmp_path, div23=name)))
    assert values["div23_hold_ns"] == pytest.approx(4000)
    assert values["div23_hold_low_ns"] == pytest.approx(low)
    assert values["div23_hold_high_ns"] == pytest.approx(high)

    holds = {case: first for case, _, first in measure.judge_divider(CASES / name, measure.DIV23_CASES, measure.div23_levels)}
    assert holds["div23_mc1_01_high"][1] == node
    assert holds["div23_mc1_01_high"][0] == pytest.approx(5000e-9)


@pytest.mark.parametrize("name, low, high, node, first", [
    ("hold_div34_4_high_first.txt", 9000, 4000, "d_eval", 4000),
    ("hold_div34_4_low_first.txt", 4000, 5000, "q_raw", 5000),
])
def test_least_hold_of_the_divide_by_3_4_cell_in_either_order(tmp_path, name, low, high, node, first):
    values = figures(run(place(tmp_path, div34_4=name)))
    assert values["div34_4_hold_ns"] == pytest.approx(4000)
    assert values["div34_4_hold_low_ns"] == pytest.approx(low)
    assert values["div34_4_hold_high_ns"] == pytest.approx(high)

    holds = {case: found for case, _, found in measure.judge_divider(CASES / name, measure.DIV34_4_CASES, measure.div34_levels)}
    assert holds["div34_4_mc1_11_high"][1] == node
    assert holds["div34_4_mc1_11_high"][0] == pytest.approx(first * 1e-9)


def test_divider_with_every_node_in_its_band_reports_the_whole_hold(tmp_path):
    done = run(place(tmp_path))
    values = figures(done)
    assert all(values[f"{figure}_hold_ns"] == pytest.approx(measure.HOLD * 1e9) for figure in QUIET)
    assert "every storage node stays in its band" in done.stderr


@pytest.mark.parametrize("figure, name, message", [
    ("div23", "hold_div23_never_set.txt", "d_eval is at 0.400 V"),
    ("div23", "hold_div23_wrong_state.txt", "q_raw is at 0.000 V"),
    ("div34_4", "hold_div34_4_wrong_state.txt", "div34_4_mc1_10_high: q_latch is at 0.000 V"),
])
def test_divider_that_never_reached_its_state_fails(tmp_path, figure, name, message):
    done = run(place(tmp_path, **{figure: name}))
    assert done.returncode != 0
    assert message in done.stderr
    assert "hold_ns" not in done.stdout


def test_settled_levels_of_the_divide_by_3_4_cell():
    # next Q = !(QD & (Q | MC)); with CLK high q_latch keeps the 1 of state 10 only
    assert [measure.div34_levels("low", mode, q, qd)["q_latch"] for mode, q, qd in
            ((1, 1, 0), (1, 1, 1), (1, 0, 1), (1, 0, 0), (0, 1, 1), (0, 0, 1))] == [1, 0, 0, 1, 0, 1]
    assert [measure.div34_levels("high", 1, q, qd)["q_latch"] for q, qd in ((1, 0), (1, 1), (0, 1), (0, 0))] == [1, 0, 0, 0]


# inputs that cannot be judged

@pytest.mark.parametrize("dff, dividers, message", [
    (None, {}, "hold_dff.txt is missing"),
    ("hold_dff_kept.txt", {"div23": None}, "hold_div23.txt is missing"),
    ("hold_dff_kept.txt", {"div23_4": None}, "hold_div23_4.txt is missing"),
    ("hold_dff_kept.txt", {"div34_4": None}, "hold_div34_4.txt is missing"),
    ("hold_dff_truncated.txt", {}, "has 5 columns, not 9"),
    ("hold_dff_kept.txt", {"div23": "hold_div23_garbled.txt"}, "has 6 columns, not 71"),
    ("hold_dff_kept.txt", {"div23_4": "hold_div23_garbled.txt"}, "has 6 columns, not 71"),
    ("hold_dff_kept.txt", {"div34_4": "hold_div23_quiet.txt"}, "has 71 columns, not 99"),
    ("hold_dff_short.txt", {}, "the wave ends"),
    ("hold_dff_kept.txt", {"div23": "hold_div23_short.txt"}, "the wave ends"),
])
def test_unreadable_or_short_waves_fail(tmp_path, dff, dividers, message):
    done = run(place(tmp_path, dff, **dividers))
    assert done.returncode != 0
    assert message in done.stderr
    assert "=" not in done.stdout


@pytest.mark.parametrize("name, wave, count", [
    ("hold_dff_kept.txt", measure.DFF_FILE, 9),
    ("hold_div34_4_quiet.txt", WAVES["div34_4"], 99),
])
def test_text_in_place_of_numbers_fails(tmp_path, name, wave, count):
    lines = (CASES / name).read_text().splitlines()
    lines[4] = " ".join(["Reference"] * count)
    place(tmp_path)
    (tmp_path / wave).write_text("\n".join(lines) + "\n")
    done = run(tmp_path)
    assert done.returncode != 0
    assert "is not a line of numbers" in done.stderr


def test_missing_environment_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment, cwd=ROOT)
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr
