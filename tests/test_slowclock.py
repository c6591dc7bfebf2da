import math

import pytest
from conftest import CASES, ROOT

from decks import VDD

from apexcml import Error
from apexcml import slowclock as bench

STANDIN = CASES / "cml_dff_slow_clock_standin.sp"
CORNER = {"name": "tt", "hbt": "typ", "res": "typ", "cap": "typ", "vdd": VDD, "temp": 27}
PERIOD = 1000.0


# Liberty bound on the clock pins

def liberty(clock="", clock_n="", default="", unit="1ps", cell="cml_dff"):
    def pin(name, extra):
        return [f"    pin ({name}) {{", "      direction : input;", *extra, "      capacitance : 6;", "    }"]

    lines = [
        "library (apexcml_tt) {",
        f'  time_unit : "{unit}";',
        *([f"  default_max_transition : {default};"] if default else []),
        f"  cell ({cell}) {{",
        *pin("D", []),
        *pin("CLK", ["      clock : true;", *([f"      max_transition : {clock};"] if clock else [])]),
        *pin("CLK_N", ["      clock : true;", *([f"      max_transition : {clock_n};"] if clock_n else [])]),
        "  }",
        "}",
        "",
    ]
    return "\n".join(lines)


def test_the_bound_of_both_clock_pins_is_read():
    assert bench.clock_bound_ps(liberty(clock="16", clock_n="16")) == 16


@pytest.mark.parametrize("clock, clock_n", [("16", "24"), ("24", "16")])
def test_the_slower_of_two_pin_bounds_is_taken_in_either_order(clock, clock_n):
    assert bench.clock_bound_ps(liberty(clock=clock, clock_n=clock_n)) == 24


def test_a_pin_bound_takes_the_place_of_the_default():
    assert bench.clock_bound_ps(liberty(default="64")) == 64
    assert bench.clock_bound_ps(liberty(clock="16", clock_n="16", default="64")) == 16
    assert bench.clock_bound_ps(liberty(clock="16", default="64")) == 64


def test_a_pin_without_a_bound_leaves_the_clock_unbounded():
    assert bench.clock_bound_ps(liberty()) is None
    assert bench.clock_bound_ps(liberty(clock="16")) is None
    assert bench.clock_bound_ps(liberty(clock_n="16")) is None


@pytest.mark.parametrize("text, message", [
    (liberty(clock="fast", clock_n="16"), "not a number"),
    (liberty(clock="16", clock_n="nan"), "not a number"),
    (liberty(clock="-4", clock_n="16"), "not a positive time"),
    (liberty(clock="0", clock_n="16"), "not a positive time"),
    (liberty(clock="16", clock_n="16", default="slow"), "not a number"),
    (liberty(clock="16", clock_n="16", unit="1ns"), "time_unit"),
    (liberty(clock="16", clock_n="16").replace('  time_unit : "1ps";\n', ""), "time_unit"),
    (liberty(clock="16", clock_n="16", cell="cml_buf"), "no cell cml_dff"),
    (liberty(clock="16", clock_n="16").replace("pin (CLK_N)", "pin (CK_N)"), "no pin CLK_N"),
    (liberty(clock="16", clock_n="16").replace("      clock : true;\n", "      clock : true;\n      max_transition : 8;\n", 1),
     "set 2 times"),
    (liberty(clock="16", clock_n="16").replace("  }\n}", "}"), "not closed"),
])
def test_a_garbled_liberty_file_fails(text, message):
    with pytest.raises(Error, match=message):
        bench.clock_bound_ps(text)


def test_a_missing_liberty_file_fails(tmp_path):
    with pytest.raises(Error, match="cannot read"):
        bench.read_bound(tmp_path / "absent.lib")
    binary = tmp_path / "binary.lib"
    binary.write_bytes(b"\xff\xfe\x00library")
    with pytest.raises(Error, match="not a text file"):
        bench.read_bound(binary)


def test_an_unbounded_clock_takes_the_slowest_edge_of_the_bench_clock():
    # ramps of a half period, 500 ps, are 300 ps from 20 % to 80 %
    assert bench.bench_transition_ps(None) == pytest.approx(300)
    assert bench.bench_transition_ps(300) == 300
    with pytest.raises(Error, match="slower than"):
        bench.bench_transition_ps(300.5)


# the clock and data sources

def pulse(line):
    words = line.split("(", 1)[1].rstrip(")").split()
    return [float(word) for word in words]


@pytest.mark.parametrize("transition", [16, 300])
def test_the_clock_rises_through_its_middle_on_each_period(transition):
    low, high, delay, rise, fall, top, period = pulse(bench.clock_source("clk", 2.94, 3.3, transition))
    assert (low, high) == (2.94, 3.3)
    assert rise == fall == pytest.approx(transition / 0.6 * 1e-12)
    assert 0.6 * rise == pytest.approx(transition * 1e-12)
    assert period == pytest.approx(1e-9)
    assert delay + rise / 2 == pytest.approx(1e-9)
    assert delay + rise + top + fall / 2 == pytest.approx(1.5e-9)
    assert bench.rising_edges_ps() == [PERIOD * index for index in range(1, 11)]


def test_data_moves_half_a_period_before_each_edge():
    points = bench.data_points([1, 0, 0, 1], 2.94, 3.3)
    assert points[:2] == [0, 3.3]
    times, levels = points[2::2], points[3::2]
    ramp = 8 / 0.6
    centres = [(times[index] + times[index + 1]) / 2 * 1e12 for index in range(0, len(times), 2)]
    assert centres == pytest.approx([1500, 2500, 3500])
    assert [(times[index + 1] - times[index]) * 1e12 for index in range(0, len(times), 2)] == pytest.approx([ramp] * 3)
    assert levels == [3.3, 2.94, 2.94, 2.94, 2.94, 3.3]


def test_the_expected_states_start_low_and_shift_by_one_stage():
    assert bench.expected_divider() == [0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0]
    assert bench.expected_shift(1) == [0, *bench.PATTERN]
    assert bench.expected_shift(2) == [0, 0, *bench.PATTERN[:9]]


# judging waveforms

def trace(states, delay=10.0, glitches=(), step=1.0, swing=0.36):
    """Q - Q_N of a flip-flop whose state after edge k is states[k], changing delay ps after the edge,
    with (time, height, width) pulses towards the other side added."""
    stop = bench.stop_ps()
    times = [index * step for index in range(int(stop / step) + 1)]
    values = []
    for time in times:
        done = [k for k, edge in enumerate(bench.rising_edges_ps(), 1) if time >= edge + delay]
        state = states[done[-1]] if done else states[0]
        value = swing if state else -swing
        for start, height, width in glitches:
            if start <= time < start + width:
                value -= math.copysign(height, value)
        values.append(value)
    return times, values


def test_a_divider_that_changes_once_each_period_is_right():
    times, values = trace(bench.expected_divider())
    assert bench.wrong_periods(times, values, bench.expected_divider()) == (0, 10)


def test_a_divider_that_toggles_on_both_clock_edges_is_wrong_in_every_period():
    # 10 ps after every rising and every falling 50 % point; the falling edge half a period
    # before each rising one lies in that rising edge's period, so each holds two changes
    flips = sorted(edge + offset + 10 for edge in bench.rising_edges_ps() for offset in (-PERIOD / 2, 0))
    times = [float(index) for index in range(int(bench.stop_ps()) + 1)]
    values = [0.36 if sum(time >= flip for flip in flips) % 2 else -0.36 for time in times]
    assert bench.wrong_periods(times, values, bench.expected_divider()) == (10, 20)


@pytest.mark.parametrize("height, wrong", [(0.36 + 0.049, 0), (0.36 + 0.051, 1)])
def test_a_glitch_counts_once_it_passes_the_band(height, wrong):
    states = bench.expected_divider()
    times, values = trace(states, glitches=[(3300, height, 20)])
    assert bench.wrong_periods(times, values, states)[0] == wrong


def test_a_glitch_counts_in_the_period_it_falls_in():
    states = bench.expected_divider()
    early = bench.wrong_periods(*trace(states, glitches=[(2479, 0.72, 20)]), states)
    late = bench.wrong_periods(*trace(states, glitches=[(2500, 0.72, 20)]), states)
    assert early == late == (1, 12)


def test_a_missed_change_puts_every_later_period_out_of_step():
    states = bench.expected_divider()
    late = states[:4] + [1 - state for state in states[4:]]
    times, values = trace(late)
    assert bench.wrong_periods(times, values, states) == (7, 9)


def test_an_output_that_never_leaves_the_band_is_wrong_throughout():
    times, values = trace(bench.expected_divider(), swing=0.049)
    assert bench.wrong_periods(times, values, bench.expected_divider()) == (10, 0)


def test_a_second_stage_that_races_through_is_wrong():
    first, second = bench.expected_shift(1), bench.expected_shift(2)
    times, racing = trace(first, delay=30)
    assert bench.wrong_periods(times, racing, second)[0] > 0
    times, right = trace(second)
    assert bench.wrong_periods(times, right, second) == (0, sum(a != b for a, b in zip(second, second[1:])))


def waveform_file(columns=4, rows=None):
    rows = rows if rows is not None else [
        [index * 1e-12] + [-0.36] * (columns - 1) for index in range(int(bench.stop_ps()) + 1)]
    header = " time " + " ".join(f"v({name})-v({name}_n)" for name in bench.OUTPUTS[: columns - 1])
    return "\n".join([header] + [" ".join(f"{value:.7e}" for value in row) for row in rows]) + "\n"


def test_a_whole_waveform_file_is_read():
    times, traces = bench.read_outputs(waveform_file())
    assert times[-1] == pytest.approx(bench.stop_ps())
    assert set(traces) == set(bench.OUTPUTS)


@pytest.mark.parametrize("text, message", [
    ("", "no samples"),
    (waveform_file(columns=3), "columns"),
    (waveform_file().replace("-3.6000000e-01", "nan", 1), "not a number"),
    (waveform_file().replace("-3.6000000e-01", "low", 1), "not a number"),
    (waveform_file(rows=[[index * 1e-12] + [-0.36] * 3 for index in range(5000)]), "ends at"),
    (waveform_file(rows=[[0, 0, 0, 0], [2e-12, 0, 0, 0], [1e-12, 0, 0, 0]]), "back in time"),
])
def test_a_short_or_garbled_waveform_file_fails(text, message):
    with pytest.raises(Error, match=message):
        bench.read_outputs(text)


def test_a_row_with_a_missing_column_fails():
    text = waveform_file()
    lines = text.splitlines()
    lines[100] = " ".join(lines[100].split()[:3])
    with pytest.raises(Error, match="line 101"):
        bench.read_outputs("\n".join(lines))


# whole runs on the stand-in, started ahead

def standin(folder, overlap):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "standin.sp"
    path.write_text(f".param overlap={overlap}\n" + STANDIN.read_text())
    return path


def start_runs(jobs, tmp_path_factory):
    top = tmp_path_factory.mktemp("slow_clock")
    started = {}
    for name, overlap, transition in (("edge", 0, 300), ("overlap", 0.1, 300), ("overlap_fast", 0.1, 2)):
        netlist = standin(top / name / "cells", overlap)
        started[name] = jobs.submit(bench.run, CORNER, [str(netlist)], transition, top / name)
    return started


def test_a_flip_flop_that_is_never_transparent_at_both_ends_counts_right_with_any_edge(runs):
    # by hand: the divider changes once at each of the ten edges, and the register's two stages
    # change wherever their bit sequence changes
    changes = sum(a != b for a, b in zip(bench.expected_shift(1), bench.expected_shift(1)[1:]))
    changes += sum(a != b for a, b in zip(bench.expected_shift(2), bench.expected_shift(2)[1:]))
    assert runs["edge"] == {"divide_wrong": 0, "divide_changes": 10, "shift_wrong": 0, "shift_changes": changes}


def test_latches_that_are_both_open_while_the_clock_crosses_miscount_with_slow_edges(runs):
    assert runs["overlap"]["divide_wrong"] > 0
    assert runs["overlap"]["shift_wrong"] > 0
    # the same stand-in crosses 0.2 V in under a picosecond with 2 ps edges
    assert runs["overlap_fast"]["divide_wrong"] == 0
    assert runs["overlap_fast"]["shift_wrong"] == 0


# command line

@pytest.mark.parametrize("words, message", [
    (["--transition-ps", "16", "--header", "h.spice"], "--header needs --supply-v"),
    (["--transition-ps", "16", "--corner", "tt", "--supply-v", "3.3"], "go with --header"),
    (["--transition-ps", "0", "--corner", "tt"], "above 0"),
    (["--transition-ps", "301", "--corner", "tt"], "up to 300"),
    (["--lib", "absent.lib", "--corner", "tt"], "cannot read"),
    (["--transition-ps", "16", "--corner", "tt", "--netlist", "absent.spice"], "no netlist"),
])
def test_a_bad_argument_fails_in_one_line(tmp_path, capsys, words, message):
    assert bench.main(words + ["--run", str(tmp_path / "run")]) == 1
    error = capsys.readouterr().err
    assert error.startswith("slowclock: ") and message in error and error.count("\n") == 1
    assert not (tmp_path / "run").exists()


def test_the_command_of_the_bench_names_the_corner_liberty():
    import tomllib

    config = tomllib.loads((ROOT / "signoff" / "apexcml.toml").read_text())
    entry = next(item for item in config["bench"] if item["name"] == bench.PREFIX)
    assert entry["cell"] == "cml_dff"
    assert "--lib lib/apexcml_$SIGNOFF_CORNER.lib" in entry["command"]
    assert "--netlist $SIGNOFF_NETLIST" in entry["command"]
