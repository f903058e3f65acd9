"""OpenROAD's pin access points of one instance of a routed block, in the cell's own coordinates.

    openroad -python -exit -no_splash rodivo/access_points.py --odb build/block/rodivo_core.odb \
        --instance resample --out tests/fixtures/access_points_dff_1.txt

Each signal pin with a net gets a row for every access point that OpenROAD stored for the cell's
pin on Metal1 (access), for the instance's preferred point (preferred), and for each Via1 of the
pin's net whose cut lies on the pin (routed). A signal pin without a net gets one unconnected row.
The script stops with an error when a pin with a net has no access point.

Only odb is used, so it runs in OpenROAD's own Python, and read_points runs without OpenROAD.
"""

import argparse
import sys
from pathlib import Path

KINDS = ("access", "preferred", "routed")
RAIL_TYPES = ("POWER", "GROUND")


class PointsError(Exception):
    pass


def cell_point(orient, width, height, x, y):
    """A point of the placed instance, relative to its lower left corner, in the cell's own coordinates."""
    flips = {"R0": (False, False), "MX": (False, True), "MY": (True, False), "R180": (True, True)}
    if orient not in flips:
        raise PointsError(f"orientation {orient} is not one of a row's {', '.join(flips)}")
    flip_x, flip_y = flips[orient]
    return (width - x if flip_x else x, height - y if flip_y else y)


def _inside(point, boxes):
    return any(x0 <= point[0] <= x1 and y0 <= point[1] <= y1 for x0, y0, x1, y1 in boxes)


def fixture_text(source, instance, cell, orient, pins):
    """The fixture from pin name -> (net or None, {kind: [(x, y) in nm]}); a pin with a net and no point is refused."""
    if not any(net for net, _ in pins.values()):
        raise PointsError(f"{instance}: no signal pin of {cell} has a net")
    lines = [f"# written by rodivo.access_points from {source}: instance {instance} of {cell}, orientation {orient}",
             "# pin net kind x y, in um in the cell's own coordinates"]
    for pin in sorted(pins):
        net, points = pins[pin]
        if net is None:
            lines.append(f"{pin} - unconnected")
            continue
        if not points.get("access"):
            raise PointsError(f"{instance}/{pin}: OpenROAD found no access point on net {net}")
        for kind in KINDS:
            for x, y in sorted(set(points.get(kind, []))):
                lines.append(f"{pin} {net} {kind} {x / 1000:g} {y / 1000:g}")
    return "\n".join(lines) + "\n"


def read_points(text, source):
    """Pin name -> {"net": net or None, kind: [(x, y) in nm]} of a fixture; garbled lines are refused."""
    pins = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) == 3 and words[1:] == ["-", "unconnected"]:
            if words[0] in pins:
                raise PointsError(f"{source}:{number}: pin {words[0]} listed twice")
            pins[words[0]] = {"net": None}
            continue
        if len(words) != 5 or words[2] not in KINDS:
            raise PointsError(f"{source}:{number}: unreadable line {line!r}")
        try:
            point = (round(float(words[3]) * 1000), round(float(words[4]) * 1000))
        except ValueError:
            raise PointsError(f"{source}:{number}: unreadable point in {line!r}") from None
        entry = pins.setdefault(words[0], {"net": words[1]})
        if entry["net"] != words[1]:
            raise PointsError(f"{source}:{number}: pin {words[0]} on two nets")
        entry.setdefault(words[2], []).append(point)
    for pin, entry in pins.items():
        if entry["net"] is not None and not entry.get("access"):
            raise PointsError(f"{source}: pin {pin} has no access point")
    if not pins:
        raise PointsError(f"{source}: no pins")
    return pins


def _routed_vias(net, odb):
    """Block positions of the Via1 cuts in a net's routing."""
    wire = net.getWire()
    if wire is None:
        return []
    decoder = odb.dbWireDecoder()
    decoder.begin(wire)
    found = []
    step = decoder.next()
    while step != odb.dbWireDecoder.END_DECODE:
        if step in (odb.dbWireDecoder.VIA, odb.dbWireDecoder.TECH_VIA):
            via = decoder.getTechVia() if step == odb.dbWireDecoder.TECH_VIA else decoder.getVia()
            if via.getBottomLayer().getName() == "Metal1":
                found.append(tuple(decoder.getPoint()))
        step = decoder.next()
    return found


def collect(odb_path, instance_name):
    import odb

    db = odb.dbDatabase.create()
    odb.read_db(db, str(odb_path))
    block = db.getChip().getBlock()
    instance = block.findInst(instance_name)
    if instance is None:
        raise PointsError(f"{odb_path}: no instance {instance_name}")
    master = instance.getMaster()
    if sum(other.getMaster().getName() == master.getName() for other in block.getInsts()) != 1:
        # the stored access points belong to the master and its orientation, not to one instance
        raise PointsError(f"{odb_path}: {master.getName()} has more than one instance")
    orient = instance.getOrient()
    width, height = master.getWidth(), master.getHeight()
    placed = instance.getBBox()
    left, bottom = placed.xMin(), placed.yMin()

    pins = {}
    for iterm in instance.getITerms():
        mterm = iterm.getMTerm()
        if mterm.getSigType() in RAIL_TYPES:
            continue
        net = iterm.getNet()
        boxes = [(box.xMin(), box.yMin(), box.xMax(), box.yMax()) for mpin in mterm.getMPins()
                 for box in mpin.getGeometry() if box.getTechLayer() and box.getTechLayer().getName() == "Metal1"]
        points = {kind: [] for kind in KINDS}
        if net is not None:
            for point in block.getAccessPoints():
                mpin = point.getMPin()
                if mpin is None or point.getLayer().getName() != "Metal1":
                    continue
                if (mpin.getMTerm().getName(), mpin.getMTerm().getMaster().getName()) != (mterm.getName(), master.getName()):
                    continue
                x, y = point.getPoint()
                points["access"].append(cell_point(orient, width, height, x, y))
            for point in iterm.getPrefAccessPoints():
                x, y = point.getPoint()
                points["preferred"].append(cell_point(orient, width, height, x, y))
            for x, y in _routed_vias(net, odb):
                if left <= x <= left + width and bottom <= y <= bottom + height:
                    inside = cell_point(orient, width, height, x - left, y - bottom)
                    if _inside(inside, boxes):
                        points["routed"].append(inside)
            for kind in KINDS:
                for point in points[kind]:
                    if not _inside(point, boxes):
                        raise PointsError(f"{instance_name}/{mterm.getName()}: {kind} point {point} "
                                          "is not on the pin's Metal1, so the orientation was not undone")
        pins[mterm.getName()] = (net.getName() if net else None, points)
    return master.getName(), orient, pins


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--odb", required=True)
    parser.add_argument("--instance", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        if not Path(args.odb).is_file():
            raise PointsError(f"missing database {args.odb}")
        cell, orient, pins = collect(args.odb, args.instance)
        text = fixture_text(args.odb, args.instance, cell, orient, pins)
    except PointsError as error:
        print(f"access_points: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    counts = ", ".join(f"{pin} {len(points['access'])}" for pin, (net, points) in sorted(pins.items()) if net)
    print(f"access_points: {args.out}: {cell} {args.instance} ({orient}), access points {counts}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
