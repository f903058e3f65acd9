import klayout.db as db

from rodivo import template as t

HEADER = 'VERSION 5.8 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n'


def _um(value):
    return f"{value / 1000:.3f}".rstrip("0").rstrip(".")


def _rects(region):
    for polygon in region.merged().each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids) if not polygon.is_box() else [polygon]:
            yield piece.bbox()


def _rect_line(rect):
    return f"        RECT {_um(rect.left)} {_um(rect.bottom)} {_um(rect.right)} {_um(rect.top)} ;\n"


def site():
    return (HEADER + f"\nSITE {t.SITE_NAME}\n  CLASS CORE ;\n  SYMMETRY Y ;\n"
            f"  SIZE {t.SITE_WIDTH:g} BY {t.ROW_HEIGHT:g} ;\nEND {t.SITE_NAME}\n\nEND LIBRARY\n")


def macro(cell_layout, ports, directions, kind="CORE"):
    """LEF abstract of a drawn cell, with the pins in the schematic's port order."""
    name, width = cell_layout.spec.name, cell_layout.width
    text = HEADER + f"\nMACRO {name}\n  CLASS {kind} ;\n  ORIGIN 0 0 ;\n  FOREIGN {name} 0 0 ;\n"
    text += f"  SIZE {width:g} BY {t.ROW_HEIGHT:g} ;\n  SYMMETRY X Y ;\n  SITE {t.SITE_NAME} ;\n"
    pin_region = db.Region()
    for port in ports:
        if port not in cell_layout.pins:
            raise ValueError(f"{name}: port {port} has no pin shape")
        region = db.Region()
        for rect in cell_layout.pins[port]:
            region.insert(rect)
        pin_region += region
        if port in ("VDD", "VSS"):
            body = f"    DIRECTION INOUT ;\n    USE {'POWER' if port == 'VDD' else 'GROUND'} ;\n    SHAPE ABUTMENT ;\n"
        else:
            body = f"    DIRECTION {directions[port]} ;\n    USE SIGNAL ;\n"
        text += f"  PIN {port}\n{body}    PORT\n      LAYER Metal1 ;\n"
        text += "".join(_rect_line(rect) for rect in _rects(region))
        text += f"    END\n  END {port}\n"
    obstruction = ""
    for layer in ("Metal1", "Metal2"):
        metal = db.Region()
        for shapes in cell_layout.nets.values():
            if layer in shapes:
                metal += shapes[layer]
        left = metal.merged() - pin_region if layer == "Metal1" else metal.merged()
        if not left.is_empty():
            obstruction += f"      LAYER {layer} ;\n" + "".join(_rect_line(rect) for rect in _rects(left))
    if obstruction:
        text += "  OBS\n" + obstruction.replace("      LAYER", "    LAYER") + "  END\n"
    text += f"END {name}\n\nEND LIBRARY\n"
    return text
