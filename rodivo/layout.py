from dataclasses import dataclass, field

import klayout.db as db

from rodivo import template as t

RAILS = {"VSS": 0.0, "VDD": t.ROW_HEIGHT}

# The end cap's well and implant reach past the row end to enclose the guard bands there.
# Pulling the bands in instead leaves notches where the gaps of two rows overlap.
END_CAP_OVERHANG = 0.30

# Via1 landings on a contact strip inside the device bands, clear of the outer channel wires
BAND_LANDING = {
    "n": round(t.track_y(t.CHANNEL_TRACKS[0]) - t.TRACK_WIRE / 2 - t.M1_SPACE - t.VIA1 / 2 - t.VIA1_M1_ENCLOSURE[1] - 0.05, 3),
    "p": round(t.track_y(t.CHANNEL_TRACKS[-1]) + t.TRACK_WIRE / 2 + t.M1_SPACE + t.VIA1 / 2 + t.VIA1_M1_ENCLOSURE[1] + 0.05, 3),
}

# a wider device's diffusion runs this far past its contact column into a narrower neighbour's
SD_OVERLAP = round(t.SD_EXTENSION - (t.SLOT - t.POLY_WIDTH / 2), 3)

# a contact column taller than its neighbouring gate moves away from it, so the jog keeps its poly spacing
DOGBONE_SPACE = round(t.POLY_ACTIV_SPACE - (t.CONTACT_GATE_SPACE - t.CONT_ACTIV_ENCLOSURE), 3)

# a track wire runs this far past its last slot, enough for a Via1 landing
WIRE_END = round(t.VIA1 / 2 + t.VIA1_M1_ENCLOSURE[1], 3)


def nm(value):
    return int(round(value * 1000))


def box(x0, y0, x1, y1):
    x0, y0, x1, y1 = (5 * round(nm(v) / 5) for v in (x0, y0, x1, y1))
    return db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


@dataclass
class Gate:
    net: str
    w: float = None
    l: float = t.POLY_WIDTH
    at: int = None


def diffusion_net(item):
    return item.net if isinstance(item, (Bare, Short)) else item


def bind(spec, devices):
    """Take each gate's width and length from the schematic device that it draws, finger by finger."""
    left = {device.name: device.fingers for device in devices}
    for row, kind in ((spec.nmos, "n"), (spec.pmos, "p")):
        for slot in range(1, len(row), 2):
            gate = row[slot]
            if not isinstance(gate, Gate):
                continue
            ends = {diffusion_net(row[slot - 1]), diffusion_net(row[slot + 1]) if slot + 1 < len(row) else None}
            found = [d for d in devices if d.kind == kind and d.gate == gate.net and {d.drain, d.source} == ends and left[d.name]]
            if not found:
                raise LayoutError(f"{spec.name}: no {kind}mos in the schematic with gate {gate.net} between {sorted(map(str, ends))}")
            device = found[0]
            left[device.name] -= 1
            gate.w, gate.l = round(device.w / device.fingers, 4), device.l
    if undrawn := [name for name, count in left.items() if count]:
        raise LayoutError(f"{spec.name}: schematic devices not drawn: {', '.join(undrawn)}")
    return spec


@dataclass
class Wire:
    net: str
    track: int
    start: int
    end: int
    pin: bool = False


@dataclass
class Strap:
    """Metal2 along one landing level ("n", "p" or a track number), with Via1 at the listed slots."""
    net: str
    level: object
    vias: tuple


@dataclass
class Jumper:
    """Metal2 through landings in one column: track numbers, or "n" or "p" on a contact strip."""
    net: str
    slot: int
    stops: tuple


@dataclass
class Bare:
    """Diffusion shared by two series devices, with no contact."""
    net: str

    def __bool__(self):
        return False


@dataclass
class Short:
    """Contacts kept to the channel side of the band, clear of a wire on the outer band track."""
    net: str

    def __bool__(self):
        return True

    def __eq__(self, other):
        return other == self.net if isinstance(other, str) else isinstance(other, Short) and other.net == self.net


@dataclass
class CellSpec:
    """A row of columns: even slots hold diffusion (a contacted net, Bare, Short or None), odd slots a Gate or None."""
    name: str
    nmos: list = field(default_factory=list)
    pmos: list = field(default_factory=list)
    wires: list = field(default_factory=list)
    jumpers: list = field(default_factory=list)
    straps: list = field(default_factory=list)
    sites: int = 0
    end_cap: bool = False


class LayoutError(Exception):
    pass


class CellLayout:
    def __init__(self, spec, layout=None):
        self.spec = spec
        self.layout = layout or db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(spec.name)
        self.layers = {name: self.layout.layer(*number) for name, number in t.LAYERS.items()}
        self.nets = {}
        self.pins = {}
        self.slots = max(len(spec.nmos), len(spec.pmos))
        self.x = self._place()
        self.width = self._width()

    # placement
    def _gate_length(self, slot):
        lengths = [row[slot].l for row in (self.spec.nmos, self.spec.pmos)
                   if slot < len(row) and isinstance(row[slot], Gate)]
        return max(lengths, default=t.POLY_WIDTH)

    def _contact_height(self, row, kind, slot):
        item = row[slot] if slot < len(row) else None
        if not item:
            return 0
        if item == ("VSS" if kind == "n" else "VDD"):
            return t.CONT + 2 * t.CONT_ACTIV_ENCLOSURE
        return self._clear_height(kind)

    def _dogbone(self, gate, contact):
        """Whether a contact column stands taller than a neighbouring gate in either row."""
        for row, kind in ((self.spec.nmos, "n"), (self.spec.pmos, "p")):
            device = row[gate] if gate < len(row) else None
            if isinstance(device, Gate) and self._contact_height(row, kind, contact) > device.w + 1e-6:
                return True
        return False

    def _place(self):
        x, positions = 0.0, []
        for slot in range(self.slots):
            if slot:
                gate, contact = (slot, slot - 1) if slot % 2 else (slot - 1, slot)
                x += t.CONT / 2 + t.CONTACT_GATE_SPACE + self._gate_length(gate) / 2
                if self._dogbone(gate, contact):
                    x += DOGBONE_SPACE
            positions.append(round(x, 3))
        margin = t.CONT / 2 + t.CONT_ACTIV_ENCLOSURE + t.ACTIV_SPACE / 2
        return [round(p + margin, 3) for p in positions]

    def _width(self):
        needed = (self.x[-1] if self.x else 0) + t.CONT / 2 + t.CONT_ACTIV_ENCLOSURE + t.ACTIV_SPACE / 2
        sites = max(self.spec.sites, -int(-round(needed / t.SITE_WIDTH, 6) // 1))
        width = round(sites * t.SITE_WIDTH, 3)
        shift = round(round((width - needed) / 2 / 0.005) * 0.005, 3)
        self.x = [round(p + shift, 3) for p in self.x]
        return width

    # drawing
    def shape(self, layer, rect, net=None):
        self.cell.shapes(self.layers[layer]).insert(rect)
        if net is not None:
            self.nets.setdefault(net, {}).setdefault(layer, db.Region()).insert(rect)

    def draw(self):
        self._frame()
        for row, kind in ((self.spec.nmos, "n"), (self.spec.pmos, "p")):
            self._diffusion(row, kind)
        self._wires()
        self._gates()
        self._jumpers()
        self._check_shorts()
        return self.cell

    def _frame(self):
        width, height = self.width, t.ROW_HEIGHT
        self.shape("prBoundary", box(0, 0, width, height))
        for net, y in RAILS.items():
            rail = box(0, y - t.RAIL_WIDTH / 2, width, y + t.RAIL_WIDTH / 2)
            self.shape("Metal1", rail, net)
            self.shape("Metal1.pin", rail)
            self.pins[net] = [rail]
            self.cell.shapes(self.layers["Metal1.text"]).insert(db.Text(net, db.Trans(nm(width / 2), nm(y))))
            half = t.TAP_ACTIV_HEIGHT / 2
            self.shape("Activ", box(0, y - half, width, y + half), net)
            for k in range(round(width / t.SITE_WIDTH)):
                x = t.m2_track_x(k)
                self.shape("Cont", box(x - t.CONT / 2, y - t.CONT / 2, x + t.CONT / 2, y + t.CONT / 2), net)
        start = -END_CAP_OVERHANG if self.spec.end_cap else 0
        self.shape("pSD", box(start, -t.PTAP_PSD_HALF, width, t.PTAP_PSD_HALF))
        self.shape("NWell", box(start, t.NWELL_BOTTOM, width, t.NWELL_TOP))
        if any(isinstance(item, Gate) for item in self.spec.pmos):
            self.shape("pSD", box(0, t.PMOS_BOTTOM - t.PSD_GATE_ENCLOSURE, width, t.PMOS_TOP + t.PSD_GATE_ENCLOSURE))

    def _band(self, kind, w):
        if kind == "n":
            return t.NMOS_BOTTOM, round(t.NMOS_BOTTOM + w, 3)
        return round(t.PMOS_TOP - w, 3), t.PMOS_TOP

    def _diffusion(self, row, kind):
        for slot, item in enumerate(row):
            if slot % 2:
                if isinstance(item, Gate):
                    low, high = self._band(kind, item.w)
                    edge = t.CONT / 2 + t.CONT_ACTIV_ENCLOSURE
                    self.shape("Activ", box(self.x[slot - 1] + edge, low, self.x[slot + 1] - edge, high))
                continue
            if item is None:
                continue
            left = row[slot - 1] if slot > 0 and isinstance(row[slot - 1], Gate) else None
            right = row[slot + 1] if slot + 1 < len(row) and isinstance(row[slot + 1], Gate) else None
            if not left and not right:
                raise LayoutError(f"{self.spec.name}: diffusion at slot {slot} of the {kind} row has no gate")
            left, right = left or right, right or left
            x = self.x[slot]
            half = t.CONT / 2 + t.CONT_ACTIV_ENCLOSURE
            # each half reaches past the contact column, so a wider device keeps its source and drain extension
            for side, gate in ((-1, left), (1, right)):
                low, high = self._band(kind, gate.w)
                self.shape("Activ", box(x + side * half, low, x - side * SD_OVERLAP, high))
            if item:
                low, high = self._band(kind, max(min(left.w, right.w), self._contact_height(row, kind, slot)))
                self.shape("Activ", box(x - half, low, x + half, high))
                self._contacts(kind, slot, item, low, high)

    def _clear_height(self, kind):
        """Diffusion height that keeps a signal contact strip clear of its rail."""
        clear = t.RAIL_WIDTH / 2 + t.M1_SPACE + t.CONT_M1_ENCLOSURE[1]
        if kind == "n":
            return round(clear + t.CONT + t.CONT_ACTIV_ENCLOSURE - t.NMOS_BOTTOM, 3)
        return round(t.PMOS_TOP - (t.ROW_HEIGHT - clear - t.CONT - t.CONT_ACTIV_ENCLOSURE), 3)

    def _contacts(self, kind, slot, item, low, high):
        net = item.net if isinstance(item, Short) else item
        x = self.x[slot]
        bottom, top = low + t.CONT_ACTIV_ENCLOSURE, high - t.CONT_ACTIV_ENCLOSURE
        if isinstance(item, Short):
            clear = t.TRACK_WIRE / 2 + t.M1_SPACE + t.CONT_M1_ENCLOSURE[1]
            if kind == "n":
                bottom = max(bottom, t.track_y(t.SIGNAL_TRACKS[0]) + clear)
            else:
                top = min(top, t.track_y(t.SIGNAL_TRACKS[-1]) - clear)
        rail = "VSS" if kind == "n" else "VDD"
        clear = t.RAIL_WIDTH / 2 + t.M1_SPACE + t.CONT_M1_ENCLOSURE[1]
        if net != rail:
            if kind == "n":
                bottom = max(bottom, clear)
            else:
                top = min(top, t.ROW_HEIGHT - clear)
        if kind == "n":
            top = min(top, t.track_y(t.CHANNEL_TRACKS[0]) - t.TRACK_WIRE / 2 - t.M1_SPACE - t.CONT_M1_ENCLOSURE[1])
        else:
            bottom = max(bottom, t.track_y(t.CHANNEL_TRACKS[-1]) + t.TRACK_WIRE / 2 + t.M1_SPACE + t.CONT_M1_ENCLOSURE[1])
        pitch = t.CONT + t.CONT_SPACE
        count = int((top - bottom - t.CONT) / pitch + 1e-6) + 1
        if top - bottom < t.CONT - 1e-6:
            raise LayoutError(f"{self.spec.name}: no room for a contact at slot {slot} of the {kind} row")
        first = round(bottom + (top - bottom - t.CONT - (count - 1) * pitch) / 2, 3)
        for n in range(count):
            y = first + n * pitch
            self.shape("Cont", box(x - t.CONT / 2, y, x + t.CONT / 2, y + t.CONT), net)
        strip_low = first - t.CONT_M1_ENCLOSURE[1]
        strip_high = first + (count - 1) * pitch + t.CONT + t.CONT_M1_ENCLOSURE[1]
        if net == rail:
            if kind == "n":
                strip_low = 0.0
            else:
                strip_high = t.ROW_HEIGHT
        else:
            landed = (slot, kind) in self._vias(net)
            covering = self._covering(net, slot)
            outer = [k for k in covering if (k < t.CHANNEL_TRACKS[0] if kind == "n" else k > t.CHANNEL_TRACKS[-1])]
            channel = [k for k in covering if k in t.CHANNEL_TRACKS]
            if landed:
                y = BAND_LANDING[kind]
                strip_low, strip_high = min(strip_low, y), max(strip_high, y)
            elif channel:
                y = t.track_y(min(channel) if kind == "n" else max(channel))
                strip_low, strip_high = min(strip_low, y - t.TRACK_WIRE / 2), max(strip_high, y + t.TRACK_WIRE / 2)
            elif not outer:
                raise LayoutError(f"{self.spec.name}: net {net} at slot {slot} has no wire or jumper")
            for k in outer:
                y = t.track_y(k)
                strip_low, strip_high = min(strip_low, y - t.TRACK_WIRE / 2), max(strip_high, y + t.TRACK_WIRE / 2)
        self.shape("Metal1", box(x - t.M1_WIDTH / 2, strip_low, x + t.M1_WIDTH / 2, strip_high), net)

    def _covering(self, net, slot):
        return [wire.track for wire in self.spec.wires if wire.net == net and wire.start <= slot <= wire.end]

    def _wire_span(self, wire):
        """x extent of a track wire, stretched to the Metal1 minimum area where it is short."""
        x0, x1 = self.x[wire.start] - WIRE_END, self.x[wire.end] + WIRE_END
        short = t.M1_AREA / t.TRACK_WIRE - (x1 - x0)
        if short > 0:
            x0, x1 = x0 - short / 2 - 0.005, x1 + short / 2 + 0.005
        return x0, x1

    def _wires(self):
        for wire in self.spec.wires:
            y = t.track_y(wire.track)
            x0, x1 = self._wire_span(wire)
            if wire.pin:
                x0, x1 = self._landing_span(wire, x0, x1)
            x0, x1 = round(x0, 3), round(x1, 3)
            rect = box(x0, y - t.TRACK_WIRE / 2, x1, y + t.TRACK_WIRE / 2)
            self.shape("Metal1", rect, wire.net)
            if wire.pin:
                self.shape("Metal1.pin", rect)
                self.pins.setdefault(wire.net, []).append(rect)
                self.cell.shapes(self.layers["Metal1.text"]).insert(
                    db.Text(wire.net, db.Trans(nm(self._label_x(x0, x1)), nm(y))))

    def _metal2_boxes(self):
        """The cell's own Metal2 as (x0, y0, x1, y1), which the LEF covers with OBS."""
        half = t.M2_WIDTH / 2
        boxes = []
        for jumper in self.spec.jumpers:
            ys = [BAND_LANDING[s] if s in BAND_LANDING else t.track_y(s) for s in jumper.stops]
            reach = t.VIA1 / 2 + t.VIA1_M2_ENCLOSURE[1]
            boxes.append((self.x[jumper.slot] - half, min(ys) - reach, self.x[jumper.slot] + half, max(ys) + reach))
        for strap in self.spec.straps:
            y = BAND_LANDING[strap.level] if strap.level in BAND_LANDING else t.track_y(strap.level)
            reach = t.VIA1 / 2 + t.VIA1_M2_ENCLOSURE[1]
            boxes.append((self.x[min(strap.vias)] - reach, y - half, self.x[max(strap.vias)] + reach, y + half))
        return boxes

    def _reachable(self, x, y):
        """Whether a router's Metal2 landing on (x, y) keeps Metal2 spacing from the cell's own Metal2."""
        reach_x, reach_y = t.M2_WIDTH / 2 + t.M2_SPACE, t.VIA1 / 2 + t.VIA1_M2_ENCLOSURE[1] + t.M2_SPACE
        return all(x + reach_x <= a or c <= x - reach_x or y + reach_y <= b or d <= y - reach_y
                   for a, b, c, d in self._metal2_boxes())

    def pin_landings(self, net):
        """Metal2 tracks on which a router can land a Via1 on the pin of a net."""
        found = set()
        for rect in self.pins[net]:
            b = rect.to_dtype(0.001)
            found |= {x for x in t.landings(b.left, b.bottom, b.right, b.top, self.width) if self._reachable(x, b.center().y)}
        return sorted(found)

    def _landing_span(self, wire, x0, x1):
        """Stretch a pin wire over the nearest Metal2 track whose landing the cell's own Metal2 leaves free."""
        half = t.LANDING.width / 2
        y = t.track_y(wire.track)
        tracks = [x for x in (t.m2_track_x(k) for k in range(round(self.width / t.M2_PITCH))) if self._reachable(x, y)]
        if any(x0 + half - 1e-6 <= x <= x1 - half + 1e-6 for x in tracks):
            return x0, x1
        others = [self._wire_span(w) for w in self.spec.wires if w.track == wire.track and w.net != wire.net]
        middle = (x0 + x1) / 2
        for x in sorted(tracks, key=lambda x: abs(x - middle)):
            low, high = min(x0, x - half), max(x1, x + half)
            inside = t.M1_SPACE / 2 <= low and high <= self.width - t.M1_SPACE / 2
            clear = all(high + t.M1_SPACE <= a or b + t.M1_SPACE <= low for a, b in others)
            if inside and clear:
                return low, high
        raise LayoutError(f"{self.spec.name}: pin {wire.net} on track {wire.track} has no room for a Via1 landing")

    @staticmethod
    def _label_x(x0, x1):
        middle = (x0 + x1) / 2
        k = round((middle - t.M2_OFFSET) / t.M2_PITCH)
        x = t.m2_track_x(k)
        return x if x0 + t.LANDING.width / 2 <= x <= x1 - t.LANDING.width / 2 else middle

    def _gates(self):
        extension = t.GATE_EXTENSION
        for slot in range(1, self.slots, 2):
            n = self.spec.nmos[slot] if slot < len(self.spec.nmos) else None
            p = self.spec.pmos[slot] if slot < len(self.spec.pmos) else None
            n = n if isinstance(n, Gate) else None
            p = p if isinstance(p, Gate) else None
            if not n and not p:
                continue
            x = self.x[slot]
            if n and p and n.net == p.net:
                where = n.at if n.at is not None else (p.at if p.at is not None else slot)
                track = self._gate_track(n.net, where)
                self._poly(x, n.l, t.NMOS_BOTTOM - extension, t.PMOS_TOP + extension, n.net)
                self._poly_contact(x, where, track, n.net)
                continue
            pads = {}
            for gate, kind in ((n, "n"), (p, "p")):
                if not gate:
                    continue
                where = gate.at if gate.at is not None else slot
                track = self._gate_track(gate.net, where, kind)
                pads[kind] = track
                y = t.track_y(track)
                if kind == "n":
                    self._poly(x, gate.l, t.NMOS_BOTTOM - extension, y + t.POLY_PAD / 2, gate.net)
                else:
                    self._poly(x, gate.l, y - t.POLY_PAD / 2, t.PMOS_TOP + extension, gate.net)
                self._poly_contact(x, where, track, gate.net)
            if len(pads) == 2 and pads["p"] - pads["n"] < 2:
                raise LayoutError(f"{self.spec.name}: poly contacts at slot {slot} on tracks {pads['n']} and {pads['p']} collide")

    def _gate_track(self, net, slot, kind=None):
        tracks = [k for k in self._covering(net, slot) if k in t.CHANNEL_TRACKS]
        if not tracks:
            raise LayoutError(f"{self.spec.name}: gate {net} at slot {slot} has no channel wire over it")
        if kind == "n":
            return min(tracks)
        if kind == "p":
            return max(tracks)
        return tracks[0]

    def _poly(self, x, length, y0, y1, net):
        self.shape("GatPoly", box(x - length / 2, y0, x + length / 2, y1), net)

    def _poly_contact(self, gate_x, slot, track, net):
        x, y = self.x[slot], t.track_y(track)
        half = t.POLY_PAD / 2
        self.shape("GatPoly", box(min(x, gate_x) - half, y - half, max(x, gate_x) + half, y + half), net)
        self.shape("Cont", box(x - t.CONT / 2, y - t.CONT / 2, x + t.CONT / 2, y + t.CONT / 2), net)

    def _landing_y(self, net, slot, level):
        if level in BAND_LANDING:
            row = self.spec.nmos if level == "n" else self.spec.pmos
            if slot >= len(row) or not row[slot] == net:
                raise LayoutError(f"{self.spec.name}: Via1 of {net} finds no {level} contact at slot {slot}")
            return BAND_LANDING[level]
        if level not in self._covering(net, slot):
            raise LayoutError(f"{self.spec.name}: Via1 of {net} lands on no wire at track {level}, slot {slot}")
        return t.track_y(level)

    def _vias(self, net):
        """Every Via1 of a net as (slot, level)."""
        found = {(j.slot, stop) for j in self.spec.jumpers if j.net == net for stop in j.stops}
        return found | {(slot, strap.level) for strap in self.spec.straps if strap.net == net for slot in strap.vias}

    def _via(self, net, slot, level):
        x = self.x[slot]
        y = self._landing_y(net, slot, level)
        self.shape("Via1", box(x - t.VIA1 / 2, y - t.VIA1 / 2, x + t.VIA1 / 2, y + t.VIA1 / 2), net)
        if level in BAND_LANDING:
            across, along = t.VIA1 / 2 + t.VIA1_M1_ENCLOSURE[0], t.VIA1 / 2 + t.VIA1_M1_ENCLOSURE[1]
            self.shape("Metal1", box(x - across, y - along, x + across, y + along), net)

    def _jumpers(self):
        for net in sorted({j.net for j in self.spec.jumpers} | {s.net for s in self.spec.straps}):
            for slot, level in sorted(self._vias(net), key=str):
                self._via(net, slot, level)
        half = t.M2_WIDTH / 2
        for jumper in self.spec.jumpers:
            x = self.x[jumper.slot]
            ends = sorted(self._landing_y(jumper.net, jumper.slot, stop) for stop in jumper.stops)
            y0 = ends[0] - t.VIA1 / 2 - t.VIA1_M2_ENCLOSURE[1]
            y1 = ends[-1] + t.VIA1 / 2 + t.VIA1_M2_ENCLOSURE[1]
            short = t.M2_AREA / t.M2_WIDTH - (y1 - y0)
            if short > 0:
                y0, y1 = y0 - short / 2 - 0.005, y1 + short / 2 + 0.005
            self.shape("Metal2", box(x - half, round(y0, 3), x + half, round(y1, 3)), jumper.net)
        for strap in self.spec.straps:
            y = self._landing_y(strap.net, strap.vias[0], strap.level)
            x0 = self.x[min(strap.vias)] - t.VIA1 / 2 - t.VIA1_M2_ENCLOSURE[1]
            x1 = self.x[max(strap.vias)] + t.VIA1 / 2 + t.VIA1_M2_ENCLOSURE[1]
            self.shape("Metal2", box(x0, y - half, x1, y + half), strap.net)

    def _check_shorts(self):
        names = sorted(self.nets)
        for layer in ("Metal1", "Metal2", "GatPoly"):
            for i, a in enumerate(names):
                region_a = self.nets[a].get(layer)
                if region_a is None:
                    continue
                for b in names[i + 1:]:
                    region_b = self.nets[b].get(layer)
                    if region_b is not None and region_a.merged().interacting(region_b.merged()).count():
                        raise LayoutError(f"{self.spec.name}: {a} and {b} short on {layer}")

