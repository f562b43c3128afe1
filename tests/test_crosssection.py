# ----------------------------------------------------------------------------
# test_crosssection.py    Sigmoid cross-section model and its inverse
# ----------------------------------------------------------------------------

import math
import os
import subprocess
import sys

import pytest

from apsel.studies import crosssection as cs
from conftest import ROOT

# The delays of "IRPSFF: Improved Recovery-Path Structured Flip-Flop for
# Enhanced Soft-error Tolerance with Low Performance Overhead in a 65-nm FD-SOI
# process", section II, belong to 65 nm FD-SOI: the tests compare the
# recomputed model with them, and Apsel never uses them as pass marks.
STUDY_DELAY = 137.0         # ps at 2e-12 cm2 per bit, Kr ions
STUDY_SCALED = 165.0        # ps, that delay scaled by 1.2 for Xe ions

SATURATION = 3.27e-10


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

def test_half_the_saturation_at_the_midpoint():
    assert cs.cross_section(63.8) == pytest.approx(SATURATION / 2, rel=1e-15)


def test_the_study_delay_is_recomputed_at_its_target():
    assert cs.delay(2e-12) == pytest.approx(STUDY_DELAY, abs=0.5)
    # and the model at the study's delay is near its target
    assert cs.cross_section(STUDY_DELAY) == pytest.approx(2e-12, rel=0.05)


def test_the_target_pair():
    found = cs.target()
    delay_ps, scaled_ps = found
    assert delay_ps == cs.delay(2e-12)
    assert scaled_ps == pytest.approx(1.2 * delay_ps, rel=1e-15)
    # 1.2 times the unrounded delay is 163.8 ps; the study scaled its rounded
    # delay and states 165 ps
    assert scaled_ps == pytest.approx(STUDY_SCALED, abs=1.5)
    assert cs.target(1e-11, 1.0) == (cs.delay(1e-11), cs.delay(1e-11))


@pytest.mark.parametrize("delay_ps", [-100.0, 0.0, 20.0, 63.8, 100.0, 137.0, 165.0, 300.0, 1000.0])
def test_round_trip(delay_ps):
    assert cs.delay(cs.cross_section(delay_ps)) == pytest.approx(delay_ps, abs=1e-9)


@pytest.mark.parametrize("value", [1e-10, 2e-12, 1e-15, 1e-30])
def test_round_trip_from_the_cross_section(value):
    assert cs.cross_section(cs.delay(value)) == pytest.approx(value, rel=1e-12)


def test_monotonic_decrease():
    delays = [-50.0 + 5.0 * k for k in range(100)]
    values = [cs.cross_section(d) for d in delays]
    assert all(a > b for a, b in zip(values, values[1:]))
    assert all(0 < v < SATURATION for v in values)
    sections = [SATURATION * 0.9 ** k for k in range(1, 200)]
    found = [cs.delay(v) for v in sections]
    assert all(a < b for a, b in zip(found, found[1:]))


def test_a_very_long_delay_does_not_overflow():
    assert cs.cross_section(1e6) == 0.0
    assert cs.cross_section(-1e6) == SATURATION


# ----------------------------------------------------------------------------
# Limits and garbled inputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("value", [math.nextafter(SATURATION, 0.0), SATURATION * (1 - 1e-9), 5e-324, 1e-300])
def test_values_just_inside_the_limits(value):
    assert math.isfinite(cs.delay(value))


@pytest.mark.parametrize("value, message", [
    (SATURATION, "not below the saturation"),
    (math.nextafter(SATURATION, 1.0), "not below the saturation"),
    (1e-9, "not below the saturation"),
    (0.0, "not positive"),
    (-0.0, "not positive"),
    (-5e-324, "not positive"),
    (-2e-12, "not positive"),
])
def test_values_at_or_past_the_limits_fail(value, message):
    with pytest.raises(cs.CrossSectionError, match=message):
        cs.delay(value)


@pytest.mark.parametrize("value, message", [
    ("2e-12x", "not a number"), ("", "not a number"), ("abc", "not a number"),
    (None, "not a number"), ([2e-12], "not a number"), (True, "not a number"),
    (math.nan, "not a number"), ("nan", "not a number"),
    (math.inf, "not finite"), (-math.inf, "not finite"), ("inf", "not finite"),
])
def test_garbled_inputs_fail(value, message):
    with pytest.raises(cs.CrossSectionError, match=message):
        cs.delay(value)
    with pytest.raises(cs.CrossSectionError, match=message):
        cs.cross_section(value)


def test_a_number_as_text_is_taken():
    assert cs.delay("2e-12") == cs.delay(2e-12)
    assert cs.cross_section(" 137 ") == cs.cross_section(137)


@pytest.mark.parametrize("scale", [0.0, -1.2, math.nan, "x"])
def test_a_bad_scale_fails(scale):
    with pytest.raises(cs.CrossSectionError):
        cs.target(2e-12, scale)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_table(capsys):
    assert cs.main([]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == len(cs.TABLE) + 1
    assert lines[2] == f"delay at 1e-12 cm2/bit: {cs.delay(1e-12):.1f} ps"
    delay_ps, scaled_ps = cs.target()
    assert lines[-1] == f"target at 2e-12 cm2/bit: {delay_ps:.1f} ps, scaled by 1.2: {scaled_ps:.1f} ps"


def test_delay_option(capsys):
    assert cs.main(["--delay", "137"]) == 0
    assert capsys.readouterr().out == f"cross-section at 137 ps: {cs.cross_section(137):.3e} cm2/bit\n"


@pytest.mark.parametrize("argv", [["--delay", "abc"], ["--delay", "nan"], ["--delay", "inf"], ["--delay", ""]])
def test_bad_delay_exits_1(argv, capsys):
    assert cs.main(argv) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("apsel.studies.crosssection: the delay")


@pytest.mark.parametrize("argv", [["--delay"], ["--bogus"], ["extra"]])
def test_bad_arguments_exit_1(argv, capsys):
    with pytest.raises(SystemExit) as stop:
        cs.main(argv)
    assert stop.value.code == 1
    assert "error:" in capsys.readouterr().err


def test_module_runs_from_the_command_line():
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    command = [sys.executable, "-m", "apsel.studies.crosssection"]
    good = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)
    assert good.returncode == 0 and good.stdout.splitlines()[-1].startswith("target at 2e-12")
    bad = subprocess.run(command + ["--delay", "x"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert bad.returncode == 1 and "not a number" in bad.stderr
