# ----------------------------------------------------------------------------
# test_cells.py    Generated layouts keep to the template
# ----------------------------------------------------------------------------

import klayout.db as db
import pytest

from apsel import cdl
from apsel.cell import generator
from apsel.layers import LAYERS
from apsel.pcells import Box
from conftest import ROOT

CELLS = ["aplv_inv_s1", "aplv_tap", "aplv_fill_1", "aplv_celem", "aplv_dffpg"]


@pytest.fixture(scope="module", params=CELLS)
def built(request, kit_template):
    builder = generator(request.param).build(kit_template)
    builder.finish()
    return request.param, builder


def region(cell, name):
    number, datatype = LAYERS[name]
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(number, datatype))).merged()


def test_one_flat_cell(built):
    name, builder = built
    assert [c.name for c in builder.layout.each_cell()] == [name]


def test_only_library_layers(built):
    _, builder = built
    known = set(LAYERS.values())
    for layer in builder.layout.layer_indexes():
        info = builder.layout.get_info(layer)
        if not builder.top.shapes(layer).is_empty():
            assert (info.layer, info.datatype) in known


def test_nothing_past_the_outline_but_rails_and_nwell(built, kit_template):
    name, builder = built
    t = kit_template
    outline = db.DBox(0, 0, builder.width, t.height).to_itype(builder.layout.dbu)
    for layer in LAYERS:
        if layer.endswith(".text"):
            continue
        outside = region(builder.top, layer) - db.Region(outline)
        if layer == "NWell" and t.nwell_top > t.height:
            assert outside.bbox().to_dtype(0.001) == db.DBox(0, t.height, builder.width, t.nwell_top)
        elif layer in ("Metal1", "Metal1.pin"):
            half = t.rail_width / 2
            rails = db.Region(db.DBox(0, -half, builder.width, 0).to_itype(0.001))
            rails += db.Region(db.DBox(0, t.height, builder.width, t.height + half).to_itype(0.001))
            assert (outside - rails).is_empty()
        else:
            assert outside.is_empty(), f"{name}: {layer} past the outline"


def test_width_in_whole_sites(built, kit_template):
    _, builder = built
    sites = builder.width / kit_template.site
    assert abs(sites - round(sites)) < 1e-9


def test_every_port_is_labelled(built):
    name, builder = built
    ports = cdl.subcircuits(ROOT / "cells" / name / f"{name}.cdl")[name]["ports"]
    number, datatype = LAYERS["Metal1.text"]
    labels = {s.text.string for s in builder.top.shapes(builder.layout.layer(number, datatype)).each() if s.is_text()}
    assert set(ports) <= labels


def test_gates_of_the_inverter_line_up(kit_template):
    builder = generator("aplv_inv_s1").build(kit_template)
    builder.finish()
    gates = region(builder.top, "GatPoly") & region(builder.top, "Activ")
    # Two gates in each network, 0.13 long, as wide as the bands
    assert gates.count() == 4
    widths = sorted(round(p.bbox().height() * 0.001, 3) for p in gates.each())
    assert widths == [0.68, 0.68, 1.04, 1.04]
    assert {round(p.bbox().width() * 0.001, 3) for p in gates.each()} == {0.13}


def test_signal_pins_reach_both_track_grids(built, kit_template):
    name, builder = built
    t = kit_template
    pins = region(builder.top, "Metal1.pin")
    number, datatype = LAYERS["Metal1.text"]
    ports = cdl.subcircuits(ROOT / "cells" / name / f"{name}.cdl")[name]["ports"]
    for shape in builder.top.shapes(builder.layout.layer(number, datatype)).each():
        # Probe labels are text only; rails are judged apart
        if shape.text.string in ("VDD", "VSS") or shape.text.string not in ports:
            continue
        at = shape.text.trans * db.Point(0, 0)
        box = [p for p in pins.each() if p.inside(at)][0].bbox().to_dtype(0.001)
        xs = [t.m2_track(k) for k in range(int(builder.width / t.site))]
        ys = t.m1_tracks()
        assert any(box.left <= x <= box.right for x in xs), f"{name}/{shape.text.string} misses every Metal2 track"
        assert any(box.bottom <= y <= box.top for y in ys), f"{name}/{shape.text.string} misses every Metal1 track"


def test_side_margins(built, kit_template):
    # Half of each spacing rule on either side, so any two cells abut
    name, builder = built
    t = kit_template
    half = t.rail_width / 2
    rails = db.Region(db.DBox(0, -half, builder.width, half).to_itype(0.001))
    rails += db.Region(db.DBox(0, t.height - half, builder.width, t.height + half).to_itype(0.001))
    for layer, margin in (("Activ", t.edge_activ), ("GatPoly", t.edge_poly), ("Metal1", t.edge_metal)):
        shapes = region(builder.top, layer) - rails
        box = shapes.bbox().to_dtype(0.001)
        assert box.left >= margin - 1e-9 and box.right <= builder.width - margin + 1e-9, f"{name}: {layer} too near a side"


PROBED = {
    "aplv_celem": {"Y", "yk"},
    "aplv_dffpg": {"m1", "m2", "dl", "gd", "c1", "c1b", "gdb", "gdp", "s1", "s2", "ckn", "ckp"},
}


@pytest.mark.parametrize("name", sorted(PROBED))
def test_probed_nets_are_labelled(kit_template, name):
    # Benches strike and probe these nets by name
    builder = generator(name).build(kit_template)
    builder.finish()
    number, datatype = LAYERS["Metal1.text"]
    labels = {s.text.string for s in builder.top.shapes(builder.layout.layer(number, datatype)).each() if s.is_text()}
    assert PROBED[name] <= labels


@pytest.mark.parametrize("offset", range(0, 7))
def test_taps_in_flipped_rows_meet_at_any_offset(kit_template, offset):
    # A tap between fillers, and the same row flipped above and shifted
    t = kit_template
    dbu = 0.001
    pieces = []
    for name in ("aplv_fill_1", "aplv_tap"):
        builder = generator(name).build(t)
        builder.finish()
        pieces.append((region(builder.top, "pSD"), builder.width))
    (fill, site), (tap, _) = pieces
    row = [(fill, x * site) for x in range(-8, 0)] + [(tap, 0.0)]
    row += [(fill, t.tap_width + x * site) for x in range(8)]
    implant = db.Region()
    for shapes, x in row:
        implant += shapes.transformed(db.Trans(db.Vector(round(x / dbu), 0)))
        up = db.Trans(db.Trans.M0, db.Vector(round((x + offset * site) / dbu), round(2 * t.height / dbu)))
        implant += shapes.transformed(up)
    implant.merge()
    window = db.DBox(-site, 0, t.tap_width + site, 2 * t.height).to_itype(dbu)
    narrow = [e for e in implant.width_check(round(t.rules["pSD_a"] / dbu)).each() if window.contains(e.first.p1)]
    close = [e for e in implant.space_check(round(t.rules["pSD_b"] / dbu)).each() if window.contains(e.first.p1)]
    assert narrow == [] and close == []


def via1_landings(builder, template, net):
    """Points on a Metal2 track where a Via1 pad on net's pin keeps M1.b."""
    t, r = template, template.rules
    dbu = builder.layout.dbu
    metal = region(builder.top, "Metal1")
    pins = region(builder.top, "Metal1.pin")
    number, datatype = LAYERS["Metal1.text"]
    own = db.Region()
    for shape in builder.top.shapes(builder.layout.layer(number, datatype)).each():
        if shape.is_text() and shape.text.string == net:
            at = shape.text.trans * db.Point(0, 0)
            own += metal.interacting(pins.interacting(db.Region(db.Box(at, at).enlarged(1, 1))))
    other = metal - own
    # Via1 pads of the kit's technology LEF, both ways round
    pads = [(0.145, 0.105), (0.105, 0.145)]
    heights = set(t.m1_tracks()[1:-1]) | {round(p.bbox().center().y * dbu, 3) for p in pins.interacting(own).each()}
    found = []
    for k in range(round(builder.width / t.site)):
        x = t.m2_track(k)
        for y in sorted(heights):
            centre = db.DBox(x - 0.001, y - 0.001, x + 0.001, y + 0.001).to_itype(dbu)
            if own.interacting(db.Region(centre)).is_empty():
                continue
            for half_x, half_y in pads:
                pad = db.DBox(x - half_x, y - half_y, x + half_x, y + half_y)
                if pad.left < t.edge_metal or pad.right > builder.width - t.edge_metal:
                    continue
                pad = db.Region(pad.to_itype(dbu))
                if (pad & other).is_empty() and pad.separation_check(other, round(r["M1_b"] / dbu)).is_empty():
                    found.append((x, y))
    return found


def test_every_signal_pin_takes_a_via1(built, kit_template):
    # The router reaches Metal1 pins from Metal2 tracks only
    name, builder = built
    ports = cdl.subcircuits(ROOT / "cells" / name / f"{name}.cdl")[name]["ports"]
    for net in (p for p in ports if p not in ("VDD", "VSS")):
        assert via1_landings(builder, kit_template, net), f"{name}/{net} has no Via1 landing"


@pytest.mark.parametrize("left, right, lands", [(0.435, 1.005, True), (0.44, 1.005, False), (0.435, 1.0, False)])
def test_via1_landing_keeps_m1b_on_both_sides(kit_template, left, right, lands):
    # A 0.21 um pad on the track at 0.72 clears M1.b (0.18) only at 0.435 and 1.005
    builder = generator("aplv_fill_1").build(kit_template)
    builder.width = 1.44
    builder.pin("A", Box(0.64, 0.76, 0.80, 1.40))
    builder.box("Metal1", Box(0.20, 0.50, left, 2.00))
    builder.box("Metal1", Box(right, 0.50, 1.24, 2.00))
    builder.finish()
    assert bool(via1_landings(builder, kit_template, "A")) == lands
