"""rodivo.overlay: the kit's flow platform with the library's cells in place of the kit's."""

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from rodivo import overlay

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "overlay"
KIT = Path(os.environ.get("FLOW_HOME", "")) / "platforms" / "ihp-sg13g2"
CELLS = ["rodivo_inv_1", "rodivo_inv_4", "rodivo_buf_4", "rodivo_nandor_1", "rodivo_nand2_1", "rodivo_tiehi", "rodivo_tielo",
         "rodivo_tap_1", "rodivo_fill_1", "rodivo_fill_2", "rodivo_tspc_dff_1", "rodivo_tspc_dff_2", "rodivo_tspc_div23_1",
         "rodivo_tspc_div23_4"]
CENTRAL = ["rodivo_inv_1", "rodivo_tap_1", "rodivo_fill_1", "rodivo_tspc_dff_1", "rodivo_tspc_div23_1"]
SITE = ROOT / "lef" / "rodivo_site.lef"


def build(out, cells=CELLS, kit=KIT, lef=ROOT / "lef", site=SITE, gds=ROOT / "build" / "gds", lib=ROOT / "lib"):
    return overlay.build(kit, out, cells, lef, site, gds, lib)


def test_overlay(tmp_path):
    assert (KIT / "config.mk").is_file(), "FLOW_HOME does not hold the kit's ihp-sg13g2 flow platform"
    out = tmp_path / "platform"
    lib = build(out)
    assert (lib["tap"], lib["fills"]) == ("rodivo_tap_1", ["rodivo_fill_1", "rodivo_fill_2"])
    # the kit's cell views are gone from the copy, its technology files are there unchanged
    assert not list(out.glob("lef/sg13g2_stdcell.lef")) and not list(out.glob("lib/sg13g2_stdcell_*.lib"))
    assert not (out / "gds" / "sg13g2_stdcell.gds").exists()
    assert (out / "lef" / "sg13g2_tech.lef").read_bytes() == (KIT / "lef" / "sg13g2_tech.lef").read_bytes()
    assert (KIT / "lef" / "sg13g2_stdcell.lef").is_file()
    for name in overlay.OVERLAY_FILES:
        assert (out / name).read_bytes() == (ROOT / "platform" / name).read_bytes()
    merged = (out / "lef" / "rodivo_stdcell.lef").read_text()
    assert merged.count("\nSITE rodivo_site") == 1
    assert sorted(overlay.read_macros(merged, "merged")) == sorted(CELLS)
    layout = db.Layout()
    layout.read(str(out / "gds" / "rodivo_stdcell.gds"))
    assert sorted(c.name for c in layout.top_cells()) == sorted(CELLS)
    mk = (out / "rodivo.mk").read_text()
    assert "export RODIVO_TAP_CELL = rodivo_tap_1\n" in mk
    assert "export RODIVO_FILL_CELLS = rodivo_fill_1 rodivo_fill_2\n" in mk
    assert "export TIEHI_CELL_AND_PORT = rodivo_tiehi H\n" in mk
    assert "export TIELO_CELL_AND_PORT = rodivo_tielo L\n" in mk
    assert "export SKIP_REPAIR_TIE_FANOUT = 1\n" in mk


def test_overlay_without_tie_cells(tmp_path):
    build(tmp_path / "platform", cells=CENTRAL)
    mk = (tmp_path / "platform" / "rodivo.mk").read_text()
    assert "export TIEHI_CELL_AND_PORT =\n" in mk and "export TIELO_CELL_AND_PORT =\n" in mk
    assert "export RODIVO_FILL_CELLS = rodivo_fill_1\n" in mk


@pytest.mark.parametrize("change, words", [
    ({"kit": CASES / "nokit"}, "is not the kit's ihp-sg13g2 platform"),
    ({"cells": CELLS + ["nokit_inv_1"]}, "missing LEF .*nokit_inv_1"),
    ({"lef": CASES, "cells": ["nokit_inv_1"]}, "no MACRO nokit_inv_1"),
    ({"lef": CASES, "cells": ["rodivo_inv_1"]}, "MACRO rodivo_inv_1 has no CLASS"),
    ({"lef": CASES, "cells": ["coresite_inv_1"]}, "not on site rodivo_site"),
    ({"site": CASES / "no_site.lef"}, "no SITE"),
    ({"site": CASES / "no_such_site.lef"}, "missing site LEF"),
    ({"cells": ["rodivo_inv_1", "rodivo_fill_1"]}, "one tap cell"),
    ({"cells": ["rodivo_inv_1", "rodivo_tap_1"]}, "no fill cell"),
    ({"cells": []}, "no cells"),
    ({"lib": CASES}, "missing Liberty"),
])
def test_refused(tmp_path, change, words):
    with pytest.raises(overlay.OverlayError, match=words):
        build(tmp_path / "platform", **change)
    assert not (tmp_path / "platform").exists()


def test_missing_gds(tmp_path):
    with pytest.raises(overlay.OverlayError, match="missing GDS .*rodivo_inv_1"):
        build(tmp_path / "platform", gds=tmp_path)
    assert not (tmp_path / "platform").exists()


def test_refused_on_the_command_line(tmp_path):
    done = subprocess.run([sys.executable, "-m", "rodivo.overlay", "--out", str(tmp_path / "p"), "--kit", str(KIT),
                           "rodivo_inv_1", "nokit_tap_1"], capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 1
    assert "nokit_tap_1" in done.stderr
