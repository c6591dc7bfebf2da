import math
import os
import re

import pytest
from conftest import CASES, ROOT

from decks import KIT, bench, errors, printed, run, spec_row_of_config
from decks import searched as search_order

DECK = ROOT / "benches" / "line_cml_buf.sp"
STANDIN = CASES / "cml_buf_line_standin.sp"
EXTRACTION = os.path.join(os.path.dirname(KIT), "magic", "ihp-sg13g2-extract.tech")
LENGTH_UM = 700
WIDTH_UM = 2
SPACE_UM = 2
GRID = tuple(range(2, 121, 2))


def kit_metal5():
    """Metal5 values of the nominal variant, the first of each kind in the kit's Magic rules."""
    text = open(EXTRACTION).read()

    def first(pattern):
        return [float(value) for value in re.search(pattern, text, re.MULTILINE).groups()]

    (sheet_mohm,) = first(r"^\s*resist \(allm5\)/metal5\s+(\S+)")
    sidewall, offset = first(r"^\s*defaultsidewall\s+allm5 metal5\s+(\S+)\s+(\S+)")
    (area,) = first(r"^\s*defaultareacap\s+allm5 metal5\s+(\S+)")
    (fringe,) = first(r"^\s*defaultperimeter\s+allm5 metal5\s+(\S+)")
    return dict(sheet_ohm=sheet_mohm / 1000, area=area * 1e-18, fringe=fringe * 1e-18,
                sidewall=sidewall * 1e-18, offset=offset)


def per_um():
    kit = kit_metal5()
    return dict(
        r_ohm=kit["sheet_ohm"] / WIDTH_UM,
        c_ground_f=kit["area"] * WIDTH_UM + 2 * kit["fringe"],
        c_couple_f=kit["sidewall"] / (SPACE_UM + kit["offset"]),
    )


def line_subckt():
    text = DECK.read_text()
    return re.search(r"^\.subckt line_pair .*?^\.ends$", text, re.MULTILINE | re.DOTALL).group(0)


# The line alone: 1 mA through one line for its resistance, and 1 V at 1 MHz on one line, both
# ends, with the other grounded, for its capacitance to ground and to the other line.
def line_deck(length):
    subckt = line_subckt().replace(".param length = 700", f".param length = {length}")
    return f"""line alone
{subckt}
Iforce 0 a dc 1m
Vb b 0 dc 0
Van a_n 0 dc 0
Vbn b_n 0 dc 0
Xline a a_n b b_n line_pair
Vac_a p 0 dc 0 ac 1
Vac_b p pb dc 0
Vac_an q 0 dc 0
Vac_bn q qb dc 0
Xac p q pb qb line_pair
.control
op
let r_ohm = v(a) / 1m
echo "r_ohm = $&r_ohm"
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let driven = imag(i(vac_a) + i(vac_b))
let coupled = imag(i(vac_an) + i(vac_bn))
let c_couple_f = abs(coupled) / omega
let c_ground_f = abs(driven) / omega - c_couple_f
echo "c_ground_f = $&c_ground_f"
echo "c_couple_f = $&c_couple_f"
.endc
.end
"""


# stand-in cases: a far end that stops above f0 GHz, and the rule-1 swing of the stand-in receiver
BASE = dict(offset=0, slope=0.026, swing=0.36, out_offset=0, corner_tau=1 / (2 * math.pi * 21e9),
            threshold=0.36 / math.sqrt(2))


def stops_above(ghz, **changes):
    """Gate that closes between ghz - 1 and ghz + 1: the high-pass amplitude equals the threshold at ghz."""
    return dict(BASE, corner_tau=1 / (2 * math.pi * ghz * 1e9), **changes)


def full_switch_mv(case):
    """The bench takes the side share from the receiver's outputs, where the output offset moves it."""
    shift = -case["out_offset"] / (2 * case["swing"])
    points = [case["offset"] + case["slope"] * math.log(share / (1 - share))
              for share in (0.98 + shift, 0.02 + shift)]
    return max(abs(point) for point in points) * 1000


def rule1_mv(case):
    return 1.5 * full_switch_mv(case)


def least_amplitude_mv(case):
    return case["swing"] * 1000 - abs(case["out_offset"]) * 1000


CASE_INSIDE = stops_above(21)
CASE_PAST = stops_above(19)
CASE_OVER = stops_above(21, swing=rule1_mv(BASE) / 1000 + 0.0005)
# The stand-in's least peak reads up to 1 mV over its swing at 4 and 2 GHz (not tracked down), so
# the short case sits 2 mV under the rule-1 swing.
CASE_SHORT = stops_above(21, swing=rule1_mv(BASE) / 1000 - 0.002)


def just_over(out_offset, offset):
    """Swing that leaves the least peak 0.5 mV over the rule-1 swing, which the swing itself moves."""
    case = stops_above(21, out_offset=out_offset, offset=offset)
    for _ in range(20):
        case["swing"] = (rule1_mv(case) + 0.5) / 1000 + abs(out_offset)
    return case


# An output offset either way makes the trough or the peak the smaller, and an input offset either
# way makes the 2 % or the 98 % point the wider.
CASE_OFFSET_UP = just_over(0.004, 0.004)
CASE_OFFSET_DOWN = just_over(-0.004, -0.004)

# The 2 % point at 400 mV - 101 mV, beyond what the driver's 360 mV swing can reach at the far end
CASE_RECEIVER_OUT = dict(BASE, offset=0.4)


def searched(passes):
    """Points in the order that the bench visits them."""
    return search_order(passes, first=20, climb=8, low=2, high=120, most=24)


def start(jobs, folder, case, rename=None):
    text = bench(DECK, case, STANDIN.read_text())
    if rename:
        assert rename[0] in text
        text = text.replace(*rename)
    return jobs.submit(run, folder, text, 120)


def start_runs(jobs, tmp_path_factory):
    top = tmp_path_factory.mktemp("line_cml_buf")
    cases = dict(inside=CASE_INSIDE, past=CASE_PAST, over=CASE_OVER, short=CASE_SHORT,
                 offset_up=CASE_OFFSET_UP, offset_down=CASE_OFFSET_DOWN, receiver_out=CASE_RECEIVER_OUT)
    started = {name: start(jobs, top / name, case) for name, case in cases.items()}
    started["no_line"] = start(jobs, top / "no_line", CASE_INSIDE, rename=(".subckt line_pair ", ".subckt line_spare "))
    started["line_700"] = jobs.submit(run, top / "line_700", line_deck(700), 60)
    started["line_350"] = jobs.submit(run, top / "line_350", line_deck(350), 60)
    return started


def passing(status, log):
    assert status == 0 and not errors(log), log[-2000:]
    return printed(log)


# line model

def test_the_kit_values_are_the_nominal_metal5_ones():
    assert kit_metal5() == dict(sheet_ohm=0.088, area=pytest.approx(7.136e-18), fringe=pytest.approx(27.527e-18),
                                sidewall=pytest.approx(53.129e-18), offset=0.021)


def test_each_line_has_twenty_sections_and_every_one_coupled():
    subckt = line_subckt()
    for tag in ("p", "n"):
        assert len(re.findall(rf"^R{tag}\d+ ", subckt, re.MULTILINE)) == 20
        assert len(re.findall(rf"^C{tag}\d+ ", subckt, re.MULTILINE)) == 20
    assert len(re.findall(r"^Cc\d+ ", subckt, re.MULTILINE)) == 20


@pytest.mark.parametrize("name, length", [("line_700", 700), ("line_350", 350)])
def test_the_modelled_line_holds_the_hand_calculation(runs, name, length):
    values = {key: value[0] for key, value in passing(*runs[name]).items()}
    hand = per_um()

    # 30.8 ohm, 48.5 fF and 18.4 fF at 700 um
    assert values["r_ohm"] == pytest.approx(hand["r_ohm"] * length, rel=1e-3)
    assert values["c_ground_f"] == pytest.approx(hand["c_ground_f"] * length, rel=1e-3)
    assert values["c_couple_f"] == pytest.approx(hand["c_couple_f"] * length, rel=1e-3)
    assert values["r_ohm"] / length == pytest.approx(0.044, rel=1e-3)
    assert values["c_ground_f"] / length == pytest.approx(69.326e-18, rel=1e-3)
    assert values["c_couple_f"] / length == pytest.approx(26.288e-18, rel=1e-3)


# search on the stand-in

@pytest.mark.parametrize("name, expected, met", [("inside", 20, True), ("past", 18, False)])
def test_a_far_end_that_stops_gives_the_last_grid_point_before_it(runs, name, expected, met):
    values = passing(*runs[name])
    assert values["max_ghz"] == [expected]
    assert (values["max_ghz"][0] >= spec_row_of_config("line_cml_buf")["min"]) is met
    swept = searched(lambda ghz: ghz <= expected)
    assert values["point_ghz"] == swept
    assert values["passed_ghz"] == [expected] and values["failed_ghz"] == [expected + 2]
    reached = [read for read, ghz in zip(values["point_amplitude_mv"], swept) if ghz <= expected]
    assert reached == pytest.approx([360] * len(reached), abs=0.5)
    assert values["point_crossings"] == [8 if ghz <= expected else values["point_crossings"][index]
                                         for index, ghz in enumerate(swept)]


@pytest.mark.parametrize("name, case", [("over", CASE_OVER), ("offset_up", CASE_OFFSET_UP), ("offset_down", CASE_OFFSET_DOWN)])
def test_the_least_peak_just_over_the_rule1_swing_passes_in_both_orders(runs, name, case):
    values = passing(*runs[name])
    assert values["full_switch_mv"] == [pytest.approx(full_switch_mv(case), abs=0.05)]
    assert values["rule1_mv"] == [pytest.approx(rule1_mv(case), abs=0.08)]
    assert values["max_ghz"] == [20]
    reached = [read for read, ghz in zip(values["point_amplitude_mv"], values["point_ghz"]) if ghz <= 20]
    assert reached == pytest.approx([least_amplitude_mv(case)] * len(reached), abs=0.1)
    assert min(reached) >= values["rule1_mv"][0]


def test_the_least_peak_just_under_the_rule1_swing_fails(runs):
    status, log = runs["short"]
    values = printed(log)
    assert values["point_ghz"] == [20, 12, 4, 2]

    assert values["point_amplitude_mv"] == pytest.approx([rule1_mv(BASE) - 2] * 4, abs=1)
    assert max(values["point_amplitude_mv"]) < values["rule1_mv"][0]
    assert "max_ghz" not in values
    assert any("no_limit" in line for line in errors(log)), log[-2000:]


def test_the_delay_runs_from_the_drive_and_from_the_driver_output(runs):
    values = passing(*runs["inside"])

    # The stand-in switches at the drive's crossing and its outputs are ideal, so the line's own
    # delay is about half its RC, and both edges match.
    assert len(values["delay_ps"]) == 2 and len(values["line_delay_ps"]) == 2
    assert values["delay_ps"] == pytest.approx(values["line_delay_ps"], abs=0.3)
    for delay in values["line_delay_ps"]:
        assert 0.5 < delay < 5


def test_a_receiver_switching_point_outside_the_sweep_fails(runs):
    status, log = runs["receiver_out"]
    assert any("full_down" in line for line in errors(log)), log[-2000:]
    assert "max_ghz" not in printed(log) and "rule1_mv" not in printed(log)


def test_a_deck_without_the_line_fails(runs):
    status, log = runs["no_line"]
    assert status != 0 or errors(log), log[-2000:]
    assert "max_ghz" not in printed(log)


def test_the_row_is_a_stretch_row_on_the_bench():
    row = spec_row_of_config("line_cml_buf")
    assert row["figure"] == "line_cml_buf.max_ghz" and row["min"] == 20 and row["stretch"] is True
