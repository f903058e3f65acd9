"""Pin access: the Metal2 tracks on which the router can land a Via1 on each signal pin of the cells.

    python -m rodivo.access --out doc/pin_access.rst CELL ...

The cells are read from their LEF views (--lef, one MACRO in CELL.lef) and the site LEF (--site).
A landing is the Via1 with the kit's Metal1 enclosures, centred on a Metal2 track in x and on a
Metal1 signal track in y. It counts for a pin when it lies inside the union of the pin's Metal1
PORT rectangles, keeps the Metal1 spacing from the Metal1 of every other net, and the Metal2 pad
above it (the Via1 with the kit's Metal2 enclosures, long along the track) keeps the Metal2 spacing
from the Metal2 obstructions. The metal of other nets is the other pins (the rails included) and
the Metal1 obstructions, except those that touch the pin, directly or through other obstructions:
the LEF writer leaves a net's metal outside its pin shape in OBS, so an obstruction touching a pin
is the pin's own net. An obstruction that touches two pins is refused.

Two landings of different pins are shared when their Metal2 pads come closer than the Metal2
spacing. A pin's access points are the Metal2 tracks on which it has at least one landing that is
not shared. A shared landing also counts for a pin that has no such track when every pin it
competes with has one, because only that pin needs it. Otherwise a shared track counts for neither
pin and is listed as shared, so the result does not depend on the order of the pins in the LEF.
"""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from rodivo import template as t
from rodivo.overlay import OverlayError, read_macros, read_site

MISS, WEAK, GOOD = 0, 1, 2
RAIL_USES = ("POWER", "GROUND")


class AccessError(Exception):
    pass


def nm(value):
    return round(value * 1000)


LANDING_HALF = (nm(t.LANDING.width) // 2, nm(t.LANDING.height) // 2)
PAD_HALF = (nm(t.VIA1 + 2 * t.VIA1_M2_ENCLOSURE[0]) // 2, nm(t.VIA1 + 2 * t.VIA1_M2_ENCLOSURE[1]) // 2)
M1_SPACE = nm(t.M1_SPACE)
M2_SPACE = nm(t.M2_SPACE)


@dataclass
class Pin:
    name: str
    use: str = "SIGNAL"
    rects: list = field(default_factory=list)


@dataclass
class Macro:
    name: str
    width: int
    height: int
    pins: dict
    obstructions: dict


@dataclass(frozen=True)
class Access:
    cell: str
    pin: str
    tracks: tuple
    shared: tuple

    @property
    def group(self):
        return min(len(self.tracks), GOOD)


# lef reading

def _number(word, line, source):
    try:
        return nm(float(word))
    except ValueError:
        raise AccessError(f"{source}: unreadable number {word!r} in {line.strip()!r}") from None


def _rect(words, line, source):
    if len(words) != 6 or words[-1] != ";":
        raise AccessError(f"{source}: unreadable RECT line {line.strip()!r}")
    x0, y0, x1, y1 = (_number(word, line, source) for word in words[1:5])
    if x0 >= x1 or y0 >= y1:
        raise AccessError(f"{source}: empty RECT {line.strip()!r}")
    return (x0, y0, x1, y1)


def _geometry(lines, source, owner):
    """Layer name -> rectangles of a PORT or OBS block, up to its END line."""
    shapes, layer = {}, None
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words == ["END"]:
            return shapes
        if words[0] == "LAYER" and len(words) == 3 and words[2] == ";":
            layer = words[1]
            shapes.setdefault(layer, [])
        elif words[0] == "RECT" and layer is not None:
            shapes[layer].append(_rect(words, line, source))
        else:
            raise AccessError(f"{source}: {owner}: unreadable line {line.strip()!r}")
    raise AccessError(f"{source}: {owner}: no END")


def parse_macro(text, name, source):
    """The SIZE, pins and obstructions of one MACRO block of a LEF file."""
    lines = iter(text.splitlines()[1:-1])
    size, pins, obstructions = None, {}, {}
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0]
        if keyword == "SIZE":
            if len(words) != 5 or words[2] != "BY" or words[4] != ";":
                raise AccessError(f"{source}: MACRO {name}: unreadable SIZE {line.strip()!r}")
            size = (_number(words[1], line, source), _number(words[3], line, source))
        elif keyword == "ORIGIN":
            if words[1:] != ["0", "0", ";"]:
                raise AccessError(f"{source}: MACRO {name}: ORIGIN other than 0 0")
        elif keyword == "PIN" and len(words) == 2:
            pin = Pin(words[1])
            if pin.name in pins:
                raise AccessError(f"{source}: MACRO {name}: PIN {pin.name} twice")
            pins[pin.name] = pin
            _read_pin(pin, lines, source)
        elif keyword == "OBS" and len(words) == 1:
            for layer, rects in _geometry(lines, source, f"MACRO {name} OBS").items():
                obstructions.setdefault(layer, []).extend(rects)
        elif keyword not in ("CLASS", "FOREIGN", "SYMMETRY", "SITE", "PROPERTY"):
            raise AccessError(f"{source}: MACRO {name}: unreadable line {line.strip()!r}")
    if size is None:
        raise AccessError(f"{source}: MACRO {name} has no SIZE")
    return Macro(name, size[0], size[1], pins, obstructions)


def _read_pin(pin, lines, source):
    owner = f"PIN {pin.name}"
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words == ["END", pin.name]:
            break
        if words[0] == "USE" and len(words) == 3:
            pin.use = words[1]
        elif words[0] == "PORT" and len(words) == 1:
            for layer, rects in _geometry(lines, source, owner).items():
                if layer != "Metal1":
                    raise AccessError(f"{source}: {owner} has a port on {layer}, not Metal1")
                pin.rects.extend(rects)
        elif words[0] not in ("DIRECTION", "SHAPE") and not words[0].startswith("ANTENNA"):
            raise AccessError(f"{source}: {owner}: unreadable line {line.strip()!r}")
    else:
        raise AccessError(f"{source}: {owner} has no END")
    if not pin.rects:
        raise AccessError(f"{source}: {owner} has no Metal1 rectangle")


def read_cell(cell, lef_dir, site_lef):
    """The MACRO of one cell from CELL.lef, checked against the site."""
    site_path, path = Path(site_lef), Path(lef_dir) / f"{cell}.lef"
    for needed in (site_path, path):
        if not needed.is_file():
            raise AccessError(f"missing LEF {needed}")
    try:
        site_name, site_text = read_site(site_path.read_text(), site_path)
        macros = read_macros(path.read_text(), path)
    except OverlayError as error:
        raise AccessError(str(error)) from None
    site_size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", site_text, re.M)
    if site_name != t.SITE_NAME or site_size is None:
        raise AccessError(f"{site_path}: no SIZE of site {t.SITE_NAME}")
    site = (_number(site_size.group(1), site_size.group(0), site_path),
            _number(site_size.group(2), site_size.group(0), site_path))
    if site != (nm(t.SITE_WIDTH), nm(t.ROW_HEIGHT)):
        raise AccessError(f"{site_path}: site {site_name} is not {t.SITE_WIDTH} by {t.ROW_HEIGHT} um")
    if cell not in macros:
        raise AccessError(f"{path}: no MACRO {cell}")
    macro = parse_macro(macros[cell][2], cell, path)
    if macro.height != site[1] or macro.width % site[0]:
        raise AccessError(f"{path}: {cell} is not a whole number of {site_name} sites")
    return macro


# geometry in nm

def _space_squared(a, b):
    dx = max(0, b[0] - a[2], a[0] - b[2])
    dy = max(0, b[1] - a[3], a[1] - b[3])
    return dx * dx + dy * dy


def _touch(a, b):
    if a[0] > b[2] or b[0] > a[2] or a[1] > b[3] or b[1] > a[3]:
        return False
    return min(a[2], b[2]) > max(a[0], b[0]) or min(a[3], b[3]) > max(a[1], b[1])


def _covered(box, rects):
    """Whether the union of rects covers box."""
    clipped = [(max(r[0], box[0]), max(r[1], box[1]), min(r[2], box[2]), min(r[3], box[3])) for r in rects]
    clipped = [r for r in clipped if r[0] < r[2] and r[1] < r[3]]
    xs = sorted({box[0], box[2], *(r[0] for r in clipped), *(r[2] for r in clipped)})
    ys = sorted({box[1], box[3], *(r[1] for r in clipped), *(r[3] for r in clipped)})
    for x0, x1 in zip(xs, xs[1:]):
        for y0, y1 in zip(ys, ys[1:]):
            if not any(r[0] <= x0 and x1 <= r[2] and r[1] <= y0 and y1 <= r[3] for r in clipped):
                return False
    return True


def _around(x, y, half):
    return (x - half[0], y - half[1], x + half[0], y + half[1])


def own_obstructions(macro):
    """Pin name -> the Metal1 obstructions that touch the pin, directly or through other obstructions."""
    obstructions = macro.obstructions.get("Metal1", [])
    owner = [None] * len(obstructions)
    for pin in sorted(macro.pins.values(), key=lambda p: p.name):
        reached = [i for i, rect in enumerate(obstructions) if any(_touch(rect, r) for r in pin.rects)]
        while reached:
            i = reached.pop()
            if owner[i] == pin.name:
                continue
            if owner[i] is not None:
                raise AccessError(f"MACRO {macro.name}: a Metal1 obstruction touches pins {owner[i]} and {pin.name}")
            owner[i] = pin.name
            reached += [j for j, rect in enumerate(obstructions) if owner[j] != pin.name and _touch(rect, obstructions[i])]
    return {name: {i for i, o in enumerate(owner) if o == name} for name in macro.pins}


def landings(macro):
    """(pin, x, y) of every landing that fits its pin and keeps its spacings, in nm."""
    own = own_obstructions(macro)
    metal1 = macro.obstructions.get("Metal1", [])
    metal2 = macro.obstructions.get("Metal2", [])
    tracks = [nm(t.m2_track_x(k)) for k in range(macro.width // nm(t.M2_PITCH))]
    rows = [nm(t.track_y(k)) for k in t.SIGNAL_TRACKS]
    found = []
    for pin in macro.pins.values():
        if pin.use in RAIL_USES:
            continue
        foreign = [r for other in macro.pins.values() if other is not pin for r in other.rects]
        foreign += [r for i, r in enumerate(metal1) if i not in own[pin.name]]
        for x in tracks:
            for y in rows:
                box, pad = _around(x, y, LANDING_HALF), _around(x, y, PAD_HALF)
                if (_covered(box, pin.rects)
                        and all(_space_squared(box, r) >= M1_SPACE ** 2 for r in foreign)
                        and all(_space_squared(pad, r) >= M2_SPACE ** 2 for r in metal2)):
                    found.append((pin.name, x, y))
    return found


def pin_access(macro):
    """Access of every signal pin of a cell, sorted by pin name."""
    found = landings(macro)
    shared = set()
    for a in found:
        for b in found:
            if a[0] != b[0] and _competes(a, b):
                shared.add(a)
    names = sorted(p.name for p in macro.pins.values() if p.use not in RAIL_USES)
    free = {pin: {x for name, x, y in found if name == pin and (name, x, y) not in shared} for pin in names}
    rows = []
    for pin in names:
        needed = set()
        if not free[pin]:
            for landing in shared:
                if landing[0] != pin:
                    continue
                rivals = {b[0] for b in found if b[0] != pin and _competes(landing, b)}
                if all(free[rival] for rival in rivals):
                    needed.add(landing[1])
        tracks = free[pin] | needed
        lost = {x for name, x, y in shared if name == pin} - tracks
        rows.append(Access(macro.name, pin, tuple(sorted(tracks)), tuple(sorted(lost))))
    return rows


def _competes(a, b):
    return _space_squared(_around(*a[1:], PAD_HALF), _around(*b[1:], PAD_HALF)) < M2_SPACE ** 2


def library_access(cells, lef_dir="lef", site_lef="lef/rodivo_site.lef"):
    if not cells:
        raise AccessError("no cells given")
    rows = []
    for cell in cells:
        rows += pin_access(read_cell(cell, lef_dir, site_lef))
    return sorted(rows, key=lambda row: (row.group, row.cell, row.pin))


# report

def _um(values):
    return ", ".join(f"{value / 1000:.2f}" for value in values) or "none"


def _table(header, rows):
    widths = [max(len(cell) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in [header, *rows]]
    return "\n".join([rule, lines[0], rule, *lines[1:], rule])


def _count(rows, group, none, one, many):
    number = sum(row.group == group for row in rows)
    if number == 0:
        return none
    return one if number == 1 else f"{number} {many}"


def report(rows):
    text = ["Pin access", "==========", ""]
    text.append("This page is generated by rodivo.access from the LEF views of the cells and must not be edited by hand.")
    text.append("Every signal pin needs at least one access point, and two are the goal.")
    text.append("")
    text.append(
        f"An access point of a pin is a Metal2 track on which a Via1 landing of {t.LANDING.width:g} by "
        f"{t.LANDING.height:g} um, centred on the track and on a Metal1 signal track, lies inside the pin's Metal1, "
        f"keeps {t.M1_SPACE:g} um from the Metal1 of other nets and has its Metal2 pad {t.M2_SPACE:g} um clear of "
        "the Metal2 obstructions.")
    text.append("Metal1 obstructions that touch the pin are taken as the pin's own net, because the LEF view puts "
                "a net's metal outside its pin shape into OBS.")
    text.append(
        f"Landings of two pins whose Metal2 pads come closer than {t.M2_SPACE:g} um are shared. A shared track "
        "counts for a pin that has no other access point when every pin it competes with has one, and otherwise "
        "for neither pin, and it is listed as shared.")
    text.append("")
    text.append("The misses (pins without an access point) come first in the table, then the weak pins "
                "(one access point), then the others.")
    text.append(_count(rows, MISS, "There are no misses.", "One pin is a miss.", "pins are misses.") + " "
                + _count(rows, WEAK, "There are no weak pins.", "One pin is weak.", "pins are weak."))
    text.append("")
    body = [(row.cell, row.pin, str(len(row.tracks)), _um(row.tracks), _um(row.shared)) for row in rows]
    text.append(_table(("cell", "pin", "points", "Metal2 tracks (um)", "shared tracks (um)"), body))
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", required=True)
    parser.add_argument("--lef", default="lef")
    parser.add_argument("--site", default="lef/rodivo_site.lef")
    args = parser.parse_args(argv)
    try:
        rows = library_access(args.cells, args.lef, args.site)
    except AccessError as error:
        print(f"access: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(report(rows))
    misses, weak = (sum(row.group == group for row in rows) for group in (MISS, WEAK))
    print(f"access: {out}: {len(rows)} signal pins in {len(args.cells)} cells, {misses} misses, {weak} weak")
    return 0


if __name__ == "__main__":
    sys.exit(main())
