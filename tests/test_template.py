import pytest
from c4m.pdk.ihpsg13g2 import tech

from rodivo import template as t


def test_tracks():
    assert [t.track_y(k) for k in t.SIGNAL_TRACKS] == [0.84, 1.26, 1.68, 2.1, 2.52, 2.94, 3.36, 3.78, 4.2]
    assert [t.m2_track_x(k) for k in range(3)] == [0.24, 0.72, 1.2]
    assert t.ROW_HEIGHT == pytest.approx(12 * t.M1_PITCH)


def test_landing_from_kit_rules():
    via = tech.primitives["Via1"]
    across, along = via.min_bottom_enclosure[0].spec
    assert t.LANDING.width == pytest.approx(via.width + 2 * along) == pytest.approx(0.29)
    assert t.LANDING.height == pytest.approx(via.width + 2 * across) == pytest.approx(0.21)


def test_track_wires_keep_metal1_spacing():
    metal1 = tech.primitives["Metal1"]
    assert t.TRACK_WIRE >= t.LANDING.height
    assert t.M1_PITCH - t.TRACK_WIRE >= metal1.min_space
    assert t.rail_clearance() >= metal1.space_table[0][1]


def test_device_bands_clear_of_channel_contacts():
    assert t.NMOS_TOP == pytest.approx(1.46)
    assert t.PMOS_BOTTOM == pytest.approx(3.16)
    assert round(t.track_y(4) - t.CONT / 2 - t.NMOS_TOP, 3) >= t.CONT_POLY_ACTIV_SPACE
    assert round(t.PMOS_BOTTOM - t.track_y(7) - t.CONT / 2, 3) >= t.CONT_POLY_ACTIV_SPACE


def test_one_landing_wide_pin():
    y = t.track_y(5)
    assert t.landings(0.095, y - 0.105, 0.385, y + 0.105, 1.44) == [0.24]


def test_pin_5nm_narrower_has_no_landing():
    y = t.track_y(5)
    assert t.landings(0.1, y - 0.105, 0.385, y + 0.105, 1.44) == []
    assert t.landings(0.095, y - 0.1, 0.385, y + 0.105, 1.44) == []


def test_pin_off_track_has_no_landing():
    y = t.track_y(5) + 0.005
    assert t.landings(0.0, y - 0.105, 1.44, y + 0.105, 1.44) == []


def test_wide_pin_holds_two_landings():
    y = t.track_y(6)
    assert t.landings(0.095, y - 0.105, 0.865, y + 0.105, 1.44) == [0.24, 0.72]
