# ----------------------------------------------------------------------------
# test_qcrit.py    Critical-charge bench of the flip-flops
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from apsel.characterise import corners, spice
from apsel.characterise.spice import Job, SpiceError
from apsel.studies import qcrit

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "extracted" / "aplv_dffpg.spice"
VDD = 1.2
CASE = qcrit.Case("aplv_dffpg", "s1", 1, 0, qcrit.NMOS)


# ----------------------------------------------------------------------------
# Bisection
# ----------------------------------------------------------------------------

def bisect(critical, case=CASE):
    """A search driven by a node that upsets from critical fC up."""
    search = qcrit.Search(case)
    while (charge := search.next()) is not None:
        search.record(charge, qcrit.UPSET if charge >= critical else qcrit.HOLDS)
        assert len(search.trail) <= 14
    return search


@pytest.mark.parametrize("critical", [2, 3, 9, 11, 50, 51, 333, 999, 1000])
def test_bisection_ends_one_femtocoulomb_below_the_critical_charge(critical):
    search = bisect(critical)
    assert (search.low, search.high) == (critical - 1, critical)
    assert not search.holding


def test_a_node_that_holds_the_high_end_is_holding_after_one_trial():
    search = bisect(1001)
    assert search.holding and search.trail == [(qcrit.HIGH, qcrit.HOLDS)]


def test_the_low_end_is_run_only_when_no_middle_held():
    assert (1, qcrit.HOLDS) in bisect(2).trail
    assert all(charge != qcrit.LOW for charge, _ in bisect(40).trail)


def test_an_upset_at_the_low_end_fails():
    with pytest.raises(qcrit.QcritError, match="low end"):
        bisect(1)


def test_a_trial_at_another_charge_than_asked_fails():
    search = qcrit.Search(CASE)
    with pytest.raises(qcrit.QcritError, match="wants 1000 fC"):
        search.record(500, qcrit.UPSET)


def test_a_garbled_verdict_fails():
    search = qcrit.Search(CASE)
    with pytest.raises(qcrit.QcritError, match="gave"):
        search.record(1000, "maybe")


@pytest.mark.parametrize("trials, workers, sizes", [(36, 8, [5, 5, 5, 5, 4, 4, 4, 4]), (9, 8, [3, 3, 3]),
                                                     (10, 8, [3, 3, 2, 2]), (2, 8, [2]), (7, 1, [7])])
def test_trials_are_dealt_about_three_a_process(trials, workers, sizes):
    dealt = qcrit.batches(list(range(trials)), workers)
    assert [len(batch) for batch in dealt] == sizes
    assert sorted(sum(dealt, [])) == list(range(trials))


# ----------------------------------------------------------------------------
# Least
# ----------------------------------------------------------------------------

def decided(node, critical):
    return bisect(critical, qcrit.Case("aplv_dffpg", node, 1, 0, qcrit.NMOS))


@pytest.mark.parametrize("order", [("s1", "c1"), ("c1", "s1")])
def test_the_least_is_found_in_either_order(order):
    found = {"s1": decided("s1", 11), "c1": decided("c1", 18)}
    least = qcrit.least([found[node] for node in order])
    assert least.search.case.node == "s1"
    assert least.figure == 10


def test_a_holding_node_counts_as_the_high_end():
    least = qcrit.least([decided("m1", 2000), decided("c1", 18)])
    assert least.figure == 17
    assert qcrit.least([decided("m1", 2000)]).figure == qcrit.HIGH


def test_undecided_or_no_searches_fail():
    with pytest.raises(qcrit.QcritError, match="undecided"):
        qcrit.least([decided("s1", 11), qcrit.Search(CASE)])
    with pytest.raises(qcrit.QcritError, match="no search"):
        qcrit.least([])


# ----------------------------------------------------------------------------
# States and verdict
# ----------------------------------------------------------------------------

def test_levels_follow_the_clock_and_d_is_opposite_q():
    state = qcrit.state(qcrit.DFFPG, 1, 1)
    assert dict(state.inputs) == {"CLK": 1, "D": 0}
    held = dict(state.held)
    assert (held["m1"], held["c1"], held["s1"], held["s2"]) == (0, 1, 1, 0)
    assert dict(qcrit.state(qcrit.DFFPG, 1, 0).held)["m1"] == 1
    assert dict(qcrit.state(qcrit.DFRBP, 0, 0).inputs)["RESET_B"] == 1


def test_every_node_is_struck_in_four_states_against_its_level():
    found = qcrit.cases(qcrit.DFFPG)
    assert len(found) == 4 * len(qcrit.DFFPG.struck)
    senses = {(case.node, case.q, case.clk): case.sense for case in found}
    assert senses[("c1", 0, 1)] == qcrit.PMOS and senses[("c1", 1, 1)] == qcrit.NMOS
    assert senses[("ckn", 0, 0)] == qcrit.NMOS and senses[("ckp", 0, 0)] == qcrit.PMOS


class Waves(dict):
    source = "test data"

    def __missing__(self, key):
        raise SpiceError(f"no vector {key}")


def waves(case=CASE, end=None, stop=None, strike_level=None, flop=qcrit.DFFPG):
    """Flat waveforms at each judged node's level; end and strike_level change one node's value."""
    stop = stop or qcrit.setwidth.STRIKE + qcrit.WINDOW
    time = np.linspace(0, stop, 2001)
    data = Waves(time=time)
    cell = qcrit.described(flop)
    for node in flop.judged:
        level = qcrit.level(flop, node, case.q, case.clk) * VDD
        wave = np.full(time.size, level)
        if strike_level and node in strike_level:
            wave[time <= qcrit.setwidth.STRIKE] = strike_level[node]
        if end and node in end:
            value = end[node]
            wave[time >= stop - 2 * qcrit.SETTLE] = value(time[time >= stop - 2 * qcrit.SETTLE]) \
                if callable(value) else value
        data[f"v({qcrit.setwidth.probe(cell, node)})"] = wave
    return data, stop


def test_flat_waveforms_hold():
    data, stop = waves()
    assert qcrit.verdict(data, qcrit.DFFPG, CASE, VDD, stop) == qcrit.HOLDS


@pytest.mark.parametrize("share, outcome", [(0.19, qcrit.HOLDS), (0.21, qcrit.UPSET), (0.5, qcrit.UPSET),
                                            (1.0, qcrit.UPSET)])
def test_a_node_just_either_side_of_its_band(share, outcome):
    # s1 holds 1 in CASE: it ends share of the supply below its rail
    data, stop = waves(end={"s1": VDD * (1 - share)})
    assert qcrit.verdict(data, qcrit.DFFPG, CASE, VDD, stop) == outcome


def test_a_node_still_crossing_its_band_at_the_end_fails():
    data, stop = waves(end={"s1": lambda t: VDD * (0.5 + 0.4 * (t - t[0]) / (t[-1] - t[0]))})
    with pytest.raises(qcrit.QcritError, match="not settled"):
        qcrit.verdict(data, qcrit.DFFPG, CASE, VDD, stop)


@pytest.mark.parametrize("share, fails", [(0.09, False), (0.11, True)])
def test_a_state_just_either_side_of_ready_at_the_strike(share, fails):
    data, stop = waves(strike_level={"c1": VDD * share})        # c1 is 0 in CASE
    if fails:
        with pytest.raises(qcrit.QcritError, match="state was not set"):
            qcrit.verdict(data, qcrit.DFFPG, CASE, VDD, stop)
    else:
        assert qcrit.verdict(data, qcrit.DFFPG, CASE, VDD, stop) == qcrit.HOLDS


def test_missing_vector_short_run_and_garbled_time_fail():
    data, stop = waves()
    del data["v(xdut.c1)"]
    with pytest.raises(qcrit.QcritError, match="no vector"):
        qcrit.verdict(data, qcrit.DFFPG, CASE, VDD, stop)
    data, stop = waves()
    with pytest.raises(qcrit.QcritError, match="spans"):
        qcrit.verdict(data, qcrit.DFFPG, CASE, VDD, stop + 1e-9)
    data["time"] = data["time"][::-1].copy()
    with pytest.raises(qcrit.QcritError, match="do not rise"):
        qcrit.verdict(data, qcrit.DFFPG, CASE, VDD, stop)


def test_garbled_ngspice_output_fails(tmp_path):
    (tmp_path / "trial_0.txt").write_text(" time v(xdut.m1)\n 0.0 1.2\n 1e-9 abc\n")
    with pytest.raises(SpiceError, match="not a number"):
        spice.read(tmp_path / "trial_0.txt")


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def fake_netlist(path, drop=(), nmos_only=()):
    """A subcircuit with an nMOS and a pMOS drain on every node of aplv_dffpg."""
    lines = [".subckt aplv_dffpg CLK D Q VDD VSS"]
    for k, net in enumerate(dict.fromkeys((*qcrit.DFFPG.struck, *qcrit.DFFPG.judged))):
        if net in drop or net == "Q":
            continue
        lines.append(f"X{2 * k} {net} CLK VSS VSS sg13_lv_nmos w=0.4u l=0.13u")
        if net not in nmos_only:
            lines.append(f"X{2 * k + 1} {net} CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u")
    lines += ["X99 Q D VSS VSS sg13_lv_nmos w=0.4u l=0.13u", "X98 Q D VDD VDD sg13_lv_pmos w=0.6u l=0.13u",
              ".ends"]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_a_complete_netlist_passes(tmp_path):
    assert qcrit.check_netlist(fake_netlist(tmp_path / "ok.spice"), qcrit.DFFPG) == ["CLK", "D", "Q", "VDD", "VSS"]


def test_a_missing_node_label_fails(tmp_path):
    with pytest.raises(qcrit.QcritError, match="no net gd"):
        qcrit.check_netlist(fake_netlist(tmp_path / "bad.spice", drop=("gd",)), qcrit.DFFPG)


def test_a_node_without_a_drain_of_the_strike_kind_fails(tmp_path):
    with pytest.raises(qcrit.QcritError, match="no pmos drain on c1"):
        qcrit.check_netlist(fake_netlist(tmp_path / "bad.spice", nmos_only=("c1",)), qcrit.DFFPG)


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(qcrit.QcritError, match="missing"):
        qcrit.check_netlist(tmp_path / "none.spice", qcrit.DFFPG)


def test_the_bench_fails_without_its_inputs(tmp_path, capsys):
    assert qcrit.main(["--header", str(tmp_path / "none.spice"), "--netlist", str(NETLIST), "--vdd", "1.2",
                       "--corner", "tt", "--work", str(tmp_path)]) == 1
    header = tmp_path / "header.spice"
    header.write_text("* empty\n")
    assert qcrit.main(["--header", str(header), "--netlist", str(tmp_path / "none.spice"), "--vdd", "1.2",
                       "--corner", "tt", "--work", str(tmp_path)]) == 1
    assert qcrit.main(["--header", str(header), "--netlist", str(NETLIST), "--vdd", "nokit",
                       "--corner", "tt", "--work", str(tmp_path)]) == 1
    assert "apsel.studies.qcrit:" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Second simulation: a rectangular current of the same charge
# ----------------------------------------------------------------------------

def rectangle_holds(tmp_path, corner, case, charge, sense):
    """HOLDS or UPSET under a 50 ps rectangular current of charge in C, from a deck of its own."""
    flop = qcrit.DFFPG
    cell = qcrit.described(flop)
    state = qcrit.state(flop, case.q, case.clk)
    library, osdi = corners.models()
    node = qcrit.setwidth.probe(cell, case.node)
    start, width = qcrit.setwidth.STRIKE, 50e-12
    ends = f"{node} vss" if sense == qcrit.NMOS else f"vdd {node}"
    stop = start + qcrit.WINDOW
    levels = dict(state.inputs)
    lines = [f"* {flop.name} rectangular strike, {charge * 1e15:.3g} fC",
             f'.lib "{library}" {corner.section}', f".temp {corner.temp}", ".option method=gear reltol=1e-4",
             f'.include "{NETLIST}"',
             f"xdut clk d q vdd vss {flop.name}", f"vvdd vdd 0 {corner.vdd}", "vvss vss 0 0",
             f"vclk clk 0 {levels['CLK'] * corner.vdd}", f"vd d 0 {levels['D'] * corner.vdd}",
             f"istrike {ends} pulse(0 {charge / width} {start} 1e-12 1e-12 {width - 1e-12} 1)",
             ".ic " + " ".join(f"v(xdut.{net})={level * corner.vdd}" for net, level in state.held),
             ".control", f"tran 1e-12 {stop} 0 5e-12",
             "wrdata trial_0.txt " + " ".join(f"v({qcrit.setwidth.probe(cell, n)})" for n in flop.judged),
             "quit", ".endc", ".end"]
    folder = tmp_path / f"rectangle_{sense}_{charge * 1e15:.0f}"
    found = spice.run(Job("rectangle", folder, "\n".join(lines) + "\n", ["trial_0.txt"]), osdi)
    return qcrit.verdict(found["trial_0.txt"], flop, case, corner.vdd, stop)


def test_a_rectangular_strike_agrees_with_the_bisection(tmp_path):
    # s1 stored high with CLK low at tt, the least case of the extracted cell.
    # A 50 ps rectangle upset it from 9 fC in a scan of its own (8 fC held)
    # against 11 fC for the double exponential, so 0.6 and 1.3 times the
    # bench's charge fall either side, and a bench reading half or twice the
    # true charge fails one of them. The sense reversed pushes s1 further up.
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; run 'make extracted' first")
    corner = corners.load()["tt"]
    found = qcrit.study(corner, qcrit.DFFPG, NETLIST, tmp_path / "bench", workers=1, chosen=[CASE])
    search = found.least.search
    assert search.case == CASE and not search.holding
    charge = qcrit.charge_of(search.high)
    assert rectangle_holds(tmp_path, corner, CASE, charge * 0.6, qcrit.NMOS) == qcrit.HOLDS
    assert rectangle_holds(tmp_path, corner, CASE, charge * 1.3, qcrit.NMOS) == qcrit.UPSET
    assert rectangle_holds(tmp_path, corner, CASE, charge * 1.3, qcrit.PMOS) == qcrit.HOLDS
