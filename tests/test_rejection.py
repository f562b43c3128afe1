# ----------------------------------------------------------------------------
# test_rejection.py    Guard-gate rejection bench of aplv_dffpg
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from apsel.characterise import corners, spice
from apsel.studies import rejection
from conftest import ROOT

NETLIST = ROOT / "build" / "extracted" / "aplv_dffpg.spice"
VDD = 1.2
PORTS = ["CLK", "D", "Q", "VDD", "VSS"]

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

def tran_stop(text):
    line = next(line for line in text.splitlines() if line.startswith("tran "))
    return float(line.split()[2])


@pytest.mark.parametrize("stored, rail, data", [(1, "vss", "vd d 0 0"), (0, "vdd", "vd d 0 {vdd}")])
def test_deck_has_the_switch_to_the_far_rail(stored, rail, data):
    text = rejection.deck("* header", PORTS, stored, [100e-12, 2e-9])
    assert f"bswitch xdut.m1 {rail} i=v(xdut.m1,{rail})*v(closed)*0.01" in text
    assert "bswitch xdut.m1 " + ("vdd" if stored else "vss") not in text
    assert data in text
    assert "vclosed closed 0 pwl(0 0 3e-09 0 3.005e-09 1 {3e-09+width} 1 {3.005e-09+width} 0)" in text
    assert "xdut clk d q vdd vss aplv_dffpg" in text
    assert "foreach width 1e-10 2e-09\nalterparam width=$width\nreset\n" in text
    assert "wrdata case_{$width}.txt v(xdut.m1) v(xdut.c1) v(q)" in text


def test_window_ends_six_ns_after_the_widest_pulse():
    text = rejection.deck("* header", PORTS, 1, [100e-12, 2e-9, 300e-12])
    pulse_end = rejection.OPENS + 2e-9 + rejection.EDGE
    assert tran_stop(text) - pulse_end >= 6e-9 - 1e-15
    assert rejection.CLOCK + rejection.RAMP / 2 < rejection.OPENS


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
    time = np.array([0.0, rejection.OPENS, rejection.OPENS + 1e-9, stop - 0.5e-9, stop])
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
