import math
import tomllib

import pytest
from conftest import CASES, ROOT

from decks import VDD, bench, errors, printed, run, spec_row

DECK = ROOT / "benches" / "dc_cml_dff.sp"
CONFIG = ROOT / "signoff" / "apexcml.toml"
STANDIN = CASES / "cml_dff_standin.sp"
VCS = 0.38 * VDD
HIGH, LOW = VDD, VDD - 0.36
NETS = ("ck2", "ckn2", "mt", "me", "mh", "mtc", "mte", "st", "se", "sh", "stc", "ste")
DEVICES = range(1, 17)

# D, CLK, stored Q and the master of the ten read segments of the walk
SEGMENTS = (
    (0, 1, 0, 0), (1, 1, 0, 0), (0, 1, 0, 0), (0, 0, 0, 0), (1, 0, 0, 1),
    (1, 1, 1, 1), (0, 1, 1, 1), (1, 1, 1, 1), (1, 0, 1, 1), (0, 0, 1, 0),
)


def flat(**changes):
    """Every inner net at a plain level, with no state in it, then the changes."""
    levels = dict(ck2=2.45, ckn2=2.45, mt=2.28, me=1.57, mh=2.28, mtc=0.95, mte=0.37,
                  st=2.28, se=1.57, sh=2.28, stc=0.95, ste=0.37)
    case = {}
    for net in NETS:
        case.update({f"{net}_v": levels[net], f"{net}_d": 0.0, f"{net}_c": 0.0, f"{net}_q": 0.0})
    case.update(changes)
    return case


BASE = dict(
    offset=0.004, slope=0.026, slave_stuck=0, slave_r=1000,
    itail_m=1e-3, tail_m_d=0.0, tail_m_c=0.0, tail_m_q=0.0,
    itail_s=1e-3, tail_s_d=0.0, tail_s_c=0.0, tail_s_q=0.0,
    rload=360, follower=1.2e-3, follower_c=0.0,
)

# Segments are counted from 0 here. In A the largest Vce is Q3's with D, CLK and Q low (segment 3),
# the largest reverse Vbe Q12's, the least swing falls in segment 0, the largest supply current in
# segment 5 and the least tail Vce is the master's; D's full switching is wider towards D.
CASE_A = dict(
    BASE, tail_s_d=0.02, tail_s_c=-0.01, tail_s_q=0.015, tail_m_q=0.01, follower_c=0.1,
    **flat(mt_v=2.7, mt_d=-0.1, mt_c=-0.2, mt_q=-0.05, me_v=1.25,
           st_v=2.0, st_d=-0.01, st_c=-0.03, st_q=0.9, mtc_v=0.8, mtc_d=0.05, stc_v=1.0, stc_q=-0.03),
)
# In B these are Q10's with D high and CLK and Q low (segment 4), Q5's, segments 4 and 9 and the
# slave's; D's full switching is wider towards D_N.
CASE_B = dict(
    BASE, offset=-0.005, tail_s_d=-0.02, tail_s_c=0.01, tail_s_q=0.005, follower_c=-0.1,
    **flat(st_v=2.8, st_c=-0.1, st_d=0.1, st_q=-0.15, se_v=1.4,
           mt_v=2.85, mt_d=-0.01, mt_c=0.05, mt_q=0.02,
           mtc_v=1.0, stc_v=0.7, stc_d=-0.02, stc_c=0.03),
)

# Every figure just past its limit in one state: the swing with D high and Q low, the tails together
# with D and Q high, the margin against D's full switching, Q4's Vce with CLK low and Q high, Q16's
# reverse Vbe and the master's tail Vce with CLK high.
CASE_EDGE = dict(
    BASE, itail_s=1.1012e-3, tail_s_q=-0.002, itail_m=1.2e-3, offset=0.0, slope=0.06782,
    **flat(mh_v=2.782, mh_c=-0.5, mh_q=0.02, me_v=1.2, ste_v=VCS + 1.002, stc_v=VCS + 1.502,
           mtc_v=0.97, mtc_c=-0.3012),
)

# The swing and the two tails together just under their floors with Q low, and within both bounds
# with Q high
CASE_EDGE_LOW = dict(BASE, itail_s=0.8997e-3, tail_s_q=0.002, itail_m=0.8e-3, **flat())

# D's 2 % point lies at -0.62 V, outside the sweep, so that measure fails.
CASE_OUT_OF_SWEEP = dict(CASE_A, offset=-0.5, slope=0.03)

# The slave goes to Q high while CLK is low and D high, so segment 4 alone is wrong: D goes low
# before CLK falls again, and segment 8 holds Q high anyway.
CASE_STUCK = dict(CASE_A, slave_stuck=1)

# A slave with a 0.5 ns time constant is still moving when the states that change Q are read.
CASE_SLOW = dict(CASE_A, slave_r=5e5)


def logistic(x):
    return 1 / (1 + math.exp(-x))


def expected(case):
    """Figures of the stand-in from its formulas, in the ten read segments."""
    states = []
    for d, clk, q, m in SEGMENTS:
        tail_m = case["itail_m"] * (1 + case["tail_m_d"] * d + case["tail_m_c"] * clk + case["tail_m_q"] * q)
        tail_s = case["itail_s"] * (1 + case["tail_s_d"] * d + case["tail_s_c"] * clk + case["tail_s_q"] * q)
        if clk:
            master = float(m)
        else:
            master = logistic(((0.36 if d else -0.36) - case["offset"]) / case["slope"])
        rload = case["rload"]
        nodes = dict(
            m=VDD - rload * tail_m * (1 - master), m_n=VDD - rload * tail_m * master,
            q=VDD - rload * tail_s * (1 - q), q_n=VDD - rload * tail_s * q,
            d=HIGH if d else LOW, d_n=LOW if d else HIGH,
            clk=HIGH if clk else LOW, clk_n=LOW if clk else HIGH, vcc=VDD, vcs=VCS,
        )
        for net in NETS:
            nodes[net] = case[f"{net}_v"] + case[f"{net}_d"] * d + case[f"{net}_c"] * clk + case[f"{net}_q"] * q
        n = nodes
        states.append(dict(
            swing_mv=abs(n["q"] - n["q_n"]) * 1000,
            tail_ma=(tail_m + tail_s) * 1000,
            q_v=n["q"] - n["q_n"],
            m_v=n["m"] - n["m_n"],
            supply_ma=(tail_m + tail_s + case["follower"] * (1 + case["follower_c"] * clk)) * 1000,
            vce=[n["vcc"] - n["ck2"], n["vcc"] - n["ckn2"], n["mt"] - n["me"], n["mh"] - n["me"],
                 n["m_n"] - n["mt"], n["m"] - n["mt"], n["m_n"] - n["mh"], n["m"] - n["mh"],
                 n["mtc"] - n["mte"], n["st"] - n["se"], n["sh"] - n["se"], n["q_n"] - n["st"],
                 n["q"] - n["st"], n["q_n"] - n["sh"], n["q"] - n["sh"], n["stc"] - n["ste"]],
            rev=[n["ck2"] - n["clk"], n["ckn2"] - n["clk_n"], n["me"] - n["ckn2"], n["me"] - n["ck2"],
                 n["mt"] - n["d"], n["mt"] - n["d_n"], n["mh"] - n["m"], n["mh"] - n["m_n"],
                 n["mte"] - n["vcs"], n["se"] - n["ck2"], n["se"] - n["ckn2"], n["st"] - n["m"],
                 n["st"] - n["m_n"], n["sh"] - n["q"], n["sh"] - n["q_n"], n["ste"] - n["vcs"]],
        ))
    figures = {}
    for index, device in enumerate(DEVICES):
        figures[f"vce_q{device}_v"] = max(state["vce"][index] for state in states)
        figures[f"vbe_rev_q{device}_v"] = max(state["rev"][index] for state in states)
    figures["vce_max_v"] = max(figures[f"vce_q{device}_v"] for device in DEVICES)
    figures["vbe_rev_max_v"] = max(figures[f"vbe_rev_q{device}_v"] for device in DEVICES)
    figures["tail_vce_min_v"] = min(min(state["vce"][8], state["vce"][15]) for state in states)
    figures["supply_ma"] = max(state["supply_ma"] for state in states)
    spread = case["slope"] * math.log(49)
    figures["full_switch_mv"] = (abs(case["offset"]) + spread) * 1000
    figures["margin"] = min(state["swing_mv"] for state in states) / figures["full_switch_mv"]
    figures["wrong_states"] = 0
    return states, figures


def start(jobs, folder, case, standin=None):
    return jobs.submit(run, folder, bench(DECK, case, standin if standin is not None else STANDIN.read_text()), 120)


def start_runs(jobs, tmp_path_factory):
    top = tmp_path_factory.mktemp("dc_cml_dff")
    standin = STANDIN.read_text()
    return {
        "a": start(jobs, top / "a", CASE_A),
        "b": start(jobs, top / "b", CASE_B),
        "edge": start(jobs, top / "edge", CASE_EDGE),
        "edge_low": start(jobs, top / "edge_low", CASE_EDGE_LOW),
        "out_of_sweep": start(jobs, top / "out_of_sweep", CASE_OUT_OF_SWEEP),
        "stuck": start(jobs, top / "stuck", CASE_STUCK),
        "slow": start(jobs, top / "slow", CASE_SLOW),
        "no_mh": start(jobs, top / "no_mh", CASE_A, standin=standin.replace("Bmh mh ", "Bmh hold_emitter ")),
        "no_tail_device": start(jobs, top / "no_tail_device", CASE_A, standin=standin.replace("XQ16 ", "XQ17 ")),
    }


@pytest.mark.parametrize("name, case, vce_worst, vce_state, rev_worst, least_state, supply_state, headroom_tail, wider", [
    ("a", CASE_A, 3, 3, 12, 0, 5, 9, "up"),
    ("b", CASE_B, 10, 4, 5, 4, 9, 16, "down"),
])
def test_each_figure_takes_the_worst_state_and_device(runs, name, case, vce_worst, vce_state, rev_worst,
                                                      least_state, supply_state, headroom_tail, wider):
    status, log = runs[name]
    assert status == 0 and not errors(log), log[-2000:]
    values = printed(log)
    states, figures = expected(case)

    assert values["swing_mv"] == pytest.approx([state["swing_mv"] for state in states], abs=1e-3)
    assert values["tail_ma"] == pytest.approx([state["tail_ma"] for state in states], abs=1e-5)
    assert values["q_v"] == pytest.approx([state["q_v"] for state in states], abs=1e-5)
    assert values["m_v"] == pytest.approx([state["m_v"] for state in states], abs=1e-5)

    # The switching points are interpolated on the sweep's 1 mV grid.
    tolerances = {key: pytest.approx([figures[key]], abs=0.02) for key in figures if key.startswith("full_")}
    tolerances["margin"] = pytest.approx([figures["margin"]], rel=3e-4)
    for figure, value in figures.items():
        assert values[figure] == tolerances.get(figure, pytest.approx([value], abs=1e-4)), figure

    swings = [state["swing_mv"] for state in states]
    supplies = [state["supply_ma"] for state in states]
    vce = {device: figures[f"vce_q{device}_v"] for device in DEVICES}
    rev = {device: figures[f"vbe_rev_q{device}_v"] for device in DEVICES}
    assert max(vce, key=vce.get) == vce_worst
    worst_device = [state["vce"][vce_worst - 1] for state in states]
    assert worst_device.index(max(worst_device)) == vce_state
    assert max(rev, key=rev.get) == rev_worst
    assert swings.index(min(swings)) == least_state
    assert supplies.index(max(supplies)) == supply_state
    tails = {9: min(state["vce"][8] for state in states), 16: min(state["vce"][15] for state in states)}
    assert min(tails, key=tails.get) == headroom_tail
    spread = case["slope"] * math.log(49)
    assert ("up" if abs(case["offset"] + spread) > abs(case["offset"] - spread) else "down") == wider


def test_a_figure_just_past_its_limit_is_printed_past_it(runs):
    status, log = runs["edge"]
    assert status == 0 and not errors(log), log[-2000:]
    values = printed(log)

    swing = spec_row("swing_cml_dff")
    assert swing["max"] < max(values["swing_mv"]) < swing["max"] + 1
    assert swing["min"] < min(values["swing_mv"]) < swing["max"]
    tail = spec_row("tail_cml_dff")
    assert tail["max"] < max(values["tail_ma"]) < tail["max"] + 0.005
    assert tail["min"] < min(values["tail_ma"]) < tail["max"]
    margin = spec_row("margin_cml_dff")["min"]
    assert margin - 0.01 < values["margin"][0] < margin
    breakdown = spec_row("breakdown_cml_dff")["max"]
    assert breakdown < values["vce_max_v"][0] < breakdown + 0.005
    assert values["vce_max_v"] == values["vce_q4_v"]
    reverse = spec_row("vbe_reverse_cml_dff")["max"]
    assert reverse < values["vbe_rev_max_v"][0] < reverse + 0.005
    assert values["vbe_rev_max_v"] == values["vbe_rev_q16_v"]
    headroom = spec_row("tail_headroom_cml_dff")["min"]
    assert headroom - 0.005 < values["tail_vce_min_v"][0] < headroom
    assert values["wrong_states"] == [0]


def test_a_switching_point_outside_the_sweep_fails(runs):
    status, log = runs["out_of_sweep"]
    assert any("full_d_down" in line for line in errors(log)), log[-2000:]
    values = printed(log)
    assert "margin" not in values and "full_switch_mv" not in values


def test_a_swing_and_tail_just_under_their_floors_are_printed_under_them(runs):
    status, log = runs["edge_low"]
    assert status == 0 and not errors(log), log[-2000:]
    values = printed(log)
    swing = spec_row("swing_cml_dff")
    assert swing["min"] - 1 < min(values["swing_mv"]) < swing["min"] < max(values["swing_mv"]) < swing["max"]
    tail = spec_row("tail_cml_dff")
    assert tail["min"] - 0.005 < min(values["tail_ma"]) < tail["min"] < max(values["tail_ma"]) < tail["max"]
    assert values["wrong_states"] == [0]


@pytest.mark.parametrize("name, wrong", [("stuck", [1]), ("slow", None)])
def test_a_state_off_the_sequence_or_still_moving_is_counted(runs, name, wrong):
    status, log = runs[name]
    assert status == 0 and not errors(log), log[-2000:]
    values = printed(log)
    if wrong is not None:
        assert values["wrong_states"] == wrong
        assert [value > 0 for value in values["q_v"]] == [False] * 4 + [True] * 6
    else:
        assert values["wrong_states"][0] >= 1


@pytest.mark.parametrize("name, missing", [("no_mh", "vce_max_v"), ("no_tail_device", "tail_ma")])
def test_a_cell_without_a_schematic_net_or_device_fails(runs, name, missing):
    status, log = runs[name]
    assert status != 0 or errors(log), log[-2000:]
    assert missing not in printed(log)


def test_the_walk_has_a_row_that_allows_no_wrong_state():
    rows = {row["figure"]: row for row in tomllib.loads(CONFIG.read_text())["spec"]}
    row = rows["dc_cml_dff.wrong_states"]
    assert row["max"] == 0 and "min" not in row
