# ----------------------------------------------------------------------------
# test_spacing.py    Drain-diffusion spacing of sensitive node pairs
# ----------------------------------------------------------------------------

import math

import klayout.db as db
import pytest

from apsel.layers import LAYERS
from apsel.studies import spacing

GAP = 0.5                           # um, between the facing drains of a and b
ROWS = 1.2                          # um, from the top of the nMOS row to the bottom of the pMOS row

SCHEMATIC = """\
.SUBCKT pair a b ga gb sb VDD VSS
MN1 a ga VSS VSS sg13_lv_nmos m=1 w=400n l=130n ng=1
MP1 a ga VDD VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
{second}
.ENDS
"""
SECOND = {
    "n": "MN2 b gb sb VSS sg13_lv_nmos m=1 w=400n l=130n ng=1",
    "p": "MP2 b gb sb VDD sg13_lv_pmos m=1 w=600n l=130n ng=1",
}


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def box(cell, name, left, bottom, right, top):
    cell.shapes(cell.layout().layer(*LAYERS[name])).insert(db.DBox(left, bottom, right, top))


def label(cell, text, x, y):
    cell.shapes(cell.layout().layer(*LAYERS["Metal1.text"])).insert(db.DText(text, x, y))


def contact(cell, x, y, net=None):
    """A contact centred at x, y with its Metal1 cover, labelled net."""
    box(cell, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box(cell, "Metal1", x - 0.13, y - 0.13, x + 0.13, y + 0.13)
    if net:
        label(cell, net, x, y)


def device(cell, x, bottom, width, source, gate, drain, flip=False):
    """One MOS of L 0.13 um on Activ from x to x + 1.0, its drain on the right, or the left if flip."""
    box(cell, "Activ", x, bottom, x + 1.0, bottom + width)
    box(cell, "GatPoly", x + 0.435, bottom - 0.18, x + 0.565, bottom + width + 0.18)
    box(cell, "GatPoly", x + 0.3, bottom + width + 0.18, x + 0.7, bottom + width + 0.48)
    contact(cell, x + 0.5, bottom + width + 0.33, gate)
    left, right = (drain, source) if flip else (source, drain)
    contact(cell, x + 0.18, bottom + width / 2, left)
    contact(cell, x + 0.82, bottom + width / 2, right)


def draw(path, kind="n"):
    """An inverter onto a, nMOS below pMOS, and one more device of kind n or p with its drain b facing a."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("pair")
    box(cell, "NWell", -0.4, 1.2, 3.4, 2.8)
    box(cell, "pSD", -0.3, 1.3, 3.3, 2.7)
    p_bottom = 0.4 + ROWS

    # inverter: one poly, the drains joined in Metal1
    box(cell, "Activ", 0, 0, 1.0, 0.4)
    box(cell, "Activ", 0, p_bottom, 1.0, p_bottom + 0.6)
    box(cell, "GatPoly", 0.435, -0.18, 0.565, p_bottom + 0.78)
    box(cell, "GatPoly", 0.3, 0.75, 0.7, 1.05)
    contact(cell, 0.5, 0.9, "ga")
    contact(cell, 0.18, 0.2, "VSS")
    contact(cell, 0.18, p_bottom + 0.3, "VDD")
    contact(cell, 0.82, 0.2, "a")
    contact(cell, 0.82, p_bottom + 0.3)
    box(cell, "Metal1", 0.69, 0.07, 0.95, p_bottom + 0.43)

    # second device, drain b on its left, GAP from the inverter's drain
    if kind == "n":
        device(cell, 1.0 + GAP, 0, 0.4, "sb", "gb", "b", flip=True)
    else:
        device(cell, 1.0 + GAP, p_bottom, 0.6, "sb", "gb", "b", flip=True)
    layout.write(str(path))
    return path


def target(tmp_path, kind="n", pairs=(("a", "b"),), schematic=None):
    gds = draw(tmp_path / "pair.gds", kind)
    cdl = tmp_path / "pair.cdl"
    cdl.write_text(schematic if schematic is not None else SCHEMATIC.format(second=SECOND[kind]))
    return spacing.Target("pair", gds, cdl, pairs)


def polygon(left, bottom, right, top):
    return db.Polygon(db.Box(left, bottom, right, top))


# ----------------------------------------------------------------------------
# Distance
# ----------------------------------------------------------------------------

def test_a_drawn_pair_at_its_hand_figure(tmp_path):
    found, = spacing.measure(target(tmp_path))
    assert found.pair == ("a", "b")
    assert found.distance == pytest.approx(GAP, abs=1e-6)
    (x1, y1), (x2, y2) = found.points
    assert (x1, x2) == pytest.approx((1.0, 1.0 + GAP), abs=1e-6)
    assert 0 <= y1 <= 0.4 and y1 == pytest.approx(y2, abs=1e-6)


@pytest.mark.parametrize("kind", ["n", "p"])
def test_the_nearer_of_two_pieces_sets_the_distance(tmp_path, kind):
    # b faces the nMOS drain of a, then the pMOS drain; the other piece is
    # hypot(GAP, ROWS) away, more than twice as far
    found, = spacing.measure(target(tmp_path, kind))
    assert found.distance == pytest.approx(GAP, abs=1e-6)
    y = found.points[0][1]
    assert (y <= 0.4) if kind == "n" else (y >= 0.4 + ROWS)


@pytest.mark.parametrize("order", [0, 1])
def test_least_in_either_order(order):
    near, far = polygon(0, 0, 100, 100), polygon(0, 1000, 100, 1100)
    other = polygon(400, 0, 500, 100)
    pieces = [near, far] if order == 0 else [far, near]
    distance, one, two = spacing.least(pieces, [other])
    assert distance == 300
    assert one[0] == 100 and two[0] == 400 and 0 <= one[1] <= 100
    assert spacing.least([other], pieces)[0] == 300


def test_least_corner_to_corner_is_euclidean():
    distance, one, two = spacing.least([polygon(0, 0, 100, 100)], [polygon(400, 500, 600, 700)])
    assert distance == pytest.approx(500)
    assert one == (100, 100) and two == (400, 500)


@pytest.mark.parametrize("other", [polygon(100, 0, 200, 100), polygon(50, 50, 200, 200), polygon(20, 20, 80, 80)])
def test_touching_or_overlapping_diffusions_are_at_zero(other):
    assert spacing.least([polygon(0, 0, 100, 100)], [other])[0] == 0


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

def test_a_gate_only_net_fails(tmp_path):
    with pytest.raises(spacing.SpacingError, match="ga of pair has no drain diffusion"):
        spacing.measure(target(tmp_path, pairs=(("a", "ga"),)))


def test_a_net_missing_from_the_schematic_fails(tmp_path):
    with pytest.raises(spacing.SpacingError, match="no net m7"):
        spacing.measure(target(tmp_path, pairs=(("a", "m7"),)))


def test_a_missing_layout_fails(tmp_path):
    chosen = target(tmp_path)
    with pytest.raises(spacing.SpacingError, match="is missing"):
        spacing.measure(spacing.Target("pair", tmp_path / "none.gds", chosen.schematic, chosen.pairs))


def test_a_garbled_layout_fails(tmp_path):
    chosen = target(tmp_path)
    chosen.gds.write_text("not a layout\n")
    with pytest.raises(spacing.SpacingError, match="can't read the layout"):
        spacing.measure(chosen)


def test_a_missing_cell_fails(tmp_path):
    chosen = target(tmp_path)
    with pytest.raises(spacing.SpacingError, match="has no cell other"):
        spacing.measure(spacing.Target("other", chosen.gds, chosen.schematic, chosen.pairs))


def test_a_missing_schematic_fails(tmp_path):
    chosen = target(tmp_path)
    with pytest.raises(spacing.SpacingError, match="schematic .* is missing"):
        spacing.measure(spacing.Target("pair", chosen.gds, tmp_path / "none.cdl", chosen.pairs))


@pytest.mark.parametrize("text, message", [
    (SCHEMATIC.format(second=SECOND["n"].replace("w=400n", "w=800n")), "does not match its schematic"),
    (SCHEMATIC.format(second=SECOND["n"].replace("MN2 b gb", "MN2 b ga")), "does not match its schematic"),
    (SCHEMATIC.format(second=SECOND["n"].replace("MN2 b", "MN2 sb")), "does not match its schematic"),
    (SCHEMATIC.format(second="R1 b sb 1k\n" + SECOND["n"]), "other than MOS devices: R1"),
    (SCHEMATIC.format(second=SECOND["n"]).replace("pair", "other"), "no subcircuit pair"),
])
def test_a_schematic_that_does_not_fit_fails(tmp_path, text, message):
    with pytest.raises(spacing.SpacingError, match=message):
        spacing.measure(target(tmp_path, schematic=text))


def test_a_label_that_the_comparison_overrules_fails(tmp_path):
    # gate and source of MN2 swapped: the same circuit, other names
    text = SCHEMATIC.format(second=SECOND["n"].replace("MN2 b gb sb", "MN2 b sb gb"))
    with pytest.raises(spacing.SpacingError, match="labelled sb"):
        spacing.measure(target(tmp_path, pairs=(("a", "gb"),), schematic=text))


def test_a_layer_the_extraction_does_not_read_fails(tmp_path):
    chosen = target(tmp_path)
    layout = db.Layout()
    layout.read(str(chosen.gds))
    layout.cell("pair").shapes(layout.layer(7, 0)).insert(db.Box(0, 0, 1000, 400))
    layout.write(str(chosen.gds))
    with pytest.raises(spacing.SpacingError, match="layer 7/0"):
        spacing.measure(chosen)


def test_a_thick_oxide_gate_is_not_the_schematic_device(tmp_path):
    chosen = target(tmp_path)
    layout = db.Layout()
    layout.read(str(chosen.gds))
    layout.cell("pair").shapes(layout.layer(*spacing.THICK_OXIDE)).insert(db.Box(1300, -400, 2700, 800))
    layout.write(str(chosen.gds))
    with pytest.raises(spacing.SpacingError, match="does not match its schematic"):
        spacing.measure(chosen)


def test_a_wrong_kit_or_no_kit_root_fails(tmp_path, monkeypatch):
    with pytest.raises(spacing.SpacingError, match="nokit"):
        spacing.kit_target(str(tmp_path), kit="nokit")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spacing.SpacingError, match="PDK_ROOT"):
        spacing.kit_target()


def test_the_command_fails_on_a_missing_layout(tmp_path, capsys):
    assert spacing.main(["--gds", str(tmp_path / "none.gds")]) == 1
    assert "apsel.studies.spacing: the layout" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Real cells
# ----------------------------------------------------------------------------

def test_the_flip_flop_and_the_kit_cell(capsys):
    found = spacing.measure(spacing.FLIPFLOP) + spacing.measure(spacing.kit_target())
    assert [(item.cell, item.pair) for item in found] == [
        ("aplv_dffpg", ("m1", "gd")), ("aplv_dffpg", ("m1", "gdp")), ("aplv_dffpg", ("m1", "m2")),
        ("aplv_dffpg", ("s1", "s2")),
        ("sg13g2_dfrbp_1", ("net6", "net4")), ("sg13g2_dfrbp_1", ("net5", "net2"))]
    for item in found:
        (x1, y1), (x2, y2) = item.points
        assert math.isfinite(item.distance) and item.distance >= 0
        assert math.hypot(x2 - x1, y2 - y1) == pytest.approx(item.distance, abs=1e-6)

    # From the kit's Activ: net6's pMOS diffusion starts at x = 2.190 um,
    # net4's ends at 1.960 um, over a common span of y
    kit = {item.pair: item.distance for item in found if item.cell == "sg13g2_dfrbp_1"}
    assert kit[("net6", "net4")] == pytest.approx(0.230, abs=1e-6)

    assert spacing.main([]) == 0
    table = capsys.readouterr().out.splitlines()
    assert len(table) == 1 + len(found)
