import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import clock_transition  # noqa: E402
from rodivo.waves import BenchError  # noqa: E402

SCRIPT = ROOT / "benches" / "clock_transition.py"
CASES = Path(__file__).resolve().parent / "cases"
FIN = 3.52e9
PERIOD = 1 / FIN
VDD = 1.08


def clock(periods=30, rise=30e-12, fall=40e-12, rises=None, falls=None, shifts=None, top=VDD):
    """Corners of a trapezoid clock, rising at k + 0.5 periods and falling at k + 1, with full-swing ramps
    of `rise` and `fall` seconds, or those of `rises` and `falls` for the edges that they index.
    `shifts` moves the falling edges that it indexes by so many seconds."""
    rises, falls, shifts = rises or {}, falls or {}, shifts or {}
    rows = [(0.0, 0.0)]
    for index in range(periods):
        middle, width = (index + 0.5) * PERIOD, rises.get(index, rise)
        rows += [(middle - width / 2, 0.0), (middle + width / 2, top)]
        middle, width = (index + 1) * PERIOD + shifts.get(index, 0.0), falls.get(index, fall)
        rows += [(middle - width / 2, top), (middle + width / 2, 0.0)]
    rows.append((periods * PERIOD + PERIOD / 4, 0.0))
    return [time for time, _ in rows], [value for _, value in rows]


def write(path, times, values, extra=0):
    rows = [f" {time:.10e}  {value:.6e}" + "  0.0" * extra for time, value in zip(times, values)]
    path.write_text("".join(row + "\n" for row in rows))
    return path


def run(folder, *arguments, environment=None):
    environment = environment or dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_FIN=repr(FIN), SIGNOFF_VDD=repr(VDD))
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True,
                          env=environment | {"PYTHONPATH": str(ROOT)}, cwd=ROOT)


def test_hand_value_of_a_ramp():
    # a 30 ps ramp from 0 to VDD passes 20% and 80% 18 ps apart, a 40 ps one 24 ps apart
    worst = clock_transition.worst_transitions(*clock(), VDD, FIN)
    assert worst["rise"] == pytest.approx(18e-12, rel=1e-6)
    assert worst["fall"] == pytest.approx(24e-12, rel=1e-6)


def test_prints_every_figure(tmp_path):
    write(tmp_path / "wave.txt", *clock(), extra=3)
    done = run(tmp_path, "wave.txt", "5")
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["clk_rise_ps = 18", "clk_fall_ps = 24", "clk_transition_ps = 24"]


@pytest.mark.parametrize("rise, fall, worst", [(50e-12, 40e-12, 30e-12), (30e-12, 45e-12, 27e-12)])
def test_worse_sense_is_the_transition(tmp_path, rise, fall, worst):
    write(tmp_path / "wave.txt", *clock(rise=rise, fall=fall))
    done = run(tmp_path, "wave.txt", "2")
    assert done.returncode == 0, done.stderr
    assert f"clk_transition_ps = {worst * 1e12:.4g}" in done.stdout


@pytest.mark.parametrize("slow", [6, 25])
def test_slowest_edge_is_kept_early_or_late(slow):
    worst = clock_transition.worst_transitions(*clock(rises={slow: 50e-12}, falls={31 - slow: 60e-12}), VDD, FIN)
    assert worst["rise"] == pytest.approx(30e-12, rel=1e-6)
    assert worst["fall"] == pytest.approx(36e-12, rel=1e-6)


@pytest.mark.parametrize("shift, counted", [(1e-12, True), (-1e-12, False)])
def test_settling_periods_are_left_out(shift, counted):
    # falling edge 3 crosses VDD/2 at 4 periods, where the judged edges begin
    worst = clock_transition.worst_transitions(*clock(falls={3: 60e-12}, shifts={3: shift}), VDD, FIN)
    assert worst["fall"] == pytest.approx(36e-12 if counted else 24e-12, rel=1e-6)


@pytest.mark.parametrize("shift, counted", [(-1e-12, True), (1e-12, False)])
def test_last_period_is_left_out(shift, counted):
    # the run ends a quarter period after falling edge 29, so falling edge 28 crosses VDD/2 a quarter
    # period before the judged edges end; it is moved there
    worst = clock_transition.worst_transitions(*clock(falls={28: 60e-12}, shifts={28: PERIOD / 4 + shift}), VDD, FIN)
    assert worst["fall"] == pytest.approx(36e-12 if counted else 24e-12, rel=1e-6)


@pytest.mark.parametrize("periods, passes", [(15, True), (14, False)])
def test_least_edges(periods, passes):
    # the judged edges run from 4 periods to one period before the end
    times, values = clock(periods=periods)
    if passes:
        clock_transition.worst_transitions(times, values, VDD, FIN)
    else:
        with pytest.raises(BenchError, match="at least 10"):
            clock_transition.worst_transitions(times, values, VDD, FIN)


def test_edge_short_of_80_percent_fails():
    times, values = clock()
    values = [min(value, 0.75 * VDD) if 10 * PERIOD < time < 11 * PERIOD else value
              for time, value in zip(times, values)]
    with pytest.raises(BenchError, match="does not pass 20% and 80%"):
        clock_transition.worst_transitions(times, values, VDD, FIN)


def test_clock_that_never_moves_fails():
    times, _ = clock()
    with pytest.raises(BenchError, match="0 rise edges"):
        clock_transition.worst_transitions(times, [0.0] * len(times), VDD, FIN)


def test_missing_file_fails(tmp_path):
    done = run(tmp_path, "wave.txt", "2")
    assert done.returncode != 0
    assert "missing" in done.stderr
    assert not done.stdout


@pytest.mark.parametrize("name, columns", [("div34_garbled.txt", "5"), ("div23_empty.txt", "2"),
                                           ("div23_three_columns.txt", "2")])
def test_unreadable_files_fail(tmp_path, name, columns):
    (tmp_path / "wave.txt").write_bytes((CASES / name).read_bytes())
    done = run(tmp_path, "wave.txt", columns)
    assert done.returncode != 0
    assert done.stderr.strip()
    assert not done.stdout


def test_one_column_fails(tmp_path):
    write(tmp_path / "wave.txt", *clock())
    done = run(tmp_path, "wave.txt", "1")
    assert done.returncode != 0
    assert not done.stdout


def test_missing_environment_fails(tmp_path):
    write(tmp_path / "wave.txt", *clock())
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_VDD"}
    environment |= {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_FIN": repr(FIN)}
    done = run(tmp_path, "wave.txt", "2", environment=environment)
    assert done.returncode != 0
    assert "SIGNOFF_VDD" in done.stderr
