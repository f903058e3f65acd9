import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import count  # noqa: E402
from rodivo import cycle  # noqa: E402
from rodivo.waves import BenchError  # noqa: E402

VDD = 1.2
FIN = 2.95e9
RAMP = 20e-12
SETUP = 100e-12
CASES = ROOT / "tests" / "cases"


def level(transitions, time, start=0.0):
    """A wave that starts at `start` and ramps to each (time, level) of transitions in RAMP."""
    value = start
    for at, target in transitions:
        if time <= at:
            break
        share = min((time - at) / RAMP, 1.0)
        value = value + (target - value) * share
    return value


def edges(times, start=0.0):
    """Transitions of a wave that toggles at each time of the list, starting at `start`."""
    found, now = [], start
    for time in times:
        now = VDD - now
        found.append((time, now))
    return found


def waves(fin=FIN, periods=80, fout=(8, 67), delay=600e-12, samples=None, changes=(), idd=2e-3, step=5e-12):
    """Ideal waves of a count run: clk_in, fout rising after the given clk_in edges, CKO edges at which
    stage 2 leaves 10 (samples, in seconds), div_sel_n toggling at `changes`, a constant supply current."""
    period = 1 / fin
    end = periods * period
    if samples is None:
        samples = [(index + 2.5) * period for index in range(0, periods - 2, 8)]
    inputs = [(index + 0.5) * period for index in range(periods)]
    clock = [(time, VDD) for time in inputs] + [(time + period / 2, 0.0) for time in inputs]
    clock.sort()
    rises = [inputs[index - 1] + delay for index in fout]
    fout_wave = [(time, VDD) for time in rises] + [(time + 4 * 8 * period, 0.0) for time in rises]
    fout_wave.sort()
    # stage 2 holds 10 (QN2 and QD2 low) for one period before each sampling edge
    stage = sorted([(time - period, 0.0) for time in samples] + [(time + period / 2, VDD) for time in samples])
    cko = sorted([(time, VDD) for time in samples] + [(time + period, 0.0) for time in samples])
    columns = {name: [] for name in count.NAMES}
    time = 0.0
    while time <= end:
        columns["time"].append(time)
        columns["clk_in"].append(level(clock, time))
        columns["cko"].append(level(cko, time))
        columns["qn2"].append(level(stage, time, VDD))
        columns["qd2"].append(level(stage, time, VDD))
        columns["div_sel_n"].append(level(edges(changes), time))
        columns["fout"].append(level(fout_wave, time))
        columns["idd"].append(idd)
        time += step
    return columns


def judge(columns, **options):
    figures, window = count.judge(columns, FIN, VDD, SETUP, **options)
    assert window[0] < window[1]
    return figures


# the ratio

def test_a_correct_edge_list_reads_m():
    assert judge(waves())["m"] == 59


def test_a_period_one_cycle_off_reads_as_such():
    assert judge(waves(fout=(8, 68)))["m"] == 60
    assert judge(waves(fout=(8, 66)))["m"] == 58


def test_the_second_and_third_rises_from_the_worst_start():
    figures = judge(waves(periods=140, fout=(8, 68, 127)), skip=1)
    assert figures["m"] == 59


@pytest.mark.parametrize("rises, first, second", [((8, 67, 127), 59, 60), ((8, 68, 127), 60, 59)])
def test_unequal_periods_in_either_order_read_the_chosen_one(rises, first, second):
    columns = waves(periods=140, fout=rises)
    assert judge(columns)["m"] == first
    assert judge(columns, skip=1)["m"] == second


def test_a_run_with_one_fout_edge_fails():
    with pytest.raises(BenchError, match="1 rising fout edges, 2 are needed"):
        judge(waves(fout=(8,)))


def test_the_worst_start_needs_three_rises():
    with pytest.raises(BenchError, match="2 rising fout edges, 3 are needed"):
        judge(waves(fout=(8, 67)), skip=1)


# the clock period

def test_a_clock_just_inside_one_percent_passes():
    assert judge(waves(fin=FIN * 1.0099))["fin_measured"] == pytest.approx(FIN * 1.0099, rel=1e-4)


@pytest.mark.parametrize("factor", [1.0102, 0.9898, 0.5])
def test_a_clock_just_past_one_percent_fails(factor):
    with pytest.raises(BenchError, match="not at fin"):
        judge(waves(fin=FIN * factor))


# div_sel margins

def test_div_sel_margins_by_hand():
    period = 1 / FIN
    sample, change = 20.5 * period, 23.0 * period
    later = 28.5 * period
    figures = judge(waves(samples=(sample, later), changes=(change,)))
    assert figures["div_sel_hold_ps"] == pytest.approx((change - sample) * 1e12, abs=1)
    assert figures["div_sel_setup_ps"] == pytest.approx((later - SETUP - change) * 1e12, abs=1)


@pytest.mark.parametrize("order", [(5.0, 2.0), (2.0, 5.0)])
def test_the_least_margin_is_picked_in_either_order(order):
    # two sampling edges, each followed by a div_sel_n change after a different delay
    period = 1 / FIN
    samples = (10.5 * period, 30.5 * period, 50.5 * period)
    changes = (samples[0] + order[0] * period, samples[1] + order[1] * period)
    figures = judge(waves(samples=samples, changes=changes))
    assert figures["div_sel_hold_ps"] == pytest.approx(2.0 * period * 1e12, abs=1)
    assert figures["div_sel_setup_ps"] == pytest.approx((15.0 * period - SETUP) * 1e12, abs=1)


def test_no_margin_where_div_sel_never_moves():
    period = 1 / FIN
    figures = judge(waves(samples=(10.5 * period,)))
    assert "div_sel_setup_ps" not in figures and "div_sel_hold_ps" not in figures


def test_no_sampling_edge_fails():
    with pytest.raises(BenchError, match="never leaves 10"):
        judge(waves(samples=()))


# waves

def test_a_missing_wave_file_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        count.read_waves(tmp_path / "count_wave.txt")


@pytest.mark.parametrize("name", ["count_garbled.txt", "count_columns.txt"])
def test_a_garbled_wave_file_fails(name):
    with pytest.raises(BenchError):
        count.read_waves(CASES / name)


def test_the_mean_of_a_ramp_by_hand():
    times, values = [0.0, 1.0, 2.0], [0.0, 2.0, 2.0]
    assert count.average(times, values, 0.0, 2.0) == pytest.approx(1.5)
    assert count.average(times, values, 0.5, 1.5) == pytest.approx(1.75)
    with pytest.raises(BenchError):
        count.average(times, values, 1.0, 3.0)


# start states

def test_every_register_set_with_its_clock_low_at_the_count_start():
    state, lead = cycle.count_start(0)
    assert lead >= cycle.LEAD and state.qd and not state.qd2
    clocks = {name: clock for name, _kind, _q, _qd, clock in count.registers(state)}
    assert set(clocks.values()) == {0}


def test_storage_levels_by_the_clock():
    assert count.storage_levels("flip_flop", 1, None, 0) == {"store": 0, "eval": 1}
    assert count.storage_levels("flip_flop", 1, None, 1) == {"store": 0, "eval": 1, "latch": 0}
    assert count.storage_levels("divider", 1, 0, 0) == {"q_raw": 1, "qdn_raw": 1, "q_eval": 1, "d_eval": 1}
    assert count.storage_levels("divider", 0, 1, 1) == {"q_raw": 0, "qdn_raw": 0, "q_eval": 1, "q_latch": 0,
                                                        "d_eval": 1, "d_latch": 0}


def test_the_worst_start_sets_the_counters_with_core_out_high():
    clocks = {name: clock for name, _kind, _q, _qd, clock in count.registers(cycle.WORST_START)}
    assert clocks["counter_p0"] == 1 and clocks["stage2"] == 0


def test_a_netlist_without_a_storage_net_fails():
    with pytest.raises(BenchError, match="no net xstage1_q_raw"):
        count.initial_conditions(cycle.WORST_START, "X0 a b c d sg13_lv_nmos w=1u l=0.13u\n")


@pytest.mark.parametrize("value", ["", "abc", "2.5", "8", "-1", "nan"])
def test_a_garbled_code_fails(monkeypatch, value):
    monkeypatch.setenv("SIGNOFF_CODE", value)
    with pytest.raises(BenchError):
        count.environment_code()
