import os
import re
import shutil
from pathlib import Path

import pytest
from conftest import CASES, ROOT, files_under, make_tool, run_apexcml, unequal_states, with_line, without

from apexcml import Error, char, rail

KIT_LEF = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / rail.TECH_LEF
needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")

# stand-ins for signoff's files at a corner
STANDIN = CASES / "rail" / "cml_dff_standin.spice"
BIAS = CASES / "rail" / "bias_vcs_standin.spice"
HEADER = CASES / "rail" / "header_standin.spice"
HEADER_SS = CASES / "rail" / "header_standin_ss.spice"


def signoff_words(**changes):
    """The rail command on the stand-ins at tt, with options changed or, given None, left out."""
    options = {"--cell": "cml_dff", "--netlist": str(STANDIN), "--header": str(HEADER), "--supply-v": "3.3",
               "--celsius": "27", "--fixture": str(BIAS)} | {f"--{key.replace('_', '-')}": value for key, value in changes.items()}
    words = ["--cells", "20", "--layer", "TopMetal2"]
    for option, value in options.items():
        if value is not None:
            words += [option, value]
    return words


def row(cells, feed="one", group=rail.GROUP_CELLS, current_ma=1.0):
    # 1 ohm segments at 1 um width
    return rail.Row(cells, current_ma, 1.0, 1.0, feed, group)


def solved(cells, feed="one", current_ma=1.0):
    ladder = row(cells, feed, current_ma=current_ma)
    return rail.droops(ladder.currents(), ladder.resistances(1.0), feed)


# closed form against hand calculations, I = 1 mA, R = 1 ohm

def test_one_cell_one_feed():
    assert solved(1) == pytest.approx([1e-3], rel=1e-12)


def test_one_cell_two_feeds_halves_the_droop():
    assert solved(1, "both") == pytest.approx([0.5e-3], rel=1e-12)


def test_three_cells_one_feed():
    # segments carry 3, 2 and 1 mA: taps at 3, 5 and 6 mV, the far one I R N (N + 1) / 2
    assert solved(3) == pytest.approx([3e-3, 5e-3, 6e-3], rel=1e-12)


def test_three_cells_two_feeds():
    # four segments, 1.5 mA from each end: 1.5, 2 and 1.5 mV
    assert solved(3, "both") == pytest.approx([1.5e-3, 2e-3, 1.5e-3], rel=1e-12)


def test_far_end_of_twenty():
    assert max(solved(20)) == pytest.approx(20 * 21 / 2 * 1e-3, rel=1e-12)


def test_droop_scales_with_current():
    assert solved(3, current_ma=2.0) == pytest.approx([6e-3, 10e-3, 12e-3], rel=1e-12)


def test_segment_count_must_match_the_feed():
    with pytest.raises(Error, match="needs 3 segments"):
        rail.droops([1e-3] * 3, [1.0] * 4, "one")
    with pytest.raises(Error, match="needs 4 segments"):
        rail.droops([1e-3] * 3, [1.0] * 3, "both")


# bias groups

def test_bias_cells_sit_in_the_middle_of_each_group():
    assert [bias for bias, _ in rail.groups(40, 16)] == [7, 23, 35]
    assert [bias for bias, _ in rail.groups(20, 17)] == [8, 18]
    assert rail.groups(1, 17) == [(0, [])]


def test_forty_cell_row_of_the_second_review():
    # groups of 16 with the bias cell in cell 8: cell 1 sits 39 + 38 + ... + 33 = 252 I R away
    values = solved(40)
    assert rail.group_difference(values, 16) == pytest.approx(252e-3, rel=1e-12)


def test_group_difference_takes_the_greatest_in_either_order():
    # bias in the middle of three: the worst client is first in one row and last in the other
    assert rail.group_difference([0.0, 1.0, 3.0], 3) == pytest.approx(2.0)
    assert rail.group_difference([3.0, 1.0, 0.0], 3) == pytest.approx(2.0)
    assert rail.group_difference([0.0, 1.0, 1.5, 5.0, 5.1, 9.0], 3) == pytest.approx(3.9)
    assert rail.group_difference([9.0, 5.1, 5.0, 1.5, 1.0, 0.0], 3) == pytest.approx(3.9)


# feed current and sizing

def test_feed_current_takes_the_larger_end():
    # heavier cells near one end draw more from that end, in both orders
    resistances = [1.0] * 4
    left = rail.feed_current([3e-3, 1e-3, 1e-3], resistances, "both")
    right = rail.feed_current([1e-3, 1e-3, 3e-3], resistances, "both")
    assert left == pytest.approx(right)
    assert left > 2.5e-3
    assert rail.feed_current([1e-3] * 3, [1.0] * 3, "one") == pytest.approx(3e-3)


METAL = rail.Metal("TopMetal2", 1.0, 0.0, 1e9)


def test_width_meets_the_droop_and_one_step_less_misses_it():
    ladder = rail.Row(20, 1.0, 1.0, 1.0, "one", None)
    width, widths = rail.size(ladder, METAL, 0.033, 0.005)
    assert widths["droop"] == pytest.approx(0.21 / 0.033)
    met = max(rail.droops(ladder.currents(), ladder.resistances(width), "one"))
    missed = max(rail.droops(ladder.currents(), ladder.resistances(width - rail.WIDTH_STEP_UM), "one"))
    assert met <= 0.033 < missed


def test_width_meets_the_group_limit_and_one_step_less_misses_it():
    ladder = rail.Row(20, 1.0, 1.0, 1.0, "one", 17)
    width, widths = rail.size(ladder, METAL, 1.0, 0.005)
    assert widths["group"] > widths["droop"]
    at = lambda w: rail.group_difference(rail.droops(ladder.currents(), ladder.resistances(w), "one"), 17)
    assert at(width) <= 0.005 < at(width - rail.WIDTH_STEP_UM)


def test_sizing_takes_the_tightest_criterion_in_either_order():
    loose_droop = rail.size(rail.Row(20, 1.0, 1.0, 1.0, "one", 17), METAL, 1.0, 0.005)
    loose_group = rail.size(rail.Row(20, 1.0, 1.0, 1.0, "one", 17), METAL, 0.001, 5.0)
    assert loose_droop[0] == pytest.approx(loose_droop[1]["group"], abs=rail.WIDTH_STEP_UM)
    assert loose_group[0] == pytest.approx(loose_group[1]["droop"], abs=rail.WIDTH_STEP_UM)


def test_current_density_can_set_the_width():
    # 20 mA into a metal allowed 0.1 mA/um needs 200 um
    dense = rail.Metal("Metal1", 1e-6, 0.16, 0.1)
    width, widths = rail.size(rail.Row(20, 1.0, 1.0, dense.sheet_ohm, "one", 17), dense, 1.0, 1.0)
    assert widths["density"] == pytest.approx(200.0)
    assert width == pytest.approx(200.0)


def test_least_width_of_the_layer_stands():
    wide = rail.Metal("TopMetal2", 1e-9, 2.0, 1e9)
    width, _ = rail.size(rail.Row(2, 1.0, 1.0, wide.sheet_ohm, "one", 17), wide, 1.0, 1.0)
    assert width == 2.0


# agreement

def test_agreement_just_past_one_percent():
    assert rail.agreement([1.0, 2.0], [1.0, 2.0201]) == pytest.approx(1.005)
    assert rail.agreement([1.0, 2.0], [1.0, 2.0199]) < 1.0


def test_agreement_takes_the_worst_in_either_order():
    assert rail.agreement([1.0, 1.0], [1.05, 1.01]) == pytest.approx(5.0)
    assert rail.agreement([1.0, 1.0], [1.01, 1.05]) == pytest.approx(5.0)


def test_agreement_fails_on_missing_or_zero_values():
    with pytest.raises(Error, match="2 closed-form droops against 1"):
        rail.agreement([1.0, 2.0], [1.0])
    with pytest.raises(Error, match="cannot be compared"):
        rail.agreement([0.0], [0.0])


# the paper

def test_paper_term_from_its_metal_table():
    assert rail.paper_term() == pytest.approx(1.225, rel=1e-12)


def test_paper_width_at_one_percent_by_hand():
    # 1 mA x 1.225 ohm um x 210 over 28 mV
    assert rail.paper_width(1.0) == pytest.approx(1e-3 * 1.225 * 210 / 0.028, rel=1e-12)


# kit files

def test_kit_lef_thick_metals():
    metals = rail.read_tech_lef(KIT_LEF)
    assert metals["TopMetal2"].sheet_ohm == 0.0145
    assert metals["TopMetal1"].sheet_ohm == 0.021
    assert metals["TopMetal2"].min_width_um == 2.0
    assert metals["TopMetal1"].density_ma_um == 15.0
    assert "Via1" not in metals


@pytest.mark.parametrize("name, message", [
    ("unclosed", "LAYER TopMetal1 inside LAYER TopMetal2"),
    ("sheet_word", "line 7 is not a number: 'low'"),
    ("no_sheet", "has no RESISTANCE RPERSQ"),
    ("missing", "cannot read"),
])
def test_bad_lef_fails(name, message):
    with pytest.raises(Error, match=message):
        rail.read_tech_lef(CASES / "rail" / f"{name}.lef")


def test_limits_of_the_specification():
    assert rail.limits() == {"group_mv": 5.0, "supply_v": 3.3, "celsius": 125.0}


def test_limits_without_the_group_row_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nvdd = 3.3\ntemp = 27\n')
    with pytest.raises(Error, match="rail.bias_group_mv"):
        rail.limits(path)


def test_unknown_kit():
    with pytest.raises(Error, match="unknown kit nokit"):
        rail.kit_root("nokit")


# ngspice ladder

@needs_ngspice
@pytest.mark.parametrize("feed", rail.FEEDS)
def test_ngspice_ladder_matches_the_closed_form(tmp_path, feed):
    ladder = rail.Row(3, 1.0, 1.0, 1.0, feed, 17)
    simulated = rail.simulate(ladder, 1.0, 3.3, tmp_path / "run")
    expected = [1e3 * value for value in solved(3, feed)]
    for values in simulated.values():
        assert rail.agreement(expected, values) < 1e-3


# command line: a bad argument stops with one line and writes nothing

@pytest.mark.parametrize("words, message", [
    (["--cells", "0", "--layer", "TopMetal2"], "--cells needs a count of 1 or more, not 0"),
    (["--cells", "-3", "--layer", "TopMetal2"], "--cells needs a count of 1 or more, not -3"),
    (["--cells", "three", "--layer", "TopMetal2"], "invalid int value"),
    (["--cells", "20", "--layer", "TopMetal3"], "unknown layer TopMetal3"),
    (["--cells", "20", "--layer", "TopMetal2", "--kit", "nokit"], "unknown kit nokit"),
    (["--cells", "20", "--layer", "TopMetal2", "--droop-pct", "0"], "--droop-pct needs a number above 0"),
    (["--cells", "20", "--layer", "TopMetal2", "--group", "1"], "--group needs 2 cells or more"),
    (["--cells", "20", "--layer", "TopMetal2", "--width-um", "1"], "below the least width of TopMetal2"),
    (["--cells", "20", "--layer", "TopMetal2", "--lef", "missing.lef"], "cannot read missing.lef"),
    (["--cells", "20", "--layer", "TopMetal2", "--lef", str(CASES / "rail" / "unclosed.lef")], "has no END"),
    (["--cells", "20", "--layer", "TopMetal2", "--lef", str(CASES / "rail" / "sheet_word.lef")], "is not a number"),
    (["--cells", "20", "--layer", "TopMetal2", "--paper"], "unknown layer TopMetal2 in the paper's metal table"),
    (["--cells", "20", "--layer", "AM", "--paper", "--cell", "cml_buf"], "--cell does not apply"),
    (["--cells", "20", "--layer", "AM", "--paper", "--droop-pct", "1", "--droop-mv", "10"], "not both"),
    (["--cells", "20", "--layer", "AM", "--paper", "--droop-mv", "2800"], "is not below the supply of 2.8 V"),
    (["--cells", "20", "--layer", "TopMetal2", "--header", str(HEADER)], "--header goes with --netlist"),
    (["--cells", "20", "--layer", "TopMetal2", "--fixture", str(BIAS)], "--fixture goes with --netlist"),
    (signoff_words(header=None), "--netlist needs --header as well"),
    (signoff_words(supply_v=None), "--netlist needs --supply-v as well"),
    (signoff_words(celsius=None), "--netlist needs --celsius as well"),
    (signoff_words(cell=None), "--netlist needs --cell as well"),
    (signoff_words(supply_v="0"), "--supply-v needs a number above 0"),
    (signoff_words(current_ma="3"), "give --current-ma or --netlist, not both"),
    (["--paper", "--cells", "20", "--layer", "AM", "--netlist", str(STANDIN)], "--netlist does not apply to the paper's row"),
    (signoff_words(cell="cml_xor"), "cml_xor is not a cell that char knows"),
    (signoff_words(netlist="missing.spice"), "cannot read missing.spice: No such file or directory"),
    (signoff_words(header="missing.spice"), "cannot read missing.spice: No such file or directory"),
    (signoff_words(fixture="missing.spice"), "no extracted bias_vcs at missing.spice (make extract writes it)"),
    (signoff_words(netlist=str(BIAS)), "no .SUBCKT cml_dff"),
    (signoff_words(fixture=str(STANDIN)), "no .SUBCKT bias_vcs"),
    (signoff_words(header=str(BIAS)), "sets .temp 0 times, not once"),
    (signoff_words(celsius="125"), "sets .temp 27, and the command was given 125 C"),
    (signoff_words(supply_v="3.135"), "sets .param vdd 3.3, and the command was given 3.135 V"),
    (signoff_words(droop_mv="3300"), "is not below the supply of 3.3 V"),
])
def test_bad_arguments(tmp_path, words, message):
    before = files_under(tmp_path)
    done = run_apexcml("rail", *words, "--run", str(tmp_path / "run"), cwd=tmp_path)
    assert done.returncode == 1
    lines = done.stderr.splitlines()
    assert len(lines) == 1 and message in lines[0], done.stderr
    assert done.stdout == ""
    assert files_under(tmp_path) == before


@needs_ngspice
def test_paper_row_prints_its_figures(tmp_path):
    done = run_apexcml("rail", "--paper", "--cells", "20", "--layer", "AM", "--run", str(tmp_path / "run"), cwd=ROOT)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert float(figures["paper_term_ohm_um"]) == pytest.approx(1.225)
    assert float(figures["width_um"]) == pytest.approx(9.19)
    assert float(figures["agreement_pct"]) < 1.0
    assert "bias_group_mv" not in figures


# the stand-in judge of the rail rows

def specification():
    return rail.rows()


@pytest.mark.parametrize("key, held, missed", [
    ("bias_group_mv", 4.999, 5.001),
    ("agreement_pct", 0.999, 1.001),
    ("droop_pct", 0.999, 1.001),
    ("density_pct", 99.9, 100.1),
    ("paper_term_ohm_um", 1.2262, 1.2263),
    ("paper_term_ohm_um", 1.2238, 1.2237),
])
def test_judge_just_inside_and_just_past_each_row(key, held, missed):
    figures = {"bias_group_mv": 1.0, "agreement_pct": 0.0, "droop_pct": 0.5, "density_pct": 10.0, "paper_term_ohm_um": 1.225}
    assert rail.judge(dict(figures, **{key: held}), specification())[1]
    lines, ok = rail.judge(dict(figures, **{key: missed}), specification())
    assert not ok
    assert sum(line.startswith("miss") for line in lines) == 1


def test_judge_misses_an_unprinted_figure():
    lines, ok = rail.judge({"agreement_pct": 0.0}, specification())
    assert not ok
    assert "miss rail_bias_group: the study printed no bias_group_mv" in lines


def test_rail_rows_come_from_both_files():
    names = {row["name"] for row in specification()}
    assert {"rail_paper_term", "rail_agreement", "rail_bias_group", "rail_droop", "rail_density"} <= names


def test_rows_of_a_garbled_or_empty_file_fail(tmp_path):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[spec]\nname = ")
    with pytest.raises(Error, match="cannot read"):
        rail.rows([garbled])
    empty = tmp_path / "empty.toml"
    empty.write_text('[[spec]]\nname = "swing"\nfigure = "dc.swing_mv"\nmin = 1\n')
    with pytest.raises(Error, match="no specification row judges a rail figure"):
        rail.rows([empty])
    bare = tmp_path / "bare.toml"
    bare.write_text('[[spec]]\nname = "rail_x"\nfigure = "rail.x"\n')
    with pytest.raises(Error, match="neither min nor max"):
        rail.rows([bare])


def test_most_cells_at_a_width_by_hand():
    # N (N + 1) / 2 x 1 mV at 1 ohm segments: 20 cells give 210 mV, 21 give 231 mV
    ladder = rail.Row(5, 1.0, 1.0, 1.0, "one", None)
    assert rail.most_cells(ladder, 1.0, 0.2105, 1.0) == 20
    assert rail.most_cells(ladder, 1.0, 0.2095, 1.0) == 19
    assert rail.most_cells(ladder, 1.0, 0.2105, 1.0, limit=10) == 10
    assert rail.most_cells(ladder, 1.0, 0.0005, 1.0) == 0


@needs_ngspice
def test_paper_row_at_its_own_end_voltage(tmp_path):
    # 2.79 V at the far end of 2.8 V: 1 mA x 1.225 ohm um x 210 over 10 mV
    done = run_apexcml("rail", "--paper", "--cells", "20", "--layer", "AM", "--droop-mv", "10", "--run", str(tmp_path / "run"), cwd=ROOT)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert float(figures["paper_width_um"]) == pytest.approx(1e-3 * 1.225 * 210 / 0.010)
    assert float(figures["spice_droop_mv"]) <= 10.0


# temperature of the metal

def test_sheet_resistance_at_temperature_by_hand():
    metal = rail.Metal("TopMetal2", 0.0145)
    assert rail.sheet_at(metal, 26.85) == pytest.approx(0.0145)
    # 3800 ppm/K over 98.15 K
    assert rail.sheet_at(metal, 125.0) == pytest.approx(0.0145 * 1.372970, rel=1e-6)
    assert rail.sheet_at(rail.Metal("TopMetal1", 0.021), 125.0) == pytest.approx(0.028626, rel=1e-4)


def test_sheet_resistance_of_an_unknown_metal_fails():
    with pytest.raises(Error, match="no temperature coefficient for Metal9"):
        rail.sheet_at(rail.Metal("Metal9", 0.1), 125.0)


# the kit's row, end to end

def figures_of(done):
    return {key: float(value) for key, value in (line.split(" = ") for line in done.stdout.splitlines() if " = " in line)}


@needs_ngspice
def test_kit_row_of_the_readme(tmp_path):
    done = run_apexcml("rail", "--cells", "20", "--droop-pct", "1", "--layer", "TopMetal2", "--judge",
                       "--run", str(tmp_path / "run"), cwd=ROOT)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "row: 20 cml_dff, 7.170 mA each, 54.24 um apart" in done.stdout
    figures = figures_of(done)
    # 20 x 7.170 mA into one feed, and the bias group sets the width
    assert figures["feed_ma"] == pytest.approx(143.4)
    assert figures["bias_group_mv"] <= 5.0 < figures["bias_group_mv"] + 0.01
    assert figures["agreement_pct"] < 0.01
    assert all(line.startswith("holds") for line in done.stdout.splitlines() if line.startswith(("holds", "miss")))


@needs_ngspice
@pytest.mark.parametrize("width, status", [(191.9, 1), (192.1, 0)])
def test_judged_width_just_past_the_group_limit(tmp_path, width, status):
    done = run_apexcml("rail", "--cells", "20", "--layer", "TopMetal2", "--judge", "--width-um", str(width),
                       "--run", str(tmp_path / "run"), cwd=ROOT)
    assert done.returncode == status, done.stdout + done.stderr
    assert ("miss rail_bias_group" in done.stdout) == (status == 1)


@needs_ngspice
@pytest.mark.parametrize("width, status", [(49.2, 1), (49.3, 0)])
def test_judged_width_just_past_one_percent(tmp_path, width, status):
    # groups of two keep the group difference under 5 mV, so the row droop decides
    done = run_apexcml("rail", "--cells", "20", "--layer", "TopMetal2", "--group", "2", "--judge",
                       "--width-um", str(width), "--run", str(tmp_path / "run"), cwd=ROOT)
    assert done.returncode == status, done.stdout + done.stderr
    assert ("miss rail_droop" in done.stdout) == (status == 1)
    assert "miss rail_bias_group" not in done.stdout


# the cell's own current at a sign-off corner

RECORDED = (CASES / "char" / "cml_dff_figures_tt.txt").read_text()


def test_the_signoff_deck_includes_the_header_the_netlist_and_the_bias_fixture():
    cell, extracted = rail.current_session("cml_dff", STANDIN, BIAS)
    deck = char.supply_deck(cell, rail.header_corner(HEADER, 3.3, 27), extracted).splitlines()
    assert deck[1:4] == [f".include {path.resolve()}" for path in (HEADER, STANDIN, BIAS)]
    assert "Xbias vcs vbb vcc vee bias_vcs" in deck
    assert "Xdut d d_n clk clk_n q q_n vcs vbb vcc_cell vee cml_dff" in deck
    # models, temperature and supply come from the header alone
    assert not [line for line in deck if line.startswith((".lib", ".temp", ".param"))]


@pytest.mark.parametrize("order", [("c1d0q0", "c1d1q1"), ("c1d1q1", "c1d0q0")])
def test_the_greatest_current_of_unequal_states_in_both_orders(tmp_path, monkeypatch, order):
    # the two highest states of the walk, the greater one met first or last
    text = unequal_states(RECORDED, *order, supply=("6.25", "6.3"), tail=("3.9", "4.1"))
    monkeypatch.setattr(char, "ngspice", lambda folder, decks, main: text)
    cell, extracted = rail.current_session("cml_dff", STANDIN, BIAS)
    assert rail.cell_current(cell, rail.header_corner(HEADER, 3.3, 27), extracted, tmp_path) == (6.3, order[1])


def test_no_current_from_vcc_fails(tmp_path, monkeypatch):
    text = RECORDED
    for state in char.supply_states(char.characterised()["cml_dff"]):
        text = with_line(f"dc.{state}.supply_ma", "0", text)
    monkeypatch.setattr(char, "ngspice", lambda folder, decks, main: text)
    cell, extracted = rail.current_session("cml_dff", STANDIN, BIAS)
    with pytest.raises(Error, match="draws 0 mA from VCC in state c0d0q0"):
        rail.cell_current(cell, rail.header_corner(HEADER, 3.3, 27), extracted, tmp_path)


FAKE_NGSPICE = """import os, sys
sys.stdout.write(open(os.environ["STANDIN_SESSION"]).read())
sys.exit(int(os.environ.get("STANDIN_STATUS", "0")))
"""


@pytest.mark.parametrize("text, status, message", [
    (without("dc.c1d0q1.supply_ma", RECORDED), 0, "the session printed no char.dc.c1d0q1.supply_ma"),
    (with_line("dc.c1d1q1.supply_ma", "3.1x", RECORDED), 0, "char.dc.c1d1q1.supply_ma is not a number: '3.1x'"),
    (RECORDED.replace("char.dc.c0d1q0.supply_ma = ", "char.dc.c0d1q0.supply_ma "), 0, "is not a figure: char.dc.c0d1q0.supply_ma 6.17868"),
    (without("done", RECORDED), 0, "the session ended before its last figure"),
    (RECORDED, 1, "ngspice exited with status 1"),
])
def test_a_failed_or_garbled_session_stops_the_command(tmp_path, text, status, message):
    session = tmp_path / "session.log"
    session.write_text(text)
    make_tool(tmp_path / "bin", "ngspice", FAKE_NGSPICE)
    done = run_apexcml("rail", *signoff_words(), "--run", str(tmp_path / "run"), cwd=ROOT, path=tmp_path / "bin",
                       env={"STANDIN_SESSION": str(session), "STANDIN_STATUS": str(status)})
    assert done.returncode == 1
    lines = done.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("apexcml: cml_dff at 3.3 V, 27 C: ") and message in lines[0], done.stderr
    assert done.stdout == ""


@needs_ngspice
@pytest.mark.parametrize("header, supply, celsius, sheet", [(HEADER, 3.3, 27, "14.51"), (HEADER_SS, 3.135, 125, "19.91")])
def test_the_standin_current_by_hand(tmp_path, header, supply, celsius, sheet):
    # tails of 1 mA and 1.75 mA and 0.5 mA of followers with CLK and D high; the 3.3 mA of the
    # bias stand-in is not the cell's
    done = run_apexcml("rail", *signoff_words(header=str(header), supply_v=str(supply), celsius=str(celsius)),
                       "--run", str(tmp_path / "run"), cwd=ROOT)
    assert done.returncode == 0, done.stdout + done.stderr
    figures = figures_of(done)
    assert figures["cell_ma"] == pytest.approx(3.25, rel=1e-4)
    assert figures["feed_ma"] == pytest.approx(20 * 3.25, rel=1e-4)
    assert figures["droop_pct"] == pytest.approx(100 * figures["spice_droop_mv"] / (1e3 * supply), rel=1e-4)
    assert re.search(r"in state c1d1q[01], the greatest of its 8 DC states", done.stdout)
    assert f"{sheet} at {celsius:g} C" in done.stdout
    assert f".include {header.resolve()}" in (tmp_path / "run" / "supply" / "supply.sp").read_text()
