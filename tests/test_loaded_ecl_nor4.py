import itertools
import math

import pytest
from conftest import CASES, ROOT

from decks import VDD, bench, errors, printed, run, spec_row, spec_row_of_config

DECK = ROOT / "benches" / "loaded_ecl_nor4.sp"
STANDIN = CASES / "loaded_ecl_nor4_standin.sp"
VBB = VDD - 0.219
INPUTS = "abcd"
LOADS = 4

# State 0000 steers on the weak reference and 1111 has the least tail, so the reference decides
# which of the two holds the least swing: 0000 in FIRST (342.16 mV against 344.22 mV) and 1111
# in LAST (344.21 mV against 346.16 mV).
CASE_FIRST = dict(slope=0.03, reference=0.6246, offset_a=0.0, offset_b=-0.03, offset_c=0.02, offset_d=-0.06,
                  itail=1e-3, tail_step=-0.02, rload=400, base_input=20e-6,
                  buf_itail=2e-3, buf_rload=180, buf_slope=0.026, buf_base=15e-6)
CASE_LAST = dict(CASE_FIRST, reference=0.7111)

# 0000 alone just under and just over the row's least swing (323.60 and 324.40 mV)
CASE_UNDER = dict(CASE_FIRST, tail_step=0.01, rload=390, reference=0.4788)
CASE_OVER = dict(CASE_UNDER, reference=0.4884)

# 1111 alone just over the row's greatest swing (396.40 mV)
CASE_HIGH = dict(CASE_FIRST, tail_step=0.02, rload=389.11, reference=1.0)

CASES_RUN = dict(first=CASE_FIRST, last=CASE_LAST, under=CASE_UNDER, over=CASE_OVER, high=CASE_HIGH)

# ngspice echoes six significant digits, a thousandth of a millivolt on these swings.
TOLERANCE_MV = 1e-3


def logistic(difference, slope):
    return 1 / (1 + math.exp(-difference / slope))


def driver_output(case, bit):
    """Y of a driving cml_buf, with the base current of the ecl_nor4 input through its load."""
    share = logistic(0.36 if bit else -0.36, case["buf_slope"])
    return VDD - case["buf_rload"] * (case["buf_itail"] * (1 - share) + case["base_input"])


def expected(case, loads=LOADS, order=INPUTS, driven=True):
    """Swings of the stand-ins in mV, worked out from their formulas, states 0000 to 1111 (ABCD)."""
    swings = []
    for number in range(16):
        bits = [(number >> (3 - index)) & 1 for index in range(4)]
        levels = {pin: driver_output(case, bit) if driven else VDD - 0.36 + 0.36 * bit
                  for pin, bit in zip(order, bits)}
        count = (sum(levels.values()) - 4 * (VDD - 0.36)) / 0.36
        weight = sum(math.exp((levels[pin] - VBB + case[f"offset_{pin}"]) / case["slope"]) for pin in INPUTS)
        share = weight / (weight + case["reference"])
        tail = case["itail"] * (1 + case["tail_step"] * count)

        # The loads split their base current by Y - Y_N, which that current moves in turn, so we
        # iterate from the unloaded difference. Near full switching it settles in a step or two.
        difference = case["rload"] * tail * (1 - 2 * share)
        for _ in range(50):
            load = loads * case["buf_base"] * (1 - 2 * logistic(difference, case["buf_slope"]))
            difference = case["rload"] * (tail * (1 - 2 * share) + load)
        swings.append(abs(difference) * 1000)
    return swings


def start(jobs, folder, case, standin=None):
    cells = standin if standin is not None else STANDIN.read_text()
    return jobs.submit(run, folder, bench(DECK, case, cells), 60)


def start_runs(jobs, tmp_path_factory):
    top = tmp_path_factory.mktemp("loaded_ecl_nor4")
    started = {name: start(jobs, top / name, case) for name, case in CASES_RUN.items()}

    standin = STANDIN.read_text()
    assert ".subckt ecl_nor4 " in standin
    started["no_nor4"] = start(jobs, top / "no_nor4", CASE_FIRST,
                               standin.replace(".subckt ecl_nor4 ", ".subckt ecl_nor4_spare "))
    without_base = {name: value for name, value in CASE_FIRST.items() if name != "buf_base"}
    started["no_base"] = start(jobs, top / "no_base", without_base)
    return started


def passing(status, log):
    assert status == 0 and not errors(log), log[-2000:]
    return printed(log)


# every state against the hand calculation

@pytest.mark.parametrize("name", CASES_RUN)
def test_every_state_holds_the_hand_calculation(runs, name):
    values = passing(*runs[name])
    swings = expected(CASES_RUN[name])
    assert len(values["swing_mv"]) == 16
    assert values["swing_mv"] == pytest.approx(swings, abs=TOLERANCE_MV)
    assert values["least_swing_mv"] == [pytest.approx(min(swings), abs=TOLERANCE_MV)]
    assert values["greatest_swing_mv"] == [pytest.approx(max(swings), abs=TOLERANCE_MV)]


@pytest.mark.parametrize("name", CASES_RUN)
def test_a_doubled_load_or_a_swapped_input_would_miss(runs, name):
    values = passing(*runs[name])
    case = CASES_RUN[name]
    others = {"no loads": expected(case, loads=0), "eight loads": expected(case, loads=2 * LOADS),
              "ideal inputs": expected(case, driven=False)}
    for order in itertools.permutations(INPUTS):
        if "".join(order) != INPUTS:
            others["order " + "".join(order)] = expected(case, order="".join(order))
    for other, swings in others.items():
        assert max(abs(value - swing) for value, swing in zip(values["swing_mv"], swings)) > 100 * TOLERANCE_MV, other


# the row's bounds

def test_the_row_holds_the_locked_swing_window():
    row = spec_row_of_config("loaded_swing_ecl_nor4")
    assert row["figure"] == "loaded_ecl_nor4.swing_mv"
    locked = spec_row("swing_ecl_nor4")
    assert (row["min"], row["max"]) == (locked["min"], locked["max"]) == (324, 396)


def test_a_least_swing_just_under_the_row_is_printed_under_it(runs):
    swings = passing(*runs["under"])["swing_mv"]
    row = spec_row_of_config("loaded_swing_ecl_nor4")
    assert row["min"] - 1 < swings[0] < row["min"]
    assert sum(swing < row["min"] for swing in swings) == 1
    assert max(swings) < row["max"]


def test_a_least_swing_just_over_the_row_is_printed_over_it(runs):
    swings = passing(*runs["over"])["swing_mv"]
    row = spec_row_of_config("loaded_swing_ecl_nor4")
    assert row["min"] < swings[0] < row["min"] + 1
    assert min(swings) == swings[0]
    assert max(swings) < row["max"]


def test_a_greatest_swing_just_over_the_row_is_printed_over_it(runs):
    swings = passing(*runs["high"])["swing_mv"]
    row = spec_row_of_config("loaded_swing_ecl_nor4")
    assert row["max"] < swings[15] < row["max"] + 1
    assert sum(swing > row["max"] for swing in swings) == 1
    assert min(swings) > row["min"]


# least swing in either order

@pytest.mark.parametrize("name, weakest, runner_up", [("first", 0, 15), ("last", 15, 0)])
def test_the_least_swing_is_that_of_the_weakest_state(runs, name, weakest, runner_up):
    values = passing(*runs[name])
    swings = expected(CASES_RUN[name])
    assert sorted(range(16), key=swings.__getitem__)[:2] == [weakest, runner_up]
    assert swings[runner_up] - swings[weakest] > 1

    printed_swings = values["swing_mv"]
    assert printed_swings.index(min(printed_swings)) == weakest
    assert values["least_swing_mv"] == [pytest.approx(swings[weakest], abs=TOLERANCE_MV)]
    assert values["least_swing_mv"] == [min(printed_swings)]


# missing inputs

def test_a_bench_without_the_ecl_nor4_cell_fails(runs):
    status, log = runs["no_nor4"]
    assert status != 0 or errors(log), log[-2000:]
    values = printed(log)
    assert "swing_mv" not in values and "least_swing_mv" not in values


def test_a_case_without_the_load_base_current_fails(runs):
    status, log = runs["no_base"]
    assert status != 0 or errors(log), log[-2000:]
    values = printed(log)
    assert "swing_mv" not in values and "least_swing_mv" not in values
