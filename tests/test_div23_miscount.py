import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "div23_miscount.py"
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("div23_miscount", SCRIPT)
miscount = importlib.util.module_from_spec(spec)
spec.loader.exec_module(miscount)

FIN = 3.52e9
VDD = 1.08


def waveform(cycles, errors=None, fin=FIN, delay=0.3, tail=3, switching=True, points_per_period=20):
    """Time, CLK, Q and MC of an ideal cell, with the output cycles in `errors` forced to other lengths.

    MC follows the bench (high for 12 clock cycles, low for 8, moving 0.3 periods after a
    rising edge) and Q follows its launching edge by `delay` periods. Returns the rows and
    the lengths that MC asked for.
    """
    errors = errors or {}
    period = 1 / fin
    ramp = period / 10

    def mode(time):
        phase = time / period - 4.8
        return not switching or (phase >= 0 and phase % 20 < 12)

    launches, wanted = [1], []
    for index in range(cycles):
        launch = launches[-1]
        wanted.append(3 if mode((launch + 2.3) * period) else 2)
        launches.append(launch + errors.get(index, wanted[-1]))
    stop = launches[-1] + tail

    def clock(time):
        phase = (time / period) % 1
        if phase < 0.1:
            return VDD * (1 - phase / 0.1)
        if phase < 0.5:
            return 0.0
        return VDD * min((phase - 0.5) / 0.1, 1)

    def output(time):
        for launch in launches:
            start = (launch + 0.5 + delay) * period
            if start <= time < start + period:
                return min((time - start) / ramp, 1)
            if start + period <= time < start + period + ramp:
                return 1 - (time - start - period) / ramp
        return 0.0

    rows = []
    for index in range(stop * points_per_period + 1):
        time = index * period / points_per_period
        rows.append((time, clock(time), VDD * output(time), VDD * float(mode(time))))
    return rows, wanted


def write(path, rows):
    path.write_text("".join(f" {time:.8e}  {clk:.6e}  {q:.6e}  {mc:.6e}\n" for time, clk, q, mc in rows))
    return path


def run(folder, fin=FIN):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_FIN=repr(fin))
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment, cwd=ROOT)


def judge(tmp_path, cycles=48, **settings):
    rows, wanted = waveform(cycles, **settings)
    return miscount.judge(write(tmp_path / miscount.WAVE_FILE, rows), FIN)[1]


def places(cycles, length, count, start=8):
    """Cycles after settling where MC asks for `length`, spaced apart."""
    _, wanted = waveform(cycles)
    found = []
    for index in range(start, cycles - 2):
        if wanted[index] == length and (not found or index > found[-1] + 4):
            found.append(index)
    return found[:count]


# expected length

def test_expected_length_reads_mc_before_the_second_edge():
    clock_edges = [float(index) for index in range(10)]
    high_until_four = lambda time: time < 4
    assert miscount.expected_length(clock_edges, 0, high_until_four) == 3
    assert miscount.expected_length(clock_edges, 2, high_until_four) == 3
    assert miscount.expected_length(clock_edges, 3, high_until_four) == 2
    assert miscount.expected_length(clock_edges, 8, high_until_four) is None


def test_hand_count_of_edges():
    # clock edges 0 to 28, MC high while time < 12, output launched at the listed edges
    clock_edges = [float(index) for index in range(29)]
    mode_high = lambda time: time < 12
    launches = [0, 3, 6, 9, 12, 14, 16, 19, 21, 23, 25, 27]
    # by hand: 3 3 3 3 2 2 3 2 2 2 2, where the cycle from edge 16 should last 2
    output_edges = [edge + 0.3 for edge in launches]
    assert miscount.count_miscounts(clock_edges, output_edges, mode_high, settle=0, least=5) == 1


# whole waveforms

def test_correct_sequence_gives_zero(tmp_path):
    rows, wanted = waveform(48)
    assert set(wanted) == {2, 3}
    fin_measured, count = miscount.judge(write(tmp_path / miscount.WAVE_FILE, rows), FIN)
    assert count == 0
    assert fin_measured == pytest.approx(FIN, rel=1e-3)


def test_one_cycle_short_gives_one(tmp_path):
    [place] = places(48, 3, 1)
    assert judge(tmp_path, errors={place: 2}) == 1


def test_single_wrong_cycle_at_a_mode_change_gives_one(tmp_path):
    _, wanted = waveform(48)
    place = [index for index in range(8, 46) if wanted[index - 1] == 3 and wanted[index] == 2][0]
    assert judge(tmp_path, errors={place: 3}) == 1


@pytest.mark.parametrize("first, second", [(2, 3), (3, 2)])
def test_errors_of_both_signs_add_up(tmp_path, first, second):
    [early] = places(48, 5 - first, 1)
    [late] = places(48, 5 - second, 1, start=early + 6)
    errors = {early: first, late: second}
    _, wanted = waveform(48, errors=errors)
    assert all(wanted[index] != length for index, length in errors.items())
    assert judge(tmp_path, errors=errors) == 2


@pytest.mark.parametrize("lengths", [[4, 1, 4], [1, 4, 1]])
def test_unequal_errors_in_either_order(tmp_path, lengths):
    errors = dict(zip(places(48, 3, 3), lengths))
    assert judge(tmp_path, errors=errors) == 3


@pytest.mark.parametrize("delay, lag", [(0.3, 0), (1.3, 1)])
def test_slow_output_is_read_at_the_better_lag(tmp_path, delay, lag):
    [place] = places(48, 3, 1)
    rows, _ = waveform(48, errors={place: 2}, delay=delay)
    assert miscount.judge(write(tmp_path / miscount.WAVE_FILE, rows), FIN)[1] == 1

    times, clock, output, mode = miscount.read_waves(tmp_path / miscount.WAVE_FILE)
    clock_edges = miscount.rising_edges(times, clock, 0.3 * VDD, 0.7 * VDD)
    output_edges = miscount.rising_edges(times, output, 0.3 * VDD, 0.7 * VDD)
    mode_high = lambda time: miscount.level_at(times, mode, time) > VDD / 2
    counts = [miscount.count_miscounts(clock_edges, output_edges, mode_high, other) for other in miscount.LAGS]
    assert counts[lag] == 1
    assert counts[1 - lag] > 1


def test_output_that_stops_counts(tmp_path):
    assert judge(tmp_path, tail=12) == 1


# clock frequency

def test_prints_both_figures(tmp_path):
    write(tmp_path / miscount.WAVE_FILE, waveform(48)[0])
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "miscount = 0" in done.stdout
    assert "fin_measured = 3.52e+09" in done.stdout


@pytest.mark.parametrize("fin, passes", [(FIN * 1.005, True), (FIN * 1.015, False), (FIN * 2, False)])
def test_clock_must_match_fin(tmp_path, fin, passes):
    write(tmp_path / miscount.WAVE_FILE, waveform(48)[0])
    done = run(tmp_path, fin)
    assert (done.returncode == 0) == passes
    if not passes:
        assert "not at fin" in done.stderr


# inputs that cannot be judged

@pytest.mark.parametrize("name", ["div23_empty.txt", "div23_garbled.txt", "div23_three_columns.txt"])
def test_unreadable_files_fail(tmp_path, name):
    (tmp_path / miscount.WAVE_FILE).write_bytes((CASES / name).read_bytes())
    done = run(tmp_path)
    assert done.returncode != 0
    assert done.stderr.strip()
    assert "miscount" not in done.stdout


def test_missing_file_fails(tmp_path):
    done = run(tmp_path)
    assert done.returncode != 0
    assert "missing" in done.stderr


def test_missing_environment_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key not in ("SIGNOFF_DIR", "SIGNOFF_FIN")}
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment, cwd=ROOT)
    assert done.returncode != 0


def test_too_few_cycles_fail(tmp_path):
    with pytest.raises(miscount.BenchError, match="at least"):
        judge(tmp_path, cycles=20)


def test_output_that_never_toggles_fails(tmp_path):
    rows = [(time, clk, 0.0, mc) for time, clk, _, mc in waveform(48)[0]]
    with pytest.raises(miscount.BenchError, match="never toggles"):
        miscount.judge(write(tmp_path / miscount.WAVE_FILE, rows), FIN)


def test_output_stuck_in_the_middle_fails(tmp_path):
    rows = [(time, clk, VDD / 2, mc) for time, clk, _, mc in waveform(48)[0]]
    with pytest.raises(miscount.BenchError, match="never toggles"):
        miscount.judge(write(tmp_path / miscount.WAVE_FILE, rows), FIN)


def test_mode_that_never_switches_fails(tmp_path):
    with pytest.raises(miscount.BenchError, match="MC did not switch"):
        judge(tmp_path, switching=False)
