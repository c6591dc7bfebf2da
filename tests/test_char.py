import json
import tomllib

import pytest
from conftest import CASES, ROOT

from apexcml import Error, char, datasheet, liberty

CELL = char.LOGIC["cml_buf"]
FIGURES = (CASES / "char" / "figures_tt.txt").read_text()
TT = json.loads((CASES / "char" / "cml_buf_tt.json").read_text())
CORNER = {"name": "tt", "vdd": 3.3, "temp": 27}


def with_line(name, value, text=FIGURES):
    lines = [f"char.{name} = {value}" if line.startswith(f"char.{name} = ") else line for line in text.splitlines()]
    return "\n".join(lines) + "\n"


def without(name, text=FIGURES):
    return "\n".join(line for line in text.splitlines() if not line.startswith(f"char.{name} = ")) + "\n"


# reading the session

def test_the_recorded_session_gives_the_recorded_results():
    data = char.results(CELL, CORNER, char.read_figures(FIGURES))
    for key in ("swing_min_mv", "swing_max_mv", "tail_min_ma", "tail_max_ma", "toggle_ghz", "delay_ps", "full_switch_mv"):
        assert data[key] == TT[key]
    assert data["tables"] == TT["tables"]


@pytest.mark.parametrize("word", ["", "nan", "-inf", "abc", "$&delay_ps"])
def test_a_figure_that_is_not_a_number_fails(word):
    with pytest.raises(Error, match="fo1.rise_ps"):
        char.read_figures(with_line("fo1.rise_ps", word))


@pytest.mark.parametrize("line", ["Error: measure  m_a_y_rise_d  trig : out of interval", " meas tran top max output failed!"])
def test_an_ngspice_error_fails(line):
    with pytest.raises(Error, match="ngspice reported an error"):
        char.read_figures(FIGURES + line + "\n")


def test_a_session_cut_short_fails():
    with pytest.raises(Error, match="ended before"):
        char.read_figures(without("done"))


def test_a_figure_printed_twice_fails():
    with pytest.raises(Error, match="twice"):
        char.read_figures(FIGURES + "char.full_switch_mv = 135\n")


@pytest.mark.parametrize("name", ["delay.A.Y.rise.8.20", "transition.A_N.Y_N.fall.32.40", "dc.low.tail_ma", "capacitance.A_N.fall", "fo1.fall_ps"])
def test_a_missing_figure_fails(name):
    with pytest.raises(Error, match=f"no char.{name}"):
        char.results(CELL, CORNER, char.read_figures(without(name)))


def test_a_skipped_toggle_point_fails():
    with pytest.raises(Error, match="skipped"):
        char.results(CELL, CORNER, char.read_figures(without("toggle.20")))


def test_a_table_entry_that_is_not_positive_fails():
    with pytest.raises(Error, match="not positive"):
        char.results(CELL, CORNER, char.read_figures(with_line("delay.A.Y.fall.16.10", "-0.2")))


@pytest.mark.parametrize("order", [("high", "low"), ("low", "high")])
def test_least_and_greatest_of_unequal_states_in_both_orders(order):
    small, large = order
    text = with_line(f"dc.{small}.swing_mv", "340.5", with_line(f"dc.{large}.swing_mv", "380.25"))
    text = with_line(f"dc.{small}.tail_ma", "1.9", with_line(f"dc.{large}.tail_ma", "2.1", text))
    text = with_line(f"dc.{small}.supply_ma", "1.5", with_line(f"dc.{large}.supply_ma", "2.5", text))
    data = char.results(CELL, CORNER, char.read_figures(text))
    assert (data["swing_min_mv"], data["swing_max_mv"]) == (340.5, 380.25)
    assert (data["tail_min_ma"], data["tail_max_ma"]) == (1.9, 2.1)
    assert data["supply_ma"] == 2.5


# toggle rate

def test_toggle_rate_is_the_crossing_between_the_last_pass_and_the_first_miss():
    assert char.toggle_rate({5: 380, 10: 300, 15: 200}, 250) == pytest.approx(12.5)


def test_toggle_rate_just_at_and_just_past_the_threshold():
    assert char.toggle_rate({5: 380, 10: 250, 15: 200}, 250) == pytest.approx(10)
    assert char.toggle_rate({5: 380, 10: 249.9, 15: 200}, 250) == pytest.approx(5 + 130 / 130.1 * 5)


def test_toggle_rate_reads_points_in_frequency_order():
    assert char.toggle_rate({15: 200, 5: 380, 10: 300}, 250) == pytest.approx(12.5)


@pytest.mark.parametrize("points, words", [({}, "empty"), ({5: 240, 10: 200}, "already at 5"), ({5: 380, 10: 300}, "end of the sweep")])
def test_toggle_rate_needs_a_pass_and_a_miss(points, words):
    with pytest.raises(Error, match=words):
        char.toggle_rate(points, 250)


# constants against the sign-off configuration

def test_levels_agree_with_the_signoff_entry():
    config = tomllib.loads((ROOT / "signoff" / "apexcml.toml").read_text())
    entry = next(cell for cell in config["cell"] if cell["name"] == "cml_buf")
    assert entry["levels"]["A"] == [f"vdd - {char.SWING}", "vdd"]
    assert entry["bias"]["VBB"] == f"vdd - {char.VBB_BELOW_VDD}"


def test_corners_come_from_the_locked_limits():
    table = char.corners()
    assert table["tt"]["hbt"] == "typ" and table["ss"]["hbt"] == "wcs"
    assert table["ss"]["vdd"] == 3.135


def test_corners_file_without_ss_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nhbt = "typ"\nres = "typ"\ncap = "typ"\nvdd = 3.3\ntemp = 27\n')
    with pytest.raises(Error, match="no corner ss"):
        char.corners(limits)
    limits.write_text("[[corner]\n")
    with pytest.raises(Error, match="cannot read"):
        char.corners(limits)


# Liberty and Verilog

def test_liberty_tables_read_back_equal_the_results():
    text = liberty.library("tt", [TT])
    for related, output, _ in CELL.arcs:
        for group, key in (("cell_rise", "delay_rise"), ("fall_transition", "transition_fall")):
            for i, slew in enumerate(char.SLEWS_PS):
                for j, load in enumerate(char.LOADS_FF):
                    value = liberty.arc_value(text, "cml_buf", output, related, group, (slew, load))
                    assert value == pytest.approx(TT["tables"][f"{related}>{output}"][key][i][j])


def test_liberty_refuses_a_result_of_another_corner():
    other = dict(TT, corner="ss")
    with pytest.raises(Error, match="another corner"):
        liberty.library("tt", [TT, other])


def test_verilog_delays_come_from_the_table_point():
    text = liberty.library("tt", [TT])
    model = liberty.verilog(text, "cml_buf", "lib/apexcml_tt.lib")
    i, j = char.SLEWS_PS.index(char.VERILOG_POINT[0]), char.LOADS_FF.index(char.VERILOG_POINT[1])
    arc = TT["tables"]["A>Y"]
    assert f"(A => Y) = ({arc['delay_rise'][i][j]:.2f}, {arc['delay_fall'][i][j]:.2f});" in model
    assert "generated by python3 -m apexcml verilog" in model.splitlines()[0]


def test_verilog_refuses_a_liberty_without_the_arc():
    text = liberty.library("tt", [TT]).replace('related_pin : "A_N";', 'related_pin : "B";')
    with pytest.raises(Error, match="no arc from A_N to Y_N"):
        liberty.verilog(text, "cml_buf", "lib/apexcml_tt.lib")


def test_committed_verilog_is_generated_from_the_committed_liberty():
    text = (ROOT / "lib" / "apexcml_tt.lib").read_text()
    for cell in char.LOGIC:
        assert (ROOT / "cells" / cell / f"{cell}.v").read_text() == liberty.verilog(text, cell, "lib/apexcml_tt.lib")


def test_area_comes_from_the_lef_size(tmp_path):
    assert char.area_of(ROOT / "lef" / "cml_buf.lef") == pytest.approx(18.24 * 48.30)
    lef = tmp_path / "x.lef"
    lef.write_text("MACRO x\nEND x\n")
    with pytest.raises(Error, match="no SIZE"):
        char.area_of(lef)
