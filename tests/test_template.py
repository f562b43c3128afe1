# ----------------------------------------------------------------------------
# test_template.py    Template values against the kit's rules
# ----------------------------------------------------------------------------

import json

import pytest

from apsel import template as tpl


def changed(rules, **values):
    copy = dict(rules)
    copy.update(values)
    return copy


# ----------------------------------------------------------------------------
# Values from the kit, worked by hand
# ----------------------------------------------------------------------------

def test_kit_values(kit_template):
    t = kit_template
    # rail: under M1.e_w 0.30 on a 0.02 step, and 0.42 - 0.08 - 0.14 = 0.20 >= M1.b
    assert t.rail_width == 0.28
    # nMOS from 0.14 + 0.18 + 0.05 - 0.07 = 0.30; pMOS to 2.94 - 0.30 = 2.64
    # gap 0.62 (NW.c + NW.d); room 2.34 - 0.62 = 1.72 = 0.68 + 1.04
    assert t.n_band == (0.30, 0.98)
    assert t.p_band == (1.60, 2.64)
    assert t.nwell_y == 1.29 and t.psd_y == 1.29
    # Well tie 0.03 + 0.31 = 0.34 below the top; NWell past the pMOS by NW.c
    assert t.nwell_top == 2.95
    # Substrate tie implant from half of pSD.b, 0.155, up to 0.16 on the grid
    assert t.sub_tie == (0.19, 0.49) and t.sub_tie_psd == (0.16, 0.52)
    assert t.well_tie == (2.30, 2.60)
    assert t.tap_width == 1.44
    # 2 x 20 less the substrate tie's 1.44 - 2 x (0.16 + 0.03) = 1.06
    assert t.tap_pitch == 38.94


def test_values_hold_their_rules(kit_template):
    t, r = kit_template, kit_template.rules
    assert r["M1_a"] <= t.rail_width < r["M1_e_w"]
    assert round(tpl.M1_PITCH - t.rail_width / 2 - r["M1_a"] / 2, 3) >= r["M1_b"]
    assert t.n_band[0] >= r["pSD_j"]
    assert round(t.nwell_y - t.n_band[1], 3) >= r["NW_d"]
    assert round(t.p_band[0] - t.nwell_y, 3) >= r["NW_c"]
    assert round(t.psd_y - t.n_band[1], 3) >= r["pSD_j"]
    assert round(t.p_band[0] - t.psd_y, 3) >= r["pSD_i"]
    assert round(t.psd_top - t.p_band[1], 3) >= r["pSD_i"]
    assert round(t.nwell_top - t.well_tie[1], 3) >= r["NW_e"]
    assert round(2 * t.sub_tie[0], 3) >= r["Act_b"]
    assert round(2 * (t.height - t.well_tie[1]), 3) >= r["Act_b"]
    assert round(t.sub_tie_psd[1] - t.sub_tie[1], 3) >= r["pSD_c1"]
    assert round(t.sub_tie[0] - t.sub_tie_psd[0], 3) >= r["pSD_c1"]
    # Flipped rows: the two implants stay pSD.b apart at any offset
    assert round(2 * t.sub_tie_psd[0], 3) >= r["pSD_b"]
    assert round(t.sub_tie_psd[1] - t.sub_tie_psd[0], 3) >= r["pSD_a"]
    assert round(2 * t.sub_tie_inset, 3) >= r["pSD_b"]
    assert round(t.p_width / t.n_width, 2) >= tpl.P_TO_N


def test_tracks(kit_template):
    assert kit_template.m1_tracks() == [0.0, 0.42, 0.84, 1.26, 1.68, 2.1, 2.52, 2.94]
    assert kit_template.m2_track(1) == 0.72


# ----------------------------------------------------------------------------
# Just past each limit
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("wide, rail", [(0.281, 0.28), (0.28, 0.26)])
def test_rail_under_wide_metal(kit_rules, wide, rail):
    assert tpl.derive(changed(kit_rules, M1_e_w=wide)).rail_width == rail


@pytest.mark.parametrize("space, rail", [(0.20, 0.28), (0.201, 0.26)])
def test_rail_clears_first_track(kit_rules, space, rail):
    assert tpl.derive(changed(kit_rules, M1_b=space)).rail_width == rail


def test_rail_below_minimum_width_fails(kit_rules):
    with pytest.raises(tpl.TemplateError, match="rail width"):
        tpl.derive(changed(kit_rules, M1_a=0.30))


@pytest.mark.parametrize("space, bottom", [(0.30, 0.30), (0.301, 0.31)])
def test_nmos_edge_from_psd_j(kit_rules, space, bottom):
    assert tpl.derive(changed(kit_rules, pSD_j=space, pSD_i=0.30)).n_band[0] == bottom


@pytest.mark.parametrize("space, bottom", [(0.18, 0.30), (0.20, 0.32)])
def test_nmos_edge_from_the_drain_strap(kit_rules, space, bottom):
    # 0.14 + M1.b + 0.05 - 0.07 passes pSD.j once M1.b passes 0.18
    assert tpl.derive(changed(kit_rules, M1_b=space)).n_band[0] == bottom


@pytest.mark.parametrize("values, gap", [
    ({}, 0.62),
    ({"NW_d": 0.32}, 0.63),
    ({"pSD_i": 0.34}, 0.64),
    ({"Cnt_e": 0.24}, 0.64),
])
def test_gap_takes_the_greatest_rule(kit_rules, values, gap):
    t = tpl.derive(changed(kit_rules, **values))
    assert round(t.p_band[0] - t.n_band[1], 3) == gap


@pytest.mark.parametrize("values, edge, below", [
    ({"NW_d": 0.31}, 1.29, 0.31),
    ({"NW_d": 0.32}, 1.30, 0.31),
    ({"NW_c": 0.32}, 1.29, 0.32),
])
def test_nwell_edge(kit_rules, values, edge, below):
    t = tpl.derive(changed(kit_rules, **values))
    assert t.nwell_y == edge
    assert round(t.p_band[0] - t.nwell_y, 3) == below


@pytest.mark.parametrize("enclosure, problem", [(2.5, "no room"), (1.5, "can't hold a contact")])
def test_no_room_fails(kit_rules, enclosure, problem):
    with pytest.raises(tpl.TemplateError, match=problem):
        tpl.derive(changed(kit_rules, NW_c=enclosure))


@pytest.mark.parametrize("rule, space, edge", [("pSD_d", 0.32, 1.30), ("pSD_c", 0.31, 1.29), ("pSD_c", 0.32, 1.28)])
def test_psd_edge_inside_its_range(kit_rules, rule, space, edge):
    # nMOS top 0.98, pMOS bottom 1.60, NWell edge 1.29
    assert tpl.psd_edge(changed(kit_rules, **{rule: space}), 0.98, 1.60, 1.29) == edge


@pytest.mark.parametrize("rule, space", [("pSD_d", 0.33), ("pSD_c", 0.33)])
def test_psd_edge_out_of_range_fails(kit_rules, rule, space):
    rules = changed(kit_rules, **{rule: space})
    with pytest.raises(tpl.TemplateError, match="no pSD edge"):
        tpl.psd_edge(rules, 0.98, 1.60, 1.29)


@pytest.mark.parametrize("enclosure, fails", [(1.01, False), (1.02, True)])
def test_well_tie_inside_nwell(kit_rules, enclosure, fails):
    rules = changed(kit_rules, NW_e=enclosure)
    if fails:
        with pytest.raises(tpl.TemplateError, match="NW.e"):
            tpl.derive(rules)
    else:
        assert tpl.derive(rules).nwell_y == 1.29


@pytest.mark.parametrize("lu_a, lu_b, pitch", [(10, 20, 19.36), (20, 10, 18.94), (20, 20, 38.94)])
def test_tap_pitch_takes_the_lesser(kit_rules, lu_a, lu_b, pitch):
    assert tpl.derive(changed(kit_rules, LU_a=lu_a, LU_b=lu_b)).tap_pitch == pitch


# ----------------------------------------------------------------------------
# Missing or garbled input
# ----------------------------------------------------------------------------

def test_unknown_kit_fails():
    with pytest.raises(tpl.TemplateError, match="nokit"):
        tpl.rules_path("nokit")


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(tpl.TemplateError, match="PDK_ROOT"):
        tpl.rules_path()


def test_missing_rule_file_fails(tmp_path):
    with pytest.raises(tpl.TemplateError, match="missing"):
        tpl.rules_path(pdk_root=str(tmp_path))


@pytest.mark.parametrize("text, problem", [
    ("{ not json", "not JSON"),
    ('{"rules": {}}', "no drc_rules"),
    ('{"drc_rules": {"grid": 0.005}}', "lacks"),
])
def test_garbled_rule_file_fails(tmp_path, text, problem):
    path = tmp_path / "rules.json"
    path.write_text(text)
    with pytest.raises(tpl.TemplateError, match=problem):
        tpl.load_rules(path)


@pytest.mark.parametrize("value", ["0.18", -0.18, 0, None, True])
def test_bad_rule_value_fails(tmp_path, kit_rules, value):
    rules = changed(kit_rules, M1_b=value)
    path = tmp_path / "rules.json"
    path.write_text(json.dumps({"drc_rules": rules}))
    with pytest.raises(tpl.TemplateError, match="M1_b"):
        tpl.load_rules(path)
