# ----------------------------------------------------------------------------
# test_cdl.py    Schematic devices against the size table
# ----------------------------------------------------------------------------

import pytest

from apsel import cdl
from apsel.sizes import NMOS, PMOS, SIZES, Device
from conftest import CASES, ROOT

SCHEMATICS = sorted((ROOT / "cells").glob("*/*.cdl"))


@pytest.mark.parametrize("path", SCHEMATICS, ids=lambda p: p.stem)
def test_every_device_matches_the_size_table(path):
    cells = cdl.subcircuits(path)
    assert path.stem in cells
    assert cdl.size_mismatches(path.stem, cells[path.stem]["devices"]) == []


def test_every_sized_cell_has_a_schematic():
    assert sorted(SIZES) == [p.stem for p in SCHEMATICS]


def test_values():
    assert cdl.value("680n") == pytest.approx(680e-9)
    assert cdl.value("1.04u") == pytest.approx(1.04e-6)
    assert cdl.value("2meg") == pytest.approx(2e6)
    assert cdl.value("1e-6") == pytest.approx(1e-6)


# ----------------------------------------------------------------------------
# Mismatches, both ways
# ----------------------------------------------------------------------------

def device(w, model=NMOS, nf=1, m=1):
    return cdl.Mos("MN1", ("d", "g", "s", "b"), model, w, 0.13, nf, m)


@pytest.mark.parametrize("drawn, table", [(0.68, 0.70), (0.70, 0.68)])
def test_width_mismatch_is_found(drawn, table):
    problems = cdl.size_mismatches("x", {"MN1": device(drawn)}, {"x": {"MN1": Device(NMOS, table, 0.13)}})
    assert len(problems) == 1 and "w is" in problems[0]


def test_model_fingers_and_multiplier_are_compared():
    table = {"x": {"MN1": Device(PMOS, 0.68, 0.13, 2)}}
    problems = cdl.size_mismatches("x", {"MN1": device(0.68, m=2)}, table)
    assert len(problems) == 3


def test_device_missing_on_either_side():
    table = {"x": {"MN1": Device(NMOS, 0.68, 0.13), "MN2": Device(NMOS, 0.68, 0.13)}}
    assert len(cdl.size_mismatches("x", {"MN1": device(0.68)}, table)) == 1
    extra = {"MN1": device(0.68), "MN3": device(0.68)}
    assert len(cdl.size_mismatches("x", extra, table)) == 2
    assert cdl.size_mismatches("y", {}, table) == ["y is not in the size table"]


# ----------------------------------------------------------------------------
# Missing or garbled input
# ----------------------------------------------------------------------------

def test_missing_schematic_fails(tmp_path):
    with pytest.raises(cdl.CdlError, match="missing"):
        cdl.subcircuits(tmp_path / "none.cdl")


@pytest.mark.parametrize("case, problem", [
    ("cdl_no_width.cdl", "has no w"),
    ("cdl_bad_number.cdl", "not a number"),
    ("cdl_other_kit.cdl", "not a low-voltage device"),
    ("cdl_no_ends.cdl", "has no .ENDS"),
    ("cdl_stray_line.cdl", "can't read"),
])
def test_garbled_schematic_fails(case, problem):
    with pytest.raises(cdl.CdlError, match=problem):
        cdl.subcircuits(CASES / case)
