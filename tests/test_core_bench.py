import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"
BLOCK = ROOT / "build" / "block" / "rodivo_core.gds"
PERIODS = 128


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    if not BLOCK.is_file():
        pytest.fail(f"{BLOCK} is missing: run make block first")
    folder = tmp_path_factory.mktemp("extracted")
    done = subprocess.run(["signoff", "extract", "signoff/rodivo.toml", "rodivo_core", "--to", str(folder)],
                          cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return folder / "rodivo_core.spice"


def start_bench(folder, netlist, fin):
    """The core bench at tt on the extracted block, outside signoff, started in the background."""
    models = KIT / "libs.tech" / "ngspice" / "models"
    deck = "\n".join([
        "core bench at tt at two frequencies",
        f".lib {models}/cornerMOSlv.lib mos_tt",
        f".lib {models}/cornerRES.lib res_typ",
        f".lib {models}/cornerCAP.lib cap_typ",
        ".temp 25",
        f".include {netlist}",
        *(ROOT / "benches" / "core.sp").read_text().splitlines()[1:],
        # after the deck's own values, which the last definition overrides
        f".param vdd=1.2 fin={fin} periods={PERIODS}",
    ])
    folder.mkdir()
    (folder / "run.sp").write_text(deck)
    shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as init:
        init.write("\nset num_threads=1\n")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


def measure(folder, fin):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER="tt", SIGNOFF_FIN=str(fin),
                       SIGNOFF_VDD="1.2", PYTHONPATH=str(ROOT))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "core_measure.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}


def test_rising_mc_margin_grows_by_three_times_the_period(tmp_path, extracted):
    # the rising MC has three input periods from the decision edge that launched it, so a slower clock
    # adds three times its period change to the margin while the loop's own delay stays
    frequencies = (3.52e9, 3.20e9)
    runs = [start_bench(tmp_path / f"fin_{index}", extracted, fin) for index, fin in enumerate(frequencies)]
    for run in runs:
        output, _ = run.communicate(timeout=1200)
        assert run.returncode == 0, output[-2000:]
    fast, slow = (measure(tmp_path / f"fin_{index}", fin) for index, fin in enumerate(frequencies))

    for figures in (fast, slow):
        assert (figures["m8_min"], figures["m8_max"], figures["m7_min"], figures["m7_max"]) == (8, 8, 7, 7)
        assert figures["miscounts"] == 0
    expected = 3 * (1 / frequencies[1] - 1 / frequencies[0]) * 1e12
    grown = slow["mc_rise_margin_ps"] - fast["mc_rise_margin_ps"]
    assert grown == pytest.approx(expected, rel=0.10)
