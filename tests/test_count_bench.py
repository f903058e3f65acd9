import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import count  # noqa: E402
from rodivo import icarus  # noqa: E402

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


def test_div_sel_margins_add_up_to_a_core_cycle(figures):
    # div_sel_n moves after the very edge that samples it, so its hold is the delay through core_out and
    # the counters, and hold, setup and the flip-flop's setup add up to one core cycle of 7 or 8 periods
    period = 1e12 / FIN
    setup = count.largest_setup(ROOT / "lib" / "rodivo_typ_1p20V_25C.lib") * 1e12
    assert period < figures["div_sel_hold_ps"] < 4 * period
    total = figures["div_sel_hold_ps"] + figures["div_sel_setup_ps"] + setup
    assert 7 * period - 0.5 * period < total < 8 * period + 0.5 * period
