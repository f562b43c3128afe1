# ----------------------------------------------------------------------------
# test_chain.py    Slot lengths, rows and bad input of the chain engine
# ----------------------------------------------------------------------------

import klayout.db as db
import pytest

from apsel import chain
from apsel.cell import CellBuilder
from apsel.chain import Chains, ChainError, Gate, slot
from apsel.layers import index


@pytest.fixture
def builder(kit_template):
    return CellBuilder("probe", 10, kit_template)


def lengths(chains):
    return [round(b - a, 3) for a, b in chains.spans]


# ----------------------------------------------------------------------------
# Slot specifications
# ----------------------------------------------------------------------------

def test_parse_kinds():
    assert chain.parse("") == ("none",)
    assert chain.parse("c:VSS") == ("run", chain.End("VSS", True))
    assert chain.parse("u:nmid") == ("run", chain.End("nmid", False))
    assert chain.parse("c:a|u:b") == ("break", chain.End("a", True), chain.End("b", False))
    assert chain.parse("|c:b") == ("break", None, chain.End("b", True))


@pytest.mark.parametrize("text", ["x:VSS", "c:", "VSS", "c:a|q:b"])
def test_garbled_slot_fails(text):
    with pytest.raises(ChainError):
        chain.parse(text)


def test_slot_count_must_match(builder):
    with pytest.raises(ChainError, match="2 columns need 3 slots"):
        Chains(builder, [slot("c:VSS", "c:VDD")] * 2, [Gate("A", "A")] * 2, 0.3)


@pytest.mark.parametrize("wn", [0.14, 0.69])
def test_width_past_the_band_fails(builder, wn):
    # The nMOS band of the template is 0.68 wide; Act.a is 0.15
    with pytest.raises(ChainError, match="outside the band"):
        Chains(builder, [slot("c:VSS"), slot("c:Y")], [Gate("A", None, wn=wn)], 0.3)


# ----------------------------------------------------------------------------
# Lengths
# ----------------------------------------------------------------------------

def test_contacted_and_uncontacted_lengths(builder, kit_rules):
    r = kit_rules
    gates = [Gate("A", "A"), Gate("B", "B")]
    chains = Chains(builder, [slot("c:VSS", "c:VDD"), slot("u:m", "u:m"), slot("c:Y", "c:Y")], gates, 0.3)
    # Ends: Cnt.c past the contact, Cnt.f to the gate; middle: Gat.b
    end = round(r["Cnt_c"] + r["Cnt_a"] + r["Cnt_f"], 3)
    assert lengths(chains) == [end, r["Gat_b"], end]


def test_a_narrow_gate_steps_the_contact_away(builder, kit_rules):
    # Beside a 0.15 gate the contacted diffusion is 0.30 tall, so its wide
    # part keeps Gat.d from the gate and the contact Cnt.c inside that.
    r = kit_rules
    gates = [Gate("A", "A", wn=0.15, wp=0.15), Gate("B", "B")]
    chains = Chains(builder, [slot("c:VSS", "c:VDD"), slot("c:m", "c:m"), slot("c:Y", "c:Y")], gates, 0.3)
    stepped = round(r["Gat_d"] + r["Cnt_c"] + r["Cnt_a"] + r["Cnt_f"], 3)
    assert lengths(chains)[1] == stepped
    assert stepped > round(2 * r["Cnt_f"] + r["Cnt_a"], 3)


def test_break_holds_both_ends_and_act_b(builder, kit_rules):
    r = kit_rules
    gates = [Gate("A", "A"), Gate("B", "B")]
    chains = Chains(builder, [slot("c:VSS", "c:VDD"), slot("c:y|c:VSS", "c:y|u:z"), slot("c:Y", "c:Y")], gates, 0.3)
    contacted = r["Cnt_c"] + r["Cnt_a"] + r["Cnt_f"]
    n = contacted + r["Act_b"] + contacted
    p = contacted + r["Act_b"] + r["Act_c"]
    assert lengths(chains)[1] == round(max(n, p), 3)


def test_space_only_lengthens(builder):
    gates = [Gate("A", "A")]
    short = Chains(builder, [slot("c:VSS", "c:VDD", 0.1), slot("c:Y", "c:Y")], gates, 0.3)
    long = Chains(builder, [slot("c:VSS", "c:VDD", 0.6), slot("c:Y", "c:Y")], gates, 0.3)
    assert lengths(short)[0] == 0.34
    assert lengths(long)[0] == 0.6


def test_rows_keep_the_contact_rules(builder, kit_rules, kit_template):
    r, t = kit_rules, kit_template
    chains = Chains(builder, [slot("c:VSS", "c:VDD"), slot("c:Y", "c:Y")], [Gate("A", "A")], 0.3)
    rows = chains.rows
    assert rows["t1"] - r["Cnt_a"] / 2 >= t.n_band[0] + chain.N_MAX + r["Cnt_e"] - 1e-9
    assert rows["t3"] + r["Cnt_a"] / 2 <= t.p_band[1] - chain.P_MAX - r["Cnt_e"] + 1e-9
    # Metal1 wires on neighbouring rows keep M1.b
    for low, high in (("t1", "t2"), ("t2", "t3")):
        assert rows[high] - rows[low] - r["M1_a"] >= r["M1_b"] - 1e-9


def test_missing_strap_fails(builder):
    chains = Chains(builder, [slot("c:VSS", "c:VDD"), slot("c:Y", "c:Y")], [Gate("A", "A")], 0.3)
    chains.draw()
    assert chains.strap("Y", "n").left < chains.strap("Y", "n").right
    with pytest.raises(ChainError, match="no contacted p diffusion of Q"):
        chains.strap("Q", "p")


def test_bent_wire_fails(builder):
    with pytest.raises(ChainError, match="not straight"):
        chain.wire(builder, [(0, 0), (1, 1)])


def test_unequal_gates_size_and_draw_alike(builder, kit_rules):
    # Between a 0.40 and a 0.35 gate the diffusion is 0.40 tall, so it steps
    # beside the narrower gate; sizing and drawing must agree on that.
    r = kit_rules
    gates = [Gate("A", "A", wn=0.40), Gate("B", "B", wn=0.35)]
    chains = Chains(builder, [slot("c:VSS", "c:VDD"), slot("c:m", "c:m"), slot("c:Y", "c:Y")], gates, 0.3)
    assert lengths(chains)[1] == round(r["Cnt_f"] + r["Cnt_a"] + r["Gat_d"] + r["Cnt_c"], 3)
    chains.draw()
    strap = chains.strap("m", "n")
    assert strap.left >= chains.x_gate[0] + 0.065 + r["Cnt_f"] - r["M1_c1"] - 1e-9


# ----------------------------------------------------------------------------
# Gates of two lengths, and a side with no gate
# ----------------------------------------------------------------------------

def poly(builder):
    builder.finish()
    return db.Region(builder.top.shapes(index(builder.layout, "GatPoly")))


@pytest.mark.parametrize("ln, lp", [(0.13, 0.36), (0.80, 0.13)])
def test_column_of_two_lengths_takes_the_longer(builder, ln, lp):
    gates = [Gate("A", "A", ln, lp=lp)]
    chains = Chains(builder, [slot("c:VSS", "c:VDD"), slot("c:Y", "c:Y")], gates, 0.3)
    assert round(chains.spans[1][0] - chains.spans[0][1], 3) == max(ln, lp)
    chains.draw()
    widths = sorted({round(e.length() * 0.001, 3) for p in poly(builder).each() for e in p.each_edge()
                     if e.dy() == 0 and e.length() < 1000})
    # Each network's gate is drawn at its own length
    assert ln in widths and lp in widths


def test_diffusion_is_carried_past_an_empty_side(builder):
    gates = [Gate("A", "A"), Gate(None, "B"), Gate("C", "C")]
    slots = [slot("c:VSS", "c:VDD"), slot("c:X", "u:m"), slot("u:X", "u:k"), slot("c:Y", "c:Y")]
    chains = Chains(builder, slots, gates, 0.3)
    chains.draw()
    builder.finish()
    active = db.Region(builder.top.shapes(index(builder.layout, "Activ"))).merged()
    n_pieces = [p for p in active.each() if p.bbox().top * 0.001 < 1.2]
    assert len(n_pieces) == 1


@pytest.mark.parametrize("east, west, problem", [
    ("c:X", "u:Z", "X and Z meet"),
    ("u:X", "u:X", "has no contact"),
])
def test_bad_diffusion_past_an_empty_side_fails(builder, east, west, problem):
    gates = [Gate("A", "A"), Gate(None, "B"), Gate("C", "C")]
    slots = [slot("c:VSS", "c:VDD"), slot(east, "u:m"), slot(west, "u:k"), slot("c:Y", "c:Y")]
    chains = Chains(builder, slots, gates, 0.3)
    with pytest.raises(ChainError, match=problem):
        chains.draw()


# ----------------------------------------------------------------------------
# Gate edges on the grid
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("x, length, left, right", [
    (1.33, 0.13, 1.265, 1.395),      # even steps, centred
    (1.33, 0.195, 1.23, 1.425),      # odd steps, half a step west
    (1.33, 0.74, 0.96, 1.70),        # even steps, centred, long
    (1.3325, 0.20, 1.23, 1.43),      # centre off the grid
])
def test_gate_edges_sit_on_the_grid(x, length, left, right):
    found = chain.across(x, length)
    assert found == (pytest.approx(left, abs=1e-9), pytest.approx(right, abs=1e-9))
    for edge in found:
        assert abs(edge / chain.GRID - round(edge / chain.GRID)) < 1e-6
    assert abs((found[0] + found[1]) / 2 - x) <= chain.GRID / 2 + 1e-9
