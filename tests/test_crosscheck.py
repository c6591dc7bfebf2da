import json

import pytest
from conftest import CASES

from apexcml import Error, crosscheck

TT = json.loads((CASES / "char" / "cml_buf_tt.json").read_text())
# the second session's figures for the recorded tt result
SECOND = {"resistor_ohm": 179.735, "below_mv": 207.5, "above_mv": 192.9, "done": 1}


def figures(**changes):
    return dict(SECOND, **changes)


def test_the_recorded_result_agrees():
    lines = crosscheck.judge(TT, figures())
    assert any("toggle 51.91 GHz" in line for line in lines)


@pytest.mark.parametrize("ohm", [120.0, 300.0, 89.45, 357.8])
def test_a_tail_current_far_from_vdeg_over_r_fails(ohm):
    with pytest.raises(Error, match="tail current"):
        crosscheck.judge(TT, figures(resistor_ohm=ohm))


def test_just_inside_and_just_past_five_percent():
    vdeg = TT["vdeg_mv"]["1"]
    tail = TT["tail_ma"]["1"]
    inside = vdeg / (tail * 0.953)
    past = vdeg / (tail * 0.951)
    data = dict(TT, swing_mv={"1": tail * (inside + crosscheck.STACK_OHM), "0": tail * (inside + crosscheck.STACK_OHM)})
    crosscheck.judge(data, figures(resistor_ohm=inside))
    with pytest.raises(Error, match="tail current"):
        crosscheck.judge(data, figures(resistor_ohm=past))


@pytest.mark.parametrize("state", ["1", "0"])
def test_a_swing_off_by_a_factor_of_two_fails_in_the_widest_state(state):
    other = "0" if state == "1" else "1"
    swing = dict(TT["swing_mv"])
    swing[state] = TT["swing_mv"][state] / 2
    swing[other] = TT["swing_mv"][state] / 2.1
    with pytest.raises(Error, match=f"{state}: swing"):
        crosscheck.judge(dict(TT, swing_mv=swing), figures())


@pytest.mark.parametrize("state", ["1", "0"])
def test_a_state_that_steers_less_is_printed_and_the_widest_state_is_held(state):
    swing = dict(TT["swing_mv"])
    swing[state] = TT["swing_mv"][state] * 0.94
    lines = crosscheck.judge(dict(TT, swing_mv=swing), figures())
    assert any(f" {state}: swing" in line and "-" in line.split(",")[-1] for line in lines)


@pytest.mark.parametrize(
    "below, above",
    [(199.0, 192.9), (207.5, 201.0), (192.9, 207.5)],
)
def test_a_toggle_rate_outside_the_second_runs_fails(below, above):
    with pytest.raises(Error, match="does not lie between"):
        crosscheck.judge(TT, figures(below_mv=below, above_mv=above))


@pytest.mark.parametrize("missing", ["resistor_ohm", "below_mv", "above_mv", "done"])
def test_a_session_without_a_figure_fails(missing):
    text = "\n".join(f"check.{name} = {value}" for name, value in SECOND.items() if name != missing)
    with pytest.raises(Error, match=f"no check.{missing}"):
        crosscheck.read(text)


def test_a_garbled_or_failed_session_fails():
    with pytest.raises(Error, match="not a number"):
        crosscheck.read("check.resistor_ohm = abc\n")
    with pytest.raises(Error, match="ngspice reported"):
        crosscheck.read("check.resistor_ohm = 179\nError: measure top failed\n")


# the fanout-of-one delay against the tables

FLOP = json.loads((CASES / "char" / "cml_dff_tt.json").read_text())


def expected_delay(data):
    text = crosscheck.judge_delay(data, TT)[0]
    return float(text.split(" against ")[1].split(" ps")[0])


@pytest.mark.parametrize("data", [TT, FLOP], ids=["cml_buf", "cml_dff"])
def test_the_recorded_delays_agree_with_their_tables(data):
    assert "fanout-of-one delay" in crosscheck.judge_delay(data, TT)[0]


@pytest.mark.parametrize("data", [TT, FLOP], ids=["cml_buf", "cml_dff"])
@pytest.mark.parametrize("ratio, agrees", [(1.39, True), (1.41, False), (0.61, True), (0.59, False), (2.0, False), (0.5, False)])
def test_a_delay_just_inside_or_past_forty_percent(data, ratio, agrees):
    edited = data | {"delay_ps": round(expected_delay(data) * ratio, 4)}
    if agrees:
        crosscheck.judge_delay(edited, TT)
    else:
        with pytest.raises(Error, match="more than 40 % apart"):
            crosscheck.judge_delay(edited, TT)


def test_a_build_without_the_cml_buf_results_fails(tmp_path):
    folder = tmp_path / "char" / "cml_dff" / "tt"
    folder.mkdir(parents=True)
    (folder / "result.json").write_text(json.dumps(FLOP))
    with pytest.raises(Error, match="no cml_buf result at tt"):
        crosscheck.run(tmp_path)
