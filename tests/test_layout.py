from pathlib import Path

import klayout.db as db
import pytest

from rodivo import schematic, template as t
from rodivo.cells import CELLS, DIRECTIONS, inv_1
from rodivo.layout import CellLayout, Gate, Jumper, LayoutError, Wire, bind

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def draw(spec):
    return CellLayout(spec, db.Layout()).draw()


def bound_inv():
    _, devices = schematic.read(ROOT / "cells" / "rodivo_inv_1.spice", "rodivo_inv_1")
    return bind(inv_1(), devices)


def test_committed_cells_draw_with_a_landing_on_every_pin():
    for name, spec in CELLS.items():
        ports, devices = schematic.read(ROOT / "cells" / f"{name}.spice", name)
        drawn = CellLayout(bind(spec, devices), db.Layout())
        drawn.draw()
        for pin in DIRECTIONS[name]:
            assert drawn.pin_landings(pin), f"{name}/{pin} holds no Via1 landing that Metal2 can reach"


def test_landing_beside_the_cells_own_metal2_is_unreachable():
    spec = bound_inv()
    spec.jumpers.append(Jumper("Y", 2, (4, 7)))
    spec.wires += [Wire("Y", 4, 2, 2), Wire("Y", 7, 2, 2)]
    drawn = CellLayout(spec, db.Layout())
    x = drawn.x[2]
    assert not drawn._reachable(round(x + 0.4, 3), t.track_y(6))
    assert drawn._reachable(round(x + 0.42, 3), t.track_y(6))
    assert drawn._reachable(x, t.track_y(10))


def test_wires_of_two_nets_on_one_track_short():
    spec = bound_inv()
    spec.wires.append(Wire("B", 4, 1, 2))
    with pytest.raises(LayoutError, match="short"):
        draw(spec)


def test_touching_wires_are_caught_in_either_order():
    for first, second in (("A", "B"), ("B", "A")):
        spec = bound_inv()
        spec.wires = [Wire(first, 5, 0, 0, pin=True), Wire(second, 5, 0, 0), Wire("Y", 6, 2, 2, pin=True)]
        with pytest.raises(LayoutError):
            draw(spec)


def test_schematic_device_left_undrawn_fails():
    _, devices = schematic.read(CASES / "inv_extra_device.spice", "rodivo_inv_1")
    with pytest.raises(LayoutError, match="not drawn: XN1"):
        bind(inv_1(), devices)


def test_gate_with_no_schematic_device_fails():
    _, devices = schematic.read(ROOT / "cells" / "rodivo_inv_1.spice", "rodivo_inv_1")
    spec = inv_1()
    spec.nmos[1] = Gate("Y", at=0)
    with pytest.raises(LayoutError, match="no nmos"):
        bind(spec, devices)


def test_missing_schematic_fails():
    with pytest.raises(schematic.SchematicError, match="missing"):
        schematic.read(CASES / "no_such_cell.spice", "rodivo_inv_1")


def test_garbled_device_line_fails():
    with pytest.raises(schematic.SchematicError, match="not a device line"):
        schematic.read(CASES / "inv_garbled.spice", "rodivo_inv_1")


def test_unknown_model_fails():
    with pytest.raises(schematic.SchematicError, match="unknown model"):
        schematic.read(CASES / "inv_unknown_model.spice", "rodivo_inv_1")


def test_absent_subckt_fails():
    with pytest.raises(schematic.SchematicError, match="no .subckt"):
        schematic.read(ROOT / "cells" / "rodivo_inv_1.spice", "rodivo_nand2_1")
