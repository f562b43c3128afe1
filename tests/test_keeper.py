# ----------------------------------------------------------------------------
# test_keeper.py    Keeper hold bench of aplv_celem
# ----------------------------------------------------------------------------

import subprocess

import numpy as np
import pytest

from apsel.characterise import corners, spice
from apsel.studies import keeper
from conftest import ROOT

NETLIST = ROOT / "build" / "extracted" / "aplv_celem.spice"

SMALL = """* probe
.subckt aplv_celem A B Y VDD VSS
X0 Y yk kp VDD sg13_lv_pmos w=0.15u l=0.13u
X1 kp yk VDD VDD sg13_lv_pmos w=0.15u l=0.13u
X2 yk Y VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends aplv_celem
"""


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def test_the_loop_gates_move_to_their_own_port():
    text, ports = keeper.opened(SMALL)
    assert ports == ["A", "B", "Y", "VDD", "VSS"]
    assert text.splitlines()[0] == ".subckt aplv_celem_open A B Y VDD VSS yk yk_held"
    assert "X0 Y yk_held kp VDD" in text and "X1 kp yk_held VDD VDD" in text
    # The sense inverter still drives yk
    assert "X2 yk Y VSS VSS" in text


@pytest.mark.parametrize("text, message", [
    (SMALL.replace("aplv_celem", "aplv_other"), "no subcircuit"),
    (SMALL.replace(".ends aplv_celem", ""), "no .ends"),
    (SMALL.replace(" yk ", " yq "), "no device"),
    (SMALL.replace("A B Y VDD VSS", "A B Y VDD VSS yk"), "is a port"),
])
def test_bad_netlists_fail(text, message):
    with pytest.raises(keeper.KeeperError, match=message):
        keeper.opened(text)


# ----------------------------------------------------------------------------
# Hold figure
# ----------------------------------------------------------------------------

def test_hold_stops_at_the_last_point_within_the_band():
    vdd = 1.0
    sweep = np.array([0.0, 0.1, 0.2, 0.3])
    # 0.899 V is 10.1 % below the rail, 0.9 V exactly at the band's edge
    assert keeper.hold(sweep, [1.0, 0.95, 0.9, 0.899], 1.0, vdd) == pytest.approx(0.2)
    assert keeper.hold(sweep, [1.0, 0.95, 0.899, 0.9], 1.0, vdd) == pytest.approx(0.1)


def test_hold_for_a_low_value_and_a_negative_sweep():
    assert keeper.hold([0.0, -0.1, -0.2], [0.0, 0.05, 0.2], 0.0, 1.0) == pytest.approx(0.1)


def test_a_lost_state_at_the_start_is_zero_and_a_full_hold_is_the_sweep_end():
    assert keeper.hold([0.0, 0.1], [0.5, 0.5], 1.0, 1.0) == 0.0
    assert keeper.hold([0.0, 0.1, 1.2], [1.0, 1.0, 0.95], 1.0, 1.0) == pytest.approx(1.2)


@pytest.mark.parametrize("sweep, y", [([], []), ([0.0, 0.1], [1.0]), ([0.0, 0.2, 0.1], [1, 1, 1])])
def test_garbled_sweeps_fail(sweep, y):
    with pytest.raises(keeper.KeeperError):
        keeper.hold(sweep, y, 1.0, 1.0)


def results(holds):
    """Four cases whose Y leaves its band just after the given source."""
    out = {}
    for k, (_, _, y) in enumerate(keeper.CASES):
        sweep = np.arange(0, 0.5, 0.01)
        level = np.where(sweep <= holds[k] + 1e-9, y, 0.5)
        out[f"case_{k}.txt"] = {"v-sweep": sweep, "v(y)": level}
    return out


@pytest.mark.parametrize("holds", [(0.2, 0.3, 0.4, 0.1), (0.1, 0.4, 0.3, 0.2)])
def test_margin_is_the_least_case_in_either_order(holds):
    found, least = keeper.margin(results(holds), 1.0)
    assert least == pytest.approx(100.0)
    assert [round(found[k], 3) for k in range(4)] == list(holds)


def test_a_missing_case_fails():
    data = results((0.1, 0.2, 0.3, 0.4))
    del data["case_2.txt"]
    with pytest.raises(keeper.KeeperError, match="case 2"):
        keeper.margin(data, 1.0)


def test_missing_inputs_fail(tmp_path):
    assert keeper.main(["--header", str(tmp_path / "none.spice"), "--netlist", str(NETLIST), "--vdd", "1.2",
                        "--work", str(tmp_path)]) == 1


# ----------------------------------------------------------------------------
# Second simulation: operating points at fixed opposing sources
# ----------------------------------------------------------------------------

def header(tmp_path, corner):
    library, _ = corners.models()
    path = tmp_path / "header.spice"
    path.write_text(f'.lib "{library}" {corner.section}\n.temp 125\n.option seed=1\n')
    return path


def test_sweep_agrees_with_fixed_operating_points(tmp_path):
    # Case A=1 B=0 with Y high at tt: the sweep's figure against a bisection
    # of separate operating points, each from the held state.
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; run 'make extracted' first")
    corner = corners.load()["tt"]
    head = header(tmp_path, corner)
    text, ports = keeper.opened(NETLIST.read_text())
    (tmp_path / "open.spice").write_text(text)
    job = spice.Job("sweep", tmp_path / "sweep", keeper.deck(head, tmp_path / "open.spice", ports, corner.vdd),
                    [f"case_{k}.txt" for k in range(4)])
    found, _ = keeper.margin(spice.run(job), corner.vdd)

    def holds(volts):
        lines = [f'.include "{head}"', f'.include "{tmp_path / "open.spice"}"',
                 f"xdut {' '.join(p.lower() for p in ports)} yk ykh aplv_celem_open",
                 f"vvdd vdd 0 {corner.vdd}", "vvss vss 0 0", f"va a 0 {corner.vdd}", "vb b 0 0",
                 f"vhold ykh yk dc {volts}", f".nodeset v(y)={corner.vdd} v(yk)=0",
                 ".control", "op", "print v(y)", "quit", ".endc", ".end"]
        folder = tmp_path / f"op_{volts:.4f}"
        folder.mkdir()
        (folder / ".spiceinit").write_text(spice.spiceinit(corners.models()[1]))
        (folder / "deck.sp").write_text("* op\n" + "\n".join(lines) + "\n")
        out = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True).stdout
        level = float(out.split("v(y) = ")[1].split()[0])
        return abs(level - corner.vdd) <= keeper.HELD * corner.vdd

    low, high = 0.0, corner.vdd
    assert holds(low)
    if holds(high):
        assert found[0] == pytest.approx(corner.vdd)
        return
    for _ in range(11):
        middle = (low + high) / 2
        low, high = (middle, high) if holds(middle) else (low, middle)
    assert found[0] == pytest.approx(low, abs=3e-3)
