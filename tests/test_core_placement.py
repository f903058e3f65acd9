import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DEF = ROOT / "build" / "block" / "rodivo_core.def"
ROW_HEIGHT = 5040

# the group of block/core/place_core.tcl, row by row from the bottom
GROUP = [
    ["core_in_inv", "core_clk_buf", "stage1"],
    ["stage2", "mc_nand", "core_buf", "core_tie"],
]
COMPONENT = re.compile(r"^\s*-\s+(\S+)\s+(\S+)\s+\+\s+(PLACED|FIXED|FIRM)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\S+)")


def widths():
    found = {}
    for lef in (ROOT / "lef").glob("*.lef"):
        size = re.search(r"SIZE\s+([\d.]+)\s+BY", lef.read_text())
        if size:
            found[lef.stem] = round(float(size.group(1)) * 1000)
    return found


def components(text):
    placed = {}
    for line in text.splitlines():
        match = COMPONENT.match(line)
        if match:
            name, cell, status, x, y, orient = match.groups()
            placed[name] = (cell, status, int(x), int(y), orient)
    return placed


def check_group(placed, sizes):
    """Problems with the core group: every cell fixed, each row abutted, the rows stacked from one left edge."""
    problems = []
    left = None
    for number, row in enumerate(GROUP):
        for name in row:
            if name not in placed:
                problems.append(f"{name} is not placed")
        if problems:
            continue
        cells = [placed[name] for name in row]
        base_y = placed[GROUP[0][0]][3]
        left = placed[GROUP[0][0]][2] if left is None else left
        x = left
        for name, (cell, status, cell_x, cell_y, _) in zip(row, cells):
            if status not in ("FIXED", "FIRM"):
                problems.append(f"{name} is {status}, not fixed")
            if cell_y != base_y + number * ROW_HEIGHT:
                problems.append(f"{name} lies at y = {cell_y}, not in row {number} of the group")
            if cell_x != x:
                problems.append(f"{name} lies at x = {cell_x}, not against its left neighbour at {x}")
            x = cell_x + sizes[cell]
    return problems


def test_core_group_is_fixed_and_abutted():
    if not DEF.is_file():
        pytest.fail(f"{DEF} is missing: run make block first")
    placed = components(DEF.read_text())
    assert check_group(placed, widths()) == []
    # stage 2 in its row's orientation, so that its clock pin lies above stage 1's CKO
    assert placed["stage2"][4] == placed["mc_nand"][4]


def test_a_gap_in_the_group_is_found():
    sizes = widths()
    placed = components(DEF.read_text()) if DEF.is_file() else pytest.fail(f"{DEF} is missing")
    cell, status, x, y, orient = placed["mc_nand"]
    placed["mc_nand"] = (cell, status, x + 480, y, orient)
    problems = check_group(placed, sizes)
    assert problems[0] == f"mc_nand lies at x = {x + 480}, not against its left neighbour at {x}"
    # and core_buf, which mc_nand now overlaps
    assert len(problems) == 2 and problems[1].startswith("core_buf lies at")


def test_a_placed_cell_in_the_group_is_found():
    sizes = widths()
    placed = components(DEF.read_text()) if DEF.is_file() else pytest.fail(f"{DEF} is missing")
    cell, _, x, y, orient = placed["mc_nand"]
    placed["mc_nand"] = (cell, "PLACED", x, y, orient)
    assert check_group(placed, sizes) == ["mc_nand is PLACED, not fixed"]


def test_a_missing_cell_is_found():
    placed = components(DEF.read_text()) if DEF.is_file() else pytest.fail(f"{DEF} is missing")
    del placed["core_tie"]
    assert check_group(placed, widths()) == ["core_tie is not placed"]
