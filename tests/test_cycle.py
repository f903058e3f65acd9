import pytest

from rodivo import cycle


def plan_m(code):
    return 56 + code + 3 if code <= 5 else 64


@pytest.mark.parametrize("code", range(8))
def test_second_full_period_is_the_plan_m_from_every_state(code):
    assert cycle.wrong(code, 2) == []


def test_all_ones_reads_60_then_59_at_code_000():
    ones = cycle.State(1, 1, 1, 1, 1, 7, 15)
    assert (cycle.period(ones, 0, 1), cycle.period(ones, 0, 2)) == (60, plan_m(0))


def test_first_full_period_wrong_as_often_as_the_review_found():
    assert len(cycle.wrong(0, 1)) == 2888


def test_one_decision_edge_by_hand():
    # stage 1 leaves 01 with MC high, so it enters 00; stage 2 steps from 10 to 01 and the MC
    # flip-flop takes h of 10 with S at zero (div_sel low), which is 0; the counters step with QD2
    # rising, P from 0 to 7 and S loaded with code + 3
    before = cycle.State(q=0, qd=1, q2=1, qd2=0, mc=1, p=0, s=0)
    assert cycle.step(before, 2) == cycle.State(q=0, qd=0, q2=0, qd2=1, mc=0, p=7, s=5)


def test_no_counter_step_where_qd2_stays_high():
    # stage 2 leaves 11 for 01, so QD2 and core_out stay high and the counters keep P and S
    before = cycle.State(q=0, qd=1, q2=1, qd2=1, mc=1, p=3, s=4)
    assert cycle.step(before, 0) == cycle.State(q=0, qd=0, q2=0, qd2=1, mc=1, p=3, s=4)


def test_counter_step_where_qd2_rises():
    # stage 2 leaves 10 for 01, so QD2 rises and the counters count down
    before = cycle.State(q=0, qd=1, q2=1, qd2=0, mc=1, p=3, s=4)
    assert cycle.step(before, 0) == cycle.State(q=0, qd=0, q2=0, qd2=1, mc=1, p=2, s=3)


def test_no_step_of_stage_2_away_from_the_decision_edge():
    before = cycle.State(q=1, qd=0, q2=0, qd2=0, mc=0, p=3, s=4)
    assert cycle.step(before, 0) == cycle.State(q=0, qd=1, q2=0, qd2=0, mc=0, p=3, s=4)


@pytest.mark.parametrize("index", [-1, cycle.STATES])
def test_no_state_outside_the_power_up_range(index):
    with pytest.raises(ValueError):
        cycle.state(index)


def test_a_stuck_fout_fails(monkeypatch):
    # with P frozen by a core that never reaches a decision edge, fout never rises
    monkeypatch.setattr(cycle, "step", lambda now, code: now)
    with pytest.raises(ValueError, match="0 rising fout edges"):
        cycle.period(cycle.State(), 0)
