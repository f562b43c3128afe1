# ----------------------------------------------------------------------------
# test_pcells.py    Stack and contact geometry of the PCells
# ----------------------------------------------------------------------------

import pytest

from apsel import pcells


# ----------------------------------------------------------------------------
# Contacts
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("width, count", [(0.30, 1), (0.635, 1), (0.64, 2), (0.68, 2), (0.98, 3), (1.04, 3)])
def test_contact_count(kit_rules, width, count):
    # One contact needs 0.07 + 0.16 + 0.07; each more adds 0.16 + 0.18
    assert len(pcells.contact_column(kit_rules, 0.0, width, 0.0)) == count


def test_too_narrow_for_a_contact_fails(kit_rules):
    with pytest.raises(ValueError, match="no contact"):
        pcells.contact_column(kit_rules, 0.0, 0.295, 0.0)


@pytest.mark.parametrize("width", [0.64, 0.68, 0.98, 1.04, 1.37])
def test_contacts_keep_their_rules(kit_rules, width):
    r = kit_rules
    column = pcells.contact_column(r, 0.3, 0.3 + width, 0.0)
    assert column[0].bottom >= round(0.3 + r["Cnt_c"], 4)
    assert column[-1].top <= round(0.3 + width - r["Cnt_c"], 4)
    for low, high in zip(column, column[1:]):
        assert round(high.bottom - low.top, 4) >= r["Cnt_b"]
    for box in column:
        assert abs(box.bottom / r["grid"] - round(box.bottom / r["grid"])) < 1e-6


# ----------------------------------------------------------------------------
# Stacks
# ----------------------------------------------------------------------------

def test_stacked_pair(kit_rules):
    geometry = pcells.stack(kit_rules, 0.68, [0.13, 0.13], [True, False, True])
    # 0.07 + 0.16 + 0.11, gate, 0.18 shared, gate, 0.11 + 0.16 + 0.07
    assert geometry.diffusions == ((0.0, 0.34), (0.47, 0.65), (0.78, 1.12))
    assert geometry.activ.right == 1.12
    assert [(g.left, g.right) for g in geometry.gates] == [(0.34, 0.47), (0.65, 0.78)]
    assert geometry.gates[0].bottom == -0.18 and geometry.gates[0].top == 0.86
    assert geometry.contacts[1] == () and geometry.straps[1] is None


def test_uncontacted_end_keeps_act_c(kit_rules):
    geometry = pcells.stack(kit_rules, 0.5, [0.13], [False, True])
    assert geometry.diffusions[0] == (0.0, kit_rules["Act_c"])


@pytest.mark.parametrize("flags", ["", "12", "1a"])
def test_garbled_flags_fail(flags):
    with pytest.raises(ValueError, match="0 and 1"):
        pcells.parse_flags(flags)


def test_flag_count_must_match(kit_rules):
    with pytest.raises(ValueError, match="diffusion flags"):
        pcells.stack(kit_rules, 0.5, [0.13, 0.13], [True, True])


@pytest.mark.parametrize("lengths", ["", "0.13,x", "0.13,-0.2"])
def test_garbled_lengths_fail(lengths):
    with pytest.raises(ValueError, match="gate lengths"):
        pcells.parse_lengths(lengths)
