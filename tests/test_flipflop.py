import json

import pytest
from conftest import CASES, ROOT, check_unequal_states, unequal_states, with_line, without

from apexcml import Error, char, flipflop, liberty, printed, slowclock
from apexcml.session import LOADS_FF, SLEWS_PS, VERILOG_POINT

RULE1 = 200.0


def bench_output(points, max_ghz, full=133.4, rule1=RULE1, failed=None):
    lines = [f"full_switch_mv = {full}", f"rule1_mv = {rule1}"]
    for ghz, crossings, peak in points:
        lines += [f"point_ghz = {ghz}", f"point_crossings = {crossings}", f"point_amplitude_mv = {peak}"]
    failed = max_ghz + 2 if failed is None else failed
    return "\n".join(lines + [f"passed_ghz = {max_ghz}", f"failed_ghz = {failed}", f"max_ghz = {max_ghz}", ""])


# in the bench's search order: up from 40 GHz, then the bracket halved
SEARCH = [(40, 4, 330.0), (56, 4, 199.99), (48, 4, 150.0), (44, 4, 320.0), (46, 3, 300.0)]


# walk and trials

def test_the_walk_reaches_every_state_of_clock_data_and_output():
    states = {flipflop.state_name(state) for state in flipflop.walk_states()}
    assert states == {f"c{c}d{d}q{q}" for c in (0, 1) for d in (0, 1) for q in (0, 1)}


def test_the_output_follows_the_stored_value_only_at_a_rising_clock():
    states = flipflop.walk_states()
    assert [state[2] for state in states] == [0, 0, 1, 1, 1, 1, 1, 0, 0]


def test_each_trial_drives_its_data_pair_in_opposite_directions():
    flop = flipflop.FLOPS["cml_dff"]
    corner = {"name": "tt", "vdd": 3.3}
    lines = flipflop.constraint_trial(flop, corner, "setup", "rise", 8, 16, "1e-12")
    d = next(line for line in lines if line.startswith("alter @vd[pwl]"))
    d_n = next(line for line in lines if line.startswith("alter @vd_n[pwl]"))
    assert d.split()[-2] == "3.3" and d_n.split()[-2] == "2.94"
    assert "$&t_a 2.94 $&t_b 3.3" in d and "$&t_a 3.3 $&t_b 2.94" in d_n


def test_a_hold_trial_takes_the_other_level_early_and_moves_back_after_the_clock():
    flop = flipflop.FLOPS["cml_dff"]
    lines = flipflop.constraint_trial(flop, {"name": "tt", "vdd": 3.3}, "hold", "rise", 8, 8, "$gap")
    d = next(line for line in lines if line.startswith("alter @vd[pwl]"))
    words = d.split("[ ")[1].split()
    # high from power-up, low at the early move, high again at the constrained edge
    assert words[1] == "3.3" and words[5] == "2.94"
    assert words[-7:-1] == ["$&t_a", "2.94", "$&t_b", "3.3", "1", "3.3"]
    assert any("(2e-10 + $gap)" in line for line in lines)


# the toggle bench's sweep, as char reads it

@pytest.mark.parametrize("order", [1, -1])
def test_the_rate_is_the_highest_passing_point_in_either_order(order):
    full, rule1, points, max_ghz = flipflop.toggle_figures(bench_output(SEARCH[::order], 44))
    assert (full, rule1, len(points)) == (133.4, RULE1, 5)
    assert flipflop.toggle_rate(rule1, points, max_ghz) == 44


def test_a_peak_at_the_rule1_swing_passes_and_just_under_it_misses():
    points = [(20, 4, RULE1), (22, 4, RULE1 - 0.01)]
    assert flipflop.toggle_rate(RULE1, points, 20) == 20


@pytest.mark.parametrize("crossings", [3, 5])
def test_one_crossing_more_or_less_misses(crossings):
    assert flipflop.toggle_rate(RULE1, [(20, 4, 300.0), (22, crossings, 300.0)], 20) == 20


@pytest.mark.parametrize("points, max_ghz, words", [
    ([(20, 4, 300.0), (22, 3, 300.0), (24, 4, 300.0), (26, 2, 300.0)], 24, "passes at 24 GHz above a miss at 22"),
    ([(24, 4, 300.0), (26, 2, 300.0), (22, 3, 300.0), (20, 4, 300.0)], 24, "passes at 24 GHz above a miss at 22"),
    ([(20, 4, 300.0), (22, 4, 300.0)], 22, "needs both"),
    ([(20, 4, 300.0), (22, 4, 300.0), (24, 4, 150.0)], 20, "highest passing point is 22"),
    ([(40, 4, 300.0), (56, 4, 150.0)], 40, "40 and 56 GHz apart"),
    ([(20, 4, 150.0)], 0, "needs both"),
])
def test_a_sweep_that_contradicts_its_figure_fails(points, max_ghz, words):
    with pytest.raises(Error, match=words):
        flipflop.toggle_rate(RULE1, points, max_ghz)


@pytest.mark.parametrize("text, words", [
    (bench_output(SEARCH, 44).replace("\nmax_ghz = 44\n", "\n"), "no max_ghz"),
    (bench_output(SEARCH, 44).replace("rule1_mv = 200.0\n", ""), "no rule1_mv"),
    (bench_output(SEARCH, 44).replace("failed_ghz = 46\n", ""), "no failed_ghz"),
    (bench_output(SEARCH, 44).replace("point_crossings = 4\n", "", 1), "unevenly"),
    (bench_output(SEARCH, 44) + "max_ghz = 46\n", "twice"),
    (bench_output(SEARCH, 44, failed=50), "failed_ghz = 50, which is none of its points"),
    (bench_output(SEARCH, 44, failed=48), "not one step apart"),
    (bench_output(SEARCH, 44) + "Error: measure  no_limit  when(WHEN) : out of interval\n", "reported an error"),
])
def test_a_missing_or_garbled_bench_output_fails(text, words):
    with pytest.raises(Error, match=words):
        flipflop.toggle_figures(text)


# a recorded session of the extracted cell at tt

FLOP = flipflop.FLOPS["cml_dff"]
CORNER = {"name": "tt", "vdd": 3.3, "temp": 27}
RECORDED = (CASES / "char" / "cml_dff_figures_tt.txt").read_text()
TOGGLE = (CASES / "char" / "cml_dff_toggle_tt.txt").read_text()
RESULT = json.loads((CASES / "char" / "cml_dff_tt.json").read_text())


def session(text=RECORDED, toggle=TOGGLE):
    figures = printed.read(text, "char")
    figures["toggle"] = flipflop.toggle_figures(toggle)
    return figures


def test_the_recorded_session_gives_the_recorded_results():
    data = flipflop.results(FLOP, CORNER, session())
    for key in ("swing_min_mv", "swing_max_mv", "tail_min_ma", "tail_max_ma", "toggle_ghz", "delay_ps", "full_switch_mv"):
        assert data[key] == RESULT[key]
    assert data["constraints"] == RESULT["constraints"]
    assert data["clock_tables"] == RESULT["clock_tables"]


@pytest.mark.parametrize("name", ["setup.rise.8.16", "hold.fall.4.4", "bracket.hold.rise.16.8", "far.setup.fall.16",
                                  "clock.delay.Q_N.fall.32.140", "dc.c1d0q1.tail_ma", "capacitance.CLK_N.rise", "fo1.rise_ps"])
def test_a_missing_figure_fails(name):
    with pytest.raises(Error, match=f"no char.{name}"):
        flipflop.results(FLOP, CORNER, session(without(name, RECORDED)))


def test_a_search_that_found_no_limit_fails():
    with pytest.raises(Error, match="setup.fall.8.4 search found no limit"):
        flipflop.results(FLOP, CORNER, session(with_line("bracket.setup.fall.8.4", "0", RECORDED)))


@pytest.mark.parametrize("value", ["0", "100.5"])
def test_a_far_trial_where_q_did_not_switch_fails(value):
    with pytest.raises(Error, match="far hold.rise.8"):
        flipflop.results(FLOP, CORNER, session(with_line("far.hold.rise.8", value, RECORDED)))


def test_a_table_entry_that_is_not_positive_fails():
    with pytest.raises(Error, match="transition of CLK to Q fall"):
        flipflop.results(FLOP, CORNER, session(with_line("clock.transition.Q.fall.16.20", "-0.1", RECORDED)))


@pytest.mark.parametrize("order", [("c0d0q0", "c1d1q1"), ("c1d1q1", "c0d0q0")])
def test_least_and_greatest_of_unequal_states_in_both_orders(order):
    # both latch tails together, 4.03 mA in the recording
    text = unequal_states(RECORDED, *order, supply=("5.5", "6.5"), tail=("3.9", "4.1"))
    check_unequal_states(flipflop.results(FLOP, CORNER, session(text)), ("5.5", "6.5"), tail=("3.9", "4.1"))


def test_a_toggle_figure_that_disagrees_with_its_points_fails():
    with pytest.raises(Error, match="highest passing point"):
        flipflop.results(FLOP, CORNER, session(toggle=TOGGLE.replace(f"max_ghz = {RESULT['toggle_ghz']:g}", "max_ghz = 20")))


# Liberty and Verilog of the flip-flop

def flop_library():
    return liberty.library("tt", [RESULT | {"area": 2619.79}])


def test_the_liberty_cell_is_a_rising_edge_flip_flop_with_setup_and_hold_on_d():
    text = liberty.cell_text(flop_library(), "cml_dff")
    assert 'clocked_on : "CLK";' in text and 'next_state : "D";' in text
    assert text.count("timing_type : rising_edge;") == 2
    data_pin = text[text.index("pin (D) {"):text.index("pin (D_N) {")]
    assert "timing_type : setup_rising;" in data_pin and "timing_type : hold_rising;" in data_pin
    assert data_pin.count("rise_constraint (constraint_template)") == 2
    assert "clock : true;" in text[text.index("pin (CLK) {"):text.index("pin (CLK_N) {")]


def test_both_clock_pins_carry_the_clock_bound_and_the_bench_reads_it():
    text = flop_library()
    body = liberty.cell_text(text, "cml_dff")
    for pin, following in (("CLK", "pin (CLK_N) {"), ("CLK_N", "pin (Q) {")):
        block = body[body.index(f"pin ({pin}) {{"):body.index(following)]
        assert f"max_transition : {flipflop.CLOCK_MAX_TRANSITION_PS:g};" in block
    assert slowclock.clock_bound_ps(text) == flipflop.CLOCK_MAX_TRANSITION_PS


def test_the_clock_bound_lies_within_every_table_of_the_clock_transition():
    # setup and hold reach 16 ps of clock transition, clock to Q 32 ps
    assert liberty.clock_bound(16) == 16
    for bound in (16.5, 0, -4):
        with pytest.raises(Error, match="outside the tables"):
            liberty.clock_bound(bound)
    with pytest.raises(Error, match="outside the tables"):
        liberty.flop_group(RESULT | {"area": 2619.79}, 17)


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_the_committed_liberty_bounds_the_clock_at_the_generator_bound(corner):
    assert slowclock.read_bound(ROOT / "lib" / f"apexcml_{corner}.lib") == flipflop.CLOCK_MAX_TRANSITION_PS


def test_the_verilog_model_takes_its_figures_from_the_liberty():
    model = liberty.verilog(flop_library(), "cml_dff", "lib/apexcml_tt.lib")
    i, j = SLEWS_PS.index(VERILOG_POINT[0]), LOADS_FF.index(VERILOG_POINT[1])
    table = RESULT["clock_tables"]["Q"]
    assert f"(posedge CLK => (Q +: D)) = ({table['delay_rise'][i][j]:.2f}, {table['delay_fall'][i][j]:.2f});" in model
    k = flipflop.CONSTRAINT_SLEWS_PS.index(flipflop.CONSTRAINT_POINT[0])
    m = flipflop.CONSTRAINT_SLEWS_PS.index(flipflop.CONSTRAINT_POINT[1])
    setup = max(RESULT["constraints"]["setup_rise"][k][m], RESULT["constraints"]["setup_fall"][k][m])
    hold = max(RESULT["constraints"]["hold_rise"][k][m], RESULT["constraints"]["hold_fall"][k][m])
    assert f"$setuphold(posedge CLK, D, {setup:.2f}, {hold:.2f});" in model
    assert "initial stored = 1'bx;" in model


def test_the_verilog_model_refuses_a_liberty_without_the_hold_table():
    text = flop_library().replace("timing_type : hold_rising;", "timing_type : nochange_high_high;")
    with pytest.raises(Error, match="no hold_rising timing"):
        liberty.verilog(text, "cml_dff", "lib/apexcml_tt.lib")
