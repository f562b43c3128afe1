# ----------------------------------------------------------------------------
# measure.py    Delay, slew, charge and energy from waveforms
# ----------------------------------------------------------------------------

import numpy as np

# Liberty thresholds, as in the kit's own library
DELAY_AT = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8

# An output must end each window this close to its rail, as a share of VDD
SETTLE = 0.05


class MeasureError(Exception):
    """A waveform that does not give the figure asked for."""


def crossing(time, wave, level, rising, after=0.0, before=None):
    """First time that wave crosses level in the given sense within (after, before)."""
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    if time.size < 2 or time.size != wave.size:
        raise MeasureError("a waveform needs two or more points, with as many times as values")
    before = time[-1] if before is None else before
    shifted = wave - level
    for k in range(1, time.size):
        if time[k] <= after or time[k - 1] >= before:
            continue
        low, high = shifted[k - 1], shifted[k]
        hit = (low < 0 <= high) if rising else (low > 0 >= high)
        if hit:
            at = time[k - 1] + (time[k] - time[k - 1]) * (-low) / (high - low)
            if after <= at <= before:
                return float(at)
    sense = "rise" if rising else "fall"
    raise MeasureError(f"no {sense} through {level:.4g} V between {after:.4g} s and {before:.4g} s")


# Times within this of the simulated span count as inside it; ngspice ends a
# run up to a rounding step off its stop time.
SLACK = 1e-15


def value_at(time, wave, at):
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    if not time[0] - SLACK <= at <= time[-1] + SLACK:
        raise MeasureError(f"{at:.4g} s is outside the simulated {time[0]:.4g} to {time[-1]:.4g} s")
    return float(np.interp(at, time, wave))


def settled(time, wave, at, rail, vdd):
    """Error unless wave is within SETTLE of rail at time at."""
    level = value_at(time, wave, at)
    if abs(level - rail) > SETTLE * vdd:
        raise MeasureError(f"the output is at {level:.4g} V at {at:.4g} s, not within "
                           f"{SETTLE:.0%} of {rail:.4g} V; the window is too short or the cell does not switch")
    return level


def edge(time, wave, rising, vdd, after, before=None):
    """(time at DELAY_AT, slew from SLEW_LOW to SLEW_HIGH) of one output edge."""
    middle = crossing(time, wave, DELAY_AT * vdd, rising, after, before)
    first, last = (SLEW_LOW, SLEW_HIGH) if rising else (SLEW_HIGH, SLEW_LOW)
    start = crossing(time, wave, first * vdd, rising, after, before)
    end = crossing(time, wave, last * vdd, rising, after, before)
    if not start <= middle <= end:
        raise MeasureError(f"the edge at {middle:.4g} s is not monotonic through its thresholds")
    return middle, end - start


def charge(time, current, start, stop):
    """Integral of current from start to stop, by the trapezoid rule on the simulated points."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if not (time[0] - SLACK <= start < stop <= time[-1] + SLACK):
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s is not inside the simulation")
    start, stop = max(start, time[0]), min(stop, time[-1])
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, current)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2)


def internal_energy(supply_charge, vdd, leakage_current, duration, load, output_rises):
    """Energy that the supply gives in a window, less leakage and the load's C V^2 when charged."""
    energy = supply_charge * vdd - leakage_current * vdd * duration
    if output_rises:
        energy -= load * vdd * vdd
    return energy


def slowest(values_by_state):
    """Greatest figure at each table point over the side states; one array per state."""
    if not values_by_state:
        raise MeasureError("no side state to choose from")
    shapes = {np.shape(v) for v in values_by_state}
    if len(shapes) != 1:
        raise MeasureError("side states give tables of different shapes")
    return np.max(np.array(values_by_state, float), axis=0)
