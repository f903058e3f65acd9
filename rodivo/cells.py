from rodivo.layout import Bare, CellSpec, Gate, Jumper, Short, Strap, Wire

DIRECTIONS = {
    "rodivo_inv_1": {"A": "INPUT", "Y": "OUTPUT"},
    "rodivo_tap_1": {},
    "rodivo_fill_1": {},
    "rodivo_tspc_dff_1": {"CLK": "INPUT", "D": "INPUT", "Q": "OUTPUT", "QN": "OUTPUT"},
    "rodivo_tspc_dff_2": {"CLK": "INPUT", "D": "INPUT", "Q": "OUTPUT", "QN": "OUTPUT"},
    "rodivo_tspc_div23_1": {"CLK": "INPUT", "MC": "INPUT", "Q": "OUTPUT", "QN": "OUTPUT", "QD": "OUTPUT", "QDN": "OUTPUT"},
    "rodivo_tspc_div23_4": {"CLK": "INPUT", "MC": "INPUT", "Q": "OUTPUT", "QN": "OUTPUT", "QD": "OUTPUT", "QDN": "OUTPUT",
                            "CKO": "OUTPUT"},
    "rodivo_inv_4": {"A": "INPUT", "Y": "OUTPUT"},
    "rodivo_inv_8": {"A": "INPUT", "Y": "OUTPUT"},
    "rodivo_inv_16": {"A": "INPUT", "Y": "OUTPUT"},
    "rodivo_tspc_div34_4": {"CLK": "INPUT", "MC": "INPUT", "Q": "OUTPUT", "QN": "OUTPUT", "QD": "OUTPUT", "CKO": "OUTPUT"},
    "rodivo_buf_4": {"A": "INPUT", "Y": "OUTPUT"},
    "rodivo_nandor_1": {"A": "INPUT", "B": "INPUT", "C": "INPUT", "Y": "OUTPUT"},
    "rodivo_nand2_1": {"A": "INPUT", "B": "INPUT", "Y": "OUTPUT"},
    "rodivo_nor2_1": {"A": "INPUT", "B": "INPUT", "Y": "OUTPUT"},
    "rodivo_xnor2_1": {"A": "INPUT", "B": "INPUT", "Y": "OUTPUT"},
    "rodivo_tiehi": {"H": "OUTPUT"},
    "rodivo_tielo": {"L": "OUTPUT"},
    "rodivo_fill_2": {},
}

CLASSES = {
    "rodivo_tap_1": "CORE WELLTAP",
    "rodivo_fill_1": "CORE SPACER",
    "rodivo_fill_2": "CORE SPACER",
    "rodivo_tiehi": "CORE TIEHIGH",
    "rodivo_tielo": "CORE TIELOW",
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


def inv(name, fingers):
    """An even number of fingers; Y joins its n and p contacts on Metal2, which leaves the channel to A."""
    n = ["VSS"] + [Gate("A"), "Y", Gate("A"), "VSS"] * (fingers // 2)
    p = ["VDD"] + [Gate("A"), "Y", Gate("A"), "VDD"] * (fingers // 2)
    return CellSpec(
        name=name,
        nmos=n,
        pmos=p,
        wires=[
            Wire("A", 5, 1, 2 * fingers - 1, pin=True),
            Wire("Y", 7, 2, 2 * fingers - 2, pin=True),
        ],
        jumpers=[Jumper("Y", column, ("n", 7, "p")) for column in range(2, 2 * fingers, 4)],
    )


def buf_4():
    """Columns: the input inverter, a gap, and the four-finger output stage of rodivo_inv_4."""
    n = ["VSS", Gate("A", at=0), "middle", None,
         "VSS", Gate("middle"), "Y", Gate("middle"), "VSS", Gate("middle"), "Y", Gate("middle"), "VSS"]
    p = ["VDD", Gate("A", at=0), "middle", None,
         "VDD", Gate("middle"), "Y", Gate("middle"), "VDD", Gate("middle"), "Y", Gate("middle"), "VDD"]
    return CellSpec(
        name="rodivo_buf_4",
        nmos=n,
        pmos=p,
        wires=[
            Wire("A", 5, 0, 0, pin=True),
            Wire("middle", 6, 2, 11),
            Wire("Y", 4, 6, 10, pin=True),
        ],
        jumpers=[
            Jumper("Y", 6, ("n", 4, "p")),
            Jumper("Y", 10, ("n", 4, "p")),
        ],
    )


def nandor_1():
    """The B and C stack on the left, A beside the output on the right; pd is joined on Metal2."""
    n = ["pd", Gate("C"), "VSS", Gate("B"), "pd", Gate("A"), "Y"]
    p = ["Y", Gate("C"), Bare("pu"), Gate("B"), "VDD", Gate("A"), "Y"]
    return CellSpec(
        name="rodivo_nandor_1",
        nmos=n,
        pmos=p,
        wires=[
            Wire("C", 4, 0, 1, pin=True),
            Wire("B", 6, 3, 3, pin=True),
            Wire("A", 4, 5, 5, pin=True),
            Wire("Y", 7, 0, 6, pin=True),
        ],
        jumpers=[
            Jumper("Y", 6, ("n", 7)),
        ],
        straps=[
            Strap("pd", "n", (0, 4)),
        ],
        # a sixth site gives A and B Metal2 landings apart from each other, which the router
        # needs beside the 7/8 core's h gates
        sites=6,
    )


def nand2_1():
    """The NMOS stack of A over B; Y's NMOS contact reaches track 7 on Metal2, beside A's gate."""
    n = ["Y", Gate("A"), Bare("pd"), Gate("B"), "VSS"]
    p = ["Y", Gate("A"), "VDD", Gate("B"), "Y"]
    return CellSpec(
        name="rodivo_nand2_1",
        nmos=n,
        pmos=p,
        wires=[
            Wire("A", 6, 1, 1, pin=True),
            Wire("B", 4, 3, 3, pin=True),
            Wire("Y", 7, 0, 4, pin=True),
        ],
        jumpers=[
            Jumper("Y", 0, ("n", 7)),
        ],
        # a fifth site gives Y a Metal2 track of its own beside the one A needs
        sites=5,
    )


def nor2_1():
    """The PMOS stack of A over B; Y joins its two NMOS contacts on track 4 and its PMOS contact by a jumper."""
    n = ["Y", Gate("A"), "VSS", Gate("B"), "Y"]
    p = ["VDD", Gate("A"), Bare("pu"), Gate("B"), "Y"]
    return CellSpec(
        name="rodivo_nor2_1",
        nmos=n,
        pmos=p,
        wires=[
            Wire("A", 6, 1, 1, pin=True),
            Wire("B", 5, 3, 3, pin=True),
            Wire("Y", 4, 0, 4, pin=True),
        ],
        jumpers=[
            Jumper("Y", 4, ("p", 4)),
        ],
        sites=5,
    )


def xnor2_1():
    """A NAND2 of A and B (nd) and an OAI21, Y = !((A | B) & nd), with nd on track 6 between them.

    A and B lie two tracks apart, so that their Via1 landings do not compete for a Metal2 track.
    """
    n = ["nd", Gate("A"), Bare("pd"), Gate("B"), "VSS", None,
         "x", Gate("A"), "VSS", Gate("B"), "x", Gate("nd"), "Y", None, None]
    p = ["VDD", Gate("A"), "nd", Gate("B"), "VDD", None,
         "VDD", Gate("A"), Bare("pu"), Gate("B"), "Y", Gate("nd"), "VDD", None, None]
    return CellSpec(
        name="rodivo_xnor2_1",
        nmos=n,
        pmos=p,
        wires=[
            Wire("A", 5, 1, 7, pin=True),
            Wire("B", 7, 3, 9, pin=True),
            Wire("nd", 6, 0, 11),
            Wire("x", 4, 6, 10),
            # Y runs on past its last contact to a Metal2 track of its own
            Wire("Y", 5, 10, 14, pin=True),
        ],
        jumpers=[
            Jumper("nd", 0, ("n", 6)),
            Jumper("nd", 2, ("p", 6)),
            Jumper("Y", 10, ("p", 5)),
            Jumper("Y", 12, ("n", 5)),
        ],
    )


def tie(name, output, internal, high):
    """The output drives the gate of the device that holds the internal node, which drives the other gate."""
    hi, lo = (output, internal) if high else (internal, output)
    n = ["VSS", Gate(hi), lo]
    p = [None, None, "VDD", Gate(lo), hi]
    return CellSpec(
        name=name,
        nmos=n,
        pmos=p,
        wires=[
            Wire(lo, 5, 2, 3, pin=not high),
            Wire(hi, 7, 1, 4, pin=high),
        ],
    )


def div23_1():
    """Columns: QD flip-flop, its feedback and output inverters, the merged Q stage 1 with stage 2 below it,
    stage 3, and the QN and Q inverters."""
    n = [
        "VSS", Gate("q_raw"), "d_latch", None,
        "d_eval", Gate("d_latch"), Bare("d_pd2"), Gate("CLK"), "VSS", Gate("CLK"), Bare("d_pd3"), Gate("d_eval"), "qdn_raw", None,
        "VSS", Gate("qdn_raw"), "qd_int", None,
        "QDN", Gate("qd_int"), "VSS", Gate("QDN"), "QD", None,
        None, None, "VSS", Gate("qd_int"), Bare("q_pd1"), Gate("MC"), "q_latch", None,
        "q_eval", Gate("q_latch"), Bare("q_pd2a"), Gate("CLK"), "VSS", Gate("CLK"), Bare("q_pd2b"), Gate("q_latch"), "q_eval", None,
        "q_latch", Gate("q_raw"), "VSS", Gate("CLK"), Bare("q_pd3a"), Gate("q_eval"), "q_raw", Gate("q_eval"), Bare("q_pd3b"), Gate("CLK"), "VSS", None,
        "VSS", Gate("q_raw"), "QN", None,
        "Q", Gate("QN"), "VSS",
    ]
    p = [
        "VDD", Gate("q_raw"), Bare("d_pu1"), Gate("CLK"), "d_latch", None,
        "d_eval", Gate("CLK"), "VDD", None, "VDD", Gate("d_eval"), "qdn_raw", Gate("d_eval"),
        "VDD", Gate("qdn_raw"), "qd_int", None,
        "QDN", Gate("qd_int"), "VDD", Gate("QDN"), "QD", None,
        Short("q_pu1"), Gate("qd_int"), "VDD", Gate("qd_int"), "q_pu1", Gate("MC"), "VDD", Gate("MC"),
        "q_pu1", Gate("q_raw"), Bare("q_pu2a"), Gate("CLK"), "q_latch", Gate("CLK"), Bare("q_pu2b"), Gate("q_raw"), "q_pu1", None,
        None, None, None, None, "VDD", Gate("q_eval"), "q_raw", Gate("q_eval"), "VDD", Gate("CLK"), "q_eval", None,
        "VDD", Gate("q_raw"), "QN", None,
        "Q", Gate("QN"), "VDD",
    ]
    return CellSpec(
        name="rodivo_tspc_div23_1",
        nmos=n,
        pmos=p,
        wires=[
            Wire("CLK", 5, 3, 51, pin=True),
            Wire("q_raw", 6, 1, 55),
            Wire("d_latch", 7, 2, 5),
            Wire("d_eval", 4, 4, 13),
            Wire("qdn_raw", 7, 12, 15),
            Wire("qd_int", 4, 16, 27),
            Wire("QDN", 7, 18, 21, pin=True),
            Wire("QD", 10, 22, 23, pin=True),
            Wire("MC", 7, 29, 31, pin=True),
            Wire("q_latch", 4, 30, 42),
            Wire("q_latch", 7, 36, 36),
            Wire("q_eval", 7, 40, 52),
            Wire("QN", 4, 56, 59, pin=True),
            Wire("Q", 7, 58, 60, pin=True),
        ],
        jumpers=[
            Jumper("d_latch", 2, ("n", 7)),
            Jumper("d_eval", 6, ("p", 4)),
            Jumper("qdn_raw", 12, ("n", 7)),
            Jumper("qd_int", 16, ("p", 4)),
            Jumper("QDN", 18, ("n", 7)),
            Jumper("QD", 22, ("n", "p")),
            Jumper("q_latch", 36, (4, 7)),
            Jumper("q_eval", 40, ("n", 7)),
            Jumper("q_raw", 48, ("n", 6, "p")),
            Jumper("QN", 56, ("p", 4)),
            Jumper("Q", 58, ("n", 7)),
        ],
        straps=[
            Strap("q_pu1", "p", (24, 28, 32, 40)),
            Strap("q_eval", "n", (32, 40)),
        ],
    )


def div23_4():
    """rodivo_tspc_div23_1 with the CKO taper in fourteen columns on its left.

    The taper's first inverter takes qdn_raw, which reaches it on a Metal2 strap at the height of
    track 10, above every jumper of the QD flip-flop. Its second inverter is four fingers.
    """
    base = div23_1()
    shift = 14
    n = ["VSS", Gate("cko_b"), "CKO", Gate("cko_b"), "VSS", Gate("cko_b"), "CKO", Gate("cko_b"),
         "VSS", Gate("qdn_raw"), "cko_b", None, None, None]
    p = ["VDD", Gate("cko_b"), "CKO", Gate("cko_b"), "VDD", Gate("cko_b"), "CKO", Gate("cko_b"),
         "VDD", Gate("qdn_raw"), "cko_b", None, None, None]
    moved = lambda items: [Gate(i.net, at=i.at + shift) if isinstance(i, Gate) and i.at is not None else i for i in items]
    return CellSpec(
        name="rodivo_tspc_div23_4",
        nmos=n + moved(base.nmos),
        pmos=p + moved(base.pmos),
        wires=[
            Wire("cko_b", 4, 1, 10),
            Wire("CKO", 7, 2, 6, pin=True),
            Wire("qdn_raw", 7, 9, 12),
            Wire("qdn_raw", 10, 12, 12),
            Wire("qdn_raw", 10, 12 + shift, 12 + shift),
        ] + [Wire(w.net, w.track, w.start + shift, w.end + shift, w.pin) for w in base.wires],
        jumpers=[
            Jumper("CKO", 2, ("n", 7)),
            Jumper("CKO", 6, ("n", 7)),
            Jumper("cko_b", 10, ("n", 4, "p")),
            Jumper("qdn_raw", 12, (7, 10)),
        ] + [Jumper(j.net, j.slot + shift, j.stops) for j in base.jumpers],
        straps=[
            Strap("qdn_raw", 10, (12, 12 + shift)),
        ] + [Strap(st.net, st.level, tuple(v + shift for v in st.vias)) for st in base.straps],
    )


def div34_4():
    """Columns: the CKO taper and the QD inverter on CKO, the QD flip-flop with its output stage in two
    stacks, the feedback inverter and the taper's first inverter, the merged gate, the precharge stage,
    the output latch, and the QN and Q inverters.

    qd_int reaches every merged-gate column on track 4, so the first node's two n contacts under it are
    joined on Metal2 at the n landing and q_latch continues on track 7. cko_b returns to the taper on a
    Metal2 strap at the height of track 10, which leaves qdn_raw with no strap.
    """
    n = [
        "VSS", Gate("cko_b"), "CKO", Gate("cko_b"), "VSS", Gate("cko_b"), "CKO", Gate("cko_b"),
        "VSS", Gate("CKO"), "QD", None, None, None,
        "VSS", Gate("q_raw"), "d_latch", None,
        "d_eval", Gate("d_latch"), Bare("d_pd2"), Gate("CLK"), "VSS", Gate("CLK"), Bare("d_pd3a"), Gate("d_eval"),
        "qdn_raw", Gate("d_eval"), Bare("d_pd3b"), Gate("CLK"), "VSS",
        Gate("qdn_raw"), "qd_int", Gate("qdn_raw"), "VSS", Gate("qdn_raw"), "cko_b", None,
        None, None, None, None, "q_latch", Gate("qd_int"), Bare("q_pd1a"), Gate("q_raw"), "VSS", Gate("MC"), Bare("q_pd1b"), Gate("qd_int"),
        "q_latch", None, "VSS", Gate("CLK"), Bare("q_pd2a"), Gate("q_latch"), "q_eval", Gate("q_latch"), Bare("q_pd2b"), Gate("CLK"),
        "VSS", Gate("CLK"), Bare("q_pd3a"), Gate("q_eval"), "q_raw", Gate("q_eval"), Bare("q_pd3b"), Gate("CLK"), "VSS", None,
        "VSS", Gate("q_raw"), "QN", None,
        "Q", Gate("QN"), "VSS",
    ]
    p = [
        "VDD", Gate("cko_b"), "CKO", Gate("cko_b"), "VDD", Gate("cko_b"), "CKO", Gate("cko_b"),
        "VDD", Gate("CKO"), "QD", None, None, None,
        "VDD", Gate("q_raw"), Bare("d_pu1"), Gate("CLK"), "d_latch", None,
        "d_eval", Gate("CLK"), "VDD", None, "VDD", Gate("d_eval"),
        "qdn_raw", Gate("d_eval"), "VDD", Gate("qdn_raw"), "qd_int",
        Gate("qdn_raw"), "VDD", None, "VDD", Gate("qdn_raw"), "cko_b", None,
        "q_pu1", Gate("qd_int"), "VDD", Gate("MC"), Bare("q_pu2b"), Gate("q_raw"), "q_pu1", Gate("q_raw"), Bare("q_pu2a"), Gate("MC"), "VDD", Gate("qd_int"),
        "q_pu1", Gate("CLK"), "q_latch", Gate("CLK"), "q_pu1", None, None, None, "VDD", Gate("CLK"),
        "q_eval", None, "VDD", Gate("q_eval"), "q_raw", Gate("q_eval"), "VDD", None, None, None,
        "VDD", Gate("q_raw"), "QN", None,
        "Q", Gate("QN"), "VDD",
    ]
    return CellSpec(
        name="rodivo_tspc_div34_4",
        nmos=n,
        pmos=p,
        wires=[
            Wire("cko_b", 4, 1, 12),
            Wire("cko_b", 10, 12, 12),
            Wire("CKO", 5, 2, 9, pin=True),
            Wire("QD", 7, 10, 10, pin=True),
            Wire("cko_b", 10, 36, 36),
            Wire("CLK", 5, 17, 67, pin=True),
            Wire("q_raw", 6, 15, 71),
            Wire("d_latch", 7, 16, 19),
            Wire("d_eval", 4, 18, 27),
            Wire("qdn_raw", 7, 26, 35),
            Wire("qd_int", 4, 30, 49),
            Wire("MC", 7, 41, 47, pin=True),
            Wire("q_latch", 7, 50, 57),
            Wire("q_eval", 4, 56, 65),
            Wire("QN", 4, 72, 75, pin=True),
            Wire("Q", 7, 74, 76, pin=True),
        ],
        jumpers=[
            Jumper("CKO", 2, ("n", 5, "p")),
            Jumper("CKO", 6, ("n", 5, "p")),
            Jumper("QD", 10, ("n", 7, "p")),
            Jumper("cko_b", 12, (4, 10)),
            Jumper("d_latch", 16, ("n", 7)),
            Jumper("d_eval", 20, ("p", 4)),
            Jumper("qdn_raw", 26, ("n", 7)),
            Jumper("qd_int", 30, ("p", 4)),
            Jumper("cko_b", 36, ("n", "p")),
            Jumper("q_latch", 50, ("n", 7)),
            Jumper("q_eval", 60, ("p", 4)),
            Jumper("q_raw", 64, ("n", 6, "p")),
            Jumper("QN", 72, ("p", 4)),
            Jumper("Q", 74, ("n", 7)),
        ],
        straps=[
            Strap("cko_b", 10, (12, 36)),
            Strap("q_latch", "n", (42, 50)),
            Strap("q_pu1", "p", (38, 44, 50, 54)),
        ],
    )


def dff(name, fingers, clocked_keeper=False):
    """Columns: input latch, precharge stage, output latch with its keepers, Q and QN buffers of one or two fingers.

    With a clocked keeper, the first-node keeper gets a series PMOS on clk_b, the complement of CLK
    from a local inverter, and six columns between the input latch and the precharge stage hold
    both; every later column moves right by six.
    """
    n = ["latch", Gate("D"), "VSS", Gate("CLK"), Bare("pd2"), Gate("latch"), "eval", None]
    p = ["VDD", Gate("D"), Bare("pu1"), Gate("CLK"), "latch", Gate("eval")]
    if clocked_keeper:
        n += ["VSS", Gate("CLK"), "clk_b", None, None, None]
        p += [Bare("keep"), Gate("clk_b"), "VDD", Gate("CLK"), "clk_b", None, "VDD", Gate("CLK")]
    else:
        p += ["VDD", Gate("CLK")]
    shift = 6 if clocked_keeper else 0
    n += ["VSS", Gate("Q"), "store", Gate("eval"), Bare("pd3"), Gate("CLK"), "VSS", Gate("store"), "Q"]
    p += ["eval", Gate("store"), "VDD", Gate("eval"), "store", Gate("Q"), "VDD", Gate("store"), "Q"]
    if fingers == 1:
        n += [None, "VSS", Gate("Q"), "QN"]
        p += [None, "VDD", Gate("Q"), "QN"]
    else:
        n += [Gate("store"), "VSS", Gate("Q"), "QN", Gate("Q"), "VSS"]
        p += [Gate("store"), "VDD", Gate("Q"), "QN", Gate("Q"), "VDD"]
    wires = [
        Wire("D", 5, 0, 1, pin=True),
        Wire("CLK", 5, 3, 13 + shift, pin=True),
        Wire("latch", 4, 0, 5),
        Wire("eval", 7, 5, 11 + shift),
        Wire("store", 6, 9 + shift, (15 if fingers == 1 else 17) + shift),
        Wire("Q", 4, 9 + shift, (19 if fingers == 1 else 21) + shift, pin=True),
        Wire("Q", 7, 13 + shift, 16 + shift),
        # the second finger's rail column closes track 10, so that QN pin lies in the channel
        Wire("QN", 10 if fingers == 1 else 7, 20 + shift, 20 + shift, pin=True),
    ]
    jumpers = [
        Jumper("latch", 4, ("p", 4)),
        Jumper("eval", 6, ("n", 7)),
        Jumper("store", 10 + shift, ("n", 6)),
        Jumper("store", 12 + shift, ("p", 6)),
        Jumper("Q", 16 + shift, (4, 7)),
        Jumper("QN", 20 + shift, ("n", "p") if fingers == 1 else ("n", 7, "p")),
    ]
    if clocked_keeper:
        wires.append(Wire("clk_b", 4, 7, 10))
        jumpers.append(Jumper("clk_b", 10, ("n", 4, "p")))
    return CellSpec(name=name, nmos=n, pmos=p, wires=wires, jumpers=jumpers)


def tap_1():
    return CellSpec(name="rodivo_tap_1", sites=2, end_cap=True)


def fill_1():
    return CellSpec(name="rodivo_fill_1", sites=1)


def fill_2():
    return CellSpec(name="rodivo_fill_2", sites=2)


CELLS = {spec.name: spec for spec in (
    inv_1(), tap_1(), fill_1(), dff("rodivo_tspc_dff_1", 1), div23_1(), inv("rodivo_inv_4", 4), buf_4(), nandor_1(),
    tie("rodivo_tiehi", "H", "lo", high=True), tie("rodivo_tielo", "L", "hi", high=False), fill_2(), dff("rodivo_tspc_dff_2", 2, clocked_keeper=True), nand2_1(), div23_4(),
    inv("rodivo_inv_8", 8), nor2_1(), xnor2_1(), div34_4(), inv("rodivo_inv_16", 16))}
