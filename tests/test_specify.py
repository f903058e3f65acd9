import copy
import re
import subprocess
import sys
from pathlib import Path

import pytest

from rodivo import liberty
from rodivo.characterize import specify
from rodivo.liberty import LibertyError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
TYPICAL = ROOT / "lib" / "rodivo_typ_1p20V_25C.lib"
CELLS = ["rodivo_inv_1", "rodivo_inv_4", "rodivo_buf_4", "rodivo_nandor_1", "rodivo_tspc_dff_1", "rodivo_tspc_dff_2",
         "rodivo_tspc_div23_1"]
TIES = ["rodivo_tiehi", "rodivo_tielo"]

NUMBER = r"(-?\d+\.\d{3})"
DELAY = re.compile(rf"^\((?:posedge (\w+) => \((\w+) : [\w, ]+\)|(\w+) [-+]?=> (\w+))\) = \({NUMBER}, {NUMBER}\);$")
SETUP_HOLD = re.compile(rf"^\$setuphold\(posedge (\w+), (posedge|negedge) (\w+), {NUMBER}, {NUMBER}\);$")
WIDTH = re.compile(rf"^\$width\((posedge|negedge) (\w+), {NUMBER}\);$")


def specify_lines(name):
    text = (ROOT / "verilog" / f"{name}.v").read_text()
    found = re.search(r"^\s*specify\s*$(.*?)^\s*endspecify\s*$", text, re.S | re.M)
    assert found, f"{name}.v has no specify block"
    return [line.strip() for line in found[1].splitlines() if line.strip()]


def entry(library, cell, pin, related, timing_type, kind, point):
    found = [group for group in cell.find("pin", pin).all("timing")
             if group.get("related_pin") == related and group.get("timing_type", "combinational") == timing_type]
    assert len(found) == 1, f"{cell.name}: {len(found)} {timing_type} arcs from {related} to {pin}"
    return liberty.table(found[0].find(kind), library).at(*point)


# specify values against the Liberty entries

@pytest.mark.parametrize("name", CELLS)
def test_specify_values_equal_the_liberty_entries(name):
    library = liberty.read(TYPICAL)
    cell = library.find("cell", name)
    delays = setups = widths = 0
    for line in specify_lines(name):
        if found := DELAY.match(line):
            clock, clocked, related, pin, rise, fall = found.groups()
            timing_type = "rising_edge" if clock else "combinational"
            related, pin = (clock, clocked) if clock else (related, pin)
            for kind, printed in (("cell_rise", rise), ("cell_fall", fall)):
                assert f"{entry(library, cell, pin, related, timing_type, kind, specify.DELAY_POINT):.3f}" == printed, line
            delays += 1
        elif found := SETUP_HOLD.match(line):
            clock, edge, data, setup, hold = found.groups()
            kind = "rise_constraint" if edge == "posedge" else "fall_constraint"
            for timing_type, printed in (("setup_rising", setup), ("hold_rising", hold)):
                assert f"{entry(library, cell, data, clock, timing_type, kind, specify.CONSTRAINT_POINT):.3f}" == printed, line
            setups += 1
        elif found := WIDTH.match(line):
            edge, clock, width = found.groups()
            kind = "rise_constraint" if edge == "posedge" else "fall_constraint"
            value = entry(library, cell, clock, clock, "min_pulse_width", kind, (specify.PULSE_POINT,))
            assert f"{value:.3f}" == width, line
            widths += 1
        else:
            pytest.fail(f"{name}.v: unread specify line {line!r}")

    arcs = [group for pin in cell.all("pin") for group in pin.all("timing")]
    assert delays == sum(group.get("timing_type", "combinational") in ("combinational", "rising_edge") for group in arcs)
    assert setups == sum(group.get("timing_type") == "setup_rising" for group in arcs) * 2
    assert widths == sum(group.get("timing_type") == "min_pulse_width" for group in arcs) * 2


def test_flip_flop_specify_block_is_not_empty():
    lines = specify_lines("rodivo_tspc_dff_1")
    assert sum(bool(DELAY.match(line)) for line in lines) == 2
    assert sum(bool(SETUP_HOLD.match(line)) for line in lines) == 2
    assert sum(bool(WIDTH.match(line)) for line in lines) == 2


def generate(folder, cells):
    command = [sys.executable, "-m", "rodivo.characterize.specify", "--lib", str(TYPICAL), "--models", "verilog",
               "--out", str(folder), *cells]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    return {name: (folder / f"{name}.v").read_text() for name in cells}


def test_generator_rewrites_the_committed_models(tmp_path):
    for name, text in generate(tmp_path, CELLS).items():
        assert text == (ROOT / "verilog" / f"{name}.v").read_text()


def test_tie_cells_get_no_specify_block(tmp_path):
    for name, text in generate(tmp_path, TIES).items():
        assert "specify" not in text
        assert text == (ROOT / "verilog" / f"{name}.v").read_text()


# cells lacking an arc

def flip_flop():
    library = liberty.read(TYPICAL)
    return library, copy.deepcopy(library.find("cell", "rodivo_tspc_dff_1"))


def drop_timing(cell, pin, timing_type):
    group = cell.find("pin", pin)
    group.groups = [timing for timing in group.groups if not (timing.kind == "timing" and timing.get("timing_type") == timing_type)]


def drop_table(cell, pin, timing_type, kind):
    for timing in cell.find("pin", pin).all("timing"):
        if timing.get("timing_type") == timing_type:
            timing.groups = [table for table in timing.groups if table.kind != kind]


def test_delay_arc_lacking_its_fall_table_fails():
    library, cell = flip_flop()
    drop_table(cell, "Q", "rising_edge", "cell_fall")
    with pytest.raises(LibertyError):
        specify.block(cell, library, "test")


def test_output_lacking_its_clock_arc_fails():
    library, cell = flip_flop()
    drop_timing(cell, "Q", "rising_edge")
    with pytest.raises(LibertyError):
        specify.block(cell, library, "test")


def test_data_pin_lacking_its_hold_arc_fails():
    library, cell = flip_flop()
    drop_timing(cell, "D", "hold_rising")
    with pytest.raises(LibertyError):
        specify.block(cell, library, "test")


def test_data_pin_lacking_its_setup_arc_fails():
    library, cell = flip_flop()
    drop_timing(cell, "D", "setup_rising")
    with pytest.raises(LibertyError):
        specify.block(cell, library, "test")


def test_clock_lacking_its_low_pulse_width_fails():
    library, cell = flip_flop()
    drop_table(cell, "CLK", "min_pulse_width", "fall_constraint")
    with pytest.raises(LibertyError):
        specify.block(cell, library, "test")


def test_command_line_on_a_cell_lacking_its_hold_arc_fails(tmp_path):
    command = [sys.executable, "-m", "rodivo.characterize.specify", "--lib", str(CASES / "specify_dff_no_hold.lib"),
               "--models", "verilog", "--out", str(tmp_path), "rodivo_tspc_dff_1"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "specify:" in done.stderr and "hold_rising" in done.stderr
    assert not (tmp_path / "rodivo_tspc_dff_1.v").exists()


def test_command_line_on_a_cell_missing_from_the_liberty_fails(tmp_path):
    command = [sys.executable, "-m", "rodivo.characterize.specify", "--lib", str(CASES / "specify_dff_no_hold.lib"),
               "--models", "verilog", "--out", str(tmp_path), "rodivo_tspc_div23_1"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "specify:" in done.stderr
