import itertools
import re
from collections import deque
from dataclasses import dataclass, field

TOKEN = re.compile(r"\s*(?:([A-Za-z_][\w\[\]]*)|([01])|(.))")


class LogicError(Exception):
    pass


def _tokens(text):
    found, position = [], 0
    text = text.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        name, constant, symbol = match.groups()
        position = match.end()
        if symbol is not None and symbol not in "!'&*|+^()":
            raise LogicError(f"{text!r}: unknown symbol {symbol!r}")
        found.append(name or constant or symbol)
    return found


def _and(values):
    if 0 in values:
        return 0
    return None if None in values else 1


def _or(values):
    if 1 in values:
        return 1
    return None if None in values else 0


def _not(value):
    return None if value is None else 1 - value


def _xor(first, second):
    return None if first is None or second is None else first ^ second


def evaluate(text, levels):
    """A Liberty function over 0, 1 and None (unknown), with ! and ' (not), ^, & or * or a space (and), | or + (or)."""
    tokens, position = _tokens(text), 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def primary():
        token = take() if peek() is not None else None
        if token is None:
            raise LogicError(f"{text!r} ends early")
        if token == "!":
            return _not(primary())
        if token == "(":
            value = disjunction()
            if peek() != ")":
                raise LogicError(f"{text!r}: unbalanced parentheses")
            take()
        elif token in ("0", "1"):
            value = int(token)
        elif re.fullmatch(r"[A-Za-z_][\w\[\]]*", token):
            if token not in levels:
                raise LogicError(f"{text!r} names {token}, which is no pin or state")
            value = levels[token]
        else:
            raise LogicError(f"{text!r}: unexpected {token!r}")
        while peek() == "'":
            take()
            value = _not(value)
        return value

    def exclusive():
        value = primary()
        while peek() == "^":
            take()
            value = _xor(value, primary())
        return value

    def conjunction():
        values = [exclusive()]
        while peek() is not None and peek() not in ("|", "+", ")"):
            if peek() in ("&", "*"):
                take()
            values.append(exclusive())
        return _and(values)

    def disjunction():
        values = [conjunction()]
        while peek() in ("|", "+"):
            take()
            values.append(conjunction())
        return _or(values)

    value = disjunction()
    if position != len(tokens):
        raise LogicError(f"{text!r}: unexpected {tokens[position]!r}")
    return value


@dataclass(frozen=True)
class Flop:
    state: str
    inverse: str
    clock: str
    next_state: str


@dataclass
class Model:
    """A cell's function: outputs of inputs and flop states, and flops that take next_state at the rising clock."""

    name: str
    inputs: list
    outputs: list
    functions: dict
    flops: list = field(default_factory=list)
    start: dict = None
    start_nets: dict = field(default_factory=dict)

    @property
    def clocks(self):
        return sorted({flop.clock for flop in self.flops})

    @property
    def data(self):
        """Inputs that a flop samples, other than its clock."""
        named = set()
        for flop in self.flops:
            named |= set(re.findall(r"[A-Za-z_][\w\[\]]*", flop.next_state))
        return [pin for pin in self.inputs if pin in named and pin not in self.clocks]

    def levels(self, state, vector):
        levels = dict(zip(self.inputs, vector))
        for flop, value in zip(self.flops, state):
            levels[flop.state] = value
            levels[flop.inverse] = _not(value)
        for pin in self.outputs:
            levels[pin] = evaluate(self.functions[pin], levels)
        return levels

    def shown(self, state, vector):
        levels = self.levels(state, vector)
        return tuple(levels[pin] for pin in self.outputs)

    def step(self, state, old, new):
        """The flop states after the inputs move from old to new."""
        before = self.levels(state, old)
        rising = {pin for pin, a, b in zip(self.inputs, old, new) if a == 0 and b == 1}
        return tuple(evaluate(flop.next_state, before) if flop.clock in rising else value
                     for flop, value in zip(self.flops, state))

    def initial(self):
        state = tuple((self.start or {}).get(flop.state) for flop in self.flops)
        return state, tuple(0 for _ in self.inputs)

    def known(self, node):
        return None not in self.shown(*node) and None not in node[0]

    def paths(self):
        """{(state, vector): the shortest list of vectors from power-up}, over single input changes."""
        start = self.initial()
        found, queue = {start: [start[1]]}, deque([start])
        while queue:
            state, vector = queue.popleft()
            for at in range(len(self.inputs)):
                new = tuple(1 - level if k == at else level for k, level in enumerate(vector))
                node = (self.step(state, vector, new), new)
                if node not in found:
                    found[node] = found[(state, vector)] + [new]
                    queue.append(node)
        return found


@dataclass(frozen=True)
class Change:
    """One input moves from a known state: where it starts, what moves and what the outputs do."""

    start: tuple
    pin: str
    edge: int
    end: tuple
    before: tuple
    after: tuple

    def switching(self, outputs):
        return {pin: after for pin, before, after in zip(outputs, self.before, self.after) if before != after}


def changes(model):
    found = []
    for node in model.paths():
        if not model.known(node):
            continue
        state, vector = node
        for at, pin in enumerate(model.inputs):
            new = tuple(1 - level if k == at else level for k, level in enumerate(vector))
            end = (model.step(state, vector, new), new)
            if model.known(end):
                found.append(Change(node, pin, new[at], end, model.shown(*node), model.shown(*end)))
    return found


@dataclass(frozen=True)
class Race:
    """A data change and a clock edge whose order decides what the cell stores."""

    start: tuple
    data: str
    edge: int
    clock: str
    before: tuple
    data_first: tuple
    clock_first: tuple


def apply(model, node, pins):
    state, vector = node
    for pin in pins:
        at = model.inputs.index(pin)
        new = tuple(1 - level if k == at else level for k, level in enumerate(vector))
        state, vector = model.step(state, vector, new), new
    return state, vector


def races(model):
    found = []
    for node in model.paths():
        if not model.known(node):
            continue
        levels = dict(zip(model.inputs, node[1]))
        for clock, data in itertools.product(model.clocks, model.data):
            if levels[clock] != 0:
                continue
            data_first = apply(model, node, [data, clock])
            clock_first = apply(model, node, [clock, data])
            if model.shown(*data_first) != model.shown(*clock_first):
                found.append(Race(node, data, 1 - levels[data], clock, model.shown(*node),
                                  model.shown(*data_first), model.shown(*clock_first)))
    return found


def pulses(model):
    """(start, clock, level at the start) where a pulse of the clock changes what the cell shows."""
    found = []
    for node in model.paths():
        if not model.known(node):
            continue
        levels = dict(zip(model.inputs, node[1]))
        for clock in model.clocks:
            after = apply(model, node, [clock, clock])
            if model.shown(*after) != model.shown(*node):
                found.append((node, clock, levels[clock]))
    return found
