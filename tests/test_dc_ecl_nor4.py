import math

import pytest
from conftest import CASES, ROOT

from decks import VDD, bench, check_margin_dff, errors, printed, run, spec_row

DECK = ROOT / "benches" / "dc_ecl_nor4.sp"
VBB = VDD - 0.219
VCS = 0.38 * VDD
INPUTS = "ABCD"

# In A the reference side (state 0000) steers least and holds the least swing, the tail
# Vce is least with every input low, and the inputs carry the largest Vce and reverse Vbe.
# In B the reference is strong, so D alone (the weakest input) steers least and holds the
# least swing, the tail carries the largest Vce and reverse Vbe and its Vce is least with
# every input high. The receiver switches fully further towards A in A and towards A_N in B.
CASE_A = dict(slope=0.03, reference=1.0, offset_a=0.0, offset_b=-0.01, offset_c=0.005, offset_d=-0.02,
              itail=1e-3, tail_step=0.02, rload=360, base_input=2e-6, base_reference=3e-6,
              ce_v=2.2, ce_step=0.03, tc_v=0.95, tc_step=0.05, te_v=0.37,
              receiver_offset=0.004, receiver_slope=0.026)
CASE_B = dict(CASE_A, reference=50.0, tail_step=-0.02, ce_step=-0.01, tc_v=1.9, tc_step=-0.05, te_v=0.6,
              receiver_offset=-0.004)

# every figure but the steering just past its limit, in one state only
CASE_EDGE = dict(CASE_A, reference=0.8, itail=1.1e-3, tail_step=0.0093, rload=347.3,
                 base_input=2e-6, base_reference=2e-6, ce_v=1.693, ce_step=0.002, tc_v=2.5555, tc_step=0.001,
                 te_v=2.256, receiver_offset=0.0802, receiver_slope=0.04)

# the steering just under its limit with every input low, and every other state well above it
CASE_STEER_EDGE = dict(CASE_A, reference=0.2791)

# The 2 % point towards A_N lies at -0.534 V, outside the sweep, so that measure fails.
CASE_OUT_OF_SWEEP = dict(CASE_A, receiver_offset=-0.3, receiver_slope=0.06)


def expected(case):
    """Figures of the stand-in, worked out from its formulas, states 0000 to 1111 (ABCD)."""
    states = []
    for number in range(16):
        bits = [(number >> (3 - index)) & 1 for index in range(4)]
        levels = [VDD - 0.36 + 0.36 * bit for bit in bits]
        count = sum(bits)
        weight = sum(math.exp((level - VBB + case[f"offset_{pin.lower()}"]) / case["slope"])
                     for pin, level in zip(INPUTS, levels))
        share = weight / (weight + case["reference"])
        tail = case["itail"] * (1 + case["tail_step"] * count)
        y = VDD - case["rload"] * tail * share
        y_n = VDD - case["rload"] * tail * (1 - share)
        ce = case["ce_v"] + case["ce_step"] * count
        tc = case["tc_v"] + case["tc_step"] * count
        state = dict(
            swing_mv=abs(y - y_n) * 1000,
            tail_ma=(tail + 4 * case["base_input"] + case["base_reference"]) * 1000,
            steer=1 - share if number == 0 else share,
            cell_ma=tail * 1000,
            vce_inputs_v=y - ce,
            vce_q5_v=y_n - ce,
            vce_q6_v=tc - case["te_v"],
            vbe_rev_inputs_v=max(ce - level for level in levels),
            vbe_rev_q5_v=ce - VBB,
            vbe_rev_q6_v=case["te_v"] - VCS,
        )
        states.append(state)
    figures = {name: max(state[name] for state in states) for name in states[0] if name.startswith("vb") or name.startswith("vce")}
    figures["vce_max_v"] = max(figures[name] for name in ("vce_inputs_v", "vce_q5_v", "vce_q6_v"))
    figures["vbe_rev_max_v"] = max(figures[name] for name in ("vbe_rev_inputs_v", "vbe_rev_q5_v", "vbe_rev_q6_v"))
    figures["tail_vce_min_v"] = min(state["vce_q6_v"] for state in states)
    figures["supply_ma"] = max(state["cell_ma"] for state in states)
    figures["steer_min"] = min(state["steer"] for state in states)
    spread = case["receiver_slope"] * math.log(49)
    offset = case["receiver_offset"]
    figures["full_switch_mv"] = max(abs(offset + spread), abs(offset - spread)) * 1000
    figures["margin"] = min(state["swing_mv"] for state in states) / figures["full_switch_mv"]
    return states, figures


def start(jobs, folder, case, standin=None):
    cells = standin if standin is not None else (CASES / "ecl_nor4_standin.sp").read_text()
    return jobs.submit(run, folder, bench(DECK, case, cells, models=True), 120)


def start_runs(jobs, tmp_path_factory):
    top = tmp_path_factory.mktemp("dc_ecl_nor4")
    standin = (CASES / "ecl_nor4_standin.sp").read_text()
    return {
        "a": start(jobs, top / "a", CASE_A),
        "b": start(jobs, top / "b", CASE_B),
        "edge": start(jobs, top / "edge", CASE_EDGE),
        "steer_edge": start(jobs, top / "steer_edge", CASE_STEER_EDGE),
        "out_of_sweep": start(jobs, top / "out_of_sweep", CASE_OUT_OF_SWEEP),
        "no_ce": start(jobs, top / "no_ce", CASE_A, standin=standin.replace("Bce ce ", "Bce common ")),
    }


@pytest.mark.parametrize("name, case, least_steer, least_swing, vce_worst, rev_worst", [
    ("a", CASE_A, "0000", "0000", "vce_inputs_v", "vbe_rev_inputs_v"),
    ("b", CASE_B, "0001", "0001", "vce_q6_v", "vbe_rev_q6_v"),
])
def test_each_figure_takes_the_worst_state(runs, name, case, least_steer, least_swing, vce_worst, rev_worst):
    status, log = runs[name]
    assert status == 0 and not errors(log), log[-2000:]
    values = printed(log)
    states, figures = expected(case)

    # sixteen states in the order 0000 to 1111, A the most significant bit
    assert values["swing_mv"] == pytest.approx([state["swing_mv"] for state in states], abs=1e-3)
    assert values["tail_ma"] == pytest.approx([state["tail_ma"] for state in states], abs=1e-5)
    assert values["steer"] == pytest.approx([state["steer"] for state in states], abs=1e-6)
    names = [f"{number:04b}" for number in range(16)]
    steers = [state["steer"] for state in states]
    swings = [state["swing_mv"] for state in states]
    assert names[steers.index(min(steers))] == least_steer
    assert names[swings.index(min(swings))] == least_swing
    assert len(set(round(steer, 6) for steer in steers)) > 4

    # The switching point is interpolated on the sweep's 1 mV grid.
    tolerances = dict(full_switch_mv=pytest.approx([figures["full_switch_mv"]], abs=0.02),
                      margin=pytest.approx([figures["margin"]], rel=3e-4),
                      steer_min=pytest.approx([figures["steer_min"]], abs=1e-6))
    for figure, value in figures.items():
        assert values[figure] == tolerances.get(figure, pytest.approx([value], abs=1e-4)), figure
    vce = {figure: figures[figure] for figure in ("vce_inputs_v", "vce_q5_v", "vce_q6_v")}
    rev = {figure: figures[figure] for figure in ("vbe_rev_inputs_v", "vbe_rev_q5_v", "vbe_rev_q6_v")}
    assert max(vce, key=vce.get) == vce_worst
    assert max(rev, key=rev.get) == rev_worst


def test_a_figure_just_past_its_limit_is_printed_past_it(runs):
    status, log = runs["edge"]
    assert status == 0 and not errors(log), log[-2000:]
    values = printed(log)

    swing = spec_row("swing_ecl_nor4")
    assert swing["max"] < max(values["swing_mv"]) < swing["max"] + 1
    assert sum(value > swing["max"] for value in values["swing_mv"]) == 1
    assert swing["min"] < min(values["swing_mv"])
    tail = spec_row("tail_ecl_nor4")
    assert tail["max"] < max(values["tail_ma"]) < tail["max"] + 0.005
    assert sum(value > tail["max"] for value in values["tail_ma"]) == 1
    assert tail["min"] < min(values["tail_ma"])
    assert spec_row("margin_ecl_nor4")["min"] - 0.01 < values["margin"][0] < spec_row("margin_ecl_nor4")["min"]
    assert spec_row("breakdown_ecl_nor4")["max"] < values["vce_max_v"][0] < spec_row("breakdown_ecl_nor4")["max"] + 0.005
    assert spec_row("vbe_reverse_ecl_nor4")["max"] < values["vbe_rev_max_v"][0] < spec_row("vbe_reverse_ecl_nor4")["max"] + 0.005
    headroom = spec_row("tail_headroom_ecl_nor4")["min"]
    assert headroom - 0.005 < values["tail_vce_min_v"][0] < headroom
    assert values["steer_min"][0] > spec_row("steer_ecl_nor4")["min"]


def test_steering_just_under_its_limit_is_printed_under_it(runs):
    status, log = runs["steer_edge"]
    assert status == 0 and not errors(log), log[-2000:]
    values = printed(log)
    limit = spec_row("steer_ecl_nor4")["min"]
    assert limit - 0.001 < values["steer_min"][0] < limit
    assert sum(value < limit for value in values["steer"]) == 1
    assert values["steer"][0] == values["steer_min"][0]


def test_a_switching_point_outside_the_sweep_fails(runs):
    status, log = runs["out_of_sweep"]
    assert any("full_an_mv" in line for line in errors(log)), log[-2000:]
    values = printed(log)
    assert "margin" not in values and "full_switch_mv" not in values
    assert "swing_mv" in values and "steer_min" in values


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
