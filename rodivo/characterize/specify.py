import argparse
import re
import sys
from pathlib import Path

from rodivo import liberty
from rodivo.characterize.corners import CORNERS
from rodivo.liberty import LibertyError

MARK = "// specify block written by rodivo.characterize.specify"
# the stated point: the second slew and load of the delay tables, and the middle of the constraint tables
DELAY_POINT = (0.03, 2.0)
CONSTRAINT_POINT = (0.07, 0.07)
PULSE_POINT = 0.07


def ns(value):
    return f"{value:.3f}"


def _tables(cell, library, pin, related, kind):
    """{edge: table} of the one arc of this kind from related to pin."""
    found = [group for group in cell.find("pin", pin).all("timing")
             if group.get("related_pin") == related and group.get("timing_type") == kind]
    if len(found) != 1:
        raise LibertyError(f"{cell.name}: {len(found)} {kind} arcs from {related} to {pin}, not one")
    tables = {}
    for group in found[0].groups:
        for edge in ("rise", "fall"):
            if group.kind in (f"cell_{edge}", f"{edge}_constraint"):
                tables[edge] = liberty.table(group, library)
    if set(tables) != {"rise", "fall"}:
        raise LibertyError(f"{cell.name}: the {kind} arc from {related} to {pin} lacks a rise or a fall table")
    return tables


def paths(cell, library):
    """[(related, pin, timing_type, rise ns, fall ns)] of every delay arc, at the stated point."""
    found = []
    for pin in cell.all("pin"):
        if pin.get("function", "").strip('"') in ("0", "1"):
            continue
        if pin.get("direction") == "output" and not any(group.get("timing_type", "combinational") in ("combinational", "rising_edge")
                                                        for group in pin.all("timing")):
            raise LibertyError(f"{cell.name}: the output {pin.name} has no delay arc")
        for group in pin.all("timing"):
            kind = group.get("timing_type", "combinational")
            if kind not in ("combinational", "rising_edge"):
                continue
            tables = _tables(cell, library, pin.name, group.get("related_pin"), kind)
            if set(tables) != {"rise", "fall"}:
                raise LibertyError(f"{cell.name}: the arc from {group.get('related_pin')} to {pin.name} lacks a rise or a fall")
            found.append((group.get("related_pin"), pin.name, kind, group.get("timing_sense", "non_unate"),
                          tables["rise"].at(*DELAY_POINT), tables["fall"].at(*DELAY_POINT)))
    return found


def checks(cell, library):
    """[(data, clock, setup rise, hold rise, setup fall, hold fall)] and [(clock, high, low)] at the stated points."""
    limits, widths = [], []
    for pin in cell.all("pin"):
        kinds = {group.get("timing_type"): group for group in pin.all("timing")}
        if "setup_rising" in kinds or "hold_rising" in kinds:
            for kind, other in (("setup_rising", "hold_rising"), ("hold_rising", "setup_rising")):
                if kind in kinds and other not in kinds:
                    raise LibertyError(f"{cell.name}: {pin.name} has {kind} without {other}")
            clock = kinds["setup_rising"].get("related_pin")
            setup = _tables(cell, library, pin.name, clock, "setup_rising")
            hold = _tables(cell, library, pin.name, clock, "hold_rising")
            limits.append((pin.name, clock, *(tables[edge].at(*CONSTRAINT_POINT) for edge in ("rise", "fall") for tables in (setup, hold))))
        if "min_pulse_width" in kinds:
            pulse = _tables(cell, library, pin.name, pin.name, "min_pulse_width")
            widths.append((pin.name, pulse["rise"].at(PULSE_POINT), pulse["fall"].at(PULSE_POINT)))
    return limits, widths


def block(cell, library, source):
    limits, widths = checks(cell, library)
    point = f"  // delays at {DELAY_POINT[0]:g} ns input slew and {DELAY_POINT[1]:g} fF load"
    if limits or widths:
        point += f", checks at {CONSTRAINT_POINT[0]:g} ns clock and data slew"
    lines = [f"  {MARK} from {source}", point, "  specify"]
    data = [pin.name for pin in cell.all("pin") if pin.get("direction") == "input" and pin.get("clock") != "true"]
    for related, pin, kind, sense, rise, fall in paths(cell, library):
        if kind == "rising_edge":
            lines.append(f"    (posedge {related} => ({pin} : {', '.join(data) or related})) = ({ns(rise)}, {ns(fall)});")
        else:
            polarity = {"positive_unate": "+", "negative_unate": "-"}.get(sense, "")
            lines.append(f"    ({related} {polarity}=> {pin}) = ({ns(rise)}, {ns(fall)});")
    for data, clock, setup_rise, hold_rise, setup_fall, hold_fall in limits:
        lines.append(f"    $setuphold(posedge {clock}, posedge {data}, {ns(setup_rise)}, {ns(hold_rise)});")
        lines.append(f"    $setuphold(posedge {clock}, negedge {data}, {ns(setup_fall)}, {ns(hold_fall)});")
    for clock, high, low in widths:
        lines.append(f"    $width(posedge {clock}, {ns(high)});")
        lines.append(f"    $width(negedge {clock}, {ns(low)});")
    return lines + ["  endspecify"]


def rewrite(text, cell, library, source):
    """The model with its specify block written anew from the Liberty cell, before endmodule."""
    if MARK in text:
        body = text.split(f"  {MARK}")[0]
    else:
        found = re.search(r"\n\s*endmodule\s*$", text)
        if not found:
            raise LibertyError(f"the model of {cell.name} does not end with endmodule")
        body = text[:found.start()]
    body = body.rstrip("\n")
    return "\n".join([body, "", *block(cell, library, source), "endmodule", ""])


def main():
    parser = argparse.ArgumentParser(description="write the specify blocks of the Verilog models from the typical Liberty")
    parser.add_argument("--lib", default=f"build/lib/{CORNERS['tt'].library}.lib")
    parser.add_argument("--models", default="verilog")
    parser.add_argument("--out", default="build/verilog")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args()
    try:
        library = liberty.read(args.lib)
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        for name in args.cells:
            model = Path(args.models) / f"{name}.v"
            if not model.is_file():
                raise LibertyError(f"{model} is missing")
            cell = library.find("cell", name)
            text = model.read_text()
            # a tie or fill cell has no input, so no path or check to write
            if any(pin.get("direction") == "input" for pin in cell.all("pin")):
                text = rewrite(text, cell, library, Path(args.lib).name)
            (out / f"{name}.v").write_text(text)
    except LibertyError as error:
        print(f"specify: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
