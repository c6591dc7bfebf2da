import pytest

from apexcml import Error, flipflop

RULE1 = 200.0


def bench_output(points, max_ghz, full=133.4, rule1=RULE1):
    lines = [f"full_switch_mv = {full}", f"rule1_mv = {rule1}"]
    for ghz, crossings, peak in points:
        lines += [f"point_ghz = {ghz}", f"point_crossings = {crossings}", f"point_amplitude_mv = {peak}"]
    return "\n".join(lines + [f"max_ghz = {max_ghz}", ""])


SWEEP = [(20, 4, 330.0), (22, 4, 320.0), (24, 4, 200.0), (26, 4, 199.99)]


# walk and trials

def test_the_walk_reaches_every_state_of_clock_data_and_output():
    states = {flipflop.state_name(state) for state in flipflop.walk_states()}
    assert states == {f"c{c}d{d}q{q}" for c in (0, 1) for d in (0, 1) for q in (0, 1)}


def test_the_output_follows_the_stored_value_only_at_a_rising_clock():
    states = flipflop.walk_states()
    assert [state[2] for state in states] == [0, 0, 1, 1, 1, 1, 1, 0, 0]


def test_each_trial_drives_its_data_pair_in_opposite_directions():
    flop = flipflop.FLOPS["cml_dff"]
    corner = {"name": "tt", "vdd": 3.3}
    lines = flipflop.constraint_trial(flop, corner, "setup", "rise", 8, 16, "1e-12")
    d = next(line for line in lines if line.startswith("alter @vd[pwl]"))
    d_n = next(line for line in lines if line.startswith("alter @vd_n[pwl]"))
    assert d.split()[-2] == "3.3" and d_n.split()[-2] == "2.94"
    assert "$&t_a 2.94 $&t_b 3.3" in d and "$&t_a 3.3 $&t_b 2.94" in d_n


def test_a_hold_trial_takes_the_other_level_early_and_moves_back_after_the_clock():
    flop = flipflop.FLOPS["cml_dff"]
    lines = flipflop.constraint_trial(flop, {"name": "tt", "vdd": 3.3}, "hold", "rise", 8, 8, "$gap")
    d = next(line for line in lines if line.startswith("alter @vd[pwl]"))
    words = d.split("[ ")[1].split()
    # high from power-up, low at the early move, high again at the constrained edge
    assert words[1] == "3.3" and words[5] == "2.94"
    assert words[-7:-1] == ["$&t_a", "2.94", "$&t_b", "3.3", "1", "3.3"]
    assert any("(2e-10 + $gap)" in line for line in lines)


# the toggle bench's sweep, as char reads it

def test_the_rate_is_the_last_passing_point():
    full, rule1, points, max_ghz = flipflop.toggle_figures(bench_output(SWEEP, 24))
    assert (full, rule1, len(points)) == (133.4, RULE1, 4)
    assert flipflop.toggle_rate(rule1, points, max_ghz) == 24


def test_a_peak_at_the_rule1_swing_passes_and_just_under_it_misses():
    points = [(20, 4, RULE1), (22, 4, RULE1 - 0.01)]
    assert flipflop.toggle_rate(RULE1, points, 20) == 20


@pytest.mark.parametrize("crossings", [3, 5])
def test_one_crossing_more_or_less_misses(crossings):
    assert flipflop.toggle_rate(RULE1, [(20, 4, 300.0), (22, crossings, 300.0)], 20) == 20


@pytest.mark.parametrize("points, max_ghz, words", [
    ([(20, 4, 300.0), (22, 3, 300.0), (24, 4, 300.0), (26, 2, 300.0)], 24, "past a miss at 22"),
    ([(20, 4, 300.0), (22, 4, 300.0)], 22, "without a miss"),
    ([(20, 4, 300.0), (22, 4, 300.0), (24, 4, 150.0)], 20, "last passing point is 22"),
    ([(20, 4, 150.0)], 0, "needs a pass and a miss"),
])
def test_a_sweep_that_contradicts_its_figure_fails(points, max_ghz, words):
    with pytest.raises(Error, match=words):
        flipflop.toggle_rate(RULE1, points, max_ghz)


@pytest.mark.parametrize("text, words", [
    (bench_output(SWEEP, 24).replace("max_ghz = 24\n", ""), "no max_ghz"),
    (bench_output(SWEEP, 24).replace("rule1_mv = 200.0\n", ""), "no rule1_mv"),
    (bench_output(SWEEP, 24).replace("point_crossings = 4\n", "", 1), "unevenly"),
    (bench_output(SWEEP, 24) + "max_ghz = 26\n", "twice"),
    (bench_output(SWEEP, 24) + "Error: measure  no_limit  when(WHEN) : out of interval\n", "reported an error"),
])
def test_a_missing_or_garbled_bench_output_fails(text, words):
    with pytest.raises(Error, match=words):
        flipflop.toggle_figures(text)
