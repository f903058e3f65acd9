import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from rodivo import liberty
from rodivo.characterize import grid, logic, measure, plan, search, spice, sweeps, trials
from rodivo.characterize.corners import corner
from rodivo.characterize.library import MODELS
from rodivo.characterize.spice import SpiceError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
EXTRACTED = ROOT / "build" / "extracted"
TYPICAL = ROOT / "lib" / "rodivo_typ_1p20V_25C.lib"

VDD = 1.20
EPSILON_OX = 8.854e-12 * 3.9


def simulate(deck, folder):
    """Run a hand-written deck in its own folder and return the log."""
    shutil.copy(KIT / ".spiceinit", folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as stream:
        stream.write("\nset num_threads=1\n")
    (folder / "hand.sp").write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "hand.sp"], cwd=folder, env=environment, capture_output=True, text=True,
                          timeout=120)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    assert not re.search(r"^\s*error\b", log, re.I | re.M), log
    return log


def measured(log, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.M)
    assert len(found) == 1, f"{name} was not measured:\n{log}"
    return float(found[0])


def inverter_table(kind):
    library = liberty.read(TYPICAL)
    timing = library.find("cell", "rodivo_inv_1").find("pin", "Y").find("timing")
    return liberty.table(timing.find(kind), library)


# inverter delay against a hand-written deck

@pytest.mark.parametrize("kind, start, end, direction", [("cell_fall", 0, 1, "fall"), ("cell_rise", 1, 0, "rise")])
def test_inverter_delay_matches_a_hand_written_deck(tmp_path, kind, start, end, direction):
    slew_ns, load_ff = 0.07, 5
    ramp = slew_ns * 1e-9 / 0.6
    begin = 0.1e-9
    deck = "\n".join([
        f"* rodivo_inv_1: Y {direction}s at {slew_ns} ns input slew and {load_ff} fF load",
        f".lib {KIT / 'models' / 'cornerMOSlv.lib'} mos_tt",
        ".temp 25",
        f".include {EXTRACTED / 'rodivo_inv_1.spice'}",
        f"v_vdd vdd 0 {VDD}",
        "v_vss vss 0 0",
        f"v_a a 0 pwl(0 {start * VDD} {begin:.6e} {start * VDD} {begin + ramp:.6e} {end * VDD})",
        "x_inverter a y vdd vss rodivo_inv_1",
        f"c_load y 0 {load_ff}f",
        ".tran 0.5p 0.6n 0 0.5p",
        f".meas tran delay trig v(a) val={VDD / 2} {'rise' if end else 'fall'}=1 targ v(y) val={VDD / 2} {direction}=1",
        ".end", ""])
    delay_ns = measured(simulate(deck, tmp_path), "delay") * 1e9
    table_ns = inverter_table(kind).at(slew_ns, load_ff)
    assert delay_ns == pytest.approx(table_ns, rel=0.02)


# pin capacitance against a charge hand calculation

# PSP 103 charge geometry of the kit's model cards sg13g2_lv_nmos_psp and sg13g2_lv_pmos_psp at the typical
# corner, with the post-layout terms (pre_layout=0) that an extracted netlist selects:
# toxo and toxovo (oxide), lap, dlq, lvaro and lvarl (channel length for charge), wot and dwq (width),
# lov (overlap per side) and cfrw (outer fringe per side for a 1 um wide channel)
CARDS = {
    "sg13_lv_nmos": {"toxo": 2.2404e-9, "lap": 29.423e-9, "dlq": -13.721e-9 - 20e-9, "lvaro": 0.0, "lvarl": 0.0,
                     "wot": -10e-9, "dwq": -10e-9, "lov": 29.423e-9 - 9e-9, "cfrw": 2e-16},
    "sg13_lv_pmos": {"toxo": 1.9704e-9, "lap": 25.254e-9, "dlq": -95.922e-9 - 30e-9, "lvaro": 96.95e-9, "lvarl": -0.03438,
                     "wot": 15e-9, "dwq": 15e-9, "lov": 25.254e-9 - 8.85e-9, "cfrw": 1e-16},
}
CAPACITANCE_TOLERANCE = 0.25


def gate_parts(card, width, length):
    """(channel, overlap, fringe) in farads: oxide capacitance over the charge area and each side's overlap and fringe."""
    charge_length = length + card["lvaro"] * (1 + card["lvarl"] * 1e-6 / length) - 2 * card["lap"] + card["dlq"]
    charge_width = width - 2 * card["wot"] + card["dwq"]
    oxide = EPSILON_OX / card["toxo"]
    return oxide * charge_width * charge_length, oxide * charge_width * card["lov"], card["cfrw"] * (width + card["dwq"]) / 1e-6


def hand_input_capacitance(netlist, pin, output):
    """Charge per volt that a full swing on pin draws, with every node that moves the other way counted twice.

    The channel is taken at its whole oxide capacitance, although it only inverts past the threshold.
    """
    total = 0.0
    for line in netlist.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].upper().startswith("C") and pin in words[1:3]:
            other = words[2] if words[1] == pin else words[1]
            total += float(words[3]) * (2 if other == output else 1)
        elif words[0].upper().startswith("X") and len(words) > 5 and words[2] == pin:
            sizes = dict(word.split("=") for word in words[6:])
            width, length = (float(sizes[key].rstrip("u")) * 1e-6 for key in ("w", "l"))
            channel, overlap, fringe = gate_parts(CARDS[words[5]], width, length)
            moving = sum(2 if terminal == output else 1 for terminal in (words[1], words[3]))
            total += channel + moving * (overlap + fringe)
    return total


def within(liberty_ff, estimate_ff):
    return abs(liberty_ff / estimate_ff - 1) <= CAPACITANCE_TOLERANCE


def test_inverter_pin_capacitance_matches_a_charge_hand_calculation():
    estimate_ff = hand_input_capacitance(EXTRACTED / "rodivo_inv_1.spice", "A", "Y") * 1e15
    pin = liberty.read(TYPICAL).find("cell", "rodivo_inv_1").find("pin", "A")
    liberty_ff = pin.number("capacitance")
    assert estimate_ff == pytest.approx(3.94, abs=0.01)
    assert within(liberty_ff, estimate_ff)
    assert not within(2 * liberty_ff, estimate_ff)
    assert not within(liberty_ff / 2, estimate_ff)


def test_capacitor_standing_in_for_a_cell_gives_its_capacitance(tmp_path):
    netlist = tmp_path / "stand_in.spice"
    netlist.write_text(".subckt stand_in A VDD VSS\nc_ground A VSS 2f\nc_supply A VDD 1f\n.ends stand_in\n")
    model = logic.Model("stand_in", ["A"], [], {})
    fixture = trials.Fixture(model, corner("tt"), netlist)
    for edge in (1, 0):
        change = logic.Change(((), (1 - edge,)), "A", edge, ((), (edge,)), (), ())
        for point in sweeps.edge_sweep(fixture, [], change, [(0.03e-9, 0.5e-15), (0.3e-9, 0.5e-15)], tmp_path):
            assert abs(point.charge) / VDD == pytest.approx(3e-15, rel=0.01)
            assert point.charge * (1 if edge else -1) > 0
            assert point.energy == pytest.approx((-1 if edge else 1) * 1e-15 * VDD ** 2, rel=0.01)


def test_delivered_charge_of_a_synthetic_current_wave():
    capacitance, standing = 3e-15, -1e-6
    peak = 2 * capacitance * VDD / 0.2e-9
    times = [index * 1e-12 for index in range(1001)]

    # a triangle of charging current between 0.1 ns and 0.3 ns on a standing draw
    def current(time):
        share = max(0.0, 1 - abs(time - 0.2e-9) / 0.1e-9)
        return standing - peak * share

    currents = [current(time) for time in times]
    assert measure.delivered(times, currents, 0.0, 1e-9) / VDD == pytest.approx(capacitance, rel=0.01)
    assert measure.delivered(times, currents, 0.05e-9, 0.6e-9) / VDD == pytest.approx(capacitance, rel=0.01)


# worst and slowest side state

@pytest.mark.parametrize("values", [[5e-12, 1e-12, 2e-12], [1e-12, 2e-12, 5e-12]])
def test_worst_is_the_greatest_in_either_order(values):
    assert measure.worst(values) == 5e-12


def test_worst_keeps_the_first_of_a_tie():
    first, second = ("first", 2e-12), ("second", 2e-12)
    assert measure.worst([first, second], key=lambda value: value[1]) is first
    assert measure.worst([second, first], key=lambda value: value[1]) is second


def test_worst_of_no_side_state_fails():
    with pytest.raises(SpiceError):
        measure.worst([])


SLEWS, LOADS = [0.01e-9, 0.07e-9], [0.5e-15, 5e-15]


def side_state(delay, transition, energy, edge=0):
    return [sweeps.Point(slew=slew, load=load, edges={"Y": edge}, delays={"Y": delay + slew},
                         transitions={"Y": transition + load * 1e3}, energy=energy, charge=0.0)
            for slew in SLEWS for load in LOADS]


@pytest.mark.parametrize("order", [1, -1])
def test_tables_take_the_slowest_side_state_in_either_order(order):
    slow, fast = side_state(30e-12, 10e-12, 4e-15), side_state(20e-12, 25e-12, 2e-15)
    found = plan.tables([slow, fast][::order], SLEWS, LOADS, VDD)
    for row, slew in enumerate(SLEWS):
        for column, load in enumerate(LOADS):
            assert found["delay"][("Y", 0)][row][column] == pytest.approx(30e-12 + slew)
            assert found["transition"][("Y", 0)][row][column] == pytest.approx(25e-12 + load * 1e3)
            assert found["energy"][("Y", 0)][row][column] == pytest.approx(3e-15)


def test_tables_of_tied_side_states():
    found = plan.tables([side_state(20e-12, 10e-12, 1e-15), side_state(20e-12, 10e-12, 1e-15)], SLEWS, LOADS, VDD)
    assert found["delay"][("Y", 0)][1][1] == pytest.approx(20e-12 + SLEWS[1])
    assert found["transition"][("Y", 0)][0][1] == pytest.approx(10e-12 + LOADS[1] * 1e3)


def test_tables_take_the_load_energy_from_rising_outputs_only():
    found = plan.tables([side_state(20e-12, 10e-12, 10e-15, edge=1)], SLEWS, LOADS, VDD)
    assert found["energy"][("Y", 1)][0][1] == pytest.approx(10e-15 - LOADS[1] * VDD ** 2)
    assert found["energy"][("Y", 1)][1][0] == pytest.approx(10e-15 - LOADS[0] * VDD ** 2)


def test_tables_missing_a_point_fail():
    with pytest.raises(SpiceError, match="no run"):
        plan.tables([side_state(20e-12, 10e-12, 1e-15)[:-1]], SLEWS, LOADS, VDD)


# bend refinement

def bent(axis, share):
    """A flat 5 x 5 table with one point raised so that its bend along axis is share."""
    level = 50e-12
    table = [[level] * len(grid.LOADS) for _ in grid.SLEWS]
    row, column = (0, 2) if axis == "load" else (2, 0)
    floor = level + grid.SLEWS[row] / 4 + 2e-12
    table[row][column] = level + share * floor / (1 - share)
    return table


def test_bend_just_past_the_limit_adds_loads():
    assert grid.bend(bent("load", grid.BEND * 1.01)[0], grid.LOADS, [grid.SLEWS[0]] * 5, 2) == pytest.approx(grid.BEND * 1.01)
    slews, loads = grid.added_points([bent("load", grid.BEND * 1.01)], grid.SLEWS, grid.LOADS)
    assert slews == []
    assert loads == pytest.approx([3.5e-15, 8.5e-15])


def test_bend_just_past_the_limit_adds_slews():
    slews, loads = grid.added_points([bent("slew", grid.BEND * 1.01)], grid.SLEWS, grid.LOADS)
    assert slews == pytest.approx([0.05e-9, 0.11e-9])
    assert loads == []


@pytest.mark.parametrize("axis", ["load", "slew"])
def test_bend_just_inside_the_limit_adds_nothing(axis):
    assert grid.added_points([bent(axis, grid.BEND * 0.99)], grid.SLEWS, grid.LOADS) == ([], [])


# loud failures

def test_fixture_on_a_missing_netlist_fails(tmp_path):
    fixture = trials.Fixture(MODELS["rodivo_inv_1"], corner("tt"), tmp_path / "rodivo_inv_1.spice")
    with pytest.raises(SpiceError, match="missing"):
        fixture.lines({"A": 0}, 1e-15)


def test_header_on_a_missing_netlist_fails(tmp_path):
    with pytest.raises(SpiceError, match="missing"):
        spice.header(corner("tt"), tmp_path / "rodivo_inv_1.spice")


def test_run_of_a_deck_with_an_error_fails(tmp_path):
    with pytest.raises(SpiceError):
        spice.run("* broken\nv_a a 0 1\nx_cell a 0 no_such_cell\n.op\n.end\n", tmp_path, "broken")


def test_run_that_exits_non_zero_fails(tmp_path):
    deck = "* early exit\nv_a a 0 1\nr_a a 0 1k\n.control\nop\nquit 3\n.endc\n.end\n"
    with pytest.raises(SpiceError, match="exited with 3"):
        spice.run(deck, tmp_path, "early")


def test_run_past_its_time_out_fails(tmp_path):
    deck = "* endless\nv_a a 0 sin(0 1 1g)\nr_a a 0 1k\nc_a a 0 1p\n.control\ntran 0.01p 10u\n.endc\n.end\n"
    with pytest.raises(SpiceError, match="ran past"):
        spice.run(deck, tmp_path, "endless", timeout=1)


def test_columns_of_a_good_wave():
    times, volts, amperes = spice.columns(CASES / "characterize_wave.txt", 3)
    assert times == [0.0, 1e-11, 2e-11, 3e-11]
    assert volts[1] == 0.6 and amperes[1] == 2e-6


@pytest.mark.parametrize("name, message", [
    ("characterize_wave_columns.txt", "columns"),
    ("characterize_wave_word.txt", "numbers"),
    ("characterize_wave_nan.txt", "numbers"),
    ("characterize_wave_backwards.txt", "backwards"),
    ("characterize_wave_short.txt", "no waveform"),
    ("characterize_wave_missing.txt", "missing"),
])
def test_columns_of_a_garbled_wave_fail(name, message):
    with pytest.raises(SpiceError, match=message):
        spice.columns(CASES / name, 3)


def test_columns_with_the_wrong_count_fail():
    with pytest.raises(SpiceError, match="columns"):
        spice.columns(CASES / "characterize_wave.txt", 4)


def test_output_edge_of_a_clean_ramp():
    times = [index * 1e-11 for index in range(301)]
    volts = [min(max((time - 1e-9) / 1e-9, 0.0), 1.0) * VDD for time in times]
    middle, transition = measure.output_edge(times, volts, VDD, 1, 0.0)
    assert middle == pytest.approx(1.5e-9)
    assert transition == pytest.approx(0.6e-9)


@pytest.mark.parametrize("top", [0.45, 0.75])
def test_output_edge_that_never_crosses_fails(top):
    times = [index * 1e-11 for index in range(301)]
    volts = [min(time / 2e-9, 1.0) * top * VDD for time in times]
    with pytest.raises(SpiceError, match="never crosses"):
        measure.output_edge(times, volts, VDD, 1, 0.0)


def test_output_edge_before_since_is_ignored():
    times = [index * 1e-11 for index in range(301)]
    volts = [min(max((time - 0.5e-9) / 0.2e-9, 0.0), 1.0) * VDD for time in times]
    with pytest.raises(SpiceError, match="never crosses"):
        measure.output_edge(times, volts, VDD, 1, 1e-9)


def test_search_that_closed():
    high, count = search._result((CASES / "characterize_search_closed.txt").read_text())
    assert high == pytest.approx(15.5e-12)
    assert count == 6


@pytest.mark.parametrize("name, message", [
    ("characterize_search_unconfirmed.txt", "did not close"),
    ("characterize_search_wide.txt", "did not close"),
    ("characterize_search_silent.txt", "no result"),
])
def test_search_that_did_not_close_fails(name, message):
    with pytest.raises(SpiceError, match=message):
        search._result((CASES / name).read_text())


def test_command_line_on_a_missing_netlist_folder_fails(tmp_path):
    command = [sys.executable, "-m", "rodivo.characterize", "--extracted", str(tmp_path / "nowhere"),
               "--out", str(tmp_path / "lib"), "--work", str(tmp_path / "work"), "--workers", "1", "--corner", "tt",
               "rodivo_inv_1"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert "missing" in done.stderr
    assert not (tmp_path / "lib").exists() or not any((tmp_path / "lib").iterdir())


# logic

def test_unknowns_that_a_constant_decides():
    unknown = {"X": None, "A": 1, "B": 0}
    for text in ("0 & X", "X & 0", "X * B", "X B"):
        assert logic.evaluate(text, unknown) == 0
    for text in ("1 | X", "X | 1", "X + A"):
        assert logic.evaluate(text, unknown) == 1


def test_unknowns_that_stay_unknown():
    unknown = {"X": None, "A": 1, "B": 0}
    for text in ("X & A", "X | B", "!X", "X'", "X ^ A", "A ^ X"):
        assert logic.evaluate(text, unknown) is None


def test_operators_on_known_levels():
    levels = {"A": 1, "B": 0, "C": 1}
    assert logic.evaluate("!A", levels) == 0
    assert logic.evaluate("A'", levels) == 0
    assert logic.evaluate("B''", levels) == 0
    assert logic.evaluate("A ^ B", levels) == 1
    assert logic.evaluate("A ^ C", levels) == 0
    assert logic.evaluate("B | A & C", levels) == 1
    assert logic.evaluate("(B | A) & B", levels) == 0
    assert logic.evaluate("!(A | (B & C))", levels) == 0


@pytest.mark.parametrize("text", ["A & Z", "A # B", "(A | B", "A &", "A )"])
def test_malformed_functions_fail(text):
    with pytest.raises(logic.LogicError):
        logic.evaluate(text, {"A": 1, "B": 0})


def divider_edges(mode, count):
    model = MODELS["rodivo_tspc_div23_1"]
    state, found = model.initial()[0], []
    for _ in range(count):
        state = model.step(state, (0, mode), (1, mode))
        found.append(state)
    return found


def test_divider_counts_three_with_mode_high():
    assert MODELS["rodivo_tspc_div23_1"].initial()[0] == (0, 0)
    assert divider_edges(1, 3) == [(1, 0), (0, 1), (0, 0)]


def test_divider_counts_two_with_mode_low():
    assert divider_edges(0, 3) == [(1, 0), (0, 1), (1, 0)]


def test_divider_shows_its_state_on_four_outputs():
    model = MODELS["rodivo_tspc_div23_1"]
    assert model.shown((1, 0), (0, 1)) == (1, 0, 0, 1)
    assert model.shown((0, 1), (0, 1)) == (0, 1, 1, 0)


def test_divider_races_are_the_two_mode_changes_in_state_01():
    races = logic.races(MODELS["rodivo_tspc_div23_1"])
    assert len(races) == 2
    assert all((race.start[0], race.data, race.clock) == ((0, 1), "MC", "CLK") for race in races)
    assert sorted(race.edge for race in races) == [0, 1]


def test_divider_pulses_all_move_the_outputs():
    model = MODELS["rodivo_tspc_div23_1"]
    found = logic.pulses(model)
    for node, clock, _ in found:
        assert model.shown(*logic.apply(model, node, [clock, clock])) != model.shown(*node)
    assert len(found) == len([node for node in model.paths() if model.known(node)])


def test_flip_flop_pulses_leave_out_states_that_keep_the_outputs():
    model = MODELS["rodivo_tspc_dff_1"]
    found = logic.pulses(model)
    keeping = [node for node in model.paths() if model.known(node) and node[0][0] == node[1][1]]
    assert found and keeping
    assert all(node[0][0] != node[1][1] for node, _, _ in found)
    assert len(found) + len(keeping) == len([node for node in model.paths() if model.known(node)])


# start nets

def test_divider_start_nets_match_the_signoff_configuration():
    with open(ROOT / "signoff" / "rodivo.toml", "rb") as stream:
        configuration = tomllib.load(stream)
    entries = [cell for cell in configuration.get("cell", []) if cell.get("name") == "rodivo_tspc_div23_1"]
    assert len(entries) == 1
    assert MODELS["rodivo_tspc_div23_1"].start_nets == entries[0]["start"]
