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
PATTERN = [3] * 4 + [2] * 4


def waveform(lengths, modes=None, fin=FIN, tail=3, points_per_period=20):
    """Time, CLK, Q and MC of a cell whose output cycles last `lengths` clock cycles.

    modes gives the length that MC asks for in each cycle and defaults to lengths.
    """
    modes = modes or lengths
    period = 1 / fin
    ramp = period / 10
    launches = [1]
    for length in lengths:
        launches.append(launches[-1] + length)
    stop = launches[-1] + tail

    def step(time, start, rising):
        share = min(max((time - start) / ramp, 0), 1)
        return share if rising else 1 - share

    def clock(time):
        phase = (time / period) % 1
        if phase < 0.1:
            return VDD * (1 - phase / 0.1)
        if phase < 0.5:
            return 0.0
        return VDD * min((phase - 0.5) / 0.1, 1)

    rows = []
    for index in range(stop * points_per_period + 1):
        time = index * period / points_per_period
        output = 0.0
        for launch in launches:
            start = (launch + 0.8) * period
            if start <= time < start + period:
                output = step(time, start, True)
            elif start + period <= time < start + period + ramp:
                output = step(time, start + period, False)
        mode = 0.0
        for launch, wanted in zip(launches, modes + modes[-1:]):
            if time >= (launch + 1.1) * period:
                mode = float(wanted == 3)
        rows.append((time, clock(time), VDD * output, VDD * mode))
    return rows


def write(path, rows):
    path.write_text("".join(f" {time:.8e}  {clk:.6e}  {q:.6e}  {mc:.6e}\n" for time, clk, q, mc in rows))
    return path


def pattern(cycles):
    return [PATTERN[index % len(PATTERN)] for index in range(cycles)]


def run(folder, fin=FIN):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_FIN=repr(fin))
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment, cwd=ROOT)


def judge(tmp_path, lengths, modes=None, fin=FIN):
    path = write(tmp_path / miscount.WAVE_FILE, waveform(lengths, modes))
    return miscount.judge(path, fin)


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
    fin_measured, count = judge(tmp_path, pattern(48))
    assert count == 0
    assert fin_measured == pytest.approx(FIN, rel=1e-3)


def test_one_cycle_short_gives_one(tmp_path):
    modes = pattern(48)
    lengths = list(modes)
    lengths[17] = 2
    assert modes[17] == 3
    assert judge(tmp_path, lengths, modes)[1] == 1


def test_single_wrong_cycle_at_a_mode_change_gives_one(tmp_path):
    modes = pattern(48)
    lengths = list(modes)
    lengths[20] = 3
    assert modes[19:21] == [3, 2]
    assert judge(tmp_path, lengths, modes)[1] == 1


@pytest.mark.parametrize("first, second", [(2, 3), (3, 2)])
def test_errors_of_both_signs_add_up(tmp_path, first, second):
    modes = pattern(48)
    lengths = list(modes)
    wrong = [index for index in range(8, 48) if modes[index] != first][0]
    lengths[wrong] = first
    later = [index for index in range(wrong + 3, 48) if modes[index] != second][0]
    lengths[later] = second
    assert judge(tmp_path, lengths, modes)[1] == 2


@pytest.mark.parametrize("errors", [[4, 2, 2], [2, 2, 4]])
def test_unequal_errors_in_either_order(tmp_path, errors):
    modes = pattern(48)
    lengths = list(modes)
    places = [index for index in range(8, 48) if modes[index] == 3][: len(errors)]
    for place, length in zip(places, errors):
        lengths[place] = length
    assert judge(tmp_path, lengths, modes)[1] == 3


def test_output_that_stops_counts(tmp_path):
    rows = waveform(pattern(48), tail=12)
    assert miscount.judge(write(tmp_path / miscount.WAVE_FILE, rows), FIN)[1] == 1


# clock frequency

def test_prints_both_figures(tmp_path):
    write(tmp_path / miscount.WAVE_FILE, waveform(pattern(48)))
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "miscount = 0" in done.stdout
    assert "fin_measured = 3.52e+09" in done.stdout


@pytest.mark.parametrize("fin, passes", [(FIN * 1.005, True), (FIN * 1.015, False), (FIN * 2, False)])
def test_clock_must_match_fin(tmp_path, fin, passes):
    write(tmp_path / miscount.WAVE_FILE, waveform(pattern(48)))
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
        judge(tmp_path, pattern(20))


def test_output_that_never_toggles_fails(tmp_path):
    rows = [(time, clk, 0.0, mc) for time, clk, _, mc in waveform(pattern(48))]
    with pytest.raises(miscount.BenchError, match="never toggles"):
        miscount.judge(write(tmp_path / miscount.WAVE_FILE, rows), FIN)


def test_output_stuck_in_the_middle_fails(tmp_path):
    rows = [(time, clk, VDD / 2, mc) for time, clk, _, mc in waveform(pattern(48))]
    with pytest.raises(miscount.BenchError, match="never toggles"):
        miscount.judge(write(tmp_path / miscount.WAVE_FILE, rows), FIN)


def test_mode_that_never_switches_fails(tmp_path):
    with pytest.raises(miscount.BenchError, match="MC did not switch"):
        judge(tmp_path, [3] * 48)
