from dataclasses import dataclass

from c4m.pdk.ihpsg13g2 import tech, pdkmaster as _kit

_prims = tech.primitives


def _rule(value):
    if isinstance(value, tuple):
        return round(max(value), 3)
    return round(value, 3)


# kit rules read from the PDKMaster technology
M1_WIDTH = _rule(_prims["Metal1"].min_width)
M1_SPACE = _rule(_prims["Metal1"].min_space)
M1_WIDE_SPACE = _rule(_prims["Metal1"].space_table[0][1])
M1_AREA = _rule(_prims["Metal1"].min_area)
M2_WIDTH = _rule(_prims["Metal2"].min_width)
M2_SPACE = _rule(_prims["Metal2"].min_space)
M2_AREA = _rule(_prims["Metal2"].min_area)
CONT = _rule(_prims["Cont"].width)
CONT_SPACE = _rule(_prims["Cont"].min_space)
CONT_ACTIV_ENCLOSURE = _rule(_prims["Cont"].min_bottom_enclosure[0].spec)
CONT_POLY_ENCLOSURE = _rule(_prims["Cont"].min_bottom_enclosure[1].spec)
CONT_M1_ENCLOSURE = tuple(_rule(v) for v in _prims["Cont"].min_top_enclosure[0].spec)
VIA1 = _rule(_prims["Via1"].width)
VIA1_SPACE = _rule(_prims["Via1"].min_space)
VIA1_M1_ENCLOSURE = tuple(_rule(v) for v in _prims["Via1"].min_bottom_enclosure[0].spec)
VIA1_M2_ENCLOSURE = tuple(_rule(v) for v in _prims["Via1"].min_top_enclosure[0].spec)
POLY_WIDTH = _rule(_prims["GatPoly"].min_width)
POLY_SPACE = _rule(_prims["GatPoly"].min_space)
POLY_AREA = _rule(_prims["GatPoly"].min_area)
ACTIV_WIDTH = _rule(_prims["Activ"].min_width)
ACTIV_SPACE = _rule(_prims["Activ"].min_space)
ACTIV_AREA = _rule(_prims["Activ"].min_area)
PSD_WIDTH = _rule(_prims["pSD"].min_width)
GATE_EXTENSION = _rule(_prims["lvmosgate"].min_polyactive_extension)
CONTACT_GATE_SPACE = _rule(_prims["lvmosgate"].min_contactgate_space)
SD_EXTENSION = _rule(_prims["lvmosgate"].min_sd_width)
PSD_GATE_ENCLOSURE = _rule(_prims["sg13g2_lv_pmos"].min_gateimplant_enclosure[0].spec)
NWELL_ACTIV_ENCLOSURE = _rule(_prims["Activ"].min_well_enclosure[0].spec)

# kit rules that the PDKMaster technology does not carry, from the SG13G2 layout rules (sections 5.1, 5.8, 5.10, 5.14)
NWELL_NTAP_ENCLOSURE = 0.24
NWELL_NACTIV_SPACE = 0.31
PSD_PTAP_ENCLOSURE = 0.03
PSD_NACTIV_SPACE = 0.18
PSD_NGATE_SPACE = 0.30
PSD_NACTIV_SPACE_IN_NWELL = 0.03
CONT_POLY_ACTIV_SPACE = 0.14
POLY_ACTIV_SPACE = 0.07

LAYERS = {name: _kit.gds_layers[name] for name in (
    "Activ", "GatPoly", "Cont", "Metal1", "Metal1.pin", "Via1", "Metal2", "Metal2.pin",
    "pSD", "NWell", "prBoundary")}
LAYERS["Metal1.text"] = _kit.textgds_layers["Metal1.pin"]
LAYERS["Metal2.text"] = _kit.textgds_layers["Metal2.pin"]

# row
ROW_HEIGHT = 5.04
SITE_NAME = "rodivo_site"
SITE_WIDTH = 0.48
RAIL_WIDTH = 0.80
NWELL_BOTTOM = 2.52
M1_PITCH = 0.42
SIGNAL_TRACKS = range(2, 11)
M2_OFFSET = 0.24
M2_PITCH = 0.48

# guard bands under the rails
TAP_ACTIV_HEIGHT = CONT + 2 * CONT_ACTIV_ENCLOSURE
PTAP_PSD_HALF = TAP_ACTIV_HEIGHT / 2 + PSD_PTAP_ENCLOSURE
NWELL_TOP = ROW_HEIGHT + TAP_ACTIV_HEIGHT / 2 + NWELL_NTAP_ENCLOSURE

# device bands
NMOS_BOTTOM = _rule(PTAP_PSD_HALF + PSD_NGATE_SPACE)
PMOS_TOP = _rule(ROW_HEIGHT - TAP_ACTIV_HEIGHT / 2 - PSD_NACTIV_SPACE_IN_NWELL - PSD_GATE_ENCLOSURE)

# gate columns and poly contacts
POLY_PAD = CONT + 2 * CONT_POLY_ENCLOSURE
SLOT = _rule(POLY_WIDTH / 2 + CONTACT_GATE_SPACE + CONT / 2)


def track_y(k):
    return _rule(M1_PITCH * k)


def m2_track_x(k):
    return _rule(M2_OFFSET + M2_PITCH * k)


# the first and last channel tracks carry poly contacts, so the device bands stop short of them
CHANNEL_TRACKS = range(4, 8)
NMOS_TOP = _rule(track_y(CHANNEL_TRACKS[0]) - CONT / 2 - CONT_POLY_ACTIV_SPACE)
PMOS_BOTTOM = _rule(track_y(CHANNEL_TRACKS[-1]) + CONT / 2 + CONT_POLY_ACTIV_SPACE)

TRACK_WIRE = _rule(VIA1 + 2 * VIA1_M1_ENCLOSURE[0])


@dataclass(frozen=True)
class Landing:
    width: float
    height: float


# Via1 landing on a pin: the long enclosure along the track, the short one across it
LANDING = Landing(
    width=_rule(VIA1 + 2 * VIA1_M1_ENCLOSURE[1]),
    height=_rule(VIA1 + 2 * VIA1_M1_ENCLOSURE[0]),
)


def rail_clearance():
    """Space from a rail to the nearest signal track wire."""
    return _rule(track_y(SIGNAL_TRACKS[0]) - TRACK_WIRE / 2 - RAIL_WIDTH / 2)


def landings(x0, y0, x1, y1, cell_width):
    """Metal2 tracks on which a Via1 landing fits inside a Metal1 rectangle lying on a signal track."""
    middle = round((y0 + y1) / 2, 3)
    if round(y1 - y0, 3) < LANDING.height or middle not in [track_y(k) for k in SIGNAL_TRACKS]:
        return []
    half = LANDING.width / 2
    tracks = [m2_track_x(k) for k in range(int(round(cell_width / M2_PITCH)))]
    return [x for x in tracks if round(x - half, 3) >= round(x0, 3) and round(x + half, 3) <= round(x1, 3)]
