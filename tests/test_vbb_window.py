import importlib.util

import pytest
from conftest import ROOT

spec = importlib.util.spec_from_file_location("vbb_window", ROOT / "benches" / "study" / "vbb_window.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

XS = study.xs()


def ramp(start, stop):
    """A straight curve from start at the first x to stop at the last."""
    return [start + (stop - start) * index / (study.X_STEPS - 1) for index in range(study.X_STEPS)]


def curves(reference, inputs, weakest="0100"):
    """The weakest state on the input-side curve, the other input states 0.02 above it, and 0000 on its own."""
    found = {state: [value + 0.02 for value in inputs] for state in study.STATES}
    found[weakest] = inputs
    found[study.REFERENCE_STATE] = reference
    return found


def test_least_takes_the_weaker_side_in_both_orders():
    # reference falls from 1.0 to 0.7, inputs rise from 0.7 to 1.0: they cross at 200 mV
    falling, rising = ramp(1.0, 0.7), ramp(0.7, 1.0)
    least = study.least(curves(falling, rising))
    assert least[0] == pytest.approx(0.7)
    assert least[-1] == pytest.approx(0.7)
    assert study.best(least) == (200, pytest.approx(0.85))

    # the other way round the reference side limits the low end of x
    least = study.least(curves(rising, falling))
    assert least[0] == pytest.approx(0.7)
    assert study.best(least)[1] == pytest.approx(0.85)


def test_least_state_on_the_input_side_is_the_weakest_one():
    rising = ramp(0.7, 1.0)
    for weakest in ("0001", "1110"):
        reference, inputs = study.sides(curves(ramp(1.0, 0.7), rising, weakest=weakest))
        assert inputs == pytest.approx(rising)


def test_best_of_two_equal_tops_is_the_first():
    values = [0.5] * study.X_STEPS
    values[10] = values[20] = 0.9
    assert study.best(values) == (XS[10], 0.9)


def test_window_ends_are_interpolated_between_grid_points():
    # inputs reach 0.9 at 150.5 mV and the reference falls through it at 260.2 mV
    inputs = [0.8 if x <= 150 else 1.0 for x in XS]
    reference = [1.0 if x <= 260 else 0.5 for x in XS]
    low, high = study.window(curves(reference, inputs), 0.9)
    assert low == pytest.approx(150.5)
    assert high == pytest.approx(260.2)


def test_window_that_no_vbb_reaches_comes_out_inverted():
    low, high = study.window(curves(ramp(1.0, 0.7), ramp(0.7, 1.0)), 0.86)
    assert low > high


def test_curve_that_never_crosses_fails():
    with pytest.raises(SystemExit, match="0 times"):
        study.window(curves(ramp(1.0, 0.95), ramp(0.7, 1.0)), 0.9)


def test_curve_that_crosses_twice_fails():
    wobbly = [0.95 if 100 <= x <= 110 else 0.85 if x < 200 else 0.95 for x in XS]
    with pytest.raises(SystemExit, match="2 times"):
        study.crossing(wobbly, 0.9, rising=True)


def test_combined_takes_the_worst_point_at_each_x():
    hot = curves(ramp(1.0, 0.6), ramp(0.6, 1.0))
    cold = curves(ramp(1.0, 0.8), ramp(0.5, 1.0))
    worst = study.combined([hot, cold])
    assert worst == pytest.approx([min(a, b) for a, b in zip(study.least(hot), study.least(cold))])
    assert study.combined([cold, hot]) == worst


def test_missing_state_fails():
    found = curves(ramp(1.0, 0.7), ramp(0.7, 1.0))
    del found["1011"]
    with pytest.raises(SystemExit, match="1011"):
        study.least(found)


def write(path, rows):
    path.write_text("".join(f" {x:.8e}\t{value:.8e}\n" for x, value in rows))
    return path


def test_curve_file_is_read_on_the_sweep_grid(tmp_path):
    rows = [(x / 1000, 0.5) for x in XS]
    assert study.read_curve(write(tmp_path / "steer.txt", rows)) == [0.5] * study.X_STEPS


@pytest.mark.parametrize("rows, message", [
    ([(x / 1000, 0.5) for x in XS[:-1]], "300 of 301"),
    ([(x / 1000 + 0.0005, 0.5) for x in XS], "not 0.05"),
    ([(x / 1000, 1.5) for x in XS], "share of 1.5"),
])
def test_short_shifted_or_impossible_curve_fails(tmp_path, rows, message):
    with pytest.raises(SystemExit, match=message):
        study.read_curve(write(tmp_path / "steer.txt", rows))


def test_garbled_or_missing_curve_fails(tmp_path):
    path = tmp_path / "steer.txt"
    path.write_text(" 5.0e-02\tnan-ish\n")
    with pytest.raises(SystemExit, match="not two numbers"):
        study.read_curve(path)
    with pytest.raises(SystemExit, match="cannot read"):
        study.read_curve(tmp_path / "absent.txt")


def test_deck_sets_every_state_and_the_wanted_side():
    deck = study.deck(("wcs", 125, 3.135), study.SCHEMATIC)
    assert deck.count("dc vbelow 0.050 0.350 0.001") == 16
    assert deck.count("let steer = drop_y_n /") == 1
    assert deck.count("let steer = drop_y /") == 15
    # state 0100 puts B high and A, C, D low
    block = deck.split("wrdata steer_0011.txt steer\n")[1].split("dc vbelow")[0]
    assert block.split() == ["alter", "va", "=", "2.775", "alter", "vb", "=", "3.135",
                             "alter", "vc", "=", "2.775", "alter", "vd", "=", "2.775"]
