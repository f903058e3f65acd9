from rodivo.characterize.logic import Flop, Model

MODELS = {
    model.name: model
    for model in (
        Model("rodivo_inv_1", ["A"], ["Y"], {"Y": "!A"}),
        Model("rodivo_inv_4", ["A"], ["Y"], {"Y": "!A"}),
        Model("rodivo_inv_8", ["A"], ["Y"], {"Y": "!A"}),
        Model("rodivo_buf_4", ["A"], ["Y"], {"Y": "A"}),
        Model("rodivo_nandor_1", ["A", "B", "C"], ["Y"], {"Y": "!(A & (B | C))"}),
        Model("rodivo_nand2_1", ["A", "B"], ["Y"], {"Y": "!(A & B)"}),
        Model("rodivo_nor2_1", ["A", "B"], ["Y"], {"Y": "!(A | B)"}),
        Model("rodivo_xnor2_1", ["A", "B"], ["Y"], {"Y": "!(A ^ B)"}),
        Model("rodivo_tiehi", [], ["H"], {"H": "1"}),
        Model("rodivo_tielo", [], ["L"], {"L": "0"}),
        Model("rodivo_tspc_dff_1", ["CLK", "D"], ["Q", "QN"], {"Q": "IQ", "QN": "IQN"},
              [Flop("IQ", "IQN", "CLK", "D")]),
        Model("rodivo_tspc_dff_2", ["CLK", "D"], ["Q", "QN"], {"Q": "IQ", "QN": "IQN"},
              [Flop("IQ", "IQN", "CLK", "D")]),
        Model("rodivo_tspc_div23_1", ["CLK", "MC"], ["Q", "QN", "QD", "QDN"],
              {"Q": "IQ", "QN": "IQN", "QD": "IQD", "QDN": "IQDN"},
              [Flop("IQ", "IQN", "CLK", "!(Q | (MC & QD))"), Flop("IQD", "IQDN", "CLK", "Q")],
              start={"IQ": 0, "IQD": 0}, start_nets={"q_raw": "0", "qdn_raw": "vdd"}),
        Model("rodivo_tspc_div23_4", ["CLK", "MC"], ["Q", "QN", "QD", "QDN", "CKO"],
              {"Q": "IQ", "QN": "IQN", "QD": "IQD", "QDN": "IQDN", "CKO": "IQDN"},
              [Flop("IQ", "IQN", "CLK", "!(Q | (MC & QD))"), Flop("IQD", "IQDN", "CLK", "Q")],
              start={"IQ": 0, "IQD": 0}, start_nets={"q_raw": "0", "qdn_raw": "vdd"}),
        Model("rodivo_tspc_div34_4", ["CLK", "MC"], ["Q", "QN", "QD", "CKO"],
              {"Q": "IQ", "QN": "IQN", "QD": "IQD", "CKO": "IQDN"},
              [Flop("IQ", "IQN", "CLK", "!(QD & (Q | MC))"), Flop("IQD", "IQDN", "CLK", "Q")],
              start={"IQ": 0, "IQD": 0}, start_nets={"q_raw": "0", "qdn_raw": "vdd"}),
        Model("rodivo_inv_16", ["A"], ["Y"], {"Y": "!A"}),
    )
}

# cells with no signal pin: area and supplies only
PHYSICAL = ["rodivo_tap_1", "rodivo_fill_1", "rodivo_fill_2"]
