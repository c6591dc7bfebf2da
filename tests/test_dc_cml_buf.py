import math
import re

import pytest
from conftest import CASES, ROOT

from decks import PAIR_2MA_MV, VDD, bench, check_margin_dff, errors, printed, run, spec_row, spec_row_of_config

DECK = ROOT / "benches" / "dc_cml_buf.sp"
VCS = 0.38 * VDD

# In A the least swing, the least tail Vce and the largest supply current fall
# in opposite states to B, and the worst device differs too (Vce: Q1 in A, Q3 in
# B; reverse Vbe: Q2 in A, Q3 in B). The full-switching differential is larger
# towards A in case A and towards A_N in case B.
CASE_A = dict(itail=2e-3, tail_step=0.02, rload=185, offset=0.004, slope=0.026, base_a=2e-6, base_an=1e-6,
              ce_v=2.4, ce_step=0.01, tc_v=0.95, tc_step=0.05, te_v=0.37)
CASE_B = dict(CASE_A, tail_step=-0.02, offset=-0.004, ce_step=-0.01, tc_v=1.9, tc_step=-0.05, te_v=1.0)

# every figure just past its limit, in one state only
CASE_EDGE = dict(itail=2.28e-3, tail_step=0.0075, rload=172.66, offset=0.1842, slope=0.02, base_a=2e-6,
                 base_an=2e-6, ce_v=1.7, ce_step=0.002, tc_v=2.556, tc_step=0.001, te_v=2.256)

# Swings of 1.49 and 1.51 times the 2 mA pair's full switching, the rest as in A
CASE_DFF_UNDER = dict(CASE_A, tail_step=0, rload=1.49 * PAIR_2MA_MV / 2)
CASE_DFF_OVER = dict(CASE_A, tail_step=0, rload=1.51 * PAIR_2MA_MV / 2)

# The 2 % point towards A_N lies at -0.534 V, outside the sweep, so that measure fails.
CASE_OUT_OF_SWEEP = dict(CASE_A, offset=-0.3, slope=0.06)


def expected(case):
    """Figures of the stand-in, worked out from its formulas, state A low first."""
    states = []
    for sign, a, a_n in ((-1, VDD - 0.36, VDD), (1, VDD, VDD - 0.36)):
        share = 1 / (1 + math.exp(-(a - a_n - case["offset"]) / case["slope"]))
        tail = case["itail"] * (1 + case["tail_step"] * sign)
        y_n = VDD - case["rload"] * tail * share
        y = VDD - case["rload"] * tail * (1 - share)
        ce = case["ce_v"] + case["ce_step"] * sign
        tc = case["tc_v"] + case["tc_step"] * sign
        states.append(dict(
            swing_mv=abs(y - y_n) * 1000,
            tail_ma=(tail + case["base_a"] + case["base_an"]) * 1000,
            cell_ma=tail * 1000,
            vce_q1_v=y_n - ce,
            vce_q2_v=y - ce,
            vce_q3_v=tc - case["te_v"],
            vbe_rev_q1_v=ce - a,
            vbe_rev_q2_v=ce - a_n,
            vbe_rev_q3_v=case["te_v"] - VCS,
        ))
    figures = {name: max(state[name] for state in states) for name in states[0] if name.startswith("vb") or name.startswith("vc")}
    figures["vce_max_v"] = max(figures[f"vce_q{n}_v"] for n in (1, 2, 3))
    figures["vbe_rev_max_v"] = max(figures[f"vbe_rev_q{n}_v"] for n in (1, 2, 3))
    figures["tail_vce_min_v"] = min(state["vce_q3_v"] for state in states)
    figures["supply_ma"] = max(state["cell_ma"] for state in states)
    spread = case["slope"] * math.log(49)
    figures["full_switch_mv"] = max(abs(case["offset"] + spread), abs(case["offset"] - spread)) * 1000
    figures["margin"] = min(state["swing_mv"] for state in states) / figures["full_switch_mv"]
    return states, figures


def start(jobs, folder, case, standin=None):
    cells = standin if standin is not None else (CASES / "cml_buf_standin.sp").read_text()
    return jobs.submit(run, folder, bench(DECK, case, cells, models=True), 120)


def start_runs(jobs, tmp_path_factory):
    top = tmp_path_factory.mktemp("dc_cml_buf")
    standin = (CASES / "cml_buf_standin.sp").read_text()
    return {
        "a": start(jobs, top / "a", CASE_A),
        "b": start(jobs, top / "b", CASE_B),
        "edge": start(jobs, top / "edge", CASE_EDGE),
        "out_of_sweep": start(jobs, top / "out_of_sweep", CASE_OUT_OF_SWEEP),
        "dff_under": start(jobs, top / "dff_under", CASE_DFF_UNDER),
        "dff_over": start(jobs, top / "dff_over", CASE_DFF_OVER),
        "no_ce": start(jobs, top / "no_ce", CASE_A, standin=standin.replace("Bce ce ", "Bce common ")),
    }


@pytest.mark.parametrize("name, case, vce_worst, rev_worst, least_state", [
    ("a", CASE_A, "vce_q1_v", "vbe_rev_q2_v", 0),
    ("b", CASE_B, "vce_q3_v", "vbe_rev_q3_v", 1),
])
def test_each_figure_takes_the_worst_state(runs, name, case, vce_worst, rev_worst, least_state):
    status, log = runs[name]
    assert status == 0 and not errors(log), log[-2000:]
    values = printed(log)
    states, figures = expected(case)

    assert values["swing_mv"] == pytest.approx([state["swing_mv"] for state in states], abs=1e-3)
    assert values["tail_ma"] == pytest.approx([state["tail_ma"] for state in states], abs=1e-5)
    swings = [state["swing_mv"] for state in states]
    assert swings.index(min(swings)) == least_state

    # The switching point is interpolated on the sweep's 1 mV grid.
    tolerances = dict(full_switch_mv=pytest.approx([figures["full_switch_mv"]], abs=0.02),
                      margin=pytest.approx([figures["margin"]], rel=3e-4))
    for figure, value in figures.items():
        assert values[figure] == tolerances.get(figure, pytest.approx([value], abs=1e-4)), figure
    vce = {figure: figures[figure] for figure in figures if re.fullmatch(r"vce_q\d_v", figure)}
    rev = {figure: figures[figure] for figure in figures if re.fullmatch(r"vbe_rev_q\d_v", figure)}
    assert max(vce, key=vce.get) == vce_worst
    assert max(rev, key=rev.get) == rev_worst


def test_a_figure_just_past_its_limit_is_printed_past_it(runs):
    status, log = runs["edge"]
    assert status == 0 and not errors(log), log[-2000:]
    values = printed(log)

    swing = spec_row("swing_cml_buf")
    assert swing["max"] < max(values["swing_mv"]) < swing["max"] + 1
    assert swing["min"] < min(values["swing_mv"]) < swing["max"]
    tail = spec_row("tail_cml_buf")
    assert tail["max"] < max(values["tail_ma"]) < tail["max"] + 0.005
    assert tail["min"] < min(values["tail_ma"]) < tail["max"]
    assert spec_row("margin_cml_buf")["min"] - 0.01 < values["margin"][0] < spec_row("margin_cml_buf")["min"]
    assert spec_row("breakdown_cml_buf")["max"] < values["vce_max_v"][0] < spec_row("breakdown_cml_buf")["max"] + 0.005
    assert spec_row("vbe_reverse_cml_buf")["max"] < values["vbe_rev_max_v"][0] < spec_row("vbe_reverse_cml_buf")["max"] + 0.005
    headroom = spec_row("tail_headroom_cml_buf")["min"]
    assert headroom - 0.005 < values["tail_vce_min_v"][0] < headroom


def test_a_switching_point_outside_the_sweep_fails(runs):
    status, log = runs["out_of_sweep"]
    assert any("full_an_mv" in line for line in errors(log)), log[-2000:]
    values = printed(log)
    assert "margin" not in values and "full_switch_mv" not in values
    assert "swing_mv" in values


def test_cell_without_the_schematic_net_fails(runs):
    status, log = runs["no_ce"]
    assert status != 0 or errors(log), log[-2000:]
    values = printed(log)
    assert "vce_max_v" not in values and "vbe_rev_max_v" not in values


@pytest.mark.parametrize("name", ["a", "b"])
def test_the_margin_against_cml_dff_is_the_least_swing_over_the_2ma_pair(runs, name):
    status, log = runs[name]
    assert status == 0
    check_margin_dff(log)


@pytest.mark.parametrize("name, low, high", [("dff_under", 1.47, 1.5), ("dff_over", 1.5, 1.53)])
def test_a_margin_against_cml_dff_just_either_side_of_its_limit(runs, name, low, high):
    status, log = runs[name]
    assert status == 0 and not errors(log), log[-2000:]
    values = printed(log)
    assert spec_row_of_config("margin_dff_cml_buf")["min"] == 1.5
    assert low < values["margin_dff"][0] < high
