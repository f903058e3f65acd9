import re
import statistics
from pathlib import Path

from rodivo.characterize import grid
from rodivo.characterize.spice import SpiceError

NS, FF, FJ, PW = 1e9, 1e15, 1e15, 1e12
THRESHOLDS = {"input_threshold_pct": 50, "output_threshold_pct": 50, "slew_lower_threshold_pct": 20, "slew_upper_threshold_pct": 80}
GENERATOR = "rodivo.characterize"


def number(value, scale=1.0):
    text = f"{value * scale:.5g}"
    return "0" if text in ("-0", "0") else text


def row(values, scale):
    return ", ".join(number(value, scale) for value in values)


def area(lef):
    lef = Path(lef)
    if not lef.is_file():
        raise SpiceError(f"{lef} is missing: run make cells first")
    found = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", lef.read_text(), re.M)
    if not found:
        raise SpiceError(f"{lef} gives no SIZE")
    return float(found[1]) * float(found[2])


class Text:
    def __init__(self):
        self.lines, self.depth = [], 0

    def add(self, line):
        self.lines.append("  " * self.depth + line)

    def open(self, line):
        self.add(line + " {")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.add("}")

    def table(self, kind, template, first, second, values, scale, second_scale=FF):
        self.open(f"{kind} ({template})")
        self.add(f'index_1 ("{row(first, NS)}");')
        if second is None:
            self.add(f'values ("{row(values, scale)}");')
        else:
            self.add(f'index_2 ("{row(second, second_scale)}");')
            self.add("values ( \\")
            self.depth += 1
            for at, values_row in enumerate(values):
                self.add(f'"{row(values_row, scale)}"' + (", \\" if at < len(values) - 1 else " \\"))
            self.depth -= 1
            self.add(");")
        self.close()


def when(model, node):
    levels = model.levels(*node)
    terms = [pin if levels[pin] else f"!{pin}" for pin in [*model.inputs, *model.outputs]]
    return " & ".join(terms)


def sense(model, pin, changes):
    pairs = {(change.edge, level) for change in changes for out, level in change.switching(model.outputs).items() if out == pin}
    if pairs <= {(0, 0), (1, 1)}:
        return "positive_unate"
    if pairs <= {(0, 1), (1, 0)}:
        return "negative_unate"
    return "non_unate"


def header(text, corner):
    name = corner.library
    conditions = name.removeprefix("rodivo_")
    text.open(f"library ({name})")
    text.add(f'comment : "written by {GENERATOR} from ngspice runs on the netlists that signoff extract writes; '
             'inputs are straight rail-to-rail ramps lasting the slew divided by 0.6";')
    text.add("delay_model : table_lookup;")
    for key, value in (("time_unit", "1ns"), ("voltage_unit", "1V"), ("current_unit", "1uA"),
                       ("pulling_resistance_unit", "1kohm"), ("leakage_power_unit", "1pW")):
        text.add(f'{key} : "{value}";')
    text.add("capacitive_load_unit (1, ff);")
    text.add("nom_process : 1;")
    text.add(f"nom_temperature : {corner.temp:g};")
    text.add(f"nom_voltage : {corner.vdd:g};")
    text.open(f"operating_conditions ({conditions})")
    text.add("process : 1;")
    text.add(f"temperature : {corner.temp:g};")
    text.add(f"voltage : {corner.vdd:g};")
    text.close()
    text.add(f"default_operating_conditions : {conditions};")
    text.add(f"voltage_map (VDD, {corner.vdd:g});")
    text.add("voltage_map (VSS, 0);")
    for key, value in THRESHOLDS.items():
        for edge in ("rise", "fall"):
            text.add(f"{key}_{edge} : {value};")
    text.add("slew_derate_from_library : 1;")
    text.add(f"default_max_transition : {number(grid.SLEWS[-1], NS)};")
    for key in ("default_cell_leakage_power", "default_inout_pin_cap", "default_input_pin_cap", "default_output_pin_cap"):
        text.add(f"{key} : 0;")
    text.add("default_fanout_load : 1;")
    text.add("in_place_swap_mode : match_footprint;")

    for kind, name_, variables, first, second in (
            ("lu_table_template", "delay_template", ("input_net_transition", "total_output_net_capacitance"), grid.SLEWS, grid.LOADS),
            ("power_lut_template", "energy_template", ("input_transition_time", "total_output_net_capacitance"), grid.SLEWS, grid.LOADS),
            ("power_lut_template", "input_energy_template", ("input_transition_time",), grid.INPUT_ENERGY_SLEWS, None),
            ("lu_table_template", "constraint_template", ("related_pin_transition", "constrained_pin_transition"),
             grid.CONSTRAINT_SLEWS, grid.CONSTRAINT_SLEWS),
            ("lu_table_template", "pulse_template", ("related_pin_transition",), grid.PULSE_SLEWS, None)):
        text.open(f"{kind} ({name_})")
        for at, variable in enumerate(variables, 1):
            text.add(f"variable_{at} : {variable};")
        text.add(f'index_1 ("{row(first, NS)}");')
        if second is not None:
            text.add(f'index_2 ("{row(second, NS if "constraint" in name_ else FF)}");')
        text.close()


def supplies(text):
    for pin, kind in (("VDD", "primary_power"), ("VSS", "primary_ground")):
        text.open(f"pg_pin ({pin})")
        text.add(f"voltage_name : {pin};")
        text.add(f"pg_type : {kind};")
        text.close()


def physical(text, name, size):
    text.open(f"cell ({name})")
    text.add(f"area : {size:.5g};")
    text.add("dont_touch : true;")
    text.add("dont_use : true;")
    supplies(text)
    text.close()


def cell(text, figures, size, moving):
    model = figures.model
    text.open(f"cell ({model.name})")
    text.add(f"area : {size:.5g};")
    text.add(f"cell_leakage_power : {number(statistics.fmean(figures.leakage.values()), PW)};")
    supplies(text)
    for node, watts in figures.leakage.items():
        text.open("leakage_power ()")
        text.add(f'when : "{when(model, node)}";')
        text.add(f"value : {number(watts, PW)};")
        text.add("related_pg_pin : VDD;")
        text.close()
    for flop in model.flops:
        text.open(f"ff ({flop.state}, {flop.inverse})")
        text.add(f'clocked_on : "{flop.clock}";')
        text.add(f'next_state : "{flop.next_state}";')
        text.close()

    for pin in model.inputs:
        text.open(f"pin ({pin})")
        text.add("direction : input;")
        if pin in model.clocks:
            text.add("clock : true;")
        text.add("related_power_pin : VDD;")
        text.add("related_ground_pin : VSS;")
        capacitance = figures.capacitance.get(pin)
        if not capacitance:
            raise SpiceError(f"{model.name}: no capacitance measured on {pin}")
        text.add(f"capacitance : {number(statistics.fmean(capacitance.values()), FF)};")
        for edge, key in ((1, "rise_capacitance"), (0, "fall_capacitance")):
            text.add(f"{key} : {number(capacitance.get(edge, statistics.fmean(capacitance.values())), FF)};")
        own = {edge: figures.quiet[(pin, edge)] for edge in (1, 0) if (pin, edge) in figures.quiet}
        if own:
            text.open("internal_power ()")
            for edge, values in own.items():
                text.table("rise_power" if edge else "fall_power", "input_energy_template", [slew for slew, _ in values], None,
                           [energy for _, energy in values], FJ)
            text.close()
        for kind in ("setup", "hold"):
            found = {edge: table for (data, clock, which, edge), table in figures.constraints.items() if data == pin and which == kind}
            if not found:
                continue
            clock = next(clock for (data, clock, which, _) in figures.constraints if data == pin and which == kind)
            text.open("timing ()")
            text.add(f'related_pin : "{clock}";')
            text.add(f"timing_type : {kind}_rising;")
            for edge, table in sorted(found.items(), reverse=True):
                text.table("rise_constraint" if edge else "fall_constraint", "constraint_template", grid.CONSTRAINT_SLEWS,
                           grid.CONSTRAINT_SLEWS, table, NS, NS)
            text.close()
        if pin in model.clocks:
            text.open("timing ()")
            text.add(f'related_pin : "{pin}";')
            text.add("timing_type : min_pulse_width;")
            for level, kind in (("high", "rise_constraint"), ("low", "fall_constraint")):
                if (pin, level) in figures.pulses:
                    text.table(kind, "pulse_template", grid.PULSE_SLEWS, None, figures.pulses[(pin, level)], NS)
            text.close()
        text.close()

    for pin in model.outputs:
        text.open(f"pin ({pin})")
        text.add("direction : output;")
        text.add(f'function : "{model.functions[pin]}";')
        text.add("related_power_pin : VDD;")
        text.add("related_ground_pin : VSS;")
        text.add(f"max_capacitance : {number(grid.LOADS[-1], FF)};")
        for related, tables in figures.arcs.items():
            made = [level for level in (1, 0) if (pin, level) in tables["delay"]]
            if not made:
                continue
            text.open("timing ()")
            text.add(f'related_pin : "{related}";')
            if related in model.clocks:
                text.add("timing_type : rising_edge;")
                text.add("timing_sense : non_unate;")
            else:
                text.add("timing_type : combinational;")
                text.add(f"timing_sense : {sense(model, pin, moving[related])};")
            for level in made:
                word = "rise" if level else "fall"
                text.table(f"cell_{word}", "delay_template", tables["slews"], tables["loads"], tables["delay"][(pin, level)], NS)
                text.table(f"{word}_transition", "delay_template", tables["slews"], tables["loads"],
                           tables["transition"][(pin, level)], NS)
            text.close()
        for related, tables in figures.arcs.items():
            made = [level for level in (1, 0) if (pin, level) in tables["energy"]]
            if not made:
                continue
            text.open("internal_power ()")
            text.add(f'related_pin : "{related}";')
            for level in made:
                text.table("rise_power" if level else "fall_power", "energy_template", tables["slews"], tables["loads"],
                           tables["energy"][(pin, level)], FJ)
            text.close()
        text.close()
    text.close()
