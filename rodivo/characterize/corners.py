from dataclasses import dataclass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    library: str


# one entry a corner
CORNERS = {
    corner.name: corner
    for corner in (
        Corner("tt", "tt", 1.20, 25, "rodivo_typ_1p20V_25C"),
        Corner("ss", "ss", 1.08, 125, "rodivo_slow_1p08V_125C"),
        Corner("ff", "ff", 1.32, -40, "rodivo_fast_1p32V_m40C"),
    )
}


def corner(name):
    if name not in CORNERS:
        raise KeyError(f"no corner {name!r}; the corners are {', '.join(CORNERS)}")
    return CORNERS[name]
