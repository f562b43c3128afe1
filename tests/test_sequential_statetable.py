# ----------------------------------------------------------------------------
# test_sequential_statetable.py    C-element sequences, figures and states
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from apsel import library
from apsel.characterise import combinational as comb, sequence, statetable as st
from apsel.characterise.corners import Corner
from apsel.characterise.measure import MeasureError
from apsel.characterise.spice import SpiceError, Vectors

TT = Corner("tt", "tt", 1.2, 25)
VDD = 1.2
CELEM = library.cell("aplv_celem")


def test_arc_moves_the_other_input_first():
    case = comb.cases(CELEM)[12]
    for rising in (True, False):
        trial = st.arc_trial(CELEM, "A", case, rising)
        sequence.ordered(trial)
        other, pin = trial.edges["B"], trial.edges["A"]
        assert trial.start == {"A": int(not rising), "B": int(not rising)}
        assert len(other) == 1 and len(pin) == 1 and other[0].at < pin[0].at - pin[0].ramp / 2
        # The measured edge finds the other input at the level that lets Y switch
        assert (trial.start["B"] + 1) % 2 == int(rising)


def test_passive_sequence_leaves_y_alone_where_it_measures():
    trial = st.passive_trial(CELEM, "B", 2)
    sequence.ordered(trial)
    assert len(trial.edges["B"]) == 4 and len(trial.edges["A"]) == 1
    assert set(trial.windows) == set(st.SHOWN)


def test_states_of_the_c_element():
    states = st.states(CELEM)
    whens = {tuple(sorted(s.when(CELEM.outputs).items())) for s in states}
    assert len(states) == 6 == len(whens)
    for state in states:
        a, b = state.inputs["A"], state.inputs["B"]
        if a == b:
            assert state.shown == {"Y": 1 - a} and not state.hints
        else:
            assert state.hints == state.shown


def test_other_statetables_are_refused():
    wrong = library.Cell("x", "x", {"Y": library.STATE},
                         storage=library.Statetable(("A", "B"), (("L L", "L"), ("H H", "H"), ("L H", "N"), ("H L", "N"))))
    with pytest.raises(library.LibraryError, match="inverting C-element"):
        st.check(wrong)
    st.check(CELEM)


def edge_wave(trial, rising, delay=100e-12, out_ramp=40e-12, supply=0.0, pin=0.0):
    time = np.linspace(0, trial.stop, 20001)
    edge = trial.edges["A"][-1]
    share = np.clip((time - (edge.at + delay)) / out_ramp + 0.5, 0, 1)
    y = 1 - share if rising else share
    return Vectors("hand", {"time": time, "v(y)": y * VDD, "i(vvdd)": np.full_like(time, -supply),
                            "i(va)": np.full_like(time, -pin if rising else pin)})


def test_arc_figures_by_hand():
    case = comb.cases(CELEM)[0]
    for rising in (True, False):
        trial = st.arc_trial(CELEM, "A", case, rising)
        wave = edge_wave(trial, rising, supply=1e-6, pin=2e-6)
        wave["i(vvdd)"][0] = wave["i(vvdd)"][-1] = 0.0
        delay, slew, energy, charge = st.arc_figures(wave, CELEM, TT, "A", trial, rising)
        start, stop = trial.windows["edge"]
        assert delay == pytest.approx(100e-12, abs=0.2e-12)
        assert slew == pytest.approx(24e-12, abs=0.2e-12)
        assert energy == pytest.approx(1e-6 * (stop - start) * VDD - (not rising) * case.capacitance * VDD ** 2, rel=1e-3)
        assert charge == pytest.approx(2e-6 * (stop - start) / VDD, rel=1e-3)


def test_arc_of_the_wrong_sense_fails():
    case = comb.cases(CELEM)[0]
    trial = st.arc_trial(CELEM, "A", case, True)
    with pytest.raises(MeasureError):
        st.arc_figures(edge_wave(trial, False), CELEM, TT, "A", trial, True)


def test_passive_window_whose_y_moved_fails():
    trial = st.passive_trial(CELEM, "A", 0)
    time = np.linspace(0, trial.stop, 20001)
    y = np.where(time < trial.windows["fall_other_high"][0], VDD, 0.0)
    wave = Vectors("hand", {"time": time, "v(y)": y, "i(vvdd)": 0 * time, "i(va)": 0 * time, "i(vb)": 0 * time})
    assert set(st.passive_figures(wave, CELEM, TT, "A", trial)) == set(st.SHOWN)
    wave["v(y)"] = np.full_like(time, VDD)
    with pytest.raises(MeasureError, match="not within"):
        st.passive_figures(wave, CELEM, TT, "A", trial)


# ----------------------------------------------------------------------------
# Held-state leakage
# ----------------------------------------------------------------------------

def state_data(levels, supplies, gates=None):
    """Operating point of each copy: {k: Y}, {k: VDD current}, {k: {pin: source current}}."""
    gates = gates or {}
    items = {}
    for k, state in enumerate(st.states(CELEM)):
        items[f"supply_{k}"] = np.array([-supplies.get(k, 10e-12)])
        items[f"net_y_{k}"] = np.array([levels.get(k, state.shown["Y"] * VDD)])
        for pin in state.inputs:
            items[f"in_{pin.lower()}_{k}"] = np.array([-gates.get(k, {}).get(pin, 0.0)])
    return Vectors("states", items)


def test_held_leakage_counts_every_source():
    gates = {k: {pin: 5e-12 for pin, level in s.inputs.items() if level} for k, s in enumerate(st.states(CELEM))}
    figures = sequence.state_leakage(CELEM, TT, state_data({}, {}, gates), st.states(CELEM))
    for state, power in figures:
        assert power == pytest.approx(12.0 + 6.0 * sum(state.inputs.values()))


def test_lost_held_state_fails_just_past_its_margin():
    held = next(k for k, s in enumerate(st.states(CELEM)) if s.hints and s.shown["Y"] == 1)
    sequence.state_leakage(CELEM, TT, state_data({held: VDD * 0.95 + 1e-6}, {}), st.states(CELEM))
    with pytest.raises(MeasureError, match="lost the state"):
        sequence.state_leakage(CELEM, TT, state_data({held: VDD * 0.95 - 1e-6}, {}), st.states(CELEM))


def test_supply_taking_current_in_fails():
    with pytest.raises(MeasureError, match="takes current in"):
        sequence.state_leakage(CELEM, TT, state_data({}, {0: -1e-12}), st.states(CELEM))


def test_state_deck_needs_the_labelled_nets(tmp_path):
    netlist = tmp_path / "aplv_dffpg.spice"
    netlist.write_text(".subckt aplv_dffpg CLK D Q VDD VSS\nX0 m1 D VSS VSS sg13_lv_nmos w=0.4u l=0.13u\n.ends\n")
    from apsel.characterise import sequential
    flop = library.cell("aplv_dffpg")
    with pytest.raises(SpiceError, match="has no net ckn"):
        sequence.states_job(flop, TT, netlist, "models.lib", tmp_path, sequential.states(flop))
    # A net named only in a comment is no net of the cell
    nets = " ".join(["ckn", "ckp", "m1", "m2", "dl", "gd", "gdb", "gdp", "c1", "c1b", "s1", "s2"])
    netlist.write_text(f".subckt aplv_dffpg CLK D Q VDD VSS\n* {nets}\nX0 {nets.replace('s2', 'sx')} model\n.ends\n")
    with pytest.raises(SpiceError, match="has no net s2"):
        sequence.states_job(flop, TT, netlist, "models.lib", tmp_path, sequential.states(flop))
    netlist.write_text(f".subckt aplv_dffpg CLK D Q VDD VSS\nX0 {nets} model\n.ends\n")
    sequence.states_job(flop, TT, netlist, "models.lib", tmp_path, sequential.states(flop))


def test_state_deck_hints_the_held_output(tmp_path):
    netlist = tmp_path / "aplv_celem.spice"
    netlist.write_text(".subckt aplv_celem A B Y VDD VSS\n.ends\n")
    job = sequence.states_job(CELEM, TT, netlist, "models.lib", tmp_path, st.states(CELEM))
    hints = [line for line in job.deck.splitlines() if line.startswith(".nodeset")]
    assert hints == [".nodeset v(xs1.y)=0", ".nodeset v(xs2.y)=1.2", ".nodeset v(xs3.y)=0", ".nodeset v(xs4.y)=1.2"]
