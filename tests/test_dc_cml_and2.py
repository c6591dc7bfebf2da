import math

import pytest
from conftest import CASES, ROOT

from decks import VDD, bench, check_margin_dff, errors, printed, run, spec_row

DECK = ROOT / "benches" / "dc_cml_and2.sp"
STANDIN = CASES / "cml_and2_standin.sp"
VCS = 0.38 * VDD
HIGH, LOW = VDD, VDD - 0.36
STATES = ((0, 0), (1, 0), (0, 1), (1, 1))
DEVICES = range(1, 9)

# In A the largest Vce is the return device Q4's, the largest reverse Vbe Q1's, the
# least swing and the least tail Vce fall in state 01 and the largest supply current
# in 10; A's full switching is the wider, towards A. In B these are Q6, Q8, states 10,
# 10 and 01, and B's full switching is the wider, towards B_N.
CASE_A = dict(
    itail=1e-3, tail_a=0.02, tail_b=-0.03, rload=360,
    offset_a=0.004, slope_a=0.026, offset_b=-0.002, slope_b=0.02,
    follower=0.6e-3, follower_a=0.1,
    ce1_v=2.7, ce1_a=-0.25, ce1_b=0.0, ce2_v=1.6, ce2_a=0.0, ce2_b=0.0,
    cb_v=2.9, cb_a=0.0, cb_b=0.05, b2_v=2.48, b2_a=0.0, b2_b=0.0, bn2_v=2.48, bn2_a=0.0, bn2_b=0.0,
    tc_v=1.06, tc_a=0.03, tc_b=-0.05, te_v=0.37,
)
CASE_B = dict(
    CASE_A, tail_a=-0.03, tail_b=0.02,
    offset_a=-0.003, slope_a=0.02, offset_b=0.005, slope_b=0.026,
    follower_a=-0.1, ce1_v=2.45, ce1_a=0.0, ce2_v=1.5, cb_v=2.7,
    b2_v=1.85, b2_b=0.36, tc_v=1.9, tc_a=-0.05, tc_b=0.03, te_v=1.0,
)

# Every figure just past its limit in one state: the tail and the swing with A high,
# the margin against A's full switching, Q4's Vce with B high, Q8's reverse Vbe and
# the tail Vce in state 10.
CASE_EDGE = dict(
    CASE_A, itail=1e-3, tail_a=0.152, tail_b=0.0, rload=344.2,
    offset_a=0.1518, slope_a=0.02, offset_b=0.0, slope_b=0.02,
    ce1_v=2.45, ce1_a=0.0, ce2_v=1.3, cb_v=2.8, cb_b=0.102,
    tc_v=2.556, tc_a=-0.0012, tc_b=0.0, te_v=VCS + 1.002,
)

# B's 2 % point lies at -0.534 V, outside the sweep, so that measure fails.
CASE_OUT_OF_SWEEP = dict(CASE_A, offset_b=-0.3, slope_b=0.06)


def logistic(x):
    return 1 / (1 + math.exp(-x))


def switch_point(share, offset, slope, other):
    """Differential at which the split reaches `share`, the other input's factor held."""
    p = share / other
    return (offset + slope * math.log(p / (1 - p))) * 1000


def expected(case):
    """Figures of the stand-in from its formulas, states 00, 10, 01, 11."""
    states = []
    for a, b in STATES:
        va, vb = (0.36 if a else -0.36), (0.36 if b else -0.36)
        share = logistic((va - case["offset_a"]) / case["slope_a"]) * logistic((vb - case["offset_b"]) / case["slope_b"])
        tail = case["itail"] * (1 + case["tail_a"] * a + case["tail_b"] * b)
        y_n = VDD - case["rload"] * tail * share
        y = VDD - case["rload"] * tail * (1 - share)
        net = {name: case[f"{name}_v"] + case[f"{name}_a"] * a + case[f"{name}_b"] * b
               for name in ("ce1", "ce2", "cb", "b2", "bn2", "tc")}
        net["te"] = case["te_v"]
        pin = dict(a=HIGH if a else LOW, a_n=LOW if a else HIGH, b=HIGH if b else LOW, b_n=LOW if b else HIGH)
        states.append(dict(
            swing_mv=abs(y - y_n) * 1000,
            tail_ma=tail * 1000,
            supply_ma=(tail + case["follower"] * (1 + case["follower_a"] * a)) * 1000,
            vce=[y_n - net["ce1"], y - net["ce1"], net["ce1"] - net["ce2"], net["cb"] - net["ce2"],
                 y - net["cb"], VDD - net["b2"], VDD - net["bn2"], net["tc"] - net["te"]],
            rev=[net["ce1"] - pin["a"], net["ce1"] - pin["a_n"], net["ce2"] - net["b2"], net["ce2"] - net["bn2"],
                 net["cb"] - VDD, net["b2"] - pin["b"], net["bn2"] - pin["b_n"], net["te"] - VCS],
        ))
    figures = {}
    for index, device in enumerate(DEVICES):
        figures[f"vce_q{device}_v"] = max(state["vce"][index] for state in states)
        figures[f"vbe_rev_q{device}_v"] = max(state["rev"][index] for state in states)
    figures["vce_max_v"] = max(figures[f"vce_q{device}_v"] for device in DEVICES)
    figures["vbe_rev_max_v"] = max(figures[f"vbe_rev_q{device}_v"] for device in DEVICES)
    figures["tail_vce_min_v"] = min(state["vce"][7] for state in states)
    figures["supply_ma"] = max(state["supply_ma"] for state in states)

    held_b = logistic((0.36 - case["offset_b"]) / case["slope_b"])
    held_a = logistic((0.36 - case["offset_a"]) / case["slope_a"])
    full = {}
    for name, offset, slope, held in (("a", case["offset_a"], case["slope_a"], held_b),
                                      ("b", case["offset_b"], case["slope_b"], held_a)):
        full[name] = max(abs(switch_point(0.98, offset, slope, held)), abs(switch_point(0.02, offset, slope, held)))
        figures[f"full_switch_{name}_mv"] = full[name]
    figures["full_switch_mv"] = max(full.values())
    figures["margin"] = min(state["swing_mv"] for state in states) / figures["full_switch_mv"]
    return states, figures


def start(jobs, folder, case, standin=None):
    return jobs.submit(run, folder, bench(DECK, case, standin if standin is not None else STANDIN.read_text(), models=True), 120)


def start_runs(jobs, tmp_path_factory):
    top = tmp_path_factory.mktemp("dc_cml_and2")
    standin = STANDIN.read_text()
    return {
        "a": start(jobs, top / "a", CASE_A),
        "b": start(jobs, top / "b", CASE_B),
        "edge": start(jobs, top / "edge", CASE_EDGE),
        "out_of_sweep": start(jobs, top / "out_of_sweep", CASE_OUT_OF_SWEEP),
        "no_cb": start(jobs, top / "no_cb", CASE_A, standin=standin.replace("Bcb cb ", "Bcb return ")),
        "no_tail_device": start(jobs, top / "no_tail_device", CASE_A, standin=standin.replace("XQ8 ", "XQ9 ")),
    }


@pytest.mark.parametrize("name, case, vce_worst, rev_worst, least_state, supply_state, headroom_state, wider", [
    ("a", CASE_A, 4, 1, 2, 1, 2, "a"),
    ("b", CASE_B, 6, 8, 1, 2, 1, "b"),
])
def test_each_figure_takes_the_worst_state_and_device(runs, name, case, vce_worst, rev_worst, least_state,
                                                      supply_state, headroom_state, wider):
    status, log = runs[name]
    assert status == 0 and not errors(log), log[-2000:]
    values = printed(log)
    states, figures = expected(case)

    assert values["swing_mv"] == pytest.approx([state["swing_mv"] for state in states], abs=1e-3)
    assert values["tail_ma"] == pytest.approx([state["tail_ma"] for state in states], abs=1e-5)
    assert values["return_vce_v"] == pytest.approx([state["vce"][3] for state in states], abs=1e-5)

    # The switching points are interpolated on the sweep's 1 mV grid.
    tolerances = {key: pytest.approx([figures[key]], abs=0.02) for key in figures if key.startswith("full_switch")}
    tolerances["margin"] = pytest.approx([figures["margin"]], rel=3e-4)
    for figure, value in figures.items():
        assert values[figure] == tolerances.get(figure, pytest.approx([value], abs=1e-4)), figure

    swings = [state["swing_mv"] for state in states]
    supplies = [state["supply_ma"] for state in states]
    headrooms = [state["vce"][7] for state in states]
    assert swings.index(min(swings)) == least_state
    assert supplies.index(max(supplies)) == supply_state
    assert headrooms.index(min(headrooms)) == headroom_state
    vce = {device: figures[f"vce_q{device}_v"] for device in DEVICES}
    rev = {device: figures[f"vbe_rev_q{device}_v"] for device in DEVICES}
    assert max(vce, key=vce.get) == vce_worst
    assert max(rev, key=rev.get) == rev_worst
    assert max(("a", "b"), key=lambda input_: figures[f"full_switch_{input_}_mv"]) == wider


def test_a_figure_just_past_its_limit_is_printed_past_it(runs):
    status, log = runs["edge"]
    assert status == 0 and not errors(log), log[-2000:]
    values = printed(log)

    swing = spec_row("swing_cml_and2")
    assert swing["max"] < max(values["swing_mv"]) < swing["max"] + 1
    assert swing["min"] < min(values["swing_mv"]) < swing["max"]
    tail = spec_row("tail_cml_and2")
    assert tail["max"] < max(values["tail_ma"]) < tail["max"] + 0.005
    assert tail["min"] < min(values["tail_ma"]) < tail["max"]
    assert spec_row("margin_cml_and2")["min"] - 0.01 < values["margin"][0] < spec_row("margin_cml_and2")["min"]
    assert spec_row("breakdown_cml_and2")["max"] < values["vce_max_v"][0] < spec_row("breakdown_cml_and2")["max"] + 0.005
    assert values["vce_max_v"] == values["vce_q4_v"]
    assert spec_row("vbe_reverse_cml_and2")["max"] < values["vbe_rev_max_v"][0] < spec_row("vbe_reverse_cml_and2")["max"] + 0.005
    headroom = spec_row("tail_headroom_cml_and2")["min"]
    assert headroom - 0.005 < values["tail_vce_min_v"][0] < headroom


def test_a_switching_point_outside_the_sweep_fails(runs):
    status, log = runs["out_of_sweep"]
    assert any("full_b_down" in line for line in errors(log)), log[-2000:]
    values = printed(log)
    assert "margin" not in values and "full_switch_mv" not in values
    assert "swing_mv" in values and "full_switch_a_mv" in values


@pytest.mark.parametrize("name, missing", [("no_cb", "vce_max_v"), ("no_tail_device", "tail_ma")])
def test_a_cell_without_a_schematic_net_or_device_fails(runs, name, missing):
    status, log = runs[name]
    assert status != 0 or errors(log), log[-2000:]
    assert missing not in printed(log)


@pytest.mark.parametrize("name", ["a", "b"])
def test_the_margin_against_cml_dff_is_the_least_swing_over_the_2ma_pair(runs, name):
    status, log = runs[name]
    assert status == 0
    check_margin_dff(log)
