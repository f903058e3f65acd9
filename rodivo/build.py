import argparse
import re
from pathlib import Path

import klayout.db as db

from rodivo import lef
from rodivo.cells import CELLS, CLASSES, DIRECTIONS
from rodivo.layout import CellLayout


def ports(name, folder):
    text = (folder / f"{name}.spice").read_text()
    found = re.search(rf"(?im)^\.subckt\s+{name}\s+(.*)$", text)
    if not found:
        raise SystemExit(f"{folder / name}.spice has no .subckt {name}")
    return found[1].split()


def main():
    parser = argparse.ArgumentParser(description="draw the rodivo cells and write their GDS and LEF views")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--lef", default="lef")
    parser.add_argument("--schematics", default="cells")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args()
    gds, lefs, schematics = Path(args.gds), Path(args.lef), Path(args.schematics)
    gds.mkdir(parents=True, exist_ok=True)
    lefs.mkdir(parents=True, exist_ok=True)
    (lefs / "rodivo_site.lef").write_text(lef.site())

    for name in args.cells or CELLS:
        layout = db.Layout()
        drawn = CellLayout(CELLS[name], layout)
        drawn.draw()
        layout.write(str(gds / f"{name}.gds"))
        order = ports(name, schematics)
        (lefs / f"{name}.lef").write_text(lef.macro(drawn, order, DIRECTIONS[name], CLASSES.get(name, "CORE")))
        print(f"{name}: {drawn.width:g} um wide")


if __name__ == "__main__":
    main()
