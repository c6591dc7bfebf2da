"""Slow-clock bench of cml_dff: a divider and a shift register clocked with the slowest edge that Liberty allows."""

import argparse
import math
import re
import sys
from pathlib import Path

from . import Error, ROOT, finite_number, liberty
from .session import SWING, VBB_BELOW_VDD, corners, models, ngspice, number

CELL = "cml_dff"
CLOCK_PINS = ("CLK", "CLK_N")
PREFIX = "slow_clock_cml_dff"

# clock and judged periods
CLOCK_GHZ = 1.0
PERIODS = 10
# Where Liberty sets no bound, the bench takes the slowest edge a 1 GHz trapezoid can have,
# ramps that fill each half period (300 ps from 20 % to 80 %).
SLOWEST_PS = 0.6 * 500 / CLOCK_GHZ

# shift register data, one bit for each rising edge, moved half a period before it
PATTERN = (1, 1, 0, 1, 0, 0, 0, 1, 1, 0)
DATA_TRANSITION_PS = 8

# Q - Q_N must pass this far beyond zero to count as a change, so that numerical ripple on a
# settled output or a clock feedthrough of a few mV is not read as a change
BAND_V = 0.05
STEP_PS = 1.0

UNIT = re.compile(r'^\s*time_unit\s*:\s*"([^"]*)"\s*;', re.MULTILINE)
DEFAULT = re.compile(r"^\s*default_max_transition\s*:\s*([^;\s]*)\s*;", re.MULTILINE)
PIN_BOUND = re.compile(r"^\s*max_transition\s*:\s*([^;\s]*)\s*;", re.MULTILINE)


def period_ps():
    return 1000 / CLOCK_GHZ


# Liberty

def pin_body(cell, pin):
    """Body of a pin group inside the cell body, as our own files lay it out."""
    start = re.search(rf"^    pin \({re.escape(pin)}\) \{{$", cell, re.MULTILINE)
    if not start:
        raise Error(f"cell {CELL} has no pin {pin}")
    end = re.search(r"^    \}$", cell[start.end():], re.MULTILINE)
    if not end:
        raise Error(f"pin {pin} is not closed in the Liberty file")
    return cell[start.end(): start.end() + end.start()]


def bound_in(text, pattern, what):
    found = pattern.findall(text)
    if len(found) > 1:
        raise Error(f"{what} is set {len(found)} times")
    if not found:
        return None
    value = finite_number(found[0], what)
    if value <= 0:
        raise Error(f"{what} is {value:g}, not a positive time")
    return value


def clock_bound_ps(text):
    """The slowest clock transition in ps that the Liberty file allows on CLK or CLK_N of cml_dff,
    or None where it sets no bound. A pin's own max_transition takes the place of the library's
    default_max_transition."""
    units = UNIT.findall(text)
    if units != ["1ps"]:
        raise Error(f"the Liberty file's time_unit is {units or 'missing'}, not 1ps")
    cell = liberty.cell_text(text, CELL)
    header = text[: text.find(f"  cell ({CELL})")]
    default = bound_in(header, DEFAULT, "default_max_transition")
    bounds = []
    for pin in CLOCK_PINS:
        own = bound_in(pin_body(cell, pin), PIN_BOUND, f"max_transition of {CELL} {pin}")
        bounds.append(own if own is not None else default)
    if None in bounds:
        return None
    return max(bounds)


def read_bound(path):
    return clock_bound_ps(liberty.read(path))


def bench_transition_ps(bound):
    if bound is None:
        return SLOWEST_PS
    if bound > SLOWEST_PS:
        raise Error(f"Liberty allows {bound:g} ps on the clock, slower than the {SLOWEST_PS:g} ps that a "
                    f"{CLOCK_GHZ:g} GHz trapezoid can have")
    return bound


# deck

def rising_edges_ps():
    """50 % points of the rising clock edges that the bench judges."""
    return [period_ps() * (index + 1) for index in range(PERIODS)]


def clock_source(name, start, end, transition_ps):
    ramp = transition_ps / 0.6
    delay = period_ps() - ramp / 2
    top = period_ps() / 2 - ramp
    values = (start, end, delay * 1e-12, ramp * 1e-12, ramp * 1e-12, max(top, 0) * 1e-12, period_ps() * 1e-12)
    return f"V{name} {name} 0 pulse(" + " ".join(number(value) for value in values) + ")"


def data_points(bits, low, high):
    """PWL of D: the first bit from the start, each later one moved half a period before its edge."""
    ramp = DATA_TRANSITION_PS / 0.6
    level = high if bits[0] else low
    points = [0, level]
    for edge, bit in zip(rising_edges_ps()[1:], bits[1:]):
        centre = edge - period_ps() / 2
        points += [(centre - ramp / 2) * 1e-12, level]
        level = high if bit else low
        points += [(centre + ramp / 2) * 1e-12, level]
    return points


def pwl(points):
    return "pwl(" + " ".join(number(value) for value in points) + ")"


def stop_ps():
    return rising_edges_ps()[-1] + period_ps() / 2


OUTPUTS = ("div", "first", "second")


def deck(corner, extracted, transition_ps):
    low, high = corner["vdd"] - SWING, corner["vdd"]
    title = f"{PREFIX}: divider and shift register at {CLOCK_GHZ:g} GHz with {transition_ps:g} ps clock edges"
    lines = models(title, corner, extracted)
    lines += [
        ".options method=gear reltol=1e-4",
        "",
        "* supplies and bias",
        "Vvcc vcc 0 {vdd}",
        f"Vvbb vbb 0 {{vdd-{number(VBB_BELOW_VDD)}}}",
        "Xbias vcs vbb vcc 0 bias_vcs",
        "",
        "* differential trapezoid clock at L1",
        clock_source("clk", low, high, transition_ps),
        clock_source("clk_n", high, low, transition_ps),
        "",
        "* divider with Q into D_N and Q_N into D, loaded by the next divider",
        "Xdiv div_n div clk clk_n div div_n vcs vbb vcc 0 cml_dff",
        "Xnext next_n next div div_n next next_n vcs vbb vcc 0 cml_dff",
        "",
        "* two-stage shift register, D moved half a period before each edge",
        f"Vd d 0 {pwl(data_points(PATTERN, low, high))}",
        f"Vd_n d_n 0 {pwl(data_points([1 - bit for bit in PATTERN], low, high))}",
        "Xfirst d d_n clk clk_n first first_n vcs vbb vcc 0 cml_dff",
        "Xsecond first first_n clk clk_n second second_n vcs vbb vcc 0 cml_dff",
        "",
        "* no reset, so every flip-flop starts with Q held low",
        ".ic " + " ".join(f"v({net})={number(low)} v({net}_n)={number(high)}" for net in OUTPUTS + ("next",)),
        "",
        ".control",
        "set num_threads = 1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt = 7",
        "save " + " ".join(f"{net} {net}_n" for net in OUTPUTS),
        f"tran {number(STEP_PS * 1e-12)} {number(stop_ps() * 1e-12)} 0 {number(STEP_PS * 1e-12)}",
        "wrdata outputs.txt " + " ".join(f"v({net})-v({net}_n)" for net in OUTPUTS),
        "echo done",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# judging

def read_outputs(text, names=OUTPUTS):
    """Times in ps and Q - Q_N in V of each output from ngspice's wrdata file."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 3:
        raise Error("the waveform file holds no samples")
    columns = len(names) + 1
    if len(lines[0]) != columns:
        raise Error(f"the waveform file has {len(lines[0])} columns, not {columns}")
    times, traces = [], {name: [] for name in names}
    for line_number, words in enumerate(lines[1:], 2):
        if len(words) != columns:
            raise Error(f"line {line_number} of the waveform file has {len(words)} columns, not {columns}")
        values = [finite_number(word, f"line {line_number} of the waveform file") for word in words]
        if times and values[0] * 1e12 <= times[-1]:
            raise Error(f"line {line_number} of the waveform file goes back in time")
        times.append(values[0] * 1e12)
        for name, value in zip(names, values[1:]):
            traces[name].append(value)
    if times[-1] < stop_ps() - STEP_PS:
        raise Error(f"the waveform file ends at {times[-1]:g} ps, before {stop_ps():g} ps")
    return times, traces


def changes(times, values, band=BAND_V):
    """(time, new state) of each change of a differential output, read with a band of +-band
    about zero, and the state it starts in (None until it first leaves the band)."""
    state, found, first = None, [], None
    for time, value in zip(times, values):
        now = 1 if value >= band else 0 if value <= -band else None
        if now is None or now == state:
            continue
        if state is None:
            first = now
        else:
            found.append((time, now))
        state = now
    return first, found


def expected_divider():
    return [index % 2 for index in range(PERIODS + 1)]


def expected_shift(stage):
    """States of a shift register stage: the bit of the edge stage - 1 before, after a start at 0."""
    return [0] * stage + list(PATTERN[: PERIODS + 1 - stage])


def wrong_periods(times, values, expected):
    """Periods, each from half a period before its rising edge to half a period after, in which the
    output does not change exactly as the expected states (the state before the first edge
    first) say, or ends in another state."""
    first, found = changes(times, values)
    wrong, total = 0, 0
    for index, edge in enumerate(rising_edges_ps(), 1):
        start, end = edge - period_ps() / 2, edge + period_ps() / 2
        inside = [state for time, state in found if start <= time < end]
        before = [state for time, state in found if time < end]
        state = before[-1] if before else first
        total += len(inside)
        if len(inside) != abs(expected[index] - expected[index - 1]) or state != expected[index]:
            wrong += 1
    return wrong, total


def judge(times, traces):
    divide_wrong, divide_changes = wrong_periods(times, traces["div"], expected_divider())
    first_wrong, first_changes = wrong_periods(times, traces["first"], expected_shift(1))
    second_wrong, second_changes = wrong_periods(times, traces["second"], expected_shift(2))
    return {
        "divide_wrong": divide_wrong,
        "divide_changes": divide_changes,
        "shift_wrong": first_wrong + second_wrong,
        "shift_changes": first_changes + second_changes,
    }


def run(corner, extracted, transition_ps, folder):
    """Figures of one run, in a subfolder that is emptied first, since signoff logs into the folder itself."""
    folder = Path(folder) / "ngspice"
    ngspice(folder, {"slow_clock.sp": deck(corner, extracted, transition_ps)}, "slow_clock.sp")
    try:
        text = (folder / "outputs.txt").read_text()
    except OSError as error:
        raise Error(f"ngspice wrote no waveform file: {error.strerror}") from None
    return judge(*read_outputs(text))


# command line

def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m apexcml.slowclock", description=__doc__)
    bound = parser.add_mutually_exclusive_group(required=True)
    bound.add_argument("--lib", help="Liberty file whose clock bound on cml_dff sets the edge")
    bound.add_argument("--transition-ps", type=float, help="clock edge from 20 %% to 80 %%, for studies")
    where = parser.add_mutually_exclusive_group(required=True)
    where.add_argument("--corner", choices=("tt", "ss"), help="the kit's models at a sign-off corner")
    where.add_argument("--header", help="signoff's header file of a corner, with --supply-v and --celsius")
    parser.add_argument("--supply-v", type=float)
    parser.add_argument("--celsius", type=float)
    parser.add_argument("--netlist", default=str(ROOT / "build" / "extracted" / f"{CELL}.spice"))
    parser.add_argument("--fixture", default=str(ROOT / "build" / "extracted" / "bias_vcs.spice"))
    parser.add_argument("--run", default=str(ROOT / "build" / "slow_clock"))
    return parser.parse_args(argv)


def corner_of(args):
    if args.corner:
        if args.supply_v is not None or args.celsius is not None:
            raise Error("--supply-v and --celsius go with --header")
        return dict(corners()[args.corner], name=args.corner)
    if args.supply_v is None or args.celsius is None:
        raise Error("--header needs --supply-v and --celsius as well")
    from .rail import header_corner

    return header_corner(args.header, args.supply_v, args.celsius)


def main(argv=None):
    try:
        args = arguments(sys.argv[1:] if argv is None else argv)
        if args.transition_ps is not None:
            transition = args.transition_ps
            if not (math.isfinite(transition) and 0 < transition <= SLOWEST_PS):
                raise Error(f"--transition-ps needs a time above 0 and up to {SLOWEST_PS:g} ps, not {transition:g}")
        else:
            transition = bench_transition_ps(read_bound(args.lib))
        corner = corner_of(args)
        extracted = []
        for path in (args.netlist, args.fixture):
            if not Path(path).is_file():
                raise Error(f"no netlist at {path} (make extract writes it)")
            extracted.append(str(Path(path).resolve()))
        figures = run(corner, extracted, transition, args.run)
    except Error as error:
        message = " ".join(str(error).splitlines())
        sys.stderr.write(f"slowclock: {message}\n")
        return 1
    print(f"clock_transition_ps = {transition:g}")
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
