# ----------------------------------------------------------------------------
# test_crossing.py    Constraints against the slow-corner Liberty
# ----------------------------------------------------------------------------

import pytest

from apsel import library
from apsel.characterise import corners as cornerlib, sequential
from apsel.studies import crossing
from apsel.studies.crossing import CrossingError, Figure

from conftest import CASES, ROOT
from test_second_simulation import FLOP_SETUP_DECK, SUPPLY, run_deck

LIB = CASES / "crossing" / "slow.lib"
NETLIST = ROOT / "build" / "extracted" / "aplv_dffpg.spice"
PS = 1e-12


# ----------------------------------------------------------------------------
# Margin and its allowance
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("limit, measured, holds", [
    (1000, 1049.9, True), (1000, 1050.1, False),      # 5 % allowance
    (20, 21.9, True), (20, 22.1, False),              # 2 ps allowance
    (-1000, -950.1, True), (-1000, -949.9, False),    # hold below zero
])
def test_margin_just_past_the_allowance(limit, measured, holds):
    figure = Figure("setup", "rise", measured * PS, limit * PS)
    assert (figure.margin >= 0) is holds


def test_least_in_both_orders():
    good = Figure("setup", "rise", 900 * PS, 1000 * PS)
    bad = Figure("width", "low", 2000 * PS, 1000 * PS)
    assert crossing.least([good, bad]) is bad
    assert crossing.least([bad, good]) is bad


@pytest.mark.parametrize("figures", [[], [Figure("setup", "rise", float("nan"), 1e-9)],
                                     [Figure("hold", "fall", 1e-9, None)]])
def test_least_refuses(figures):
    with pytest.raises(CrossingError):
        crossing.least(figures)


# ----------------------------------------------------------------------------
# Slow-corner Liberty
# ----------------------------------------------------------------------------

def test_limits_read_each_table():
    found = crossing.limits(LIB)
    expected = {("setup", "rise"): 1069.8, ("setup", "fall"): 922.5, ("hold", "rise"): -1044.1,
                ("hold", "fall"): -893.5, ("width", "high"): 861.0, ("width", "low"): 1171.0}
    assert found == pytest.approx({key: value * PS for key, value in expected.items()})


@pytest.mark.parametrize("change", [
    ("0.0186, 0.51636, 1.263", "0.0186, 0.6, 1.263"),          # another middle slew
    ("timing_type : hold_rising;", "timing_type : hold_falling;"),
    ('values ("-0.8, -0.8, -0.8", "-0.8, -0.8935, -0.8"', 'values ("-0.8, -0.8, -0.8", "-0.8, x, -0.8"'),
    ("cell (aplv_dffpg)", "cell (aplv_dff)"),
])
def test_limits_refuse_a_changed_liberty(tmp_path, change):
    text = LIB.read_text()
    assert change[0] in text
    path = tmp_path / "slow.lib"
    path.write_text(text.replace(change[0], change[1], 1))
    with pytest.raises(CrossingError):
        crossing.limits(path)


def test_limits_refuse_missing_and_cut_files(tmp_path):
    with pytest.raises(CrossingError):
        crossing.limits(tmp_path / "none.lib")
    cut = tmp_path / "cut.lib"
    cut.write_text(LIB.read_text()[:900])
    with pytest.raises(CrossingError):
        crossing.limits(cut)


def test_judged_needs_every_figure():
    with pytest.raises(CrossingError):
        crossing.judged({("setup", "rise"): 1e-9}, {("setup", "fall"): 1e-9})


# ----------------------------------------------------------------------------
# Values from the sweeps
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(700e-12, 900e-12), (900e-12, 700e-12)])
def test_pulse_width_takes_the_greater_stored_value(monkeypatch, first, second):
    cell = library.cell(crossing.CELL)
    corner = cornerlib.Corner("case", "tt", 1.2, 25.0)
    sweeps = crossing.sweeps(cell)[("width", "low")]
    given = {sweeps[0].label: first, sweeps[1].label: second}
    monkeypatch.setattr(crossing.sequence, "read_found", lambda text, name, latch: {text: []})
    monkeypatch.setattr(crossing.sequence, "settle",
                        lambda sweep, rows, vdd, resolution: type("R", (), {"value": given[sweep.label]}))
    results = {f"case/{label}": {crossing.sequence.FOUND: label} for label in given}
    found = crossing.values(cell, corner, results, keys={("width", "low")})
    assert found == {("width", "low"): 900e-12}


def test_values_refuse_a_missing_run():
    cell = library.cell(crossing.CELL)
    corner = cornerlib.Corner("case", "tt", 1.2, 25.0)
    with pytest.raises(CrossingError):
        crossing.values(cell, corner, {}, keys={("setup", "rise")})


# ----------------------------------------------------------------------------
# Bench inputs
# ----------------------------------------------------------------------------

def test_bench_refuses_missing_inputs(tmp_path, capsys):
    header = tmp_path / "header.sp"
    header.write_text("* header\n")
    base = ["--header", str(header), "--netlist", str(NETLIST), "--vdd", "1.08", "--temp", "25", "--corner", "ss",
            "--process", "ss", "--liberty", str(LIB), "--work", str(tmp_path)]
    for position, value in ((1, str(tmp_path / "none.sp")), (3, str(tmp_path / "none.spice")), (5, "volts"),
                            (7, "warm"), (13, str(tmp_path / "none.lib"))):
        args = list(base)
        args[position] = value
        assert crossing.main(args) == 1
    assert "apsel.studies.crossing:" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Second simulation
# ----------------------------------------------------------------------------

def captured(gap, folder):
    """Q after a rising D gap ahead of the rising clock, from the project's plain setup deck at tt."""
    figures = run_deck(FLOP_SETUP_DECK, folder, ("q_before", "q_end"), netlist=NETLIST,
                       SLEW=sequential.CONSTRAINT_SLEWS[1], GAP=f"{gap * 1e9:.6f}")
    assert figures["q_before"] < 0.1 * SUPPLY, f"Q is at {figures['q_before']} V before the clock, not 0"
    assert min(figures["q_end"], SUPPLY - figures["q_end"]) < 0.1 * SUPPLY, f"Q ends at {figures['q_end']} V"
    return figures["q_end"] > SUPPLY / 2


def test_setup_against_a_plain_deck(tmp_path):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; run 'make extracted' first")
    cell = library.cell(crossing.CELL)
    corner = cornerlib.Corner("tt", "tt", 1.2, 25.0)
    found, _ = crossing.measure_point(cell, corner, NETLIST, tmp_path / "sweep", reach=sequential.REACH,
                                      keys={("setup", "rise")}, workers=1)
    setup = found[("setup", "rise")]
    assert captured(1.05 * setup + 2e-12, tmp_path / "above")
    assert not captured(0.9 * setup, tmp_path / "short")


def test_hold_is_judged_apart():
    setup = Figure("setup", "rise", 900 * PS, 1000 * PS)
    hold = Figure("hold", "rise", -500 * PS, -1000 * PS)
    width = Figure("width", "low", 1200 * PS, 1000 * PS)
    for order in ([setup, hold, width], [width, hold, setup]):
        groups = crossing.split(order)
        assert crossing.least(groups[crossing.FIGURE]) is width
        assert groups[crossing.HOLD_FIGURE] == [hold]
