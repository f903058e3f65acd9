import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import count  # noqa: E402
from rodivo import icarus  # noqa: E402
from rodivo.waves import level_at, read_columns  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"
BLOCK = ROOT / "build" / "block"
CODE = 0
FIN = 2.95e9


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    """One run of the count bench at tt at code 000, outside signoff."""
    if not (BLOCK / "rodivo_core.gds").is_file():
        pytest.fail(f"{BLOCK / 'rodivo_core.gds'} is missing: run make block first")
    folder = tmp_path_factory.mktemp("count")
    done = subprocess.run(["signoff", "extract", "signoff/rodivo.toml", "rodivo_core", "--to", str(folder)],
                          cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    models = KIT / "libs.tech" / "ngspice" / "models"
    (folder / "header.spice").write_text("\n".join([
        f".lib {models}/cornerMOSlv.lib mos_tt",
        f".lib {models}/cornerRES.lib res_typ",
        f".lib {models}/cornerCAP.lib cap_typ",
        ".temp 25",
        f".param vdd=1.2 code={CODE} fin={FIN}",
    ]) + "\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.2",
                       SIGNOFF_CODE=str(CODE), SIGNOFF_FIN=str(FIN), SIGNOFF_HEADER=str(folder / "header.spice"),
                       SIGNOFF_NETLIST=str(folder / "rodivo_core.spice"), PYTHONPATH=str(ROOT))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "count.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=1800)
    assert done.returncode == 0, done.stderr[-2000:]
    return {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}


def test_m_agrees_with_the_icarus_count(tmp_path, figures):
    program = icarus.compile_bench(BLOCK / "rodivo_core.v", ROOT / "verilog", tmp_path)
    assert figures["m"] == icarus.run(program, CODE, 1, False) == icarus.expected(CODE)


def test_div_sel_margins_fit_in_a_core_cycle(figures):
    # at code 000 the least setup follows the S that reaches zero at the edge that starts an 8-period
    # core cycle: div_sel_n rises no sooner than the hold after that edge and mc_core falls no sooner
    # than div_sel_n, yet before the next sampling edge, since m is right
    period = 1e12 / FIN
    setup = count.largest_setup(ROOT / "lib" / "rodivo_typ_1p20V_25C.lib") * 1e12
    assert period < figures["div_sel_hold_ps"] < 7 * period
    assert 0 < figures["div_sel_setup_ps"] + setup <= 8 * period - figures["div_sel_hold_ps"]


def test_storage_levels_start_the_divide_by_3_4_cell(tmp_path):
    """Every state of stage 1's cell, set from its storage levels with CLK low, holds and then counts."""
    period = 500e-12
    start = 1e-9
    cases = [(q, qd, mc) for q in (0, 1) for qd in (0, 1) for mc in (0, 1)]
    models = KIT / "libs.tech" / "ngspice" / "models"
    lines = [
        "storage levels of rodivo_tspc_div34_4 from a start with CLK low",
        f".lib {models}/cornerMOSlv.lib mos_tt",
        f".include {ROOT / 'cells' / 'rodivo_tspc_div34_4.spice'}",
        ".temp 25",
        "VDD vdd 0 1.2",
        f"VCLK clk 0 PULSE(0 1.2 {start - 10e-12:.6e} 20p 20p {period / 2 - 20e-12:.6e} {period:.6e})",
    ]
    settings, vectors = [], []
    for index, (q, qd, mc) in enumerate(cases):
        lines += [f"VMC{index} mc{index} 0 {1.2 * mc}",
                  f"X{index} clk mc{index} q{index} qn{index} qd{index} cko{index} vdd 0 rodivo_tspc_div34_4"]
        levels = count.storage_levels("divider", q, qd, 0)
        settings += [f"v(x{index}.{node})={1.2 * level}" for node, level in levels.items()]
        vectors += [f"v(q{index})", f"v(qd{index})", f"v(cko{index})"]
    lines += [".ic " + " ".join(settings), f".tran 5p {start + 4 * period:.6e}",
              ".control", "set wr_singlescale", "run", "wrdata cell_wave.txt " + " ".join(vectors), ".endc", ".end"]
    (tmp_path / "cell.sp").write_text("\n".join(lines) + "\n")
    shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", tmp_path / ".spiceinit")
    with open(tmp_path / ".spiceinit", "a") as init:
        init.write("\nset num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "cell.sp"], cwd=tmp_path, env=dict(os.environ, PDK="ihp-sg13g2"),
                          capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    columns = read_columns(tmp_path / "cell_wave.txt", 1 + len(vectors))
    times = columns[0]

    for index, (q, qd, mc) in enumerate(cases):
        wave = {name: columns[1 + 3 * index + number] for number, name in enumerate(("q", "qd", "cko"))}
        read = lambda name, time: int(level_at(times, wave[name], time) > 0.6)
        # held with CLK low, then each rising edge steps next Q = !(QD & (Q | MC)), next QD = Q
        now = (q, qd)
        for edge in range(5):
            time = start - 0.2 * period if edge == 0 else start + (edge - 0.5) * period
            assert (read("q", time), read("qd", time), read("cko", time)) == (*now, 1 - now[1]), (q, qd, mc, edge)
            now = (int(not (now[1] and (now[0] or mc))), now[0])
