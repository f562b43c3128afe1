# ----------------------------------------------------------------------------
# test_ties.py    Latch-up tie distances on layouts drawn here
# ----------------------------------------------------------------------------

import math

import klayout.db as db
import pytest

from apsel import ties
from apsel.ties import TieError

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)


def draw(path, shapes, top="top"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for spec, box in shapes:
        cell.shapes(layout.layer(*spec)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def ptap(x, y):
    """A 1 um pSD-PWell tie with its lower left corner at x, y."""
    return [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.2, y - 0.2, x + 1.2, y + 1.2)),
            (CONT, (x + 0.3, y + 0.3, x + 0.46, y + 0.46))]


def ntie(x, y):
    """A 1 um nSD-NWell tie with its lower left corner at x, y."""
    return [(ACTIV, (x, y, x + 1, y + 1)), (CONT, (x + 0.3, y + 0.3, x + 0.46, y + 0.46))]


def nplus(x, y, width=1.0):
    return [(ACTIV, (x, y, x + width, y + 1))]


def pplus(x, y, width=1.0):
    return [(ACTIV, (x, y, x + width, y + 1)), (PSD, (x - 0.2, y - 0.2, x + width + 0.2, y + 1.2))]


def nwell(x1, x2, y1=-2.0, y2=7.0):
    return [(NWELL, (x1, y1, x2, y2))]


def lu(path, rule):
    layout, cell = ties.load(path)
    return ties.measure(layout, cell, rule)


# ----------------------------------------------------------------------------
# Hand figures
# ----------------------------------------------------------------------------

def test_lu_b_is_the_gap_to_the_nearest_edge_of_the_diffusion(tmp_path):
    # Tie right edge at x 1 and N+ from x 6 to 7, so the near edge is 5 um away
    path = draw(tmp_path / "b.gds", ptap(0, 0) + nplus(6, 0))
    found = lu(path, "LU.b")
    assert found.distance_um == pytest.approx(5.0, abs=1e-9)
    assert [(b.left, b.right) for b in found.far] == [(6.0, 7.0)]


def test_lu_a_is_the_gap_to_the_far_edge_of_the_diffusion(tmp_path):
    # Tie right edge at x 1 and P+ from x 6 to 7, so the far edge is 6 um away
    path = draw(tmp_path / "a.gds", nwell(-2, 9) + ntie(0, 0) + pplus(6, 0))
    found = lu(path, "LU.a")
    assert found.distance_um == pytest.approx(6.0, abs=1e-9)
    assert found.far[0].right == pytest.approx(7.0)


def test_lu_b_sizes_as_an_octagon(tmp_path):
    # Nearest corners 4 um across and 3 um up. An octagon gives (4 + 3) / sqrt 2
    # = 4.950, a circle 5.000 and a square 4.000.
    path = draw(tmp_path / "b.gds", ptap(0, 0) + nplus(5, 4))
    found = lu(path, "LU.b")
    assert found.distance_um == pytest.approx(7 / math.sqrt(2), abs=0.0101)


def test_lu_a_sizes_with_square_corners(tmp_path):
    # Far corner of the P+ 4 um across and 3 um up from the tie's corner
    path = draw(tmp_path / "a.gds", nwell(-2, 9) + ntie(0, 0) + pplus(4, 3))
    assert lu(path, "LU.a").distance_um == pytest.approx(4.0, abs=1e-9)


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("gap, expected", [(5.0, 5.0), (5.005, 5.005), (20.0, 20.0), (20.005, 20.005),
                                           (25.0, 25.0)])
def test_lu_b_moves_by_one_grid_step(tmp_path, gap, expected):
    path = draw(tmp_path / "b.gds", ptap(0, 0) + nplus(1 + gap, 0))
    assert lu(path, "LU.b").distance_um == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("far, expected", [(6.0, 6.0), (6.005, 6.005), (19.995, 19.995), (20.005, 20.005)])
def test_lu_a_moves_by_one_grid_step(tmp_path, far, expected):
    path = draw(tmp_path / "a.gds", nwell(-2, 25) + ntie(0, 0) + pplus(far, 0, width=1.0))
    assert lu(path, "LU.a").distance_um == pytest.approx(expected, abs=1e-9)


def test_abutted_tie_measures_zero(tmp_path):
    path = draw(tmp_path / "b.gds", ptap(0, 0) + nplus(1, 0))
    found = lu(path, "LU.b")
    assert found.distance_um == 0 and found.far == []


# ----------------------------------------------------------------------------
# Greatest of two
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("left, right", [(5.0, 8.0), (8.0, 5.0)])
def test_lu_b_reports_the_farther_diffusion(tmp_path, left, right):
    path = draw(tmp_path / "b.gds", ptap(10, 0) + nplus(10 - left - 1, 0) + nplus(11 + right, 0))
    found = lu(path, "LU.b")
    assert found.distance_um == pytest.approx(8.0, abs=1e-9)
    far_left = 10 - left - 1 if left > right else 11 + right
    assert [b.left for b in found.far] == [pytest.approx(far_left)]


@pytest.mark.parametrize("left, right", [(5.0, 8.0), (8.0, 5.0)])
def test_lu_a_reports_the_farther_diffusion(tmp_path, left, right):
    path = draw(tmp_path / "a.gds", nwell(-2, 25) + ntie(10, 0) + pplus(10 - left, 0) + pplus(10 + right, 0))
    found = lu(path, "LU.a")
    assert found.distance_um == pytest.approx(8.0, abs=1e-9)
    far_edge = 2.0 if left > right else 19.0
    assert len(found.far) == 1
    assert far_edge in (pytest.approx(found.far[0].left), pytest.approx(found.far[0].right))


# ----------------------------------------------------------------------------
# The deck's derivation
# ----------------------------------------------------------------------------

def test_lu_a_stays_inside_the_nwell(tmp_path):
    # The tie's NWell ends at x 3 and the P+ sits in another NWell
    shapes = nwell(-2, 3) + nwell(4, 9) + ntie(0, 0) + pplus(6, 0)
    with pytest.raises(TieError, match="inside its own NWell"):
        lu(draw(tmp_path / "a.gds", shapes), "LU.a")


def test_lu_b_crosses_an_nwell(tmp_path):
    # ptap is sized freely, so an NWell between tie and N+ changes nothing
    shapes = ptap(0, 0) + nplus(6, 0) + [(NWELL, (2, -5, 4, -1))]
    assert lu(draw(tmp_path / "b.gds", shapes), "LU.b").distance_um == pytest.approx(5.0, abs=1e-9)


def test_nwell_activ_without_contact_or_psd_hole_is_no_tie(tmp_path):
    shapes = nwell(-2, 9) + nplus(0, 0) + pplus(6, 0)
    with pytest.raises(TieError, match="no nSD-NWell tie"):
        lu(draw(tmp_path / "a.gds", shapes), "LU.a")


def test_nwell_activ_in_a_psd_hole_is_a_tie(tmp_path):
    # The deck's soft tie is N+ Activ in a hole of pSD without a contact
    ring = [(PSD, (-1, -1, 8, -0.3)), (PSD, (-1, 1.3, 8, 2)), (PSD, (-1, -1, -0.3, 2)), (PSD, (1.3, -1, 8, 2))]
    shapes = nwell(-2, 9) + nplus(0, 0) + ring + [(ACTIV, (6, 0, 7, 1))]
    assert lu(draw(tmp_path / "a.gds", shapes), "LU.a").distance_um == pytest.approx(6.0, abs=1e-9)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_missing_layout_fails(tmp_path):
    with pytest.raises(TieError, match="missing"):
        ties.load(tmp_path / "none.gds")


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "bad.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbled" * 8)
    with pytest.raises(TieError, match="can't read"):
        ties.load(path)


@pytest.mark.parametrize("rule, shapes, message", [
    ("LU.b", nplus(6, 0), "no pSD-PWell tie"),
    ("LU.b", ptap(0, 0), "no N\\+ Activ"),
    ("LU.a", nwell(-2, 9) + pplus(6, 0), "no nSD-NWell tie"),
    ("LU.a", nwell(-2, 9) + ntie(0, 0), "no P\\+ Activ"),
])
def test_missing_tie_or_diffusion_fails(tmp_path, rule, shapes, message):
    with pytest.raises(TieError, match=message):
        lu(draw(tmp_path / "x.gds", shapes), rule)


def test_unknown_rule_fails(tmp_path):
    with pytest.raises(TieError, match="unknown rule"):
        lu(draw(tmp_path / "b.gds", ptap(0, 0) + nplus(6, 0)), "LU.z")


def test_exempted_device_layers_are_refused(tmp_path):
    shapes = ptap(0, 0) + nplus(6, 0) + [((99, 31), (5, 0, 8, 1))]
    with pytest.raises(TieError, match="Recog.diode"):
        lu(draw(tmp_path / "b.gds", shapes), "LU.b")


def test_two_top_cells_need_a_name(tmp_path):
    path = tmp_path / "two.gds"
    layout = db.Layout()
    for name in ("one", "two"):
        layout.create_cell(name).shapes(layout.layer(1, 0)).insert(db.Box(0, 0, 100, 100))
    layout.write(str(path))
    with pytest.raises(TieError, match="2 top cells"):
        ties.load(path)
    with pytest.raises(TieError, match="no cell three"):
        ties.load(path, "three")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_command_line_prints_both_rules(tmp_path, capsys):
    # N+ and ptap below y 3, NWell above with its tie and P+
    shapes = ptap(0, 0) + nplus(4, 0) + nwell(-2, 12, 3, 8) + ntie(0, 4) + pplus(9, 4)
    path = draw(tmp_path / "block.gds", shapes, top="apsel_demo")
    assert ties.main(["--gds", str(path)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert "ties.top = apsel_demo" in out
    assert "ties.lu_a_um = 9.000" in out
    assert "ties.lu_b_um = 3.000" in out
    # The portion left just below 9 um is the strip at the P+ far edge, x 10
    assert any(line.startswith("ties.lu_a_far = (9.995,4;10,5)") for line in out)


def test_command_line_fails_on_a_missing_layout(tmp_path, capsys):
    assert ties.main(["--gds", str(tmp_path / "none.gds")]) == 1
    assert "missing" in capsys.readouterr().err
