# ----------------------------------------------------------------------------
# test_lef.py    LEF abstracts against the drawn geometry
# ----------------------------------------------------------------------------

import re

import klayout.db as db
import pytest

from apsel import lef
from apsel.cell import generator
from apsel.pcells import Box
from conftest import CASES, ROOT

INV = "aplv_inv_s1"
INV_CDL = ROOT / "cells" / INV / f"{INV}.cdl"


def write(kit_template, tmp_path, change=None):
    builder = generator(INV).build(kit_template)
    if change:
        change(builder)
    return builder.write(tmp_path / f"{INV}.gds")


def rects(text, pin):
    block = re.search(rf"PIN {pin}\n(.*?)END {pin}\n", text, re.S).group(1)
    return [tuple(float(v) for v in m.split()) for m in re.findall(r"RECT ([^;]+);", block)]


def test_inverter_abstract(kit_template, tmp_path):
    text = lef.abstract(write(kit_template, tmp_path), INV, INV_CDL)
    assert re.findall(r"  PIN (\w+)", text) == ["A", "Y", "VDD", "VSS"]
    assert "SIZE 1.44 BY 2.94 ;" in text and "SITE aplv_site ;" in text
    assert "DIRECTION INPUT" in text.split("PIN A")[1].split("END A")[0]
    assert rects(text, "VSS")[0] == (0.0, -0.14, 1.44, 0.14)
    assert "OBS" not in text


def test_every_metal_is_under_a_pin_or_obstruction(kit_template, tmp_path):
    def stray(builder):
        builder.box("Metal1", Box(0.2, 1.40, 0.4, 1.56))
    path = write(kit_template, tmp_path, stray)
    text = lef.abstract(path, INV, INV_CDL)
    layout = db.Layout()
    layout.read(str(path))
    metal = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(8, 0))).merged()
    covered = db.Region()
    for m in re.findall(r"RECT ([^;]+);", text):
        left, bottom, right, top = (float(v) for v in m.split())
        covered.insert(db.DBox(left, bottom, right, top).to_itype(layout.dbu))
    assert (metal - covered).is_empty() and (covered - metal).is_empty()
    assert "OBS" in text and "RECT 0.2 1.4 0.4 1.56 ;" in text


def test_metal2_is_an_obstruction(kit_template, tmp_path):
    def bridge(builder):
        builder.box("Metal2", Box(0.2, 1.10, 1.0, 1.30))
    text = lef.abstract(write(kit_template, tmp_path, bridge), INV, INV_CDL)
    obstruction = text.split("  OBS\n")[1].split("  END\n")[0]
    assert obstruction == "    LAYER Metal2 ;\n      RECT 0.2 1.1 1 1.3 ;\n"
    for pin in ("A", "Y"):
        assert "Metal2" not in text.split(f"PIN {pin}")[1].split(f"END {pin}")[0]


def test_roles_set_the_class(kit_template, tmp_path):
    gds = write(kit_template, tmp_path)
    assert "CLASS CORE ;" in lef.abstract(gds, INV, INV_CDL)
    assert "CLASS CORE WELLTAP ;" in lef.abstract(gds, INV, INV_CDL, role="tap")
    assert "CLASS CORE SPACER ;" in lef.abstract(gds, INV, INV_CDL, role="fill")


def test_unknown_role_fails(kit_template, tmp_path):
    with pytest.raises(lef.LefError, match="unknown role 'endcap'"):
        lef.abstract(write(kit_template, tmp_path), INV, INV_CDL, role="endcap")


def test_site(kit_template):
    assert "SIZE 0.48 BY 2.94 ;" in lef.site_lef(kit_template)


# ----------------------------------------------------------------------------
# Missing or garbled input
# ----------------------------------------------------------------------------

def test_missing_layout_fails(tmp_path):
    with pytest.raises(lef.LefError, match="missing"):
        lef.abstract(tmp_path / "none.gds", INV, INV_CDL)


def test_wrong_cell_fails(kit_template, tmp_path):
    with pytest.raises(lef.LefError, match="no cell"):
        lef.abstract(write(kit_template, tmp_path), "aplv_nokit", INV_CDL)


def test_schematic_without_pininfo_fails(kit_template, tmp_path):
    with pytest.raises(lef.LefError, match="PININFO lacks"):
        lef.abstract(write(kit_template, tmp_path), INV, CASES / "lef_no_pininfo.cdl")


def test_label_that_is_no_port_fails(kit_template, tmp_path):
    def extra(builder):
        builder.pin("Z", Box(0.2, 1.10, 0.4, 1.50))
    with pytest.raises(lef.LefError, match="not a port"):
        lef.abstract(write(kit_template, tmp_path, extra), INV, INV_CDL)


def test_pins_sharing_metal_fail(kit_template, tmp_path):
    def short(builder):
        builder.box("Metal1", Box(0.635, 1.3, 1.255, 1.46))
    with pytest.raises(lef.LefError, match="share Metal1"):
        lef.abstract(write(kit_template, tmp_path, short), INV, INV_CDL)


def test_missing_pin_fails(kit_template, tmp_path):
    with pytest.raises(lef.LefError, match="no Metal1 pin for B"):
        lef.abstract(write(kit_template, tmp_path), INV, CASES / "lef_extra_port.cdl")


# ----------------------------------------------------------------------------
# Size of a committed abstract
# ----------------------------------------------------------------------------

def test_size_of_the_inverter():
    assert lef.size(ROOT / "cells" / INV / f"{INV}.lef", INV) == (1.44, 2.94)


@pytest.mark.parametrize("text, message", [
    ("MACRO other\n  SIZE 1 BY 2 ;\nEND other\n", "no SIZE"),
    (f"MACRO {INV}\n  SIZE 1 BY ;\nEND {INV}\n", "can't read"),
    (f"MACRO {INV}\n  SIZE a BY 2 ;\nEND {INV}\n", "can't read"),
])
def test_garbled_size_fails(tmp_path, text, message):
    path = tmp_path / "cell.lef"
    path.write_text(text)
    with pytest.raises(lef.LefError, match=message):
        lef.size(path, INV)


def test_missing_abstract_fails(tmp_path):
    with pytest.raises(lef.LefError, match="missing"):
        lef.size(tmp_path / "none.lef", INV)
