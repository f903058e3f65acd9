import os
import re
import shutil
import subprocess
from pathlib import Path

from rodivo import waves

# gear integration, because the trapezoidal rule leaves supply and input currents ringing from step to step;
# trtol 1 keeps the divider's delays within 0.5 ps of a run at reltol 1e-4 and trtol 0.05
OPTIONS = ".option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=1"
# a search compares runs with one another, so it can take a coarser charge tolerance, which moved
# the divider's delays by 1.3 ps and runs about a fifth faster
SEARCH_OPTIONS = ".option klu method=gear reltol=1e-3 chgtol=1e-15 trtol=1"
ERRORS = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such vector|no such variable"
                    r"|unable to open|could not find|is not a valid|undefined parameter|too (few|many) parameters", re.I | re.M)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
TIMEOUT = 600


class SpiceError(Exception):
    pass


def kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not folder.is_dir():
        raise SpiceError(f"{folder} is missing")
    return folder


def header(corner, netlist, options=OPTIONS):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SpiceError(f"{netlist} is missing: run signoff extract first")
    return [f".lib {kit() / 'models' / 'cornerMOSlv.lib'} mos_{corner.process}", f".temp {corner.temp:g}",
            f".include {netlist.resolve()}", options]


def prepare(folder):
    """A run folder with the kit's start-up file and one ngspice thread."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = folder / ".spiceinit"
    if not init.exists():
        shutil.copy(kit() / ".spiceinit", init)
        with open(init, "a") as stream:
            stream.write("\nset num_threads=1\n")
    return folder


def run(deck, folder, stem, timeout=TIMEOUT):
    """Run a deck in batch mode and return its log, failing on any error that voids the results."""
    folder = prepare(folder)
    path = folder / f"{stem}.sp"
    path.write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=timeout)
    except FileNotFoundError:
        raise SpiceError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{path} ran past {timeout} s") from None
    log = done.stdout + done.stderr
    (folder / f"{stem}.log").write_text(log)
    if done.returncode != 0:
        raise SpiceError(f"{path}: ngspice exited with {done.returncode}; see {folder / stem}.log")
    if found := ERRORS.search(log):
        raise SpiceError(f"{path}: {found.group().strip()}; see {folder / stem}.log")
    return log


def printed(log, name):
    """Every value that the log prints as 'name = number', in order."""
    values = re.findall(rf"^\s*(?:\w+\.)?{re.escape(name)}\s*=\s*({NUMBER})(?:\s+(?:at|from|to)=.*)?\s*$", log, re.M | re.I)
    return [float(value) for value in values]


def columns(path, count):
    """The columns of a wrdata file written with wr_singlescale: time and count - 1 vectors."""
    try:
        found = waves.read_columns(path, count)
    except waves.BenchError as error:
        raise SpiceError(str(error)) from None
    if len(found[0]) < 3:
        raise SpiceError(f"{path} holds no waveform")
    return found


def ramp(slew, lower=0.2, upper=0.8):
    """The length of a straight rail-to-rail edge whose lower-to-upper time is slew."""
    return slew / (upper - lower)


def edge_points(middle, slew, start, end):
    half = ramp(slew) / 2
    return [(middle - half, start), (middle + half, end)]


def pwl(points):
    text = []
    for time, volts in points:
        text += [f"{time:.6e}", f"{volts:.6g}"]
    return " ".join(text)
