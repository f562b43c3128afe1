# ----------------------------------------------------------------------------
# test_library.py    Cell functions, senses and Verilog expressions
# ----------------------------------------------------------------------------

import pytest

from apsel import library
from apsel.library import LibraryError


@pytest.mark.parametrize("text, values, expected", [
    ("!A", {"A": 0}, 1),
    ("!A", {"A": 1}, 0),
    ("!(A&B)", {"A": 1, "B": 1}, 0),
    ("!(A&B)", {"A": 0, "B": 1}, 1),
    ("A | B & C", {"A": 0, "B": 1, "C": 0}, 0),
    ("A ^ B", {"A": 1, "B": 1}, 0),
    ("A'", {"A": 0}, 1),
    ("A * B + C", {"A": 1, "B": 1, "C": 0}, 1),
])
def test_evaluate(text, values, expected):
    assert library.evaluate(text, values) == expected


@pytest.mark.parametrize("text", ["A &", "(A", "A B", "A # B", "", "!(A))"])
def test_garbled_function_fails(text):
    with pytest.raises(LibraryError):
        library.parse(text)


def test_missing_value_fails():
    with pytest.raises(LibraryError, match="no value for B"):
        library.evaluate("A&B", {"A": 1})


def test_senses():
    assert library.sense("!A", "A", []) == "negative_unate"
    assert library.sense("A&B", "A", ["B"]) == "positive_unate"
    assert library.sense("A^B", "A", ["B"]) == "non_unate"
    with pytest.raises(LibraryError):
        library.sense("B", "A", ["B"])


def test_sensitising_side_states():
    assert library.sensitising("!(A&B)", "A", ["B"]) == [{"B": 1}]
    assert library.sensitising("A|B", "B", ["A"]) == [{"A": 0}]
    assert library.sensitising("A^B", "A", ["B"]) == [{"B": 0}, {"B": 1}]


def test_verilog_expressions():
    assert library.verilog("!A") == "~A"
    assert library.verilog("!(A&B)") == "~(A & B)"
    assert library.verilog("(A|B)&C") == "(A | B) & C"


def test_cells_of_the_library():
    inverter = library.cell("aplv_inv_s1")
    assert (inverter.inputs, inverter.outputs) == (["A"], ["Y"])
    assert library.cell("aplv_tap").physical and not library.cell("aplv_tap").filler
    assert library.cell("aplv_fill_1").filler
    with pytest.raises(LibraryError):
        library.cell("nokit_inv_1")


# ----------------------------------------------------------------------------
# Cells that hold state
# ----------------------------------------------------------------------------

def test_c_element_statetable():
    table = library.cell("aplv_celem").storage
    for held in (0, 1):
        assert table.next({"A": 0, "B": 0}, held) == 1
        assert table.next({"A": 1, "B": 1}, held) == 0
        assert table.next({"A": 0, "B": 1}, held) == held
        assert table.next({"A": 1, "B": 0}, held) == held


def test_statetable_without_a_row_gives_none():
    table = library.Statetable(("A", "B"), (("L L", "H"),))
    assert table.next({"A": 1, "B": 0}, 0) is None


@pytest.mark.parametrize("rows", [(("L X", "H"),), (("L", "H"),), (("L L", "Q"),), (("LH L", "H"),)])
def test_garbled_statetable_row_fails(rows):
    with pytest.raises(LibraryError, match="statetable row"):
        library.Statetable(("A", "B"), rows).next({"A": 0, "B": 0}, 0)


def test_pins_of_cells_that_hold_state():
    celem, flop = library.cell("aplv_celem"), library.cell("aplv_dffpg")
    assert (celem.inputs, celem.outputs) == (["A", "B"], ["Y"])
    assert (flop.inputs, flop.outputs) == (["CLK", "D"], ["Q"])
    assert flop.storage.clock == "CLK" and flop.storage.data == "D"
