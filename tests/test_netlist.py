"""rodivo.netlist: the block's schematic converted from the post-route Verilog netlist."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

from rodivo import netlist

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
FIXTURES = Path(__file__).resolve().parent / "fixtures"
CELLS = ["rodivo_inv_1", "rodivo_inv_4", "rodivo_inv_8", "rodivo_buf_4", "rodivo_nandor_1", "rodivo_nand2_1",
         "rodivo_nor2_1", "rodivo_xnor2_1", "rodivo_tiehi",
         "rodivo_tielo", "rodivo_tap_1", "rodivo_fill_1", "rodivo_fill_2", "rodivo_tspc_dff_1", "rodivo_tspc_dff_2",
         "rodivo_tspc_div23_1", "rodivo_tspc_div23_4", "rodivo_tspc_div34_4", "rodivo_inv_16"]
SCHEMATIC = str(ROOT / "cells" / "{cell}.spice")
LEF = str(ROOT / "lef" / "{cell}.lef")


def convert(path, cells=CELLS):
    return netlist.convert(path, cells, SCHEMATIC, LEF)


def run(path, out):
    return subprocess.run([sys.executable, "-m", "rodivo.netlist", str(path), "--cells", *CELLS, "--out", str(out),
                           "--schematic", SCHEMATIC, "--lef", LEF], capture_output=True, text=True, cwd=ROOT)


def test_routed_netlist():
    # the flow's 6_final.v of the routed block: every pin in its cell's schematic order, the rails
    # added, open outputs on nets of their own
    text, module, ports, unused, physical = convert(FIXTURES / "rodivo_core_final.v")
    assert module == "rodivo_core"
    assert ports == ["clk_in", "core_out", "div_out", "div_sel", "fout", "mc", "code[2]", "code[1]", "code[0]"]
    lines = [line for line in text.splitlines() if line and not line.startswith("*")]
    assert [line for line in lines if not line.startswith(("Xcount_", "Xcounter_"))] == [
        ".subckt rodivo_core clk_in core_out div_out div_sel fout mc code[2] code[1] code[0] VDD VSS",
        "Xclk_buf clk_b clk VDD VSS rodivo_inv_16",
        "Xclk_in_inv clk_in clk_b VDD VSS rodivo_inv_4",
        "Xcore_buf q2 core_out VDD VSS rodivo_buf_4",
        "Xcore_clk_buf core_clk_b core_clk VDD VSS rodivo_inv_16",
        "Xcore_in_inv clk_in core_clk_b VDD VSS rodivo_inv_4",
        "Xcore_tie zero_core VDD VSS rodivo_tielo",
        "Xdivider clk mc div_q divider_QN_open divider_QD_open divider_QDN_open VDD VSS rodivo_tspc_div23_1",
        "Xdivider23_4 clk mc divider23_4_Q_open divider23_4_QN_open divider23_4_QD_open divider23_4_QDN_open "
        "divider23_4_CKO_open VDD VSS rodivo_tspc_div23_4",
        "Xinvert sample tp_one zero sample_n VDD VSS rodivo_nandor_1",
        "Xmc_nand qn2 div_sel_n mc_core VDD VSS rodivo_nand2_1",
        "Xout_drive retimed_n div_out VDD VSS rodivo_inv_8",
        "Xresample clk div_q sample resample_QN_open VDD VSS rodivo_tspc_dff_1",
        "Xretime clk sample_n retime_Q_open retimed_n VDD VSS rodivo_tspc_dff_2",
        "Xstage1 core_clk mc_core stage1_Q_open stage1_QN_open stage1_QD_open cko VDD VSS rodivo_tspc_div34_4",
        "Xstage2 cko zero_core q2 qn2 stage2_QD_open stage2_QDN_open VDD VSS rodivo_tspc_div23_1",
        "Xtie_high tp_one VDD VSS rodivo_tiehi",
        "Xtie_low zero VDD VSS rodivo_tielo",
        ".ends",
    ]
    # the counters as Yosys mapped them: each call has its cell's pins and the rails
    pins = {"rodivo_inv_1": 2, "rodivo_nand2_1": 3, "rodivo_nor2_1": 3, "rodivo_xnor2_1": 3, "rodivo_nandor_1": 4,
            "rodivo_tspc_dff_1": 4, "rodivo_tiehi": 1, "rodivo_tielo": 1}
    counters = [line.split() for line in lines if line.startswith(("Xcount_", "Xcounter_"))]
    assert counters and all(words[-1] in pins and len(words) == pins[words[-1]] + 4 for words in counters)
    assert all(words[-3:-1] == ["VDD", "VSS"] for words in counters)
    assert sum(words[-1] == "rodivo_tspc_dff_1" for words in counters) == 7
    assert unused == []
    assert physical == ["rodivo_tap_1", "rodivo_fill_1", "rodivo_fill_2"]


def test_structural_netlist_kept():
    # the flow keeps the block's netlist: the routed one has the structural netlist's instances
    # the structural netlist keeps div_sel_n by an attribute for Yosys, which the flow's netlist has not
    structural = re.sub(r"\(\*.*?\*\)", "", (ROOT / "block" / "core" / "rodivo_core.v").read_text())
    _m, _p, written = netlist.parse(structural)
    _m, _p, routed = netlist.parse((FIXTURES / "rodivo_core_final.v").read_text())
    connected = lambda instances: sorted((c, n, sorted((p, v) for p, v in pins.items() if v))
                                         for c, n, pins in instances if c != "rodivo_counters" and not n.startswith(("count_", "counter_")))
    assert connected(written) == connected(routed)


def test_unused_cell_reported_by_name(tmp_path):
    done = run(CASES / "core_no_dff.v", tmp_path / "core.spice")
    assert done.returncode == 0, done.stderr
    assert "library cells the block does not use: rodivo_inv_4 rodivo_inv_8 rodivo_buf_4 rodivo_nandor_1 rodivo_nand2_1 " \
           "rodivo_nor2_1 rodivo_xnor2_1 " \
           "rodivo_tiehi rodivo_tielo rodivo_tspc_dff_1 rodivo_tspc_dff_2 rodivo_tspc_div23_4 rodivo_tspc_div34_4 rodivo_inv_16\n" in done.stdout
    assert "physical only, not in the Verilog netlist: rodivo_tap_1 rodivo_fill_1 rodivo_fill_2" in done.stdout


def test_bus_and_escaped_names():
    text, _m, ports, unused, _p = convert(CASES / "core_bus.v")
    assert ports == ["clk_in", "div_out[1]", "div_out[0]", "mc"]
    assert "Xclk_in_inv clk_in clk_n VDD VSS rodivo_inv_1" in text
    assert "Xresample clk_n div_out[1] div_out[0] resample_QN_open VDD VSS rodivo_tspc_dff_1" in text
    assert "rodivo_nandor_1" in unused


@pytest.mark.parametrize("case, words", [
    ("core_unknown_cell.v", "nokit_div23_1, which is not a library cell"),
    ("core_truncated.v", "no module header"),
    ("core_assign.v", "an assign"),
    ("core_constant.v", "constant 1'b1"),
    ("core_positional.v", "connections by position"),
    ("core_no_direction.v", "ports with no direction: mc"),
    ("core_bad_pin.v", "has no pin Z"),
    ("core_dotted.v", "would not survive netgen"),
    ("core_two_modules.v", "2 modules"),
    ("no_such_netlist.v", "missing netlist"),
])
def test_refused(case, words):
    with pytest.raises(netlist.NetlistError, match=words.replace("(", r"\(")):
        convert(CASES / case)


def test_refused_on_the_command_line(tmp_path):
    done = run(CASES / "core_unknown_cell.v", tmp_path / "core.spice")
    assert done.returncode == 1
    assert "nokit_div23_1" in done.stderr
    assert not (tmp_path / "core.spice").exists()


def test_missing_schematic():
    with pytest.raises(netlist.NetlistError, match="missing schematic"):
        convert(FIXTURES / "rodivo_core_final.v", CELLS + ["nokit_inv_1"])


def test_missing_lef(tmp_path):
    with pytest.raises(netlist.NetlistError, match="missing LEF"):
        netlist.convert(FIXTURES / "rodivo_core_final.v", CELLS, SCHEMATIC, str(tmp_path / "{cell}.lef"))
