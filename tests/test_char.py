import json
import os
import tomllib

import pytest
from conftest import CASES, ROOT, check_unequal_states, make_tool, unequal_states, with_line, without

from apexcml import Error, char, datasheet, liberty, session

CELL = char.LOGIC["cml_buf"]
FIGURES = (CASES / "char" / "figures_tt.txt").read_text()
TT = json.loads((CASES / "char" / "cml_buf_tt.json").read_text())
CORNER = {"name": "tt", "vdd": 3.3, "temp": 27}


# reading the session

def test_the_recorded_session_gives_the_recorded_results():
    data = char.results(CELL, CORNER, char.read_figures(FIGURES))
    for key in ("swing_min_mv", "swing_max_mv", "tail_min_ma", "tail_max_ma", "toggle_ghz", "delay_ps", "full_switch_mv"):
        assert data[key] == TT[key]
    assert data["tables"] == TT["tables"]


@pytest.mark.parametrize("word", ["", "nan", "-inf", "abc", "$&delay_ps"])
def test_a_figure_that_is_not_a_number_fails(word):
    with pytest.raises(Error, match="fo1.rise_ps"):
        char.read_figures(with_line("fo1.rise_ps", word, FIGURES))


@pytest.mark.parametrize("line", ["Error: measure  m_a_y_rise_d  trig : out of interval", " meas tran top max output failed!"])
def test_an_ngspice_error_fails(line):
    with pytest.raises(Error, match="ngspice reported an error"):
        char.read_figures(FIGURES + line + "\n")


# ngspice's two streams

# A stand-in ngspice that prints the recorded session on standard output and, in the middle of
# each figure line, a note on standard error, as the real one does while it steps gmin.
SPLITTING_NGSPICE = """
import sys
text = open(sys.argv[-1].replace("char.sp", "figures.txt")).read()
for line in text.splitlines():
    middle = len(line) // 2
    sys.stdout.write(line[:middle])
    sys.stderr.write("Note: Starting dynamic gmin stepping\\n")
    sys.stderr.flush()
    sys.stdout.write(line[middle:] + "\\n")
"""


def fake_ngspice(tmp_path, monkeypatch, body=SPLITTING_NGSPICE):
    make_tool(tmp_path / "bin", "ngspice", body)
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}:{os.environ['PATH']}")


def test_notes_on_standard_error_leave_the_figures_whole(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch)
    text = session.ngspice(tmp_path / "run", {"char.sp": "* deck\n", "figures.txt": FIGURES}, "char.sp")
    assert char.read_figures(text) == char.read_figures(FIGURES)
    assert "gmin" in (tmp_path / "run" / "char.notes").read_text()


def test_a_figure_line_split_by_a_note_fails():
    spliced = FIGURES.replace("char.dc.0.tail_ma = ", "char.dcNote: Starting dynamic gmin stepping\n.0.tail_ma = ", 1)
    assert spliced != FIGURES
    with pytest.raises(Error, match="line [0-9]+ is not a figure: char.dcNote"):
        char.read_figures(spliced)


ERROR_NGSPICE = """
import sys
sys.stdout.write(open(sys.argv[-1].replace("char.sp", "figures.txt")).read())
sys.stderr.write("Note: no compatibility mode selected!\\nError: measure  m_a_y_d  trig : out of interval\\n")
"""

FAILING_NGSPICE = """
import sys
sys.stdout.write(open(sys.argv[-1].replace("char.sp", "figures.txt")).read())
sys.exit(1)
"""


def test_an_error_among_the_notes_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, ERROR_NGSPICE)
    with pytest.raises(Error, match="error on line 2 of .*char.notes: Error: measure"):
        session.ngspice(tmp_path / "run", {"char.sp": "* deck\n", "figures.txt": FIGURES}, "char.sp")


def test_a_failing_ngspice_fails_whatever_it_printed(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, FAILING_NGSPICE)
    with pytest.raises(Error, match="exited with status 1"):
        session.ngspice(tmp_path / "run", {"char.sp": "* deck\n", "figures.txt": FIGURES}, "char.sp")


def test_a_session_cut_short_fails():
    with pytest.raises(Error, match="ended before"):
        char.read_figures(without("done", FIGURES))


def test_a_figure_printed_twice_fails():
    with pytest.raises(Error, match="twice"):
        char.read_figures(FIGURES + "char.full_switch_mv = 135\n")


@pytest.mark.parametrize("name", ["delay.A.Y.rise.8.20.0", "transition.A_N.Y_N.fall.32.140.0", "dc.0.tail_ma", "capacitance.A_N.fall", "fo1.fall_ps"])
def test_a_missing_figure_fails(name):
    with pytest.raises(Error, match=f"no char.{name}"):
        char.results(CELL, CORNER, char.read_figures(without(name, FIGURES)))


def test_a_skipped_toggle_point_fails():
    with pytest.raises(Error, match="skipped"):
        char.results(CELL, CORNER, char.read_figures(without("toggle.20", FIGURES)))


def test_a_table_entry_that_is_not_positive_fails():
    with pytest.raises(Error, match="not positive"):
        char.results(CELL, CORNER, char.read_figures(with_line("delay.A.Y.fall.16.20.0", "-0.2", FIGURES)))


@pytest.mark.parametrize("order", [("1", "0"), ("0", "1")])
def test_least_and_greatest_of_unequal_states_in_both_orders(order):
    text = unequal_states(FIGURES, *order, supply=("1.5", "2.5"))
    check_unequal_states(char.results(CELL, CORNER, char.read_figures(text)), ("1.5", "2.5"))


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
    assert entry["levels"]["A"] == [f"vdd - {session.SWING}", "vdd"]
    assert entry["bias"]["VBB"] == f"vdd - {session.VBB_BELOW_VDD}"


def test_corners_come_from_the_locked_limits():
    table = session.corners()
    assert table["tt"]["hbt"] == "typ" and table["ss"]["hbt"] == "wcs"
    assert table["ss"]["vdd"] == 3.135


def test_corners_file_without_ss_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nhbt = "typ"\nres = "typ"\ncap = "typ"\nvdd = 3.3\ntemp = 27\n')
    with pytest.raises(Error, match="no corner ss"):
        session.corners(limits)
    limits.write_text("[[corner]\n")
    with pytest.raises(Error, match="cannot read"):
        session.corners(limits)


# Liberty and Verilog

def test_liberty_tables_read_back_equal_the_results():
    text = liberty.library("tt", [TT])
    for related, output, _, _ in CELL.arcs():
        for group, key in (("cell_rise", "delay_rise"), ("fall_transition", "transition_fall")):
            for i, slew in enumerate(session.SLEWS_PS):
                for j, load in enumerate(session.LOADS_FF):
                    value = liberty.arc_value(text, "cml_buf", output, related, group, (slew, load))
                    assert value == pytest.approx(TT["tables"][f"{related}>{output}"][key][i][j])


def test_liberty_refuses_a_result_of_another_corner():
    other = dict(TT, corner="ss")
    with pytest.raises(Error, match="another corner"):
        liberty.library("tt", [TT, other])


def test_verilog_delays_come_from_the_table_point():
    text = liberty.library("tt", [TT])
    model = liberty.verilog(text, "cml_buf", "lib/apexcml_tt.lib")
    i, j = session.SLEWS_PS.index(session.VERILOG_POINT[0]), session.LOADS_FF.index(session.VERILOG_POINT[1])
    arc = TT["tables"]["A>Y"]
    assert f"(A => Y) = ({arc['delay_rise'][i][j]:.2f}, {arc['delay_fall'][i][j]:.2f});" in model
    assert "generated by python3 -m apexcml verilog" in model.splitlines()[0]


def test_verilog_refuses_a_liberty_without_the_arc():
    text = liberty.library("tt", [TT]).replace('related_pin : "A_N";', 'related_pin : "B";')
    with pytest.raises(Error, match="no arc from A_N to Y_N"):
        liberty.verilog(text, "cml_buf", "lib/apexcml_tt.lib")


def test_committed_verilog_is_generated_from_the_committed_liberty():
    text = (ROOT / "lib" / "apexcml_tt.lib").read_text()
    for cell in char.characterised():
        assert (ROOT / "cells" / cell / f"{cell}.v").read_text() == liberty.verilog(text, cell, "lib/apexcml_tt.lib")


def test_area_comes_from_the_lef_size(tmp_path):
    assert char.area_of(ROOT / "lef" / "cml_buf.lef") == pytest.approx(18.24 * 48.30)
    lef = tmp_path / "x.lef"
    lef.write_text("MACRO x\nEND x\n")
    with pytest.raises(Error, match="no SIZE"):
        char.area_of(lef)


# cells described by their inputs and functions

AND2 = char.Logic("and2", [("A", "A_N"), ("B", "B_N")], {"Y": "A&B", "Y_N": "A_N|B_N"}, 1)
NOR2 = char.Logic("nor2", [("A",), ("B",)], {"Y": "!(A|B)", "Y_N": "A|B"}, 1)
MUX2 = char.Logic("mux2", [("A", "A_N"), ("B", "B_N"), ("S", "S_N")], {"Y": "(S&B)|(S_N&A)", "Y_N": "(S&B_N)|(S_N&A_N)"}, 1)


def test_a_pair_moves_both_pins_and_a_single_pin_alone():
    assert AND2.values((1, 0)) == {"A": 1, "A_N": 0, "B": 0, "B_N": 1}
    assert NOR2.values((0, 1)) == {"A": 0, "B": 1}
    assert len(AND2.states()) == 4 and len(MUX2.states()) == 8


def test_side_states_are_the_non_controlling_values():
    assert AND2.sides(0) == [(0, 1)]
    assert AND2.sides(1) == [(1, 0)]
    assert NOR2.sides(1) == [(0, 0)]
    assert MUX2.sides(0) == [(0, 0, 0), (0, 1, 0)]


def test_senses_follow_the_function():
    arcs = {(pin, output): sense for pin, output, sense, _ in NOR2.arcs()}
    assert arcs[("A", "Y")] == "negative_unate"
    assert arcs[("B", "Y_N")] == "positive_unate"
    arcs = {(pin, output): sense for pin, output, sense, _ in AND2.arcs()}
    assert arcs == {("A", "Y"): "positive_unate", ("B", "Y"): "positive_unate",
                    ("A_N", "Y_N"): "positive_unate", ("B_N", "Y_N"): "positive_unate"}


def test_a_select_that_is_not_unate_is_refused():
    with pytest.raises(Error, match="not unate in S"):
        MUX2.arcs()


@pytest.mark.parametrize("function", ["A+B", "A&&C", "import os"])
def test_a_function_that_cannot_be_read_fails(function):
    cell = char.Logic("odd", [("A",), ("B",)], {"Y": function, "Y_N": "A"}, 1)
    with pytest.raises(Error, match="cannot evaluate"):
        cell.output("Y", (1, 1))


def test_the_slowest_side_state_sets_each_entry():
    cell = char.Logic("x", [("A", "A_N"), ("B", "B_N")], {"Y": "A|B", "Y_N": "A_N&B_N"}, 1)
    keys = char.table_keys(cell)
    assert keys[("A", "Y", "rise", 8, 20)] == ["A.Y.rise.8.20.0"]
    assert len(char.table_keys(char.Logic("m", [("A",), ("B",), ("C",)], {"Y": "A|(B&C)", "Y_N": "!(A|(B&C))"}, 1))[("A", "Y", "rise", 8, 20)]) == 3


OR_AND = char.Logic("or_and", [("A",), ("B",), ("C",)], {"Y": "A|(B&C)", "Y_N": "!(A|(B&C))"}, 1)


def synthetic(cell):
    figures = {name: 1.0 for name in char.expected_names(cell)}
    figures["full_switch_mv"] = 100.0
    for ghz, amplitude in ((5, 380.0), (10, 120.0)):
        figures[f"toggle.{ghz}"] = amplitude
    return figures


@pytest.mark.parametrize("slow", [0, 1, 2])
def test_results_keep_the_slowest_side_state_whichever_it_is(slow):
    figures = synthetic(OR_AND)
    for side in range(3):
        figures[f"delay.A.Y.rise.8.20.{side}"] = 5.0 + (2.5 if side == slow else 0.1 * side)
        figures[f"transition.A.Y.rise.8.20.{side}"] = 10.0 + side
    data = char.results(OR_AND, CORNER, figures)
    i, j = session.SLEWS_PS.index(8), session.LOADS_FF.index(20)
    assert data["tables"]["A>Y"]["delay_rise"][i][j] == 7.5
    assert data["tables"]["A>Y"]["transition_rise"][i][j] == 10.0 + slow


# order of the sessions in the pool

def test_sessions_run_longest_first_in_either_order():
    table = session.corners()
    tt, ss = table["tt"] | {"name": "tt"}, table["ss"] | {"name": "ss"}
    bcs = char.SUPPLY_POINT | {"temp": 125}
    flop = char.characterised()["cml_dff"]
    buffer, nor = char.LOGIC["cml_buf"], char.LOGIC["ecl_nor4"]
    assert char.transients(nor) > char.transients(buffer)
    expected = [(flop, ss), (flop, tt), (nor, ss), (buffer, ss), (nor, tt), (buffer, tt), (buffer, bcs)]
    for sessions in (expected, expected[::-1]):
        assert sorted(sessions, key=char.session_order) == expected
