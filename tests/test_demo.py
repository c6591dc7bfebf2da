import subprocess
import sys

import pytest
from conftest import CASES, ROOT

from apexcml import Error, demo

LOG = (CASES / "demo" / "chain.txt").read_text()


def with_figure(name, value, text=LOG):
    lines = [f"demo.{name} = {value}" if line.startswith(f"demo.{name} = ") else line for line in text.splitlines()]
    return "\n".join(lines) + "\n"


def judged(text):
    demo.judge(demo.read(text), *demo.swing_limits())


def test_the_recorded_run_passes():
    figures = demo.read(LOG)
    assert figures["delay_rise_ps"] == pytest.approx(4.69642)
    assert figures["swing_mv"] == pytest.approx(374.295)
    judged(LOG)


def test_swing_limits_come_from_the_locked_row():
    assert demo.swing_limits() == (324, 396)


# garbled and missing input

@pytest.mark.parametrize("word", ["", "nan", "inf", "abc", "4.1ps", "$&delay_rise_ps"])
def test_a_figure_that_is_not_a_number_fails(word):
    with pytest.raises(Error, match="delay_rise_ps"):
        demo.read(with_figure("delay_rise_ps", word))


def test_a_missing_figure_fails():
    text = "\n".join(line for line in LOG.splitlines() if not line.startswith("demo.trans_fall_ps"))
    with pytest.raises(Error, match="no demo.trans_fall_ps"):
        demo.read(text)


def test_a_figure_printed_twice_fails():
    with pytest.raises(Error, match="twice"):
        demo.read(LOG + "demo.swing_mv = 370\n")


@pytest.mark.parametrize(
    "line",
    ["Error: measure  rise_s  trig : out of interval", " meas tran rise_s trig d1 val=0 rise=7 failed!", "Error: RHS \"s + r\" invalid"],
)
def test_an_ngspice_error_fails_even_with_every_figure_present(line):
    with pytest.raises(Error, match="ngspice reported an error"):
        demo.read(LOG + line + "\n")


def test_an_empty_log_fails():
    with pytest.raises(Error, match="no demo.vcs_v"):
        demo.read("")


def test_small_exponent_forms_are_read():
    figures = demo.read(with_figure("supply_ma", "6.93E+00"))
    assert figures["supply_ma"] == pytest.approx(6.93)


# limits

@pytest.mark.parametrize("name", ["delay_rise_ps", "delay_fall_ps", "trans_rise_ps", "trans_fall_ps"])
@pytest.mark.parametrize("value", ["0", "-4.6", "-195"])
def test_an_edge_that_is_not_positive_fails(name, value):
    with pytest.raises(Error, match=f"{name} = .* is not positive"):
        judged(with_figure(name, value))


def test_a_delay_that_lands_on_the_next_edge_fails():
    text = with_figure("delay_rise_ps", "95.3", with_figure("trans_rise_ps", "190"))
    with pytest.raises(Error, match="quarter period"):
        judged(text)


@pytest.mark.parametrize(
    "rise, fall, passes",
    [
        ("4.6", "5.05", True),
        ("4.6", "5.07", False),
        ("5.05", "4.6", True),
        ("5.07", "4.6", False),
    ],
)
def test_rise_and_fall_must_agree_within_ten_percent_in_either_order(rise, fall, passes):
    text = with_figure("delay_rise_ps", rise, with_figure("delay_fall_ps", fall))
    if passes:
        judged(text)
    else:
        with pytest.raises(Error, match="differ by"):
            judged(text)


@pytest.mark.parametrize("swing, passes", [("323.9", False), ("324.1", True), ("395.9", True), ("396.1", False)])
def test_swing_just_inside_and_just_outside_the_row(swing, passes):
    text = with_figure("swing_mv", swing)
    if passes:
        judged(text)
    else:
        with pytest.raises(Error, match="outside the swing row"):
            judged(text)


@pytest.mark.parametrize("transition, passes", [("13.3", True), ("13.5", False), ("5.6", True), ("5.45", False)])
def test_delay_against_its_own_edge(transition, passes):
    text = with_figure("trans_rise_ps", transition)
    if passes:
        judged(text)
    else:
        with pytest.raises(Error, match="single-pole edge"):
            judged(text)


def test_a_limits_file_without_the_row_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "swing_cml_and2"\nmin = 324\nmax = 396\n')
    with pytest.raises(Error, match="no row swing_cml_buf"):
        demo.swing_limits(limits)
    limits.write_text("[[spec]\n")
    with pytest.raises(Error, match="cannot read"):
        demo.swing_limits(limits)
    with pytest.raises(Error, match="cannot read"):
        demo.swing_limits(tmp_path / "missing.toml")


# command line

def run(*args):
    return subprocess.run([sys.executable, "-m", "apexcml.demo", *args], cwd=ROOT, capture_output=True, text=True)


def test_command_prints_the_figures():
    result = run(str(CASES / "demo" / "chain.txt"))
    assert result.returncode == 0, result.stderr
    assert "demo.delay_fall_ps = 4.55885" in result.stdout.splitlines()


def test_command_refuses_a_missing_log_on_one_line(tmp_path):
    result = run(str(tmp_path / "demo.log"))
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert result.stderr.startswith("demo: cannot read")


def test_command_refuses_a_bad_figure(tmp_path):
    log = tmp_path / "demo.log"
    log.write_text(with_figure("delay_fall_ps", "-195.2"))
    result = run(str(log))
    assert result.returncode == 1
    assert result.stderr == "demo: demo.delay_fall_ps = -195.2 is not positive\n"


def test_command_reads_ngspice_notes_apart_from_the_figures(tmp_path):
    notes = tmp_path / "demo.notes"
    notes.write_text("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n")
    result = run(str(CASES / "demo" / "chain.txt"), str(notes))
    assert result.returncode == 0, result.stderr
    assert "demo.delay_fall_ps = 4.55885" in result.stdout.splitlines()


def test_command_refuses_an_error_among_the_notes(tmp_path):
    notes = tmp_path / "demo.notes"
    notes.write_text("Note: Starting dynamic gmin stepping\nError: measure  delay_rise  trig : out of interval\n")
    result = run(str(CASES / "demo" / "chain.txt"), str(notes))
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("demo: ngspice reported an error on line 2 of ")


def test_command_refuses_a_missing_notes_file(tmp_path):
    result = run(str(CASES / "demo" / "chain.txt"), str(tmp_path / "demo.notes"))
    assert result.returncode == 1
    assert result.stderr.startswith("demo: cannot read")
