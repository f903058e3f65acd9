import math
from pathlib import Path


class BenchError(Exception):
    pass


def read_columns(path, count, skip=0, increasing=False, names=""):
    """The columns of a wave file that wrdata wrote with wr_singlescale: time and count - 1 vectors.

    ngspice repeats a time point at a breakpoint, so times may stand still unless increasing is asked for.
    """
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    columns = [[] for _ in range(count)]
    lines = path.read_text().splitlines()
    for number, line in enumerate(lines[skip:], skip + 1):
        words = line.split()
        if not words:
            continue
        if len(words) != count:
            raise BenchError(f"{path}:{number} has {len(words)} columns, not {count}" + f" ({names})" * bool(names))
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{path}:{number} is not a line of numbers: {line.strip()[:60]}") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path}:{number} is not a line of finite numbers")
        for column, value in zip(columns, values):
            column.append(value)

    times = columns[0]
    if len(times) < 2:
        raise BenchError(f"{path} holds no waveform")
    if increasing and any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise BenchError(f"{path} has times that do not increase")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise BenchError(f"{path} has times that go backwards")
    return columns
