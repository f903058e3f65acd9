import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from rodivo import liberty
from rodivo.characterize import spice, writer
from rodivo.characterize.corners import CORNERS, Corner, corner
from rodivo.characterize.spice import SpiceError

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
EXTRACTED = ROOT / "build" / "extracted"
KINDS = {"tt": "typ", "ss": "slow", "ff": "fast"}


def signoff_corners():
    """{name: keys} of every [[corner]] in the signoff configuration and the limits file it includes."""
    found = {}
    for name in ("rodivo.limits.toml", "rodivo.toml"):
        with open(ROOT / "signoff" / name, "rb") as stream:
            for entry in tomllib.load(stream).get("corner", []):
                found.setdefault(entry["name"], {}).update(entry)
    return found


def library_name(entry):
    """The Liberty name that a corner's process, supply and temperature give, as the kit names its own."""
    volts = f"{entry.vdd:.2f}".replace(".", "p")
    degrees = f"m{-entry.temp:g}" if entry.temp < 0 else f"{entry.temp:g}"
    return f"rodivo_{KINDS[entry.process]}_{volts}V_{degrees}C"


def header_lines(entry):
    text = writer.Text()
    writer.header(text, entry)
    return text.lines


# the corner table

def test_fast_corner_entry():
    assert corner("ff") == Corner("ff", "ff", 1.32, -40, "rodivo_fast_1p32V_m40C")


def test_corners_are_those_of_the_signoff_configuration():
    configured = signoff_corners()
    assert sorted(configured) == sorted(CORNERS)
    for name, entry in CORNERS.items():
        keys = configured[name]
        assert (keys["process"], keys["vdd"], keys["temp"]) == (entry.process, entry.vdd, entry.temp), name
        assert keys["lib"] == [f"lib/{entry.library}.lib"], name


def test_slow_and_fast_corners_take_their_own_resistor_and_capacitor_models():
    configured = signoff_corners()
    assert (configured["ss"]["res"], configured["ss"]["cap"]) == ("wcs", "wcs")
    assert (configured["ff"]["res"], configured["ff"]["cap"]) == ("bcs", "bcs")


@pytest.mark.parametrize("name", list(CORNERS))
def test_library_name_states_the_corner(name):
    assert CORNERS[name].library == library_name(CORNERS[name])


def test_library_name_off_by_one_step_is_caught():
    entry = CORNERS["ff"]
    assert library_name(Corner("ff", "ff", 1.31, -40, entry.library)) != entry.library
    assert library_name(Corner("ff", "ff", 1.32, -39, entry.library)) != entry.library
    assert library_name(Corner("ff", "ss", 1.32, -40, entry.library)) != entry.library


def test_unknown_corner_fails():
    with pytest.raises(KeyError, match="the corners are tt, ss, ff"):
        corner("fs")


def test_command_line_with_an_unknown_corner_fails(tmp_path):
    command = [sys.executable, "-m", "rodivo.characterize", "--out", str(tmp_path / "lib"), "--work", str(tmp_path / "work"),
               "--workers", "1", "--corner", "fs", "rodivo_inv_1"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert "no corner 'fs'" in done.stderr
    assert not (tmp_path / "lib").exists()


# the kit's models

@pytest.mark.parametrize("name", list(CORNERS))
def test_kit_holds_the_models_of_each_corner(name):
    sections = re.findall(r"^\.lib\s+(\S+)", (KIT / "models" / "cornerMOSlv.lib").read_text(), re.M | re.I)
    assert f"mos_{CORNERS[name].process}" in sections


def test_corner_without_kit_models_fails(tmp_path):
    entry = Corner("xx", "xx", 1.2, 25, "rodivo_none_1p20V_25C")
    deck = "\n".join(["* inverter at a corner the kit does not have", *spice.header(entry, EXTRACTED / "rodivo_inv_1.spice"),
                      "v_vdd vdd 0 1.2", "v_vss vss 0 0", "v_a a 0 0", "xdut a y vdd vss rodivo_inv_1",
                      ".control", "op", "print v(y)", ".endc", ".end"]) + "\n"
    with pytest.raises(SpiceError):
        spice.run(deck, tmp_path, "missing")


# the Liberty header

def test_fast_header_states_its_conditions():
    lines = [line.strip() for line in header_lines(CORNERS["ff"])]
    assert lines[0] == "library (rodivo_fast_1p32V_m40C) {"
    for line in ("nom_temperature : -40;", "nom_voltage : 1.32;", "operating_conditions (fast_1p32V_m40C) {",
                 "temperature : -40;", "voltage : 1.32;", "default_operating_conditions : fast_1p32V_m40C;",
                 "voltage_map (VDD, 1.32);"):
        assert line in lines, line


# the fast view against the typical one

def delay_tables(library):
    found = {}
    for cell in library.all("cell"):
        for pin in cell.all("pin"):
            for timing in pin.all("timing"):
                for kind in ("cell_rise", "cell_fall"):
                    for group in timing.all(kind):
                        found[(cell.name, pin.name, timing.get("related_pin"), kind)] = liberty.table(group, library)
    return found


def test_fast_view_holds_the_cells_of_the_typical_view():
    typical = liberty.read(ROOT / "lib" / f"{CORNERS['tt'].library}.lib")
    fast = liberty.read(ROOT / "lib" / f"{CORNERS['ff'].library}.lib")
    assert [cell.name for cell in fast.all("cell")] == [cell.name for cell in typical.all("cell")]
    assert sorted(delay_tables(fast)) == sorted(delay_tables(typical))


def test_fast_view_is_faster_than_the_typical_view_at_every_delay_point():
    typical = delay_tables(liberty.read(ROOT / "lib" / f"{CORNERS['tt'].library}.lib"))
    fast = delay_tables(liberty.read(ROOT / "lib" / f"{CORNERS['ff'].library}.lib"))
    slower = []
    for key, table in fast.items():
        for slew in (0.01, 0.03, 0.07, 0.15, 0.3):
            for load in (0.5, 2, 5, 12, 30):
                if table.at(slew, load) >= typical[key].at(slew, load):
                    slower.append((*key, slew, load))
    assert not slower, slower
