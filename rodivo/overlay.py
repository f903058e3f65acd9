"""Platform overlay: the kit's ihp-sg13g2 flow platform with the library's cells in place of the kit's.

    python -m rodivo.overlay --out build/platform/ihp-sg13g2-rodivo CELL ...

The kit's platform folder ($FLOW_HOME/platforms/ihp-sg13g2) is copied whole to --out; its standard
cell views are deleted from the copy, and the files of platform/ (config.mk, pdn.tcl, tapcell.tcl,
make_tracks.tcl) are put over it. The library's LEF (site and cells) and GDS are merged into one
file each, its Liberty files copied, and rodivo.mk names the tap, fill and tie cells that the cells'
LEF classes give. The copy in $FLOW_HOME is only read.
"""

import argparse
import os
import re
import shutil
import sys
from pathlib import Path

import klayout.db as db

OVERLAY = Path(__file__).resolve().parent.parent / "platform"
OVERLAY_FILES = ("config.mk", "pdn.tcl", "tapcell.tcl", "make_tracks.tcl", "keep_netlist.tcl")
KIT_CELL_VIEWS = ("lef/sg13g2_stdcell.lef", "lib/sg13g2_stdcell_*.lib", "gds/sg13g2_stdcell.gds",
                  "cdl/sg13g2_stdcell.cdl", "verilog/sg13g2_stdcell.v")
LIBERTY = {"typ": "rodivo_typ_1p20V_25C.lib", "slow": "rodivo_slow_1p08V_125C.lib"}

# distance between taps inside a row, in um; the rows are closed by the end caps as well
TAP_DISTANCE = 40
# Metal4 power straps: pitch and offset in um
STRAP_PITCH = 12.0
STRAP_OFFSET = 2.4


class OverlayError(Exception):
    pass


def read_macros(lef_text, source):
    """MACRO name -> (class words, pin names, text of the MACRO block) of one LEF file."""
    macros = {}
    for match in re.finditer(r"^MACRO\s+(\S+)\s*\n(.*?)^END\s+\1\s*$", lef_text, re.M | re.S):
        name, body = match.group(1), match.group(2)
        kind = re.search(r"^\s*CLASS\s+([^;]+);", body, re.M)
        if kind is None:
            raise OverlayError(f"{source}: MACRO {name} has no CLASS")
        pins = re.findall(r"^\s*PIN\s+(\S+)", body, re.M)
        macros[name] = (kind.group(1).split(), pins, match.group(0))
    if not macros and "MACRO" in lef_text:
        raise OverlayError(f"{source}: a MACRO that cannot be read")
    return macros


def read_site(lef_text, source):
    match = re.search(r"^SITE\s+(\S+)\s*\n.*?^END\s+\1\s*$", lef_text, re.M | re.S)
    if match is None:
        raise OverlayError(f"{source}: no SITE")
    return match.group(1), match.group(0)


def library(cells, lef_dir, site_lef):
    """The cells' LEF blocks and the site, with the tap, fill and tie cells that their classes give."""
    if not cells:
        raise OverlayError("no cells given")
    site_path = Path(site_lef)
    if not site_path.is_file():
        raise OverlayError(f"missing site LEF {site_path}")
    site_name, site_text = read_site(site_path.read_text(), site_path)
    blocks, taps, fills, tiehi, tielo = [], [], [], [], []
    for cell in cells:
        path = Path(lef_dir) / f"{cell}.lef"
        if not path.is_file():
            raise OverlayError(f"missing LEF {path} of cell {cell}")
        macros = read_macros(path.read_text(), path)
        if cell not in macros:
            raise OverlayError(f"{path}: no MACRO {cell}")
        kind, pins, text = macros[cell]
        if f"SITE {site_name} ;" not in text:
            raise OverlayError(f"{path}: {cell} is not on site {site_name}")
        blocks.append(text)
        words = kind[1:] if kind[0] == "CORE" else []
        if "WELLTAP" in words:
            taps.append(cell)
        elif "SPACER" in words:
            fills.append(cell)
        elif "TIEHIGH" in words:
            tiehi.append((cell, [p for p in pins if p not in ("VDD", "VSS")]))
        elif "TIELOW" in words:
            tielo.append((cell, [p for p in pins if p not in ("VDD", "VSS")]))
    if len(taps) != 1:
        raise OverlayError(f"one tap cell (CLASS CORE WELLTAP) is needed, found {taps or 'none'}")
    if not fills:
        raise OverlayError("no fill cell (CLASS CORE SPACER)")
    return {"site": site_text, "macros": blocks, "tap": taps[0], "fills": fills,
            "tiehi": tiehi, "tielo": tielo}


def merged_lef(lib):
    header = 'VERSION 5.8 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n'
    body = "\n\n".join([lib["site"]] + lib["macros"])
    return f"# written by rodivo.overlay from the library's LEF files\n{header}\n{body}\n\nEND LIBRARY\n"


def merge_gds(cells, gds_dir, out):
    merged = db.Layout()
    merged.dbu = 0.001
    for cell in cells:
        path = Path(gds_dir) / f"{cell}.gds"
        if not path.is_file():
            raise OverlayError(f"missing GDS {path} of cell {cell}")
        layout = db.Layout()
        layout.read(str(path))
        if layout.cell(cell) is None:
            raise OverlayError(f"{path}: no cell {cell}")
        if abs(layout.dbu - merged.dbu) > 1e-12:
            raise OverlayError(f"{path}: database unit {layout.dbu}, not {merged.dbu}")
        target = merged.create_cell(cell)
        target.copy_tree(layout.cell(cell))
    merged.write(str(out))


def rodivo_mk(lib, libs):
    lines = ["# written by rodivo.overlay: the library's cells in the flow's variables", ""]
    lines.append(f"export RODIVO_TAP_CELL = {lib['tap']}")
    lines.append(f"export RODIVO_TAP_DISTANCE = {TAP_DISTANCE}")
    lines.append(f"export RODIVO_FILL_CELLS = {' '.join(lib['fills'])}")
    lines.append(f"export RODIVO_STRAP_PITCH = {STRAP_PITCH}")
    lines.append(f"export RODIVO_STRAP_OFFSET = {STRAP_OFFSET}")
    for key, name in sorted(libs.items()):
        lines.append(f"export RODIVO_{key.upper()}_LIB = $(PLATFORM_DIR)/lib/{name}")
    if lib["tiehi"] and lib["tielo"]:
        (hi, hi_pins), (lo, lo_pins) = lib["tiehi"][0], lib["tielo"][0]
        lines.append(f"export TIEHI_CELL_AND_PORT = {hi} {hi_pins[0]}")
        lines.append(f"export TIELO_CELL_AND_PORT = {lo} {lo_pins[0]}")
    else:
        lines.append("# the library has no tie cells yet: the flow may not add any")
        lines.append("export TIEHI_CELL_AND_PORT =")
        lines.append("export TIELO_CELL_AND_PORT =")
    # the block's netlist places its own tie cells, which the flow would otherwise replace
    lines.append("export SKIP_REPAIR_TIE_FANOUT = 1")
    return "\n".join(lines) + "\n"


def build(kit, out, cells, lef_dir, site_lef, gds_dir, lib_dir, overlay=OVERLAY):
    kit, out = Path(kit), Path(out)
    if not (kit / "config.mk").is_file() or not (kit / "lef" / "sg13g2_tech.lef").is_file():
        raise OverlayError(f"{kit} is not the kit's ihp-sg13g2 platform (no config.mk or technology LEF)")
    for name in OVERLAY_FILES:
        if not (Path(overlay) / name).is_file():
            raise OverlayError(f"missing overlay file {Path(overlay) / name}")
    libs = {}
    for key, name in LIBERTY.items():
        if not (Path(lib_dir) / name).is_file():
            raise OverlayError(f"missing Liberty {Path(lib_dir) / name}")
        libs[key] = name
    lib = library(cells, lef_dir, site_lef)
    for cell in cells:
        if not (Path(gds_dir) / f"{cell}.gds").is_file():
            raise OverlayError(f"missing GDS {Path(gds_dir) / f'{cell}.gds'} of cell {cell}")

    if out.exists():
        shutil.rmtree(out)
    shutil.copytree(kit, out, symlinks=False)
    for pattern in KIT_CELL_VIEWS:
        for path in out.glob(pattern):
            path.unlink()
    for name in OVERLAY_FILES:
        shutil.copyfile(Path(overlay) / name, out / name)
    (out / "lef" / "rodivo_stdcell.lef").write_text(merged_lef(lib))
    merge_gds(cells, gds_dir, out / "gds" / "rodivo_stdcell.gds")
    for name in libs.values():
        shutil.copyfile(Path(lib_dir) / name, out / "lib" / name)
    (out / "rodivo.mk").write_text(rodivo_mk(lib, libs))
    return lib


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--kit", default=os.path.join(os.environ.get("FLOW_HOME", ""), "platforms", "ihp-sg13g2"))
    parser.add_argument("--out", required=True)
    parser.add_argument("--lef", default="lef")
    parser.add_argument("--site", default="lef/rodivo_site.lef")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--lib", default="lib")
    args = parser.parse_args(argv)
    try:
        lib = build(args.kit, args.out, args.cells, args.lef, args.site, args.gds, args.lib)
    except OverlayError as error:
        print(f"overlay: {error}", file=sys.stderr)
        return 1
    print(f"overlay: {args.out}: {len(args.cells)} cells, tap {lib['tap']}, fill {' '.join(lib['fills'])}, "
          f"tie cells {'none yet' if not lib['tiehi'] else lib['tiehi'][0][0] + ' ' + lib['tielo'][0][0]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
