import pytest

from rodivo import cycle

State = cycle.State


def plan_m(code):
    return 56 + code + 3 if code <= 5 else 64


def index_of(start):
    return start.q << 3 | start.qd << 2 | start.q2 << 1 | start.qd2 | start.p << 4 | start.s << 7


@pytest.mark.parametrize("code", range(8))
def test_second_full_period_is_the_plan_m_from_every_state(code):
    assert cycle.wrong(code, 2) == []


def test_first_full_period_wrong_from_1472_states_at_code_000():
    # a power-up S that has not run down by P's first wrap makes the first core cycle of that period
    # divide by 8, so the period reads 60
    wrong = cycle.wrong(0, 1)
    print(f"first full period at code 000 wrong from {len(wrong)} of {cycle.STATES} power-up states")
    assert len(wrong) == 1472
    assert {cycle.period(cycle.state(index), 0, 1) for index in wrong} == {60}


def test_all_ones_reads_60_then_59_at_code_000():
    ones = State(1, 1, 1, 1, 7, 15)
    assert (cycle.period(ones, 0, 1), cycle.period(ones, 0, 2)) == (60, plan_m(0))


def test_worst_start_is_the_slowest_state():
    assert cycle.WORST_START == State(q=0, qd=0, q2=1, qd2=0, p=7, s=8)
    assert cycle.slowest() == (cycle.WORST_START, 192)


@pytest.mark.parametrize("qd2", [0, 1])
@pytest.mark.parametrize("s", range(8, 16))
def test_worst_start_ties_with_any_qd2_and_s_from_8(qd2, s):
    tied = State(0, 0, 1, qd2, 7, s)
    assert [cycle.settling(tied, code) for code in range(8)] == [cycle.settling(cycle.WORST_START, code)
                                                                 for code in range(8)]


def test_worst_start_third_fout_rise():
    cycles = [cycle.settling(cycle.WORST_START, code) for code in range(8)]
    assert cycles == [183, 185, 187, 189, 191, 192, 192, 192]


@pytest.mark.parametrize("slow, fast", [(5, 9), (9, 5)])
def test_slowest_picks_the_later_of_two_states(monkeypatch, slow, fast):
    later = {slow: 150, fast: 149}
    monkeypatch.setattr(cycle, "settling", lambda start, code: later.get(index_of(start), 100))
    assert cycle.slowest() == (cycle.state(slow), 150)


def test_slowest_takes_the_latest_code(monkeypatch):
    # index 7 is slow at code 110 only, index 3 at every code by less
    def settling(start, code):
        index = index_of(start)
        return 160 if (index, code) == (7, 6) else 150 if index == 3 else 100

    monkeypatch.setattr(cycle, "settling", settling)
    assert cycle.slowest() == (cycle.state(7), 160)


def test_slowest_of_a_tie_is_the_lowest_index(monkeypatch):
    monkeypatch.setattr(cycle, "settling", lambda start, code: 150 if index_of(start) in (4, 2) else 100)
    assert cycle.slowest() == (cycle.state(2), 150)


def test_index_of_inverts_state():
    assert all(index_of(cycle.state(index)) == index for index in range(cycle.STATES))


def test_decision_edge_with_mc_high():
    # Q2 high holds MC high, so stage 1 leaves 01 for 00; stage 2 falls and the counters hold
    before = State(q=0, qd=1, q2=1, qd2=0, p=3, s=0)
    assert cycle.step(before, 0) == State(q=0, qd=0, q2=0, qd2=1, p=3, s=0)


def test_decision_edge_with_mc_low():
    # Q2 low and S at zero give MC low, so stage 1 leaves 01 for 10; Q2 rises and P counts down
    before = State(q=0, qd=1, q2=0, qd2=1, p=3, s=0)
    assert cycle.step(before, 0) == State(q=1, qd=0, q2=1, qd2=0, p=2, s=0)


def test_decision_edge_samples_div_sel_before_s_runs_out():
    # S steps from 1 to 0 at this edge, but stage 1 has taken div_sel high and enters 00
    before = State(q=0, qd=1, q2=0, qd2=1, p=5, s=1)
    assert cycle.step(before, 0) == State(q=0, qd=0, q2=1, qd2=0, p=4, s=0)


def test_decision_edge_loads_s_where_p_wraps():
    before = State(q=0, qd=1, q2=0, qd2=0, p=0, s=0)
    assert cycle.step(before, 2) == State(q=1, qd=0, q2=1, qd2=0, p=7, s=5)


def test_s_counts_down_where_q2_rises():
    before = State(q=0, qd=1, q2=0, qd2=1, p=6, s=9)
    assert cycle.step(before, 7) == State(q=0, qd=0, q2=1, qd2=0, p=5, s=8)


@pytest.mark.parametrize("stage1, after", [((0, 0), (1, 0)), ((1, 0), (1, 1)), ((1, 1), (0, 1))])
def test_no_step_of_stage_2_away_from_the_decision_edge(stage1, after):
    before = State(*stage1, q2=0, qd2=1, p=3, s=0)
    assert cycle.step(before, 0) == State(*after, q2=0, qd2=1, p=3, s=0)


@pytest.mark.parametrize("div_sel, cycles", [(1, 8), (0, 7)])
def test_core_cycle_between_q2_rises(div_sel, cycles):
    # from just before a decision edge where Q2 rises, with S held by P at 1
    now = State(q=0, qd=1, q2=0, qd2=1, p=1, s=div_sel)
    edges = []
    for edge in range(1, 20):
        later = cycle.step(now, 0)
        if later.q2 and not now.q2:
            edges.append(edge)
        now = later
    assert edges[1] - edges[0] == cycles


@pytest.mark.parametrize("code", range(8))
def test_count_start_rests_with_every_clock_low(code):
    start, lead = cycle.count_start(code)
    assert (start.qd, start.q2) == (1, 0)
    assert lead >= cycle.LEAD
    assert cycle.fout_rises(start, code, 1) == [lead]
    assert cycle.period(start, code, 1) == plan_m(code)


@pytest.mark.parametrize("lead", range(1, 20))
def test_count_start_takes_the_nearest_state_at_or_past_the_lead(monkeypatch, lead):
    monkeypatch.setattr(cycle, "LEAD", lead)
    start, found = cycle.count_start(0)
    assert found >= lead
    rise = cycle.fout_rises(State(), 0, 3)[2]
    now = State()
    states = [now]
    for _ in range(rise):
        now = cycle.step(now, 0)
        states.append(now)
    assert states[rise - found] == start
    assert not any(states[rise - earlier].qd and not states[rise - earlier].q2 for earlier in range(lead, found))


@pytest.mark.parametrize("index", [-1, cycle.STATES])
def test_no_state_outside_the_power_up_range(index):
    with pytest.raises(ValueError):
        cycle.state(index)


def test_last_state_is_all_ones():
    assert cycle.state(cycle.STATES - 1) == State(1, 1, 1, 1, 7, 15)


@pytest.mark.parametrize("code", [-1, 8])
def test_no_code_outside_three_bits(code):
    with pytest.raises(ValueError, match="no code"):
        cycle.fout_rises(State(), code, 3)
    with pytest.raises(ValueError, match="no code"):
        cycle.count_start(code)


@pytest.mark.parametrize("start", [State(p=8), State(s=16), State(q=2), State(s=-1), (0, 1, 0, 1, 1, 0)])
def test_garbled_state_fails(start):
    with pytest.raises(ValueError, match="no power-up state"):
        cycle.fout_rises(start, 0, 3)


def test_a_stuck_fout_fails(monkeypatch):
    # with P frozen by a core that never reaches a decision edge, fout never rises
    monkeypatch.setattr(cycle, "step", lambda now, code: now)
    with pytest.raises(ValueError, match="0 rising fout edges"):
        cycle.period(State(), 0)
    with pytest.raises(ValueError, match="0 rising fout edges"):
        cycle.settling(State(), 0)
    with pytest.raises(ValueError, match="0 rising fout edges"):
        cycle.count_start(0)
