import math
import re
import tomllib

import pytest
from conftest import CASES, ROOT

from decks import bench, errors, printed, run, spec_row
from decks import searched as search_order

DECK = ROOT / "benches" / "toggle_cml_dff.sp"
STANDIN = CASES / "cml_dff_toggle_standin.sp"
GRID = tuple(range(20, 201, 2))
AMPLITUDE = 0.36


# Full switching of the bench's receiver pair (kit devices, Nx = 1 on two unit tails) on the
# stand-in's VCS of 38 % of VCC, as the limit case printed it. The pair is symmetric, so an input
# offset moves one 98 % point out and the other in by as much.
PAIR_MV = 163.597


def full_switch_mv(case):
    return PAIR_MV + abs(case["receiver_offset"]) * 1000


def rule1_mv(case):
    return 1.5 * full_switch_mv(case)


def least_peak_mv(case, ghz, tau=None):
    """Least peak of Q - Q_N on the bench's grid of 80 points a period.

    A square wave of +-A through one pole of tau settles to peaks of p = A tanh(T / 2 tau), T being
    the time between flips, one clock period. The stand-in flips half a grid step after a grid
    point, so the highest point read lies T / 160 before the peak."""
    tau = case["output_tau"] if tau is None else tau
    period = 1e-9 / ghz
    amplitude = case["amplitude"]
    peak = amplitude * math.tanh(period / (2 * tau))
    read = amplitude - (amplitude + peak) * math.exp(-(period - period / 160) / tau)
    return read * 1000 - abs(case["offset"]) * 1000


def output_tau(case, ghz, margin_mv):
    """Output time constant that puts the least peak read at ghz margin_mv above the rule-1 swing."""
    low, high = 1e-13, 1e-9
    for _ in range(200):
        middle = (low + high) / 2
        if least_peak_mv(case, ghz, middle) > rule1_mv(case) + margin_mv:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def clock_tau(threshold, ghz):
    """Clock low-pass whose output amplitude, 0.36 V / sqrt(1 + (w tau)^2), falls to the threshold at ghz."""
    return math.sqrt((0.36 / threshold) ** 2 - 1) / (2 * math.pi * ghz * 1e9)


def last_pass(passes):
    """Last grid point before the first failing one."""
    for low, high in zip(GRID, GRID[1:]):
        if not passes(high):
            return low
    raise AssertionError("the stand-in passes the whole grid")


def searched(passes):
    """Points in the order that the bench's search visits them."""
    return search_order(passes, first=40, climb=16, low=20, high=200, most=20)


# The flips come T / 160 after the clock's zero crossings, half a grid step past a grid point.
FLIP_THRESHOLD = 0.36 * math.sin(math.pi / 80)

BASE = dict(
    clock_tau=1e-18, clock_threshold=FLIP_THRESHOLD, amplitude=AMPLITUDE, offset=0, glitch=0,
    envelope_start=0, envelope_end=0, envelope_tau=1e-10, output_tau=0,
    receiver_offset=0, follower_vce=0.9, tail_vce=0.6,
)
RULE1_V = rule1_mv(BASE) / 1000


def stops_after(ghz, **changes):
    """Flat outputs, and a clock that no longer reaches a 0.2 V threshold past ghz + 1."""
    return dict(BASE, clock_threshold=0.2, clock_tau=clock_tau(0.2, ghz + 1), **changes)


# The divider stops one step above the floor and the stretch goal, or at them.
CASE_LIMIT = stops_after(60)
CASE_UNDER = stops_after(58)
CASE_STRETCH = stops_after(110)
CASE_STRETCH_UNDER = stops_after(108)

# Flat outputs 0.5 mV over or under the rule-1 swing
CASE_OVER = stops_after(70, amplitude=RULE1_V + 0.0005)
CASE_SHORT = stops_after(70, amplitude=RULE1_V - 0.0005)

# Q - Q_N 20 mV above or under its middle, and a receiver offset either way, which widens the
# receiver's full switching by 4 mV and the rule-1 swing by 6 mV
CASE_OFFSET_UP = stops_after(70, amplitude=RULE1_V + 0.0265, offset=0.02, receiver_offset=0.004)
CASE_OFFSET_DOWN = stops_after(70, amplitude=RULE1_V + 0.0265, offset=-0.02, receiver_offset=-0.004)

# Outputs through one pole that leaves the least peak read at 60 GHz 4 mV over the rule-1 swing
CASE_POLE = dict(BASE, output_tau=output_tau(BASE, 60, 4))

# The clock itself on the output: Q - Q_N crosses zero upward once a clock period.
CASE_GLITCH = dict(BASE, glitch=0.5)

# An envelope that rises or falls through the window, so the first or the last span is the least:
# rising, the divider falls short at high frequencies, where the window comes early; falling, it
# falls short already at 20 GHz.
CASE_RISING = dict(BASE, amplitude=1.14 * RULE1_V, envelope_start=0.5)
CASE_FALLING = dict(BASE, amplitude=1.267 * RULE1_V, envelope_end=0.3)

# One device's collector-emitter voltage above every other's, the CK2 follower's or the master
# tail's, and the tail's just past the breakdown row
CASE_FOLLOWER_VCE = stops_after(60, follower_vce=1.55, tail_vce=1.5)
CASE_TAIL_VCE = stops_after(60, follower_vce=1.5, tail_vce=1.58)
CASE_VCE_EDGE = stops_after(60, tail_vce=1.605)

# Flat outputs and a clock that never stops: every point passes.
CASE_ENDLESS = dict(BASE)

# An input offset of 500 mV puts the receiver's 2 % point at -664 mV, outside the sweep of
# +-600 mV.
CASE_RECEIVER_OUT = dict(BASE, receiver_offset=0.5)


def envelope(case, seconds):
    decay = math.exp(-seconds / case["envelope_tau"])
    return 1 - case["envelope_start"] * decay - case["envelope_end"] * (1 - decay)


def deck(case, rename=None):
    """The bench on the stand-in cells and the kit's models. A case with a receiver offset runs a
    copy whose receiver pair sees its input through that offset, and rename changes a line of the
    copy."""
    text = bench(DECK, case, STANDIN.read_text(), models=True)
    if case["receiver_offset"]:
        line = "Xreceiver vcc receiver receiver_n receiver_y receiver_y_n vcs receiver_pair"
        assert line in text
        text = text.replace(line, "Vshift receiver_shifted receiver dc {receiver_offset}\n" + line.replace(
            "vcc receiver receiver_n", "vcc receiver_shifted receiver_n"))
    if rename:
        assert rename[0] in text
        text = text.replace(*rename)
    return text


def start(jobs, folder, case, rename=None):
    return jobs.submit(run, folder, deck(case, rename), 240)


def start_runs(jobs, tmp_path_factory):
    top = tmp_path_factory.mktemp("toggle_cml_dff")
    cases = {
        "limit": CASE_LIMIT, "under": CASE_UNDER, "stretch": CASE_STRETCH, "stretch_under": CASE_STRETCH_UNDER,
        "over": CASE_OVER, "short": CASE_SHORT, "offset_up": CASE_OFFSET_UP, "offset_down": CASE_OFFSET_DOWN,
        "pole": CASE_POLE, "glitch": CASE_GLITCH, "rising": CASE_RISING, "falling": CASE_FALLING,
        "endless": CASE_ENDLESS, "receiver_out": CASE_RECEIVER_OUT,
        "follower_vce": CASE_FOLLOWER_VCE, "tail_vce": CASE_TAIL_VCE, "vce_edge": CASE_VCE_EDGE,
    }
    started = {name: start(jobs, top / name, case) for name, case in cases.items()}
    started["no_receiver"] = start(jobs, top / "no_receiver", CASE_LIMIT,
                                   rename=(".subckt receiver_pair ", ".subckt receiver_pair_standin "))
    return started


def passing(status, log):
    assert status == 0 and not errors(log), log[-2000:]
    return printed(log)


def up_to(limit):
    return lambda ghz: ghz <= limit


@pytest.mark.parametrize("name, expected, row, met", [
    ("limit", 60, "toggle_cml_dff", True),
    ("under", 58, "toggle_cml_dff", False),
    ("stretch", 110, "toggle_cml_dff_stretch", True),
    ("stretch_under", 108, "toggle_cml_dff_stretch", False),
])
def test_a_divider_that_stops_fails_on_its_count(runs, name, expected, row, met):
    values = passing(*runs[name])
    assert values["max_ghz"] == [expected]
    assert (values["max_ghz"][0] >= spec_row(row)["min"]) is met

    # The search brackets the limit and halves the bracket down to one step, with the pass and
    # the failure printed beside the figure.
    swept = searched(up_to(expected))
    assert values["point_ghz"] == swept
    assert values["point_crossings"] == [4 if ghz <= expected else 0 for ghz in swept]
    passing_points = [read for read, ghz in zip(values["point_amplitude_mv"], swept) if ghz <= expected]
    assert passing_points == pytest.approx([AMPLITUDE * 1000] * len(passing_points), abs=0.01)
    assert values["passed_ghz"] == [expected] and values["failed_ghz"] == [expected + 2]
    upward = GRID[: GRID.index(expected + 2) + 1]
    assert len(swept) <= 9 and 2 * len(swept) < len(upward)


@pytest.mark.parametrize("name, case", [("over", CASE_OVER), ("offset_up", CASE_OFFSET_UP), ("offset_down", CASE_OFFSET_DOWN)])
def test_the_least_peak_just_over_the_rule1_swing_passes_in_both_orders(runs, name, case):
    values = passing(*runs[name])
    assert values["full_switch_mv"] == [pytest.approx(full_switch_mv(case), abs=0.05)]
    assert values["rule1_mv"] == [pytest.approx(rule1_mv(case), abs=0.08)]
    assert values["max_ghz"] == [70]
    swept = searched(up_to(70))
    assert values["point_ghz"] == swept
    passing_points = [read for read, ghz in zip(values["point_amplitude_mv"], swept) if ghz <= 70]
    assert passing_points == pytest.approx([rule1_mv(case) + 0.5] * len(passing_points), abs=0.1)


def test_the_least_peak_just_under_the_rule1_swing_fails(runs):
    status, log = runs["short"]
    values = printed(log)
    assert values["point_ghz"] == [40, 24, 20]
    assert values["point_crossings"] == [4, 4, 4]
    assert values["point_amplitude_mv"] == pytest.approx([rule1_mv(BASE) - 0.5] * 3, abs=0.05)
    assert "max_ghz" not in values
    assert any("no_limit" in line for line in errors(log)), log[-2000:]


def test_the_sweep_stops_where_the_amplitude_falls_short(runs):
    values = passing(*runs["pole"])
    expected = last_pass(lambda ghz: least_peak_mv(CASE_POLE, ghz) >= rule1_mv(CASE_POLE))
    assert expected == 60
    assert values["max_ghz"] == [60]
    swept = searched(lambda ghz: least_peak_mv(CASE_POLE, ghz) >= rule1_mv(CASE_POLE))
    assert values["point_ghz"] == swept
    assert values["point_crossings"] == [4] * len(swept)

    # A flip lands on ngspice's own time step, not on the clock's crossing, and a late flip
    # lowers the peak, by up to 4 mV in these runs.
    for read, ghz in zip(values["point_amplitude_mv"], swept):
        assert least_peak_mv(CASE_POLE, ghz) - 4 <= read <= least_peak_mv(CASE_POLE, ghz) + 0.5, ghz


def least_in_envelope_mv(case, ghz):
    """Least peak under the envelope with flat outputs and flips T / 160 after the clock's zero
    crossings. Rising, the least is the end of the half period that ends in the first span, read
    at 17.25 T; falling, the start of the one that starts in the last span, first read at 22.2625 T."""
    least_at = 17.25 if case["envelope_start"] else 22.2625
    return case["amplitude"] * 1000 * envelope(case, least_at * 1e-9 / ghz)


def test_the_first_span_counts_when_it_is_the_least(runs):
    values = passing(*runs["rising"])
    expected = last_pass(lambda ghz: least_in_envelope_mv(CASE_RISING, ghz) >= rule1_mv(CASE_RISING))
    assert values["max_ghz"] == [expected]
    swept = searched(lambda ghz: least_in_envelope_mv(CASE_RISING, ghz) >= rule1_mv(CASE_RISING))
    assert values["point_ghz"] == swept
    assert values["point_amplitude_mv"] == pytest.approx([least_in_envelope_mv(CASE_RISING, ghz) for ghz in swept], abs=0.3)


def test_the_last_span_counts_when_it_is_the_least(runs):
    status, log = runs["falling"]
    values = printed(log)
    assert values["point_ghz"] == [40, 24, 20]
    expected = [least_in_envelope_mv(CASE_FALLING, ghz) for ghz in (40, 24, 20)]
    assert values["point_amplitude_mv"] == pytest.approx(expected, abs=0.3)
    assert max(values["point_amplitude_mv"]) < rule1_mv(CASE_FALLING)
    assert "max_ghz" not in values
    assert any("no_limit" in line for line in errors(log)), log[-2000:]


def test_a_sweep_that_never_fails_gives_no_figure(runs):
    status, log = runs["endless"]
    values = printed(log)
    assert values["point_ghz"] == list(range(40, 201, 16))
    assert values["point_crossings"] == [4] * 11
    assert "max_ghz" not in values
    assert any("no_limit" in line for line in errors(log)), log[-2000:]
    assert re.search(r"last pass 200 GHz, failure 0 GHz", log.out)


def test_a_sweep_that_fails_at_its_first_point_gives_no_figure(runs):
    status, log = runs["glitch"]
    values = printed(log)
    assert values["point_ghz"] == [40, 24, 20]
    assert values["point_crossings"] == [8, 8, 8]
    assert "max_ghz" not in values
    assert any("no_limit" in line for line in errors(log)), log[-2000:]
    assert re.search(r"last pass 0 GHz, failure 20 GHz", log.out)


def test_a_receiver_switching_point_outside_the_sweep_fails(runs):
    status, log = runs["receiver_out"]
    assert any("full_down" in line for line in errors(log)), log[-2000:]
    assert "max_ghz" not in printed(log)


def test_a_deck_without_the_receiver_cell_fails(runs):
    status, log = runs["no_receiver"]
    assert status != 0 or errors(log), log[-2000:]
    assert "max_ghz" not in printed(log)


@pytest.mark.parametrize("name, worst", [("follower_vce", 1.55), ("tail_vce", 1.58)])
def test_the_largest_collector_emitter_voltage_of_any_device_is_printed(runs, name, worst):
    values = passing(*runs[name])
    assert values["max_ghz"] == [60]
    assert values["vce_max_v"] == [pytest.approx(worst, abs=1e-4)]


def test_a_collector_emitter_voltage_just_past_its_row_is_printed_past_it(runs):
    values = passing(*runs["vce_edge"])
    row = next(entry for entry in tomllib.loads((ROOT / "signoff" / "apexcml.toml").read_text())["spec"]
               if entry["name"] == "breakdown_toggle_cml_dff")
    assert row["at"] == {"vdd": 3.465, "temp": -40}
    assert row["max"] < values["vce_max_v"][0] < row["max"] + 0.01
