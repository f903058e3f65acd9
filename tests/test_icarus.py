import subprocess
import sys
from pathlib import Path

import pytest

from rodivo import icarus
from rodivo.icarus import CountError

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "block" / "rodivo_core.v"


def plan_m(code):
    # the plan's M column: M = 7 P + S with P = 8, S = code + 3, and every cycle divided by 8 once
    # S cannot reach zero within the eight P cycles
    return 56 + code + 3 if code <= 5 else 64


def test_expected_ratios_follow_the_plan():
    assert [icarus.expected(code) for code in range(8)] == [plan_m(code) for code in range(8)]
    assert [plan_m(code) for code in range(8)] == [59, 60, 61, 62, 63, 64, 64, 64]


def test_count_between_the_second_and_third_rise():
    assert icarus.count("fout 3\nfout 62\nfout 121\n") == 59


def test_a_period_one_cycle_off_is_read_as_such():
    assert icarus.count("fout 3\nfout 62\nfout 122\n") == 60
    assert icarus.count("fout 3\nfout 62\nfout 120\n") == 58


def test_no_fout_edge_fails():
    with pytest.raises(CountError, match="0 rising fout edges in 401"):
        icarus.count("limit 401\n")


def test_two_fout_edges_fail():
    with pytest.raises(CountError, match="2 rising fout edges, 3 are needed"):
        icarus.count("fout 3\nfout 62\n")


@pytest.mark.parametrize("log", ["fout three\n", "fout 3 4\n", "count 3\n", "fout 3\nfout 62\nfout 121 extra\n"])
def test_garbled_log_fails(log):
    with pytest.raises(CountError, match="not understood"):
        icarus.count(log)


def test_edges_out_of_order_fail():
    with pytest.raises(CountError, match="twice"):
        icarus.count("fout 3\nfout 62\nfout 62\n")


def test_registers_of_every_sequential_cell():
    text = """module rodivo_core (clk_in);
  input clk_in;
  wire mc_core;
  wire cko;
  wire q2;
  wire core_out;
  wire zero;
  rodivo_tspc_div34_4 stage1 (.CLK(clk_in), .MC(mc_core), .CKO(cko));
  rodivo_tspc_div23_1 stage2 (.CLK(cko), .MC(zero), .Q(q2));
  rodivo_buf_4 core_buf (.A(q2), .Y(core_out));
  rodivo_tspc_dff_1 counter_p0 (.CLK(core_out), .D(mc_core), .Q(mc_core));
  rodivo_tielo core_tie (.L(zero));
endmodule
"""
    names = ["dut.stage1.q", "dut.stage1.qd", "dut.stage2.q", "dut.stage2.qd", "dut.counter_p0.state"]
    assert icarus.registers(text) == (names, ["clk_in", "cko", "core_out"])


def test_netlist_without_a_register_fails():
    text = "module rodivo_core (a, y);\n  input a;\n  output y;\n  rodivo_inv_1 gate (.A(a), .Y(y));\nendmodule\n"
    with pytest.raises(CountError, match="no flip-flop"):
        icarus.registers(text)


def test_missing_netlist_fails(tmp_path):
    done = subprocess.run([sys.executable, "-m", "rodivo.icarus", str(tmp_path / "rodivo_core.v"), "--work",
                           str(tmp_path / "work")], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode == 1
    assert "icarus:" in done.stderr


def test_missing_simulation_log_fails(tmp_path):
    # a program that vvp cannot open leaves no log to count
    with pytest.raises(CountError, match="vvp failed"):
        icarus.run(tmp_path / "missing.vvp", 0, 1, False)


def test_sequential_cell_without_a_clock_fails():
    text = "module rodivo_core (a);\n  input a;\n  rodivo_tspc_dff_1 keep (.D(a), .Q(a));\nendmodule\n"
    with pytest.raises(CountError, match="no clock net"):
        icarus.registers(text)


def test_one_code_on_the_routed_block(tmp_path):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing: run make block first")
    program = icarus.compile_bench(NETLIST, ROOT / "verilog", tmp_path)
    assert icarus.run(program, 0, 1, False) == plan_m(0)
    assert icarus.run(program, 5, 0, True) == plan_m(5)


@pytest.mark.parametrize("off", [1, -1])
def test_a_code_one_cycle_off_is_reported(tmp_path, monkeypatch, capsys, off):
    # every state of code 010 reads one clk_in cycle more or less than the plan's M
    monkeypatch.setattr(icarus, "compile_bench", lambda netlist, models, work: tmp_path / "count.vvp")
    monkeypatch.setattr(icarus, "run", lambda program, code, seed, ones: plan_m(code) + off * (code == 2))
    assert icarus.main([str(tmp_path / "rodivo_core.v")]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[2] == f"icarus code 010: m = {plan_m(2) + off} from 17 states, expected {plan_m(2)}, 17 wrong"
    assert all(line.endswith(f"expected {plan_m(code)}") for code, line in enumerate(lines) if code != 2)
