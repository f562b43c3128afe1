# ----------------------------------------------------------------------------
# test_second_simulation.py    Liberty figures against separate ngspice decks
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import CASES, ROOT

CELL = "aplv_inv_s1"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
LIBERTY = ROOT / "lib" / "apsel_tt.lib"
DELAY_DECK = CASES / "inv_s1_delay.sp"
LEAKAGE_DECK = CASES / "inv_s1_leakage.sp"

SUPPLY = 1.2
TOLERANCE = 0.05
MIDDLE = 2


def kit_path(*parts):
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the kit's models can't be found")
    return Path(root, "ihp-sg13g2", "libs.tech", "ngspice", *parts)


# ----------------------------------------------------------------------------
# Liberty reader
# ----------------------------------------------------------------------------

def liberty_text(path):
    if not path.is_file():
        pytest.fail(f"Liberty file {path} is missing")
    text = path.read_text()

    # comments and line continuations
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"\\\s*\n", " ", text)


def groups(text, keyword, name=None):
    """Bodies of every `keyword (name) { ... }` group in text, by brace count."""
    label = r"[^)]*" if name is None else rf"\s*\"?{re.escape(name)}\"?\s*"
    bodies = []
    for match in re.finditer(rf"\b{re.escape(keyword)}\s*\({label}\)\s*\{{", text):
        depth, position = 1, match.end()
        while depth:
            if position >= len(text):
                pytest.fail(f"Liberty group {keyword} ({name or ''}) is never closed")
            depth += {"{": 1, "}": -1}.get(text[position], 0)
            position += 1
        bodies.append(text[match.end():position - 1])
    return bodies


def group(text, keyword, name=None):
    bodies = groups(text, keyword, name)
    if len(bodies) != 1:
        pytest.fail(f"Liberty has {len(bodies)} groups {keyword} ({name or ''}), expected one")
    return bodies[0]


def numbers(body, attribute):
    match = re.search(rf"\b{attribute}\s*\(([^)]*)\)\s*;", body)
    if match is None:
        pytest.fail(f"Liberty table has no {attribute}")
    rows = re.findall(r'"([^"]*)"', match.group(1))
    return [[float(v) for v in row.split(",")] for row in rows]


def table(cell, kind):
    body = group(cell, kind)
    return numbers(body, "index_1")[0], numbers(body, "index_2")[0], numbers(body, "values")


def liberty_cell(path=LIBERTY):
    return group(liberty_text(path), "cell", CELL)


def liberty_delay(cell, slew):
    timing = group(group(cell, "pin", "Y"), "timing")
    assert re.search(r'related_pin\s*:\s*"A"\s*;', timing)
    slews, loads, rise = table(timing, "cell_rise")
    assert table(timing, "cell_fall")[:2] == (slews, loads), "cell_rise and cell_fall have other indices"
    fall = table(timing, "cell_fall")[2]
    assert slews[MIDDLE] == slew, f"middle index_1 is {slews[MIDDLE]} ns, the deck's slew {slew} ns"
    return loads[MIDDLE], rise[MIDDLE][MIDDLE], fall[MIDDLE][MIDDLE]


def liberty_leakage(cell, when):
    for body in groups(cell, "leakage_power"):
        state = re.search(r'\bwhen\s*:\s*"([^"]*)"\s*;', body)
        if state and state.group(1).replace(" ", "") == when:
            return float(re.search(r"\bvalue\s*:\s*([-+\d.eE]+)\s*;", body).group(1))
    pytest.fail(f"Liberty has no leakage_power of {CELL} when {when}")


# ----------------------------------------------------------------------------
# Deck runner
# ----------------------------------------------------------------------------

def fill(deck, values):
    text = deck.read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = sorted(set(re.findall(r"@[A-Z_]+@", text)))
    if left:
        pytest.fail(f"{deck.name}: placeholders left unfilled: {', '.join(left)}")
    return text


def printed(output, names, source):
    figures = {}
    for name in names:
        match = re.search(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", output, re.M | re.I)
        if match is None:
            pytest.fail(f"{source}: ngspice printed no value for {name} (a failed .meas prints none)")
        try:
            figures[name] = float(match.group(1))
        except ValueError:
            pytest.fail(f"{source}: {name} failed, ngspice printed {match.group(1)!r}")
    return figures


def run_deck(deck, folder, names, netlist=NETLIST, models=None, **values):
    """Fill deck into folder, run one single-threaded ngspice, return the printed figures."""
    models = models or kit_path("models", "cornerMOSlv.lib")
    for what, path in (("netlist", netlist), ("models", models)):
        if not Path(path).is_file():
            pytest.fail(f"{what} {path} is missing")
        if re.search(r"\s", str(path)):
            pytest.fail(f"{what} path {path} has a space, which ngspice splits")
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")

    # folder with .spiceinit and filled deck
    # ngspice reads .spiceinit from its working folder; without the OSDI
    # lines the kit's PSP models are missing.
    folder.mkdir(parents=True, exist_ok=True)
    osdi = kit_path("osdi")
    (folder / ".spiceinit").write_text(
        "set num_threads=1\n"
        f"osdi {osdi / 'psp103.osdi'}\n"
        f"osdi {osdi / 'psp103_nqs.osdi'}\n"
    )
    filled = folder / deck.name
    filled.write_text(fill(deck, {"NETLIST": netlist, "MODELS": models, **values}))

    # one process, one thread
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run([ngspice, "-b", filled.name], cwd=folder, env=environment,
                            capture_output=True, text=True)
    (folder / f"{deck.stem}.out").write_text(result.stdout + result.stderr)

    # exit code, figures, then stray errors
    tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-15:])
    if result.returncode != 0:
        pytest.fail(f"ngspice error on {deck.name} (exit {result.returncode}):\n{tail}")
    figures = printed(result.stdout, names, deck.name)
    errors = [line for line in result.stderr.splitlines() if "error" in line.lower()]
    if errors:
        pytest.fail(f"ngspice error on {deck.name}:\n" + "\n".join(errors))
    return figures


def deck_slew():
    match = re.search(r"^\.param\s+slew\s*=\s*([\d.]+)n\s*$", DELAY_DECK.read_text(), re.M)
    assert match, f"{DELAY_DECK.name} has no .param slew in ns"
    return float(match.group(1))


def off_by(simulated, liberty):
    return abs(simulated - liberty) / abs(liberty)


# ----------------------------------------------------------------------------
# Delay and leakage against the Liberty
# ----------------------------------------------------------------------------

def test_delay_matches_liberty(tmp_path):
    load, rise, fall = liberty_delay(liberty_cell(), deck_slew())

    # swap guard
    # Twice the tolerance, so a swap seen through a simulation that is
    # itself off by up to the tolerance still fails.
    split = abs(rise - fall) / max(rise, fall)
    if split <= 2 * TOLERANCE:
        pytest.fail(f"Liberty rise {rise} and fall {fall} differ by {split:.1%}, too little to catch a swap")

    figures = run_deck(DELAY_DECK, tmp_path, ("cell_rise", "cell_fall"), LOAD=load)
    simulated_rise = figures["cell_rise"] * 1e9
    simulated_fall = figures["cell_fall"] * 1e9

    assert off_by(simulated_rise, rise) <= TOLERANCE, (
        f"cell_rise: ngspice {simulated_rise:.6g} ns, Liberty {rise} ns")
    assert off_by(simulated_fall, fall) <= TOLERANCE, (
        f"cell_fall: ngspice {simulated_fall:.6g} ns, Liberty {fall} ns")


def test_leakage_with_a_high_matches_liberty(tmp_path):
    liberty = liberty_leakage(liberty_cell(), "A")
    figures = run_deck(LEAKAGE_DECK, tmp_path, ("i(vdd)", "i(va)"))

    # power given by both sources
    # ngspice's source current flows into the plus node, so the current a
    # source gives is its negative.
    supply_pw = SUPPLY * -figures["i(vdd)"] * 1e12
    gate_pw = SUPPLY * -figures["i(va)"] * 1e12
    simulated = supply_pw + gate_pw

    assert off_by(simulated, liberty) <= TOLERANCE, (
        f"leakage when A: ngspice {simulated:.6g} pW "
        f"(VDD {supply_pw:.6g} + input {gate_pw:.6g}), Liberty {liberty} pW")


# ----------------------------------------------------------------------------
# Error paths fail, never skip
# ----------------------------------------------------------------------------

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="netlist .* is missing"):
        run_deck(LEAKAGE_DECK, tmp_path, ("i(vdd)",), netlist=tmp_path / "absent.spice")


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="Liberty file .* is missing"):
        liberty_cell(tmp_path / "absent.lib")


def test_ngspice_error_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* no subcircuit\n")
    with pytest.raises(pytest.fail.Exception, match="ngspice error"):
        run_deck(LEAKAGE_DECK, tmp_path / "run", ("i(vdd)",), netlist=empty)


def test_failed_measurement_fails(tmp_path):
    # 1 uF load: the output never reaches 50 % in the window
    with pytest.raises(pytest.fail.Exception, match="no value for cell_rise"):
        run_deck(DELAY_DECK, tmp_path, ("cell_rise", "cell_fall"), LOAD=1e6)


def test_failed_or_missing_value_is_read_as_failure():
    with pytest.raises(pytest.fail.Exception, match="cell_rise failed"):
        printed("cell_rise           =  failed\n", ("cell_rise",), "text")
    with pytest.raises(pytest.fail.Exception, match="no value for cell_fall"):
        printed("cell_rise = 1e-10\n", ("cell_rise", "cell_fall"), "text")


def test_unfilled_placeholder_fails(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* stand-in\n")
    with pytest.raises(pytest.fail.Exception, match="@LOAD@"):
        run_deck(DELAY_DECK, tmp_path / "run", ("cell_rise",), netlist=netlist)


def test_liberty_reader_on_a_small_case():
    text = """
    cell (x) { pin (Y) { timing () { related_pin : "A";
      cell_rise (t) { index_1 ("1, 2, 3"); index_2 ("4, 5, 6");
        values ("0, 0, 0", "0, 0, 0", "0, 0, 7"); }
      cell_fall (t) { index_1 ("1, 2, 3"); index_2 ("4, 5, 6");
        values ("0, 0, 0", "0, 0, 0", "0, 0, 8"); } } }
      leakage_power () { value : 9; when : "!A"; }
      leakage_power () { value : 10; when : "A"; } }
    """
    cell = group(text, "cell", "x")
    assert liberty_delay(cell, 3.0) == (6.0, 7.0, 8.0)
    assert liberty_leakage(cell, "A") == 10.0
    assert liberty_leakage(cell, "!A") == 9.0


# ----------------------------------------------------------------------------
# aplv_dffpg: CLK to Q and setup against the Liberty
# ----------------------------------------------------------------------------

FLOP = "aplv_dffpg"
FLOP_NETLIST = ROOT / "build" / "extracted" / f"{FLOP}.spice"
FLOP_DELAY_DECK = CASES / "dffpg_delay.sp"
FLOP_SETUP_DECK = CASES / "dffpg_setup.sp"
FLOP_PORTS = ["CLK", "D", "Q", "VDD", "VSS"]

# Delay point: the middle slew and the lightest load, where the rise and
# fall delays lie far enough apart to show a swap
DELAY_POINT = (2, 0)
DELAY_TOLERANCE = 0.02

# Setup point: the fastest slews, where the rise and fall entries lie
# furthest apart. The deck must capture a little above the value and miss
# a little below it; a swapped entry lies outside that band.
SETUP_POINT = (0, 0)
SETUP_SHARE = 0.01
SETUP_LEAST = 2e-3                  # ns


def flop_cell(path=LIBERTY):
    return group(liberty_text(path), "cell", FLOP)


def flop_ports(netlist=FLOP_NETLIST):
    if not netlist.is_file():
        pytest.fail(f"netlist {netlist} is missing")
    match = re.search(rf"^\.subckt\s+{FLOP}\s+(.*)$", netlist.read_text(), re.M | re.I)
    if match is None:
        pytest.fail(f"{netlist} has no subcircuit {FLOP}")
    return match.group(1).split()


def flop_timing(cell, pin, related, kind):
    found = [body for body in groups(group(cell, "pin", pin), "timing")
             if re.search(rf'related_pin\s*:\s*"{related}"\s*;', body)
             and re.search(rf"timing_type\s*:\s*{kind}\s*;", body)]
    if len(found) != 1:
        pytest.fail(f"Liberty has {len(found)} {kind} arcs from {related} to {pin}, expected one")
    return found[0]


def flop_delay(cell):
    timing = flop_timing(cell, "Q", "CLK", "rising_edge")
    slews, loads, rise = table(timing, "cell_rise")
    _, _, fall = table(timing, "cell_fall")
    i, j = DELAY_POINT
    return slews[i], loads[j], rise[i][j], fall[i][j]


def flop_setup(cell, point=SETUP_POINT):
    timing = flop_timing(cell, "D", "CLK", "setup_rising")
    data, clock, rise = table(timing, "rise_constraint")
    _, _, fall = table(timing, "fall_constraint")
    i, j = point
    if data[i] != clock[j]:
        pytest.fail(f"the setup point has a D slew of {data[i]} ns and a clock slew of {clock[j]} ns; the deck takes one")
    return data[i], rise[i][j], fall[i][j]


def test_flop_ports_are_the_decks():
    assert flop_ports() == FLOP_PORTS


def test_flop_delay_matches_liberty(tmp_path):
    slew, load, rise, fall = flop_delay(flop_cell())
    split = abs(rise - fall) / max(rise, fall)
    if split <= 2 * DELAY_TOLERANCE:
        pytest.fail(f"Liberty rise {rise} and fall {fall} differ by {split:.1%}, too little to catch a swap")
    figures = run_deck(FLOP_DELAY_DECK, tmp_path, ("cell_rise", "cell_fall"), netlist=FLOP_NETLIST,
                       SLEW=slew, LOAD=load)
    simulated_rise, simulated_fall = figures["cell_rise"] * 1e9, figures["cell_fall"] * 1e9
    assert off_by(simulated_rise, rise) <= DELAY_TOLERANCE, f"cell_rise: ngspice {simulated_rise:.6g} ns, Liberty {rise} ns"
    assert off_by(simulated_fall, fall) <= DELAY_TOLERANCE, f"cell_fall: ngspice {simulated_fall:.6g} ns, Liberty {fall} ns"


def setup_margin(value):
    return SETUP_SHARE * abs(value) + SETUP_LEAST


def test_flop_setup_matches_liberty(tmp_path):
    slew, rise, fall = flop_setup(flop_cell())
    if abs(rise - fall) <= setup_margin(rise) + setup_margin(fall):
        pytest.fail(f"Liberty setup rise {rise} and fall {fall} lie too close to catch a swap")
    for name, gap, captured in (("above", rise + setup_margin(rise), True), ("below", rise - setup_margin(rise), False)):
        figures = run_deck(FLOP_SETUP_DECK, tmp_path / name, ("q_before", "q_end"), netlist=FLOP_NETLIST,
                           SLEW=slew, GAP=f"{gap:.6f}")
        assert figures["q_before"] < 0.1 * SUPPLY, f"Q is at {figures['q_before']} V before the clock, not 0"
        stored = figures["q_end"] > 0.9 * SUPPLY
        lost = figures["q_end"] < 0.1 * SUPPLY
        assert (stored if captured else lost), (
            f"D {gap * 1e3:.4g} ps ahead of the clock (Liberty setup {rise * 1e3:.4g} ps): "
            f"Q ends at {figures['q_end']:.4g} V")


def test_flop_reader_on_a_small_case():
    text = """
    cell (aplv_dffpg) {
      pin (D) { timing () { related_pin : "CLK"; timing_type : hold_rising; }
                timing () { related_pin : "CLK"; timing_type : setup_rising;
        rise_constraint (t) { index_1 ("1, 2, 3"); index_2 ("1, 2, 3"); values ("7, 0, 0", "0, 5, 0", "0, 0, 0"); }
        fall_constraint (t) { index_1 ("1, 2, 3"); index_2 ("1, 2, 3"); values ("8, 0, 0", "0, 6, 0", "0, 0, 0"); } } } }
    """
    assert flop_setup(group(text, "cell", FLOP)) == (1.0, 7.0, 8.0)
    with pytest.raises(pytest.fail.Exception, match="0 groups pin \\(Q\\)"):
        flop_delay(group(text, "cell", FLOP))


# ----------------------------------------------------------------------------
# aplv_dffpg: a write cut short by a D pulse
# ----------------------------------------------------------------------------

# D pulses high for a width and falls twice the Liberty setup ahead of the
# clock, so the flip-flop, which stored 1, must store 0. A pulse that ends
# while c1 is midway leaves the pass pair's gates there. Before the long
# nMOS MN9 sensed gd, the write then stalled for nanoseconds and the clock
# stored the pulse's value after 950 to 1000 ps pulses at tt.
FLOP_CUT_DECK = CASES / "dffpg_cut_write.sp"
CUT_SETUPS = 2
CUT_POINT = (1, 1)
CUT_WIDTHS = [round(0.6e-9 + 25e-12 * k, 15) for k in range(25)]
CUT_CONTROL = [0.5e-9, 2e-9]


def cut_write(tmp_path, widths):
    """[(width, Q before the clock, Q at the end)] from one ngspice run of the deck."""
    slew, _, fall = flop_setup(flop_cell(), CUT_POINT)
    names = [f"q_{kind}_{k}" for k in range(len(widths)) for kind in ("before", "end")]
    figures = run_deck(FLOP_CUT_DECK, tmp_path, names, netlist=FLOP_NETLIST, SLEW=slew,
                       GAP=f"{CUT_SETUPS * fall:.6f}", WIDTHS=" ".join(f"{w:.6g}" for w in widths))
    out = []
    for k, width in enumerate(widths):
        if figures[f"q_before_{k}"] < 0.9 * SUPPLY:
            pytest.fail(f"a {width * 1e12:.4g} ps pulse: Q is at {figures[f'q_before_{k}']} V before the clock, not 1")
        out.append((width, figures[f"q_before_{k}"], figures[f"q_end_{k}"]))
    return out


def test_flop_stores_after_a_pulse_that_does_not_cut_a_write(tmp_path):
    assert all(end < 0.1 * SUPPLY for _, _, end in cut_write(tmp_path, CUT_CONTROL))


def test_flop_stores_after_a_pulse_that_cuts_a_write(tmp_path):
    wrong = [(w, end) for w, _, end in cut_write(tmp_path, CUT_WIDTHS) if not end < 0.1 * SUPPLY]
    assert not wrong, "Q ends at " + ", ".join(f"{end:.3g} V after a {w * 1e12:.4g} ps pulse" for w, end in wrong)


# ----------------------------------------------------------------------------
# Push-out pad of aplv_dffpg against its published table
# ----------------------------------------------------------------------------

FLOP_PUSHOUT_DECK = CASES / "dffpg_pushout.sp"
CHARACTERISATION = ROOT / "doc" / "characterisation.md"
PUSHOUT_SLEW = 0.3294
PUSHOUT_SHARE = 1.1
PUSHOUT_SLACK = 3e-3       # ns


def published_pushout(path=CHARACTERISATION, corner="tt", edge="rise"):
    """(setup boundary, pad) in ns from the push-out table of the characterisation document."""
    if not Path(path).is_file():
        pytest.fail(f"{path} is missing")
    rows = re.findall(rf"^\| {corner} \| {edge} \| ([-\d.]+) \| ([-\d.]+) \|$", Path(path).read_text(), re.M)
    if len(rows) != 1:
        pytest.fail(f"{path} has {len(rows)} push-out rows for {corner} {edge}, not one")
    boundary, pad = (float(v) * 1e-3 for v in rows[0])
    return boundary, pad


def middle_delay(cell):
    """Liberty CLK to Q rise at the push-out slew and the middle load, ns, with that load in pF."""
    timing = flop_timing(cell, "Q", "CLK", "rising_edge")
    slews, loads, values = table(timing, "cell_rise")
    if PUSHOUT_SLEW not in slews:
        pytest.fail(f"no slew {PUSHOUT_SLEW} ns in the CLK to Q table")
    return values[slews.index(PUSHOUT_SLEW)][2], loads[2]


def test_flop_pushout_matches_its_table(tmp_path):
    # D at the boundary plus the published pad must give CLK to Q within
    # 1.1 times the Liberty delay, and at the boundary plus half the pad it
    # must not, so a pad off by a factor of 2 fails. On the first drawing of
    # the cell this deck's fixed step put the pad about 2 ps above the
    # characteriser's (60.7 against 58.8 ps at tt on 2026-12-19), so the
    # first point has PUSHOUT_SLACK added.
    boundary, pad = published_pushout()
    reference, load = middle_delay(flop_cell())
    delays = {}
    for name, gap in (("pad", boundary + pad + PUSHOUT_SLACK), ("half", boundary + pad / 2)):
        figures = run_deck(FLOP_PUSHOUT_DECK, tmp_path / name, ("q_before", "clk_to_q"), netlist=FLOP_NETLIST,
                           SLEW=PUSHOUT_SLEW, LOAD=load, GAP=f"{gap:.6f}")
        assert figures["q_before"] < 0.1 * SUPPLY, f"Q is at {figures['q_before']} V before the clock, not 0"
        delays[name] = figures["clk_to_q"] * 1e9
    assert delays["pad"] <= PUSHOUT_SHARE * reference, (
        f"CLK to Q {delays['pad'] * 1e3:.4g} ps at the pad, over {PUSHOUT_SHARE} x {reference * 1e3:.4g} ps")
    assert delays["half"] > PUSHOUT_SHARE * reference, (
        f"CLK to Q {delays['half'] * 1e3:.4g} ps at half the pad is already within {PUSHOUT_SHARE} x the table")


def test_pushout_table_reader(tmp_path):
    text = "| Corner | D edge | Setup boundary (ps) | Pad (ps) |\n|---|---|---|---|\n| tt | rise | 175.6 | 58.8 |\n"
    path = tmp_path / "doc.md"
    path.write_text(text)
    assert published_pushout(path) == pytest.approx((0.1756, 0.0588))
    path.write_text(text + "| tt | rise | 1 | 2 |\n")
    with pytest.raises(pytest.fail.Exception, match="2 push-out rows"):
        published_pushout(path)
    with pytest.raises(pytest.fail.Exception, match="is missing"):
        published_pushout(tmp_path / "none.md")
