from rodivo.layout import CellSpec, Gate, Wire, Stub, Jumper

DIRECTIONS = {
    "rodivo_inv_1": {"A": "INPUT", "Y": "OUTPUT"},
    "rodivo_tap_1": {},
    "rodivo_fill_1": {},
}

CLASSES = {
    "rodivo_tap_1": "CORE WELLTAP",
    "rodivo_fill_1": "CORE SPACER",
}


def inv_1():
    return CellSpec(
        name="rodivo_inv_1",
        nmos=["VSS", Gate("A", 0.74, at=0), "Y"],
        pmos=["VDD", Gate("A", 1.12, at=0), "Y"],
        wires=[
            Wire("A", 5, 0, 0, pin=True),
            Wire("Y", 6, 2, 2, pin=True),
        ],
    )


def tap_1():
    return CellSpec(name="rodivo_tap_1", sites=2, end_cap=True)


def fill_1():
    return CellSpec(name="rodivo_fill_1", sites=1)


CELLS = {spec.name: spec for spec in (inv_1(), tap_1(), fill_1())}
