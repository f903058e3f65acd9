import argparse
import os
import sys
import time
from pathlib import Path

from rodivo.characterize import plan, writer
from rodivo.characterize.corners import CORNERS, corner
from rodivo.characterize.library import MODELS, PHYSICAL
from rodivo.characterize.schedule import Scheduler
from rodivo.characterize.spice import SpiceError


def library(figures, corner_entry, names, lefs):
    text = writer.Text()
    writer.header(text, corner_entry)
    for name in names:
        size = writer.area(Path(lefs) / f"{name}.lef")
        if name in PHYSICAL:
            writer.physical(text, name, size)
        else:
            found = figures[(name, corner_entry.name)]
            writer.cell(text, found, size, plan.groups(found.model)[0])
    text.close()
    return "\n".join(text.lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="characterise the rodivo cells in ngspice and write their Liberty views")
    parser.add_argument("--corner", action="append", dest="corners", help="a corner to characterise (default: every one)")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--lef", default="build/lef")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--work", default="build/characterize")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args()
    names = args.cells or [*MODELS, *PHYSICAL]
    unknown = [name for name in names if name not in MODELS and name not in PHYSICAL]
    if unknown:
        parser.error(f"no characterisation for {', '.join(unknown)}")

    begin = time.time()
    try:
        corners = [corner(name) for name in args.corners or CORNERS]
        scheduler = Scheduler(args.workers, args.work)
        for entry in corners:
            for name in names:
                if name in MODELS:
                    plan.schedule(scheduler, MODELS[name], entry, Path(args.extracted) / f"{name}.spice")
        results = scheduler.run()
        figures = {key[1:]: value for key, value in results.items() if key[0] == "figures"}
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        for entry in corners:
            (out / f"{entry.library}.lib").write_text(library(figures, entry, names, args.lef))
    except (SpiceError, KeyError, RuntimeError) as error:
        print(f"characterisation failed: {error}", file=sys.stderr)
        return 1

    for (name, corner_name), found in sorted(figures.items()):
        print(f"{name} at {corner_name}: {found.runs} transients in setup, hold and pulse searches")
    print(f"characterised {len(names)} cells at {len(corners)} corners on {args.workers} workers in {time.time() - begin:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
