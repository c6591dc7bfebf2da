"""The divider of toggle_cml_dff run again at its max_ghz and one step above, longer and finer.

The bench's figure comes from signoff's spec/values.csv or from apexcml char's own run of the
same deck; both are held to the second run here.
"""

import csv
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import Error, ROOT, printed, session

BENCH = ROOT / "benches" / "toggle_cml_dff.sp"
ROW = "toggle_cml_dff"
CELLS = ("bias_vcs", "cml_dff", "cml_buf")

# the bench runs 24 periods at 80 points, the last 8 judged; this run is longer and finer
PERIODS = 64
SETTLE_PERIODS = 32
POINTS_PER_PERIOD = 160
SPAN_PERIODS = 2
WINDOW = (PERIODS - SETTLE_PERIODS) * POINTS_PER_PERIOD
SPANS = (PERIODS - SETTLE_PERIODS) // SPAN_PERIODS
CROSSINGS = (PERIODS - SETTLE_PERIODS) // 2


def fail(message):
    raise Error(message)


def read_max_ghz(path, corner):
    """max_ghz of the corner and the netlist it was run on ("schematic" or "layout")."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")
    found = []
    for row in rows:
        if not {"row", "where", "value", "netlist"} <= set(row):
            fail(f"{path} has no row, where, value and netlist columns")
        if row["row"] == ROW and row["where"] == corner:
            try:
                value = float(row["value"])
            except (TypeError, ValueError):
                fail(f"{path}: {ROW} at {corner} is not a number: {row['value']!r}")
            if not math.isfinite(value):
                fail(f"{path}: {ROW} at {corner} is not a number: {row['value']!r}")
            if row["netlist"] not in ("schematic", "layout"):
                fail(f"{path}: {ROW} at {corner} was run on an unknown netlist: {row['netlist']!r}")
            found.append((value, row["netlist"]))
    if not found:
        fail(f"{path} has no {ROW} at {corner}")
    if len(set(found)) > 1:
        fail(f"{path} has {len(found)} different {ROW} values at {corner}")
    return found[0]


def bench_parts(text):
    """The bench's circuit, its receiver sweep, its clock alter line and the grid of its search."""
    lines = text.splitlines()
    try:
        control = lines.index(".control")
        rule1 = next(index for index, line in enumerate(lines) if line.startswith("set rule1 = "))
    except (ValueError, StopIteration):
        fail(f"{BENCH.name} has no .control block or rule-1 line")
    alters = [line.strip() for line in lines if line.strip().startswith("alter @vclk[sin]")]
    if len(alters) != 1 or "$&hertz" not in alters[0]:
        fail(f"{BENCH.name} has not exactly one alter line of the clock")
    settings = {}
    for line in lines:
        words = line.split()
        if len(words) == 4 and words[0] == "set" and words[1] in ("grid_low", "grid_high", "grid_step") and words[2] == "=":
            if words[1] in settings:
                fail(f"{BENCH.name} sets {words[1]} twice")
            try:
                settings[words[1]] = float(words[3])
            except ValueError:
                fail(f"{BENCH.name}: {words[1]} is not a number")
    for name in ("grid_low", "grid_high", "grid_step"):
        if name not in settings:
            fail(f"{BENCH.name} sets no {name}")
    low, high, step = settings["grid_low"], settings["grid_high"], settings["grid_step"]
    if step <= 0 or high <= low:
        fail(f"{BENCH.name}: the search grid from {low:g} to {high:g} GHz in {step:g} GHz steps is empty")
    count = round((high - low) / step)
    grid = [low + step * index for index in range(count + 1)]
    return "\n".join(lines[1:control]), "\n".join(lines[control + 1: rule1 + 1]), alters[0], grid


def step_above(grid, ghz):
    if ghz not in grid:
        fail(f"{ghz:g} GHz is not a point of the bench's sweep")
    index = grid.index(ghz)
    if index == len(grid) - 1:
        fail(f"{ghz:g} GHz is the last point of the bench's sweep")
    return grid[index + 1]


def netlists(kind):
    if kind == "schematic":
        paths = [ROOT / "cells" / cell / f"{cell}.cdl" for cell in CELLS]
    else:
        paths = [ROOT / "build" / "extracted" / f"{cell}.spice" for cell in CELLS]
    for path in paths:
        if not path.is_file():
            fail(f"no netlist {path}")
    return paths


def deck(corner, includes, bench_text, points):
    circuit, receiver, alter, _ = bench_parts(bench_text)
    title = f"toggle_second: cml_dff divider at {', '.join(f'{ghz:g}' for _, ghz in points)} GHz, {corner['name']}"
    lines = [
        *session.models(title, corner, includes),
        circuit,
        ".control",
        receiver,
        'echo "second.rule1_mv = $&rule1_mv"',
    ]
    first = SETTLE_PERIODS * POINTS_PER_PERIOD
    span = SPAN_PERIODS * POINTS_PER_PERIOD
    for label, ghz in points:
        lines += [
            f"let period = 1e-9 / {ghz:g}",
            f"let step = period / {POINTS_PER_PERIOD}",
            f"let stop = {PERIODS} * period",
            f"let hertz = {ghz:g} * 1e9",
            alter,
            "tran $&step $&stop 0 $&step",
            "linearize",
            "let output = (v(q) - v(q_n)) * 1000",
            f"let window = output[{first}, {first + WINDOW}]",
            "let above = window gt 0",
            f"let rising = above[1, {WINDOW}] - above[0, {WINDOW - 1}]",
            f"let crossings = {WINDOW} * mean(rising gt 0.5)",
            "let amplitude_mv = 1e6",
            "let span = 0",
            f"while span < {SPANS}",
            f"  let peak = vecmax(window[span * {span}, span * {span} + {span}])",
            f"  let trough = vecmin(window[span * {span}, span * {span} + {span}])",
            "  let amplitude_mv = min(amplitude_mv, min(peak, -trough))",
            "  let span = span + 1",
            "end",
            f'echo "second.{label}.ghz = {ghz:g}"',
            f'echo "second.{label}.crossings = $&crossings"',
            f'echo "second.{label}.amplitude_mv = $&amplitude_mv"',
        ]
    lines += ['echo "second.done = 1"', ".endc", ".end", ""]
    return "\n".join(lines)


def divides(figures, label):
    """(passes, crossings, least peak in mV) of one point, as the bench judges a point."""
    for name in ("crossings", "amplitude_mv"):
        if f"{label}.{name}" not in figures:
            fail(f"the run printed no second.{label}.{name}")
    crossings = figures[f"{label}.crossings"]
    if abs(crossings - round(crossings)) > 1e-6:
        fail(f"the upward crossings at the {label} point are not a whole number: {crossings}")
    amplitude = figures[f"{label}.amplitude_mv"]
    return round(crossings) == CROSSINGS and amplitude >= figures["rule1_mv"], round(crossings), amplitude


def judge(figures, max_ghz, above_ghz):
    """One line that confirms the bench's figure; Error when the second run disagrees."""
    if figures.get("done") != 1 or "rule1_mv" not in figures:
        fail("the run ended before its last figure")
    at_pass, at_crossings, at_amplitude = divides(figures, "at")
    above_pass, above_crossings, above_amplitude = divides(figures, "above")
    rule1 = figures["rule1_mv"]
    if not at_pass:
        fail(f"does not divide at {max_ghz:g} GHz: {at_crossings} of {CROSSINGS} upward crossings, "
             f"least peak {at_amplitude:.1f} mV against {rule1:.1f} mV")
    if above_pass:
        fail(f"still divides one step above, at {above_ghz:g} GHz: least peak {above_amplitude:.1f} mV "
             f"against {rule1:.1f} mV")
    return (f"the divider divides at {max_ghz:g} GHz (least peak {at_amplitude:.1f} mV, rule 1 "
            f"{rule1:.1f} mV) and fails at {above_ghz:g} GHz ({above_crossings} of {CROSSINGS} upward "
            f"crossings, least peak {above_amplitude:.1f} mV), over {PERIODS} periods at {POINTS_PER_PERIOD} "
            "points a period")


def confirm(folder, corner, includes, max_ghz):
    bench_text = BENCH.read_text()
    _, _, _, grid = bench_parts(bench_text)
    above_ghz = step_above(grid, max_ghz)

    # The two points run as two sessions at once, each with its own sweep of the receiver.
    def run(point):
        text = deck(corner, includes, bench_text, [point])
        try:
            figures = printed.read(session.ngspice(Path(folder) / point[0], {"second.sp": text}, "second.sp"), "second")
        except Error as error:
            fail(f"{point[0]} point: {error}")
        if figures.get("done") != 1 or "rule1_mv" not in figures:
            fail(f"the run of the {point[0]} point ended before its last figure")
        return figures

    with ThreadPoolExecutor(max_workers=2) as pool:
        at, above = pool.map(run, [("at", max_ghz), ("above", above_ghz)])
    if at["rule1_mv"] != above["rule1_mv"]:
        fail(f"the two runs found different rule-1 swings, {at['rule1_mv']:g} and {above['rule1_mv']:g} mV")
    return judge(at | above, max_ghz, above_ghz)
