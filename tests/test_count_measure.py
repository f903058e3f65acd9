import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import count  # noqa: E402
from rodivo import cycle, liberty  # noqa: E402
from rodivo.waves import BenchError  # noqa: E402

VDD = 1.2
FIN = 2.95e9
PERIOD = 1 / FIN
RAMP = 20e-12
SETUP = 100e-12
BUFFER = 60e-12
STAGE_DELAY = 120e-12
Q2_DELAY = 250e-12
NAND = 80e-12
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


def at(index):
    """The rising core_clk edge that follows clk_in edge `index`."""
    return (index + 0.5) * PERIOD + BUFFER


def waves(fin=FIN, periods=80, fout=(8, 67), delay=600e-12, samples=None, falls=None, changes=(), idd=2e-3,
          step=5e-12, nand=NAND, mc_stuck=False, clock_stops=None):
    """Ideal waves of a count run.

    clk_in runs at fin and core_clk follows it by BUFFER. samples and falls are the clk_in edges of the
    decision edges where Q2 rises and falls, each with a pulse of stage 1's qdn_raw. div_sel_n toggles
    at the times of changes, and mc_core = Q2 | !div_sel_n follows either after `nand`. fout rises
    after the given clk_in edges and the supply current is constant.
    """
    period = 1 / fin
    end = periods * period
    if samples is None:
        samples = range(2, periods - 8, 8)
    if falls is None:
        falls = [sample + 4 for sample in samples]
    inputs = [(index + 0.5) * period for index in range(periods)]
    clock = sorted([(time, VDD) for time in inputs] + [(time + period / 2, 0.0) for time in inputs])
    core_clock = [(time + BUFFER, value) for time, value in clock
                  if clock_stops is None or time + BUFFER < clock_stops]
    rises = [inputs[index - 1] + delay for index in fout]
    fout_wave = sorted([(time, VDD) for time in rises] + [(time + 4 * 8 * period, 0.0) for time in rises])
    stage = sorted([(at(index) + STAGE_DELAY, VDD) for index in (*samples, *falls)]
                   + [(at(index) + STAGE_DELAY + period, 0.0) for index in (*samples, *falls)])
    q2 = sorted([(at(index) + Q2_DELAY, VDD) for index in samples] + [(at(index) + Q2_DELAY, 0.0) for index in falls])
    div_sel_n = edges(changes)

    # mc_core after each change of Q2 or div_sel_n
    mc = []
    for time in sorted(time for time, _ in q2 + div_sel_n):
        high = level(q2, time + RAMP) > VDD / 2 or level(div_sel_n, time + RAMP) < VDD / 2
        mc.append((time + nand, VDD if high or mc_stuck else 0.0))

    columns = {name: [] for name in count.NAMES}
    time = 0.0
    while time <= end:
        columns["time"].append(time)
        columns["clk_in"].append(level(clock, time))
        columns["core_clk"].append(level(core_clock, time))
        columns["stage1_qdn"].append(level(stage, time))
        columns["q2"].append(level(q2, time))
        columns["mc_core"].append(level(mc, time, VDD))
        columns["div_sel_n"].append(level(div_sel_n, time))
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

def test_a_rising_div_sel_n_is_timed_from_the_falling_mc():
    # S reaches zero after the edge at 20, and MC falls only once Q2 falls at 24
    figures = judge(waves(samples=(20, 28), falls=(24,), changes=(at(20) + 2.0 * PERIOD,)))
    assert figures["div_sel_hold_ps"] == pytest.approx(2.0 * PERIOD * 1e12, abs=1)
    expected = 4 * PERIOD - Q2_DELAY - NAND - SETUP
    assert figures["div_sel_setup_ps"] == pytest.approx(expected * 1e12, abs=1)


def test_a_falling_div_sel_n_that_mc_does_not_show_is_timed_from_itself():
    # Q2 holds mc_core high while div_sel_n falls, so the setup runs from div_sel_n's own crossing
    change = at(20) + 2.0 * PERIOD
    figures = judge(waves(samples=(20, 28), falls=(24,), changes=(at(2), change)))
    assert figures["div_sel_setup_ps"] == pytest.approx((at(28) - SETUP - change) * 1e12, abs=1)


def test_a_falling_div_sel_n_after_q2_falls_is_timed_from_the_mc_glitch():
    # mc_core falls with Q2 and rises again after div_sel_n, NAND later than div_sel_n itself
    change = at(25)
    figures = judge(waves(samples=(20, 28), falls=(24,), changes=(at(2), change)))
    assert figures["div_sel_setup_ps"] == pytest.approx((3 * PERIOD - NAND - SETUP) * 1e12, abs=1)
    assert figures["div_sel_hold_ps"] == pytest.approx(5 * PERIOD * 1e12, abs=1)


def test_an_mc_past_the_decision_edge_reads_negative():
    figures = judge(waves(samples=(20, 28), falls=(24,), changes=(at(20) + 2.0 * PERIOD,), nand=4.5 * PERIOD))
    expected = -0.5 * PERIOD - Q2_DELAY - SETUP
    assert figures["div_sel_setup_ps"] == pytest.approx(expected * 1e12, abs=1)


def test_an_mc_that_never_follows_div_sel_n_fails():
    with pytest.raises(BenchError, match="mc_core never follows div_sel_n"):
        judge(waves(samples=(20, 28), falls=(24,), changes=(at(20) + 2.0 * PERIOD,), mc_stuck=True))


@pytest.mark.parametrize("cycles, holds", [((4, 3), (2.0, 2.5)), ((3, 4), (2.5, 2.0))])
def test_the_least_margin_is_picked_in_either_order(cycles, holds):
    # two rising div_sel_n, each with its own hold and its own cycle from Q2's fall to the next sample,
    # and a falling div_sel_n between them, whose own setup is far larger
    first, second = 14 + cycles[0], 34 + cycles[1]
    changes = (at(10) + holds[0] * PERIOD, at(first) + 2.8 * PERIOD, at(30) + holds[1] * PERIOD)
    figures = judge(waves(samples=(10, first, 30, second), falls=(14, 24, 34), changes=changes))
    assert figures["div_sel_hold_ps"] == pytest.approx(2.0 * PERIOD * 1e12, abs=1)
    expected = 3 * PERIOD - Q2_DELAY - NAND - SETUP
    assert figures["div_sel_setup_ps"] == pytest.approx(expected * 1e12, abs=1)


def test_no_margin_where_div_sel_never_moves():
    figures = judge(waves())
    assert "div_sel_setup_ps" not in figures and "div_sel_hold_ps" not in figures


def test_the_margins_are_taken_at_stage_one_clock():
    # the sampling edges are core_clk's, BUFFER after clk_in, crossing VDD/2 halfway up their ramps
    columns = waves(samples=(20, 28), falls=(24,))
    edges = count.sampling_edges(columns, VDD, PERIOD)
    assert edges == pytest.approx([at(20) + RAMP / 2, at(28) + RAMP / 2], abs=0.1e-12)


def test_no_sampling_edge_fails():
    with pytest.raises(BenchError, match="Q2 never rises at a decision edge"):
        judge(waves(samples=(), falls=()))


def test_a_qdn_raw_edge_without_its_core_clk_edge_fails():
    with pytest.raises(BenchError, match="qdn_raw rises at .* more than a period after the last core_clk edge"):
        judge(waves(clock_stops=40 * PERIOD))


# Liberty

def test_the_largest_setup_of_both_tables():
    assert count.largest_setup(CASES / "count_setup.lib") == pytest.approx(180e-12)


def test_the_largest_setup_in_the_rise_table(tmp_path):
    path = tmp_path / "setup.lib"
    text = (CASES / "count_setup.lib").read_text()
    assert text.count('"0.100, 0.070, 0.030"') == 1
    path.write_text(text.replace('"0.100, 0.070, 0.030"', '"0.100, 0.070, 0.190"'))
    assert count.largest_setup(path) == pytest.approx(190e-12)


def test_the_slow_corner_setup_is_read_from_stage_one():
    # the slow corner's largest entry is its falling MC at the slowest transitions
    library = liberty.read(ROOT / "lib" / "rodivo_slow_1p08V_125C.lib")
    assert library.find("cell", count.STAGE_ONE).find("pin", "MC")
    assert 100e-12 < count.largest_setup(ROOT / "lib" / "rodivo_slow_1p08V_125C.lib") < 400e-12


@pytest.mark.parametrize("name", ["count_setup_garbled.lib", "count_setup_unclosed.lib", "count_missing.lib"])
def test_a_garbled_or_missing_liberty_fails(name):
    with pytest.raises(liberty.LibertyError):
        count.largest_setup(CASES / name)


@pytest.mark.parametrize("old, new, error, message", [
    ("timing_type : setup_rising;", "timing_type : hold_falling;", BenchError, "0 setup_rising groups"),
    ("timing_type : hold_rising;", "timing_type : setup_rising;", BenchError, "2 setup_rising groups"),
    ("cell (rodivo_tspc_div34_4)", "cell (rodivo_tspc_div23_4)", liberty.LibertyError, "rodivo_tspc_div34_4"),
    ("pin (MC)", "pin (D)", liberty.LibertyError, "pin MC"),
    ('time_unit : "1ns";', 'time_unit : "1fs";', liberty.LibertyError, "1fs"),
])
def test_a_liberty_without_stage_one_setup_fails(tmp_path, old, new, error, message):
    text = (CASES / "count_setup.lib").read_text()
    assert text.count(old) == 1
    path = tmp_path / "setup.lib"
    path.write_text(text.replace(old, new))
    with pytest.raises(error, match=message):
        count.largest_setup(path)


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
    assert lead >= cycle.LEAD and state.qd and not state.q2
    clocks = {name: clock for name, _kind, _q, _qd, clock in count.registers(state)}
    assert set(clocks.values()) == {0}


def test_the_registers_of_the_core():
    names = [name for name, *_ in count.registers(cycle.WORST_START)]
    assert names == ["stage1", "stage2", "divider", "divider23_4", "resample", "retime", "counter_p0", "counter_p1",
                     "counter_p2", "counter_s0", "counter_s1", "counter_s2", "counter_s3"]


@pytest.mark.parametrize("qd, q2", [(0, 1), (1, 0), (0, 0), (1, 1)])
def test_stage_two_follows_cko_and_the_counters_q2(qd, q2):
    state = cycle.State(q=1, qd=qd, q2=q2, qd2=1 - q2, p=5, s=10)
    found = {name: (q, state_qd, clock) for name, _kind, q, state_qd, clock in count.registers(state)}
    assert found["stage1"] == (1, qd, 0)
    assert found["stage2"] == (q2, 1 - q2, 1 - qd)
    assert [found[f"counter_p{bit}"] for bit in range(3)] == [(1, None, q2), (0, None, q2), (1, None, q2)]
    assert [found[f"counter_s{bit}"][0] for bit in range(4)] == [0, 1, 0, 1]


def test_the_worst_start_clocks():
    state = cycle.WORST_START
    clocks = {name: clock for name, _kind, _q, _qd, clock in count.registers(state)}
    assert clocks["counter_p0"] == state.q2 and clocks["stage2"] == 1 - state.qd


def test_storage_levels_by_the_clock():
    assert count.storage_levels("flip_flop", 1, None, 0) == {"store": 0, "eval": 1}
    assert count.storage_levels("flip_flop", 1, None, 1) == {"store": 0, "eval": 1, "latch": 0}
    assert count.storage_levels("divider", 1, 0, 0) == {"q_raw": 1, "qdn_raw": 1, "q_eval": 1, "d_eval": 1}
    assert count.storage_levels("divider", 0, 1, 1) == {"q_raw": 0, "qdn_raw": 0, "q_eval": 1, "q_latch": 0,
                                                        "d_eval": 1, "d_latch": 0}


def devices(cell):
    """(drain, gate, source, kind) of each transistor of a cell's schematic."""
    text = (ROOT / "cells" / f"{cell}.spice").read_text()
    found = re.findall(r"^X\S+ (\S+) (\S+) (\S+) \S+ sg13_lv_(\w+)", text, re.M)
    assert found
    return found


def inverted(found, net):
    """The nets that a PMOS to VDD and an NMOS to VSS, both gated by net, drive."""
    up = {drain for drain, gate, source, kind in found if kind == "pmos" and gate == net and source == "VDD"}
    down = {drain for drain, gate, source, kind in found if kind == "nmos" and gate == net and source == "VSS"}
    return up & down


@pytest.mark.parametrize("cell, chain", [
    ("rodivo_tspc_div23_1", ("qd_int", "QDN")),
    ("rodivo_tspc_div23_4", ("qd_int", "QDN")),
    ("rodivo_tspc_div34_4", ("cko_b", "CKO")),
])
def test_storage_levels_hold_for_every_divider_cell(cell, chain):
    # stage 1's divide-by-3/4 cell is started with the node names and levels of the divide-by-2/3
    # cells: q_raw is Q, qdn_raw is the complement of QD, and with CLK low q_eval and d_eval are
    # precharged while the output latches are cut from VSS
    found = devices(cell)
    nets = {net for device in found for net in device[:3]}
    for clock in (0, 1):
        assert set(count.storage_levels("divider", 1, 0, clock)) <= nets
    assert "QN" in inverted(found, "q_raw") and "Q" in inverted(found, "QN")
    middle, complement = chain
    assert middle in inverted(found, "qdn_raw") and complement in inverted(found, middle)
    assert "QD" in inverted(found, complement)
    for node in ("q_eval", "d_eval"):
        assert (node, "CLK", "VDD", "pmos") in found
    for node, gate in (("q_raw", "q_eval"), ("qdn_raw", "d_eval")):
        stacks = [source for drain, device_gate, source, kind in found
                  if kind == "nmos" and drain == node and device_gate == gate]
        assert stacks and all((source, "CLK", "VSS", "nmos") in found for source in stacks)


def test_a_netlist_without_a_storage_net_fails():
    with pytest.raises(BenchError, match="no net xstage1_q_raw"):
        count.initial_conditions(cycle.WORST_START, "X0 a b c d sg13_lv_nmos w=1u l=0.13u\n")


@pytest.mark.parametrize("value", ["", "abc", "2.5", "8", "-1", "nan"])
def test_a_garbled_code_fails(monkeypatch, value):
    monkeypatch.setenv("SIGNOFF_CODE", value)
    with pytest.raises(BenchError):
        count.environment_code()
