import math
import re
from concurrent.futures import ThreadPoolExecutor

import pytest
from conftest import CASES, ROOT

from decks import VDD, parameters

from apexcml import Error
from apexcml import toggle as second

HEADER = "row,where,value,unit,netlist\n"
CORNER = {"name": "tt", "hbt": "typ", "res": "typ", "cap": "typ", "vdd": VDD, "temp": 27}


def values_file(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + text)
    return path


def test_the_bench_figure_is_read_for_its_corner(tmp_path):
    path = values_file(tmp_path, "toggle_cml_dff,tt,76.0,GHz,schematic\ntoggle_cml_dff,ss,42.0,GHz,schematic\n"
                                 "toggle_cml_dff_stretch,tt,76.0,GHz,schematic\n")
    assert second.read_max_ghz(path, "tt") == (76.0, "schematic")
    assert second.read_max_ghz(path, "ss") == (42.0, "schematic")


@pytest.mark.parametrize("text, message", [
    ("toggle_cml_dff,ss,42.0,GHz,schematic\n", "no toggle_cml_dff at tt"),
    ("toggle_cml_dff,tt,seventy,GHz,schematic\n", "not a number"),
    ("toggle_cml_dff,tt,nan,GHz,schematic\n", "not a number"),
    ("toggle_cml_dff,tt,76.0,GHz,nokit\n", "unknown netlist"),
    ("toggle_cml_dff,tt,76.0,GHz,schematic\ntoggle_cml_dff,tt,78.0,GHz,schematic\n", "2 different"),
])
def test_a_missing_or_garbled_figure_fails(tmp_path, text, message):
    with pytest.raises(Error, match=message):
        second.read_max_ghz(values_file(tmp_path, text), "tt")


def test_a_missing_file_or_a_file_of_other_columns_fails(tmp_path):
    with pytest.raises(Error, match="cannot read"):
        second.read_max_ghz(tmp_path / "absent.csv", "tt")
    other = tmp_path / "other.csv"
    other.write_text("name,value\ntoggle_cml_dff,76\n")
    with pytest.raises(Error, match="columns"):
        second.read_max_ghz(other, "tt")


def test_the_step_above_comes_from_the_bench_grid():
    _, _, alter, grid = second.bench_parts(second.BENCH.read_text())
    assert grid == [float(ghz) for ghz in range(20, 201, 2)]
    assert "$&hertz" in alter
    assert second.step_above(grid, 76.0) == 78.0
    with pytest.raises(Error, match="not a point"):
        second.step_above(grid, 77.0)
    with pytest.raises(Error, match="last point"):
        second.step_above(grid, 200.0)


@pytest.mark.parametrize("old, new, words", [
    ("set grid_step = 2", "set grid_pitch = 2", "sets no grid_step"),
    ("set grid_high = 200", "set grid_high = top", "grid_high is not a number"),
    ("set grid_low = 20", "set grid_low = 20\nset grid_low = 22", "sets grid_low twice"),
    ("set grid_high = 200", "set grid_high = 10", "is empty"),
    ("alter @vclk[sin]", "alter @vclock[sin]", "alter line"),
])
def test_a_bench_without_its_grid_or_clock_line_fails(old, new, words):
    text = second.BENCH.read_text()
    assert old in text
    with pytest.raises(Error, match=words):
        second.bench_parts(text.replace(old, new))


def figures(at_crossings=16, at_amplitude=210.0, above_crossings=16, above_amplitude=190.0, rule1=200.0):
    return {"rule1_mv": rule1, "done": 1,
            "at.crossings": at_crossings, "at.amplitude_mv": at_amplitude,
            "above.crossings": above_crossings, "above.amplitude_mv": above_amplitude}


@pytest.mark.parametrize("found", [
    figures(),
    figures(at_amplitude=200.0, above_amplitude=199.99),
    figures(above_crossings=0, above_amplitude=400.0),
    figures(above_crossings=17, above_amplitude=400.0),
])
def test_division_at_the_figure_and_failure_above_confirm_it(found):
    assert "divides at 76 GHz" in second.judge(found, 76.0, 78.0)


@pytest.mark.parametrize("found, message", [
    (figures(at_amplitude=199.99), "does not divide at 76 GHz"),
    (figures(at_crossings=15), "does not divide at 76 GHz"),
    (figures(at_crossings=17), "does not divide at 76 GHz"),
    (figures(above_amplitude=200.0), "still divides one step above, at 78 GHz"),
    (figures(at_crossings=15.5), "not a whole number"),
])
def test_a_second_run_that_disagrees_fails(found, message):
    with pytest.raises(Error, match=message):
        second.judge(found, 76.0, 78.0)


def test_a_run_that_printed_too_little_fails():
    found = figures()
    del found["above.amplitude_mv"]
    with pytest.raises(Error, match="second.above.amplitude_mv"):
        second.judge(found, 76.0, 78.0)
    found = figures()
    del found["done"]
    with pytest.raises(Error, match="ended before"):
        second.judge(found, 76.0, 78.0)


# The toggle bench's stand-in with flat outputs and a clock low-pass whose output falls under a
# 0.2 V threshold at 61 GHz: it divides at 60 GHz and stops at 62 GHz.
STANDIN = dict(
    clock_threshold=0.2, clock_tau=math.sqrt((0.36 / 0.2) ** 2 - 1) / (2 * math.pi * 61e9),
    amplitude=0.36, offset=0, glitch=0, envelope_start=0, envelope_end=0, envelope_tau=1e-10,
    output_tau=0, follower_vce=0.9, tail_vce=0.6,
)

# Envelopes that rise or fall through the window under a clock that never stops. The flips come
# half a grid step of 160 points a period after the clock's zero crossings.
ENDLESS = dict(STANDIN, clock_threshold=0.36 * math.sin(math.pi / 160), clock_tau=1e-18, envelope_tau=1e-9)
RISING = dict(ENDLESS, envelope_start=0.5)
FALLING = dict(ENDLESS, envelope_end=0.3)


def least_in_envelope_mv(case, ghz):
    """Rising, the least peak is the end of the half period that ends in the first span, read at
    33.25 T; falling, the start of the one that starts in the last span, first read at 62.25 T plus
    a grid step."""
    period = 1e-9 / ghz
    seconds = 33.25 * period if case["envelope_start"] else 62.25 * period + period / 160
    decay = math.exp(-seconds / case["envelope_tau"])
    return case["amplitude"] * 1000 * (1 - case["envelope_start"] * decay - case["envelope_end"] * (1 - decay))


@pytest.fixture(scope="module")
def standin_runs(tmp_path_factory):
    top = tmp_path_factory.mktemp("toggle_second")

    def run(name, case, ghz):
        netlist = top / f"{name}.sp"
        netlist.write_text(parameters(case) + "\n" + (CASES / "cml_dff_toggle_standin.sp").read_text())
        try:
            return 0, second.confirm(top / name, CORNER, [netlist], ghz)
        except Error as error:
            return 1, str(error)

    runs = {"right": (STANDIN, 60.0), "low": (STANDIN, 58.0), "high": (STANDIN, 62.0),
            "rising": (RISING, 60.0), "falling": (FALLING, 60.0)}
    with ThreadPoolExecutor(max_workers=3) as pool:
        found = {name: pool.submit(run, name, case, ghz) for name, (case, ghz) in runs.items()}
        return {name: future.result() for name, future in found.items()}


def test_the_stand_in_confirms_its_own_limit(standin_runs):
    status, message = standin_runs["right"]
    assert status == 0, message
    assert "divides at 60 GHz" in message and "fails at 62 GHz (0 of 16 upward crossings" in message


@pytest.mark.parametrize("name, message", [
    ("low", "still divides one step above, at 60 GHz"),
    ("high", "does not divide at 62 GHz: 0 of 16 upward crossings"),
])
def test_a_figure_one_step_off_fails(standin_runs, name, message):
    status, found = standin_runs[name]
    assert status == 1 and message in found, found


@pytest.mark.parametrize("name, case", [("rising", RISING), ("falling", FALLING)])
def test_the_least_span_counts_in_both_orders(standin_runs, name, case):
    status, found = standin_runs[name]
    match = re.search(r"still divides one step above, at 62 GHz: least peak ([0-9.]+) mV", found)
    assert status == 1 and match, found
    assert float(match.group(1)) == pytest.approx(least_in_envelope_mv(case, 62), abs=0.15)


# the two points run as two sessions

def recorded_point(label, ghz, rule1, done=True):
    lines = [f"second.rule1_mv = {rule1}", f"second.{label}.ghz = {ghz}",
             f"second.{label}.crossings = {second.CROSSINGS if label == 'at' else 3}",
             f"second.{label}.amplitude_mv = 230"]
    return "\n".join(lines + (["second.done = 1"] if done else [])) + "\n"


@pytest.mark.parametrize("rules, message", [
    ((200.1, 200.1), None),
    ((200.1, 201.3), "different rule-1 swings, 200.1 and 201.3"),
    ((201.3, 200.1), "different rule-1 swings, 201.3 and 200.1"),
])
def test_both_sessions_must_find_the_same_rule_1_swing(tmp_path, monkeypatch, rules, message):
    def fake(folder, decks, main):
        label = folder.name
        return recorded_point(label, 44 if label == "at" else 46, rules[label == "above"])

    monkeypatch.setattr(second.session, "ngspice", fake)
    if message is None:
        assert "divides at 44 GHz" in second.confirm(tmp_path, CORNER, [], 44.0)
    else:
        with pytest.raises(Error, match=message):
            second.confirm(tmp_path, CORNER, [], 44.0)


def test_a_session_cut_short_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(second.session, "ngspice", lambda folder, decks, main: recorded_point(
        folder.name, 44 if folder.name == "at" else 46, 200.1, done=folder.name == "at"))
    with pytest.raises(Error, match="above point ended before its last figure"):
        second.confirm(tmp_path, CORNER, [], 44.0)
