import re
from dataclasses import dataclass
from pathlib import Path

MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
SCALE = {"u": 1.0, "n": 1e-3, "m": 1e3, "": 1e6}


class SchematicError(Exception):
    pass


@dataclass
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    w: float
    l: float
    fingers: int


def microns(text):
    found = re.fullmatch(r"([0-9.eE+-]+?)(u|n|m)?", text.strip().lower())
    if not found:
        raise SchematicError(f"cannot read the size {text}")
    return round(float(found[1]) * SCALE[found[2] or ""], 4)


def read(path, name):
    """Ports and MOS devices of one .subckt in a SPICE file."""
    path = Path(path)
    if not path.is_file():
        raise SchematicError(f"{path} is missing")
    lines, inside, ports, devices = path.read_text().splitlines(), False, None, []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == name
            if inside:
                ports = words[2:]
            continue
        if words[0].lower() == ".ends":
            if inside:
                break
            continue
        if not inside:
            continue
        if words[0][0].lower() != "x" or len(words) < 6:
            raise SchematicError(f"{path}:{number}: not a device line: {line.strip()}")
        model = words[5]
        if model not in MODELS:
            raise SchematicError(f"{path}:{number}: unknown model {model}")
        sizes = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
        if "w" not in sizes or "l" not in sizes:
            raise SchematicError(f"{path}:{number}: no w or l")
        if int(sizes.get("m", "1")) != 1:
            raise SchematicError(f"{path}:{number}: m other than 1 is not drawn")
        devices.append(Device(words[0], MODELS[model], words[1], words[2], words[3],
                              microns(sizes["w"]), microns(sizes["l"]), int(sizes.get("ng", "1"))))
    if ports is None:
        raise SchematicError(f"{path} has no .subckt {name}")
    return ports, devices
