import argparse
from pathlib import Path

import klayout.db as db

from rodivo import lef, schematic
from rodivo.cells import CELLS, CLASSES, DIRECTIONS
from rodivo.layout import CellLayout, bind


def main():
    parser = argparse.ArgumentParser(description="draw the rodivo cells and write their GDS and LEF views")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--lef", default="build/lef")
    parser.add_argument("--schematics", default="cells")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args()
    gds, lefs, schematics = Path(args.gds), Path(args.lef), Path(args.schematics)
    gds.mkdir(parents=True, exist_ok=True)
    lefs.mkdir(parents=True, exist_ok=True)
    (lefs / "rodivo_site.lef").write_text(lef.site())

    for name in args.cells or CELLS:
        order, devices = schematic.read(schematics / f"{name}.spice", name)
        layout = db.Layout()
        drawn = CellLayout(bind(CELLS[name], devices), layout)
        drawn.draw()
        layout.write(str(gds / f"{name}.gds"))
        (lefs / f"{name}.lef").write_text(lef.macro(drawn, order, DIRECTIONS[name], CLASSES.get(name, "CORE")))
        access = ", ".join(f"{pin} {len(drawn.pin_landings(pin))}" for pin in DIRECTIONS[name])
        print(f"{name}: {drawn.width:g} um wide" + (f"; Via1 landings per pin: {access}" if access else ""))


if __name__ == "__main__":
    main()
