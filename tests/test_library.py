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
    assert library.cell("aplv_tap").physical
    with pytest.raises(LibraryError):
        library.cell("nokit_inv_1")
