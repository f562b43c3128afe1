# ----------------------------------------------------------------------------
# test_energy.py    Clock edge energy bench against the Liberty
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess

import pytest

from apsel.studies import energy
from apsel.studies.energy import Edge, EnergyError

from conftest import CASES, ROOT

DECK = ROOT / "benches" / "clock_energy.sp"
LIB = CASES / "energy" / "cell.lib"
LOG = CASES / "energy" / "run.txt"
STANDIN = CASES / "energy" / "standin.sp"
VDD = 1.08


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
