import dataclasses
import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

from rodivo import mc_setup as bench

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "div34_mc.py"
CASES = Path(__file__).resolve().parent / "cases"
KIT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"
EXTRACTED = ROOT / "build" / "extracted" / "rodivo_tspc_div34_4.spice"
TYPICAL = ROOT / "lib" / "rodivo_typ_1p20V_25C.lib"

spec = importlib.util.spec_from_file_location("div34_mc", SCRIPT)
script = importlib.util.module_from_spec(spec)
spec.loader.exec_module(script)
DIVIDER = script.DIVIDER

VDD = 1.2
RAMP = 20e-12 / 0.6
MC_RAMP = 30e-12 / 0.6


def plan(rise=25e-12, fall=60e-12, frequency=1e9, divider=DIVIDER):
    return bench.Plan(divider, frequency, VDD, RAMP, {"rise": MC_RAMP, "fall": MC_RAMP}, {"rise": rise, "fall": fall}, {})


def judge(name, **changes):
    return bench.judge(CASES / name, plan(**changes))


def outcomes(result):
    return tuple(result[case.name] for case in bench.CASES)


def case(name):
    return next(found for found in bench.CASES if found.name == name)


def judge_one(waves, name, offset_shift=0.0):
    edges, period = bench.clock_edges(waves, plan())
    chosen = case(name)
    return bench.judge_case(waves, plan(), chosen, plan().offset(chosen) + offset_shift, edges, period)


def set_after_decision(waves, net, level):
    edges, _ = bench.clock_edges(waves, plan())
    start = edges[DIVIDER.decision_edge] + 0.3e-9
    waves[net] = [level if time >= start else value for time, value in zip(waves["time"], waves[net])]
    return waves


def run(folder, liberty_dir):
    header = folder / "header.spice"
    header.write_text(f".lib {KIT}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n.temp 25\n.param vdd={VDD}\n")
    environment = dict(os.environ, PYTHONPATH=str(ROOT), SIGNOFF_CORNER="tt", SIGNOFF_VDD=str(VDD),
                       SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(EXTRACTED))
    return subprocess.run([sys.executable, str(SCRIPT), "--liberty-dir", str(liberty_dir)],
                          capture_output=True, text=True, env=environment, cwd=ROOT, timeout=600)


# divide-by-3/4 function

def test_divide_by_four_runs_through_all_four_states():
    state, seen = (0, 0), []
    for _ in range(4):
        state = DIVIDER.next_state(state, 1)
        seen.append(state)
    assert seen == [(1, 0), (1, 1), (0, 1), (0, 0)]


def test_divide_by_three_skips_state_00():
    state, seen = (1, 0), []
    for _ in range(3):
        state = DIVIDER.next_state(state, 0)
        seen.append(state)
    assert seen == [(1, 1), (0, 1), (1, 0)]


def test_mc_counts_in_state_01_only():
    for state in ((0, 0), (1, 0), (1, 1)):
        assert DIVIDER.next_state(state, 0) == DIVIDER.next_state(state, 1)
    assert (DIVIDER.next_state((0, 1), 1), DIVIDER.next_state((0, 1), 0)) == ((0, 0), (1, 0))


def test_both_modes_stand_in_01_ahead_of_the_decision_edge():
    assert DIVIDER.state_after(DIVIDER.decision_edge, 0) == DIVIDER.state_after(DIVIDER.decision_edge, 1) == (0, 1)
    plan().check()


@pytest.mark.parametrize("edge, message", [
    (14, "rise_at_setup: the cell is in state 11, not 01"),
    (16, "rise_at_setup: the cell is in state 10, not 01"),
    (12, "fall_at_setup: the cell is in state 00, not 01"),
])
def test_decision_edge_outside_state_01_is_refused(edge, message):
    with pytest.raises(bench.BenchError, match=message):
        plan(divider=dataclasses.replace(DIVIDER, decision_edge=edge)).check()


def test_deck_loads_cko_and_starts_in_00():
    text = bench.deck(plan(), plan().placed(), "header.spice", "cells.spice")
    assert ("Xfall_late clk mc_fall_late q_fall_late qn_fall_late qd_fall_late cko_fall_late vdd vss "
            "rodivo_tspc_div34_4") in text
    assert "Ccko_fall_late cko_fall_late 0 2f" in text
    assert ".ic v(xfall_late.q_raw)=0 v(xfall_late.qdn_raw)={vdd}" in text
    assert ".tran 5p 1.645000e-08" in text


# measure on synthetic waves

def test_clean_wave_changes_mode_at_the_setup_only():
    result = judge("div34_mc_wave.txt")
    assert outcomes(result) == (1, 0, 1, 0)
    assert result["clock_period_ps"] == pytest.approx(1000, abs=0.01)
    assert (result["rise_setup_ps"], result["fall_setup_ps"]) == pytest.approx((25, 60))


def test_missed_and_late_changes_are_read_case_by_case():
    assert outcomes(judge("div34_mc_missed.txt")) == (0, 1, 0, 1)


def test_copy_dividing_in_the_wrong_mode_fails_at_the_first_edge_that_differs():
    # a copy that divides by 3 in place of 4 also stands in 01 after 15 edges
    with pytest.raises(bench.BenchError, match=r"fall_at_setup: the cell does not reach state 01 .*after CLK edge 3 .*00 expected"):
        judge("div34_mc_no_state_01.txt")


@pytest.mark.parametrize("name, level, result", [
    ("fall_at_setup", 0.801, 1),
    ("fall_at_setup", 0.799, None),
    ("rise_at_setup", 0.199, 1),
    ("rise_at_setup", 0.201, None),
    ("rise_late", 0.801, 0),
    ("fall_late", 0.199, 0),
])
def test_q_thresholds_after_the_decision_edge(name, level, result):
    waves = set_after_decision(bench.read_waves(CASES / "div34_mc_wave.txt"), f"q_{name}", level * VDD)
    if result is None:
        with pytest.raises(bench.BenchError, match=f"{name}: .* neither 10 nor 00"):
            judge_one(waves, name)
    else:
        assert judge_one(waves, name) == result


@pytest.mark.parametrize("shift", [0.4e-12, -0.4e-12])
def test_mc_0p4_ps_off_its_place_is_kept(shift):
    assert judge_one(bench.read_waves(CASES / "div34_mc_wave.txt"), "fall_late", shift) == 0


@pytest.mark.parametrize("shift, expected", [(0.6e-12, "42.60"), (-0.6e-12, "41.40")])
def test_mc_0p6_ps_off_its_place_fails(shift, expected):
    with pytest.raises(bench.BenchError, match=f"fall_late: MC crosses 42.00 ps before the decision edge, not {expected} ps"):
        judge_one(bench.read_waves(CASES / "div34_mc_wave.txt"), "fall_late", shift)


@pytest.mark.parametrize("frequency, passes", [(1.0099e9, True), (1.0101e9, False), (0.9901e9, True), (0.9899e9, False)])
def test_clock_period_tolerance(frequency, passes):
    if passes:
        assert outcomes(judge("div34_mc_wave.txt", frequency=frequency)) == (1, 0, 1, 0)
    else:
        with pytest.raises(bench.BenchError, match="CLK runs at"):
            judge("div34_mc_wave.txt", frequency=frequency)


def test_wave_of_the_divide_by_2_3_bench_fails():
    with pytest.raises(bench.BenchError, match="CLK has 9 rising edges, the decision edge is number 16"):
        bench.judge(CASES / "div23_mc_wave.txt", dataclasses.replace(plan(), vdd=1.08))


# files that cannot be judged

def test_missing_wave_file_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="missing"):
        bench.judge(tmp_path / DIVIDER.wave_file, plan())


@pytest.mark.parametrize("name, message", [
    ("div34_mc_garbled.txt", "div34_mc_garbled.txt:42 is not a line of numbers"),
    ("div34_mc_truncated.txt", "ends at 16.017 ns, before 16.350 ns"),
    ("div23_empty.txt", "does not name the columns"),
])
def test_unreadable_wave_files_fail(name, message):
    with pytest.raises(bench.BenchError, match=message):
        judge(name)


# limit search

@pytest.mark.parametrize("changed, bracket", [
    ([0, 1, 1, 1], (10, 20)),
    ([0, 0, 1, 1], (20, 30)),
    ([0, 0, 0, 1], (30, 40)),
])
def test_search_keeps_the_least_offset_that_changes(changed, bracket):
    assert bench.next_bracket([10, 20, 30, 40], changed) == bracket


@pytest.mark.parametrize("offsets, changed, message", [
    ([10, 20, 30, 40], [0, 1, 0, 1], "not at earlier ones"),
    ([10, 20, 30, 40], [0, 0, 0, 0], "40.00 ps .* misses the mode change"),
    ([10, 20, 30, 40], [1, 1, 1, 1], "10.00 ps .* still changes the mode"),
    ([40, 30, 20, 10], [1, 1, 0, 0], "do not increase"),
    ([10, 20, 20, 40], [0, 0, 1, 1], "do not increase"),
])
def test_search_refuses_outcomes_it_cannot_bracket(offsets, changed, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.next_bracket([offset * 1e-12 for offset in offsets], changed)


def test_search_reads_a_half_switched_q_as_no_change():
    waves = bench.read_waves(CASES / "div34_mc_wave.txt")
    assert bench.search_outcomes(waves, plan(), plan().placed()) == [1, 0, 1, 0]
    set_after_decision(waves, "q_fall_at_setup", 0.5 * VDD)
    assert bench.search_outcomes(waves, plan(), plan().placed()) == [1, 0, 0, 0]


def test_search_fails_on_a_half_switched_qd():
    waves = set_after_decision(bench.read_waves(CASES / "div34_mc_wave.txt"), "qd_rise_late", 0.5 * VDD)
    with pytest.raises(bench.BenchError, match="rise_late: QD is 0.600 V after the decision edge"):
        bench.search_outcomes(waves, plan(), plan().placed())


# liberty lookup

def test_liberty_entry_at_the_first_grid_point():
    found = bench.plan_from_liberty(DIVIDER, CASES / "div34_mc.lib", VDD)
    assert found.setups == pytest.approx({"rise": 25e-12, "fall": 60e-12})
    assert found.slews == pytest.approx({"clock": 20e-12, "rise": 30e-12, "fall": 30e-12})
    assert found.mc_ramps["fall"] == pytest.approx(MC_RAMP)


@pytest.mark.parametrize("name, error, message", [
    ("nothing.lib", "LibertyError", "missing"),
    ("div34_mc_garbled.lib", "LibertyError", "not a list of numbers: 0.0x25"),
    ("div23_mc.lib", "LibertyError", "0 groups cell rodivo_tspc_div34_4"),
])
def test_unusable_liberty_fails(name, error, message):
    with pytest.raises((bench.BenchError, bench.liberty.LibertyError), match=message) as caught:
        bench.plan_from_liberty(DIVIDER, CASES / name, VDD)
    assert type(caught.value).__name__ == error


def test_decreasing_mc_slew_index_fails(tmp_path):
    text = (CASES / "div34_mc.lib").read_text().replace('index_2 ("0.03, 0.09, 0.3")', 'index_2 ("0.3, 0.09, 0.03")')
    (tmp_path / "other.lib").write_text(text)
    with pytest.raises(bench.BenchError, match="not increasing"):
        bench.plan_from_liberty(DIVIDER, tmp_path / "other.lib", VDD)


# command

def test_liberty_without_the_cell_fails_the_command(tmp_path):
    liberty_dir = tmp_path / "lib"
    liberty_dir.mkdir()
    (liberty_dir / "rodivo_typ_1p20V_25C.lib").write_bytes((CASES / "div23_mc.lib").read_bytes())
    done = run(tmp_path, liberty_dir)
    assert done.returncode != 0
    assert "div34_mc: library div23_mc_test: 0 groups cell rodivo_tspc_div34_4" in done.stderr
    assert done.stdout == ""


# second method

@pytest.mark.parametrize("edge, low, high", [("rise", -20e-12, 30e-12), ("fall", 30e-12, 130e-12)])
def test_liberty_setup_against_a_search_of_the_mode_change(tmp_path, edge, low, high):
    # three rounds of five copies close a bracket to a 64th of its width at tt
    for path in (EXTRACTED, TYPICAL):
        if not path.is_file():
            pytest.fail(f"{path} is missing: run make extracted and make views first")
    plan_tt = bench.plan_from_liberty(DIVIDER, TYPICAL, VDD)
    header = tmp_path / "header.spice"
    header.write_text(f".lib {KIT}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n.temp 25\n.param vdd={VDD}\n")
    missed, changed = bench.search_limit(plan_tt, edge, low, high, tmp_path, header, EXTRACTED, copies=5, rounds=3)
    setup = plan_tt.setups[edge]
    assert missed < setup, f"MC {setup * 1e12:.2f} ps ahead misses; the mode changes from {changed * 1e12:.2f} ps"
    assert changed > setup - bench.LATE_SHARE * abs(setup) - (high - low) / 64
