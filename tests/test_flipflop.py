import pytest

from apexcml import Error, flipflop

WINDOW = flipflop.DIVIDER_WINDOW_PERIODS // 2
START = flipflop.DIVIDER_START_GHZ
COARSE = flipflop.DIVIDER_COARSE_GHZ
FINE = flipflop.DIVIDER_FINE_GHZ
LIMIT = 200.0


def sweep(best, amplitude=360.0, missed=None):
    """Counts and amplitudes of a sweep that divides up to best GHz, as the deck walks it."""
    counts, amplitudes = {}, {}
    ghz = START
    while ghz <= best:
        counts[ghz], amplitudes[ghz] = WINDOW, amplitude
        ghz += COARSE
    failed = ghz
    counts[failed], amplitudes[failed] = WINDOW - 3, amplitude
    ghz = max(g for g in counts if g <= best) + FINE
    while ghz <= best:
        counts[ghz], amplitudes[ghz] = WINDOW, amplitude
        ghz += FINE
    if ghz < failed:
        counts[ghz], amplitudes[ghz] = missed if missed else (WINDOW - 2, amplitude)
    return counts, amplitudes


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


# divider sweep

@pytest.mark.parametrize("best", [START, 57, 60, 63, 69])
def test_the_rate_is_the_highest_passing_point(best):
    assert flipflop.divider_rate(*sweep(best), LIMIT) == best


def test_a_point_just_under_the_rule1_swing_misses():
    counts, amplitudes = sweep(63, missed=(WINDOW, LIMIT - 0.01))
    assert flipflop.divider_rate(counts, amplitudes, LIMIT) == 63


def test_a_point_at_the_rule1_swing_passes():
    counts, amplitudes = sweep(63)
    amplitudes[63] = LIMIT
    assert flipflop.divider_rate(counts, amplitudes, LIMIT) == 63


@pytest.mark.parametrize("count", [WINDOW - 1, WINDOW + 1])
def test_one_output_period_more_or_less_misses(count):
    counts, amplitudes = sweep(63, missed=(count, 360.0))
    assert flipflop.divider_rate(counts, amplitudes, LIMIT) == 63


def test_a_miss_already_at_the_first_point_fails():
    counts, amplitudes = {START: WINDOW - 4}, {START: 360.0}
    with pytest.raises(Error, match="misses already"):
        flipflop.divider_rate(counts, amplitudes, LIMIT)


def test_a_sweep_without_the_missed_step_above_its_best_fails():
    counts, amplitudes = sweep(63)
    del counts[64], amplitudes[64]
    with pytest.raises(Error, match="no missed point"):
        flipflop.divider_rate(counts, amplitudes, LIMIT)


def test_a_sweep_that_never_misses_fails():
    counts = {ghz: WINDOW for ghz in range(START, flipflop.DIVIDER_LAST_GHZ + 1, COARSE)}
    amplitudes = {ghz: 360.0 for ghz in counts}
    with pytest.raises(Error, match="end of the sweep"):
        flipflop.divider_rate(counts, amplitudes, LIMIT)


@pytest.mark.parametrize("counts, amplitudes, words", [
    ({}, {}, "empty"),
    ({START: WINDOW}, {}, "different frequencies"),
    ({START + 1: WINDOW, START + 2: WINDOW - 2}, {START + 1: 360.0, START + 2: 360.0}, "starts at"),
])
def test_a_garbled_sweep_fails(counts, amplitudes, words):
    with pytest.raises(Error, match=words):
        flipflop.divider_rate(counts, amplitudes, LIMIT)
