# ----------------------------------------------------------------------------
# test_sizing.py    Pass-transistor length search of aplv_dffpg
# ----------------------------------------------------------------------------

import math
from concurrent.futures import ThreadPoolExecutor
from types import SimpleNamespace

import pytest

from apsel.characterise import corners
from apsel.sizes import SIZES
from apsel.studies import rejection, sizing
from conftest import CASES, ROOT

NETLIST = ROOT / "build" / "extracted" / "aplv_dffpg.spice"
PAIR = CASES / "sizing_pass_pair.spice"
TARGETS = {"tt": 359e-12, "ss": 485e-12}
SPAN = sizing.GRID + sizing.XTOL        # a rounded root lies at most this far above the root


def stub(curves, calls=None):
    """rejection(corner, length) from a curve of length per corner, each call listed."""
    def rejection_width(corner, length):
        if calls is not None:
            calls.append((corner, length))
        found = curves[corner](length)
        return found if isinstance(found, sizing.Measurement) else sizing.Measurement(found, False, 1)
    return rejection_width


def rising(corner, root):
    """A rejection that reaches the guarded target of corner at root um."""
    guarded = sizing.GUARD * TARGETS[corner]
    return lambda length: guarded * math.sqrt(length / root)


def flat(seconds):
    return lambda length: seconds


def guarded(curves, corner, length):
    return curves[corner](length) - sizing.GUARD * TARGETS[corner]


# ----------------------------------------------------------------------------
# Rounding
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("length, rounded", [
    (0.8001, 0.805), (0.8, 0.8), (0.8049999, 0.805), (0.13, 0.13), (0.1300001, 0.135), (0.7 + 1e-12, 0.7),
])
def test_lengths_round_up_to_the_grid(length, rounded):
    assert sizing.round_up(length) == rounded


@pytest.mark.parametrize("length", [0.0, -0.2, math.nan, math.inf])
def test_a_length_that_cannot_be_rounded_fails(length):
    with pytest.raises(sizing.SizingError, match="can't be rounded"):
        sizing.round_up(length)


# ----------------------------------------------------------------------------
# Search on stubs
# ----------------------------------------------------------------------------

def test_a_range_that_never_reaches_fails():
    calls = []
    with pytest.raises(sizing.SizingError, match="brackets no root"):
        sizing.size("nmos", stub({"ss": flat(480e-12), "tt": flat(400e-12)}, calls), TARGETS)
    assert calls == [("ss", length) for length in sizing.SCAN]


def test_a_root_past_the_range_fails():
    with pytest.raises(sizing.SizingError, match="brackets no root"):
        sizing.size("pmos", stub({"ss": rising("ss", 4.01), "tt": flat(1e-9)}), TARGETS)


def test_a_crossing_at_the_first_point_needs_no_brentq(monkeypatch):
    def no_brentq(*args, **kwargs):
        raise AssertionError("brentq was called")

    monkeypatch.setattr(sizing.optimize, "brentq", no_brentq)
    calls = []
    found = sizing.size("nmos", stub({"ss": flat(620e-12), "tt": flat(400e-12)}, calls), TARGETS)
    assert (found.length, found.first, found.lesser) == (0.13, 0.13, False)
    assert calls == [("ss", 0.13), ("tt", 0.13)]
    assert [(point.corner, point.length) for point in found.points] == calls
    assert found.margins == pytest.approx({"tt": 41e-12, "ss": 135e-12})


def test_brentq_refines_a_known_root(monkeypatch):
    brackets = []
    brentq = sizing.optimize.brentq

    def spy(function, low, high, **options):
        brackets.append((low, high, options["xtol"]))
        return brentq(function, low, high, **options)

    monkeypatch.setattr(sizing.optimize, "brentq", spy)
    root = 0.6123
    found = sizing.size("pmos", stub({"ss": rising("ss", root), "tt": flat(1e-9)}), TARGETS)
    assert brackets == [(0.5, 0.7, sizing.XTOL)]
    assert sizing.XTOL <= sizing.GRID
    assert found.length == 0.615 and found.first == 0.615
    assert root <= found.length < root + SPAN
    assert not found.lesser
    assert found.margins["ss"] >= (sizing.GUARD - 1) * TARGETS["ss"]


@pytest.mark.parametrize("root", [0.2001, 0.4999, 1.2345, 3.9])
def test_the_rounded_length_reaches_and_sits_within_a_grid_step(root):
    curves = {"ss": rising("ss", root), "tt": flat(1e-9)}
    found = sizing.size("nmos", stub(curves), TARGETS)
    assert root <= found.length < root + SPAN
    assert guarded(curves, "ss", found.length) >= 0
    assert round(found.length / sizing.GRID, 9) == round(found.length / sizing.GRID)


@pytest.mark.parametrize("tt, lesser", [(360e-12, False), (358e-12, True)])
def test_the_tt_check_takes_the_margin_without_its_guard_band(tt, lesser):
    # 1 ps either side of the tt target at the length found at ss
    calls = []
    rejection_width = stub({"ss": flat(620e-12), "tt": flat(tt)}, calls)
    if lesser:
        with pytest.raises(sizing.SizingError, match="brackets no root"):
            sizing.size("nmos", rejection_width, TARGETS)
        assert ("tt", sizing.SCAN[-1]) in calls
    else:
        found = sizing.size("nmos", rejection_width, TARGETS)
        assert (found.length, found.lesser) == (0.13, False)
        assert found.margins["tt"] == pytest.approx(1e-12)


def test_a_failed_tt_check_runs_the_lesser_margin_search():
    curves = {"ss": rising("ss", 0.2), "tt": rising("tt", 0.9)}
    found = sizing.size("nmos", stub(curves), TARGETS)
    assert 0.2 <= found.first < 0.2 + SPAN
    assert found.lesser
    assert 0.9 <= found.length < 0.9 + SPAN
    for corner in ("tt", "ss"):
        assert guarded(curves, corner, found.length) >= 0
        assert found.margins[corner] == pytest.approx(curves[corner](found.length) - TARGETS[corner])


def least_of(tt, ss):
    curves = {"tt": flat(sizing.GUARD * TARGETS["tt"] + tt), "ss": flat(sizing.GUARD * TARGETS["ss"] + ss)}
    return sizing.Search("nmos", stub(curves), TARGETS).least(0.5)


@pytest.mark.parametrize("tt, ss", [(10e-12, 30e-12), (30e-12, 10e-12), (-5e-12, 2e-12), (2e-12, -5e-12)])
def test_the_lesser_guarded_margin_is_taken_in_either_order(tt, ss):
    assert least_of(tt, ss) == pytest.approx(min(tt, ss))


def test_the_lesser_margin_search_follows_tt_when_tt_is_lesser():
    curves = {"ss": flat(620e-12), "tt": rising("tt", 0.8)}
    found = sizing.size("nmos", stub(curves), TARGETS)
    assert found.lesser and 0.8 <= found.length < 0.8 + SPAN
    assert found.margins["tt"] < found.margins["ss"]


def test_the_lesser_margin_search_follows_ss_when_ss_is_lesser():
    # ss reaches at 0.13 um, dips below its target from 0.15 um and reaches
    # again at 0.6 um, past the tt root of 0.3 um.
    dip = rising("ss", 0.6)
    curves = {"ss": lambda length: 620e-12 if length < 0.15 else dip(length), "tt": rising("tt", 0.3)}
    found = sizing.size("pmos", stub(curves), TARGETS)
    assert found.first == 0.13 and found.lesser
    assert 0.6 <= found.length < 0.6 + SPAN
    assert guarded(curves, "tt", found.length) > guarded(curves, "ss", found.length) >= 0


def test_a_5_ns_bound_counts_as_reaching():
    bound = sizing.Measurement(sizing.BOUND, True, 1)
    steps = {corner: (lambda length: bound if length >= 0.3 else 300e-12) for corner in ("tt", "ss")}
    found = sizing.size("pmos", stub(steps), TARGETS)
    assert 0.3 <= found.length < 0.3 + SPAN
    assert found.bounds == {"tt": True, "ss": True}
    assert found.margins["ss"] == pytest.approx(sizing.BOUND - TARGETS["ss"])


@pytest.mark.parametrize("target, fails", [(4.76e-9, False), (4.77e-9, True)])
def test_a_target_must_sit_below_the_bound_with_its_guard_band(target, fails):
    targets = {"tt": 359e-12, "ss": target}
    curves = {"ss": lambda length: sizing.Measurement(sizing.BOUND, True, 1), "tt": flat(1e-9)}
    if fails:
        with pytest.raises(sizing.SizingError, match="bound"):
            sizing.size("nmos", stub(curves), targets)
    else:
        assert sizing.size("nmos", stub(curves), targets).length == 0.13


@pytest.mark.parametrize("targets, message", [
    ({"tt": math.nan, "ss": 485e-12}, "not a positive time"),
    ({"tt": 359e-12, "ss": math.inf}, "not a positive time"),
    ({"tt": 0.0, "ss": 485e-12}, "not a positive time"),
    ({"tt": 359e-12, "ss": -485e-12}, "not a positive time"),
    ({"tt": "359p", "ss": 485e-12}, "not a positive time"),
    ({"tt": 359e-12}, "no target at ss"),
])
def test_a_bad_target_fails(targets, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.size("nmos", stub({"ss": flat(620e-12), "tt": flat(400e-12)}), targets)


@pytest.mark.parametrize("seconds", [math.nan, math.inf, 0.0, -1e-12])
def test_a_bad_rejection_width_fails(seconds):
    with pytest.raises(sizing.SizingError, match="a rejection width of"):
        sizing.size("nmos", stub({"ss": flat(seconds), "tt": flat(400e-12)}), TARGETS)


def test_an_unknown_device_fails():
    with pytest.raises(sizing.SizingError, match="no pass device"):
        sizing.size("MN7", stub({"ss": flat(620e-12), "tt": flat(400e-12)}), TARGETS)


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def test_the_pass_pair_is_found_by_its_nets():
    found = sizing.pass_devices(PAIR.read_text())
    assert (found["nmos"].name, found["nmos"].model, found["nmos"].length) == ("X1", "sg13_lv_nmos", 0.13)
    assert (found["pmos"].name, found["pmos"].model, found["pmos"].length) == ("X5", "sg13_lv_pmos", 0.13)
    assert len(found["pmos"].lines) == 2


def test_only_the_pass_lengths_change(tmp_path):
    out = sizing.with_lengths(PAIR, tmp_path / "copy.spice", nmos=0.26, pmos=0.5)
    before, after = PAIR.read_text().splitlines(), out.read_text().splitlines()
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    assert len(before) == len(after)
    assert changed == [
        ("X1 dl c1 gd VSS sg13_lv_nmos ad=0.16p pd=1.2u as=0.32p ps=2.4u w=0.4u l=0.13u pre_layout=0",
         "X1 dl c1 gd VSS sg13_lv_nmos ad=0.16p pd=1.2u as=0.32p ps=2.4u w=0.4u l=0.26u pre_layout=0"),
        ("+ l=0.13u pre_layout=0", "+ l=0.5u pre_layout=0"),
    ]
    found = sizing.pass_devices(out.read_text())
    assert (found["nmos"].length, found["pmos"].length) == (0.26, 0.5)


def test_the_extracted_netlist_takes_new_lengths(tmp_path):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; run 'make extracted' first")
    found = sizing.pass_devices(NETLIST.read_text())
    drawn = SIZES["aplv_dffpg"]
    assert (found["nmos"].length, found["pmos"].length) == pytest.approx((drawn["MN7"].l, drawn["MP7"].l))
    out = sizing.with_lengths(NETLIST, tmp_path / "copy.spice", pmos=0.815)
    changed = [new for old, new in zip(NETLIST.read_text().splitlines(), out.read_text().splitlines()) if old != new]
    assert len(changed) == 1 and " c1 " in changed[0] and "l=0.815u" in changed[0]
    assert sizing.pass_devices(out.read_text())["pmos"].length == pytest.approx(0.815)


SECOND_NMOS = "X99 gd c1 dl VSS sg13_lv_nmos w=0.4u l=0.13u\n.ends"


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("aplv_dffpg", "aplv_other"), "no subcircuit aplv_dffpg"),
    (lambda text: text.replace(".ends", ""), "no .ends"),
    (lambda text: text.replace(" dl ", " dx "), "no net dl"),
    (lambda text: text.replace(" c1 gd", " m1 gd").replace(" c1 dl", " m1 dl"), "0 nmos pass devices"),
    (lambda text: text.replace("X5 gd c1 dl", "X5 gd m1 dl"), "0 pmos pass devices"),
    (lambda text: text.replace(".ends", SECOND_NMOS), r"2 nmos pass devices \(X1, X99\)"),
    (lambda text: text.replace("gd VSS sg13_lv_nmos", "gd VSS sg13_hv_nmos"), "is a sg13_hv_nmos"),
    (lambda text: text.replace("w=0.4u l=0.13u pre", "w=0.4u l=0.13q pre", 1), "not a number"),
    (lambda text: text.replace("+ l=0.13u", "+"), "0 l= parameters"),
])
def test_a_bad_netlist_fails(tmp_path, edit, message):
    bad = tmp_path / "bad.spice"
    bad.write_text(edit(PAIR.read_text()))
    with pytest.raises(sizing.SizingError, match=message):
        sizing.with_lengths(bad, tmp_path / "copy.spice", nmos=0.26)


def test_a_missing_or_garbled_netlist_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="missing"):
        sizing.with_lengths(tmp_path / "none.spice", tmp_path / "copy.spice", nmos=0.26)
    (tmp_path / "garbled.spice").write_bytes(b"\x00\x13 .subck aplv_dffpg\n*\n")
    with pytest.raises(sizing.SizingError, match="no subcircuit"):
        sizing.with_lengths(tmp_path / "garbled.spice", tmp_path / "copy.spice", nmos=0.26)


@pytest.mark.parametrize("length", [0.125, 4.005, math.nan])
def test_a_length_outside_the_range_fails(tmp_path, length):
    with pytest.raises(sizing.SizingError, match="outside"):
        sizing.with_lengths(PAIR, tmp_path / "copy.spice", pmos=length)


def test_the_copy_never_overwrites_its_source(tmp_path):
    source = tmp_path / "pair.spice"
    source.write_text(PAIR.read_text())
    with pytest.raises(sizing.SizingError, match="overwrite"):
        sizing.with_lengths(source, tmp_path / "." / "pair.spice", nmos=0.26)


# ----------------------------------------------------------------------------
# Simulation side and command line, rejection bench replaced
# ----------------------------------------------------------------------------

def fake_width(calls, seconds):
    def width(netlist, corner, stored, folder):
        found = sizing.pass_devices(open(netlist).read())
        calls.append((corner.name, stored, found["nmos"].length, found["pmos"].length))
        return SimpleNamespace(seconds=seconds[corner.name], bound=False, upset=None, runs=3)
    return width


@pytest.mark.parametrize("device, stored", [("nmos", 0), ("pmos", 1)])
def test_each_device_runs_its_own_stored_value(tmp_path, monkeypatch, device, stored):
    calls = []
    monkeypatch.setattr(rejection, "width", fake_width(calls, {"tt": 400e-12, "ss": 600e-12}), raising=False)
    rejection_width = sizing.simulation(PAIR, device, corners.load(), tmp_path)
    found = rejection_width("ss", 0.7)
    assert (found.seconds, found.bound, found.runs) == (600e-12, False, 3)
    lengths = {"nmos": 0.7, "pmos": 0.13} if device == "nmos" else {"nmos": 0.13, "pmos": 0.7}
    assert calls == [("ss", stored, lengths["nmos"], lengths["pmos"])]


def test_the_command_prints_every_point_and_the_result(tmp_path, monkeypatch, capsys):
    calls = []
    monkeypatch.setattr(rejection, "width", fake_width(calls, {"tt": 400e-12, "ss": 600e-12}), raising=False)
    code = sizing.main(["--target", "tt=359p", "ss=485p", "--device", "both", "--netlist", str(PAIR),
                        "--work", str(tmp_path)])
    lines = capsys.readouterr().out.splitlines()
    assert code == 0
    assert [call[:2] for call in calls] == [("ss", 0), ("tt", 0), ("ss", 1), ("tt", 1)]
    assert lines[0].startswith("nmos m1=0 ss L=0.13 um: rejects 600.0 ps, 3 runs")
    assert "nmos m1=0: L = 0.130 um (ss search, tt check passed; ss alone 0.130 um)" in lines
    assert "pmos m1=1: margin tt +41.0 ps, ss +115.0 ps" in lines


def test_a_negative_margin_at_the_rounded_length_fails_the_command(tmp_path, monkeypatch, capsys):
    def short(device, rejection_width, targets, show=None):
        return sizing.Sizing(device, 0.615, 0.615, False, {"tt": 2e-12, "ss": -1e-12}, {"tt": False, "ss": False},
                             targets)

    monkeypatch.setattr(sizing, "size", short)
    code = sizing.main(["--target", "tt=359p", "ss=485p", "--device", "pmos", "--netlist", str(PAIR),
                        "--work", str(tmp_path)])
    assert code == 1
    assert "pmos has a negative margin at ss" in capsys.readouterr().err


@pytest.mark.parametrize("targets", [["tt=359p"], ["tt=359p", "ss=485p", "ff=300p"], ["tt=359p", "tt=360p", "ss=485p"],
                                     ["tt=0", "ss=485p"]])
def test_the_command_refuses_bad_targets(tmp_path, targets, capsys):
    assert sizing.main(["--target", *targets, "--netlist", str(PAIR), "--work", str(tmp_path)]) == 1
    assert "apsel.studies.sizing:" in capsys.readouterr().err


def test_the_command_refuses_a_target_that_is_not_a_time(tmp_path):
    with pytest.raises(SystemExit):
        sizing.main(["--target", "tt=fast", "ss=485p", "--netlist", str(PAIR), "--work", str(tmp_path)])


# ----------------------------------------------------------------------------
# Pairing of devices and stored values on the extracted netlist
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def doubled(tmp_path_factory):
    """Rejection at tt of each stored value, with both pass devices at 0.13 um and each in turn at 0.26 um."""
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; run 'make extracted' first")
    folder = tmp_path_factory.mktemp("doubled")
    corner = corners.load()["tt"]
    copies = {device: sizing.with_lengths(NETLIST, folder / (device or "base") / "aplv_dffpg.spice",
                                          **{"nmos": 0.13, "pmos": 0.13, **({device: 0.26} if device else {})})
              for device in (None, "nmos", "pmos")}
    cases = [(device, stored) for device in copies for stored in (0, 1)]

    def rejected(case):
        device, stored = case
        return rejection.width(copies[device], corner, stored, folder / (device or "base") / f"m1_{stored}").seconds

    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(zip(cases, pool.map(rejected, cases)))


# The nMOS at 0.26 um lowers the rejection of a stored 0, because its
# threshold is lower there than at 0.13 um, so moves compare by size.
@pytest.mark.parametrize("device", [
    "nmos",
    pytest.param("pmos", marks=pytest.mark.xfail(
        strict=True, raises=AssertionError,
        reason="listed miss todo:case:pass_pair_pairing: the stored 1 is filtered by the second pass pair "
               "and its long sensing nMOS, so MP7 moves it by less than 20 ps")),
])
def test_doubling_a_length_moves_its_own_stored_value(doubled, device):
    own = sizing.STORED[device]
    moves = {stored: doubled[device, stored] - doubled[None, stored] for stored in (0, 1)}
    shown = f"{device} at 0.26 um moves m1=0 by {moves[0] * 1e12:+.0f} ps and m1=1 by {moves[1] * 1e12:+.0f} ps"
    assert abs(moves[own]) >= 20e-12, shown
    assert abs(moves[own]) >= 3 * abs(moves[1 - own]), shown
