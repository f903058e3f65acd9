from rodivo.layout import Bare, CellSpec, Gate, Jumper, Short, Wire

DIRECTIONS = {
    "rodivo_inv_1": {"A": "INPUT", "Y": "OUTPUT"},
    "rodivo_tap_1": {},
    "rodivo_fill_1": {},
    "rodivo_tspc_dff_1": {"CLK": "INPUT", "D": "INPUT", "Q": "OUTPUT", "QN": "OUTPUT"},
    "rodivo_tspc_div23_1": {"CLK": "INPUT", "MC": "INPUT", "Q": "OUTPUT", "QN": "OUTPUT", "QD": "OUTPUT", "QDN": "OUTPUT"},
}

CLASSES = {
    "rodivo_tap_1": "CORE WELLTAP",
    "rodivo_fill_1": "CORE SPACER",
}


def inv_1():
    return CellSpec(
        name="rodivo_inv_1",
        nmos=["VSS", Gate("A", at=0), "Y"],
        pmos=["VDD", Gate("A", at=0), "Y"],
        wires=[
            Wire("A", 5, 0, 0, pin=True),
            Wire("Y", 6, 2, 2, pin=True),
        ],
    )


def div23_1():
    """Columns: QD flip-flop stages 1, 3 and 2, QD inverter, merged Q stage 1, Q stages 2 and 3, QN and Q inverters."""
    n = [
        "VSS", Gate("q_raw"), "d_latch", None,
        "d_eval", Gate("d_latch"), Bare("d_pd2"), Gate("CLK"), "VSS", Gate("CLK"), Bare("d_pd3"), Gate("d_eval"), "QDN", None,
        "VSS", Gate("QDN"), "QD", None,
        "VSS", Gate("QD"), Bare("q_pd"), Gate("MC"), "q_latch", Gate("q_raw"), "VSS", None,
        "VSS", Gate("CLK"), Bare("q_pd2"), Gate("q_latch"), "q_eval", None,
        "q_raw", Gate("q_eval"), Bare("q_pd3"), Gate("CLK"), "VSS", Gate("q_raw"), "QN", None,
        "Q", Gate("QN"), "VSS",
    ]
    p = [
        "VDD", Gate("q_raw"), Bare("d_pu1"), Gate("CLK"), "d_latch", None,
        "d_eval", Gate("CLK"), "VDD", None, "VDD", Gate("d_eval"), "QDN", None,
        "VDD", Gate("QDN"), "QD", None,
        "q_pu2", Gate("QD"), Short("q_latch"), Gate("MC"), "q_pu2", Gate("q_raw"), Bare("q_pu1"),
        Gate("CLK"), "VDD", Gate("CLK"), "q_eval", None, None, None,
        "q_raw", Gate("q_eval"), "VDD", None, "VDD", Gate("q_raw"), "QN", None,
        "Q", Gate("QN"), "VDD",
    ]
    return CellSpec(
        name="rodivo_tspc_div23_1",
        nmos=n,
        pmos=p,
        wires=[
            Wire("CLK", 5, 3, 35, pin=True),
            Wire("q_raw", 6, 1, 37),
            Wire("d_latch", 7, 2, 5),
            Wire("d_eval", 4, 4, 11),
            Wire("QDN", 7, 12, 15, pin=True),
            Wire("QD", 4, 16, 19, pin=True),
            Wire("q_pu2", 10, 18, 22),
            Wire("MC", 4, 21, 23, pin=True),
            Wire("q_latch", 7, 20, 29),
            Wire("q_eval", 4, 28, 33),
            Wire("QN", 4, 38, 41, pin=True),
            Wire("Q", 7, 40, 42, pin=True),
        ],
        jumpers=[
            Jumper("d_latch", 2, ("n", 7)),
            Jumper("d_eval", 6, ("p", 4)),
            Jumper("QDN", 12, ("n", 7)),
            Jumper("QD", 16, ("p", 4)),
            Jumper("q_latch", 20, ("p", 7)),
            Jumper("q_latch", 22, ("n", 7)),
            Jumper("q_eval", 28, ("p", 4)),
            Jumper("q_raw", 32, ("n", 6, "p")),
            Jumper("QN", 38, ("p", 4)),
            Jumper("Q", 40, ("n", 7)),
        ],
    )


def dff_1():
    """Columns: input latch, precharge stage, output latch with its keepers, Q and QN buffers."""
    n = [
        "latch", Gate("D"), "VSS", Gate("CLK"), Bare("pd2"), Gate("latch"), "eval", None,
        "VSS", Gate("Q"), "store", Gate("eval"), Bare("pd3"), Gate("CLK"), "VSS", Gate("store"), "Q", None,
        "VSS", Gate("Q"), "QN",
    ]
    p = [
        "VDD", Gate("D"), Bare("pu1"), Gate("CLK"), "latch", Gate("eval"), "VDD", Gate("CLK"),
        "eval", Gate("store"), "VDD", Gate("eval"), "store", Gate("Q"), "VDD", Gate("store"), "Q", None,
        "VDD", Gate("Q"), "QN",
    ]
    return CellSpec(
        name="rodivo_tspc_dff_1",
        nmos=n,
        pmos=p,
        wires=[
            Wire("D", 5, 0, 1, pin=True),
            Wire("CLK", 5, 3, 13, pin=True),
            Wire("latch", 4, 0, 5),
            Wire("eval", 7, 5, 11),
            Wire("store", 6, 9, 15),
            Wire("Q", 4, 9, 19, pin=True),
            Wire("Q", 7, 13, 16),
            Wire("QN", 7, 20, 20, pin=True),
        ],
        jumpers=[
            Jumper("latch", 4, ("p", 4)),
            Jumper("eval", 6, ("n", 7)),
            Jumper("store", 10, ("n", 6)),
            Jumper("store", 12, ("p", 6)),
            Jumper("Q", 16, (4, 7)),
            Jumper("QN", 20, ("n", 7)),
        ],
    )


def tap_1():
    return CellSpec(name="rodivo_tap_1", sites=2, end_cap=True)


def fill_1():
    return CellSpec(name="rodivo_fill_1", sites=1)


CELLS = {spec.name: spec for spec in (inv_1(), tap_1(), fill_1(), dff_1(), div23_1())}
