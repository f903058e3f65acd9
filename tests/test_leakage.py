from pathlib import Path

import pytest

from rodivo import liberty
from rodivo.characterize import spice, trials
from rodivo.characterize.corners import corner
from rodivo.characterize.library import MODELS
from rodivo.characterize.spice import SpiceError
from rodivo.characterize.writer import when

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
EXTRACTED = ROOT / "build" / "extracted"
FACTOR = 1.35
SETTLE = 1e-6


def inverter_with_low_output():
    fixture = trials.Fixture(MODELS["rodivo_inv_1"], corner("tt"), EXTRACTED / "rodivo_inv_1.spice")
    return fixture, [(((), (1,)), [])]


def captured(fixture, nodes, folder):
    """[(state, .ic lines)], each state reached from power-up as the characteriser reaches it."""
    model = fixture.model
    spice.run(trials.capture_deck(fixture, nodes, model.paths()), folder, "capture")
    return [(node, trials.read_state(folder / f"state{index}.ic", model, model.shown(*node), fixture.vdd))
            for index, node in enumerate(nodes)]


def settled_supply(fixture, node, ic_lines, folder):
    """Supply power at the end of a long hold of the state, inputs still."""
    levels = dict(zip(fixture.model.inputs, node[1]))
    deck = [f"* {fixture.model.name}: {when(fixture.model, node)} held", *fixture.lines(levels, trials.LIGHT_LOAD),
            *ic_lines, ".control", f"tran 10p {SETTLE:.6e}",
            f"meas tran supply avg i(v_vdd) from={0.95 * SETTLE:.6e} to={SETTLE:.6e}",
            *(f"meas tran level_{trials.net(pin)} find v({trials.net(pin)}) at={SETTLE:.6e}" for pin in fixture.model.outputs),
            ".endc", ".end"]
    log = spice.run("\n".join(deck) + "\n", folder, "settle")
    for pin, level in zip(fixture.model.outputs, fixture.model.shown(*node)):
        assert abs(spice.printed(log, f"level_{trials.net(pin)}")[0] - level * fixture.vdd) < 0.1 * fixture.vdd, pin
    return -spice.printed(log, "supply")[0] * fixture.vdd


# the state of each copy in the operating point

def test_output_just_inside_the_rail_band_keeps_the_state():
    fixture, states = inverter_with_low_output()
    found = trials.read_leakage((CASES / "leakage_inside.txt").read_text(), fixture, states)
    assert found[states[0][0]] == (pytest.approx(2.5e-10 * fixture.vdd), True)


def test_output_just_past_the_rail_band_loses_the_state():
    fixture, states = inverter_with_low_output()
    found = trials.read_leakage((CASES / "leakage_past.txt").read_text(), fixture, states)
    assert found[states[0][0]][1] is False


@pytest.mark.parametrize("name", ["leakage_no_output.txt", "leakage_garbled.txt"])
def test_operating_point_without_its_figures_fails(name):
    fixture, states = inverter_with_low_output()
    with pytest.raises(SpiceError, match="printed no figures"):
        trials.read_leakage((CASES / name).read_text(), fixture, states)


# a bistable state lost in the shared operating point

def test_flip_flop_state_lost_in_the_shared_operating_point_is_kept_on_its_own(tmp_path):
    model = MODELS["rodivo_tspc_dff_1"]
    fixture = trials.Fixture(model, corner("ff"), EXTRACTED / "rodivo_tspc_dff_1.spice")
    nodes = [node for node in model.paths() if model.known(node)]
    states = captured(fixture, nodes, tmp_path)
    target = next(node for node in nodes if when(model, node) == "!CLK & !D & !Q & QN")

    shared = trials.read_leakage(spice.run(trials.leakage_deck(fixture, states), tmp_path, "shared"), fixture, states)
    assert shared[target][1] is False, "the shared operating point keeps the state, so this case no longer tests the retry"

    watts, held = trials.leakage(fixture, states, tmp_path)[target]
    assert held
    settled = settled_supply(fixture, target, dict(states)[target], tmp_path)
    print(f"{model.name} ff {when(model, target)}: operating point {watts * 1e12:.1f} pW, "
          f"after {SETTLE * 1e6:g} us held {settled * 1e12:.1f} pW")
    assert 1 / FACTOR <= watts / settled <= FACTOR, (watts, settled)

    library = liberty.read(ROOT / "lib" / f"{corner('ff').library}.lib")
    written = [group for group in library.find("cell", model.name).all("leakage_power")
               if group.get("when") == when(model, target)]
    assert len(written) == 1
    assert written[0].number("value") * 1e-12 == pytest.approx(watts, rel=0.01)
