import csv
import math
import statistics

import pytest
from conftest import CASES

from apexcml import Error, spread

VALUES = CASES / "spread" / "values.csv"


def load():
    with open(VALUES, newline="") as stream:
        return list(csv.reader(stream))


def write(folder, lines):
    path = folder / "values.csv"
    with open(path, "w", newline="") as stream:
        csv.writer(stream).writerows(lines)
    return path


def twins(row):
    """The sampled rows that read the same figure as this one, which share its runs."""
    figure = next(entry["figure"] for entry in spread.config_rows(spread.CONFIG) if entry["name"] == row)
    return {entry["name"] for entry in spread.config_rows(spread.CONFIG) if entry.get("samples") and entry["figure"] == figure}


def with_value(lines, row, sample, value):
    """The case with the first value of one sample set, on the row and its twins."""
    names, done, changed = twins(row), set(), []
    for fields in lines:
        if fields[0] in names and fields[1].endswith(f" sample {sample}") and fields[0] not in done:
            fields = [fields[0], fields[1], repr(value), *fields[3:]]
            done.add(fields[0])
        changed.append(fields)
    assert done == names
    return changed


def misses(lines):
    return [line.strip() for line in lines[lines.index(next(line for line in lines if line.startswith("Samples outside"))) + 1:]]


def bound_cases():
    for row in spread.config_rows(spread.CONFIG):
        if not row.get("samples"):
            continue
        for side in ("min", "max"):
            if side in row:
                yield row["name"], side, row[side]


# the table

def test_case_gives_every_figure_and_no_miss(tmp_path):
    lines = spread.table(VALUES)
    for bench, figures in spread.FIGURES.items():
        for figure in figures:
            assert any(line.split()[:2] == [bench, figure] for line in lines), (bench, figure)
    assert lines[-1] == "Every sample holds its row."


@pytest.mark.parametrize("row, side, bound", list(bound_cases()))
def test_bounds(tmp_path, row, side, bound):
    step = abs(bound) * 1e-5
    inward = step if side == "min" else -step
    inside = spread.table(write(tmp_path, with_value(load(), row, 7, bound + inward)))
    assert not any(line.startswith(f"  {row}:") for line in inside)
    past = spread.table(write(tmp_path, with_value(load(), row, 7, bound - inward)))
    assert any(line.startswith(f"{row}: sample 7, {bound - inward:g}") for line in misses(past)), past


def test_swing_over_rule_three_is_listed(tmp_path):
    lines = spread.table(write(tmp_path, with_value(load(), "swing_mismatch_cml_buf", 12, 400.2)))
    assert misses(lines) == [
        "swing_mismatch_cml_buf: sample 12, 400.2 mV (324 to 396)",
        "swing_rule3_mismatch_cml_buf: sample 12, 400.2 mV (at most 400)",
    ]


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_least_and_greatest(tmp_path, order):
    lines = load()
    first, last = (340.5, 390.5) if order == "rising" else (390.5, 340.5)
    lines = with_value(lines, "swing_mismatch_cml_dff", 1, first)
    lines = with_value(lines, "swing_mismatch_cml_dff", 30, last)
    row = next(line for line in spread.table(write(tmp_path, lines)) if line.startswith("dc_cml_dff    swing_mv"))
    assert row.split()[4:6] == ["340.5", "390.5"]


@pytest.mark.parametrize("numbers", [[2.0, 9.0, 4.0, 7.0], [7.0, 4.0, 9.0, 2.0]])
def test_spread_picks_least_and_greatest(numbers):
    least, greatest, mean, _ = spread.spread(numbers)
    assert (least, greatest, mean) == (2.0, 9.0, 5.5)


def test_sigma_is_the_sample_deviation():
    # 1, 2, 3, 4: mean 2.5, squares 2.25 + 0.25 + 0.25 + 2.25 = 5 over n - 1 = 3
    sigma = spread.spread([1.0, 2.0, 3.0, 4.0])[3]
    assert sigma == pytest.approx(math.sqrt(5 / 3), rel=1e-12)
    assert sigma != pytest.approx(math.sqrt(5 / 4), rel=1e-3)


def test_sigma_matches_signoff():
    # the swings of three samples of dc_cml_buf at tt, of which signoff sim printed
    # "swing_mv=355.83..376.03(sigma 7.31)"
    swings = [361.076, 365.936, 358.108, 355.826, 366.884, 376.032]
    least, greatest, _, sigma = spread.spread(swings)
    assert (f"{least:.5g}", f"{greatest:.5g}", f"{sigma:.3g}") == ("355.83", "376.03", "7.31")
    assert sigma == statistics.stdev(swings)


# what must fail

def test_missing_file(tmp_path):
    with pytest.raises(Error, match="no values file"):
        spread.table(tmp_path / "values.csv")


def test_missing_build_folder(tmp_path):
    with pytest.raises(Error, match="no build folder"):
        spread.values_file(tmp_path / "build")


@pytest.mark.parametrize("row", ["tail_mismatch_cml_and2", "unit_tail_mismatch"])
def test_missing_figure_or_bench(tmp_path, row):
    lines = [fields for fields in load() if fields[0] != row]
    with pytest.raises(Error, match=f"no sample of {row}"):
        spread.table(write(tmp_path, lines))


def test_row_missing_from_configuration(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[spec]]\nname = "swing_cml_buf"\nfigure = "dc_cml_buf.swing_mv"\nmin = 324\nmax = 396\n')
    with pytest.raises(Error, match="no row .* draws samples of dc_cml_buf.swing_mv"):
        spread.table(VALUES, config)


@pytest.mark.parametrize("sample", [30, 1])
def test_wrong_sample_count(tmp_path, sample):
    names = twins("margin_mismatch_cml_buf")
    lines = [fields for fields in load() if not (fields[0] in names and fields[1] == f"tt sample {sample}")]
    with pytest.raises(Error, match="has 29 samples"):
        spread.table(write(tmp_path, lines))


def test_extra_sample_fails(tmp_path):
    lines = load()
    lines.append(["unit_tail_mismatch", "tt op_only=1.0 sample 31", "1.01", "mA", "layout"])
    with pytest.raises(Error, match="has 31 samples"):
        spread.table(write(tmp_path, lines))


@pytest.mark.parametrize("fields, message", [
    (["margin_mismatch_cml_buf", "tt sample 3", "2.7", "layout"], "garbled"),
    (["margin_mismatch_cml_buf", "tt sample 3", "2.7x", "", "layout"], "not a number"),
    (["margin_mismatch_cml_buf", "tt sample 3", "nan", "", "layout"], "not a number"),
    (["margin_mismatch_cml_buf", "tt sample three", "2.7", "", "layout"], "names no sample"),
    (["", "tt sample 3", "2.7", "", "layout"], "garbled"),
])
def test_garbled_line(tmp_path, fields, message):
    lines = load()
    lines.insert(40, fields)
    with pytest.raises(Error, match=message):
        spread.table(write(tmp_path, lines))


def test_wrong_header(tmp_path):
    lines = load()
    lines[0] = ["row", "where", "value"]
    with pytest.raises(Error, match="header"):
        spread.table(write(tmp_path, lines))


def test_twin_rows_that_differ(tmp_path):
    lines = load()
    index = next(number for number, fields in enumerate(lines) if fields[0] == "swing_rule3_mismatch_cml_buf")
    lines[index] = [*lines[index][:2], "371.5", *lines[index][3:]]
    with pytest.raises(Error, match="hold different samples"):
        spread.table(write(tmp_path, lines))


# the command

def test_command(tmp_path, capsys):
    folder = tmp_path / spread.VALUES.parent
    folder.mkdir(parents=True)
    write(folder, load())
    assert spread.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert out.startswith("Mismatch spread at tt, 30 samples")


def test_command_fails_in_one_line(tmp_path, capsys):
    assert spread.main([str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert error.startswith("spread: no values file") and error.count("\n") == 1


# the sampled rows against the locked specification

def test_sampled_rows_keep_the_locked_bounds():
    rows = spread.config_rows(spread.CONFIG)
    locked = {row["figure"]: row for row in rows if not row.get("samples") and not row.get("at") and not row.get("stretch")}
    sampled = [row for row in rows if row.get("samples")]
    assert {row["figure"].split(".")[0] for row in sampled} == set(spread.FIGURES)
    for row in sampled:
        assert row["samples"] == spread.SAMPLES, row["name"]
        if "rule3" in row["name"]:
            assert (row.get("min"), row["max"]) == (None, 400), row["name"]
        else:
            plain = locked[row["figure"]]
            assert (row.get("min"), row.get("max")) == (plain.get("min"), plain.get("max")), row["name"]
