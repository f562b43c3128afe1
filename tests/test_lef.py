# ----------------------------------------------------------------------------
# test_lef.py    LEF abstracts against the drawn geometry
# ----------------------------------------------------------------------------

import re

import klayout.db as db
import pytest

from apsel import lef
from apsel.cell import generator
from apsel.layers import LAYERS
from apsel.pcells import Box
from apsel.sizes import SIZES
from conftest import CASES, ROOT

INV = "aplv_inv_s1"
INV_CDL = ROOT / "cells" / INV / f"{INV}.cdl"
DFF = "aplv_dffpg"
DFF_CDL = ROOT / "cells" / DFF / f"{DFF}.cdl"


def write(kit_template, tmp_path, change=None):
    builder = generator(INV).build(kit_template)
    if change:
        change(builder)
    return builder.write(tmp_path / f"{INV}.gds")


def rects(text, pin):
    block = re.search(rf"PIN {pin}\n(.*?)END {pin}\n", text, re.S).group(1)
    return [tuple(float(v) for v in m.split()) for m in re.findall(r"RECT ([^;]+);", block)]


def pin_block(text, pin):
    return re.search(rf"  PIN {pin}\n(.*?)  END {pin}\n", text, re.S).group(1)


def figure(text, pin, keyword):
    """The area a pin gives for ANTENNAGATEAREA or ANTENNADIFFAREA, or None."""
    found = re.findall(rf"^ *{keyword} (\S+) LAYER Metal1 ;$", pin_block(text, pin), re.M)
    assert len(found) <= 1, f"{pin} gives {keyword} {len(found)} times"
    return float(found[0]) if found else None


def strip(path, name, inside=None):
    """The layout at path without the shapes of one layer, or those inside a box."""
    layout = db.Layout()
    layout.read(str(path))
    layer = layout.layer(*LAYERS[name])
    if inside is None:
        layout.clear_layer(layer)
    else:
        shapes = layout.top_cell().shapes(layer)
        area = inside.dbox().to_itype(layout.dbu)
        for shape in list(shapes.each_overlapping(area)):
            shapes.erase(shape)
    layout.write(str(path))
    return path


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
# Antenna areas
# ----------------------------------------------------------------------------

def test_antenna_areas_by_hand(kit_template, tmp_path):
    r = kit_template.rules
    inv, dff = SIZES[INV], SIZES[DFF]

    def gate(device):
        return device.w * device.l * device.nf

    # Contacted end diffusion of a stack
    drain = r["Cnt_f"] + r["Cnt_a"] + r["Cnt_c"]

    inv_a = gate(inv["MN1"]) + gate(inv["MN2"]) + gate(inv["MP1"]) + gate(inv["MP2"])
    inv_y = inv["MN2"].w * inv["MN2"].nf * drain + inv["MP2"].w * inv["MP2"].nf * drain
    dff_d = gate(dff["MN4"]) + gate(dff["MP4"])

    text = lef.abstract(write(kit_template, tmp_path), INV, INV_CDL)
    assert figure(text, "A", "ANTENNAGATEAREA") == pytest.approx(inv_a, abs=5e-5)
    assert figure(text, "Y", "ANTENNADIFFAREA") == pytest.approx(inv_y, abs=5e-5)
    assert figure(text, "A", "ANTENNADIFFAREA") is None and figure(text, "Y", "ANTENNAGATEAREA") is None

    gds = generator(DFF).build(kit_template).write(tmp_path / f"{DFF}.gds")
    text = lef.abstract(gds, DFF, DFF_CDL)
    assert figure(text, "D", "ANTENNAGATEAREA") == pytest.approx(dff_d, abs=5e-5)
    assert figure(text, "D", "ANTENNADIFFAREA") is None


def test_antenna_statements_follow_the_kit(kit_template, tmp_path):
    text = lef.abstract(write(kit_template, tmp_path), INV, INV_CDL)
    assert pin_block(text, "A").startswith("    DIRECTION INPUT ;\n    USE SIGNAL ;\n    ANTENNAMODEL OXIDE1 ;\n"
                                           "      ANTENNAGATEAREA 0.4472 LAYER Metal1 ;\n    PORT\n")
    assert pin_block(text, "Y").startswith("    DIRECTION OUTPUT ;\n    USE SIGNAL ;\n"
                                           "    ANTENNADIFFAREA 0.5848 LAYER Metal1 ;\n    PORT\n")
    for pin in ("VDD", "VSS"):
        assert "ANTENNA" not in pin_block(text, pin)


def test_pin_on_gates_and_drains_gives_both(kit_template, tmp_path):
    # A contact under the output strap onto a poly arm of the second gate
    def tie(builder):
        builder.box("GatPoly", Box(0.81, 1.10, 1.26, 1.40))
        builder.box("Cont", Box(1.05, 1.17, 1.21, 1.33))
    text = lef.abstract(write(kit_template, tmp_path, tie), INV, INV_CDL)
    for pin in ("A", "Y"):
        assert figure(text, pin, "ANTENNAGATEAREA") == 0.4472
        assert figure(text, pin, "ANTENNADIFFAREA") == 0.5848
        block = pin_block(text, pin)
        assert block.index("ANTENNADIFFAREA") < block.index("ANTENNAMODEL OXIDE1") < block.index("ANTENNAGATEAREA")


def test_celem_output_carries_its_keeper_gates(kit_template, tmp_path):
    celem = SIZES["aplv_celem"]
    sense = sum(celem[name].w * celem[name].l * celem[name].nf for name in ("MN3", "MP3"))
    gds = generator("aplv_celem").build(kit_template).write(tmp_path / "aplv_celem.gds")
    text = lef.abstract(gds, "aplv_celem", ROOT / "cells" / "aplv_celem" / "aplv_celem.cdl")
    assert figure(text, "Y", "ANTENNAGATEAREA") == pytest.approx(sense, abs=5e-5)
    assert figure(text, "Y", "ANTENNADIFFAREA") > 0


def test_inout_signal_pins_give_what_they_reach(kit_template, tmp_path):
    text = lef.abstract(write(kit_template, tmp_path), INV, CASES / "lef_inout.cdl")
    assert (figure(text, "A", "ANTENNAGATEAREA"), figure(text, "A", "ANTENNADIFFAREA")) == (0.4472, None)
    assert (figure(text, "Y", "ANTENNAGATEAREA"), figure(text, "Y", "ANTENNADIFFAREA")) == (None, 0.5848)


def test_cells_without_signal_pins_give_no_antenna(kit_template, tmp_path):
    for name in ("aplv_tap", "aplv_fill_1"):
        gds = generator(name).build(kit_template).write(tmp_path / f"{name}.gds")
        assert "ANTENNA" not in lef.abstract(gds, name, ROOT / "cells" / name / f"{name}.cdl")


@pytest.mark.parametrize("gate, diffusion, lines", [
    (0.00006, 0.0, ["    ANTENNAMODEL OXIDE1 ;", "      ANTENNAGATEAREA 0.0001 LAYER Metal1 ;"]),
    (0.0, 0.00006, ["    ANTENNADIFFAREA 0.0001 LAYER Metal1 ;"]),
])
def test_least_area_written(gate, diffusion, lines):
    assert lef.antenna_lines(INV, "Z", "INOUT", gate, diffusion) == lines


@pytest.mark.parametrize("direction, gate, diffusion, message", [
    ("INPUT", 0.00004, 0.5, "input pin Z reaches no gate"),
    ("OUTPUT", 0.5, 0.00004, "output pin Z reaches no diffusion"),
    ("INOUT", 0.00004, 0.00004, "pin Z reaches neither"),
])
def test_area_that_rounds_to_zero_fails(direction, gate, diffusion, message):
    with pytest.raises(lef.LefError, match=message):
        lef.antenna_lines(INV, "Z", direction, gate, diffusion)


# ----------------------------------------------------------------------------
# Missing or garbled input
# ----------------------------------------------------------------------------

def test_missing_layout_fails(tmp_path):
    with pytest.raises(lef.LefError, match="missing"):
        lef.abstract(tmp_path / "none.gds", INV, INV_CDL)


def test_missing_schematic_fails(kit_template, tmp_path):
    with pytest.raises(lef.LefError, match="schematic .* is missing"):
        lef.abstract(write(kit_template, tmp_path), INV, tmp_path / "none.cdl")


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


def test_input_on_drains_fails(kit_template, tmp_path):
    with pytest.raises(lef.LefError, match="input pin Y reaches no gate"):
        lef.abstract(write(kit_template, tmp_path), INV, CASES / "lef_y_as_input.cdl")


def test_output_on_gates_fails(kit_template, tmp_path):
    with pytest.raises(lef.LefError, match="output pin A reaches no diffusion"):
        lef.abstract(write(kit_template, tmp_path), INV, CASES / "lef_a_as_output.cdl")


@pytest.mark.parametrize("layer, cdl, message", [
    ("GatPoly", INV_CDL, "input pin A reaches no gate"),
    ("Activ", INV_CDL, "input pin A reaches no gate"),
    ("Cont", INV_CDL, "input pin A reaches no gate"),
    ("GatPoly", CASES / "lef_inout.cdl", "pin A reaches neither"),
])
def test_layout_without_a_layer_fails(kit_template, tmp_path, layer, cdl, message):
    path = strip(write(kit_template, tmp_path), layer)
    with pytest.raises(lef.LefError, match=message):
        lef.abstract(path, INV, cdl)


def test_output_without_drain_contacts_fails(kit_template, tmp_path):
    path = strip(write(kit_template, tmp_path), "Cont", inside=Box(1.0, 0.3, 1.26, 2.64))
    with pytest.raises(lef.LefError, match="output pin Y reaches no diffusion"):
        lef.abstract(path, INV, INV_CDL)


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
