import pytest
from conftest import CASES, ROOT

from apexcml import Error, datasheet

SHEET = (CASES / "char" / "datasheet.csv").read_text()
CELLS = ["cml_buf"]
CORNERS = ["tt", "ss"]


def edited(cell, corner, **values):
    lines = []
    for line in SHEET.splitlines():
        words = line.split(",")
        if words[:2] == [cell, corner]:
            row = dict(zip(datasheet.COLUMNS, words))
            row.update({key: str(value) for key, value in values.items()})
            line = ",".join(row[name] for name in datasheet.COLUMNS)
        lines.append(line)
    return "\n".join(lines) + "\n"


def test_the_recorded_sheet_passes():
    rows = datasheet.read(SHEET, CELLS, CORNERS)
    assert rows[("cml_buf", "tt")]["swing_min_mv"] == 370.2


def test_the_committed_sheet_passes():
    from apexcml import char

    datasheet.check(ROOT / "doc" / "datasheet.csv", sorted(char.characterised()), CORNERS)


@pytest.mark.parametrize("low, high", [("swing_min_mv", "swing_max_mv"), ("tail_min_ma", "tail_max_ma")])
def test_equal_minimum_and_maximum_pass_and_a_minimum_just_above_fails(low, high):
    datasheet.read(edited("cml_buf", "tt", **{low: 2.0, high: 2.0}), CELLS, CORNERS)
    with pytest.raises(Error, match=f"{low} 2.001 above {high} 2"):
        datasheet.read(edited("cml_buf", "tt", **{low: 2.001, high: 2.0}), CELLS, CORNERS)


@pytest.mark.parametrize("corner", CORNERS)
def test_swapped_rows_fail_at_either_corner(corner):
    with pytest.raises(Error, match=f"cml_buf at {corner} has swing_min_mv"):
        datasheet.read(edited("cml_buf", corner, swing_min_mv=380, swing_max_mv=350), CELLS, CORNERS)


@pytest.mark.parametrize("corner", CORNERS)
def test_a_missing_row_fails(corner):
    text = "\n".join(line for line in SHEET.splitlines() if not line.startswith(f"cml_buf,{corner},"))
    with pytest.raises(Error, match=f"no row for cml_buf at {corner}"):
        datasheet.read(text, CELLS, CORNERS)


def test_a_missing_cell_fails():
    with pytest.raises(Error, match="no row for cml_and2 at tt"):
        datasheet.read(SHEET, ["cml_and2", "cml_buf"], CORNERS)


@pytest.mark.parametrize("value", ["", "abc", "nan", "1.2.3"])
def test_a_garbled_number_fails(value):
    with pytest.raises(Error, match="delay_ps is not a number"):
        datasheet.read(edited("cml_buf", "ss", delay_ps=value), CELLS, CORNERS)


def test_a_short_row_fails():
    text = SHEET.replace("cml_buf,ss,", "cml_buf,ss,1,", 1).rsplit(",", 2)[0] + "\n"
    with pytest.raises(Error, match="fields"):
        datasheet.read(text, CELLS, CORNERS)


def test_other_columns_fail():
    text = SHEET.replace("toggle_ghz", "toggle_mhz")
    with pytest.raises(Error, match="columns"):
        datasheet.read(text, CELLS, CORNERS)


def test_a_repeated_row_fails():
    row = next(line for line in SHEET.splitlines() if line.startswith("cml_buf,tt,"))
    with pytest.raises(Error, match="repeats"):
        datasheet.read(SHEET + row + "\n", CELLS, CORNERS)


def test_an_empty_or_missing_sheet_fails(tmp_path):
    with pytest.raises(Error, match="no rows"):
        datasheet.read(datasheet.HEADER + "\n", CELLS, CORNERS)
    with pytest.raises(Error, match="cannot read"):
        datasheet.check(tmp_path / "none.csv", CELLS, CORNERS)


def test_rows_are_written_in_the_order_read_back():
    import json

    results = [json.loads((CASES / "char" / f"cml_buf_{corner}.json").read_text()) for corner in CORNERS]
    assert datasheet.write(results) == SHEET
