# ----------------------------------------------------------------------------
# test_rejection.py    Guard-gate rejection bench of aplv_dffpg
# ----------------------------------------------------------------------------

import re
import subprocess
import time as timer
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from apsel.characterise import corners, spice
from apsel.characterise.spice import Job, number
from apsel.studies import rejection
from apsel.studies.rejection import EDGE, OPENS, REJECTED, UPSET
from conftest import ROOT

NETLIST = ROOT / "build" / "extracted" / "aplv_dffpg.spice"
VDD = 1.2
PORTS = ["CLK", "D", "Q", "VDD", "VSS"]
TT = corners.Corner("tt", "tt", VDD, 25.0)

SMALL = """* probe
.subckt aplv_dffpg CLK D Q VDD VSS
X0 c1 m1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
X1 c1 m1 VDD VDD sg13_lv_pmos
+ w=0.6u l=0.13u
Cw0 m1 VSS 1e-16
.ends
"""


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def transients(text):
    """(width, stop) of every case of a deck, in order."""
    widths = [float(width) for width in re.findall(r"^alterparam width=(\S+)$", text, re.M)]
    stops = [float(line.split()[2]) for line in text.splitlines() if line.startswith("tran ")]
    return list(zip(widths, stops, strict=True))


@pytest.mark.parametrize("stored, rail, data", [(1, "vss", "vd d 0 0"), (0, "vdd", "vd d 0 {vdd}")])
def test_deck_has_the_switch_to_the_far_rail(stored, rail, data):
    text = rejection.deck("* header", PORTS, stored, [100e-12, 2e-9])
    assert f"bswitch xdut.m1 {rail} i=v(xdut.m1,{rail})*v(closed)*0.01" in text
    assert "bswitch xdut.m1 " + ("vdd" if stored else "vss") not in text
    assert data in text
    assert "vclosed closed 0 pwl(0 0 3e-09 0 3.005e-09 1 {3e-09+width} 1 {3.005e-09+width} 0)" in text
    assert "xdut clk d q vdd vss aplv_dffpg" in text
    assert ("alterparam width=1e-10\nreset\ntran 1e-12 9.105e-09 0 5e-12\n"
            "wrdata case_1e-10.txt v(xdut.m1) v(xdut.c1) v(q)\ndestroy all\n") in text


def test_each_window_ends_six_ns_after_its_own_pulse():
    widths = [100e-12, 2e-9, 300e-12]
    cases = transients(rejection.deck("* header", PORTS, 1, widths))
    assert [width for width, _ in cases] == widths
    for width, stop in cases:
        assert stop - (OPENS + width + EDGE) == pytest.approx(6e-9, abs=1e-15)
    assert rejection.CLOCK + rejection.RAMP / 2 < OPENS


@pytest.mark.parametrize("stored, widths, message", [
    (2, [1e-10], "not 0 or 1"),
    (1, [], "no pulse"),
    (1, [4e-12], "shorter than"),
    (1, [1e-10, 1.0000001e-10], "the same"),
])
def test_bad_settings_fail(stored, widths, message):
    with pytest.raises(rejection.RejectionError, match=message):
        rejection.deck("* header", PORTS, stored, widths)


# ----------------------------------------------------------------------------
# Kit corner or model header file
# ----------------------------------------------------------------------------

def test_a_header_file_names_the_models_and_the_supply(tmp_path):
    (tmp_path / "small.spice").write_text(SMALL)
    (tmp_path / "header.spice").write_text(".lib models.lib mos_ss\n.option seed=3\n.param vdd=1.08\n")
    made = rejection.job(tmp_path / "small.spice", "ss", 1, [1e-10], tmp_path / "run",
                         header=tmp_path / "header.spice", vdd=1.08)
    assert made.deck.splitlines()[:5] == [
        "* aplv_dffpg rejection, m1 stored at 1, corner ss",
        f'.include "{(tmp_path / "header.spice").resolve()}"',
        ".option method=gear reltol=1e-4",
        ".param vdd=1.08 width=1e-10",
        f'.include "{(tmp_path / "small.spice").resolve()}"']
    assert ".lib" not in made.deck
    assert (made.name, made.outputs) == ("rejection_ss_1", ["case_1e-10.txt"])


def test_a_kit_corner_brings_its_library_and_seed(tmp_path):
    (tmp_path / "small.spice").write_text(SMALL)
    made = rejection.job(tmp_path / "small.spice", TT, 0, [1e-10], tmp_path / "run", library="models.lib")
    assert made.deck.splitlines()[1:5] == ['.lib "models.lib" mos_tt', ".temp 25",
                                           ".option method=gear reltol=1e-4 seed=1", ".param vdd=1.2 width=1e-10"]
    assert made.name == "rejection_tt_0"


@pytest.mark.parametrize("corner, header, vdd, library, message", [
    ("ss", None, None, None, "a name only"),
    (TT, None, 1.2, None, "with a model header file only"),
    ("ss", "none.spice", 1.08, None, "is missing"),
    ("ss", "header.spice", None, None, "supply in V"),
    ("ss", "header.spice", "1.08 V", None, "supply in V"),
    ("ss", "header.spice", 0.0, None, "above 0 V"),
    ("ss", "header.spice", float("nan"), None, "above 0 V"),
    ("ss", "header.spice", 1.08, "models.lib", "both given"),
    ("", "header.spice", 1.08, None, "corner name"),
])
def test_a_bad_corner_or_header_fails(tmp_path, corner, header, vdd, library, message):
    (tmp_path / "small.spice").write_text(SMALL)
    (tmp_path / "header.spice").write_text(".param vdd=1.08\n")
    header = header and tmp_path / header
    with pytest.raises(rejection.RejectionError, match=message):
        rejection.job(tmp_path / "small.spice", corner, 1, [1e-10], tmp_path / "run", library, header, vdd)
    with pytest.raises(rejection.RejectionError, match=message):
        rejection.width(tmp_path / "small.spice", corner, 1, tmp_path / "search", library, header, vdd)


# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------

INSIDE = 0.199 * VDD
OUTSIDE = 0.201 * VDD


def levels(stored, flipped=(), off=INSIDE, outside=None):
    """Levels off their rails by off, flipped nets at the opposite rail, one net outside the band."""
    out = {}
    for net, side in rejection.expected(stored).items():
        side = 1 - side if net in flipped else side
        shift = OUTSIDE if net == outside else off
        out[net] = VDD - shift if side else shift
    return out


@pytest.mark.parametrize("stored", [0, 1])
def test_values_just_inside_the_band_judge(stored):
    assert rejection.judge(levels(stored), stored, VDD) == rejection.REJECTED
    assert rejection.judge(levels(stored, ("m1", "c1", "q")), stored, VDD) == rejection.UPSET


@pytest.mark.parametrize("stored", [0, 1])
@pytest.mark.parametrize("net", ["m1", "c1", "q"])
def test_a_value_just_outside_the_band_is_an_error(stored, net):
    with pytest.raises(rejection.RejectionError, match=f"{net} at .* between the rails"):
        rejection.judge(levels(stored, outside=net), stored, VDD)
    with pytest.raises(rejection.RejectionError, match="between the rails"):
        rejection.judge(levels(stored, ("m1", "c1", "q"), outside=net), stored, VDD)


@pytest.mark.parametrize("stored", [0, 1])
def test_c1_flipped_and_m1_not_is_an_error(stored):
    with pytest.raises(rejection.RejectionError, match="only c1 flipped"):
        rejection.judge(levels(stored, ("c1",)), stored, VDD)


def waves(stored, end, stop, moving=False):
    """Vectors at the stored levels until after the pulse, then at end; moving drifts m1 late in the run."""
    time = np.array([0.0, OPENS, OPENS + 1e-9, stop - 0.5e-9, stop])
    start = levels(stored, off=0.0)
    data = {"time": time}
    for net, vector in (("m1", "v(xdut.m1)"), ("c1", "v(xdut.c1)"), ("q", "v(q)")):
        data[vector] = np.array([start[net], start[net], end[net], end[net], end[net]])
    if moving:
        data["v(xdut.m1)"][3] = VDD / 2
    return spice.Vectors("case", data)


@pytest.mark.parametrize("stored", [0, 1])
def test_verdict_checks_the_start_and_the_settling(stored):
    stop = 10e-9
    assert rejection.verdict(waves(stored, levels(stored, off=0.0), stop), stored, VDD, stop) == rejection.REJECTED
    upset = levels(stored, ("m1", "c1", "q"), off=0.0)
    assert rejection.verdict(waves(stored, upset, stop), stored, VDD, stop) == rejection.UPSET
    with pytest.raises(rejection.RejectionError, match="did not store"):
        rejection.verdict(waves(1 - stored, upset, stop), stored, VDD, stop)
    with pytest.raises(rejection.RejectionError, match="not settled"):
        rejection.verdict(waves(stored, upset, stop, moving=True), stored, VDD, stop)
    with pytest.raises(rejection.RejectionError, match="ends at"):
        rejection.verdict(waves(stored, upset, stop), stored, VDD, stop + 1e-9)


# ----------------------------------------------------------------------------
# Inputs that fail
# ----------------------------------------------------------------------------

def test_the_netlist_nets_and_ports_are_read(tmp_path):
    (tmp_path / "small.spice").write_text(SMALL)
    assert rejection.check_netlist(tmp_path / "small.spice") == PORTS
    assert spice.subckt_nets(tmp_path / "small.spice", "aplv_dffpg") >= {"c1", "m1", "vss", "vdd"}


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="missing"):
        rejection.check_netlist(tmp_path / "none.spice")


@pytest.mark.parametrize("text, message", [
    (SMALL.replace(" m1 ", " n1 "), "no net m1"),
    (SMALL.replace("aplv_dffpg", "aplv_other"), "no subcircuit"),
    (SMALL.replace(".ends", ""), "no complete subcircuit"),
])
def test_a_netlist_without_m1_fails(tmp_path, text, message):
    (tmp_path / "bad.spice").write_text(text)
    with pytest.raises((rejection.RejectionError, spice.SpiceError), match=message):
        rejection.check_netlist(tmp_path / "bad.spice")


@pytest.mark.parametrize("text", [
    " time v(xdut.m1) v(xdut.c1) v(q)\n 0.0 1.2 0.0\n",
    " time v(xdut.m1) v(xdut.c1) v(q)\n 0.0 1.2 nan 0.0\n",
    " time v(xdut.m1) v(xdut.c1) v(q)\n 0.0 1.2 0.0 0.0.1\n",
])
def test_a_garbled_data_file_fails(tmp_path, text):
    (tmp_path / "case.txt").write_text(text)
    with pytest.raises(spice.SpiceError):
        spice.read(tmp_path / "case.txt")


def test_a_data_file_without_c1_fails(tmp_path):
    (tmp_path / "case.txt").write_text(" time v(xdut.m1) v(q)\n 0.0 1.2 0.0\n 1e-8 1.2 0.0\n")
    with pytest.raises(spice.SpiceError, match="no vector v"):
        rejection.verdict(spice.read(tmp_path / "case.txt"), 1, VDD, 1e-8)


# ----------------------------------------------------------------------------
# Width search on a stand-in for the runs
# ----------------------------------------------------------------------------

def boundary_run(boundaries, calls):
    """In place of rejection.run: rejects up to boundaries[stored] ps and upsets above; calls records each run."""
    def run(netlist, corner, stored, widths, folder, library=None, header=None, vdd=None):
        widths = [round(width * 1e12, 6) for width in widths]
        calls.append((stored, widths, Path(folder)))
        return [REJECTED if width <= boundaries[stored] else UPSET for width in widths]
    return run


@pytest.mark.parametrize("boundary, rejected, upset, runs", [
    (314.3, 314, 316, 8),           # [256, 512] in seven halvings
    (16.0, 16, 18, 4),              # the shortest width rejected
    (4999.5, 4998, 5000, 10),       # 5 ns upsets, so the width is decided
    (4096.0, 4096, 4097, 10),       # [4096, 5000] narrows to 1 ps on whole picoseconds
])
def test_bisection_brackets_the_boundary_to_2_ps(tmp_path, monkeypatch, boundary, rejected, upset, runs):
    calls = []
    monkeypatch.setattr(rejection, "run", boundary_run({1: boundary}, calls))
    found = rejection.width("cell.spice", TT, 1, tmp_path)
    assert (found.seconds, found.upset, found.bound, found.runs) == (rejected / 1e12, upset / 1e12, False, runs)
    assert found.seconds <= boundary / 1e12 < found.upset
    assert found.upset - found.seconds <= 2e-12 * (1 + 1e-9)
    assert calls[0] == (1, list(rejection.SCAN), tmp_path / "scan")
    assert [len(widths) for _, widths, _ in calls[1:]] == [1] * (runs - 1)
    assert len({folder for *_, folder in calls}) == runs == len(calls)
    assert len(found.trail) == len(rejection.SCAN) + runs - 1
    assert str(found) == f"tt m1=1: {rejected} ps (rejects {rejected} ps, upsets at {upset} ps; " \
                         f"{runs} ngspice runs, {len(found.trail)} transients)"


def test_a_latch_that_rejects_5_ns_gives_the_bound(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(rejection, "run", boundary_run({0: 5000.0}, calls))
    found = rejection.width("cell.spice", TT, 0, tmp_path)
    assert (found.seconds, found.upset, found.bound, found.runs) == (5e-9, None, True, 1)
    assert str(found) == "tt m1=0: at least 5000 ps (rejects the bound; 1 ngspice run, 10 transients)"


@pytest.mark.parametrize("boundary", [15.9, 0.0])
def test_an_upset_at_the_shortest_width_fails(tmp_path, monkeypatch, boundary):
    calls = []
    monkeypatch.setattr(rejection, "run", boundary_run({1: boundary}, calls))
    with pytest.raises(rejection.RejectionError, match="m1 = 1 upsets at the shortest width tried, 16 ps"):
        rejection.width("cell.spice", TT, 1, tmp_path)
    assert len(calls) == 1


@pytest.mark.parametrize("pattern, message", [
    ("RRRURUUUUU", "256 ps is rejected above an upset at 128 ps"),
    ("RRRRRRRRUR", "5000 ps is rejected above an upset at 4096 ps"),
])
def test_a_scan_that_is_not_monotonic_fails(tmp_path, monkeypatch, pattern, message):
    answer = [REJECTED if mark == "R" else UPSET for mark in pattern]
    monkeypatch.setattr(rejection, "run", lambda *args, **options: answer)
    with pytest.raises(rejection.RejectionError, match=f"not monotonic: {message}"):
        rejection.width("cell.spice", TT, 0, tmp_path)


@pytest.mark.parametrize("boundaries", [{0: 300.5, 1: 700.5}, {0: 700.5, 1: 300.5}])
def test_each_stored_value_gets_its_own_width(tmp_path, monkeypatch, boundaries):
    monkeypatch.setattr(rejection, "run", boundary_run(boundaries, []))
    for stored in (0, 1):
        found = rejection.width("cell.spice", TT, stored, tmp_path / f"m1_{stored}")
        assert found.stored == stored
        assert found.seconds <= boundaries[stored] / 1e12 < found.upset <= found.seconds + 2e-12 * (1 + 1e-9)


@pytest.mark.parametrize("answer", [["rejected"], [REJECTED, UPSET], ["maybe"] * 10])
def test_a_run_with_a_wrong_answer_fails(tmp_path, monkeypatch, answer):
    monkeypatch.setattr(rejection, "run", lambda *args, **options: answer)
    with pytest.raises(rejection.RejectionError, match="for 10 widths"):
        rejection.width("cell.spice", TT, 0, tmp_path)


def fake_ngspice(spoil):
    """In place of subprocess.run: writes settled data files at the stored levels, the 16 ps case spoiled."""
    def run(command, cwd, **options):
        text = (Path(cwd) / "deck.sp").read_text()
        held = levels(1 if "\nvd d 0 0\n" in text else 0, off=0.0)
        names = re.findall(r"^wrdata (\S+)", text, re.M)
        stops = re.findall(r"^tran \S+ (\S+)", text, re.M)
        for name, stop in zip(names, stops, strict=True):
            rows = [" time v(xdut.m1) v(xdut.c1) v(q)"]
            rows += [f" {at} {held['m1']} {held['c1']} {held['q']}" for at in ("0.0", stop)]
            if name == rejection.data_file(16e-12) and spoil == "missing":
                continue
            if name == rejection.data_file(16e-12) and spoil:
                rows[-1] = {"garbled": f" {stop} 1.2 0.0.1 0.0", "short": f" {stop} 1.2 0.0"}[spoil]
            (Path(cwd) / name).write_text("\n".join(rows) + "\n")
        return subprocess.CompletedProcess(command, 0, stdout="ngspice-45 done\n")
    return run


def test_the_stand_in_for_ngspice_gives_the_bound(tmp_path, monkeypatch):
    (tmp_path / "small.spice").write_text(SMALL)
    monkeypatch.setattr(spice.subprocess, "run", fake_ngspice(None))
    assert rejection.width(tmp_path / "small.spice", TT, 1, tmp_path / "search", library="models.lib").bound


@pytest.mark.parametrize("spoil, message", [
    ("garbled", "not a number"),
    ("short", "rows and vector names disagree"),
    ("missing", "ngspice wrote no case_1.6e-11.txt"),
])
def test_a_garbled_or_missing_data_file_stops_the_search(tmp_path, monkeypatch, spoil, message):
    (tmp_path / "small.spice").write_text(SMALL)
    monkeypatch.setattr(spice.subprocess, "run", fake_ngspice(spoil))
    with pytest.raises(spice.SpiceError, match=message):
        rejection.width(tmp_path / "small.spice", TT, 1, tmp_path / "search", library="models.lib")


# ----------------------------------------------------------------------------
# Regression on the extracted netlist
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("stored", [0, 1])
def test_extracted_cell_rejects_100_ps_and_flips_at_2_ns(tmp_path, stored):
    # CLK high; the switch to the far rail is closed for each width in turn
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; run 'make extracted' first")
    corner = corners.load()["tt"]
    results = rejection.run(NETLIST, corner, stored, [100e-12, 2e-9], tmp_path / f"m1_{stored}")
    assert results == [rejection.REJECTED, rejection.UPSET]


# ----------------------------------------------------------------------------
# Width search on the extracted netlist
# ----------------------------------------------------------------------------

def level(data, vector, at):
    return float(np.interp(at, data["time"], data[vector]))


def kit_header(folder, corner):
    """A model header file as a signoff bench is given it: models, seed, temperature and supply."""
    path = Path(folder) / "header.spice"
    path.write_text("\n".join([f'.lib "{corners.models()[0]}" {corner.section}', ".option seed=1",
                               f".temp {number(corner.temp)}", f".param vdd={number(corner.vdd)}", ""]))
    return path


@pytest.fixture(scope="module")
def searched(tmp_path_factory):
    """The search at tt for both stored values, from a model header file, two ngspice runs at a time."""
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; run 'make extracted' first")
    folder = tmp_path_factory.mktemp("search")
    corner = corners.load()["tt"]
    header = kit_header(folder, corner)
    began, cpu = timer.perf_counter(), rejection.children_cpu()
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {stored: pool.submit(rejection.width, NETLIST, "tt", stored, folder / f"m1_{stored}",
                                       header=header, vdd=corner.vdd) for stored in (0, 1)}
        found = {stored: future.result() for stored, future in futures.items()}
    print(f"\n{found[0]}\n{found[1]}\nboth searches: {rejection.children_cpu() - cpu:.1f} CPU s, "
          f"{timer.perf_counter() - began:.1f} s")
    return folder, found


@pytest.mark.parametrize("stored", [0, 1])
def test_search_at_tt_brackets_the_width_to_2_ps(searched, stored):
    _, found = searched
    width = found[stored]
    assert (width.corner, width.stored, width.bound) == ("tt", stored, False)
    assert 0 < width.upset - width.seconds <= 2e-12 * (1 + 1e-9)
    # The search on the drawn cell found 530 ps (m1 = 0) and 752 ps (m1 = 1) on 2026-12-21
    low, high = {0: (520e-12, 540e-12), 1: (742e-12, 762e-12)}[stored]
    assert low <= width.seconds < width.upset <= high
    scan = [time for time, _ in width.trail[:len(rejection.SCAN)]]
    assert scan == [rejection.seconds(point) for point in rejection.SCAN]
    assert width.runs == 9 == 1 + len(width.trail) - len(rejection.SCAN)


@pytest.mark.parametrize("stored", [0, 1])
def test_search_runs_store_their_own_value_of_m1(searched, stored):
    # Read from the runs' own data, past the bench's judgement: a bench that
    # named the stored value by Q or D would pass its own checks with every
    # label swapped.
    folder, _ = searched
    scan = folder / f"m1_{stored}" / "scan"
    kept = spice.read(scan / rejection.data_file(rejection.seconds(16)))
    flipped = spice.read(scan / rejection.data_file(rejection.seconds(2048)))
    held, far = stored * VDD, (1 - stored) * VDD
    for data in (kept, flipped):
        assert level(data, "v(xdut.m1)", OPENS - 0.1e-9) == pytest.approx(held, abs=0.05 * VDD)
        assert level(data, "v(xdut.m1)", OPENS + 10e-12) == pytest.approx(far, abs=0.05 * VDD)
    for data, ends in ((kept, (held, far)), (flipped, (far, held))):
        end = data["time"][-1]
        assert (level(data, "v(xdut.m1)", end), level(data, "v(q)", end)) == pytest.approx(ends, abs=0.05 * VDD)


# ----------------------------------------------------------------------------
# Second simulation: a clamped current pulse on m1
# ----------------------------------------------------------------------------

AMPLITUDE = 2e-3        # A, current toward the far rail at full drive
CLAMP = 10e-3           # V, the current falls to zero over this last stretch before the far rail
HELD = 5e-3             # V, most that m1 lies off the far rail from 20 ps into the pulse
PAST = 0.1              # V, most that m1 overshoots the far rail, far short of junction turn-on
AGREEMENT = 6e-12       # s, the current's boundary lies this close to the switch's bracket

# Between the ss widths of m1 = 0 (990 ps) and m1 = 1 (1394 ps) that the
# guard bench found on the drawn cell on 2026-12-21
SPLIT = 1192e-12


def current_deck(header, ports, cases):
    """A flip-flop for each stored value of m1 with its own clamped current pulse; a transient per case.

    Each case is {stored: width in s}. The pulse rises over EDGE from OPENS
    and falls over EDGE from OPENS + width, as the switch of the bench does.
    """
    rise, high = rejection.CLOCK - rejection.RAMP / 2, rejection.CLOCK + rejection.RAMP / 2
    lines = [header, "vvdd vdd 0 {vdd}", "vvss vss 0 0", f"vclk clk 0 pwl(0 0 {number(rise)} 0 {number(high)} {{vdd}})"]
    for stored in (0, 1):
        nodes = {"CLK": "clk", "D": f"d{stored}", "Q": f"q{stored}", "VDD": "vdd", "VSS": "vss"}
        m1 = f"xdut{stored}.m1"
        # limit() in a B-source expression did not clamp in ngspice-45, so
        # the clamp is min(max()).
        if stored:
            pulse = f"bpulse1 {m1} vss i={number(AMPLITUDE)}*v(drive1)*min(max(v({m1},vss)/{number(CLAMP)},0),1)"
        else:
            pulse = f"bpulse0 vdd {m1} i={number(AMPLITUDE)}*v(drive0)*min(max(v(vdd,{m1})/{number(CLAMP)},0),1)"
        lines += [f"xdut{stored} {' '.join(nodes[port] for port in ports)} aplv_dffpg",
                  f"vd{stored} d{stored} 0 {'0' if stored else '{vdd}'}",
                  f"vdrive{stored} drive{stored} 0 pwl(0 0 {number(OPENS)} 0 {number(OPENS + EDGE)} 1 "
                  f"{{{number(OPENS)}+width{stored}}} 1 {{{number(OPENS + EDGE)}+width{stored}}} 0)",
                  pulse]
    lines.append(".control")
    for case, widths in enumerate(cases):
        lines += [f"alterparam width{stored}={number(widths[stored])}" for stored in (0, 1)]
        stop = rejection.stop_time(max(widths.values()))
        lines += ["reset", f"tran 1e-12 {number(stop)} 0 {number(rejection.STEP)}",
                  f"wrdata case_{case}.txt v(xdut0.m1) v(q0) v(xdut1.m1) v(q1)", "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def current_job(folder, corner, cases):
    header = spice.header(f"aplv_dffpg clamped current pulse, corner {corner.name}", corner, NETLIST,
                          corners.models()[0], {"width0": cases[0][0], "width1": cases[0][1]})
    text = current_deck(header, rejection.check_netlist(NETLIST), cases)
    return Job(f"current_{corner.name}", folder, text, [f"case_{case}.txt" for case in range(len(cases))])


def current_outcome(data, stored, width, vdd):
    """REJECTED or UPSET for one flip-flop of a current case, from m1 and Q, with checks of the pulse."""
    time, m1, q = data["time"], data[f"v(xdut{stored}.m1)"], data[f"v(q{stored})"]
    held, far = stored * vdd, (1 - stored) * vdd
    assert level(data, f"v(xdut{stored}.m1)", OPENS - 0.1e-9) == pytest.approx(held, abs=0.05 * vdd), \
        f"m1 did not store {stored}"
    pulse = (time >= OPENS + 20e-12) & (time <= OPENS + width)
    assert np.max(np.abs(m1[pulse] - far)) < HELD, f"m1 = {stored}: the pulse does not hold m1 at the far rail"
    pulse = (time >= OPENS) & (time <= OPENS + EDGE + width)
    past = m1[pulse] - vdd if far else -m1[pulse]
    assert np.max(past) < PAST, f"m1 = {stored}: the pulse drives m1 {np.max(past):.3f} V past the rail"
    late = time >= time[-1] - rejection.SETTLE
    for start, end, outcome in ((held, far, REJECTED), (far, held, UPSET)):
        if np.all(np.abs(m1[late] - start) < 0.1 * vdd) and np.all(np.abs(q[late] - end) < 0.1 * vdd):
            return outcome
    pytest.fail(f"m1 = {stored}, {width * 1e12:.6g} ps: m1 and Q did not settle at a stored state")


def test_a_clamped_current_pulse_finds_the_switch_widths_again(tmp_path, searched):
    # Each flip-flop rejects a current pulse AGREEMENT shorter than its
    # widest rejected switch pulse and upsets at one AGREEMENT longer than
    # the narrowest upset: a factor of 2 in either falls far outside.
    _, found = searched
    corner = corners.load()["tt"]
    cases = [{stored: found[stored].seconds - AGREEMENT for stored in (0, 1)},
             {stored: found[stored].upset + AGREEMENT for stored in (0, 1)}]
    began = timer.perf_counter()
    results = spice.run(current_job(tmp_path, corner, cases))
    print(f"\ncurrent pulses at tt: {timer.perf_counter() - began:.1f} s")
    for stored in (0, 1):
        assert [current_outcome(results[f"case_{case}.txt"], stored, widths[stored], corner.vdd)
                for case, widths in enumerate(cases)] == [REJECTED, UPSET]


def test_at_ss_m1_1_rejects_a_pulse_that_upsets_m1_0(tmp_path):
    # Named by Q or D instead of m1, the two stored values trade places, so
    # both pulses would give the opposite results here.
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; run 'make extracted' first")
    corner = corners.load()["ss"]
    began = timer.perf_counter()
    with ThreadPoolExecutor(max_workers=2) as pool:
        switch = {stored: pool.submit(rejection.run, NETLIST, corner, stored, [SPLIT], tmp_path / f"switch_{stored}")
                  for stored in (0, 1)}
        current = pool.submit(spice.run, current_job(tmp_path / "current", corner, [{0: SPLIT, 1: SPLIT}]))
        switch = {stored: future.result() for stored, future in switch.items()}
        current = current.result()["case_0.txt"]
    print(f"\nswitch and current pulses at ss: {timer.perf_counter() - began:.1f} s")
    assert switch == {0: [UPSET], 1: [REJECTED]}
    assert {stored: current_outcome(current, stored, SPLIT, corner.vdd) for stored in (0, 1)} == {0: UPSET, 1: REJECTED}
