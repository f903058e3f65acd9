import re
from dataclasses import dataclass, field
from pathlib import Path

TOKEN = re.compile(r'\s+|/\*.*?\*/|//[^\n]*|\\\n|"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+', re.S)


TIME_UNITS = {"1ps": 1e-12, "1ns": 1e-9, "1us": 1e-6}


class LibertyError(Exception):
    pass


def time_unit(library):
    """The library's time unit in seconds."""
    unit = str(library.get("time_unit", "")).replace(" ", "")
    if unit not in TIME_UNITS:
        raise LibertyError(f"time_unit {unit or 'is missing'}, not one of {', '.join(TIME_UNITS)}")
    return TIME_UNITS[unit]


@dataclass
class Group:
    kind: str
    names: list
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    @property
    def name(self):
        return self.names[0] if self.names else ""

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def find(self, kind, name=None):
        found = [group for group in self.all(kind) if name is None or group.name == name]
        if len(found) != 1:
            raise LibertyError(f"{self.kind} {self.name}: {len(found)} groups {kind} {name or ''}, not one")
        return found[0]

    def get(self, key, default=None):
        return self.attributes.get(key, default)

    def number(self, key):
        if key not in self.attributes:
            raise LibertyError(f"{self.kind} {self.name} has no {key}")
        try:
            return float(self.attributes[key])
        except (TypeError, ValueError):
            raise LibertyError(f"{self.kind} {self.name}: {key} is not a number: {self.attributes[key]}") from None


def _tokens(text):
    line = 1
    for match in TOKEN.finditer(text):
        word = match.group()
        if word.isspace() or word.startswith(("/*", "//", "\\")):
            line += word.count("\n")
            continue
        yield word[1:-1] if word.startswith('"') else word, line


def parse(text, source="liberty"):
    tokens = list(_tokens(text))
    position = 0

    def take(expected=None):
        nonlocal position
        if position >= len(tokens):
            raise LibertyError(f"{source}: ends inside a group")
        word, line = tokens[position]
        if expected is not None and word != expected:
            raise LibertyError(f"{source}:{line}: expected {expected!r}, found {word!r}")
        position += 1
        return word

    def arguments():
        values = []
        take("(")
        while position < len(tokens) and tokens[position][0] != ")":
            values.append(take())
            if position < len(tokens) and tokens[position][0] == ",":
                take(",")
        take(")")
        return values

    def body(group):
        while True:
            if position >= len(tokens):
                raise LibertyError(f"{source}: group {group.kind} {group.name} is not closed")
            if tokens[position][0] == "}":
                take("}")
                return group
            key = take()
            following = tokens[position][0] if position < len(tokens) else None
            if following == ":":
                take(":")
                value = take()
                take(";")
                group.attributes[key] = value
            elif following == "(":
                values = arguments()
                if position < len(tokens) and tokens[position][0] == "{":
                    take("{")
                    group.groups.append(body(Group(key, values)))
                else:
                    take(";")
                    if key in COMPLEX:
                        group.attributes.setdefault(key, []).append(values)
                    else:
                        group.attributes[key] = values
            else:
                raise LibertyError(f"{source}:{tokens[position - 1][1]}: {key!r} is neither an attribute nor a group")

    if not tokens:
        raise LibertyError(f"{source} is empty")
    kind = take()
    if kind != "library":
        raise LibertyError(f"{source} does not start with a library group")
    top = Group(kind, arguments())
    take("{")
    body(top)
    if position != len(tokens):
        raise LibertyError(f"{source}:{tokens[position][1]}: text after the library group")
    return top


# complex attributes that may appear more than once in a group
COMPLEX = {"voltage_map", "fanout_length"}


def read(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path} is missing")
    return parse(path.read_text(), str(path))


def floats(values):
    text = ",".join(values) if isinstance(values, list) else values
    try:
        return [float(word) for word in re.split(r"[,\s]+", text.strip()) if word]
    except ValueError:
        raise LibertyError(f"not a list of numbers: {text[:60]}") from None


@dataclass
class Table:
    slews: list
    loads: list
    values: list

    def at(self, first, second=None):
        """The entry at a grid point; a point off the grid is refused, since the tables are never extrapolated."""
        row = _index(self.slews, first, "index_1")
        if second is None:
            if self.loads:
                raise LibertyError("a two-axis table needs both indices")
            return self.values[row]
        return self.values[row][_index(self.loads, second, "index_2")]


def _index(axis, value, name):
    for position, point in enumerate(axis):
        if abs(point - value) <= 1e-9 * max(1.0, abs(point)):
            return position
    raise LibertyError(f"{value:g} is not a point of {name} ({', '.join(f'{point:g}' for point in axis)})")


def table(group, library=None):
    """The index and values of a table group; an index the group leaves out comes from its template."""
    template = None
    if library is not None and group.name not in ("scalar", ""):
        found = [other for other in library.groups if other.kind.endswith("_template") and other.name == group.name]
        template = found[0] if found else None
    first = group.get("index_1", template.get("index_1") if template else None)
    second = group.get("index_2", template.get("index_2") if template else None)
    rows = [floats(row) for row in group.get("values", [])]
    if not rows:
        raise LibertyError(f"table {group.kind} has no values")
    slews = floats(first) if first else []
    loads = floats(second) if second else []
    if loads:
        if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
            raise LibertyError(f"table {group.kind}: values are not {len(slews)} x {len(loads)}")
        return Table(slews, loads, rows)
    values = [value for row in rows for value in row]
    if len(values) != max(1, len(slews)):
        raise LibertyError(f"table {group.kind}: {len(values)} values for {len(slews)} index points")
    return Table(slews, [], values)
