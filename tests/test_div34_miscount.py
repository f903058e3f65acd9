import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import div34_miscount as miscount  # noqa: E402
from rodivo.waves import BenchError, read_columns  # noqa: E402

SCRIPT = ROOT / "benches" / "div34_miscount.py"
CASES = Path(__file__).resolve().parent / "cases"
FIN = 3.52e9
VDD = 1.08


def mc_high(time):
    """MC of the bench in clock periods: high for 12, low for 8, moving 0.35 periods after a rising edge."""
    phase = time - 4.85
    return phase >= 0 and phase % 20 < 12


def launches(cycles, errors=None, mode=mc_high, first=1):
    """Q's launching edges of a cell that divides as MC asks, with the cycles in `errors` forced to other lengths.

    Clock edge k is at time k + 0.5 periods. Returns the launches and the lengths that MC asked for.
    """
    errors = errors or {}
    found, wanted = [first], []
    for index in range(cycles):
        decision = found[-1] + 3
        wanted.append(4 if mode(decision + 0.25) else 3)
        found.append(found[-1] + errors.get(index, wanted[-1]))
    return found, wanted


def waveform(cycles, errors=None, fin=FIN, delay=0.3, cko_delay=0.4, tail=3, mode=mc_high, points_per_period=20):
    """Time, CLK, Q, CKO and MC of an ideal cell: Q high in 10 and 11, CKO low in 11 and 01."""
    period = 1 / fin
    ramp = 0.1
    edges, wanted = launches(cycles, errors, mode)
    stop = edges[-1] + tail

    def clock(time):
        phase = time % 1
        if phase < 0.1:
            return 1 - phase / 0.1
        if phase < 0.5:
            return 0.0
        return min((phase - 0.5) / 0.1, 1)

    def pulse(time, start, width):
        if start <= time < start + width:
            return min((time - start) / ramp, 1)
        if start + width <= time < start + width + ramp:
            return 1 - (time - start - width) / ramp
        return 0.0

    def output(time):
        return max((pulse(time, edge + 0.5 + delay, 2) for edge in edges), default=0.0)

    def cko(time):
        return 1 - max((pulse(time, edge + 1.5 + cko_delay, 2) for edge in edges), default=0.0)

    rows = []
    for index in range(stop * points_per_period + 1):
        time = index / points_per_period
        rows.append((time * period, VDD * clock(time), VDD * output(time), VDD * cko(time), VDD * float(mode(time))))
    return rows, wanted


def write(path, rows):
    path.write_text("".join(" ".join(f"{value:.8e}" for value in row) + "\n" for row in rows))
    return path


def judge(tmp_path, cycles=48, **settings):
    rows, _ = waveform(cycles, **settings)
    return miscount.judge(miscount.read_waves(write(tmp_path / miscount.WAVE_FILE, rows)), FIN)


def run(folder, fin=FIN):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_FIN=repr(fin), PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment, cwd=ROOT)


def places(cycles, length, count, start=8):
    """Cycles after settling where MC asks for `length`, spaced apart."""
    _, wanted = launches(cycles)
    found = []
    for index in range(start, cycles - 2):
        if wanted[index] == length and (not found or index > found[-1] + 4):
            found.append(index)
    return found[:count]


def count(launched, clock_edges=200, delay=0.3, lag=0, mode=mc_high, **settings):
    """The Q count of edge lists: clock edge k at time k + 0.5, Q `delay` after its launching edge."""
    edges = [index + 0.5 for index in range(clock_edges)]
    outputs = [edge + 0.5 + delay for edge in launched]
    return miscount.count_miscounts(edges, outputs, mode, miscount.DECISIONS["q"], lag, **settings)


# expected length

def test_expected_length_reads_mc_before_the_decision_edge():
    clock_edges = [float(index) for index in range(10)]
    high_until_four = lambda time: time < 4
    assert miscount.expected_length(clock_edges, 0, high_until_four, 3) == 4
    assert miscount.expected_length(clock_edges, 1, high_until_four, 3) == 4
    assert miscount.expected_length(clock_edges, 2, high_until_four, 3) == 3
    assert miscount.expected_length(clock_edges, 4, high_until_four, 0) == 4
    assert miscount.expected_length(clock_edges, 5, high_until_four, 0) == 3
    assert miscount.expected_length(clock_edges, 7, high_until_four, 3) is None
    assert miscount.expected_length(clock_edges, 0, high_until_four, 0) is None


def test_hand_count_of_edges():
    # clock edges 0 to 39, MC high before edge 14. Q is launched at 0 4 8 11 14 17 20 24 27 30 33 36,
    # so the cycles decide at 3 7 11 14 17 20 23 27 30 33 36 and must last 4 4 4 3 3 3 3 3 3 3 3.
    # By hand they last 4 4 3 3 3 3 4 3 3 3 3, so two are wrong.
    mode = lambda time: time < 14
    launched = [0, 4, 8, 11, 14, 17, 20, 24, 27, 30, 33, 36]
    assert count(launched, clock_edges=40, mode=mode, settle=0, least=30, switches=1) == 2


def test_hand_count_of_a_simulated_wave():
    # the first 30 periods of the div34 bench on the schematic at ss at 3.65 GHz, where the cell miscounts.
    # Read by hand: Q rises after clock edges 2 6 10 14 18 21 24 28, 187 to 266 ps late, and CKO after
    # edges 2 5 9 13 17 21 24 27, about 254 ps late. MC is high before edges 5 to 16 and 25 to 29. The Q
    # cycles from 2 to 24 decide at 5 9 13 17 21 24 27 and must last 4 4 4 3 3 3 4, and last 4 4 4 4 3 3 4.
    # The CKO cycles from 2 to 24 must last 3 4 4 4 3 3 3, and last 3 4 4 4 4 3 3.
    # One cycle of each is wrong, the same divide by 3 that the cell stretches to 4.
    times, clock, q, cko, mode = read_columns(CASES / "div34_hand.txt", 5)
    edges = miscount.rising_edges(times, clock, 0.3 * VDD, 0.7 * VDD)
    assert len(edges) == 30
    mode_high = lambda time: miscount.level_at(times, mode, time) > VDD / 2
    for output, launched in ((q, [2, 6, 10, 14, 18, 21, 24, 28]), (cko, [2, 5, 9, 13, 17, 21, 24, 27])):
        output_edges = miscount.rising_edges(times, output, 0.3 * VDD, 0.7 * VDD)
        assert miscount.launching_edges(edges, output_edges) == launched
    assert miscount.least_miscount(edges, miscount.rising_edges(times, q, 0.3 * VDD, 0.7 * VDD), mode_high,
                                   miscount.DECISIONS["q"], settle=0, least=25, switches=3) == 1
    assert miscount.least_miscount(edges, miscount.rising_edges(times, cko, 0.3 * VDD, 0.7 * VDD), mode_high,
                                   miscount.DECISIONS["cko"], settle=0, least=25, switches=3) == 1


# whole waveforms

def test_correct_sequence_gives_zero(tmp_path):
    _, wanted = waveform(48)
    assert set(wanted) == {3, 4}
    figures = judge(tmp_path)
    assert figures["miscount"] == 0
    assert figures["cko_miscount"] == 0
    assert figures["fin_measured"] == pytest.approx(FIN, rel=1e-3)


def test_divide_by_3_read_as_4_gives_one(tmp_path):
    [place] = places(48, 3, 1)
    figures = judge(tmp_path, errors={place: 4})
    assert figures["miscount"] == 1
    assert figures["cko_miscount"] == 1


def test_divide_by_4_read_as_3_gives_one(tmp_path):
    [place] = places(48, 4, 1)
    figures = judge(tmp_path, errors={place: 3})
    assert figures["miscount"] == 1
    assert figures["cko_miscount"] == 1


@pytest.mark.parametrize("lengths", [[5, 2], [2, 5]])
def test_unequal_errors_in_either_order(tmp_path, lengths):
    errors = dict(zip(places(48, 3, 2), lengths))
    assert judge(tmp_path, errors=errors)["miscount"] == 2


@pytest.mark.parametrize("delay, cko_delay", [(0.3, 0.4), (1.3, 0.4), (0.3, 1.4), (0.95, 0.98)])
def test_slow_outputs_are_read_at_their_own_lag(tmp_path, delay, cko_delay):
    [place] = places(48, 4, 1)
    figures = judge(tmp_path, errors={place: 3}, delay=delay, cko_delay=cko_delay)
    assert (figures["miscount"], figures["cko_miscount"]) == (1, 1)


@pytest.mark.parametrize("shift, expected", [(0.45, 0), (-0.45, 0), (0.55, 2), (-0.55, 2)])
def test_a_delay_that_wanders_is_read_within_half_a_period(shift, expected):
    # Q follows its launching edge by 0.98 to 1.06 periods, across the next clock edge, and one
    # output edge moves by `shift` periods from the typical delay
    launched, _ = launches(52)
    edges = [index + 0.5 for index in range(launched[-1] + 3)]
    outputs = [launch + 0.5 + 0.98 + 0.04 * (index % 3) for index, launch in enumerate(launched)]
    outputs[31] += shift
    counts = [miscount.count_miscounts(edges, outputs, mc_high, miscount.DECISIONS["q"], lag) for lag in miscount.LAGS]
    assert min(counts) == expected


@pytest.mark.parametrize("readings, expected", [((3, 1), 1), ((1, 3), 1), (("span", 2), 2), ((2, "modes"), 2)])
def test_better_reading_that_can_be_judged_is_kept(monkeypatch, readings, expected):
    def reading(*arguments, **settings):
        found = readings[arguments[4]]
        if isinstance(found, str):
            raise BenchError(found)
        return found

    monkeypatch.setattr(miscount, "count_miscounts", reading)
    assert miscount.least_miscount([], [], mc_high, 3) == expected


def test_no_reading_that_can_be_judged_fails(monkeypatch):
    def reading(*arguments, **settings):
        raise BenchError(f"lag {arguments[4]}")

    monkeypatch.setattr(miscount, "count_miscounts", reading)
    with pytest.raises(BenchError, match="lag 0"):
        miscount.least_miscount([], [], mc_high, 3)


def test_output_that_stops_fails(tmp_path):
    write(tmp_path / miscount.WAVE_FILE, waveform(48, tail=20)[0])
    done = run(tmp_path)
    assert done.returncode != 0
    assert "stops dividing" in done.stderr
    assert "miscount" not in done.stdout


# limits of the count

def test_tail_just_inside_the_stop_counts_one():
    launched, _ = launches(40)
    tail = miscount.STOPPED
    assert count(launched, clock_edges=launched[-1] + tail + 1) == 1


def test_tail_just_past_the_stop_fails():
    launched, _ = launches(40)
    tail = miscount.STOPPED + 1
    with pytest.raises(BenchError, match="stops dividing"):
        count(launched, clock_edges=launched[-1] + tail + 1)


def test_tail_of_the_expected_length_counts_nothing():
    launched, wanted = launches(40)
    assert count(launched[:-1], clock_edges=launched[-2] + wanted[-1] + 1) == 0


@pytest.mark.parametrize("longer, passes", [(1, True), (0, False)])
def test_least_span(longer, passes):
    launched, _ = launches(40)
    spans = [launch - launched[miscount.SETTLE_CYCLES] for launch in launched]
    end = spans.index(miscount.LEAST_SPAN - 1)
    judged = launched[:end] + [launched[end] + longer]
    if passes:
        assert count(judged, clock_edges=judged[-1] + 4) <= 1
    else:
        with pytest.raises(BenchError, match="span 99 clock cycles"):
            count(judged, clock_edges=judged[-1] + 4)


@pytest.mark.parametrize("changes, passes", [(miscount.LEAST_SWITCHES, True), (miscount.LEAST_SWITCHES - 1, False)])
def test_least_mode_changes(changes, passes):
    # MC changes 0.35 periods after edges 30, 50, 70 and so on, all within the judged span
    moves = [30.85 + 20 * index for index in range(changes)]
    mode = lambda time: sum(move <= time for move in moves) % 2 == 1
    launched, _ = launches(40, mode=mode)
    if passes:
        assert count(launched, clock_edges=launched[-1] + 2, mode=mode) == 0
    else:
        with pytest.raises(BenchError, match=f"MC changes {changes} times"):
            count(launched, clock_edges=launched[-1] + 2, mode=mode)


def test_cell_whose_cycles_fall_in_one_mode_is_counted():
    # a broken cell whose every decision edge falls while MC is high, 20 clock cycles apart
    launched = [5 + 20 * index for index in range(9)]
    assert count(launched, clock_edges=launched[-1] + 3, settle=1) == 7


# clock frequency

def test_prints_every_figure(tmp_path):
    write(tmp_path / miscount.WAVE_FILE, waveform(48)[0])
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["fin_measured = 3.52e+09", "miscount = 0", "cko_miscount = 0"]


@pytest.mark.parametrize("fin, passes", [(FIN * 1.009, True), (FIN * 0.991, True), (FIN * 1.011, False),
                                         (FIN * 0.989, False)])
def test_clock_must_match_fin(tmp_path, fin, passes):
    write(tmp_path / miscount.WAVE_FILE, waveform(48)[0])
    done = run(tmp_path, fin)
    assert (done.returncode == 0) == passes
    if not passes:
        assert "not at fin" in done.stderr


# inputs that cannot be judged

@pytest.mark.parametrize("name", ["div23_empty.txt", "div34_garbled.txt", "div23_three_columns.txt"])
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
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                          env=environment | {"PYTHONPATH": str(ROOT)}, cwd=ROOT)
    assert done.returncode != 0


def test_output_that_never_toggles_fails(tmp_path):
    rows = [(time, clk, 0.0, cko, mc) for time, clk, _, cko, mc in waveform(48)[0]]
    with pytest.raises(BenchError, match="Q: the output never toggles"):
        miscount.judge(miscount.read_waves(write(tmp_path / miscount.WAVE_FILE, rows)), FIN)


def test_cko_stuck_in_the_middle_fails(tmp_path):
    rows = [(time, clk, q, VDD / 2, mc) for time, clk, q, _, mc in waveform(48)[0]]
    with pytest.raises(BenchError, match="CKO: the output never toggles"):
        miscount.judge(miscount.read_waves(write(tmp_path / miscount.WAVE_FILE, rows)), FIN)


def test_mode_that_never_switches_fails(tmp_path):
    with pytest.raises(BenchError, match="MC changes 0 times"):
        judge(tmp_path, mode=lambda time: True)
