import pytest

from rodivo import supply
from rodivo.supply import SupplyError

INVERTER = """* an inverter with its wiring
X0 out in VSS VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=0.13u
X1 out in VDD VDD sg13_lv_pmos ad=2p pd=6u as=2p ps=6u w=2u l=0.13u
Cw0 out VSS 1f
Cw1 out in 0.5f
Cw2 VDD VSS 10f
"""


@pytest.mark.parametrize("text, value", [("0.204p", 0.204e-12), ("1.88u", 1.88e-6), ("83.65f", 83.65e-15),
                                         ("2meg", 2e6), ("1e-15", 1e-15), ("3", 3.0)])
def test_spice_numbers(text, value):
    assert supply.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "p", "1.2.3", "1x", "one"])
def test_garbled_numbers_fail(text):
    with pytest.raises(SupplyError):
        supply.spice_number(text)


def test_inverter_capacitance_by_hand():
    # oxide 15.41 fF/um2 (nmos) and 17.53 fF/um2 (pmos) over 0.13 um channels of 1 and 2 um;
    # junctions 0.976 fF/um2 and 0.0253 fF/um (nmos), 0.863 fF/um2 and 0.0319 fF/um (pmos)
    found = supply.capacitances(INVERTER)
    gate = 15.41 * 0.13 * 1 + 17.53 * 0.13 * 2
    drain = 0.976 * 1 + 0.0253 * 4 + 0.863 * 2 + 0.0319 * 6
    assert found["in"] * 1e15 == pytest.approx(gate + 0.5, rel=0.002)
    assert found["out"] * 1e15 == pytest.approx(drain + 1.0 + 0.5, rel=0.002)
    assert set(found) == {"in", "out"}


@pytest.mark.parametrize("line, message", [
    ("R0 a b 1k", "neither a device nor a capacitor"),
    ("X2 a b c d sg13_lv_nfet w=1u l=0.13u", "is not a device"),
    ("X2 a b c d sg13_lv_nmos ad=1p pd=4u as=1p ps=4u l=0.13u", "has no w"),
    ("C5 a", "two nets and a value"),
    ("C5 a b lots", "not a SPICE number"),
])
def test_garbled_netlist_fails(line, message):
    with pytest.raises(SupplyError, match=message):
        supply.capacitances(INVERTER + line + "\n")


def test_a_netlist_without_devices_fails():
    with pytest.raises(SupplyError, match="no device"):
        supply.capacitances("Cw0 a VSS 1f\n")


def test_upward_travel_counts_each_rise():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 1.2, 0.0, 0.6, 0.6]
    assert supply.upward_travel(times, values, 0.0, 4.0) == pytest.approx(1.8)
    assert supply.upward_travel(times, values, 1.0, 4.0) == pytest.approx(0.6)


def test_one_full_swing_a_nanosecond_by_hand():
    # 1 fF charged by 1.2 V once in 1 ns draws 1.2 uA on average
    waves = {"out": ([0.0, 0.5e-9, 1e-9], [0.0, 1.2, 1.2])}
    assert supply.estimate({"out": 1e-15}, waves, 0.0, 1e-9) == pytest.approx(1.2e-6)


def test_a_net_without_a_wave_fails():
    with pytest.raises(SupplyError, match="no wave for 1 nets"):
        supply.estimate({"out": 1e-15, "in": 1e-15}, {"out": ([0.0, 1.0], [0.0, 1.0])}, 0.0, 1.0)


def test_a_backward_window_fails():
    with pytest.raises(SupplyError, match="ends before"):
        supply.estimate({"out": 1e-15}, {"out": ([0.0, 1.0], [0.0, 1.0])}, 1.0, 0.0)
