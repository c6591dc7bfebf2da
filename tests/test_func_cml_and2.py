import tomllib

import pytest
from conftest import CASES, ROOT

from decks import errors, printed, run

DECK = ROOT / "benches" / "func_cml_and2.sp"
CONFIG = ROOT / "signoff" / "apexcml.toml"
STANDIN = CASES / "cml_and2_func_standin.sp"
VDD = 3.3
WIRINGS = ("and", "nand", "or", "nor")

# taken output of each wiring in the states X Z = 00, 10, 01, 11
TRUTH = {"and": (0, 0, 0, 1), "nand": (1, 1, 1, 0), "or": (0, 1, 1, 1), "nor": (1, 0, 0, 0)}
# An OR in place of the AND is wrong in states 10 and 01 of every wiring.
OR_TRUTH = {"and": (0, 1, 1, 1), "nand": (1, 0, 0, 0), "or": (0, 0, 0, 1), "nor": (1, 1, 1, 0)}


def start(jobs, folder, swing, or_fault=0, standin=None):
    title, body = DECK.read_text().split("\n", 1)
    cells = standin if standin is not None else STANDIN.read_text()
    deck = "\n".join([title, ".temp 27", f".param vdd={VDD}", f".param swing={swing} or_fault={or_fault}", cells, body])
    return jobs.submit(run, folder, deck, 120)


def start_runs(jobs, tmp_path_factory):
    top = tmp_path_factory.mktemp("func_cml_and2")
    return {
        "right": start(jobs, top / "right", 0.36),
        "or": start(jobs, top / "or", 0.36, or_fault=1),
        "below": start(jobs, top / "below", 0.3235),
        "above": start(jobs, top / "above", 0.3245),
        "no_cell": start(jobs, top / "no_cell", 0.36, standin=STANDIN.read_text().replace(".subckt cml_and2 ", ".subckt cml_or2 ")),
    }


@pytest.mark.parametrize("name, truth, wrong", [("right", TRUTH, 0), ("or", OR_TRUTH, 2)])
def test_each_wiring_counts_the_states_off_its_truth_table(runs, name, truth, wrong):
    status, log = runs[name]
    assert status == 0 and not errors(log), log[-2000:]
    values = printed(log)
    for wiring in WIRINGS:
        assert values[f"{wiring}_mv"] == pytest.approx([360 if bit else -360 for bit in truth[wiring]], abs=0.01)
        assert values[f"wrong_{wiring}"] == [wrong]


@pytest.mark.parametrize("name, wrong", [("below", 4), ("above", 0)])
def test_a_swing_just_past_the_floor_of_the_swing_rows(runs, name, wrong):
    status, log = runs[name]
    assert status == 0 and not errors(log), log[-2000:]
    values = printed(log)
    for wiring in WIRINGS:
        assert values[f"wrong_{wiring}"] == [wrong]


def test_a_deck_without_the_cell_prints_no_count(runs):
    status, log = runs["no_cell"]
    assert status != 0 or errors(log), log[-2000:]
    assert not any(name.startswith("wrong_") for name in printed(log))


def test_every_wiring_has_a_row_that_allows_no_wrong_state():
    rows = {row["figure"]: row for row in tomllib.loads(CONFIG.read_text())["spec"]}
    for wiring in WIRINGS:
        row = rows[f"func_cml_and2.wrong_{wiring}"]
        assert row["max"] == 0 and "min" not in row
