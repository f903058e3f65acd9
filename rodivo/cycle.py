from typing import NamedTuple

from rodivo.icarus import expected

# a full power-up state: stages 1 and 2 (q, qd), the MC flip-flop, and the P and S counters
STATES = 2 ** 5 * 8 * 16
LIMIT = 400


class State(NamedTuple):
    q: int = 0
    qd: int = 0
    q2: int = 0
    qd2: int = 0
    mc: int = 0
    p: int = 0
    s: int = 0


def state(index):
    """The power-up state of an index below STATES: five register bits, then P, then S."""
    if not 0 <= index < STATES:
        raise ValueError(f"no power-up state {index}")
    bits, counters = index & 31, index >> 5
    return State(bits >> 4 & 1, bits >> 3 & 1, bits >> 2 & 1, bits >> 1 & 1, bits & 1, counters & 7, counters >> 3)


def step(now, code):
    """The state after one rising clk_in edge.

    At stage 1's decision edge (it leaves 01) CKO rises: stage 2 steps in divide by 3, and the MC
    flip-flop takes h of stage 2's state before the step. The counters are clocked by core_out,
    stage-2 QD through a buffer, so they step only where QD rises (Q2 high and QD2 low before the
    edge), after the MC flip-flop has taken div_sel.
    """
    q, qd, q2, qd2, mc, p, s = now
    stage1 = (int(not (q or (mc and qd))), q)
    if not (qd and not q):
        return State(*stage1, q2, qd2, mc, p, s)
    h = int(not ((q2 or qd2) and (not q2 or s == 0)))
    if q2 and not qd2:
        s = code + 3 if p == 0 else max(s - 1, 0)
        p = (p - 1) % 8
    return State(*stage1, int(not (q2 or qd2)), q2, h, p, s)


def fout_rises(start, code, count, limit=LIMIT):
    """clk_in edge counts at which fout (P's MSB) rises, the first `count` of them."""
    rises, now = [], start
    for cycle in range(1, limit + 1):
        later = step(now, code)
        if later.p >> 2 & 1 and not now.p >> 2 & 1:
            rises.append(cycle)
            if len(rises) == count:
                break
        now = later
    return rises


def period(start, code, which=2):
    """clk_in cycles of the which-th full fout period after power-up (the first is 1)."""
    rises = fout_rises(start, code, which + 1)
    if len(rises) < which + 1:
        raise ValueError(f"{len(rises)} rising fout edges in {LIMIT} cycles from {start}")
    return rises[which] - rises[which - 1]


def wrong(code, which=2):
    """Power-up states whose which-th full period is not the plan's M."""
    return [index for index in range(STATES) if period(state(index), code, which) != expected(code)]


# the slowest power-up state to settle: stages 1 and 2 at 11, the MC flip-flop at 1, P = 7, S = 15
WORST_START = State(1, 1, 1, 1, 1, 7, 15)
# input cycles from a count start to the fout rise that it leads, at least one core cycle
LEAD = 8


def count_start(code):
    """A settled state at least LEAD input cycles before a rising fout edge, with every clock low.

    Stage 1's QD high holds CKO low and stage 2's QD low holds core_out low, so that with clk_in low
    every register of the core and the counters rests in its clock-low phase. Returns the state and
    the number of clk_in rising edges from it to that fout rise.
    """
    now = State()
    states = [now]
    for _ in range(LIMIT):
        now = step(now, code)
        states.append(now)
    rises = [cycle for cycle in range(1, len(states)) if states[cycle].p >> 2 & 1 and not states[cycle - 1].p >> 2 & 1]
    if len(rises) < 3:
        raise ValueError(f"{len(rises)} rising fout edges in {LIMIT} cycles at code {code}")
    rise = rises[2]
    for lead in range(LEAD, rise):
        start = states[rise - lead]
        if start.qd and not start.qd2:
            return start, lead
    raise ValueError(f"no state with every clock low before the fout rise at cycle {rise}")
