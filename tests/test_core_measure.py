import os
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import core_measure  # noqa: E402
from rodivo.waves import BenchError  # noqa: E402

LIBERTY = ROOT / "tests" / "cases" / "core_setup.lib"
VDD = 1.2
STEP = 2e-12


@dataclass
class Core:
    """Ideal waves of a 7/8 core whose every delay is set by hand."""
    fin: float = 3.52e9
    periods: int = 128
    switch: float = 64.5
    back: float = None
    buffer: float = 70e-12
    cko_delay: float = 250e-12
    mc_delay: float = 500e-12
    h_delay: float = 300e-12
    out_delay: float = 400e-12
    ramp: float = 50e-12
    h_ramp: float = 50e-12
    # stage-1 cycles of each core cycle, before and after the switch
    before: tuple = (3, 2, 3)
    after: tuple = (2, 2, 3)
    # core cycle index: its own stage-1 cycles
    odd: dict = field(default_factory=dict)
    # decision index: extra delay of the MC edge it launches, and of the h edge
    mc_late: dict = field(default_factory=dict)
    h_late: dict = field(default_factory=dict)
    # core_out stops after this time
    out_stops: float = None
    switches: bool = True

    @property
    def period(self):
        return 1 / self.fin

    def clock_edges(self):
        return [(index + 0.5) * self.period for index in range(self.periods)]

    def plan(self):
        """Decision edge indices, the length of each stage-1 cycle that follows, and the core cycle starts."""
        lengths, starts, index, core = [], [], 2, 0
        decisions = [index]
        while index < self.periods + 8:
            start_time = (index + 0.5) * self.period
            # the MC flip-flop takes div_sel for the whole core cycle at the CKO edge that starts it
            edge = start_time + self.buffer + self.cko_delay
            divide_by_7 = self.switches and self.switch * self.period <= edge and (
                self.back is None or edge < self.back * self.period)
            pattern = self.odd.get(core, self.after if divide_by_7 else self.before)
            starts.append(index)
            for length in pattern:
                lengths.append(length)
                index += length
                decisions.append(index)
            core += 1
        return decisions, lengths, starts

    def waves(self):
        period = self.period
        inputs = self.clock_edges()
        stage = [edge + self.buffer for edge in inputs]
        decisions, lengths, starts = self.plan()
        at = lambda index: (index + 0.5) * period + self.buffer

        signals = {name: [] for name in ("clk_in", "core_clk", "cko", "mc", "h", "core_out", "div_sel_n")}
        for edge in inputs:
            signals["clk_in"] += [(edge, VDD), (edge + period / 2, 0.0)]
        for edge in stage:
            signals["core_clk"] += [(edge, VDD), (edge + period / 2, 0.0)]
        for number, decision in enumerate(decisions):
            signals["cko"] += [(at(decision - 1) + 150e-12, 0.0), (at(decision) + self.cko_delay, VDD)]
            # MC for the decision after next, h for the one after that
            if number + 1 < len(lengths):
                mode = VDD if lengths[number + 1] == 3 else 0.0
                signals["mc"].append((at(decision) + self.mc_delay + self.mc_late.get(number, 0.0), mode))
            if number + 2 < len(lengths):
                mode = VDD if lengths[number + 2] == 3 else 0.0
                signals["h"].append((at(decision) + self.cko_delay + self.h_delay + self.h_late.get(number, 0.0), mode))
        for start in starts:
            rise = at(start) + self.out_delay
            if self.out_stops is None or rise < self.out_stops:
                signals["core_out"] += [(rise, VDD), (rise + 3 * period, 0.0)]
        if self.switches:
            signals["div_sel_n"].append((self.switch * period, VDD))
            if self.back is not None:
                signals["div_sel_n"].append((self.back * period, 0.0))

        end = self.periods * period
        times = [index * STEP for index in range(int(end / STEP) + 1)]
        columns = [times]
        for name in ("clk_in", "core_clk", "cko", "mc", "h", "core_out", "div_sel_n"):
            ramp = self.h_ramp if name == "h" else self.ramp
            columns.append(self.sample(sorted(signals[name]), times, VDD if name == "cko" else 0.0, ramp))
        return columns

    @staticmethod
    def sample(events, times, level, ramp):
        values, position, start, target = [], 0, level, level
        begin = -1.0
        for time in times:
            while position < len(events) and events[position][0] - ramp / 2 <= time:
                middle, new = events[position]
                start = Core.level(begin, start, target, middle - ramp / 2, ramp)
                begin, target = middle - ramp / 2, new
                position += 1
            values.append(Core.level(begin, start, target, time, ramp))
        return values

    @staticmethod
    def level(begin, start, target, time, ramp):
        if time >= begin + ramp:
            return target
        share = max(0.0, (time - begin) / ramp)
        return start + share * (target - start)

    def write(self, path):
        columns = self.waves()
        path.write_text("\n".join(" ".join(f"{column[row]:.6g}" for column in columns)
                                  for row in range(len(columns[0]))) + "\n")
        return path


def judged(core, tmp_path, fin=None):
    path = core.write(tmp_path / core_measure.WAVE_FILE)
    constraints = core_measure.Constraints(LIBERTY)
    return core_measure.judge(core_measure.read_waves(path), fin or core.fin, VDD, constraints)


def hand_setup(sense, clock, data):
    return core_measure.Constraints(LIBERTY).at("setup_rising", sense, clock, data)


# ratios

def test_exact_ratios_and_hand_margins(tmp_path):
    core = Core()
    figures = judged(core, tmp_path)
    period = core.period
    assert (figures["m8_min"], figures["m8_max"], figures["m7_min"], figures["m7_max"]) == (8, 8, 7, 7)
    assert figures["miscounts"] == 0
    assert figures["fin_measured"] == pytest.approx(core.fin, rel=1e-4)

    # a rising MC follows a divide-by-2 cycle, a falling one a divide-by-3 cycle
    assert figures["mc_rise_margin_ps"] == pytest.approx((2 * period - core.mc_delay) * 1e12, abs=1)
    assert figures["mc_fall_margin_ps"] == pytest.approx((3 * period - core.mc_delay) * 1e12, abs=1)
    assert figures["mc_hold_ps"] == pytest.approx(core.mc_delay * 1e12, abs=1)

    # a falling h with two periods to the next CKO edge is the least, against the setup at 30 ps transitions
    setup = hand_setup("fall", 30e-12, 30e-12)
    assert setup == pytest.approx(63.33e-12, abs=0.01e-12)
    assert figures["h_fall_margin_ps"] == pytest.approx((2 * period - core.h_delay - setup) * 1e12, abs=1)
    assert figures["h_margin_ps"] == figures["h_fall_margin_ps"]
    assert figures["clock_buffer_ps"] == pytest.approx(core.buffer * 1e12, abs=1)


def test_one_cycle_too_long_before_the_switch(tmp_path):
    figures = judged(Core(odd={3: (3, 3, 3)}), tmp_path)
    assert (figures["m8_min"], figures["m8_max"]) == (8, 9)
    assert figures["miscounts"] == 1


def test_one_cycle_too_short_after_the_switch(tmp_path):
    figures = judged(Core(odd={12: (2, 2, 2)}), tmp_path)
    assert (figures["m7_min"], figures["m7_max"]) == (6, 7)
    assert figures["miscounts"] == 1


def test_core_out_that_stops_counts_its_open_cycle(tmp_path):
    core = Core()
    core.out_stops = 115 * core.period
    figures = judged(core, tmp_path)
    assert figures["m7_max"] > 7


def test_ratios_do_not_change_when_div_sel_n_stays(tmp_path):
    with pytest.raises(BenchError, match="div_sel_n never swings"):
        judged(Core(switches=False), tmp_path)


# least margins, in both orders

@pytest.mark.parametrize("late", [8, 20])
def test_least_rising_mc_margin_wherever_it_is(tmp_path, late):
    core = Core()
    decisions, lengths, _ = core.plan()
    # decision `late` launches a rising MC after a divide-by-2 cycle
    rising = [number for number in range(len(lengths) - 1)
              if lengths[number + 1] == 3 and lengths[number] == 2 and number >= 6]
    chosen = min(rising, key=lambda number: abs(number - late))
    core.mc_late = {chosen: 30e-12}
    figures = judged(core, tmp_path)
    assert figures["mc_rise_margin_ps"] == pytest.approx((2 * core.period - core.mc_delay - 30e-12) * 1e12, abs=1)


def falling_h_in_two_periods(core):
    """Decisions after the switch that launch a falling h with two periods to the CKO edge that samples it."""
    decisions, lengths, _ = core.plan()
    settled = core.switch + core_measure.SETTLE_PERIODS + 2
    return [number for number in range(1, len(lengths) - 2)
            if decisions[number] > settled and decisions[number + 2] < core.periods - 2
            and lengths[number] == 2 and lengths[number + 1] == 3 and lengths[number + 2] == 2]


@pytest.mark.parametrize("order", ["early first", "late first"])
def test_least_h_margin_wherever_it_is(tmp_path, order):
    plain = judged(Core(), tmp_path)
    candidates = falling_h_in_two_periods(Core())
    assert len(candidates) >= 2
    first, last = candidates[0], candidates[-1]
    late = {first: 40e-12, last: 10e-12} if order == "early first" else {first: 10e-12, last: 40e-12}
    figures = judged(Core(h_late=late), tmp_path)
    assert figures["h_margin_ps"] == pytest.approx(plain["h_margin_ps"] - 40, abs=0.5)


def test_least_hold_is_the_earliest_mc(tmp_path):
    core = Core()
    core.mc_late = {10: -60e-12, 21: -20e-12}
    figures = judged(core, tmp_path)
    assert figures["mc_hold_ps"] == pytest.approx((core.mc_delay - 60e-12) * 1e12, abs=1)


# stage 1's own CLK pin

def test_margins_are_taken_at_stage_one_clock(tmp_path):
    near = judged(Core(buffer=10e-12), tmp_path)
    far = judged(Core(buffer=110e-12), tmp_path)
    assert far["clock_buffer_ps"] - near["clock_buffer_ps"] == pytest.approx(100, abs=1)
    for name in ("mc_rise_margin_ps", "mc_fall_margin_ps", "mc_hold_ps", "h_margin_ps"):
        assert far[name] == pytest.approx(near[name], abs=1)


# limits of the measure

@pytest.mark.parametrize("share, passes", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_clock_period_within_one_percent(tmp_path, share, passes):
    core = Core()
    if passes:
        judged(core, tmp_path, fin=core.fin * share)
    else:
        with pytest.raises(BenchError, match="not at fin"):
            judged(core, tmp_path, fin=core.fin * share)


def test_four_settled_cycles_a_mode_are_needed(tmp_path):
    judged(Core(periods=92, switch=52.5), tmp_path)
    with pytest.raises(BenchError, match="3 settled core cycles in divide by 7"):
        judged(Core(periods=84, switch=52.5), tmp_path)


def test_transition_beyond_the_liberty_index_fails(tmp_path):
    with pytest.raises(BenchError, match="outside the Liberty index"):
        judged(Core(h_ramp=520e-12, h_delay=100e-12), tmp_path)


def test_interpolated_setup_against_a_hand_calculation():
    # halfway in both indices of the falling table: (0.070 + 0.120 + 0.090 + 0.140) / 4
    assert hand_setup("fall", 40e-12, 185e-12) == pytest.approx(105e-12, abs=0.01e-12)
    assert hand_setup("rise", 10e-12, 300e-12) == pytest.approx(40e-12, abs=0.01e-12)


# missing and garbled inputs

def run_main(tmp_path, liberty_dir, **environment):
    settings = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER="ss", SIGNOFF_FIN="3.52e9",
                    SIGNOFF_VDD=str(VDD), PYTHONPATH=str(ROOT))
    settings.update(environment)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "core_measure.py"), "--liberty-dir", str(liberty_dir)],
                          env=settings, capture_output=True, text=True, timeout=120)


def liberty_folder(tmp_path, text=None):
    folder = tmp_path / "lib"
    folder.mkdir()
    (folder / "rodivo_slow_1p08V_125C.lib").write_text(LIBERTY.read_text() if text is None else text)
    return folder


def test_main_prints_every_figure(tmp_path):
    Core().write(tmp_path / core_measure.WAVE_FILE)
    done = run_main(tmp_path, liberty_folder(tmp_path))
    assert done.returncode == 0, done.stderr
    names = [line.split(" = ")[0] for line in done.stdout.splitlines()]
    assert {"m8_min", "m8_max", "m7_min", "m7_max", "mc_rise_margin_ps", "mc_fall_margin_ps", "mc_hold_ps",
            "h_margin_ps"} <= set(names)


def test_missing_wave_fails(tmp_path):
    done = run_main(tmp_path, liberty_folder(tmp_path))
    assert done.returncode == 1
    assert "missing" in done.stderr


def test_garbled_wave_fails(tmp_path):
    path = Core().write(tmp_path / core_measure.WAVE_FILE)
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace(lines[500].split()[3], "nan?")
    path.write_text("\n".join(lines) + "\n")
    done = run_main(tmp_path, liberty_folder(tmp_path))
    assert done.returncode == 1
    assert "not a line of numbers" in done.stderr


def test_wave_with_a_column_short_fails(tmp_path):
    path = Core().write(tmp_path / core_measure.WAVE_FILE)
    path.write_text("\n".join(" ".join(line.split()[:-1]) for line in path.read_text().splitlines()) + "\n")
    done = run_main(tmp_path, liberty_folder(tmp_path))
    assert done.returncode == 1
    assert "columns" in done.stderr


def test_liberty_without_the_setup_fails(tmp_path):
    Core().write(tmp_path / core_measure.WAVE_FILE)
    text = LIBERTY.read_text().replace("setup_rising", "hold_rising")
    done = run_main(tmp_path, liberty_folder(tmp_path, text))
    assert done.returncode == 1
    assert "setup_rising" in done.stderr


def test_missing_liberty_fails(tmp_path):
    Core().write(tmp_path / core_measure.WAVE_FILE)
    done = run_main(tmp_path, tmp_path)
    assert done.returncode == 1
    assert "missing" in done.stderr


@pytest.mark.parametrize("name, value, message", [
    ("SIGNOFF_CORNER", "nokit", "no corner"),
    ("SIGNOFF_FIN", "fast", "not a number"),
    ("SIGNOFF_VDD", "", "SIGNOFF_VDD is not set"),
])
def test_bad_environment_fails(tmp_path, name, value, message):
    Core().write(tmp_path / core_measure.WAVE_FILE)
    done = run_main(tmp_path, liberty_folder(tmp_path), **{name: value})
    assert done.returncode == 1
    assert message in done.stderr


# the cycles next to the switch, and an h that comes too late

def first_cycle_after_switch(core):
    _, _, starts = core.plan()
    for number, start in enumerate(starts):
        if (start + 0.5) * core.period + core.buffer + core.cko_delay > (core.switch + 1) * core.period:
            return number
    raise AssertionError("no core cycle after the switch")


def test_wrong_cycle_right_after_the_switch(tmp_path):
    core = Core()
    core.odd = {first_cycle_after_switch(core): (3, 2, 3)}
    figures = judged(core, tmp_path)
    assert (figures["m7_min"], figures["m7_max"]) == (7, 8)
    assert figures["miscounts"] == 1


def test_h_past_the_sampling_edge_reads_negative(tmp_path):
    core = Core()
    first = falling_h_in_two_periods(core)[0]
    core.h_late = {first: 300e-12}
    figures = judged(core, tmp_path)
    setup = hand_setup("fall", 30e-12, 30e-12)
    expected = 2 * core.period - setup - core.h_delay - 300e-12
    assert figures["h_margin_ps"] == pytest.approx(expected * 1e12, abs=1)
    assert figures["h_margin_ps"] < 0


def test_h_that_never_arrives_fails(tmp_path):
    core = Core()
    # h stays where it was from a falling edge on, while MC still follows the plan
    first = falling_h_in_two_periods(core)[0]
    core.h_late = {number: 1e-6 for number in range(first, len(core.plan()[1]))}
    with pytest.raises(BenchError, match="does not reach the level"):
        judged(core, tmp_path)


def test_clock_and_cko_figures_against_the_waves(tmp_path):
    core = Core()
    figures = judged(core, tmp_path)
    # 20 to 80% of a 50 ps linear ramp, and CKO low from 150 ps after the edge before the decision
    assert figures["clock_transition_ps"] == pytest.approx(30, abs=0.5)
    assert figures["cko_low_ps"] == pytest.approx((core.period + core.cko_delay - 150e-12) * 1e12, abs=1)
    assert figures["cko_low_v"] == pytest.approx(0, abs=0.01)


def test_h_hold_against_a_hand_calculation(tmp_path):
    figures = judged(Core(), tmp_path)
    # the rising hold at 30 ps transitions, a third of the way in both indices, is the larger
    hold = core_measure.Constraints(LIBERTY).at("hold_rising", "rise", 30e-12, 30e-12)
    assert hold == pytest.approx(66.67e-12, abs=0.01e-12)
    assert figures["h_hold_ps"] == pytest.approx((Core().h_delay - hold) * 1e12, abs=1)


def test_both_directions_of_the_switch(tmp_path):
    core = Core(switch=43.5, back=86.5)
    figures = judged(core, tmp_path)
    assert (figures["m8_min"], figures["m8_max"], figures["m7_min"], figures["m7_max"]) == (8, 8, 7, 7)

    # the first core cycle after div_sel_n falls again must divide by 8
    _, _, starts = core.plan()
    back = next(number for number, start in enumerate(starts)
                if (start + 0.5) * core.period + core.buffer + core.cko_delay > (core.back + 1) * core.period)
    core.odd = {back: (2, 2, 3)}
    figures = judged(core, tmp_path)
    assert (figures["m8_min"], figures["m8_max"]) == (7, 8)


@pytest.mark.parametrize("old, new, message", [
    ('time_unit : "1ns";', 'time_unit : "1fs";', "time_unit 1fs"),
    ("pin (D) {", "pin (E) {", "groups pin D"),
    ("fall_constraint (constraint_template) {", "fall_power (constraint_template) {", "fall_constraint"),
])
def test_liberty_missing_a_unit_pin_or_table_fails(tmp_path, old, new, message):
    Core().write(tmp_path / core_measure.WAVE_FILE)
    text = LIBERTY.read_text()
    assert old in text
    done = run_main(tmp_path, liberty_folder(tmp_path, text.replace(old, new, 1)))
    assert done.returncode == 1
    assert message in done.stderr
