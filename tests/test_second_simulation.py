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
