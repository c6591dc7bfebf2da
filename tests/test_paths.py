import re

import pytest
from conftest import CASES, ROOT, make_tool

from apexcml import Error, paths, session

FIXTURE = CASES / "paths" / "fixture.lib"


def rows_of(stage_errors, path_error, chain="cml_buf_fo4", corner="tt"):
    """Comparison rows for one chain: ngspice at 10 ps a stage, OpenSTA off by the given percent."""
    arcs, stages = {}, {}
    for stage, error in enumerate(stage_errors, 1):
        for edge in paths.EDGES:
            stages[stage, edge] = 10.0
            arcs["arc", stage, edge] = 10.0 * (1 + error / 100)
            arcs["partner", stage, edge] = 10.0
    total = sum(arcs["arc", stage, "rise"] for stage in range(1, 4))
    spice = total / (1 + path_error / 100)
    route = {edge: (spice, (edge,) * 3) for edge in paths.EDGES}
    return paths.compare(chain, corner, arcs, stages, route)


def misses(rows):
    return [(item["item"], item["edge"]) for item in rows if item["miss"]]


# limits

@pytest.mark.parametrize("error, missed", [(9.99, False), (10.01, True), (-9.99, False), (-10.01, True)])
def test_a_stage_is_held_to_ten_percent(error, missed):
    # the path stays at 1 % whatever the stage does
    rows = rows_of([error, 0, 0], 1)
    assert rows[0]["error_pct"] == pytest.approx(error)
    assert (("stage 1", "rise") in misses(rows)) is missed
    assert ("path", "rise") not in misses(rows)


@pytest.mark.parametrize("error, missed", [(4.99, False), (5.01, True), (-4.99, False), (-5.01, True)])
def test_a_path_is_held_to_five_percent(error, missed):
    rows = rows_of([2, 2, 2], error)
    path = [item for item in rows if item["item"] == "path" and item["edge"] == "rise"][0]
    assert path["error_pct"] == pytest.approx(error)
    assert path["miss"] is missed
    assert not [item for item in rows if item["item"] != "path" and item["miss"]]


def test_the_error_is_taken_against_ngspice():
    item = paths.row("c", "tt", "rise", "stage 1", 11.0, 10.0, 10)
    assert item["error_pct"] == pytest.approx(10.0)
    item = paths.row("c", "tt", "rise", "stage 1", 10.0, 11.0, 10)
    assert item["error_pct"] == pytest.approx(-100 / 11)


def arcs_of(value):
    return {(kind, stage, edge): value for kind in ("arc", "partner") for stage in range(1, 4) for edge in paths.EDGES}


def test_a_path_that_openstas_report_gives_otherwise_than_its_arcs_fails():
    arcs = arcs_of(5.0)
    stages = {(stage, edge): 5.0 for stage in range(1, 4) for edge in paths.EDGES}
    route = {edge: (15.0, (edge,) * 3) for edge in paths.EDGES}
    assert paths.compare("c", "tt", arcs, stages, route, {"rise": 15.0, "fall": 15.0})[3]["sta_ps"] == 15.0
    with pytest.raises(Error, match="add up"):
        paths.compare("c", "tt", arcs, stages, route, {"rise": 15.5, "fall": 15.0})


# worst stage

@pytest.mark.parametrize("errors, stage", [([3.0, -8.5], "stage 2"), ([-8.5, 3.0], "stage 1")])
def test_the_worst_stage_is_the_greatest_error_in_size(errors, stage):
    rows = rows_of([*errors, 1.0], 0)
    assert paths.worst([item for item in rows if item["item"] != "path"])["item"] == stage


@pytest.mark.parametrize("errors, stage", [([4.0, 6.0], "stage 2"), ([6.0, 4.0], "stage 1")])
def test_the_worst_stage_in_either_order(errors, stage):
    rows = rows_of([*errors, 1.0], 0)
    assert paths.worst([item for item in rows if item["item"] != "path"])["item"] == stage


def test_no_rows_have_no_worst():
    with pytest.raises(Error):
        paths.worst([])


# chains

def test_a_fanout_of_four_loads_every_stage_with_four_receivers():
    instances, pairs, flops = paths.assemble(paths.chains()["cml_buf_fo4"])
    driven = {}
    for instance in instances:
        driven.setdefault(instance.pins["A"], []).append(instance.name)
    assert len(driven["shaper_y"]) == 1
    for pair in pairs[1:]:
        assert len(driven[pair[0]]) == 4
    assert driven["x1_y"][0] == "x2" and driven["x2_y"][0] == "x3"
    assert len(instances) == 1 + 3 + 3 + 3 + 4 and not flops


def test_ecl_nor4_is_loaded_evenly_on_both_outputs():
    instances, pairs, _ = paths.assemble(paths.chains()["ecl_nor4_fo2"])
    taps = {}
    for instance in instances:
        if instance.cell == "ecl_nor4":
            taps.setdefault(instance.pins["A"], []).append(instance.name)
            assert {instance.pins[pin] for pin in "BCD"} == {"hold_low"}
    assert pairs[1] == ("x1_y_n", "x1_y")
    for true, complement in pairs[1:]:
        assert len(taps[true]) == len(taps[complement]) == 2


def test_the_divider_chain_ripples_a_rise_and_then_a_fall_through_each_stage():
    chain = paths.chains()["cml_dff_fo1"]
    edges = paths.input_edges(chain)
    assert edges == ["rise", "fall"] * 4 + ["rise"]
    moves = paths.ripple(chain, edges)
    assert moves[0] == ["rise"] * 4
    assert moves[1] == ["fall", None, None, None]
    assert moves[2] == ["rise", "fall", None, None]
    assert moves[4] == ["rise", "rise", "fall", None]
    assert moves[8] == ["rise", "rise", "rise", "fall"]
    instances, _, flops = paths.assemble(chain)
    flop = [instance for instance in instances if instance.name == "x2"][0]
    assert flop.pins["CLK"] == "x1_q" and flop.pins["D"] == "x2_q_n" and flop.pins["D_N"] == "x2_q"
    assert len(flops) == 4


def test_the_mixed_path():
    chain = paths.chains()["mixed"]
    instances, pairs, _ = paths.assemble(chain)
    cells = {instance.name: instance for instance in instances}
    assert cells["x1"].pins["B"] == "shaper_y" and cells["x1"].pins["A"] == "hold_high"
    assert cells["x2"].pins["A"] == "x1_y" and cells["load1_2"].pins["A"] == "x1_y_n"
    assert cells["x3"].pins["CLK"] == "x2_y_n" and cells["x3"].pins["CLK_N"] == "x2_y"
    assert [cells[name].cell for name in ("x1", "x2", "x3", "load3_1")] == ["cml_and2", "ecl_nor4", "cml_dff", "cml_buf"]
    assert paths.ripple(chain, paths.input_edges(chain)) == [["rise"] * 4, ["fall", "fall", "fall", None], ["rise", "rise", "rise", "fall"]]


def test_the_netlist_uses_the_cells_own_ports():
    ports = paths.cell_ports()
    for chain in paths.chains().values():
        instances, _, _ = paths.assemble(chain)
        text = paths.verilog(chain, instances, ports)
        for line in text.splitlines():
            match = re.fullmatch(r"\s*(\w+) (\w+) \((.*)\);", line)
            if not match or match.group(1) == "module":
                continue
            model = (ROOT / "cells" / match.group(1) / f"{match.group(1)}.v").read_text()
            declared = re.search(rf"module {match.group(1)} \(([^)]*)\)", model).group(1).replace(" ", "").split(",")
            assert re.findall(r"\.(\w+)\(", match.group(3)) == declared


def test_the_input_transition_follows_the_slew_thresholds():
    text = (ROOT / "lib" / "apexcml_tt.lib").read_text()
    assert paths.input_transition(text) == {"rise": pytest.approx(8.0), "fall": pytest.approx(8.0)}
    wider = text.replace("slew_upper_threshold_pct_rise : 80", "slew_upper_threshold_pct_rise : 90")
    assert paths.input_transition(wider)["rise"] == pytest.approx(session.CHAIN_SLEW_PS / 0.6 * 0.7)
    with pytest.raises(Error, match="slew_derate_from_library"):
        paths.input_transition(text.replace("slew_derate_from_library : 1;", ""))


# OpenSTA

def sta_run(tmp_path, name):
    chain = paths.chains()[name]
    instances, _, _ = paths.assemble(chain)
    return chain, paths.run_sta(tmp_path / name, chain, paths.verilog(chain, instances, paths.cell_ports()), FIXTURE)


def test_openstas_arcs_and_path_on_a_hand_written_library(tmp_path):
    chain, (log, notes, reports) = sta_run(tmp_path, "cml_buf_fo1")
    assert paths.read_sta(log, notes) == {(kind, stage, edge): value for kind in ("arc", "partner") for stage in range(1, 4)
                                          for edge, value in (("rise", 5), ("fall", 4))}
    assert paths.read_report(reports["rise"], through("rise")) == 15
    assert paths.read_report(reports["fall"], through("fall")) == 12
    chain, (log, notes, reports) = sta_run(tmp_path, "cml_dff_fo1")
    assert reports == {}
    assert paths.read_sta(log, notes)["partner", 2, "fall"] == 16


LOG = "".join(f"paths.{kind}.{stage}.{edge} = {value}\n" for kind in ("arc", "partner") for stage in range(1, 4)
              for edge, value in (("rise", 5.1), ("fall", 4.2)))
LOG += "paths.done = 1\n"


def test_the_recorded_sta_figures_are_read():
    assert paths.read_sta(LOG, "")["arc", 3, "fall"] == 4.2


@pytest.mark.parametrize("text, message", [
    ("", "ended before"),
    (LOG.replace("paths.arc.2.rise = 5.1\n", ""), "no paths.arc.2.rise"),
    (LOG.replace("paths.partner.3.fall = 4.2\n", ""), "no paths.partner.3.fall"),
    (LOG.replace("paths.arc.2.rise = 5.1", "paths.arc.2.ri"), "not a figure"),
    (LOG.replace("paths.arc.2.rise = 5.1", "paths.arc.2.rise = "), "not a figure"),
    (LOG.replace("paths.arc.2.rise = 5.1", "paths.arc.2.rise = abc"), "not a number"),
    (LOG.replace("paths.arc.2.rise = 5.1", "paths.arc.2.rise = 0"), "delay of 0"),
    ("Warning 198: chain.v line 15, module cml_and2 not found.\n" + LOG, "not a figure"),
    (LOG + "paths.arc.1.rise = 5.1\n", "twice"),
    ("paths.error = x1/A to x1/Y has 0 timing edges\n" + LOG, "0 timing edges"),
])
def test_a_garbled_or_short_sta_log_fails(text, message):
    with pytest.raises(Error, match=message):
        paths.read_sta(text, "")


def test_anything_on_stas_standard_error_fails():
    with pytest.raises(Error, match="standard error"):
        paths.read_sta(LOG, "Error 2200: sta.tcl line 1, get_property object is null.\n")


REPORT = (CASES / "paths" / "path_rise.rpt").read_text()


def through(edge):
    return [(pin, edge) for pin in ("x1/A", "x1/Y", "x2/Y", "x3/Y")]


def test_the_recorded_path_report_is_read():
    assert paths.read_report(REPORT, through("rise")) == pytest.approx(19.8983 - 4.9041)


@pytest.mark.parametrize("text, message", [
    ("", "no data arrival"),
    ("No paths found.\n", "no path"),
    ("\n".join(line for line in REPORT.splitlines() if "x3/Y" not in line), "no line for x3/Y"),
    (REPORT.replace("19.8983 ^ x3/Y", "19.8983 v x3/Y"), "not its rise"),
    (REPORT.replace("   5.0039   19.8983 ^ x3/Y (cml_buf)", "   5.0039   19.89"), "no line for x3/Y"),
    (REPORT.replace("   5.0018   14.8944 ^ x2/Y", "   5.0018    4.8944 ^ x2/Y"), "before the pin ahead"),
])
def test_a_missing_or_garbled_path_report_fails(text, message):
    with pytest.raises(Error, match=message):
        paths.read_report(text, through("rise"))


def test_a_path_report_that_sta_did_not_write_fails(tmp_path, monkeypatch):
    # a stand-in sta that prints every figure and writes no report
    make_tool(tmp_path / "bin", "sta", f"import sys\nsys.stdout.write({LOG!r})\n")
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}:{__import__('os').environ['PATH']}")
    with pytest.raises(Error, match="sta wrote no"):
        sta_run(tmp_path, "cml_buf_fo1")


def test_a_failing_sta_fails(tmp_path, monkeypatch):
    make_tool(tmp_path / "bin", "sta", "import sys\nsys.exit(1)\n")
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}:{__import__('os').environ['PATH']}")
    with pytest.raises(Error, match="status 1"):
        sta_run(tmp_path, "cml_dff_fo1")


# ngspice crossings, by hand
#
# Event 0 rises from 5 ps. Pair 0: a rises 0 to 1 over 10..30 ps and a_n falls 1 to 0 over
# 14..26 ps, so (t - 10) / 20 = 1 - (t - 14) / 12 gives 3t - 30 = 130 - 5t and t = 20 ps.
# Pair 1: b rises over 40..70 ps and b_n falls over 38..48 ps, so (t - 40) / 30 = 1 - (t - 38) / 10
# gives t - 40 = 144 - 3t and t = 46 ps. The stage takes 26 ps, where b's own 50 % point at 55 ps
# would give 35 ps.
# Event 1 falls from 100 ps. Pair 0: a falls over 110..120 ps and a_n rises over 105..135 ps, so
# 1 - (t - 110) / 10 = (t - 105) / 30 gives 360 - 3t = t - 105 and t = 116.25 ps. Pair 1: b falls
# over 130..150 ps and b_n rises over 136..144 ps, so 1 - (t - 130) / 20 = (t - 136) / 8 gives
# 300 - 2t = 5t - 680 and t = 140 ps. The stage takes 23.75 ps.
RAMPS = {
    "a": [(0, 0), (10, 0), (30, 1), (110, 1), (120, 0)],
    "a_n": [(0, 1), (14, 1), (26, 0), (105, 0), (135, 1)],
    "b": [(0, 0), (40, 0), (70, 1), (130, 1), (150, 0)],
    "b_n": [(0, 1), (38, 1), (48, 0), (136, 0), (144, 1)],
}
PAIRS = [("a", "a_n"), ("b", "b_n")]
EVENTS = [(5e-12, 95e-12, ["rise", "rise"]), (100e-12, 100e-12, ["fall", "fall"])]


def ramp_deck(events):
    lines = ["paths test: crossings of ideal ramps"]
    for name, points in RAMPS.items():
        lines.append(f"V{name} {name} 0 pwl(" + " ".join(f"{time}p {value}" for time, value in points) + ")")
    lines += [".control", "set num_threads = 1", "tran 0.1p 200p 0 0.1p", *paths.crossing_control(PAIRS, events),
              "echo \"paths.done = 1\"", ".endc", ".end", ""]
    return "\n".join(lines)


@pytest.fixture(scope="module")
def ramp_log(tmp_path_factory):
    return session.ngspice(tmp_path_factory.mktemp("ramps"), {"ramps.sp": ramp_deck(EVENTS)}, "ramps.sp")


def test_the_differential_crossings_of_ideal_ramps_match_the_hand_calculation(ramp_log):
    crossings = paths.read_crossings(ramp_log, EVENTS)
    assert crossings == {key: pytest.approx(value, abs=0.01) for key, value in
                         {(0, 0): 20, (0, 1): 46, (1, 0): 116.25, (1, 1): 140}.items()}
    stages, route = paths.measured(crossings, [["rise", "rise"], ["fall", "fall"]])
    assert stages == {(1, "rise"): pytest.approx(26, abs=0.01), (1, "fall"): pytest.approx(23.75, abs=0.01)}
    assert route["rise"][0] == pytest.approx(26, abs=0.01)


def test_a_swapped_edge_fails(tmp_path):
    # pair 1 said to fall in event 0: its first fall after 5 ps is event 1's, at 140 ps
    swapped = [(5e-12, 95e-12, ["rise", "fall"]), (100e-12, 100e-12, ["fall", "fall"])]
    log = session.ngspice(tmp_path, {"ramps.sp": ramp_deck(swapped)}, "ramps.sp")
    with pytest.raises(Error, match="before its fall"):
        paths.read_crossings(log, swapped)


def test_a_crossing_late_in_its_window_fails(ramp_log):
    # 140 ps lies past 60 % of a 60 ps window from 100 ps
    short = EVENTS[:1] + [(100e-12, 60e-12, ["fall", "fall"])]
    with pytest.raises(Error, match="window is too short"):
        paths.read_crossings(ramp_log, short)


def cut(text, name, keep):
    return "\n".join(line[:keep] if line.startswith(f"paths.{name} = ") else line for line in text.splitlines()) + "\n"


@pytest.mark.parametrize("change, message", [
    (lambda text: "", "ended before"),
    (lambda text: text.replace("paths.done = 1", ""), "ended before"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("paths.cross.1.1 ")), "no paths.cross.1.1"),
    (lambda text: cut(text, "cross.0.1", 12), "not a figure"),
    (lambda text: cut(text, "cross.0.1", 18), "not a figure"),
    (lambda text: cut(text, "cross.1.0", 22), "first at"),
    (lambda text: text + "Error: measure  edge_0_1  : out of interval\n", "ngspice reported an error"),
])
def test_a_missing_or_garbled_ngspice_log_fails(ramp_log, change, message):
    with pytest.raises(Error, match=message):
        paths.read_crossings(change(ramp_log), EVENTS)


def test_a_stage_that_ngspice_never_saw_move_fails():
    arcs = arcs_of(5.0)
    stages = {(stage, edge): 5.0 for stage in range(1, 4) for edge in paths.EDGES if (stage, edge) != (2, "fall")}
    route = {edge: (15.0, (edge,) * 3) for edge in paths.EDGES}
    with pytest.raises(Error, match="stage 2 never moves on its fall"):
        paths.compare("c", "tt", arcs, stages, route)


# open rows

KEY = "library:paths:cml_buf_fo4/tt"


def judged(rows, pending):
    return paths.judge(rows, pending, [("cml_buf_fo4", "tt")])


def test_a_miss_listed_with_its_figure_stays_open():
    rows = rows_of([12.0, 0, 0], 1)
    text = "OpenSTA against ngspice: " + ", ".join(paths.quote(item) for item in rows if item["miss"]) + "; slow tables"
    lines, held = judged(rows, {KEY: (3, text)})
    assert held, lines
    assert "listed as " + KEY in lines[-1]


def test_a_miss_with_no_row_fails_and_says_what_the_row_would_read():
    rows = rows_of([12.0, 0, 0], 1)
    lines, held = judged(rows, {})
    assert not held
    assert "stage 1 rise 11.2 ps against 10.0 ps (+12.0 %)" in lines[-1]


def test_a_row_with_no_miss_fails():
    rows = rows_of([2.0, 0, 0], 1)
    lines, held = judged(rows, {KEY: (3, "stage 1 rise 11.2 ps against 10.0 ps (+12.0 %)")})
    assert not held
    assert "must be removed" in lines[0]


def test_a_row_that_quotes_another_figure_fails():
    rows = rows_of([12.0, 0, 0], 1)
    lines, held = judged(rows, {KEY: (3, "stage 1 rise 11.5 ps against 10.0 ps (+15.0 %)")})
    assert not held
    assert "quoted at +15.0 %" in lines[0]


def test_a_row_that_leaves_out_a_miss_fails():
    rows = rows_of([12.0, 0, 0], 6)
    lines, held = judged(rows, {KEY: (3, paths.quote(rows[0]))})
    assert not held
    assert "path rise misses and is not quoted" in lines[0]


def test_the_retired_row_and_an_unknown_chain_fail():
    rows = rows_of([0, 0, 0], 0)
    lines, held = judged(rows, {"library:path_check": (1, "not built yet")})
    assert not held and "library:path_check" in lines[0]
    lines, held = judged(rows, {"library:paths:cml_buf_fo8/tt": (1, "x")})
    assert not held and "names no chain" in lines[0]


def test_a_row_of_a_chain_that_did_not_run_is_left_standing():
    rows = rows_of([0, 0, 0], 0)
    lines, held = judged(rows, {"library:paths:mixed/ss": (1, "path rise 1.0 ps against 2.0 ps (-50.0 %)")})
    assert held and "not judged" in lines[-1]


def test_the_committed_pending_list_reads(tmp_path):
    pending = paths.read_pending()
    assert paths.RETIRED_ROW not in pending
    with pytest.raises(Error, match="cannot read"):
        paths.read_pending(tmp_path / "none")


# command line

@pytest.mark.parametrize("args, message", [
    (["--chain", "cml_buf_fo8"], "unknown chain cml_buf_fo8"),
    (["--chain", "mixed", "--chain", "mixed"], "given twice"),
    (["--corner", "fast"], "invalid choice"),
    (["--step-ps", "0"], "above 0"),
    (["--jobs", "0"], "-j needs"),
    (["--build", "no-such-folder"], "does not exist"),
    (["spare"], "options only"),
])
def test_a_bad_argument_stops_in_one_line(args, message, tmp_path):
    from conftest import run_apexcml
    result = run_apexcml("paths", *args, cwd=tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert len(result.stderr.splitlines()) == 1 and message in result.stderr
    assert list(tmp_path.iterdir()) == []
