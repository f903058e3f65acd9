import re
from collections import defaultdict

# zero-bias values of the kit's PSP model cards for the low-voltage devices: oxide thickness (toxo),
# bottom and STI-edge junction capacitance (cjorbot, cjorsti)
EPSILON_OXIDE = 3.9 * 8.854e-12
DEVICES = {
    "sg13_lv_nmos": {"oxide": 2.2404e-9, "bottom": 9.7636e-4, "edge": 2.5279e-11},
    "sg13_lv_pmos": {"oxide": 1.9704e-9, "bottom": 8.6306e-4, "edge": 3.1915e-11},
}
RAILS = {"vdd", "vss", "0"}
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
          "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$", re.I)


class SupplyError(Exception):
    pass


def spice_number(text):
    found = NUMBER.match(text.strip())
    if not found:
        raise SupplyError(f"{text!r} is not a SPICE number")
    return float(found.group(1)) * SCALES.get((found.group(2) or "").lower(), 1.0)


def capacitances(netlist_text):
    """The capacitance that each signal net switches, in farads, by net name in lower case.

    The wiring capacitors of the extraction count on every signal net they touch, a device's gate on its
    gate net (oxide capacitance of its channel), and its drain and source on their nets (junction bottom
    and edge, at zero bias).
    """
    found = defaultdict(float)
    devices = 0
    for number, line in enumerate(netlist_text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith(("*", ".", "+")):
            continue
        kind = words[0][0].upper()
        if kind == "C":
            if len(words) < 4:
                raise SupplyError(f"line {number}: a capacitor needs two nets and a value")
            value = spice_number(words[3])
            for net in words[1:3]:
                if net.lower() not in RAILS:
                    found[net.lower()] += value
        elif kind == "X":
            model = next((word for word in words[1:] if word in DEVICES), None)
            if model is None:
                raise SupplyError(f"line {number}: {words[0]} is not a device of {', '.join(DEVICES)}")
            drain, gate, source = words[1:4]
            sizes = {}
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    sizes[key.lower()] = value
            try:
                width, length = spice_number(sizes["w"]), spice_number(sizes["l"])
                junctions = {drain: (spice_number(sizes["ad"]), spice_number(sizes["pd"])),
                             source: (spice_number(sizes["as"]), spice_number(sizes["ps"]))}
            except KeyError as missing:
                raise SupplyError(f"line {number}: {words[0]} has no {missing.args[0]}") from None
            device = DEVICES[model]
            if gate.lower() not in RAILS:
                found[gate.lower()] += EPSILON_OXIDE / device["oxide"] * width * length
            for net, (area, perimeter) in junctions.items():
                if net.lower() not in RAILS:
                    found[net.lower()] += device["bottom"] * area + device["edge"] * perimeter
            devices += 1
        else:
            raise SupplyError(f"line {number}: {words[0]} is neither a device nor a capacitor")
    if not devices:
        raise SupplyError("the netlist holds no device")
    return dict(found)


def upward_travel(times, values, start, stop):
    """The sum of every rise of a wave between two times, in volts."""
    travel = 0.0
    inside = [index for index, time in enumerate(times) if start <= time <= stop]
    if len(inside) < 2:
        raise SupplyError(f"fewer than two samples from {start * 1e9:.4f} to {stop * 1e9:.4f} ns")
    for earlier, later in zip(inside, inside[1:]):
        travel += max(values[later] - values[earlier], 0.0)
    return travel


def estimate(capacitance, waves, start, stop):
    """C·V·f: the mean current that charging every net's capacitance draws from the supply, in amperes.

    Each net draws C times its upward travel over the window. waves maps a net name in lower case to
    its (times, values); every net with capacitance must have one.
    """
    if stop <= start:
        raise SupplyError("the window ends before it starts")
    missing = sorted(net for net in capacitance if net not in waves)
    if missing:
        raise SupplyError(f"no wave for {len(missing)} nets, {', '.join(missing[:4])} among them")
    charge = sum(value * upward_travel(*waves[net], start, stop) for net, value in capacitance.items())
    return charge / (stop - start)
