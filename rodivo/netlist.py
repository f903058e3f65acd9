"""Schematic of a routed block, converted from OpenROAD's post-route Verilog netlist.

    python -m rodivo.netlist build/block/.../6_final.v --cells CELL ... --out build/block/rodivo_core.spice

The netlist is logical: one module of library cell instances, as write_verilog gives it after
routing. Each instance becomes a subcircuit call with its pins in the order of the cell's
schematic (cells/CELL.spice) and the rails VDD and VSS, which the Verilog leaves out. An
instance pin left open gets a net of its own. A module or cell that is not in the library, an
assign, a constant or a line that cannot be read stops the conversion. Library cells that the
netlist does not use are reported by name; the tap and fill cells (LEF classes WELLTAP and
SPACER) are physical only, and write_verilog leaves them out.
"""

import argparse
import re
import sys
from pathlib import Path

from rodivo.overlay import OverlayError, read_macros

RAILS = ("VDD", "VSS")
PHYSICAL_CLASSES = ("WELLTAP", "SPACER", "ENDCAP")


class NetlistError(Exception):
    pass


def _strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def _name(token):
    """A Verilog identifier as a SPICE node name: an escaped identifier loses its backslash."""
    token = token.strip()
    if token.startswith("\\"):
        token = token[1:]
    if not token or re.search(r"[\s(),;=]", token):
        raise NetlistError(f"cannot read the name {token!r}")
    return token


def _bits(width, name):
    if width is None:
        return [name]
    high, low = width
    step = -1 if high >= low else 1
    return [f"{name}[{i}]" for i in range(high, low + step, step)]


def _width(text):
    if not text:
        return None
    match = re.fullmatch(r"\[\s*(\d+)\s*:\s*(\d+)\s*\]", text.strip())
    if match is None:
        raise NetlistError(f"cannot read the range {text!r}")
    return int(match.group(1)), int(match.group(2))


def parse(text, source="netlist"):
    """(module name, ports in order with directions, instances) of a one-module Verilog netlist."""
    body = _strip_comments(text)
    modules = re.findall(r"\bmodule\b", body)
    if len(modules) != 1:
        raise NetlistError(f"{source}: {len(modules)} modules, a routed netlist has one")
    match = re.search(r"\bmodule\s+(\\?\S+?)\s*\((.*?)\)\s*;(.*)\bendmodule\b", body, re.S)
    if match is None:
        raise NetlistError(f"{source}: no module header that can be read")
    module = _name(match.group(1))
    header = [_name(p) for p in match.group(2).split(",") if p.strip()]
    statements = [s.strip() for s in match.group(3).split(";")]
    if statements and statements[-1] == "":
        statements.pop()
    directions, ports, instances = {}, [], []
    for statement in statements:
        if not statement:
            raise NetlistError(f"{source}: an empty statement")
        decl = re.fullmatch(r"(input|output|inout|wire)\s*(\[[^\]]*\])?\s*(.+)", statement, re.S)
        if decl:
            kind, width = decl.group(1), _width(decl.group(2))
            for name in decl.group(3).split(","):
                name = _name(name)
                if kind != "wire":
                    directions[name] = kind
                    ports.extend((bit, kind) for bit in _bits(width, name))
            continue
        if re.match(r"assign\b", statement):
            raise NetlistError(f"{source}: an assign ({statement}), which the library has no cell for")
        inst = re.fullmatch(r"(\\?\S+)\s+(\\\S+\s|\S+)\s*\((.*)\)", statement, re.S)
        if inst is None:
            raise NetlistError(f"{source}: cannot read {statement[:60]!r}")
        cell, name, pins = _name(inst.group(1)), _name(inst.group(2)), inst.group(3)
        connections = {}
        for pin in re.finditer(r"\.\s*(\\?[^\s(]+)\s*\(\s*([^()]*?)\s*\)", pins):
            net = pin.group(2)
            if re.match(r"\d*'[bhd]", net):
                raise NetlistError(f"{source}: {name}.{pin.group(1)} is tied to the constant {net}, "
                                   "which the library has no tie cell for yet")
            connections[_name(pin.group(1))] = _name(net) if net else None
        leftover = re.sub(r"\.\s*(\\?[^\s(]+)\s*\(\s*([^()]*?)\s*\)", "", pins).replace(",", "").strip()
        if leftover:
            raise NetlistError(f"{source}: {name}: connections by position ({leftover[:40]!r}) cannot be read")
        instances.append((cell, name, connections))
    declared = [name for name in header if name not in directions]
    if declared:
        raise NetlistError(f"{source}: ports with no direction: {' '.join(declared)}")
    order = []
    for name in header:
        order.extend((bit, kind) for bit, kind in ports if bit == name or bit.startswith(name + "["))
    return module, order, instances


def subckt_ports(path):
    """Port names of the .subckt in one cell's schematic, continuation lines joined."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"missing schematic {path}")
    text = re.sub(r"\n\+", " ", path.read_text())
    match = re.search(r"^\.subckt\s+(\S+)\s+([^\n]*)$", text, re.M | re.I)
    if match is None:
        raise NetlistError(f"{path}: no .subckt line")
    return match.group(1), match.group(2).split()


def physical_cells(lef_paths):
    physical = []
    for path in lef_paths:
        path = Path(path)
        if not path.is_file():
            raise NetlistError(f"missing LEF {path}")
        try:
            macros = read_macros(path.read_text(), path)
        except OverlayError as error:
            raise NetlistError(str(error)) from error
        for name, (kind, _pins, _text) in macros.items():
            if any(word in PHYSICAL_CLASSES for word in kind):
                physical.append(name)
    return physical


def _check_plain(lines, source):
    """netgen merges names with characters other than letters, digits, _ and brackets: refuse them."""
    for line in lines:
        if line.startswith(("X", ".subckt")):
            for node in line.split()[1:]:
                if not re.fullmatch(r"[A-Za-z0-9_\[\]]+", node):
                    raise NetlistError(f"{source}: the name {node!r} would not survive netgen; rename it")


def convert(verilog, cells, schematic="cells/{cell}.spice", lef="lef/{cell}.lef"):
    """SPICE text of the block, and the library cells that the netlist does not use."""
    path = Path(verilog)
    if not path.is_file():
        raise NetlistError(f"missing netlist {path}")
    module, ports, instances = parse(path.read_text(), path)
    if not instances:
        raise NetlistError(f"{path}: no instances")
    library = {}
    for cell in cells:
        name, pins = subckt_ports(schematic.format(cell=cell))
        if name != cell:
            raise NetlistError(f"{schematic.format(cell=cell)}: .subckt {name}, not {cell}")
        library[cell] = pins
    physical = physical_cells([lef.format(cell=cell) for cell in cells])
    port_names = [p for p, _ in ports]
    lines = [f"* {module}: schematic converted by rodivo.netlist from the post-route Verilog netlist",
             f"* {path.name}; the cells' subcircuits are their own schematics", ""]
    lines.append(f".subckt {module} {' '.join(port_names + list(RAILS))}")
    used = set()
    for cell, name, connections in instances:
        if cell not in library:
            raise NetlistError(f"{path}: instance {name} of {cell}, which is not a library cell")
        used.add(cell)
        pins = library[cell]
        unknown = sorted(set(connections) - set(pins))
        if unknown:
            raise NetlistError(f"{path}: {name} ({cell}) has no pin {' '.join(unknown)}")
        nodes = []
        for pin in pins:
            if pin in RAILS:
                nodes.append(pin)
            elif connections.get(pin):
                nodes.append(connections[pin])
            else:
                nodes.append(f"{name}_{pin}_open")
        lines.append(f"X{name} {' '.join(nodes)} {cell}")
    lines.append(".ends")
    _check_plain(lines, path)
    unused = [cell for cell in cells if cell not in used and cell not in physical]
    return "\n".join(lines) + "\n", module, port_names, unused, [c for c in cells if c in physical]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("verilog")
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--schematic", default="cells/{cell}.spice")
    parser.add_argument("--lef", default="lef/{cell}.lef")
    args = parser.parse_args(argv)
    try:
        text, module, ports, unused, physical = convert(args.verilog, args.cells, args.schematic, args.lef)
    except NetlistError as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    print(f"netlist: {args.out}: {module} ({' '.join(ports)})")
    print(f"netlist: physical only, not in the Verilog netlist: {' '.join(physical) or 'none'}")
    print(f"netlist: library cells the block does not use: {' '.join(unused) or 'none'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
