import math
import re

import pytest
from conftest import CASES, ROOT

import decks
from decks import MODELS, errors, parameters, run

# Looser than the shared pattern, so the .meas results, which pad the "=", are read too and count
# in the checks that a figure is missing.
FIGURE = re.compile(r"^(\w+)\s*=\s*(-?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$", re.IGNORECASE | re.MULTILINE)

# Headroom of each input state in mV, state = 4A + 2B + C. In the first two the same pair of
# states is lowest and second lowest, in opposite orders; the third sits just under zero.
STATES_LOW2 = [40, 25, -3.5, 30, 22, 12, 35, 50]
STATES_LOW5 = [40, 25, 12, 30, 22, -3.5, 35, 50]
STATES_EDGE = [5, 5, 5, 5, 5, 5, -0.2, 5]


def without(text, name):
    """The deck with its own subcircuit NAME taken out, so that a stand-in can take its place."""
    pattern = re.compile(rf"^\.subckt {name}\b.*?^\.ends\n", re.MULTILINE | re.DOTALL)
    text, count = pattern.subn("", text)
    assert count == 1, name
    return text


def start(jobs, folder, bench, standin, own, params):
    """Queues ngspice on a bench with stand-ins for the cell and its own subcircuits, as signoff would run it at tt."""
    title, body = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n", 1)
    for name in own:
        body = without(body, name)
    header = [title, *MODELS, ".temp 27", ".param vdd=3.3", parameters(params)]
    return jobs.submit(run, folder, "\n".join(header) + "\n" + standin + body, 120)


def states(values):
    return {f"h{index}": value for index, value in enumerate(values)}


def start_runs(jobs, tmp_path_factory):
    top = tmp_path_factory.mktemp("levels")
    stack = (CASES / "levels_standin.sp").read_text()
    pair = (CASES / "pair_standin.sp").read_text()
    stack_own = ("stack3", "unit_tail")
    return {
        "low2": start(jobs, top / "low2", "levels", stack, stack_own, states(STATES_LOW2)),
        "low5": start(jobs, top / "low5", "levels", stack, stack_own, states(STATES_LOW5)),
        "edge": start(jobs, top / "edge", "levels", stack, stack_own, states(STATES_EDGE)),
        "no_c2": start(jobs, top / "no_c2", "levels", re.sub(r"^Bc2 .*\n", "", stack, flags=re.MULTILINE),
                             stack_own, states(STATES_LOW2)),
        "rise": start(jobs, top / "rise", "pair", pair, ("pair",), dict(reach=1, offset=0.005, vt=0.026)),
        "fall": start(jobs, top / "fall", "pair", pair, ("pair",), dict(reach=1, offset=-0.005, vt=0.026)),
        "reach_981": start(jobs, top / "reach_981", "pair", pair, ("pair",), dict(reach=0.962, offset=0, vt=0.026)),
        "reach_979": start(jobs, top / "reach_979", "pair", pair, ("pair",), dict(reach=0.958, offset=0, vt=0.026)),
        "no_te": start(jobs, top / "no_te", "pair", re.sub(r"^Bte .*\n", "", pair, flags=re.MULTILINE),
                             ("pair",), dict(reach=1, offset=0, vt=0.026)),
    }


def figures(log):
    return decks.figures(log, FIGURE)


def clean(runs, name):
    status, log = runs[name]
    assert status == 0 and not errors(log), log[-2000:]
    return figures(log)


@pytest.mark.parametrize("name, values, worst", [
    ("low2", STATES_LOW2, 2),
    ("low5", STATES_LOW5, 5),
])
def test_worst_state_is_picked(runs, name, values, worst):
    printed = clean(runs, name)
    assert printed["headroom3_state"] == worst
    for figure in ("headroom3_mv", "headroom3_ideal_mv"):
        assert printed[figure] == pytest.approx(values[worst], abs=1e-3), figure
    # half the 0.36 V degeneration comes back with the load at twice the degeneration
    assert printed["headroom3_ratio2_mv"] == pytest.approx(values[worst] + 180, abs=1e-3)
    assert printed["ce3_ideal_min_v"] == pytest.approx(0.36 + 0.3 + values[worst] / 1000, abs=1e-6)
    assert printed["follower_vce_max_v"] == pytest.approx(0.36 + 0.85, abs=1e-6)


def test_headroom_just_under_zero_stays_negative(runs):
    printed = clean(runs, "edge")
    assert printed["headroom3_state"] == 6
    assert printed["headroom3_mv"] == pytest.approx(-0.2, abs=1e-3)
    assert printed["headroom3_mv"] < 0


def test_stack_without_a_follower_net_fails(runs):
    status, log = runs["no_c2"]
    assert status != 0 or errors(log), log[-2000:]
    assert "follower_vce_max_v" not in figures(log)


def crossing(vt, units, reach, offset):
    """Input differential at which the stand-in puts 98 % of its tail on one side."""
    half = 2 * vt * units * math.atanh(0.96 / reach)
    return (half + abs(offset)) * 1000


@pytest.mark.parametrize("name, offset", [("rise", 0.005), ("fall", -0.005)])
def test_full_switch_takes_the_wider_side(runs, name, offset):
    printed = clean(runs, name)
    for units in (1, 2):
        expected = crossing(0.026, units, 1, offset)
        assert printed[f"full_switch_nx{units}_mv"] == pytest.approx(expected, abs=0.05)
    assert printed["full_switch_nx2_mv"] > printed["full_switch_nx1_mv"]
    assert printed["vdeg_mv"] == pytest.approx(360, abs=1e-6)


def test_share_just_past_98_percent_is_found(runs):
    printed = clean(runs, "reach_981")
    assert printed["full_switch_nx1_mv"] == pytest.approx(crossing(0.026, 1, 0.962, 0), abs=0.5)


@pytest.mark.parametrize("name, figure", [
    ("reach_979", "full_switch_nx1_mv"),
    ("no_te", "margin_nx2"),
])
def test_broken_pair_voids_the_run(runs, name, figure):
    status, log = runs[name]
    assert status != 0 or errors(log), log[-2000:]
    assert figure not in figures(log)
