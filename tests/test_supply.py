import re

import pytest
from conftest import CASES, ROOT, run_apexcml

from apexcml import Error, cdl, char, datasheet, session

TABLE = (CASES / "char" / "supply_bcs.csv").read_text()
CELLS = ["cml_and2", "cml_buf", "cml_dff", "ecl_nor4"]


def one_line(error):
    message = str(error.value)
    assert "\n" not in message and not error.value.details
    return message


def edited(cell, **values):
    lines = []
    for line in TABLE.splitlines():
        words = line.split(",")
        if words[0] == cell:
            row = dict(zip(datasheet.SUPPLY_COLUMNS, words)) | {key: str(value) for key, value in values.items()}
            line = ",".join(row[name] for name in datasheet.SUPPLY_COLUMNS)
        lines.append(line)
    return "\n".join(lines) + "\n"


def with_ports(name):
    cell = char.characterised()[name]
    cell.ports = cdl.subckt_ports(ROOT / "cells" / name / f"{name}.cdl", name)
    return cell


# reading the table back

def test_the_recorded_table_passes():
    rows = datasheet.read_supply(TABLE, CELLS)
    assert rows["cml_dff"]["supply_ma"] == 3.645
    assert rows["cml_dff"]["temp"] == 125
    assert rows["cml_dff"]["state"] == "c1d0q0"


def test_the_committed_table_has_every_cell_that_char_knows():
    datasheet.check_supply(ROOT / "doc" / "supply_bcs.csv", sorted(char.characterised()))


def test_a_missing_cell_fails():
    text = "\n".join(line for line in TABLE.splitlines() if not line.startswith("ecl_nor4,"))
    with pytest.raises(Error) as error:
        datasheet.read_supply(text, CELLS)
    assert one_line(error) == "the supply table has no row for ecl_nor4"


def test_a_repeated_cell_fails():
    row = next(line for line in TABLE.splitlines() if line.startswith("cml_buf,"))
    with pytest.raises(Error) as error:
        datasheet.read_supply(TABLE + row.replace("2.280", "2.281") + "\n", CELLS)
    assert one_line(error) == "supply row 6 repeats cml_buf"


@pytest.mark.parametrize("column, value", [("supply_ma", ""), ("supply_ma", "abc"), ("supply_ma", "nan"),
                                           ("supply_ma", "2.28.0"), ("temp", "hot"), ("temp", "inf")])
def test_a_garbled_number_fails(column, value):
    with pytest.raises(Error) as error:
        datasheet.read_supply(edited("cml_and2", **{column: value}), CELLS)
    assert one_line(error) == f"supply row 2: {column} is not a number: {value!r}"


def test_a_current_just_above_zero_passes_and_zero_fails():
    assert datasheet.read_supply(edited("cml_buf", supply_ma="0.001"), CELLS)["cml_buf"]["supply_ma"] == 0.001
    with pytest.raises(Error) as error:
        datasheet.read_supply(edited("cml_buf", supply_ma="0.000"), CELLS)
    assert "cml_buf draws 0 mA" in one_line(error)


def test_a_row_without_a_state_fails():
    with pytest.raises(Error, match="cml_dff has no state"):
        datasheet.read_supply(edited("cml_dff", state=""), CELLS)


@pytest.mark.parametrize("header", ["cell,supply_ma,temp", "cell,supply_ua,temp,state", "cell,temp,supply_ma,state"])
def test_a_wrong_header_fails(header):
    text = TABLE.replace("cell,supply_ma,temp,state", header)
    with pytest.raises(Error) as error:
        datasheet.read_supply(text, CELLS)
    assert one_line(error).startswith(f"the supply table's columns are {header.replace(',', ', ')}, not")


def test_a_short_row_fails():
    with pytest.raises(Error, match="supply row 3 has 3 fields, not 4"):
        datasheet.read_supply(TABLE.replace("cml_buf,2.280,125,0", "cml_buf,2.280,125"), CELLS)


def test_an_empty_or_missing_table_fails(tmp_path):
    with pytest.raises(Error) as error:
        datasheet.read_supply(TABLE.splitlines()[0] + "\n", CELLS)
    assert one_line(error) == "the supply table has no rows"
    with pytest.raises(Error) as error:
        datasheet.check_supply(tmp_path / "supply_bcs.csv", CELLS)
    assert one_line(error) == f"cannot read {tmp_path / 'supply_bcs.csv'}: No such file or directory"


def test_the_datasheet_command_reads_the_table_and_fails_in_one_line_without_it(tmp_path):
    sheet = str(ROOT / "doc" / "datasheet.csv")
    passed = run_apexcml("datasheet", sheet, "--supply", str(ROOT / "doc" / "supply_bcs.csv"), cwd=tmp_path)
    assert passed.returncode == 0, passed.stderr
    assert "supply_bcs.csv: 4 rows" in passed.stdout
    failed = run_apexcml("datasheet", sheet, "--supply", str(tmp_path / "none.csv"), cwd=tmp_path)
    assert failed.returncode == 1
    assert failed.stderr == f"apexcml: cannot read {tmp_path / 'none.csv'}: No such file or directory\n"


# writing it

def result(cell, current, temp, state, point=char.SUPPLY_POINT):
    return {"cell": cell, "point": point, "supply_ma": current, "temp": temp, "state": state}


def test_rows_are_written_in_the_order_and_the_form_read_back():
    results = [result("ecl_nor4", 1.16099, 125, "1111"), result("cml_and2", 1.85861, 125, "00"),
               result("cml_dff", 3.64475, 125, "c1d0q0"), result("cml_buf", 2.28019, 125, "0")]
    assert datasheet.write_supply(results, char.SUPPLY_POINT, char.SUPPLY_TEMPS) == TABLE


def test_a_result_of_another_point_is_not_written():
    other = char.SUPPLY_POINT | {"vdd": 3.3}
    with pytest.raises(Error, match="cml_buf is of another point than bcs"):
        datasheet.write_supply([result("cml_buf", 2.0, 27, "0", other)], char.SUPPLY_POINT, char.SUPPLY_TEMPS)


# the pick

@pytest.mark.parametrize("temps", [(-40, 125), (125, -40)])
@pytest.mark.parametrize("states", [("00", "11"), ("11", "00")])
def test_the_greatest_current_is_picked_over_states_and_temperatures_in_any_order(temps, states):
    # the greatest at -40 C in state 11, the greatest at 125 C below it but above the rest
    values = {-40: {"00": 1.70, "11": 1.90}, 125: {"00": 1.80, "11": 1.85}}
    readings = {temp: {state: values[temp][state] for state in states} for temp in temps}
    assert char.greatest_supply(readings) == (1.90, -40, "11")


def test_the_first_of_equal_currents_is_kept_and_nothing_to_pick_fails():
    assert char.greatest_supply({-40: {"0": 2.0, "1": 2.0}, 125: {"0": 2.0}}) == (2.0, -40, "0")
    with pytest.raises(Error, match="no supply current"):
        char.greatest_supply({-40: {}, 125: {}})


def test_a_session_that_misses_a_state_fails():
    cell = char.LOGIC["cml_and2"]
    figures = {f"dc.{state}.supply_ma": 1.8 for state in ("00", "01", "11")}
    with pytest.raises(Error, match="printed no char.dc.10.supply_ma"):
        char.supply_currents(cell, figures)
    assert char.supply_currents(cell, figures | {"dc.10.supply_ma": 1.9})["10"] == 1.9


def test_the_flip_flop_is_read_in_every_state_of_its_walk():
    states = char.supply_states(char.characterised()["cml_dff"])
    assert sorted(states) == sorted(f"c{c}d{d}q{q}" for c in (0, 1) for d in (0, 1) for q in (0, 1))


# the decks

@pytest.mark.parametrize("name", CELLS)
def test_a_supply_deck_runs_at_the_point_and_only_the_dc_states(name):
    cell = with_ports(name)
    point = char.supply_points()[1]
    deck = char.supply_deck(cell, point, char.netlists(cell))
    for line in ("hbt_typ", "res_bcs", "cap_typ", ".temp 125", ".param vdd=3.465", "Vcell vcc vcc_cell 0"):
        assert line in deck
    # no table, chain, sweep or constraint search
    assert "meas tran m_" not in deck and "source" not in deck and "repeat" not in deck
    assert deck.count("\nop\n") == (0 if name == "cml_dff" else len(cell.states()))
    assert deck.count("\ntran ") == (1 if name == "cml_dff" else 0)


def test_the_logic_supply_deck_has_the_dc_states_of_the_table_deck():
    cell = with_ports("ecl_nor4")
    corner = session.corners()["tt"] | {"name": "tt"}
    dc = char.dc_control(cell, corner)
    control = char.table_deck(cell, corner, []).split(".control\n")[1].splitlines()
    assert control[1:1 + len(dc)] == dc
    assert char.supply_points()[0]["temp"] == -40 and "\n.temp -40\n" in char.supply_deck(cell, char.supply_points()[0], [])


# one point by hand

def test_the_cml_buf_current_is_two_unit_tails_of_the_device_study_at_the_same_point():
    """Hand calculation, not a second simulation: cml_buf has no followers, so its VCC current is
    its two unit tails less their base currents. The unit tail at HBT typ, rppd bcs, 3.465 V and
    125 C is taken from the device study's table in doc/levels.rst (Unit tail at the resistor
    corners). At tt the same comparison gives 2.010 against 2 x 1.041 mA, 3.5 % under."""
    text = (ROOT / "doc" / "levels.rst").read_text()
    match = re.search(r"^3\.465 V, 125 °C\s+typ\s+bcs\s+([0-9.]+)\s", text, re.MULTILINE)
    assert match, "doc/levels.rst has no unit tail at 3.465 V, 125 C, typ, bcs"
    by_hand = 2 * float(match.group(1))
    row = datasheet.check_supply(ROOT / "doc" / "supply_bcs.csv", ["cml_buf"])["cml_buf"]
    assert row["temp"] == 125
    assert abs(row["supply_ma"] / by_hand - 1) < 0.06, (row["supply_ma"], by_hand)
