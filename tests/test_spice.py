# ----------------------------------------------------------------------------
# test_spice.py    ngspice runs, their errors and their data files
# ----------------------------------------------------------------------------

import pytest

from apsel.characterise import corners, spice
from apsel.characterise.spice import Job, SpiceError
from conftest import CASES, ROOT


def test_data_file(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a) i(vvdd)\n 0 0 -1e-12\n 1e-12 0.6 -2e-12\n")
    data = spice.read(path)
    assert data["v(a)"].tolist() == [0, 0.6]
    with pytest.raises(SpiceError, match="no vector v\\(y\\)"):
        data["v(y)"]


@pytest.mark.parametrize("text", [
    "",
    " time v(a)\n",
    " time v(a)\n 0 0.1 0.2\n",
    " time v(a)\n 0 abc\n",
    " time v(a)\n 0 nan\n",
])
def test_garbled_data_file_fails(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(SpiceError):
        spice.read(path)


def test_missing_data_file_fails(tmp_path):
    with pytest.raises(SpiceError, match="wrote no"):
        spice.read(tmp_path / "none.txt")


def test_log_errors():
    assert spice.errors("Note: No compatibility mode selected!\nNo. of Data Rows : 20\n") == []
    assert spice.errors("Error: unknown subckt: xdut\n")
    assert spice.errors("doAnalyses: TRAN:  Timestep too small; time = 1e-10\n")
    assert spice.errors("    Simulation interrupted due to error!\n")


def test_ports_of_a_netlist(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text("* x\n.subckt cell A Y VDD VSS\n.ends cell\n")
    assert spice.subckt_ports(path, "cell") == ["A", "Y", "VDD", "VSS"]
    with pytest.raises(SpiceError, match="no subcircuit"):
        spice.subckt_ports(path, "other")
    with pytest.raises(SpiceError, match="signoff extract"):
        spice.subckt_ports(tmp_path / "none.spice", "cell")


# ----------------------------------------------------------------------------
# Real ngspice runs
# ----------------------------------------------------------------------------

def divider(tmp_path, body):
    deck = "* divider\n" + body + "\n.control\nop\nwrdata out.txt v(mid) i(v1)\nquit\n.endc\n.end\n"
    return Job("divider", tmp_path / "run", deck, ["out.txt"])


def test_run_gives_the_operating_point(tmp_path):
    job = divider(tmp_path, "v1 top 0 1.2\nr1 top mid 1k\nr2 mid 0 3k")
    data = spice.run(job, osdi=[])["out.txt"]
    assert data["v(mid)"][0] == pytest.approx(0.9)
    assert data["i(v1)"][0] == pytest.approx(-0.3e-3)


def test_ngspice_error_fails(tmp_path):
    job = divider(tmp_path, "v1 top 0 1.2\nr1 top mid 1k\nxbad mid 0 nosuchcell")
    with pytest.raises(SpiceError, match="ngspice failed"):
        spice.run(job, osdi=[])


def test_output_that_was_not_written_fails(tmp_path):
    job = divider(tmp_path, "v1 top 0 1.2\nr1 top mid 1k\nr2 mid 0 3k")
    job.outputs.append("other.txt")
    with pytest.raises(SpiceError, match="wrote no other.txt"):
        spice.run(job, osdi=[])


def test_kit_models_are_found():
    library, osdi = corners.models()
    assert library.name == "cornerMOSlv.lib"
    assert [p.name for p in osdi] == ["psp103.osdi", "psp103_nqs.osdi"]


def test_missing_kit_fails(tmp_path):
    with pytest.raises(corners.CornerError, match="missing"):
        corners.models(pdk_root=tmp_path)


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

def test_corners_of_the_specification():
    table = corners.load()
    assert (table["tt"].vdd, table["tt"].temp, table["tt"].section) == (1.2, 25, "mos_tt")
    assert (table["ss"].vdd, table["ss"].temp, table["ss"].section) == (1.08, 125, "mos_ss")


@pytest.mark.parametrize("text, message", [
    ('kit = "nokit"\n[[corner]]\nname="tt"\nprocess="tt"\nvdd=1.2\ntemp=25\n', "only ihp-sg13g2"),
    ('kit = "ihp-sg13g2"\n', "no \\[\\[corner\\]\\]"),
    ('kit = "ihp-sg13g2"\n[[corner]]\nname="tt"\nprocess="xx"\nvdd=1.2\ntemp=25\n', "process"),
    ('kit = "ihp-sg13g2"\n[[corner]]\nname="tt"\nprocess="tt"\ntemp=25\n', "lacks"),
    ('kit = "ihp-sg13g2"\n[[corner]\n', "not TOML"),
])
def test_bad_limits_file_fails(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(corners.CornerError, match=message):
        corners.load(path)


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(corners.CornerError, match="can't read"):
        corners.load(tmp_path / "none.toml")


def test_a_header_file_keeps_its_own_seed(tmp_path):
    text = spice.header_file("t", tmp_path / "header.spice", tmp_path / "cell.spice", {"vdd": 1.08, "width": 1e-10})
    lines = text.splitlines()
    assert lines[1] == f'.include "{(tmp_path / "header.spice").resolve()}"'
    assert "seed=" not in text and lines[2] == ".option method=gear reltol=1e-4"
    assert lines[3] == ".param vdd=1.08 width=1e-10"
    assert lines[4] == f'.include "{(tmp_path / "cell.spice").resolve()}"'
