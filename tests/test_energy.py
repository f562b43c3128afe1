# ----------------------------------------------------------------------------
# test_energy.py    Clock edge energy bench against the Liberty
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess

import numpy as np
import pytest

from apsel import library
from apsel.characterise import sequential
from apsel.studies import energy
from apsel.studies.energy import Edge, EnergyError

from conftest import CASES, ROOT

DECK = ROOT / "benches" / "clock_energy.sp"
LIB = CASES / "energy" / "cell.lib"
LOG = CASES / "energy" / "run.txt"
STANDIN = CASES / "energy" / "standin.sp"
VDD = 1.08
FLOP = library.cell("aplv_dffpg")


def log_copy(tmp_path, old=None, new=None):
    text = LOG.read_text()
    if old is not None:
        if old not in text:
            pytest.fail(f"the case log holds no {old!r}")
        text = text.replace(old, new, 1)
    (tmp_path / energy.LOG).write_text(text)
    return tmp_path / energy.LOG


def lib_copy(tmp_path, old, new):
    text = LIB.read_text()
    if old not in text:
        pytest.fail(f"the case Liberty holds no {old!r}")
    path = tmp_path / "cell.lib"
    path.write_text(text.replace(old, new, 1))
    return path


# ----------------------------------------------------------------------------
# Figure, against a hand calculation
# ----------------------------------------------------------------------------

def test_case_by_hand(tmp_path, capsys):
    # CLK rise 2.0 fJ; Q fall 16.0 and rise 15.0 fJ at the middle entry
    assert energy.entries(LIB, 0.3294, 0.04536) == pytest.approx({0: 18.0, 1: 17.0})
    log_copy(tmp_path)
    assert energy.main(["--work", str(tmp_path), "--corner", "ss", "--vdd", str(VDD), "--liberty", str(LIB)]) == 0
    out = capsys.readouterr().out
    # |18 - 20| / 20 against |17 - 16| / 16
    assert "error_pct = 10.00" in out.splitlines()


def test_worst_in_both_orders():
    close, far = Edge(0, 20.0, 19.5), Edge(1, 16.0, 17.0)
    assert energy.worst([close, far]) is far
    assert energy.worst([far, close]) is far


def test_error_has_no_sense():
    assert Edge(0, 20.0, 18.0).error == pytest.approx(Edge(0, 20.0, 22.0).error) == pytest.approx(10.0)


def test_worst_refuses_nothing():
    with pytest.raises(EnergyError):
        energy.worst([])


def test_zero_energy_refused():
    with pytest.raises(EnergyError):
        Edge(0, 0.0, 1.0).error


# ----------------------------------------------------------------------------
# Levels
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("volts, settled", [(0.099 * VDD, True), (0.101 * VDD, False),
                                            (0.901 * VDD, True), (0.899 * VDD, False)])
def test_write_net_just_past_the_rail_share(volts, settled):
    found = energy.read_log(LOG)
    found["start0_gd"] = volts
    if settled:
        energy.check_levels(found, VDD)
    else:
        with pytest.raises(EnergyError, match="start0_gd"):
            energy.check_levels(found, VDD)


@pytest.mark.parametrize("drift, settled", [(4.99e-9, True), (5.01e-9, False), (-4.99e-9, True), (-5.01e-9, False)])
def test_supply_current_just_past_its_drift(drift, settled):
    found = energy.read_log(LOG)
    found["ahead1"], found["early1"] = -4e-9, -4e-9 + drift
    if settled:
        energy.check_levels(found, VDD)
    else:
        with pytest.raises(EnergyError, match="not settled"):
            energy.check_levels(found, VDD)


@pytest.mark.parametrize("name, volts", [("start0_q", 0.0), ("stop0_q", VDD), ("start1_q", VDD), ("stop1_q", 0.0)])
def test_q_at_the_wrong_rail(name, volts):
    found = energy.read_log(LOG)
    found[name] = volts
    with pytest.raises(EnergyError, match=name):
        energy.check_levels(found, VDD)


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("old, new", [
    ("store1_fj           =  1.60000e+01", ""),                                      # not measured
    ("store1_fj           =  1.60000e+01", "store1_fj = 16\nstore1_fj = 16"),        # twice
    ("store1_fj           =  1.60000e+01", "store1_fj = failed"),                    # not a number
    ("store1_fj           =  1.60000e+01", "store1_fj = nan"),                       # not finite
])
def test_log_refused(tmp_path, old, new):
    with pytest.raises(EnergyError):
        energy.read_log(log_copy(tmp_path, old, new))


def test_missing_log(tmp_path):
    with pytest.raises(EnergyError):
        energy.read_log(tmp_path / energy.LOG)


@pytest.mark.parametrize("old, new", [
    ('index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");\n          values ("0.0010',
     'index_1 ("0.0186, 0.0966, 0.33, 1.263, 2.5074");\n          values ("0.0010'),   # CLK slew not held
    ('index_2 ("0.0007, 0.01638, 0.04536, 0.126, 0.21");\n          values ("0.0201',
     'index_2 ("0.0007, 0.01638, 0.05, 0.126, 0.21");\n          values ("0.0201'),    # Q load not held
    ('related_pin : "CLK";', 'related_pin : "D";'),                                 # no Q power from CLK
    ("pin (CLK) {", "pin (CK) {"),                                                  # no CLK pin
    ("0.0121, 0.0122, 0.0150", "0.0121, 0.0150"),                                   # short row
    ("cell (aplv_dffpg)", "cell (aplv_dff)"),                                       # no cell
])
def test_liberty_refused(tmp_path, old, new):
    with pytest.raises(EnergyError):
        energy.entries(lib_copy(tmp_path, old, new), 0.3294, 0.04536)


def test_tabled_refuses_a_doubled_group(tmp_path):
    text = LIB.read_text()
    group = text[text.index("      internal_power () {\n        when : \"CLK\";"):text.index("    pin (Q) {")]
    group = group[:group.rindex("    }")]
    path = tmp_path / "cell.lib"
    path.write_text(text.replace(group, group + group, 1))
    with pytest.raises(EnergyError, match="twice"):
        energy.tabled(path, FLOP)


def test_tabled_refuses_another_index(tmp_path):
    # a D table whose slew index is not the characteriser's
    path = lib_copy(tmp_path, 'index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");\n          values ("0.0300',
                    'index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.6");\n          values ("0.0300')
    with pytest.raises(EnergyError, match="D rise_power slew"):
        energy.tabled(path, FLOP)


def test_missing_liberty(tmp_path):
    with pytest.raises(EnergyError):
        energy.entries(tmp_path / "none.lib", 0.3294, 0.04536)


@pytest.mark.parametrize("argv", [
    ["--corner", "ss"],                       # no supply
    ["--corner", "ss", "--vdd", "1.2"],       # the deck ran at 1.08 V
    ["--vdd", "1.08"],                        # no corner
    ["--corner", "nokit", "--vdd", "1.08"],   # no Liberty of that corner
])
def test_main_refuses(tmp_path, argv, capsys):
    log_copy(tmp_path)
    assert energy.main(["--work", str(tmp_path), *argv]) == 1
    assert "apsel.studies.energy:" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# The deck, against a hand calculation
# ----------------------------------------------------------------------------

def test_deck_on_a_standin(tmp_path):
    """The stand-in draws CX VDD^2 on each clock edge beyond its steady current, and Q's load from VDD."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    supply, cx = 1.2, 20e-15
    title, body = DECK.read_text().split("\n", 1)
    (tmp_path / "run.sp").write_text(f"{title}\n.param vdd={supply}\n.include {STANDIN}\n{body}")
    done = subprocess.run([ngspice, "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    (tmp_path / energy.LOG).write_text(done.stdout + done.stderr)
    assert done.returncode == 0, done.stdout[-2000:]
    found = energy.read_log(tmp_path / energy.LOG)
    energy.check_levels(found, supply)
    expected = cx * supply ** 2 * 1e15
    # 28.8 fJ; a missing leakage term adds 7.7 fJ, a missing or misplaced C V^2 65 fJ
    assert found["store0_fj"] == pytest.approx(expected, rel=0.01)
    assert found["store1_fj"] == pytest.approx(expected, rel=0.01)


# ----------------------------------------------------------------------------
# Study of every entry
# ----------------------------------------------------------------------------

WINDOWS = ("data_rise_open", "data_fall_open", "clock_rise_0", "data_rise_shut", "data_fall_shut", "clock_fall_0",
           "clock_fall_1", "clock_rise_1")


def hand_edges():
    """Figures whose entries equal the case Liberty's, in J and pJ."""
    energies = {"data_rise_open": 30.0, "data_fall_open": 40.0, "data_rise_shut": -0.5, "data_fall_shut": 1.0}
    passive = {k: {label: ((energies.get(label, 0.0) + (0.1 * k if "open" in label else 0.0)) * 1e-15, 1e-15)
                   for label in WINDOWS} for k in range(5)}
    clock_rise = np.array([1.0, 1.1, 2.0, 3.0, 4.0]) * 1e-15
    clock_fall = np.array([9.0, 9.1, 9.2, 9.3, 9.4]) * 1e-15
    rise = np.array([[0.0101 + 0.001 * i + 0.0001 * j for j in range(5)] for i in range(5)])
    fall = np.array([[0.0201 + 0.001 * i + 0.0001 * j for j in range(5)] for i in range(5)])
    rise[2, 2], fall[2, 2] = 0.0150, 0.0160
    return sequential.Edges(passive, {"rise_energy": rise, "fall_energy": fall}, [], clock_rise, clock_fall)


def test_tabled_reads_every_entry():
    found = energy.tabled(LIB, FLOP)
    assert len(found) == 2 * 5 + 2 * 2 * 5 + 2 * 25
    assert found[("CLK", "", "rise_power", (2,))] == pytest.approx(2.0)
    assert found[("D", "!CLK", "fall_power", (1,))] == pytest.approx(40.1)
    assert found[("D", "CLK", "rise_power", (0,))] == pytest.approx(-0.5)
    assert found[("Q", "CLK", "fall_power", (2, 2))] == pytest.approx(16.0)


def test_computed_against_the_case_by_hand():
    rows = energy.compared(energy.computed(FLOP, hand_edges()), energy.tabled(LIB, FLOP))
    assert len(rows) == 80
    assert rows[0][0] == pytest.approx(0.0, abs=1e-6)


def test_compared_puts_the_worst_first_in_both_orders():
    bounds = {("CLK", "", "rise_power", (0,)): 10.0, ("CLK", "", "rise_power", (1,)): 10.0}
    one = {("CLK", "", "rise_power", (0,)): 9.0, ("CLK", "", "rise_power", (1,)): 10.5}
    other = dict(reversed(list(one.items())))
    for found in (one, other):
        rows = energy.compared(found, bounds)
        assert rows[0][1] == ("CLK", "", "rise_power", (0,)) and rows[0][0] == pytest.approx(100 / 9)


@pytest.mark.parametrize("found", [
    {("CLK", "", "rise_power", (0,)): 9.0},                                         # an entry missing
    {("CLK", "", "rise_power", (0,)): 9.0, ("CLK", "", "rise_power", (1,)): 0.0},   # zero
    {},
])
def test_compared_refuses(found):
    bounds = {("CLK", "", "rise_power", (0,)): 10.0, ("CLK", "", "rise_power", (1,)): 10.0}
    with pytest.raises(EnergyError):
        energy.compared(found, bounds)


@pytest.mark.parametrize("error, over", [(4.99, 0), (5.0, 0), (5.01, 1)])
def test_share_just_past_five_percent(error, over):
    assert energy.beyond([(error, None, 0, 0), (1.0, None, 0, 0)]) == over


def test_study_refuses_a_missing_netlist(tmp_path, capsys):
    assert energy.main(["--study", "--netlist", str(tmp_path / "none.spice"), "--work", str(tmp_path)]) == 1
    assert "no netlist" in capsys.readouterr().err
