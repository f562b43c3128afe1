# ----------------------------------------------------------------------------
# test_characterise.py    Table cases, edge figures and leakage states
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from apsel import library
from apsel.characterise import combinational as comb
from apsel.characterise.corners import Corner
from apsel.characterise.measure import MeasureError
from apsel.characterise.spice import SpiceError, Vectors

TT = Corner("tt", "tt", 1.2, 25)
INVERTER = library.cell("aplv_inv_s1")


def test_ramp_covers_the_slew_over_sixty_percent():
    assert comb.ramp(0.3294) == pytest.approx(0.549e-9)


def test_loads_follow_the_drive():
    assert comb.loads(INVERTER) == (0.0005, 0.0117, 0.0324, 0.09, 0.15)


def test_cases_fill_the_grid():
    table = comb.cases(INVERTER)
    assert len(table) == 25
    assert {(c.slew, c.load) for c in table} == {(i, j) for i in range(5) for j in range(5)}
    last = table[-1]
    assert last.stop == pytest.approx(comb.START + comb.ramp(2.5074) + 1e-9 + 4e4 * 0.15e-12 / 0.5)


def synthetic(case, rising, delay=30e-12, out_ramp=50e-12, supply=0.0, pin=0.0):
    """An ideal inverter's input and output for one input edge."""
    time = np.linspace(0, case.stop, 20001)
    share = np.clip((time - comb.START) / case.ramp, 0, 1)
    a = share if rising else 1 - share
    middle = comb.START + case.ramp / 2 + delay
    out_share = np.clip((time - middle) / out_ramp + 0.5, 0, 1)
    y = 1 - out_share if rising else out_share
    return Vectors("synthetic", {"time": time, "v(a)": a * TT.vdd, "v(y)": y * TT.vdd,
                                 "i(vvdd)": np.full_like(time, -supply), "i(va)": np.full_like(time, -pin)})


def test_edge_figures_by_hand():
    case = comb.cases(INVERTER)[0]
    rises, figures, _ = comb.edge_figures(synthetic(case, True), INVERTER, TT, case, "A", "Y", {}, True)
    assert not rises
    assert figures["delay"] == pytest.approx(30e-12, abs=0.1e-12)
    assert figures["slew"] == pytest.approx(0.6 * 50e-12, abs=0.1e-12)

    rises, figures, _ = comb.edge_figures(synthetic(case, False, delay=45e-12), INVERTER, TT, case, "A", "Y", {}, False)
    assert rises
    assert figures["delay"] == pytest.approx(45e-12, abs=0.1e-12)


def test_energy_and_pin_charge_by_hand():
    # A steady 1 uA from VDD over the window, with no leakage at either end,
    # would be wrong for a real cell but gives an exact hand figure
    case = comb.cases(INVERTER)[0]
    wave = synthetic(case, False, supply=1e-6, pin=-2e-6)
    wave["i(vvdd)"][0] = wave["i(vvdd)"][-1] = 0.0
    _, figures, charge = comb.edge_figures(wave, INVERTER, TT, case, "A", "Y", {}, False)
    window = case.stop - comb.START
    assert figures["energy"] == pytest.approx(1e-6 * window * 1.2 - case.capacitance * 1.44, rel=1e-3)
    assert charge == pytest.approx(2e-6 * window / 1.2, rel=1e-3)


def test_output_that_does_not_switch_fails():
    case = comb.cases(INVERTER)[0]
    wave = synthetic(case, True)
    wave["v(y)"] = np.full_like(wave["time"], 1.2)
    with pytest.raises(MeasureError, match="window is too short or the cell does not switch"):
        comb.edge_figures(wave, INVERTER, TT, case, "A", "Y", {}, True)


def test_edge_of_the_wrong_sense_fails():
    # An output that follows its input is not the inverter's
    case = comb.cases(INVERTER)[0]
    wave = synthetic(case, True)
    wave["v(y)"] = wave["v(a)"]
    with pytest.raises(MeasureError):
        comb.edge_figures(wave, INVERTER, TT, case, "A", "Y", {}, True)


def test_missing_vector_fails():
    case = comb.cases(INVERTER)[0]
    wave = synthetic(case, True)
    del wave["i(va)"]
    with pytest.raises(SpiceError, match="no vector i\\(va\\)"):
        comb.edge_figures(wave, INVERTER, TT, case, "A", "Y", {}, True)


# ----------------------------------------------------------------------------
# Leakage states
# ----------------------------------------------------------------------------

def states(low_supply, high_supply, high_gate, y_low=1.2, y_high=0.0):
    def one(supply, y, gate):
        return Vectors("state", {"i(vvdd)": np.array([-supply]), "v(vdd)": np.array([1.2]),
                                 "v(y)": np.array([y]), "i(va)": np.array([-gate])})
    return {"state_0.txt": one(low_supply, y_low, 0.0), "state_1.txt": one(high_supply, y_high, high_gate)}


def test_leakage_counts_every_source():
    # 10 pA from VDD; with A high also 20 pA from the input source
    figures = comb.leakage(INVERTER, TT, states(10e-12, 10e-12, 20e-12))
    assert figures[0] == ({"A": 0}, pytest.approx(12.0))
    assert figures[1] == ({"A": 1}, pytest.approx(36.0))


def test_leakage_state_that_contradicts_the_function_fails():
    with pytest.raises(MeasureError, match="not 0 V"):
        comb.leakage(INVERTER, TT, states(10e-12, 10e-12, 0.0, y_high=1.2))


def test_supply_taking_current_in_fails():
    with pytest.raises(MeasureError, match="takes current in"):
        comb.leakage(INVERTER, TT, states(-10e-12, 10e-12, 0.0))


def test_netlist_without_the_cell_ports_fails(tmp_path):
    netlist = tmp_path / "aplv_inv_s1.spice"
    netlist.write_text(".subckt aplv_inv_s1 A VDD VSS\n.ends\n")
    with pytest.raises(SpiceError, match="lacks the ports Y"):
        comb.leakage_job(INVERTER, TT, netlist, "models.lib", tmp_path)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_unknown_corner_fails(tmp_path, capsys):
    from apsel.characterise.__main__ import main
    assert main(["--corners", "ff", "--cells", "aplv_inv_s1", "-o", str(tmp_path)]) == 1
    assert "has no corner ff" in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path, capsys):
    from apsel.characterise.__main__ import main
    assert main(["--corners", "tt", "--cells", "aplv_inv_s1", "--netlists", str(tmp_path),
                 "-o", str(tmp_path / "lib")]) == 1
    assert "signoff extract" in capsys.readouterr().err
    assert not (tmp_path / "lib").exists()


# ----------------------------------------------------------------------------
# Pin capacitance over side states
# ----------------------------------------------------------------------------

def test_capacitance_takes_the_greatest_state_in_both_orders():
    assert comb.pin_capacitance("x/A", [(0.004, 0.006), (0.005, 0.003)]) == (0.005, 0.006)
    assert comb.pin_capacitance("x/A", [(0.005, 0.003), (0.004, 0.006)]) == (0.005, 0.006)


@pytest.mark.parametrize("pairs", [[], [(0.004, -0.001)], [(0.0, 0.004)]])
def test_capacitance_without_a_positive_charge_fails(pairs):
    with pytest.raises(MeasureError):
        comb.pin_capacitance("x/A", pairs)


# ----------------------------------------------------------------------------
# Cells that hold state
# ----------------------------------------------------------------------------

def test_each_cell_goes_to_its_characteriser():
    from apsel.characterise import __main__ as cli, sequential, statetable
    kinds = {name: cli.kind(library.cell(name)) for name in ("aplv_inv_s1", "aplv_tap", "aplv_celem", "aplv_dffpg")}
    assert kinds == {"aplv_inv_s1": comb, "aplv_tap": comb, "aplv_celem": statetable, "aplv_dffpg": sequential}


def test_one_process_for_each_constraint_table(tmp_path):
    from apsel.characterise import sequential
    netlist = tmp_path / "aplv_dffpg.spice"
    nets = " ".join(["ckn", "ckp", "m1", "m2", "dl", "gd", "gdb", "gdp", "c1", "c1b", "s1", "s2"])
    netlist.write_text(f".subckt aplv_dffpg CLK D Q VDD VSS\nX0 {nets} model\n.ends\n")
    jobs = {job.name.split("/")[-1]: job for job in sequential.jobs(library.cell("aplv_dffpg"), TT, netlist,
                                                                     "models.lib", tmp_path)}
    assert set(jobs) == {"leakage", "clock_q_rise", "clock_q_fall", "passive", "setup_rise", "setup_fall",
                         "hold_rise", "hold_fall", "width_high", "width_low", "pushout"}
    for table in ("setup_rise", "setup_fall", "hold_rise", "hold_fall"):
        assert jobs[table].deck.count("\n* setup_") + jobs[table].deck.count("\n* hold_") == 9
        assert jobs[table].deck.count("reset") > 9 * 4 and "tran" in jobs[table].deck
    for table in ("setup_rise", "setup_fall", "hold_rise", "hold_fall", "width_high", "width_low", "pushout"):
        assert jobs[table].deck.count("$&latch_3") == jobs[table].deck.count("\ntran ") > 0
    assert len({job.folder for job in jobs.values()}) == len(jobs)
