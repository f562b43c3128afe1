# ----------------------------------------------------------------------------
# test_guard.py    Guard-margin bench of aplv_dffpg
# ----------------------------------------------------------------------------

import pytest

from apsel.studies import guard, rejection, setwidth

PS = 1e-12


def target(width_ps):
    return setwidth.Target(width_ps * PS, "case", [], [])


def width(stored, seconds_ps, upset_ps=None):
    upset = None if upset_ps is None else upset_ps * PS
    return rejection.Width("tt", stored, seconds_ps * PS, upset, 1)


# ----------------------------------------------------------------------------
# Figure
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("zero, one, least", [(316, 312, 1), (312, 316, 0)])
def test_the_lesser_rejection_sets_the_margin(zero, one, least):
    found = guard.margin(target(363.4), [width(0, zero, zero + 2), width(1, one, one + 2)])
    assert found.least.stored == least
    assert found.seconds == pytest.approx((312 - 363.4) * PS)


def test_order_of_the_widths_does_not_matter():
    forward = guard.margin(target(300), [width(0, 320, 322), width(1, 310, 312)])
    backward = guard.margin(target(300), [width(1, 310, 312), width(0, 320, 322)])
    assert forward.seconds == backward.seconds == pytest.approx(10 * PS)


@pytest.mark.parametrize("rejected, sign", [(364, 1), (363, -1)])
def test_a_width_just_either_side_of_the_target(rejected, sign):
    found = guard.margin(target(363.5), [width(0, rejected, rejected + 2), width(1, 400, 402)])
    assert found.seconds * sign > 0


def test_the_bound_gives_a_margin_from_five_ns():
    found = guard.margin(target(500), [width(0, 5000), width(1, 5000)])
    assert found.least.bound
    assert found.seconds == pytest.approx(4500 * PS)


@pytest.mark.parametrize("widths", [
    [width(0, 300, 302)],
    [width(0, 300, 302), width(0, 310, 312)],
    [width(1, 300, 302), width(1, 310, 312), width(0, 1, 3)],
])
def test_both_stored_values_are_needed(widths):
    with pytest.raises(guard.GuardError, match="not of 0 and 1"):
        guard.margin(target(300), widths)


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), -1.0])
def test_a_garbled_width_fails(bad):
    with pytest.raises(guard.GuardError, match="can't be judged"):
        guard.margin(setwidth.Target(bad, "case", [], []), [width(0, 300, 302), width(1, 310, 312)])
    with pytest.raises(guard.GuardError, match="can't be judged"):
        guard.margin(target(300), [rejection.Width("tt", 0, bad, None, 1), width(1, 310, 312)])


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def test_a_missing_logic_netlist_fails(tmp_path):
    cell = tmp_path / "aplv_dffpg.spice"
    cell.write_text("* cell\n")
    (tmp_path / "aplv_inv_s1.spice").write_text("* inverter\n")
    with pytest.raises(guard.GuardError, match="aplv_celem is missing"):
        guard.netlists(cell, tmp_path)


@pytest.mark.parametrize("drop, message", [
    ("--header", "no model header"),
    ("--netlist", "no netlist"),
    ("--vdd", "no supply"),
    ("--corner", "no corner"),
])
def test_the_command_fails_without_an_input(tmp_path, monkeypatch, capsys, drop, message):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    given = {"--header": str(header), "--netlist": str(netlist), "--vdd": "1.2", "--corner": "tt"}
    del given[drop]
    argv = [word for pair in given.items() for word in pair] + ["--work", str(tmp_path / "work")]
    assert guard.main(argv) == 1
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("vdd", ["x", "0", "-1.2", "nan"])
def test_a_garbled_supply_fails(tmp_path, capsys, vdd):
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    argv = ["--header", str(header), "--netlist", str(netlist), "--vdd", vdd, "--corner", "tt",
            "--work", str(tmp_path / "work")]
    assert guard.main(argv) == 1
    assert "supply" in capsys.readouterr().err
