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

VDD = 1.2
STEP = 2e-12
SIGNALS = ("clk_in", "core_clk", "cko", "stage1_qdn", "mc", "core_out", "div_sel_n")


@dataclass
class Core:
    """Ideal waves of a 7/8 core whose every delay is set by hand.

    Stage 1 divides by 4, then by 4 again while div_sel_n was low at the decision edge where Q2 rises,
    and by 3, then by 4 while it was high. div_sel_n moves `hold` after the first such edge from
    `switch` (and from `back`) on, MC rises after each edge where Q2 rises and falls after each edge
    where Q2 falls while div_sel_n is high.
    """
    fin: float = 3.52e9
    periods: int = 128
    switch: float = 64.5
    back: float = None
    buffer: float = 70e-12
    stage_delay: float = 120e-12
    cko_delay: float = 250e-12
    cko_fall: float = 150e-12
    mc_delay: float = 450e-12
    out_delay: float = 400e-12
    hold: float = 600e-12
    ramp: float = 50e-12
    # core cycle index: its own two stage-1 cycles
    odd: dict = field(default_factory=dict)
    # decision index: extra delay of the MC edge it launches
    mc_late: dict = field(default_factory=dict)
    # decision index: extra delay of the CKO fall before it, and the level that fall reaches
    cko_late: dict = field(default_factory=dict)
    cko_floor: dict = field(default_factory=dict)
    # clk_in edge index: ramp of the core_clk edge that follows it, and the level that edge reaches
    clock_ramps: dict = field(default_factory=dict)
    clock_tops: dict = field(default_factory=dict)
    # core_out stops after this time
    out_stops: float = None
    switches: bool = True

    @property
    def period(self):
        return 1 / self.fin

    def at(self, index):
        return (index + 0.5) * self.period + self.buffer

    def plan(self):
        """Decision edge indices, the stage-1 cycle after each, the core cycle starts and div_sel_n's moves."""
        decisions, lengths, starts, moves = [2], [], [], []
        index, core, low = 2, 0, True
        pending = [time for time in (self.switch, self.back) if time is not None] if self.switches else []
        while index < self.periods + 8:
            pattern = self.odd.get(core, (4, 4) if low else (3, 4))
            starts.append(index)
            if pending and self.at(index) >= pending[0] * self.period:
                moves.append(self.at(index) + self.hold)
                low = not low
                pending.pop(0)
            for length in pattern:
                lengths.append(length)
                index += length
                decisions.append(index)
            core += 1
        return decisions, lengths, starts, moves

    def waves(self):
        period = self.period
        decisions, lengths, starts, moves = self.plan()
        rising = set(starts)
        selected = lambda time: sum(move <= time for move in moves) % 2 == 1

        signals = {name: [] for name in SIGNALS}
        for index in range(self.periods):
            edge = (index + 0.5) * period
            signals["clk_in"] += [(edge, VDD), (edge + period / 2, 0.0)]
            ramp = self.clock_ramps.get(index, self.ramp)
            top = self.clock_tops.get(index, VDD)
            signals["core_clk"] += [(self.at(index), top, ramp), (self.at(index) + period / 2, 0.0)]
        for number, decision in enumerate(decisions):
            fall = self.at(decision - 2) + self.cko_fall + self.cko_late.get(number, 0.0)
            signals["cko"] += [(fall, self.cko_floor.get(number, 0.0)), (self.at(decision) + self.cko_delay, VDD)]
            signals["stage1_qdn"] += [(self.at(decision - 2) + self.stage_delay, 0.0),
                                      (self.at(decision) + self.stage_delay, VDD)]
            time = self.at(decision) + self.mc_delay + self.mc_late.get(number, 0.0)
            signals["mc"].append((time, VDD if decision in rising or not selected(time) else 0.0))
            if decision in rising and number < len(lengths):
                rise = self.at(decision) + self.out_delay
                if self.out_stops is None or rise < self.out_stops:
                    signals["core_out"] += [(rise, VDD), (self.at(decisions[number + 1]) + self.out_delay, 0.0)]
        signals["div_sel_n"] = [(time, VDD if number % 2 == 0 else 0.0) for number, time in enumerate(moves)]

        end = self.periods * period
        times = [index * STEP for index in range(int(end / STEP) + 1)]
        starts = {"cko": VDD, "stage1_qdn": VDD, "mc": VDD}
        return [times] + [self.sample(sorted(signals[name]), times, starts.get(name, 0.0), self.ramp)
                          for name in SIGNALS]

    @staticmethod
    def sample(events, times, level, ramp):
        """Linear ramps centred on each event's time, of the event's own ramp where it gives one."""
        values, position = [], 0
        begin, width, start, target = -1.0, ramp, level, level
        for time in times:
            while position < len(events):
                middle, new, *own = events[position]
                own_width = own[0] if own else ramp
                if middle - own_width / 2 > time:
                    break
                start = Core.level(begin, start, target, middle - own_width / 2, width)
                begin, width, target = middle - own_width / 2, own_width, new
                position += 1
            values.append(Core.level(begin, start, target, time, width))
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
    return core_measure.judge(core_measure.read_waves(path), fin or core.fin, VDD)


def decisions_launching(core, rising, settled_from=None):
    """Settled decision numbers that launch a rising (or a falling) MC edge, in order."""
    decisions, lengths, starts, _ = core.plan()
    waves = core.waves()
    first = settled_from or core_measure.SETTLE_PERIODS + 4
    found = []
    for number, decision in enumerate(decisions[1:-2], 1):
        if not first < decision < core.periods - 6:
            continue
        before = core.at(decision) - core.period / 2
        after = core.at(decision) + core.mc_delay + core.ramp
        levels = [waves[1 + SIGNALS.index("mc")][int(time / STEP)] > VDD / 2 for time in (before, after)]
        if levels == [not rising, rising]:
            found.append(number)
    return found


# ratios

def test_exact_ratios_and_hand_margins(tmp_path):
    core = Core()
    figures = judged(core, tmp_path)
    period = core.period
    assert (figures["m8_min"], figures["m8_max"], figures["m7_min"], figures["m7_max"]) == (8, 8, 7, 7)
    assert figures["miscounts"] == 0
    assert figures["fin_measured"] == pytest.approx(core.fin, rel=1e-4)

    # a rising MC follows a divide-by-3 stage-1 cycle, a falling one a divide-by-4 cycle
    assert figures["mc_rise_margin_ps"] == pytest.approx((3 * period - core.mc_delay) * 1e12, abs=1)
    assert figures["mc_fall_margin_ps"] == pytest.approx((4 * period - core.mc_delay) * 1e12, abs=1)
    assert figures["mc_hold_ps"] == pytest.approx(core.mc_delay * 1e12, abs=1)
    assert figures["clock_buffer_ps"] == pytest.approx(core.buffer * 1e12, abs=1)


@pytest.mark.parametrize("first, second", [((4, 5), (4, 3)), ((4, 3), (4, 5))])
def test_a_long_and_a_short_cycle_in_either_order(tmp_path, first, second):
    figures = judged(Core(odd={3: first, 4: second}), tmp_path)
    assert (figures["m8_min"], figures["m8_max"]) == (7, 9)
    assert figures["miscounts"] == 2


def test_one_cycle_too_short_after_the_switch(tmp_path):
    figures = judged(Core(odd={12: (3, 3)}), tmp_path)
    assert (figures["m7_min"], figures["m7_max"]) == (6, 7)
    assert figures["miscounts"] == 1


def test_core_out_that_stops_counts_its_open_cycle(tmp_path):
    core = Core()
    core.out_stops = 115 * core.period
    figures = judged(core, tmp_path)
    assert figures["m7_max"] > 7


def test_a_core_whose_div_sel_n_stays_fails(tmp_path):
    # MC then stays high as well, and the first wave that does not swing is named
    with pytest.raises(BenchError, match="mc never swings"):
        judged(Core(switches=False), tmp_path)


def test_the_modulus_is_read_at_the_decision_edge(tmp_path):
    # div_sel_n moves before CKO and core_out rise, after the decision edge that sampled it
    core = Core(hold=200e-12)
    assert core.hold < core.cko_delay < core.out_delay
    figures = judged(core, tmp_path)
    assert figures["miscounts"] == 0


# least and greatest figures, in both orders

@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("order", ["early first", "late first"])
def test_least_mc_margin_wherever_it_is(tmp_path, rising, order):
    core = Core()
    found = decisions_launching(core, rising)
    assert len(found) >= 2
    first, last = found[0], found[-1]
    core.mc_late = {first: 30e-12, last: 10e-12} if order == "early first" else {first: 10e-12, last: 30e-12}
    figures = judged(core, tmp_path)
    name, cycle = ("mc_rise_margin_ps", 3) if rising else ("mc_fall_margin_ps", 4)
    assert figures[name] == pytest.approx((cycle * core.period - core.mc_delay - 30e-12) * 1e12, abs=1)


@pytest.mark.parametrize("order", ["early first", "late first"])
def test_least_hold_is_the_earliest_mc(tmp_path, order):
    core = Core()
    found = decisions_launching(core, True) + decisions_launching(core, False)
    first, last = min(found), max(found)
    core.mc_late = {first: -60e-12, last: -20e-12} if order == "early first" else {first: -20e-12, last: -60e-12}
    figures = judged(core, tmp_path)
    assert figures["mc_hold_ps"] == pytest.approx((core.mc_delay - 60e-12) * 1e12, abs=1)


@pytest.mark.parametrize("ramps", [(80e-12, 60e-12), (60e-12, 80e-12)])
def test_the_slowest_core_clk_edge_is_picked(tmp_path, ramps):
    figures = judged(Core(clock_ramps={40: ramps[0], 100: ramps[1]}), tmp_path)
    assert figures["clock_transition_ps"] == pytest.approx(0.6 * 80, abs=0.5)


@pytest.mark.parametrize("order", ["early first", "late first"])
def test_the_shortest_and_shallowest_cko_low_pulses_are_picked(tmp_path, order):
    core = Core()
    late, floor = {10: 40e-12, 30: 20e-12}, {12: 0.2, 32: 0.1}
    if order == "late first":
        late, floor = {10: 20e-12, 30: 40e-12}, {12: 0.1, 32: 0.2}
    core.cko_late, core.cko_floor = late, floor
    figures = judged(core, tmp_path)
    expected = 2 * core.period + core.cko_delay - core.cko_fall - 40e-12
    assert figures["cko_low_ps"] == pytest.approx(expected * 1e12, abs=1)
    assert figures["cko_low_v"] == pytest.approx(0.2, abs=0.01)


# stage 1's own CLK pin

@pytest.mark.parametrize("share", [0.95, 1.05])
def test_a_cko_later_than_a_period_keeps_its_decision_edge(tmp_path, share):
    plain = judged(Core(), tmp_path)
    core = Core()
    core.cko_delay = share * core.period
    late = judged(core, tmp_path)
    for name in ("mc_rise_margin_ps", "mc_fall_margin_ps", "mc_hold_ps", "miscounts"):
        assert late[name] == pytest.approx(plain[name], abs=1)


def test_a_cko_without_its_qdn_raw_edge_fails(tmp_path):
    core = Core()
    core.cko_delay = core.stage_delay + 1.01 * core.period
    core.out_delay = core.cko_delay + 150e-12
    with pytest.raises(BenchError, match="more than a period after stage 1's qdn_raw"):
        judged(core, tmp_path)


def test_margins_are_taken_at_stage_one_clock(tmp_path):
    near = judged(Core(buffer=10e-12), tmp_path)
    far = judged(Core(buffer=110e-12), tmp_path)
    assert far["clock_buffer_ps"] - near["clock_buffer_ps"] == pytest.approx(100, abs=1)
    for name in ("mc_rise_margin_ps", "mc_fall_margin_ps", "mc_hold_ps"):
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
    judged(Core(periods=97, switch=52.5), tmp_path)
    with pytest.raises(BenchError, match="3 settled core cycles in divide by 7"):
        judged(Core(periods=96, switch=52.5), tmp_path)


def test_a_core_clk_edge_short_of_20_to_80_percent_fails(tmp_path):
    judged(Core(clock_tops={60: 0.81 * VDD}), tmp_path)
    with pytest.raises(BenchError, match="does not pass 20% and 80% of VDD"):
        judged(Core(clock_tops={60: 0.79 * VDD}), tmp_path)


# missing and garbled inputs

def run_main(tmp_path, **environment):
    settings = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER="ss", SIGNOFF_FIN="3.52e9",
                    SIGNOFF_VDD=str(VDD), PYTHONPATH=str(ROOT))
    settings.update(environment)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "core_measure.py")],
                          env=settings, capture_output=True, text=True, timeout=120)


def test_main_prints_every_figure(tmp_path):
    Core().write(tmp_path / core_measure.WAVE_FILE)
    done = run_main(tmp_path)
    assert done.returncode == 0, done.stderr
    names = [line.split(" = ")[0] for line in done.stdout.splitlines()]
    assert {"m8_min", "m8_max", "m7_min", "m7_max", "miscounts", "mc_rise_margin_ps", "mc_fall_margin_ps", "mc_hold_ps",
            "clock_transition_ps"} <= set(names)
    assert not [name for name in names if name.startswith("h_")]


def test_missing_wave_fails(tmp_path):
    done = run_main(tmp_path)
    assert done.returncode == 1
    assert "missing" in done.stderr


def test_garbled_wave_fails(tmp_path):
    path = Core().write(tmp_path / core_measure.WAVE_FILE)
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace(lines[500].split()[3], "nan?")
    path.write_text("\n".join(lines) + "\n")
    done = run_main(tmp_path)
    assert done.returncode == 1
    assert "not a line of numbers" in done.stderr


def test_wave_with_a_column_short_fails(tmp_path):
    path = Core().write(tmp_path / core_measure.WAVE_FILE)
    path.write_text("\n".join(" ".join(line.split()[:-1]) for line in path.read_text().splitlines()) + "\n")
    done = run_main(tmp_path)
    assert done.returncode == 1
    assert "columns" in done.stderr


def test_a_wave_with_a_column_more_fails(tmp_path):
    path = Core().write(tmp_path / core_measure.WAVE_FILE)
    path.write_text("\n".join(line + " 0" for line in path.read_text().splitlines()) + "\n")
    done = run_main(tmp_path)
    assert done.returncode == 1
    assert "9 columns, not 8" in done.stderr


@pytest.mark.parametrize("name, value, message", [
    ("SIGNOFF_FIN", "fast", "not a number"),
    ("SIGNOFF_VDD", "", "SIGNOFF_VDD is not set"),
    ("SIGNOFF_DIR", "", "SIGNOFF_DIR is not set"),
])
def test_bad_environment_fails(tmp_path, name, value, message):
    Core().write(tmp_path / core_measure.WAVE_FILE)
    done = run_main(tmp_path, **{name: value})
    assert done.returncode == 1
    assert message in done.stderr


# the cycles next to the switch

def first_cycle_after_switch(core, switch):
    _, _, starts, _ = core.plan()
    for number, start in enumerate(starts):
        if core.at(start) >= switch * core.period:
            return number + 1
    raise AssertionError("no core cycle after the switch")


def test_wrong_cycle_right_after_the_switch(tmp_path):
    core = Core()
    core.odd = {first_cycle_after_switch(core, core.switch): (4, 4)}
    figures = judged(core, tmp_path)
    assert (figures["m7_min"], figures["m7_max"]) == (7, 8)
    assert figures["miscounts"] == 1


def test_both_directions_of_the_switch(tmp_path):
    core = Core(switch=43.5, back=86.5)
    figures = judged(core, tmp_path)
    assert (figures["m8_min"], figures["m8_max"], figures["m7_min"], figures["m7_max"]) == (8, 8, 7, 7)

    # the first core cycle after div_sel_n falls again must divide by 8
    core.odd = {first_cycle_after_switch(core, core.back): (3, 4)}
    figures = judged(core, tmp_path)
    assert (figures["m8_min"], figures["m8_max"]) == (7, 8)
