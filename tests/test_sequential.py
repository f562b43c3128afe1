# ----------------------------------------------------------------------------
# test_sequential.py    Sequences, bisection trails and flip-flop figures
# ----------------------------------------------------------------------------

from dataclasses import replace

import numpy as np
import pytest

from apsel import library
from apsel.characterise import combinational as comb, sequence, sequential as seq, spice
from apsel.characterise.corners import Corner
from apsel.characterise.measure import MeasureError
from apsel.characterise.sequence import BisectionError, Edge, Sweep, Trial
from apsel.characterise.spice import Job, SpiceError, Vectors

TT = Corner("tt", "tt", 1.2, 25)
VDD = 1.2
FLOP = library.cell("aplv_dffpg")
PS = 1e-12

# Ports and one element line that names every latch net
FLOP_NETLIST = ".subckt aplv_dffpg CLK D Q VDD VSS\nX0 m1 c1 s1 VSS sg13_lv_nmos w=0.4u l=0.13u\n.ends\n"


def sweep(low=-100 * PS, high=300 * PS, level=1, floor=False):
    trial = Trial("x", {"CLK": 0, "D": 0}, {"D": [Edge(1e-9, 10 * PS, swept=-1)]}, 1e-15, 3e-9, 50 * PS)
    return Sweep("x", trial, low, high, "Q", level, 0.5e-9, floor)


def row(kind, gap, boundary, level=1):
    """One echoed trial of an ideal cell that works from boundary up."""
    old, new = (1 - level) * VDD, level * VDD
    return (kind, gap, old, new if gap >= boundary else old)


def steps(boundary, lo, hi, resolution=0.5 * PS, level=1):
    """Bisection steps from the bracket (lo, hi), then both checks."""
    rows = []
    while hi - lo > resolution:
        middle = (lo + hi) / 2
        rows.append(row("step", middle, boundary, level))
        lo, hi = (lo, middle) if middle >= boundary else (middle, hi)
    return rows + [row("above", hi + sequence.ABOVE, boundary, level),
                   row("short", sequence.short_of(hi), boundary, level)]


def trail(boundary, low=-100 * PS, high=300 * PS, resolution=0.5 * PS, level=1):
    """The rows that an ideal cell with this boundary gives, as ngspice echoes them."""
    return ([row("low", low, boundary, level), row("high", high, boundary, level)]
            + steps(boundary, low, high, resolution, level))


def flop_ends(q):
    """Ends of m1, c1, s1 and Q of the flip-flop holding q with CLK high."""
    return (VDD - q, q, q, q)


def with_latch(rows):
    """Rows of the flip-flop, each with the latch values that its output's end implies."""
    return [(*one, *flop_ends(one[3])) for one in rows]


# ----------------------------------------------------------------------------
# Bisection trails
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("boundary", [123.4 * PS, -56.7 * PS])
def test_trail_gives_the_least_passing_gap(boundary):
    result = sequence.settle(sweep(), trail(boundary), VDD, 0.5 * PS)
    assert boundary <= result.value <= boundary + 0.5 * PS
    assert not result.floored


def test_value_of_a_falling_capture():
    result = sequence.settle(sweep(level=0), trail(40 * PS, level=0), VDD, 0.5 * PS)
    assert 40 * PS <= result.value <= 40.5 * PS


def test_short_of_a_negative_value_lies_further_below():
    assert sequence.short_of(-50 * PS) == pytest.approx(-65 * PS)
    assert sequence.short_of(100 * PS) == pytest.approx(70 * PS)
    assert sequence.short_of(1 * PS) == pytest.approx(-1 * PS)


def test_ends_that_do_not_bracket_fail():
    with pytest.raises(BisectionError, match="do not bracket"):
        sequence.settle(sweep(), trail(-200 * PS)[:2], VDD, 0.5 * PS)
    with pytest.raises(BisectionError, match="do not bracket"):
        sequence.settle(sweep(), trail(400 * PS)[:2], VDD, 0.5 * PS)


def test_bisection_left_wide_fails():
    rows = trail(100 * PS)
    with pytest.raises(BisectionError, match="wider than"):
        sequence.settle(sweep(), rows[:-3] + rows[-2:], VDD, 0.5 * PS)


def test_resolution_just_past_its_limit_fails():
    rows = trail(100 * PS, resolution=0.5 * PS)
    steps = [r for r in rows if r[0] == "step"]
    width = 400 * PS / 2 ** len(steps)
    sequence.settle(sweep(), rows, VDD, width)
    with pytest.raises(BisectionError, match="wider than"):
        sequence.settle(sweep(), rows, VDD, width * 0.99)


def test_step_outside_its_bracket_fails():
    # The first step, at 100 ps, works, so a step at 200 ps lies outside
    rows = trail(50 * PS)
    rows.insert(3, ("step", 200 * PS, 0.0, VDD))
    with pytest.raises(BisectionError, match="outside the bracket"):
        sequence.settle(sweep(), rows, VDD, 0.5 * PS)


def test_cell_that_works_short_of_its_value_fails():
    rows = trail(100 * PS)
    rows[-1] = ("short", rows[-1][1], 0.0, VDD)
    with pytest.raises(BisectionError, match="still works"):
        sequence.settle(sweep(), rows, VDD, 0.5 * PS)


def test_cell_that_fails_above_its_value_fails():
    rows = trail(100 * PS)
    rows[-2] = ("above", rows[-2][1], 0.0, 0.0)
    with pytest.raises(BisectionError, match="does not work"):
        sequence.settle(sweep(), rows, VDD, 0.5 * PS)


def test_missing_check_fails():
    with pytest.raises(BisectionError, match="was not run"):
        sequence.settle(sweep(), trail(100 * PS)[:-1], VDD, 0.5 * PS)


def test_ends_that_work_below_a_failure_fail():
    # The first bracket was widened downwards; a failure above a pass is no single boundary
    rows = [("low", -50 * PS, 0.0, VDD), ("low", -100 * PS, 0.0, 0.0), ("high", 200 * PS, 0.0, 0.0),
            ("high", 300 * PS, 0.0, VDD)]
    with pytest.raises(BisectionError, match="no single boundary"):
        sequence.settle(sweep(), rows, VDD, 0.5 * PS)


def test_widened_bracket_settles():
    # The first guess, 150 ps, already works; the bracket widens down to -100 ps
    ends = [row("low", 150 * PS, 100 * PS), row("low", -100 * PS, 100 * PS), row("high", 150 * PS, 100 * PS)]
    result = sequence.settle(sweep(), ends + steps(100 * PS, -100 * PS, 150 * PS), VDD, 0.5 * PS)
    assert 100 * PS <= result.value <= 100.5 * PS


def test_bracket_widened_upwards_settles():
    # The first guess, 40 ps, fails; the high end widens from 60 to 200 ps,
    # so the bisection runs between 60 and 200 ps
    ends = [row("low", 40 * PS, 100 * PS), row("high", 60 * PS, 100 * PS), row("high", 200 * PS, 100 * PS)]
    result = sequence.settle(sweep(), ends + steps(100 * PS, 60 * PS, 200 * PS), VDD, 0.5 * PS)
    assert 100 * PS <= result.value <= 100.5 * PS
    # A step at 50 ps lies below the failed 60 ps
    with pytest.raises(BisectionError, match="outside the bracket"):
        sequence.settle(sweep(), ends + [row("step", 50 * PS, 100 * PS)] + steps(100 * PS, 60 * PS, 200 * PS),
                        VDD, 0.5 * PS)


def test_capture_just_inside_and_past_its_share():
    # Q must end within 10 % of VDD of its rail
    rows = trail(100 * PS)
    inside = [(k, g, f, e if e < 0.5 * VDD else VDD * 0.9 + 1e-6) for k, g, f, e in rows]
    sequence.settle(sweep(), inside, VDD, 0.5 * PS)
    past = [(k, g, f, e if e < 0.5 * VDD else VDD * 0.9 - 1e-6) for k, g, f, e in rows]
    with pytest.raises(BisectionError):
        sequence.settle(sweep(), past, VDD, 0.5 * PS)


def test_state_that_was_not_set_up_fails():
    rows = trail(100 * PS)
    rows[0] = ("low", rows[0][1], 0.1 * VDD + 1e-6, rows[0][3])
    with pytest.raises(BisectionError, match="did not set the state up"):
        sequence.settle(sweep(), rows, VDD, 0.5 * PS)
    rows[0] = ("low", rows[0][1], 0.1 * VDD - 1e-6, rows[0][3])
    sequence.settle(sweep(), rows, VDD, 0.5 * PS)


def test_trial_outside_the_sweep_fails():
    rows = trail(100 * PS)
    rows[1] = ("high", 400 * PS, 0.0, VDD)
    with pytest.raises(BisectionError, match="outside the sweep"):
        sequence.settle(sweep(), rows, VDD, 0.5 * PS)


def test_no_trial_fails():
    with pytest.raises(BisectionError, match="no trial"):
        sequence.settle(sweep(), [], VDD, 0.5 * PS)


def test_least_pulse_that_works_is_floored():
    low = 32 * PS
    rows = [("low", low, 0.0, VDD), ("high", 1e-9, 0.0, VDD), ("above", low + sequence.ABOVE, 0.0, VDD)]
    result = sequence.settle(sweep(low=low, high=1e-9, floor=True), rows, VDD, 0.5 * PS)
    assert result.floored and result.value == low
    with pytest.raises(BisectionError, match="below the least value"):
        sequence.settle(sweep(low=low, high=1e-9, floor=True),
                        rows + [("short", sequence.short_of(low), 0.0, 0.0)], VDD, 0.5 * PS)


def test_floored_pulse_that_fails_when_longer_fails():
    low = 32 * PS
    rows = [("low", low, 0.0, VDD), ("high", 1e-9, 0.0, 0.0), ("above", low + sequence.ABOVE, 0.0, VDD)]
    with pytest.raises(BisectionError, match="fails at"):
        sequence.settle(sweep(low=low, high=1e-9, floor=True), rows, VDD, 0.5 * PS)


# ----------------------------------------------------------------------------
# Echoed lines
# ----------------------------------------------------------------------------

def test_found_lines_are_read():
    found = sequence.read_found("a low -1E-09 5.5E-08 5.5E-08\na high 1E-09 5.5E-08 1.2\n"
                                "b_reference reference 2E-09 5.9E-10\n")
    assert found["a"][1] == ("high", 1e-9, 5.5e-8, 1.2)
    assert found["b_reference"] == [("reference", 2e-9, 5.9e-10)]


@pytest.mark.parametrize("text", [
    "a low -1E-09 5.5E-08\n",
    "a low -1E-09 abc 5.5E-08\n",
    "a low -1E-09 nan 5.5E-08\n",
    "a middle 1 2 3\n",
    "garbled\n",
    "a reference 1 2 3\n",
])
def test_garbled_found_lines_fail(text):
    with pytest.raises(SpiceError):
        sequence.read_found(text)


def test_found_lines_with_latch_values_are_read():
    text = "a low -1E-09 5.5E-08 1.2 1.5E-05 1.19 1.2 1.2\nb_far reference 4E-09 5.9E-10 0 1.2 1.2 1.2\n"
    found = sequence.read_found(text, latch=FLOP.latch)
    assert found["a"] == [("low", -1e-9, 5.5e-8, 1.2, 1.5e-5, 1.19, 1.2, 1.2)]
    assert found["b_far"] == [("reference", 4e-9, 5.9e-10, 0.0, 1.2, 1.2, 1.2)]


@pytest.mark.parametrize("text", [
    "a low -1E-09 5.5E-08 1.2\n",
    "a low -1E-09 5.5E-08 1.2 0 1.2 1.2\n",
    "a low -1E-09 5.5E-08 1.2 0 1.2 1.2 1.2 0\n",
    "a low -1E-09 5.5E-08 1.2 0 $&latch_1 1.2 1.2\n",
    "a low -1E-09 5.5E-08 1.2 0 nan 1.2 1.2\n",
    "a_far reference 4E-09 5.9E-10 0 1.2 1.2\n",
])
def test_garbled_latch_values_fail(text):
    with pytest.raises(SpiceError):
        sequence.read_found(text, latch=FLOP.latch)


# ----------------------------------------------------------------------------
# Latch nets at the end of every trial
# ----------------------------------------------------------------------------

def flop_trail(one, boundary):
    return with_latch(trail(boundary, low=one.low, high=one.high, level=one.level))


def replaced(rows, at, column, value):
    return rows[:at] + [(*rows[at][:column], value, *rows[at][column + 1:])] + rows[at + 1:]


@pytest.mark.parametrize("net", range(4))
@pytest.mark.parametrize("rail", [0.0, VDD])
def test_latch_net_just_past_its_share_fails(net, rail):
    # 9.9 % of VDD from the rail is at it, 10.1 % is between the rails
    one = seq.setup_sweep(FLOP, 1, 1, 1)
    rows = flop_trail(one, 100 * PS)
    at = next(k for k, r in enumerate(rows) if r[0] == "step" and r[4 + net] == rail)
    inside, past = ((rail + share * VDD) if rail == 0 else (rail - share * VDD) for share in (0.099, 0.101))
    sequence.settle(one, replaced(rows, at, 4 + net, inside), VDD, seq.RESOLUTION)
    message = (rf"aplv_dffpg setup_rise_1_1: in the step trial at a gap of {rows[at][1] * 1e12:.4g} ps, "
               rf"{FLOP.latch[net]} ends at {past:.4g} V")
    with pytest.raises(BisectionError, match=message):
        sequence.settle(one, replaced(rows, at, 4 + net, past), VDD, seq.RESOLUTION)


def test_unsettled_latch_fails_in_any_trial():
    # Even a trial that the bisection reads as a plain failure
    one = seq.setup_sweep(FLOP, 1, 1, 1)
    rows = flop_trail(one, 100 * PS)
    kind, gap, q_from, q_end, m1, c1, s1, q = rows[0]
    rows[0] = (kind, gap, q_from, q_end, m1, 0.5 * VDD, s1, q)
    with pytest.raises(BisectionError, match="c1 ends at 0.6 V.*had not settled"):
        sequence.settle(one, rows, VDD, seq.RESOLUTION)


def test_trial_without_its_latch_values_fails():
    one = seq.setup_sweep(FLOP, 1, 1, 1)
    rows = flop_trail(one, 100 * PS)
    rows[3] = rows[3][:-1]
    with pytest.raises(BisectionError, match="3 latch values for the 4 nets"):
        sequence.settle(one, rows, VDD, seq.RESOLUTION)
    with pytest.raises(BisectionError, match="0 latch values"):
        sequence.settle(one, trail(100 * PS, low=one.low, high=one.high), VDD, seq.RESOLUTION)


def test_flip_flop_without_its_output_among_the_latch_nets_is_refused():
    bare = library.Cell("x", "x", {"Q": library.STATE}, storage=library.FlipFlop("CLK", "D"), latch=("m1",))
    with pytest.raises(library.LibraryError, match="does not name Q among its latch nets"):
        seq.setup_sweep(bare, 1, 1, 1)
    with pytest.raises(library.LibraryError, match="does not name Q"):
        seq.latch(library.Cell("x", "x", {"Q": library.STATE}, storage=library.FlipFlop("CLK", "D")))


@pytest.mark.parametrize("body", [
    "X0 m1 s1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u\n",
    "* m1 c1 s1\nX0 m1 s1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u\n",
    "X0 m1 s1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u $ c1\n",
])
def test_netlist_without_a_latch_net_fails_before_any_run(tmp_path, body):
    netlist = tmp_path / "aplv_dffpg.spice"
    netlist.write_text(f".subckt aplv_dffpg CLK D Q VDD VSS\n{body}.ends\n")
    bench = seq.bench(FLOP, TT, netlist, "models.lib", "t")
    with pytest.raises(SpiceError, match="has no net c1 in aplv_dffpg; the latch check of setup_rise_1_1"):
        sequence.sweep_job("x", tmp_path / "run", bench, [seq.setup_sweep(FLOP, 1, 1, 1)], seq.RESOLUTION)
    with pytest.raises(SpiceError, match="has no net c1"):
        seq.pushout_job(FLOP, TT, netlist, "models.lib", tmp_path)
    assert not (tmp_path / "run").exists() and not (tmp_path / "pushout").exists()


def test_latch_net_on_a_continued_line_counts(tmp_path):
    netlist = tmp_path / "aplv_dffpg.spice"
    netlist.write_text(".subckt aplv_dffpg CLK D Q VDD VSS\nX0 m1 s1 VSS VSS sg13_lv_nmos\n+ w=0.4u l=0.13u\n"
                       "X1 c1\n+ s1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u\n.ends\n")
    assert {"m1", "c1", "s1", "clk", "q"} <= sequence.subckt_nets(netlist, "aplv_dffpg")
    netlist.write_text(".subckt aplv_dffpg CLK D Q VDD VSS\nX0 m1 c1 s1 VSS sg13_lv_nmos w=0.4u l=0.13u\n")
    with pytest.raises(SpiceError, match="no complete subcircuit"):
        sequence.subckt_nets(netlist, "aplv_dffpg")


def setup_and_pushout_lines(tmp_path):
    """Control lines of one setup bisection and of the push-out deck."""
    netlist = tmp_path / "aplv_dffpg.spice"
    netlist.write_text(FLOP_NETLIST)
    bench = seq.bench(FLOP, TT, netlist, "models.lib", "t")
    one = seq.setup_sweep(FLOP, 1, 1, 1)
    bench.guide([one.trial])
    lines = sequence.bisection(one, bench, seq.RESOLUTION)
    return lines + seq.pushout_job(FLOP, TT, netlist, "models.lib", tmp_path).deck.splitlines()


def test_every_trial_echoes_the_latch_nets(tmp_path):
    lines = setup_and_pushout_lines(tmp_path)
    assert "let latch_0 = v(xdut.m1)[length(v(xdut.m1)) - 1]" in lines
    assert "let latch_3 = v(q)[length(v(q)) - 1]" in lines
    echoes = [line for line in lines if line.startswith("echo")]
    assert echoes and all(line.endswith(' $&latch_0 $&latch_1 $&latch_2 $&latch_3" >> found.txt') for line in echoes)
    assert sum(line.startswith("tran") for line in lines) == len(echoes)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def test_overlapping_edges_fail():
    trial = Trial("x", {"D": 0}, {"D": [Edge(1e-9, 0.2e-9), Edge(1.1e-9, 0.2e-9)]}, 1e-15, 3e-9, 1e-11)
    with pytest.raises(SpiceError, match="overlap"):
        sequence.ordered(trial)
    trial.edges["D"][1] = Edge(1.2e-9 + 1e-15, 0.2e-9)
    sequence.ordered(trial)


def test_swept_edge_checked_at_every_gap():
    trial = Trial("x", {"D": 0}, {"D": [Edge(0.5e-9, 0.1e-9), Edge(1e-9, 0.1e-9, swept=-1)]}, 1e-15, 3e-9, 1e-11)
    sequence.ordered(trial, (-1e-9, 0.3e-9))
    with pytest.raises(SpiceError, match="overlap"):
        sequence.ordered(trial, (-1e-9, 0.45e-9))
    with pytest.raises(SpiceError, match="after the run"):
        sequence.ordered(trial, (-2.1e-9, 0.3e-9))


def test_spare_slots_lie_past_the_run(tmp_path):
    netlist = tmp_path / "aplv_dffpg.spice"
    netlist.write_text(".subckt aplv_dffpg CLK D Q VDD VSS\n.ends\n")
    bench = seq.bench(FLOP, TT, netlist, "models.lib", "t")
    trial = seq.arc_trial(FLOP, comb.cases(FLOP)[0], 1)
    settings = bench.settings(trial)
    assert settings["clk_t3"] == trial.edges["CLK"][2].at
    assert all(settings[f"clk_t{k}"] > trial.stop for k in range(4, 8))
    assert settings["d_a"] == 0 and settings["clk_a"] == 0
    trial.edges["D"] = [Edge(k * 1e-10, 1e-12) for k in range(1, 7)]
    with pytest.raises(SpiceError, match="6 edges on D"):
        bench.settings(trial)


def test_control_lines_compare_without_redirection(tmp_path):
    # In a let, '>' would write the value to a file instead of comparing
    lines = setup_and_pushout_lines(tmp_path)
    control = [line for line in lines if line.split()[:1] in (["let"], ["if"], ["while"])]
    assert control and not [line for line in control if ">" in line or "<" in line]


# ----------------------------------------------------------------------------
# A bisection in ngspice against a hand figure
# ----------------------------------------------------------------------------

SAMPLER = """* sampler: D through 10 kohm into 10 fF, held and shown while CLK is high
.subckt sampler CLK D Q VDD VSS
bn nclk 0 v=1.2-v(clk)
s1 d x nclk 0 pass
c1 x 0 10f
bq q 0 v=0.3*(1+tanh(100*(v(x)-0.6)))*(1+tanh(100*(v(clk)-0.6)))
.model pass sw vt=0.6 vh=0 ron=10k roff=1e15
.ends
"""


def sampler_sweep(low, high, latch=()):
    cell = library.Cell("sampler", "test", {"Q": library.STATE}, storage=library.FlipFlop("CLK", "D"), latch=latch)
    at, ramp = 2e-9, 1 * PS
    trial = Trial("s", {"CLK": 0, "D": 0}, {"CLK": [Edge(at, ramp)], "D": [Edge(at, ramp, swept=-1)]},
                  1e-15, 3e-9, 1 * PS)
    return cell, Sweep("sampler", trial, low, high, "Q", 1, at - 2 * PS, cell=cell.name, latch=latch)


def bisect_sampler(tmp_path, low, high, latch=()):
    """The sampler's sweep over low to high, bisected by ngspice: (sweep, its trail)."""
    netlist = tmp_path / "sampler.spice"
    netlist.write_text(SAMPLER)
    models = tmp_path / "models.lib"
    models.write_text(".lib mos_tt\n.endl mos_tt\n")
    cell, one = sampler_sweep(low, high, latch)
    bench = sequence.Bench(cell, TT, netlist, models, {"CLK": 1, "D": 1}, "sampler")
    job = sequence.sweep_job("sampler", tmp_path / "run", bench, [one], 0.5 * PS)
    found = sequence.read_found(spice.run(job, osdi=[])[sequence.FOUND], latch=latch)
    return one, found["sampler"]


def test_bisection_finds_the_sampling_boundary(tmp_path):
    # The held node passes 0.611 V, where Q reaches 90 % of 1.2 V, at
    # ln(1 / 0.4908) = 0.7116 time constants of 100 ps after D's step.
    one, trail = bisect_sampler(tmp_path, -500 * PS, 900 * PS)
    result = sequence.settle(one, trail, VDD, 0.5 * PS)
    assert result.value == pytest.approx(71.16 * PS, abs=1.5 * PS)


def test_sampler_held_between_the_rails_is_an_error(tmp_path):
    # The held node has no regeneration, so the trials next to the boundary
    # end with it near 0.6 V; the echoed end of x must void the bisection.
    one, trail = bisect_sampler(tmp_path, -500 * PS, 900 * PS, latch=("x", "Q"))
    assert all(len(row) == 6 for row in trail)
    assert min(abs(row[4] - 0.6) for row in trail) < 0.1
    with pytest.raises(BisectionError, match="sampler sampler: in the .* trial at a gap of .* ps, x ends at"):
        sequence.settle(one, trail, VDD, 0.5 * PS)


def test_sampler_range_that_never_brackets_raises(tmp_path):
    one, trail = bisect_sampler(tmp_path, -500 * PS, 50 * PS)
    with pytest.raises(BisectionError, match="do not bracket"):
        sequence.settle(one, trail, VDD, 0.5 * PS)


def test_text_file_that_was_not_written_fails(tmp_path):
    deck = "* nothing\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nquit\n.endc\n.end\n"
    with pytest.raises(SpiceError, match="wrote no found.txt"):
        spice.run(Job("x", tmp_path / "run", deck, [], [sequence.FOUND]), osdi=[])


# ----------------------------------------------------------------------------
# Flip-flop sequences
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case", comb.cases(FLOP), ids=lambda c: f"{c.slew}_{c.load}")
def test_arc_sequences_are_ordered(case):
    for level in (0, 1):
        trial = seq.arc_trial(FLOP, case, level)
        sequence.ordered(trial)
        clock = trial.edges["CLK"][-1]
        assert clock.at - trial.edges["D"][-1].at >= seq.DATA_LEAD
        assert trial.windows["edge"] == (clock.at - clock.ramp / 2, trial.stop)
        assert trial.stop - (clock.at + clock.ramp / 2) == pytest.approx(seq.settle(FLOP, case.capacitance))


def test_constraint_sweeps_are_ordered_over_their_range():
    for i in range(3):
        for j in range(3):
            for level in (0, 1):
                for one in (seq.setup_sweep(FLOP, i, j, level), seq.hold_sweep(FLOP, i, j, bool(level))):
                    sequence.ordered(one.trial, sequence.sweep_gaps(one))
                    clock = one.trial.edges["CLK"][-1]
                    assert one.before == pytest.approx(clock.at - clock.ramp / 2)
            for high in (True, False):
                one = seq.width_sweep(FLOP, i, high, 1)
                sequence.ordered(one.trial, sequence.sweep_gaps(one))
                assert one.floor and one.low == pytest.approx(one.trial.edges["CLK"][-1].ramp + seq.PULSE_LEAST)
    for one in seq.pushout_sweeps(FLOP):
        sequence.ordered(one.trial, (sequence.short_of(one.low), 2 * seq.DATA_LEAD))


def test_hold_edge_leaves_the_captured_value():
    rising = seq.hold_sweep(FLOP, 1, 1, True)
    # The set-up write finishes before the earliest swept edge
    first, swept = rising.trial.edges["D"]
    earliest = swept.at + sequence.short_of(rising.low) - swept.ramp / 2
    assert earliest - (first.at + first.ramp / 2) == pytest.approx(seq.WRITTEN)
    assert rising.level == 0 and rising.trial.start["D"] == 1 and len(rising.trial.edges["D"]) == 2
    assert rising.trial.edges["D"][1].swept == 1
    setup = seq.setup_sweep(FLOP, 1, 1, 1)
    assert setup.level == 1 and setup.trial.start["D"] == 0 and setup.trial.edges["D"][0].swept == -1


def test_table_points_follow_their_neighbours():
    order = seq.snake()
    assert sorted(order) == [(i, j) for i in range(3) for j in range(3)]
    assert all(abs(a[0] - b[0]) + abs(a[1] - b[1]) == 1 for a, b in zip(order, order[1:]))


def test_every_state_of_the_flip_flop():
    states = seq.states(FLOP)
    assert len({tuple(s.inputs.items()) + (s.shown["Q"],) for s in states}) == 8
    for state in states:
        open_master = state.inputs["CLK"] == 0
        master = state.inputs["D"] if open_master else state.shown["Q"]
        assert state.hints["m1"] == 1 - master and state.hints["s1"] == state.shown["Q"]
        assert state.hints["ckp"] == state.inputs["CLK"]
        # m1 through m2 and dl gives gd at m1's level; c1 is its complement
        assert state.hints["m2"] == master and state.hints["dl"] == state.hints["gd"] == state.hints["m1"]
        assert state.hints["c1"] == 1 - state.hints["m1"] and state.hints["s2"] == 1 - state.shown["Q"]
        # the second pass pair passes m2 onto gdb, and its inverter gives gdp at m1's level
        assert state.hints["gdb"] == state.hints["m2"] and state.hints["gdp"] == state.hints["c1b"] == state.hints["m1"]


def test_passive_windows_follow_one_another():
    trial = seq.passive_trial(FLOP, 2)
    sequence.ordered(trial)
    windows = sorted(trial.windows.values())
    assert all(a[1] <= b[0] + 1e-18 for a, b in zip(windows, windows[1:]))
    assert windows[-1][1] < trial.stop <= windows[-1][1] + sequence.STEP * 1.001


# ----------------------------------------------------------------------------
# Flip-flop figures from hand-made waves
# ----------------------------------------------------------------------------

def clock_edge(trial, level, delay=300 * PS, out_ramp=50 * PS, supply=0.0, clock=0.0):
    time = np.linspace(0, trial.stop, 40001)
    edge = trial.edges["CLK"][-1]
    q_share = np.clip((time - (edge.at + delay)) / out_ramp + 0.5, 0, 1)
    q = q_share if level else 1 - q_share
    return Vectors("hand", {"time": time, "v(q)": q * VDD, "i(vvdd)": np.full_like(time, -supply),
                            "i(vclk)": np.full_like(time, -clock), "v(clk)": 0 * time, "v(d)": 0 * time})


def flat_supply(current):
    return {(c, d, q): current for c in (0, 1) for d in (0, 1) for q in (0, 1)}


def test_arc_figures_by_hand():
    case = comb.cases(FLOP)[0]
    for level in (1, 0):
        trial = seq.arc_trial(FLOP, case, level)
        wave = clock_edge(trial, level, supply=1e-6, clock=2e-6)
        # Unequal leakage ahead of the edge's midpoint and after it
        supply = flat_supply(0.0)
        supply[(0, level, 1 - level)], supply[(1, level, level)] = 0.2e-6, 0.6e-6
        delay, slew, energy, charge = seq.arc_figures(wave, FLOP, TT, trial, level, supply)
        start, stop = trial.windows["edge"]
        middle = start + case.ramp / 2
        assert delay == pytest.approx(300 * PS, abs=0.2 * PS)
        assert slew == pytest.approx(0.6 * 50 * PS, abs=0.2 * PS)
        leaked = 0.2e-6 * (middle - start) + 0.6e-6 * (stop - middle)
        expected = (1e-6 * (stop - start) - leaked) * VDD - level * case.capacitance * VDD ** 2
        assert energy == pytest.approx(expected, rel=1e-3)
        assert charge == pytest.approx(2e-6 * (stop - start) / VDD, rel=1e-3)


def test_arc_whose_q_does_not_move_fails():
    case = comb.cases(FLOP)[0]
    trial = seq.arc_trial(FLOP, case, 1)
    wave = clock_edge(trial, 1)
    wave["v(q)"] = np.zeros_like(wave["time"])
    with pytest.raises(MeasureError):
        seq.arc_figures(wave, FLOP, TT, trial, 1, flat_supply(0.0))


def test_passive_window_whose_q_moved_fails():
    trial = seq.passive_trial(FLOP, 0)
    time = np.linspace(0, trial.stop, 20001)
    q = np.where(time > trial.windows["clock_fall_1"][0] - seq.FLOP_QUIET / 2, VDD, 0.0)
    wave = Vectors("hand", {"time": time, "v(q)": q, "i(vvdd)": 0 * time, "i(vclk)": 0 * time, "i(vd)": 0 * time})
    figures = seq.passive_figures(wave, FLOP, TT, trial, flat_supply(0.0))
    assert set(figures) == set(trial.windows)
    wave["v(q)"] = np.zeros_like(time)
    with pytest.raises(MeasureError, match="not within"):
        seq.passive_figures(wave, FLOP, TT, trial, flat_supply(0.0))


# ----------------------------------------------------------------------------
# Leakage left out of each window
# ----------------------------------------------------------------------------

def coded_supply():
    """A current that names its state: CLK in uA, D in tenths, Q in hundredths, plus 1 pA."""
    return {(c, d, q): (c + 0.1 * d + 0.01 * q) * 1e-6 + 1e-12 for c in (0, 1) for d in (0, 1) for q in (0, 1)}


@pytest.mark.parametrize("label, before, after", [
    ("data_rise_open", (0, 0, 0), (0, 1, 0)), ("data_fall_open", (0, 1, 0), (0, 0, 0)),
    ("clock_rise_0", (0, 0, 0), (1, 0, 0)), ("data_rise_shut", (1, 0, 0), (1, 1, 0)),
    ("data_fall_shut", (1, 1, 0), (1, 0, 0)), ("clock_fall_0", (1, 0, 0), (0, 0, 0)),
    ("clock_fall_1", (1, 1, 1), (0, 1, 1)), ("clock_rise_1", (0, 1, 1), (1, 1, 1)),
])
def test_passive_window_leakage_follows_the_state(label, before, after):
    trial = seq.passive_trial(FLOP, 2)
    supply = coded_supply()
    start, stop = trial.windows[label]
    middle = start + comb.ramp(comb.SLEWS[2]) / 2
    expected = (supply[before] * (middle - start) + supply[after] * (stop - middle)) / (stop - start)
    assert seq.window_leakage(FLOP, trial, label, supply) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("level", [1, 0])
def test_arc_window_leakage_stores_d(level):
    case = comb.cases(FLOP)[12]
    trial = seq.arc_trial(FLOP, case, level)
    supply = coded_supply()
    start, stop = trial.windows["edge"]
    middle = start + case.ramp / 2
    # Ahead: CLK low, D at the new value, Q at the old one; after: Q at the new one
    expected = (supply[(0, level, 1 - level)] * (middle - start) + supply[(1, level, level)] * (stop - middle)) / (stop - start)
    assert seq.window_leakage(FLOP, trial, "edge", supply) == pytest.approx(expected, rel=1e-9)


def flop_state_data(supplies, levels=None):
    """Operating point of each copy of the flip-flop: {k: VDD current}, {(k, net): V}."""
    levels, items = levels or {}, {}
    for k, state in enumerate(seq.states(FLOP)):
        items[f"supply_{k}"] = np.array([-supplies.get(k, 1e-9)])
        for net, level in state.shown.items():
            items[f"net_{net.lower()}_{k}"] = np.array([levels.get((k, net), level * VDD)])
        for pin in state.inputs:
            items[f"in_{pin.lower()}_{k}"] = np.array([0.0])
    return Vectors("states", items)


def test_state_currents_by_state():
    states = seq.states(FLOP)
    found = seq.state_currents(FLOP, TT, flop_state_data({k: (k + 1) * 1e-9 for k in range(len(states))}))
    for k, state in enumerate(states):
        assert found[(state.inputs["CLK"], state.inputs["D"], state.shown["Q"])] == pytest.approx((k + 1) * 1e-9)


def test_state_currents_refuse():
    with pytest.raises(MeasureError, match="takes current in"):
        seq.state_currents(FLOP, TT, flop_state_data({3: -1e-12}))
    with pytest.raises(MeasureError, match="lost the state"):
        seq.state_currents(FLOP, TT, flop_state_data({}, {(2, "m1"): 0.5 * VDD}))


def test_window_leakage_refuses():
    trial = seq.passive_trial(FLOP, 2)
    supply = coded_supply()
    with pytest.raises(MeasureError, match="no edge"):
        seq.window_leakage(FLOP, replace(trial, windows={"stray": (0.05e-9, 0.5e-9)}), "stray", supply)
    del supply[(1, 1, 1)]
    with pytest.raises(MeasureError, match="no leakage"):
        seq.window_leakage(FLOP, trial, "clock_rise_1", supply)
    # Before the first rising clock Q holds nothing known
    first = trial.edges["CLK"][0]
    early = replace(trial, windows={"first": (first.at - first.ramp / 2, first.at + 1e-9)})
    with pytest.raises(MeasureError, match="no stored value"):
        seq.window_leakage(FLOP, early, "first", coded_supply())


def test_clock_energy_takes_the_greater_state_in_both_orders():
    first = {0: {"a": (1.0, 0), "b": (2.0, 0)}, 1: {"a": (4.0, 0), "b": (3.0, 0)}}
    second = {k: {"a": v["b"], "b": v["a"]} for k, v in first.items()}
    assert seq.greatest(first, "a", "b").tolist() == [2.0, 4.0]
    assert seq.greatest(second, "a", "b").tolist() == [2.0, 4.0]


def width_rows(one, boundary):
    rows = flop_trail(one, boundary)
    return [r for r in rows if r[0] != "short" or r[1] > one.low]


def test_pulse_width_takes_the_greater_level_in_both_orders():
    found_high, found_low = {}, {}
    for i in range(3):
        for level, boundary in ((1, 0.20e-9), (0, 0.25e-9)):
            one = seq.width_sweep(FLOP, i, True, level)
            found_high[one.label] = width_rows(one, boundary + i * 1e-9)
            other = seq.width_sweep(FLOP, i, False, level)
            found_low[other.label] = width_rows(other, (0.45e-9 - boundary) + i * 1e-9)
    high, low, _ = seq.width_tables(FLOP, VDD, found_high, found_low)
    assert high[0] == pytest.approx(0.25, abs=1e-3) and low[0] == pytest.approx(0.25, abs=1e-3)


def prompt_rows(one, boundary, point):
    """Rows of the push-out bisection for a cell whose Q is late below point."""
    rail = one.level * VDD
    late = rail if one.level else 0.0
    early = VDD - late

    def row(kind, gap):
        return (kind, gap, late if gap >= point else early, rail, *flop_ends(rail))

    rows = [row("low", boundary), row("high", seq.DATA_LEAD)]
    lo, hi = boundary, seq.DATA_LEAD
    while hi - lo > seq.RESOLUTION:
        middle = (lo + hi) / 2
        rows.append(row("step", middle))
        lo, hi = (lo, middle) if middle >= point else (middle, hi)
    return rows


def pushout_found(reference=600 * PS, far=600.4 * PS):
    found = {}
    for one in seq.pushout_sweeps(FLOP):
        boundary = 150 * PS if one.level else 90 * PS
        rows = flop_trail(one, boundary)
        found[one.label] = rows
        value = sequence.settle(one, rows, VDD, seq.RESOLUTION).value
        ends = flop_ends(one.level * VDD)
        found[one.label + "_reference"] = [("reference", seq.DATA_LEAD, reference, *ends)]
        found[one.label + "_far"] = [("reference", 2 * seq.DATA_LEAD, far, *ends)]
        found[one.label + "_prompt"] = prompt_rows(one, value, value + 50 * PS)
    return found


def test_pushout_pad_by_hand():
    figures = seq.pushout_figures(FLOP, VDD, pushout_found(), {1: 600 * PS, 0: 600 * PS})
    for edge in ("rise", "fall"):
        boundary, pad = figures[edge]
        assert pad == pytest.approx(50 * PS, abs=seq.RESOLUTION)


def test_pushout_with_too_short_a_data_lead_fails():
    share, least = seq.FAR_AGREEMENT
    inside = 600 * PS + max(share * 600 * PS, least) * 0.99
    seq.pushout_figures(FLOP, VDD, pushout_found(far=inside), {1: 600 * PS, 0: 600 * PS})
    past = 600 * PS + max(share * 600 * PS, least) * 1.01
    with pytest.raises(MeasureError, match="data lead is too short"):
        seq.pushout_figures(FLOP, VDD, pushout_found(far=past), {1: 600 * PS, 0: 600 * PS})


def test_pushout_reference_that_is_not_the_table_fails():
    # The reference is 600 ps; 1 % of a table value near 606 ps is 6.06 ps
    assert seq.TABLE_AGREEMENT == (0.01, 1e-12)
    seq.pushout_figures(FLOP, VDD, pushout_found(), {1: 605.9 * PS, 0: 600 * PS})
    with pytest.raises(MeasureError, match="is not the table"):
        seq.pushout_figures(FLOP, VDD, pushout_found(), {1: 606.2 * PS, 0: 600 * PS})


def test_pushout_without_its_prompt_bracket_fails():
    found = pushout_found()
    label = seq.pushout_sweeps(FLOP)[0].label + "_prompt"
    kind, gap, _, *ends = found[label][1]
    found[label][1] = (kind, gap, 0.0, *ends)
    with pytest.raises(BisectionError, match="do not bracket"):
        seq.pushout_figures(FLOP, VDD, found, {1: 600 * PS, 0: 600 * PS})


def test_pushout_prompt_at_the_boundary_has_no_pad():
    # Q past half by the late time at the boundary itself: the pad is 0,
    # and a step after that is out of place
    found = pushout_found()
    label = seq.pushout_sweeps(FLOP)[0].label + "_prompt"
    kind, gap, _, *ends = found[label][0]
    found[label] = [(kind, gap, VDD, *ends), found[label][1]]
    figures = seq.pushout_figures(FLOP, VDD, found, {1: 600 * PS, 0: 600 * PS})
    assert figures["rise"][1] == 0.0
    assert figures["fall"][1] == pytest.approx(50 * PS, abs=seq.RESOLUTION)
    found[label].append(pushout_found()[label][2])
    with pytest.raises(BisectionError, match="prompt at the setup boundary, yet the bisection went on"):
        seq.pushout_figures(FLOP, VDD, found, {1: 600 * PS, 0: 600 * PS})


def test_pushout_trial_left_between_the_rails_fails():
    one = seq.pushout_sweeps(FLOP)[0]
    found = pushout_found()
    kind, gap, q_late, q_end, m1, c1, s1, q = found[one.label + "_prompt"][2]
    found[one.label + "_prompt"][2] = (kind, gap, q_late, q_end, 0.5 * VDD, c1, s1, q)
    with pytest.raises(BisectionError, match="aplv_dffpg pushout_rise_prompt: in the step trial .* m1 ends at 0.6 V"):
        seq.pushout_figures(FLOP, VDD, found, {1: 600 * PS, 0: 600 * PS})
    found = pushout_found()
    kind, gap, delay, *ends = found[one.label + "_far"][0]
    found[one.label + "_far"][0] = (kind, gap, delay, *ends[:3], 0.2 * VDD)
    with pytest.raises(BisectionError, match="pushout_rise_far: in the far trial at a gap of 6000 ps, Q ends at 0.24"):
        seq.pushout_figures(FLOP, VDD, found, {1: 600 * PS, 0: 600 * PS})
    found[one.label + "_far"][0] = (kind, gap, delay, *ends[:3])
    with pytest.raises(BisectionError, match="3 latch values"):
        seq.pushout_figures(FLOP, VDD, found, {1: 600 * PS, 0: 600 * PS})


def test_missing_reference_delay_fails():
    found = pushout_found()
    del found[seq.pushout_sweeps(FLOP)[0].label + "_far"]
    with pytest.raises(SpiceError, match="0 far delays"):
        seq.pushout_figures(FLOP, VDD, found, {1: 600 * PS, 0: 600 * PS})


def test_setup_table_from_trails():
    found = {}
    for rising in (True, False):
        for i, j in seq.snake():
            one = seq.setup_sweep(FLOP, i, j, int(rising))
            found[one.label] = flop_trail(one, (100 + 10 * i - 5 * j + 50 * rising) * PS)
    rise, fall, results = seq.constraint_tables(FLOP, VDD, found, "setup")
    assert rise[1, 1] == pytest.approx(0.155, abs=1e-3) and fall[1, 1] == pytest.approx(0.105, abs=1e-3)
    assert rise[2, 0] == pytest.approx(0.170, abs=1e-3) and rise[0, 2] == pytest.approx(0.140, abs=1e-3)
    del found[seq.setup_sweep(FLOP, 0, 0, 1).label]
    with pytest.raises(BisectionError, match="no trial"):
        seq.constraint_tables(FLOP, VDD, found, "setup")


# ----------------------------------------------------------------------------
# Guides of the time step
# ----------------------------------------------------------------------------

def guided_bench(tmp_path, length):
    netlist = tmp_path / "aplv_dffpg.spice"
    netlist.write_text(FLOP_NETLIST)
    bench = seq.bench(FLOP, TT, netlist, "models.lib", "t")
    trial = Trial("g", {"CLK": 0, "D": 0}, {"D": [Edge(1e-9, 10 * PS, swept=-1)]}, 1e-15, 6e-9, 50 * PS,
                  guides=(sequence.Guide("D", 0, length),))
    bench.guide([trial])
    return bench, trial


@pytest.mark.parametrize("length, corners", [(2e-9, 100), (2.001e-9, 101), (19e-12, 1)])
def test_guide_corners_keep_the_spacing(tmp_path, length, corners):
    bench, trial = guided_bench(tmp_path, length)
    assert bench.corners == corners
    settings = bench.settings(trial)
    assert settings["g0_s"] <= sequence.GUIDE_STEP * (1 + 1e-9) and settings["g0_n"] == corners
    assert settings["g0_t"] == pytest.approx(1e-9 - 5 * PS - sequence.GUIDE_BEFORE)
    # The unused guide lies past the run
    assert settings["g1_t"] > trial.stop and settings["g1_n"] == 0


def test_guide_sources_park_unused_corners(tmp_path):
    bench, _ = guided_bench(tmp_path, 0.1e-9)
    lines = bench.guide_sources()
    assert len(lines) == 2 * sequence.GUIDES
    assert "{g0_t+g0_g*gap+(5 <= g0_n ? 5*g0_s : g0_far+5*1e-12)} 0)" in lines[0]


def test_guide_past_the_bench_fails(tmp_path):
    bench, trial = guided_bench(tmp_path, 1e-9)
    trial.guides = (sequence.Guide("D", 0, 1.001e-9),)
    with pytest.raises(SpiceError, match="do not cover"):
        bench.settings(trial)
    trial.guides = (sequence.Guide("D", 0, 1e-9),) * 3
    with pytest.raises(SpiceError, match="3 guides, the bench has 2"):
        bench.settings(trial)


def test_guide_that_leaves_the_run_fails():
    trial = Trial("g", {"D": 0}, {"D": [Edge(1e-9, 10 * PS, swept=-1)]}, 1e-15, 3e-9, 50 * PS,
                  guides=(sequence.Guide("D", 0, 1.9e-9),))
    # Its window runs from 55 ps ahead of the edge's middle to 1.845 ns after
    sequence.ordered(trial, (-0.15e-9, 0.94e-9))
    with pytest.raises(SpiceError, match="leaves the run"):
        sequence.ordered(trial, (-0.16e-9,))
    with pytest.raises(SpiceError, match="leaves the run"):
        sequence.ordered(trial, (0.95e-9,))


def test_every_constraint_sweep_is_guided():
    for i in range(3):
        for j in range(3):
            for one in (seq.setup_sweep(FLOP, i, j, 1), seq.hold_sweep(FLOP, i, j, False), seq.width_sweep(FLOP, i, True, 1)):
                assert len(one.trial.guides) == 2
                sequence.ordered(one.trial, sequence.sweep_gaps(one))
