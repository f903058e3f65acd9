import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

from rodivo import mc_setup as bench

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "div23_mc.py"
CASES = Path(__file__).resolve().parent / "cases"
KIT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"
EXTRACTED = ROOT / "build" / "extracted" / "rodivo_tspc_div23_1.spice"

sys.path.insert(0, str(ROOT))
spec = importlib.util.spec_from_file_location("div23_mc", SCRIPT)
script = importlib.util.module_from_spec(spec)
spec.loader.exec_module(script)
DIVIDER = script.DIVIDER

VDD = 1.08
RAMP = 20e-12 / 0.6


def plan(rise=-9e-12, fall=70e-12, frequency=1e9):
    return bench.Plan(DIVIDER, frequency, VDD, RAMP, {"rise": RAMP, "fall": RAMP}, {"rise": rise, "fall": fall}, {})


def judge(name):
    return bench.judge(CASES / name, plan())


def run(folder, corner="ss", liberty_dir=None, netlist=None, header=None):
    environment = dict(os.environ, PYTHONPATH=str(ROOT), SIGNOFF_CORNER=corner, SIGNOFF_VDD=str(VDD),
                       SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(header or folder / "header.spice"),
                       SIGNOFF_NETLIST=str(netlist or folder / "cells.spice"))
    command = [sys.executable, str(SCRIPT)]
    if liberty_dir is not None:
        command += ["--liberty-dir", str(liberty_dir)]
    return subprocess.run(command, capture_output=True, text=True, env=environment, cwd=ROOT, timeout=600)


def ss_header(folder):
    models = KIT / "libs.tech" / "ngspice" / "models"
    header = folder / "header.spice"
    header.write_text(f".lib {models}/cornerMOSlv.lib mos_ss\n.temp 125\n.param vdd={VDD}\n")
    return header


def figures(output):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in output.splitlines())}


# measure on synthetic waves

def test_clean_wave_changes_mode_at_the_setup_only():
    result = judge("div23_mc_wave.txt")
    assert (result["rise_at_setup"], result["rise_late"], result["fall_at_setup"], result["fall_late"]) == (1, 0, 1, 0)
    assert result["clock_period_ps"] == pytest.approx(1000, abs=0.01)
    assert (result["rise_setup_ps"], result["fall_setup_ps"]) == pytest.approx((-9, 70))


def test_every_case_is_read_on_its_own():
    result = judge("div23_mc_swapped.txt")
    assert (result["rise_at_setup"], result["rise_late"], result["fall_at_setup"], result["fall_late"]) == (0, 1, 0, 1)


def test_q_just_above_the_high_threshold_counts():
    assert judge("div23_mc_q_high_inside.txt")["rise_late"] == 0


def test_q_just_below_the_high_threshold_fails():
    with pytest.raises(bench.BenchError, match="rise_late.*neither 10 nor 00"):
        judge("div23_mc_q_high_past.txt")


def test_q_just_below_the_low_threshold_counts():
    assert judge("div23_mc_q_low_inside.txt")["rise_at_setup"] == 1


def test_q_just_above_the_low_threshold_fails():
    with pytest.raises(bench.BenchError, match="rise_at_setup.*neither 10 nor 00"):
        judge("div23_mc_q_low_past.txt")


def test_cell_that_never_reaches_state_01_fails():
    with pytest.raises(bench.BenchError, match="fall_at_setup: the cell does not reach state 01"):
        judge("div23_mc_no_state_01.txt")


def test_clock_off_by_0p9_percent_is_kept():
    assert judge("div23_mc_clock_inside.txt")["clock_period_ps"] == pytest.approx(1000 / 1.009, abs=0.01)


def test_clock_off_by_1p5_percent_fails():
    with pytest.raises(bench.BenchError, match="not at 1e\\+09 Hz"):
        judge("div23_mc_clock_past.txt")


def test_mc_0p4_ps_off_its_place_is_kept():
    assert judge("div23_mc_mc_inside.txt")["fall_late"] == 0


def test_mc_0p6_ps_off_its_place_fails():
    with pytest.raises(bench.BenchError, match="fall_late: MC crosses 48.40 ps before the decision edge, not 49.00 ps"):
        judge("div23_mc_mc_past.txt")


@pytest.mark.parametrize("top, passes", [(1.019, True), (1.021, False), (0.981, True), (0.979, False)])
def test_clock_swing(top, passes):
    waves = bench.read_waves(CASES / "div23_mc_wave.txt")
    waves["clk"] = [value * top for value in waves["clk"]]
    if passes:
        assert len(bench.clock_edges(waves, plan())[0]) > DIVIDER.decision_edge
    else:
        with pytest.raises(bench.BenchError, match="not rail to rail"):
            bench.clock_edges(waves, plan())


# files that cannot be judged

def test_missing_wave_file_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="missing"):
        bench.judge(tmp_path / DIVIDER.wave_file, plan())


@pytest.mark.parametrize("name, message", [
    ("div23_mc_garbled.txt", "not a line of numbers"),
    ("div23_mc_truncated.txt", "ends at"),
    ("div23_garbled.txt", "does not name the columns"),
    ("div23_empty.txt", "does not name the columns"),
])
def test_unreadable_wave_files_fail(name, message):
    with pytest.raises(bench.BenchError, match=message):
        judge(name)


# plan

def test_late_mc_is_later_for_both_signs_of_setup():
    for setup in (-9e-12, 70e-12):
        edges = plan(rise=setup, fall=setup)
        for edge in ("rise", "fall"):
            at_setup, late = (edges.offset(bench.Case("x", edge, late)) for late in (False, True))
            assert at_setup == pytest.approx(setup)
            assert late == pytest.approx(setup - 0.3 * abs(setup))
            assert late < at_setup


def test_setup_outside_the_low_half_period_is_refused():
    # the low half period less half of each ramp leaves 466.7 ps
    plan(fall=466e-12).check()
    with pytest.raises(bench.BenchError, match="fall_at_setup: MC starts"):
        plan(fall=467.5e-12).check()


# liberty lookup

def test_liberty_entry_at_the_first_grid_point():
    found = bench.plan_from_liberty(DIVIDER, CASES / "div23_mc.lib", VDD)
    assert found.setups["rise"] == pytest.approx(-9e-12)
    assert found.setups["fall"] == pytest.approx(70e-12)
    assert found.slews == pytest.approx({"clock": 20e-12, "rise": 30e-12, "fall": 30e-12})
    assert found.clock_ramp == pytest.approx(20e-12 / 0.6)
    assert found.mc_ramps["rise"] == pytest.approx(30e-12 / 0.6)


@pytest.mark.parametrize("name, error, message", [
    ("nothing.lib", "LibertyError", "missing"),
    ("div23_mc_no_fall.lib", "LibertyError", "fall_constraint"),
    ("div23_mc_garbled.lib", "LibertyError", "expected ';'"),
    ("div23_mc_swapped_axes.lib", "BenchError", "not indexed by CLK slew, then MC slew"),
])
def test_unusable_liberty_fails(name, error, message):
    with pytest.raises((bench.BenchError, bench.liberty.LibertyError), match=message) as caught:
        bench.plan_from_liberty(DIVIDER, CASES / name, VDD)
    assert type(caught.value).__name__ == error


def test_liberty_without_the_setup_group_fails(tmp_path):
    text = (CASES / "div23_mc.lib").read_text().replace("setup_rising", "setup_falling")
    (tmp_path / "other.lib").write_text(text)
    with pytest.raises(bench.BenchError, match="0 setup_rising groups"):
        bench.plan_from_liberty(DIVIDER, tmp_path / "other.lib", VDD)


def test_constraints_on_different_clock_slews_fail(tmp_path):
    text = (CASES / "div23_mc.lib").read_text()
    text = text.replace('fall_constraint (constraint_3x3) {\n          values ("0.070',
                        'fall_constraint (constraint_3x3) {\n          index_1 ("0.03, 0.08, 0.25");\n          values ("0.070')
    (tmp_path / "other.lib").write_text(text)
    with pytest.raises(bench.BenchError, match="different CLK slews"):
        bench.plan_from_liberty(DIVIDER, tmp_path / "other.lib", VDD)


# command

def test_missing_liberty_fails_the_command(tmp_path):
    ss_header(tmp_path)
    (tmp_path / "cells.spice").write_text("* no cells\n")
    done = run(tmp_path, liberty_dir=tmp_path)
    assert done.returncode != 0
    assert "rodivo_slow_1p08V_125C.lib is missing" in done.stderr
    assert done.stdout == ""


def test_fast_corner_reads_the_fast_liberty(tmp_path):
    ss_header(tmp_path)
    (tmp_path / "cells.spice").write_text("* no cells\n")
    done = run(tmp_path, corner="ff", liberty_dir=tmp_path)
    assert done.returncode != 0
    assert "rodivo_fast_1p32V_m40C.lib is missing" in done.stderr
    assert done.stdout == ""


def test_unknown_corner_fails_the_command(tmp_path):
    done = run(tmp_path, corner="fs", liberty_dir=CASES)
    assert done.returncode != 0
    assert "no corner 'fs'" in done.stderr


def test_missing_environment_fails_the_command():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                          env=dict(environment, PYTHONPATH=str(ROOT)), cwd=ROOT)
    assert done.returncode != 0
    assert "SIGNOFF_CORNER is not set" in done.stderr


def test_failed_ngspice_run_fails_the_command(tmp_path):
    liberty_dir = tmp_path / "lib"
    liberty_dir.mkdir()
    (liberty_dir / "rodivo_slow_1p08V_125C.lib").write_bytes((CASES / "div23_mc.lib").read_bytes())
    ss_header(tmp_path)
    (tmp_path / "cells.spice").write_text("* no cells\n")
    done = run(tmp_path, liberty_dir=liberty_dir)
    assert done.returncode != 0
    assert "ngspice failed" in done.stderr
    assert not (tmp_path / DIVIDER.wave_file).exists()


def test_setups_taken_on_the_wrong_edges_are_caught(tmp_path):
    # the test library's rise and fall setups are exchanged, as a Liberty writer that mixed up the edges would
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} is missing: run make extracted first")
    liberty_dir = tmp_path / "lib"
    liberty_dir.mkdir()
    text = (CASES / "div23_mc.lib").read_text()
    rise, fall = '"-0.009, -0.004, 0.012"', '"0.070, 0.081, 0.112"'
    text = text.replace(rise, "RISE").replace(fall, rise).replace("RISE", fall)
    (liberty_dir / "rodivo_slow_1p08V_125C.lib").write_text(text)
    done = run(tmp_path, liberty_dir=liberty_dir, header=ss_header(tmp_path), netlist=EXTRACTED)
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)
    assert result["rise_setup_ps"] == pytest.approx(70)
    assert result["fall_setup_ps"] == pytest.approx(-9)
    assert (result["rise_late"], result["fall_at_setup"]) == (1, 0)
