from pathlib import Path

import pytest

from rodivo import liberty
from rodivo.liberty import LibertyError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
TYPICAL = ROOT / "lib" / "rodivo_typ_1p20V_25C.lib"


def small():
    return liberty.read(CASES / "liberty_small.lib")


def inverter_fall():
    library = liberty.read(TYPICAL)
    timing = library.find("cell", "rodivo_inv_1").find("pin", "Y").find("timing")
    return liberty.table(timing.find("cell_fall"), library)


# reading

def test_groups_attributes_and_complex_attributes():
    library = small()
    assert library.name == "small"
    assert library.get("time_unit") == "1ns"
    assert library.get("voltage_map") == [["VDD", "1.2"], ["VSS", "0"]]
    assert library.get("capacitive_load_unit") == ["1", "ff"]
    assert [cell.name for cell in library.all("cell")] == ["buffer", "spare"]
    assert library.find("cell", "buffer").find("pin", "A").number("capacitance") == 1.5
    assert library.find("cell", "spare").all("pin") == []


def test_find_refuses_none_and_many():
    library = small()
    with pytest.raises(LibertyError):
        library.find("cell", "absent")
    with pytest.raises(LibertyError):
        library.find("cell")


def test_number_refuses_a_missing_or_wordy_attribute():
    pin = small().find("cell", "buffer").find("pin", "X")
    with pytest.raises(LibertyError):
        pin.number("capacitance")
    with pytest.raises(LibertyError):
        pin.number("direction")


def test_table_takes_a_missing_index_from_its_template():
    library = small()
    timing = library.find("cell", "buffer").find("pin", "X").find("timing")
    rise = liberty.table(timing.find("cell_rise"), library)
    assert (rise.slews, rise.loads) == ([0.01, 0.07], [0.5, 5])
    assert rise.at(0.07, 0.5) == 0.033
    fall = liberty.table(timing.find("cell_fall"), library)
    assert (fall.slews, fall.loads) == ([0.02, 0.08], [1, 6])
    assert fall.at(0.02, 6) == 0.2


@pytest.mark.parametrize("name", ["liberty_unclosed.lib", "liberty_no_semicolon.lib", "liberty_trailing.lib",
                                  "liberty_no_library.lib", "liberty_bare_word.lib", "liberty_empty.lib",
                                  "liberty_missing.lib"])
def test_garbled_liberty_fails(name):
    with pytest.raises(LibertyError):
        liberty.read(CASES / name)


def test_truncated_committed_liberty_fails():
    text = TYPICAL.read_text()
    with pytest.raises(LibertyError):
        liberty.parse(text[:len(text) // 2], "half")


def test_ragged_table_fails():
    library = liberty.read(CASES / "liberty_ragged.lib")
    timing = library.find("cell", "a").find("pin", "Y").find("timing")
    with pytest.raises(LibertyError, match="not 2 x 2"):
        liberty.table(timing.find("cell_rise"), library)


# grid points

def test_table_entry_at_a_grid_point():
    table = inverter_fall()
    assert table.at(0.07, 5) == pytest.approx(0.048794)
    assert table.at(0.07 * (1 + 1e-12), 5) == pytest.approx(0.048794)
    assert table.at(0.01, 0.5) > 0
    assert table.at(0.3, 30) > table.at(0.3, 12)


@pytest.mark.parametrize("slew, load", [
    (0.0701, 5), (0.07, 5.01), (0.3001, 5), (0.07, 30.01), (0.0099, 5), (0.07, 0.499),
])
def test_table_refuses_a_point_just_off_the_grid(slew, load):
    with pytest.raises(LibertyError, match="not a point"):
        inverter_fall().at(slew, load)


def test_two_axis_table_needs_both_indices():
    with pytest.raises(LibertyError):
        inverter_fall().at(0.07)
