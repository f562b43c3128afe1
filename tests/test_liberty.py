# ----------------------------------------------------------------------------
# test_liberty.py    Liberty writer and reader
# ----------------------------------------------------------------------------

import tomllib

import numpy as np
import pytest

from apsel import library
from apsel.characterise import liberty
from apsel.characterise.combinational import Arc
from apsel.characterise.corners import Corner
from apsel.characterise.liberty import LibertyError
from conftest import ROOT

SLEWS = (0.01, 0.1, 1.0)
LOADS = (0.001, 0.01, 0.1)
CORNER = Corner("ss", "ss", 1.08, 125)


def grid(base):
    return np.arange(9, dtype=float).reshape(3, 3) / 100 + base


def inverter():
    arc = Arc("A", "Y", "negative_unate", grid(1), grid(2), grid(3), grid(4), grid(5), grid(-1))
    return liberty.CellView("inv", 4.2336, {"!A": 30.0, "A": 50.0}, {"Y": "!A"},
                            {"A": (0.0045, 0.0047)}, [arc], SLEWS, LOADS)


def test_written_library_reads_back():
    text = liberty.write("lib_ss", CORNER, [inverter()], SLEWS, LOADS, "a test")
    library = liberty.parse(text)
    assert library.args == ["lib_ss"]
    assert library.attributes["nom_voltage"] == "1.08"
    assert library.one("operating_conditions").args == ["ss_1p08V_125C"]
    cell = library.one("cell", "inv")
    assert float(cell.attributes["cell_leakage_power"]) == pytest.approx(40.0)
    pin = cell.one("pin", "Y")
    assert pin.attributes["function"] == "!A"
    timing = pin.one("timing")
    assert timing.attributes["related_pin"] == "A"
    index_1, index_2, rows = liberty.table(timing.one("cell_fall"))
    assert (tuple(index_1), tuple(index_2)) == (SLEWS, LOADS)
    assert rows[2][1] == pytest.approx(2.07)
    _, _, rows = liberty.table(pin.one("internal_power").one("fall_power"))
    assert rows[0][0] == pytest.approx(-1.0)
    assert float(cell.one("pin", "A").attributes["capacitance"]) == pytest.approx(0.0046)


def test_physical_cell_has_no_pins():
    tap = liberty.CellView("tap", 4.2336, {"": 0.0}, physical=True)
    cell = liberty.parse(liberty.write("lib", CORNER, [tap], SLEWS, LOADS, "a test")).one("cell", "tap")
    assert cell.groups == [] and cell.attributes["dont_use"] == "true"
    assert "is_filler_cell" not in cell.attributes


def test_filler_is_marked():
    fill = liberty.CellView("fill", 1.4112, {"": 0.0}, physical=True, filler=True)
    cell = liberty.parse(liberty.write("lib", CORNER, [fill], SLEWS, LOADS, "a test")).one("cell", "fill")
    assert cell.attributes["is_filler_cell"] == "true" and cell.attributes["cell_footprint"].strip('"') == "fill"


def test_cell_without_leakage_fails():
    view = inverter()
    view.leakage = {}
    with pytest.raises(LibertyError, match="no leakage"):
        liberty.write("lib", CORNER, [view], SLEWS, LOADS, "a test")


def test_condition_names():
    assert liberty.condition_name(Corner("tt", "tt", 1.2, 25)) == "tt_1p20V_25C"
    assert liberty.condition_name(Corner("cold", "ss", 1.08, -40)) == "cold_1p08V_m40C"
    assert liberty.when({"A": 1, "B": 0}) == "A&!B"


@pytest.mark.parametrize("text", [
    "library (x) { a : 1; ",
    "library (x) { a : 1 }",
    "cell (x) { }",
    "library (x) { } extra",
    'library (x) { "unclosed ; }',
])
def test_garbled_text_fails(text):
    with pytest.raises(LibertyError):
        liberty.parse(text)


def test_table_that_misses_its_indices_fails():
    group = liberty.parse('library (x) { t (y) { index_1 ("1, 2"); index_2 ("1"); values ("1", "2", "3"); } }').one("t")
    with pytest.raises(LibertyError, match="does not match"):
        liberty.table(group)
    group = liberty.parse('library (x) { t (y) { index_1 ("1, a"); index_2 ("1"); values ("1", "2"); } }').one("t")
    with pytest.raises(LibertyError, match="not a readable"):
        liberty.table(group)


def test_missing_file_fails(tmp_path):
    with pytest.raises(LibertyError, match="missing"):
        liberty.read(tmp_path / "none.lib")


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_committed_libraries_hold_the_configured_cells(corner):
    configured = tomllib.loads((ROOT / "signoff" / "apsel.toml").read_text())["library"]["cells"]
    library = liberty.read(ROOT / "lib" / f"apsel_{corner}.lib")
    assert {c.args[0] for c in library.find("cell")} == set(configured)


# ----------------------------------------------------------------------------
# Cells that hold state
# ----------------------------------------------------------------------------

def flip_flop():
    arc = Arc("CLK", "Q", "non_unate", grid(1), grid(2), grid(3), grid(4), grid(5), grid(6), kind="rising_edge")
    constraints = [liberty.Constraint("D", "CLK", "setup_rising", grid(0.1), grid(0.2), SLEWS, SLEWS),
                   liberty.Constraint("D", "CLK", "hold_rising", grid(-0.1), grid(-0.2), SLEWS, SLEWS),
                   liberty.Constraint("CLK", "CLK", "min_pulse_width", np.array([0.1, 0.5, 1.0]),
                                      np.array([0.2, 0.6, 1.1]), SLEWS)]
    power = [liberty.PinPower("CLK", "", np.array([1.0, 2.0, 3.0]), np.array([4.0, 5.0, 6.0])),
             liberty.PinPower("D", "!CLK", np.array([7.0, 8.0, 9.0]), None)]
    return liberty.CellView("ff", 30.0, {"!CLK&!D&!Q": 300.0, "CLK&D&Q": 320.0}, {"Q": library.STATE},
                            {"CLK": (0.002, 0.0021), "D": (0.0019, 0.0018)}, [arc], SLEWS, LOADS,
                            storage=library.FlipFlop("CLK", "D"), constraints=constraints, pin_power=power,
                            clocks=("CLK",))


def test_flip_flop_reads_back():
    text = liberty.write("lib_ss", CORNER, [flip_flop()], SLEWS, LOADS, "a test")
    cell = liberty.parse(text).one("cell", "ff")
    ff = cell.one("ff")
    assert ff.args == ["IQ", "IQN"] and ff.attributes == {"clocked_on": "CLK", "next_state": "D"}
    clock = cell.one("pin", "CLK")
    assert clock.attributes["clock"] == "true"
    width = clock.one("timing")
    assert width.attributes == {"related_pin": "CLK", "timing_type": "min_pulse_width"}
    assert liberty.vector(width.one("fall_constraint")) == (list(SLEWS), [0.2, 0.6, 1.1])
    setup, hold = cell.one("pin", "D").find("timing")
    assert (setup.attributes["timing_type"], hold.attributes["timing_type"]) == ("setup_rising", "hold_rising")
    _, _, rows = liberty.table(hold.one("rise_constraint"))
    assert rows[2][1] == pytest.approx(-0.03)
    q = cell.one("pin", "Q")
    assert q.attributes["function"] == "IQ" and q.one("timing").attributes["timing_type"] == "rising_edge"
    powered = cell.one("pin", "D").one("internal_power")
    assert powered.attributes["when"] == "!CLK" and not powered.find("fall_power")
    assert [c.args for c in liberty.parse(text).find("lu_table_template")][-2:] == [["constraint_3x3"], ["width_3"]]


def test_c_element_reads_back():
    arc = Arc("A", "Y", "negative_unate", grid(1), grid(2), grid(3), grid(4), grid(5), grid(6))
    table = library.Statetable(("A", "B"), (("L L", "H"), ("H H", "L"), ("L H", "N"), ("H L", "N")))
    view = liberty.CellView("c", 9.0, {"!A&!B": 40.0}, {"Y": library.STATE}, {"A": (0.002, 0.002)}, [arc],
                            SLEWS, LOADS, storage=table)
    cell = liberty.parse(liberty.write("lib", CORNER, [view], SLEWS, LOADS, "a test")).one("cell", "c")
    y = cell.one("pin", "Y")
    assert y.attributes["state_function"] == "IQ" and "function" not in y.attributes
    group = cell.one("statetable")
    assert group.args == ["A B", "IQ"]
    assert group.attributes["table"] == "L L : - : H, H H : - : L, L H : - : N, H L : - : N"


def test_templates_only_where_a_cell_uses_them():
    text = liberty.write("lib", CORNER, [inverter()], SLEWS, LOADS, "a test")
    assert "constraint_3x3" not in text and "passive_5" not in text


def test_one_index_table_that_misses_its_index_fails():
    group = liberty.parse('library (x) { t (y) { index_1 ("1, 2"); values ("1, 2, 3"); } }').one("t")
    with pytest.raises(LibertyError, match="does not match"):
        liberty.vector(group)
    group = liberty.parse('library (x) { t (y) { index_1 ("1, 2"); values ("1, 2", "3, 4"); } }').one("t")
    with pytest.raises(LibertyError, match="not a readable"):
        liberty.vector(group)
