import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"
EXTRACTED = ROOT / "build" / "extracted" / "rodivo_tspc_div23_1.spice"


def run_bench(folder, fin):
    """The div23 bench on the extracted cell at ss, outside signoff."""
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} is missing: run make extracted first")
    models = KIT / "libs.tech" / "ngspice" / "models"
    deck = "\n".join([
        "div23 bench at ss above the cell's highest frequency",
        f".lib {models}/cornerMOSlv.lib mos_ss",
        ".temp 125",
        f".include {EXTRACTED}",
        *(ROOT / "benches" / "div23.sp").read_text().splitlines()[1:],
        f".param vdd=1.08 fin={fin}",
    ])
    (folder / "run.sp").write_text(deck)
    shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as init:
        init.write("\nset num_threads=1\n")
    environment = dict(os.environ, PDK="ihp-sg13g2", SIGNOFF_DIR=str(folder), SIGNOFF_FIN=str(fin))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return subprocess.run([sys.executable, str(ROOT / "benches" / "div23_miscount.py")], env=environment,
                          capture_output=True, text=True, timeout=60)


def test_bench_miscounts_above_the_cells_highest_frequency(tmp_path):
    judged = run_bench(tmp_path, 4.0e9)
    assert judged.returncode == 0, judged.stderr
    values = dict(line.replace(" ", "").split("=") for line in judged.stdout.splitlines())
    assert float(values["fin_measured"]) == pytest.approx(4.0e9, rel=0.01)
    assert float(values["miscount"]) > 0
