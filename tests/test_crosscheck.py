import json
import re

import pytest
from conftest import CASES, with_line

from apexcml import Error, char, crosscheck, session
from apexcml.flipflop import FLOPS

TT = json.loads((CASES / "char" / "cml_buf_tt.json").read_text())
SS = json.loads((CASES / "char" / "cml_buf_ss.json").read_text())
FLOP = json.loads((CASES / "char" / "cml_dff_tt.json").read_text())
SUPPLY = json.loads((CASES / "char" / "cml_buf_supply_bcs.json").read_text())
# the figure lines of char's supply session of cml_buf at 125 C, which hold Vdeg
SUPPLY_LOG = (CASES / "char" / "cml_buf_supply_bcs_125C.txt").read_text()
SUPPLY_VDEG = float(re.search(rf"char\.dc\.{SUPPLY['state']}\.vdeg_mv = (\S+)", SUPPLY_LOG).group(1))

# the probe of the tt rows, and the toggle runs of the recorded tt result
OHM = 179.735
TOGGLE = {"below_mv": 207.5, "above_mv": 192.9, "done": 1}
# the probe at the bcs point and 125 C
SUPPLY_OHM = 164.673


def one_line(error):
    message = str(error.value)
    assert "\n" not in message and not error.value.details
    return message


# the fixed points

def test_every_point_names_a_known_kind_cell_and_corner():
    kinds = [kind for kind, _, _ in crosscheck.POINTS]
    assert sorted(kinds) == sorted(set(kinds)) == sorted(["tail", "swing", "delay", "toggle", "divider", "supply"])
    assert set(crosscheck.EVERY_ROW) <= set(kinds)
    corners = set(session.corners())
    for kind, cell, corner in crosscheck.POINTS:
        assert cell in char.characterised()
        assert corner == char.SUPPLY_POINT["name"] if kind == "supply" else corner in corners


def test_the_divider_point_is_a_flip_flop_and_the_others_are_logic_cells():
    assert {cell for kind, cell, _ in crosscheck.POINTS if kind == "divider"} <= set(FLOPS)
    assert {cell for kind, cell, _ in crosscheck.POINTS if kind != "divider"} <= set(char.LOGIC)


# tail current and swing by hand

def test_the_recorded_result_agrees():
    lines = crosscheck.judge_tail(TT, OHM) + crosscheck.judge_swing(TT, OHM)
    assert any("tail 2.013 mA against 2.063" in line for line in lines)
    assert crosscheck.judge_toggle(TT, TOGGLE) == ["cml_buf tt: toggle 51.91 GHz, 207.5 mV below and 192.9 mV above against 200.1 mV"]


@pytest.mark.parametrize("ohm", [120.0, 300.0, 89.45, 357.8])
def test_a_tail_current_far_from_vdeg_over_r_fails(ohm):
    with pytest.raises(Error, match="tail current"):
        crosscheck.judge_tail(TT, ohm)


@pytest.mark.parametrize("ratio, agrees", [(1.049, True), (1.051, False), (0.951, True), (0.949, False)])
def test_a_tail_current_just_inside_or_past_five_percent(ratio, agrees):
    # ratio is the tail current over Vdeg / R
    ohm = TT["vdeg_mv"]["1"] * ratio / TT["tail_ma"]["1"]
    if agrees:
        crosscheck.judge_tail(TT, ohm)
    else:
        with pytest.raises(Error, match="tail current"):
            crosscheck.judge_tail(TT, ohm)


@pytest.mark.parametrize("state", ["1", "0"])
def test_a_swing_off_by_a_factor_of_two_fails_in_the_widest_state(state):
    other = "0" if state == "1" else "1"
    swing = dict(TT["swing_mv"])
    swing[state] = TT["swing_mv"][state] / 2
    swing[other] = TT["swing_mv"][state] / 2.1
    with pytest.raises(Error, match=f"{state}: swing"):
        crosscheck.judge_swing(dict(TT, swing_mv=swing), OHM)


@pytest.mark.parametrize("state", ["1", "0"])
def test_a_state_that_steers_less_is_printed_and_the_widest_state_is_held(state):
    swing = dict(TT["swing_mv"])
    swing[state] = TT["swing_mv"][state] * 0.94
    lines = crosscheck.judge_swing(dict(TT, swing_mv=swing), OHM)
    assert any(f" {state}: swing" in line and "-" in line.split(",")[-1] for line in lines)


@pytest.mark.parametrize("state", ["1", "0"])
def test_a_swing_just_past_five_percent_in_the_widest_state_fails(state):
    other = "0" if state == "1" else "1"
    hand = TT["tail_ma"][state] * (OHM + crosscheck.STACK_OHM)
    crosscheck.judge_swing(dict(TT, swing_mv={state: hand * 1.049, other: hand}), OHM)
    with pytest.raises(Error, match=f"{state}: swing"):
        crosscheck.judge_swing(dict(TT, swing_mv={state: hand * 1.051, other: hand}), OHM)


# toggle rate of cml_buf

@pytest.mark.parametrize(
    "below, above",
    [(199.0, 192.9), (207.5, 201.0), (192.9, 207.5)],
)
def test_a_toggle_rate_outside_the_second_runs_fails(below, above):
    with pytest.raises(Error, match="does not lie between"):
        crosscheck.judge_toggle(TT, dict(TOGGLE, below_mv=below, above_mv=above))


@pytest.mark.parametrize("missing", ["below_mv", "above_mv", "done"])
def test_a_toggle_session_without_a_figure_fails(missing):
    text = "\n".join(f"check.{name} = {value}" for name, value in TOGGLE.items() if name != missing)
    with pytest.raises(Error, match=f"no check.{missing}"):
        crosscheck.read(text, ("below_mv", "above_mv"))


@pytest.mark.parametrize("missing", ["ohm_w1", "ohm_w2", "done"])
def test_a_probe_without_a_figure_fails(missing):
    figures = {"ohm_w1": 357.769, "ohm_w2": OHM, "done": 1}
    text = "\n".join(f"check.{name} = {value}" for name, value in figures.items() if name != missing)
    with pytest.raises(Error, match=f"no check.{missing}"):
        crosscheck.read(text, ("ohm_w1", "ohm_w2"))


def test_a_garbled_or_failed_session_fails():
    with pytest.raises(Error, match="not a number"):
        crosscheck.read("check.ohm_w2 = abc\n", ("ohm_w2",))
    with pytest.raises(Error, match="ngspice reported"):
        crosscheck.read("check.ohm_w2 = 179\nError: measure top failed\n", ("ohm_w2",))


def test_the_toggle_deck_runs_just_below_and_just_above_the_rate():
    cell = crosscheck.cell_with_ports("cml_buf")
    corner = session.corners()["tt"] | {"name": "tt", "toggle_ghz": 50.0}
    deck = crosscheck.toggle_deck(cell, corner, [])
    assert "alter @vdiff[sin] = [ 0 0.36 4.75e+10 ]" in deck
    assert "alter @vdiff[sin] = [ 0 0.36 5.25e+10 ]" in deck
    assert deck.count(".control") == 1 and deck.endswith(".endc\n.end\n")


# fanout-of-one delay against the tables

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


# supply current at bcs

def test_the_recorded_supply_current_agrees():
    line = crosscheck.judge_supply(SUPPLY, SUPPLY_VDEG, SUPPLY_OHM)[0]
    assert line.startswith(f"cml_buf bcs 125 C, state {SUPPLY['state']}: supply {SUPPLY['supply_ma']:.4g} mA against")


@pytest.mark.parametrize("ratio, agrees", [(0.951, True), (0.949, False), (1.049, True), (1.051, False),
                                           (0.5, False), (2.0, False)])
def test_a_supply_current_just_inside_or_past_five_percent_or_off_by_two(ratio, agrees):
    current = round(SUPPLY_VDEG / SUPPLY_OHM * ratio, 5)
    edited = SUPPLY | {"supply_ma": current}
    if agrees:
        crosscheck.judge_supply(edited, SUPPLY_VDEG, SUPPLY_OHM)
    else:
        with pytest.raises(Error, match="supply current"):
            crosscheck.judge_supply(edited, SUPPLY_VDEG, SUPPLY_OHM)


def test_a_supply_current_off_by_two_in_the_probe_fails():
    for ohm in (SUPPLY_OHM / 2, SUPPLY_OHM * 2):
        with pytest.raises(Error, match="more than 5 % apart"):
            crosscheck.judge_supply(SUPPLY, SUPPLY_VDEG, ohm)


# the build that char leaves

def build_with(folder, left_out=None, log=SUPPLY_LOG, supply=SUPPLY):
    rows = {("cml_buf", "tt"): TT, ("cml_buf", "ss"): SS, ("cml_dff", "tt"): FLOP}
    for (cell, corner), data in rows.items():
        path = folder / "char" / cell / corner / "result.json"
        path.parent.mkdir(parents=True)
        path.write_text(json.dumps(data))
    bcs = folder / "char" / "cml_buf" / "bcs"
    (bcs / "125C").mkdir(parents=True)
    (bcs / "supply.json").write_text(json.dumps(supply))
    (bcs / "125C" / "supply.log").write_text(log)
    if left_out:
        left_out(folder).unlink()
    return folder


@pytest.mark.parametrize("kind, cell, corner", crosscheck.POINTS)
def test_a_missing_point_fails_in_one_line(tmp_path, kind, cell, corner, capsys):
    path = crosscheck.point_path(tmp_path, kind, cell, corner)
    build_with(tmp_path, left_out=lambda folder: path)
    with pytest.raises(Error) as error:
        crosscheck.results(tmp_path)
    assert one_line(error).startswith(f"no {path}, which the")
    assert crosscheck.main([str(tmp_path)]) == 1
    assert capsys.readouterr().err.count("\n") == 1


def test_a_corner_without_the_cml_buf_result_fails(tmp_path):
    build_with(tmp_path, left_out=lambda folder: folder / "char" / "cml_buf" / "ss" / "result.json")
    flop = tmp_path / "char" / "cml_dff" / "ss" / "result.json"
    flop.parent.mkdir()
    flop.write_text(json.dumps(FLOP | {"corner": "ss"}))
    with pytest.raises(Error, match="no cml_buf result at ss"):
        crosscheck.results(tmp_path)


@pytest.mark.parametrize("text, message", [
    ("{", "is not JSON"),
    ("[]", "is not a result"),
    (json.dumps({key: value for key, value in TT.items() if key != "vdeg_mv"}), "has no vdeg_mv"),
    (json.dumps(TT | {"corner": "ss"}), "holds cml_buf at ss"),
])
def test_a_garbled_result_fails(tmp_path, text, message):
    build_with(tmp_path)
    (tmp_path / "char" / "cml_buf" / "tt" / "result.json").write_text(text)
    with pytest.raises(Error, match=message):
        crosscheck.results(tmp_path)


def test_the_supply_session_log_gives_vdeg(tmp_path):
    build_with(tmp_path)
    supply, vdeg = crosscheck.supply_figures(tmp_path, "cml_buf")
    assert supply == SUPPLY and vdeg == SUPPLY_VDEG


@pytest.mark.parametrize("log, message", [
    (None, "cannot read"),
    ("", "ended before its last figure"),
    (with_line(f"dc.{SUPPLY['state']}.vdeg_mv", "abc", SUPPLY_LOG), "not a number"),
    ("\n".join(line for line in SUPPLY_LOG.splitlines() if ".vdeg_mv" not in line), "has no char.dc"),
    (with_line(f"dc.{SUPPLY['state']}.supply_ma", "2.1", SUPPLY_LOG), "the supply result"),
])
def test_a_missing_garbled_or_stale_supply_log_fails(tmp_path, log, message):
    build_with(tmp_path, log=log or "")
    if log is None:
        (tmp_path / "char" / "cml_buf" / "bcs" / "125C" / "supply.log").unlink()
    with pytest.raises(Error, match=message):
        crosscheck.supply_figures(tmp_path, "cml_buf")


def test_a_supply_result_from_another_point_fails(tmp_path):
    build_with(tmp_path, supply=SUPPLY | {"point": char.SUPPLY_POINT | {"vdd": 3.3}})
    with pytest.raises(Error, match="the supply result was taken at"):
        crosscheck.supply_figures(tmp_path, "cml_buf")


# a whole run on stand-in sessions

def standin_ngspice(probes, toggle_figures):
    def ngspice(folder, decks, main):
        deck = decks[main]
        if main == "probe.sp":
            corner = deck.splitlines()[0].split(", ")[1]
            widths = re.findall(r"^Xprobe(\d+) ", deck, re.MULTILINE)
            return "".join(f"check.ohm_w{width} = {probes[corner][int(width)]}\n" for width in widths) + "check.done = 1\n"
        return "".join(f"check.{name} = {value}\n" for name, value in toggle_figures.items())
    return ngspice


# cml_dff counts four unit tails, so its rows take a w = 4 um probe
PROBES = {"tt": {2: OHM, 4: 90.0826}, "ss": {2: 194.214}, "bcs": {2: SUPPLY_OHM}}


def test_a_recorded_build_passes_on_stand_in_sessions(tmp_path, monkeypatch, capsys):
    build_with(tmp_path)
    monkeypatch.setattr(session, "ngspice", standin_ngspice(PROBES, TOGGLE))
    monkeypatch.setattr(crosscheck.toggle, "confirm", lambda folder, corner, includes, rate: f"divides at {rate:g} GHz at {corner['name']}")
    assert crosscheck.main([str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "cml_dff tt: divides at 70 GHz at tt" in lines
    assert any(line.startswith("cml_buf tt: toggle 51.91 GHz") for line in lines)
    assert any(line.startswith("cml_buf bcs 125 C, state 0: supply 2.28 mA") for line in lines)
    assert "probe bcs: rppd 164.7 ohm at w = 2 um" in lines
    assert sum("fanout-of-one delay" in line for line in lines) == 3


@pytest.mark.parametrize("corner", ["tt", "ss", "bcs"])
def test_a_probe_off_by_two_fails_the_run(tmp_path, monkeypatch, corner):
    build_with(tmp_path)
    probes = {name: dict(values) for name, values in PROBES.items()}
    probes[corner][2] *= 2
    monkeypatch.setattr(session, "ngspice", standin_ngspice(probes, TOGGLE))
    monkeypatch.setattr(crosscheck.toggle, "confirm", lambda folder, corner, includes, rate: "divides")
    with pytest.raises(Error, match="supply current" if corner == "bcs" else "tail current"):
        crosscheck.run(tmp_path)


def test_a_failed_session_fails_the_run_in_one_line(tmp_path, monkeypatch):
    build_with(tmp_path)
    monkeypatch.setattr(session, "ngspice", standin_ngspice(PROBES, {"below_mv": 207.5, "done": 1}))
    monkeypatch.setattr(crosscheck.toggle, "confirm", lambda folder, corner, includes, rate: "divides")
    with pytest.raises(Error) as error:
        crosscheck.run(tmp_path)
    assert one_line(error).startswith("toggle session in ") and one_line(error).endswith("no check.above_mv")


def test_a_row_without_its_tables_fails_the_run(tmp_path, monkeypatch):
    build_with(tmp_path)
    path = tmp_path / "char" / "cml_buf" / "ss" / "result.json"
    path.write_text(json.dumps({key: value for key, value in SS.items() if key != "tables"}))
    monkeypatch.setattr(session, "ngspice", standin_ngspice(PROBES, TOGGLE))
    monkeypatch.setattr(crosscheck.toggle, "confirm", lambda folder, corner, includes, rate: "divides")
    with pytest.raises(Error) as error:
        crosscheck.run(tmp_path)
    assert one_line(error) == "the result of cml_buf at ss has no tables"
