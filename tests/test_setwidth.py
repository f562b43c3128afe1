# ----------------------------------------------------------------------------
# test_setwidth.py    SET width bench and the guard-gate target
# ----------------------------------------------------------------------------

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy import integrate

from apsel.characterise import corners, spice
from apsel.studies import setwidth
from apsel.studies.setwidth import NMOS, PMOS, Case, Result, SetError, State
from conftest import CASES, ROOT

EXTRACTED = ROOT / "build" / "extracted"
NETLISTS = {name: EXTRACTED / f"{name}.spice" for name in setwidth.TARGET_CELLS}
LATCH_NETLIST = CASES / "set_latch.sp"
BSOURCE_DECK = CASES / "set_inv_s1_bsource.sp"
VDD = 1.2
STOP = 8e-9

LATCH_STATE = State((("A", 0),), (("q", 1),))
LATCH = setwidth.Cell("set_latch", ("A", "Y", "VDD", "VSS"), ("A",), ("Y", "q", "qb"),
                      targets=(("Y", LATCH_STATE, NMOS),), states=(LATCH_STATE,))

SMALL = """* probe
.subckt aplv_dffpg CLK D Q VDD VSS
X0 m2 m1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
X1 m2 m1 VDD VDD sg13_lv_pmos
+ w=0.6u l=0.13u
X2 m1 D VSS VSS sg13_lv_nmos w=0.4u l=0.13u
X3 m1 D VDD VDD sg13_lv_pmos w=0.6u l=0.13u
X4 s2 s1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
.ends
"""


def need(*paths):
    for path in paths:
        if not Path(path).is_file():
            pytest.fail(f"{path} is missing; run 'make extracted' first")


def case(node="m1", sense=NMOS, charge=50e-15, cell="aplv_dffpg", state=None):
    return Case(cell, node, state or State((("CLK", 0), ("D", 0))), sense, charge)


# ----------------------------------------------------------------------------
# Width reading
# ----------------------------------------------------------------------------

def pulse(sense, low=0.0, end=None, stop=STOP):
    """A struck node that leaves its rail at 0.6 ns, reaches low at 0.7 ns and is back at 1.0 ns.

    The 50 % crossings fall at 0.65 and 0.95 ns, between samples. end is
    the level over the last 1.5 ns, as a share of VDD from the node's own
    rail; low is the deepest point, likewise.
    """
    time = np.array([0.0, 0.5e-9, 0.6e-9, 0.7e-9, 0.9e-9, 1.0e-9, stop - 1.5e-9, stop])
    share = np.array([0, 0, 0, 1 - low, 1 - low, 0, 0, 0], float)
    if end is not None:
        share[-2:] = end
    wave = VDD * (1 - share) if sense == NMOS else VDD * share
    return time, wave


@pytest.mark.parametrize("sense", [NMOS, PMOS])
def test_width_interpolates_both_crossings(sense):
    time, wave = pulse(sense)
    assert setwidth.width(time, wave, sense, VDD, STOP) == pytest.approx(0.3e-9, abs=1e-15)


@pytest.mark.parametrize("sense", [NMOS, PMOS])
def test_a_pulse_of_unequal_depth_reads_its_own_crossings(sense):
    # 75 % deep: 50 % lies two thirds down the 0.1 ns leading edge and one third up the trailing one
    time, wave = pulse(sense, low=0.25)
    expected = (0.9e-9 + 0.1e-9 / 3) - (0.6e-9 + 2 * 0.1e-9 / 3)
    assert setwidth.width(time, wave, sense, VDD, STOP) == pytest.approx(expected, abs=1e-15)


@pytest.mark.parametrize("sense", [NMOS, PMOS])
def test_a_node_that_never_crosses_half_has_width_zero(sense):
    time, wave = pulse(sense, low=0.51)
    assert setwidth.width(time, wave, sense, VDD, STOP) == 0.0


@pytest.mark.parametrize("sense", [NMOS, PMOS])
def test_the_end_band_decides_back_upset_or_not_settled(sense):
    time, wave = pulse(sense, end=0.099)
    assert setwidth.width(time, wave, sense, VDD, STOP) == pytest.approx(0.3e-9, abs=1e-15)
    time, wave = pulse(sense, end=1 - 0.099)
    assert setwidth.width(time, wave, sense, VDD, STOP) is None
    for end in (0.101, 1 - 0.101, 0.5):
        time, wave = pulse(sense, end=end)
        with pytest.raises(SetError, match="not settled"):
            setwidth.width(time, wave, sense, VDD, STOP)


@pytest.mark.parametrize("sense", [NMOS, PMOS])
def test_a_late_excursion_in_the_last_stretch_is_not_settled(sense):
    time, wave = pulse(sense)
    time = np.insert(time, -1, STOP - 0.5e-9)
    wave = np.insert(wave, -1, VDD / 2)
    with pytest.raises(SetError, match="not settled"):
        setwidth.width(time, wave, sense, VDD, STOP)


@pytest.mark.parametrize("sense", [NMOS, PMOS])
def test_a_node_off_its_rail_before_the_strike_fails(sense):
    time, wave = pulse(sense)
    wave[1] = VDD - 0.101 * VDD if sense == NMOS else 0.101 * VDD
    with pytest.raises(SetError, match="before the strike"):
        setwidth.width(time, wave, sense, VDD, STOP)
    wave[1] = VDD - 0.099 * VDD if sense == NMOS else 0.099 * VDD
    assert setwidth.width(time, wave, sense, VDD, STOP) == pytest.approx(0.3e-9, abs=1e-15)


def test_two_pulses_count_from_the_first_crossing_to_the_last():
    time = np.array([0.0, 0.5e-9, 0.6e-9, 0.7e-9, 0.8e-9, 0.9e-9, 1.0e-9, STOP])
    wave = VDD * np.array([1, 1, 1, 0, 1, 0, 1, 1], float)
    # crossings at 0.65, 0.75, 0.85 and 0.95 ns; the time past half alone would be 0.2 ns
    assert setwidth.width(time, wave, NMOS, VDD, STOP) == pytest.approx(0.3e-9, abs=1e-15)


@pytest.mark.parametrize("time, wave, message", [
    ([0.0, 1e-9, 1e-9, STOP], [VDD] * 4, "do not rise"),
    ([0.0, 1e-9, STOP - 1e-10], [VDD] * 3, "not 0 to"),
    ([0.0, STOP], [VDD], "time points but"),
])
def test_a_garbled_waveform_fails(time, wave, message):
    with pytest.raises(SetError, match=message):
        setwidth.width(time, wave, NMOS, VDD, STOP)


# ----------------------------------------------------------------------------
# Target
# ----------------------------------------------------------------------------

def results(*widths):
    return [Result(case(node=f"n{k}"), width) for k, width in enumerate(widths)]


@pytest.mark.parametrize("widths, index", [((300e-12, 350e-12), 1), ((350e-12, 300e-12), 0)])
def test_the_target_is_the_widest_in_either_order(widths, index):
    found = setwidth.widest(results(*widths))
    assert found.width == 350e-12
    assert found.case.node == f"n{index}"
    assert found.upsets == []


@pytest.mark.parametrize("widths", [(300e-12, None, 350e-12), (None, 350e-12, 300e-12)])
def test_an_upset_is_listed_and_leaves_the_target(widths):
    found = setwidth.widest(results(*widths))
    assert found.width == 350e-12
    assert [upset.node for upset in found.upsets] == [f"n{widths.index(None)}"]
    assert len(found.results) == 3


def test_all_upset_or_none_run_fails():
    with pytest.raises(SetError, match="every case upset"):
        setwidth.widest(results(None, None))
    with pytest.raises(SetError, match="no strike case ran"):
        setwidth.widest([])


@pytest.mark.parametrize("charge", [0.0, -50e-15, float("nan"), float("inf"), "fifty"])
def test_a_bad_charge_fails(tmp_path, charge):
    with pytest.raises(SetError, match="charge"):
        setwidth.target(corners.load()["tt"], NETLISTS, tmp_path, charge=charge)
    with pytest.raises(SetError, match="charge"):
        setwidth.stop_time(charge)
    assert not any(tmp_path.iterdir())


def test_models_need_a_corner_or_a_header_with_a_supply(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    assert setwidth.models(header, vdd=1.08).vdd == 1.08
    for vdd in (None, 0.0, float("nan")):
        with pytest.raises(SetError, match="supply"):
            setwidth.models(header, vdd=vdd)
    with pytest.raises(SetError, match="no model header"):
        setwidth.models(tmp_path / "none.spice", vdd=1.2)
    with pytest.raises(SetError, match="its own supply"):
        setwidth.models(corners.load()["tt"], vdd=1.2)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

MODELS = setwidth.Models("tt", VDD, header=Path("/models/header.spice"))
DFFPG_PORTS = ["CLK", "D", "Q", "VDD", "VSS"]
CELEM_PORTS = ["A", "B", "Y", "VDD", "VSS"]


def dffpg_deck(cases):
    return setwidth.deck(MODELS, setwidth.CELLS["aplv_dffpg"], DFFPG_PORTS, None, ["/x/aplv_dffpg.spice"], cases)


def tran_stops(text):
    return [float(line.split()[2]) for line in text.splitlines() if line.startswith("tran ")]


def test_the_strike_sources_and_their_sense():
    text = dffpg_deck([case("m1", NMOS), case("m2", PMOS)])
    assert "istrike0 xdut.m1 vss exp(0 {amp_0} 5e-10 5e-12 5e-10 5e-11)" in text
    assert "istrike1 vdd xdut.m2 exp(0 {amp_1} 5e-10 5e-12 5e-10 5e-11)" in text
    assert "alterparam amp_0=0.00111111\nreset\ntran 1e-12 7.5e-09 0 5e-12\nwrdata case_0.txt v(xdut.m1)" in text
    assert "alterparam amp_0=0\nalterparam amp_1=0.00111111\nreset\n" in text
    assert "xdut clk d q vdd vss aplv_dffpg" in text
    assert ".ic v(xdut.s1)=0" in text
    assert "vclk clk 0 {in_clk}" in text and "vvdd vdd 0 1.2" in text


def test_a_port_is_struck_at_the_top_and_the_load_is_a_flipflop_with_clk_low():
    state = setwidth.CELLS["aplv_celem"].states[1]
    struck = case("Y", PMOS, cell="aplv_celem", state=state)
    text = setwidth.deck(MODELS, setwidth.CELLS["aplv_celem"], CELEM_PORTS, DFFPG_PORTS,
                         ["/x/aplv_celem.spice", "/x/aplv_dffpg.spice"], [struck])
    assert "istrike0 vdd y exp(" in text
    assert "xload vss y load_q vdd vss aplv_dffpg" in text
    assert ".ic v(y)={held_y} v(xload.s1)=0" in text
    assert "alterparam in_a=1.2\nalterparam in_b=1.2\n" in text
    assert '.include "/models/header.spice"' in text and '.include "/x/aplv_dffpg.spice"' in text


def test_the_window_grows_with_the_charge():
    charges = [5e-15, 50e-15, 1e-12]
    stops = tran_stops(dffpg_deck([case(charge=charge) for charge in charges]))
    assert stops == pytest.approx([setwidth.STRIKE + setwidth.RECOVERY + setwidth.RECOVERY_PER_CHARGE * q
                                   for q in charges])
    assert stops[0] - setwidth.STRIKE >= setwidth.RECOVERY
    assert stops[2] > stops[1] > stops[0]


def test_the_double_exponential_integrates_to_the_charge():
    amplitude = setwidth.amplitude(50e-15)
    current = lambda t: amplitude * (math.exp(-t / setwidth.FALL) - math.exp(-t / setwidth.RISE))
    total, _ = integrate.quad(current, 0, 100 * setwidth.FALL, points=[setwidth.RISE, setwidth.FALL])
    assert total == pytest.approx(50e-15, rel=1e-6)
    assert current(0) == 0


def test_ngspice_delivers_the_charge_in_the_stated_sense(tmp_path):
    # Each strike charges 1 pF from 0 V: Q/C = 50 mV, down for nMOS, up for pMOS
    lines = ["* strike charge", ".param amp_0=0 amp_1=0", "vvdd vdd 0 1.2", "vvss vss 0 0",
             "cn n vss 1p", "cp p vss 1p", ".ic v(n)=0 v(p)=0",
             setwidth.strike_line(0, "n", NMOS), setwidth.strike_line(1, "p", PMOS), ".control",
             f"alterparam amp_0={setwidth.amplitude(50e-15)!r}", f"alterparam amp_1={setwidth.amplitude(50e-15)!r}",
             "reset", "tran 1e-12 3e-9 0 1e-12", "wrdata charge.txt v(n) v(p)", "quit", ".endc", ".end", ""]
    data = spice.run(spice.Job("charge", tmp_path, "\n".join(lines), ["charge.txt"]))["charge.txt"]
    assert data["v(n)"][-1] == pytest.approx(-0.05, rel=1e-3)
    assert data["v(p)"][-1] == pytest.approx(0.05, rel=1e-3)
    assert data["v(n)"][data["time"] <= setwidth.STRIKE].max() == pytest.approx(0, abs=1e-9)


def test_a_case_of_another_cell_or_sense_fails():
    with pytest.raises(SetError, match="not of aplv_dffpg"):
        dffpg_deck([case(cell="aplv_celem")])
    with pytest.raises(SetError, match="no strike sense"):
        dffpg_deck([case(sense="both")])
    with pytest.raises(SetError, match="does not set the inputs"):
        dffpg_deck([case(state=State((("D", 0),)))])
    with pytest.raises(SetError, match="no strike case"):
        dffpg_deck([])


# ----------------------------------------------------------------------------
# Inputs that fail
# ----------------------------------------------------------------------------

def test_the_netlist_ports_nets_and_drains_are_read(tmp_path):
    (tmp_path / "small.spice").write_text(SMALL)
    assert setwidth.check_netlist(tmp_path / "small.spice", setwidth.CELLS["aplv_dffpg"]) == DFFPG_PORTS
    kinds = setwidth.drains(tmp_path / "small.spice", "aplv_dffpg")
    assert kinds["m1"] == {NMOS, PMOS} and kinds["s2"] == {NMOS} and "s1" not in kinds


@pytest.mark.parametrize("text, message", [
    (SMALL.replace(" m2 ", " n2 "), "no net m2"),
    (SMALL.replace(" s1 ", " t1 "), "no net s1"),
    (SMALL.replace("aplv_dffpg", "aplv_other"), "no subcircuit"),
    (SMALL.replace(".ends", ""), "no complete subcircuit"),
    (SMALL.replace("CLK D Q", "CLK D"), "has the ports"),
])
def test_a_netlist_without_the_cell_or_a_labelled_net_fails(tmp_path, text, message):
    (tmp_path / "bad.spice").write_text(text)
    with pytest.raises(SetError, match=message):
        setwidth.check_netlist(tmp_path / "bad.spice", setwidth.CELLS["aplv_dffpg"])
    with pytest.raises(SetError, match=message):
        setwidth.target(corners.load()["tt"], {**NETLISTS, "aplv_dffpg": tmp_path / "bad.spice"}, tmp_path / "run")
    assert not (tmp_path / "run").exists()


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(SetError, match="missing"):
        setwidth.check_netlist(tmp_path / "none.spice", setwidth.CELLS["aplv_dffpg"])
    with pytest.raises(SetError, match="no netlist given for aplv_dffpg"):
        setwidth.target(corners.load()["tt"], {"aplv_inv_s1": NETLISTS["aplv_inv_s1"]}, tmp_path)


def test_a_strike_on_a_drain_the_node_lacks_fails(tmp_path):
    # s2 of the small netlist has an nMOS drain only
    (tmp_path / "small.spice").write_text(SMALL)
    cell = setwidth.Cell("aplv_dffpg", tuple(DFFPG_PORTS), ("CLK", "D"), ("s2",))
    with pytest.raises(SetError, match="has none on s2"):
        setwidth.strike_job(MODELS, cell, {"aplv_dffpg": tmp_path / "small.spice"}, [case("s2", PMOS)], tmp_path)


@pytest.mark.parametrize("text", [
    " time v(xdut.m1)\n 0.0 1.2 0.0\n",
    " time v(xdut.m1)\n 0.0 1.2\n 1e-9 abc\n",
    " time v(xdut.m1)\n 0.0 nan\n",
    "",
])
def test_garbled_ngspice_output_fails(tmp_path, text):
    (tmp_path / "case_0.txt").write_text(text)
    with pytest.raises(spice.SpiceError):
        spice.read(tmp_path / "case_0.txt")


def test_missing_output_or_vector_fails(tmp_path):
    cell = setwidth.CELLS["aplv_dffpg"]
    with pytest.raises(SetError, match="no data for case 0"):
        setwidth.results_of({}, cell, [case(), case()], VDD)
    with pytest.raises(spice.SpiceError, match="wrote no"):
        spice.read(tmp_path / "case_0.txt")
    (tmp_path / "case_0.txt").write_text(" time v(xdut.m2)\n 0.0 1.2\n 7.5e-9 1.2\n")
    with pytest.raises(SetError, match="no vector v\\(xdut.m1\\)"):
        setwidth.results_of({"case_0.txt": spice.read(tmp_path / "case_0.txt")}, cell, [case()], VDD)


def test_the_command_line_refuses_a_bad_corner_or_charge(tmp_path, capsys):
    assert setwidth.main(["--corner", "xx", "--work", str(tmp_path)]) == 1
    assert "no corner" in capsys.readouterr().err
    for charge in ("0", "-50f", "nan"):
        with pytest.raises(SystemExit):
            setwidth.main(["--charges", charge, "--work", str(tmp_path)])
    assert not any(tmp_path.iterdir())


def test_the_sweep_strikes_the_sense_opposing_each_level_where_the_drain_exists():
    cell = setwidth.Cell("c", ("A", "Y", "VDD", "VSS"), ("A",), ("Y", "n", "p", "w"), states=(State((("A", 0),)),))
    state = cell.states[0]
    levels = {state: {"Y": 1.081, "n": 0.119, "p": 0.121, "w": 1.079}}
    kinds = {"y": {NMOS, PMOS}, "n": {NMOS}, "p": {PMOS}, "w": {NMOS, PMOS}}
    cases, skipped = setwidth.strikes_for(cell, levels, kinds, VDD, [10e-15, 50e-15])
    assert [(c.node, c.sense, c.charge) for c in cases] == [("Y", NMOS, 10e-15), ("Y", NMOS, 50e-15)]
    assert [(s.node, s.reason) for s in skipped] == [
        ("n", "at 0.119 V, and no pmos drain on it"),
        ("p", "between the rails at 0.121 V"),
        ("w", "between the rails at 1.079 V")]


# ----------------------------------------------------------------------------
# Simulations
# ----------------------------------------------------------------------------

def test_a_latch_node_upsets_and_the_target_stays(tmp_path):
    # Y recovers through its inverter, and q of the small latch flips at 50 fC
    need(LATCH_NETLIST)
    cases = [Case("set_latch", "Y", LATCH_STATE, NMOS, 50e-15), Case("set_latch", "q", LATCH_STATE, NMOS, 50e-15)]
    found = setwidth.run(corners.load()["tt"], LATCH, {"set_latch": LATCH_NETLIST}, cases, tmp_path)
    assert found[0].width > 50e-12 and found[1].upset
    target = setwidth.widest(found)
    assert target.width == found[0].width and target.case == cases[0]
    assert target.upsets == [cases[1]]
    with pytest.raises(SetError, match="every case upset"):
        setwidth.widest(found[1:])


def kit_models():
    library = corners.models()[0]
    if re.search(r"\s", str(library)):
        pytest.fail(f"the kit's model path {library} has a space, which ngspice splits")
    return library


def test_inverter_widths_agree_with_a_behavioural_strike(tmp_path):
    # The same two strikes as separate B-sources that write the double
    # exponential out in time, with a fixed 1 ps step and .meas crossings.
    need(NETLISTS["aplv_inv_s1"], NETLISTS["aplv_dffpg"], BSOURCE_DECK)
    assert spice.subckt_ports(NETLISTS["aplv_inv_s1"], "aplv_inv_s1") == ["A", "Y", "VDD", "VSS"]
    assert spice.subckt_ports(NETLISTS["aplv_dffpg"], "aplv_dffpg") == DFFPG_PORTS
    corner = corners.load()["tt"]
    assert (corner.vdd, corner.temp, corner.section) == (1.2, 25.0, "mos_tt")
    cell = setwidth.CELLS["aplv_inv_s1"]
    cases = [Case(cell.name, node, state, sense, 50e-15) for node, state, sense in cell.targets]
    found = setwidth.run(corner, cell, NETLISTS, cases, tmp_path / "bench")

    text = BSOURCE_DECK.read_text()
    filled = {"MODELS": kit_models(), "NETLIST": NETLISTS["aplv_inv_s1"], "LOAD": NETLISTS["aplv_dffpg"]}
    for key, value in filled.items():
        text = text.replace(f"@{key}@", str(value))
    assert "@" not in text
    folder = tmp_path / "bsource"
    folder.mkdir()
    (folder / ".spiceinit").write_text(spice.spiceinit(corners.models()[1]))
    (folder / "deck.sp").write_text(text)
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:]
    assert not spice.errors(done.stdout), spice.errors(done.stdout)
    printed = {name: float(value) for name, value in re.findall(r"^(width_\w+)\s*=\s*(\S+)", done.stdout, re.M)}
    assert set(printed) == {"width_high", "width_low"}, "a .meas of the B-source deck failed"

    assert found[0].case.state.label == "A=0" and found[0].case.sense == NMOS
    assert found[0].width == pytest.approx(printed["width_high"], rel=0.03)
    assert found[1].width == pytest.approx(printed["width_low"], rel=0.03)
