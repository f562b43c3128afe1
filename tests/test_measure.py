# ----------------------------------------------------------------------------
# test_measure.py    Waveform measurements against hand calculations
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from apsel.characterise import measure
from apsel.characterise.measure import MeasureError

VDD = 1.2


def ramp(start, length, rising=True, stop=1e-9, points=2001):
    """Rail-to-rail straight ramp sampled on an even grid."""
    time = np.linspace(0, stop, points)
    share = np.clip((time - start) / length, 0, 1)
    return time, (share if rising else 1 - share) * VDD


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

def test_crossing_of_a_ramp():
    time, wave = ramp(100e-12, 200e-12)
    assert measure.crossing(time, wave, 0.6, True) == pytest.approx(200e-12, abs=1e-15)
    assert measure.crossing(time, wave, 0.3, True) == pytest.approx(150e-12, abs=1e-15)


def test_crossing_in_the_wrong_sense_fails():
    time, wave = ramp(100e-12, 200e-12)
    with pytest.raises(MeasureError, match="no fall"):
        measure.crossing(time, wave, 0.6, False)


def test_level_just_past_the_wave_fails():
    time, wave = ramp(100e-12, 200e-12)
    assert measure.crossing(time, wave * 0.999, 0.999 * VDD - 1e-6, True) > 0
    with pytest.raises(MeasureError):
        measure.crossing(time, wave * 0.999, 0.999 * VDD + 1e-6, True)


def test_crossing_outside_the_window_fails():
    time, wave = ramp(100e-12, 200e-12)
    with pytest.raises(MeasureError):
        measure.crossing(time, wave, 0.6, True, after=0, before=190e-12)
    assert measure.crossing(time, wave, 0.6, True, after=0, before=210e-12) == pytest.approx(200e-12, abs=1e-15)


@pytest.mark.parametrize("time, wave", [([0.0], [0.0]), ([0.0, 1.0], [0.0])])
def test_garbled_waveform_fails(time, wave):
    with pytest.raises(MeasureError):
        measure.crossing(time, wave, 0.5, True)


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def test_slew_is_twenty_to_eighty_percent():
    # 0.6 of a 200 ps ramp lies between 20 % and 80 %
    time, wave = ramp(100e-12, 200e-12)
    middle, slew = measure.edge(time, wave, True, VDD, 0)
    assert middle == pytest.approx(200e-12, abs=1e-15)
    assert slew == pytest.approx(120e-12, abs=1e-15)


def test_falling_edge():
    time, wave = ramp(300e-12, 100e-12, rising=False)
    middle, slew = measure.edge(time, wave, False, VDD, 0)
    assert middle == pytest.approx(350e-12, abs=1e-15)
    assert slew == pytest.approx(60e-12, abs=1e-15)


def test_edge_of_the_wrong_sense_fails():
    time, wave = ramp(300e-12, 100e-12, rising=False)
    with pytest.raises(MeasureError):
        measure.edge(time, wave, True, VDD, 0)


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("share, settles", [(0.049, True), (0.051, False)])
def test_settling_just_inside_and_past_the_limit(share, settles):
    time = np.array([0.0, 1e-9])
    wave = np.array([VDD * (1 - share)] * 2)
    if settles:
        measure.settled(time, wave, 0.5e-9, VDD, VDD)
    else:
        with pytest.raises(MeasureError, match="window is too short"):
            measure.settled(time, wave, 0.5e-9, VDD, VDD)


def test_value_outside_the_simulation_fails():
    with pytest.raises(MeasureError):
        measure.value_at([0.0, 1e-9], [0.0, 1.0], 1.1e-9)
    assert measure.value_at([0.0, 1e-9], [0.0, 1.0], 1e-9 + 1e-16) == pytest.approx(1.0)


# ----------------------------------------------------------------------------
# Charge and energy
# ----------------------------------------------------------------------------

def test_charge_of_a_pulse():
    # 1 mA for 10 ps within a 1 ns run
    time = np.array([0, 100e-12, 100e-12 + 1e-15, 110e-12, 110e-12 + 1e-15, 1e-9])
    current = np.array([0, 0, 1e-3, 1e-3, 0, 0])
    assert measure.charge(time, current, 0, 1e-9) == pytest.approx(10e-15, rel=1e-3)
    assert measure.charge(time, current, 105e-12, 1e-9) == pytest.approx(5e-15, rel=1e-3)


def test_charge_window_outside_the_run_fails():
    with pytest.raises(MeasureError):
        measure.charge([0, 1e-9], [1, 1], 0, 2e-9)
    with pytest.raises(MeasureError):
        measure.charge([0, 1e-9], [1, 1], 0.5e-9, 0.5e-9)


def test_internal_energy_by_hand():
    # 20 fC from 1.2 V is 24 fJ; 10 fF charged to 1.2 V takes 14.4 fJ;
    # 1 nA of leakage over 1 ns at 1.2 V is 1.2e-18 J
    energy = measure.internal_energy(20e-15, VDD, 1e-9, 1e-9, 10e-15, True)
    assert energy == pytest.approx(24e-15 - 1.2e-18 - 14.4e-15)
    assert measure.internal_energy(20e-15, VDD, 1e-9, 1e-9, 10e-15, False) == pytest.approx(24e-15 - 1.2e-18)


# ----------------------------------------------------------------------------
# Worst side state
# ----------------------------------------------------------------------------

def test_slowest_in_both_orders():
    fast, slow = np.array([[1.0, 4.0]]), np.array([[2.0, 3.0]])
    assert measure.slowest([fast, slow]).tolist() == [[2.0, 4.0]]
    assert measure.slowest([slow, fast]).tolist() == [[2.0, 4.0]]


def test_slowest_needs_states_of_one_shape():
    with pytest.raises(MeasureError):
        measure.slowest([])
    with pytest.raises(MeasureError):
        measure.slowest([np.zeros((2, 2)), np.zeros((2, 3))])
