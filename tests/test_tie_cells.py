"""Tie cells: output level and leakage from a supply ramp in ngspice, against the Liberty views.

signoff's arcs check has no arc to simulate in a tie cell, so its leakage is compared here with a
second simulation: a DC sweep of VDD from 0 V, which reaches the held state the way power-up does,
where the characteriser takes one operating point from node sets.
"""

from pathlib import Path

import pytest

from rodivo import liberty
from rodivo.characterize import spice
from rodivo.characterize.corners import CORNERS

ROOT = Path(__file__).resolve().parents[1]
TIES = {"rodivo_tiehi": ("H", 1), "rodivo_tielo": ("L", 0)}


def ramp(cell, pin, corner, folder):
    deck = "\n".join([
        f"* {cell}: supply ramp",
        *spice.header(corner, ROOT / "build" / "extracted" / f"{cell}.spice"),
        f"v_vdd vdd 0 {corner.vdd:g}",
        "v_vss vss 0 0",
        f"xdut out vdd vss {cell}",
        "c_out out 0 1f",
        ".control",
        f"dc v_vdd 0 {corner.vdd:g} 0.01",
        "let last = length(v(out)) - 1",
        "let level = v(out)[last]",
        "let supply = -i(v_vdd)[last]",
        "print level",
        "print supply",
        ".endc",
        ".end",
    ]) + "\n"
    log = spice.run(deck, folder, "ramp")
    levels, supplies = spice.printed(log, "level"), spice.printed(log, "supply")
    assert len(levels) == 1 and len(supplies) == 1, f"{cell}: the ramp printed no figures"
    return levels[0], supplies[0] * corner.vdd


@pytest.mark.parametrize("corner_name", list(CORNERS))
@pytest.mark.parametrize("cell", sorted(TIES))
def test_tie_cell_level_and_leakage(tmp_path, cell, corner_name):
    corner = CORNERS[corner_name]
    pin, high = TIES[cell]
    level, watts = ramp(cell, pin, corner, tmp_path)
    assert abs(level - high * corner.vdd) < 0.01 * corner.vdd
    library = liberty.read(ROOT / "lib" / f"{corner.library}.lib")
    written = float(library.find("cell", cell).get("cell_leakage_power")) * 1e-12
    assert watts == pytest.approx(written, rel=0.10)
