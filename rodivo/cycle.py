from typing import NamedTuple

from rodivo.icarus import expected

# a full power-up state: stages 1 and 2 (q, qd) and the P and S counters
STATES = 2 ** 4 * 8 * 16
LIMIT = 400
RISES = 3


class State(NamedTuple):
    q: int = 0
    qd: int = 0
    q2: int = 0
    qd2: int = 0
    p: int = 0
    s: int = 0


def state(index):
    """The power-up state of an index below STATES: four register bits, then P, then S."""
    if not 0 <= index < STATES:
        raise ValueError(f"no power-up state {index}")
    bits, counters = index & 15, index >> 4
    return State(bits >> 3 & 1, bits >> 2 & 1, bits >> 1 & 1, bits & 1, counters & 7, counters >> 3)


def step(now, code):
    """The state after one rising clk_in edge.

    Stage 1 takes MC = Q2 | div_sel as it stood before the edge. At its decision edge (it leaves 01)
    CKO rises and stage 2 toggles. The counters are clocked by core_out, stage-2 Q through a buffer,
    so they step only where Q2 rises, after stage 1 has taken div_sel.
    """
    q, qd, q2, qd2, p, s = now
    mc = q2 or s != 0
    stage1 = (int(not (qd and (q or mc))), q)
    if not (qd and not q):
        return State(*stage1, q2, qd2, p, s)
    if not q2:
        s = code + 3 if p == 0 else max(s - 1, 0)
        p = (p - 1) % 8
    return State(*stage1, 1 - q2, q2, p, s)


def check_code(code):
    if code not in range(8):
        raise ValueError(f"no code {code}")


def check_state(start):
    if not isinstance(start, State) or any(bit not in (0, 1) for bit in start[:4]) or start.p not in range(8) \
            or start.s not in range(16):
        raise ValueError(f"no power-up state {start}")


def fout_rises(start, code, count, limit=LIMIT):
    """clk_in edge counts at which fout (P's MSB) rises, the first `count` of them."""
    check_state(start)
    check_code(code)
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
        raise ValueError(f"{len(rises)} rising fout edges in {LIMIT} cycles from {tuple(start)}")
    return rises[which] - rises[which - 1]


def wrong(code, which=2):
    """Power-up states whose which-th full period is not the plan's M."""
    return [index for index in range(STATES) if period(state(index), code, which) != expected(code)]


def settling(start, code):
    """clk_in cycles from a power-up state to its third rising fout edge."""
    rises = fout_rises(start, code, RISES)
    if len(rises) < RISES:
        raise ValueError(f"{len(rises)} rising fout edges in {LIMIT} cycles from {tuple(start)}")
    return rises[-1]


def slowest(codes=range(8)):
    """The power-up state whose third rising fout edge comes last at any of the codes, and that edge.

    Of states that tie, the one with the lowest index is taken.
    """
    worst, latest = None, 0
    for index in range(STATES):
        start = state(index)
        cycles = max(settling(start, code) for code in codes)
        if cycles > latest:
            worst, latest = start, cycles
    if worst is None:
        raise ValueError("no power-up state reaches a third rising fout edge")
    return worst, latest


# the slowest power-up state to settle (stage 1 at 00, stage 2 at 10, P = 7, S = 8), the first of 16
# that tie because QD2 drives nothing and any S from 8 up holds div_sel high until P first wraps
WORST_START = State(0, 0, 1, 0, 7, 8)
# input cycles from a count start to the fout rise that it leads, at least one core cycle
LEAD = 8


def count_start(code):
    """A settled state at least LEAD input cycles before a rising fout edge, with every clock low.

    Stage 1's QD high holds CKO low and stage 2's Q low holds core_out low, so that with clk_in low
    every register of the core and the counters rests in its clock-low phase. Returns the state and
    the number of clk_in rising edges from it to that fout rise.
    """
    check_code(code)
    now = State()
    states = [now]
    for _ in range(LIMIT):
        now = step(now, code)
        states.append(now)
    rises = [cycle for cycle in range(1, len(states)) if states[cycle].p >> 2 & 1 and not states[cycle - 1].p >> 2 & 1]
    if len(rises) < RISES:
        raise ValueError(f"{len(rises)} rising fout edges in {LIMIT} cycles at code {code}")
    rise = rises[RISES - 1]
    for lead in range(LEAD, rise):
        start = states[rise - lead]
        if start.qd and not start.q2:
            return start, lead
    raise ValueError(f"no state with every clock low before the fout rise at cycle {rise}")
