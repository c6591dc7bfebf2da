"""Second look at the datasheet figures that signoff does not simulate again."""

import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import Error, char, cores, printed, session, toggle

# Each kind of figure and the one point where it is looked at again. A point must be in the
# build. The kinds in EVERY_ROW need no simulation of their own, so they are held on every
# other row of the build as well.
POINTS = (
    ("tail", "cml_buf", "tt"),
    ("swing", "cml_buf", "tt"),
    ("delay", "cml_buf", "tt"),
    ("toggle", "cml_buf", "tt"),
    ("divider", "cml_dff", "tt"),
    ("supply", "cml_buf", "bcs"),
)
EVERY_ROW = ("tail", "swing", "delay")

TOLERANCE = 0.05
# The fanout-of-one delay is taken between differential zero crossings and the tables between
# single-ended 50 % points, which differ by up to a quarter on the cells so far.
DELAY_SPAN = 0.4
TOGGLE_SPAN = 0.05
PERIODS = 20
MEASURED_PERIODS = 5
POINTS_PER_PERIOD = 400
# the pin stack that the extracted netlist puts in series with each load
STACK_OHM = 6.1
PROBE_MA = 1
ROW_KEYS = ("cell", "corner", "tail_ma", "vdeg_mv", "swing_mv", "delay_ps", "capacitance_ff",
            "toggle_ghz", "full_switch_mv")
SUPPLY_KEYS = ("cell", "point", "supply_ma", "temp", "state")


# decks

def probe_deck(corner, widths):
    """One degeneration-sized rppd of each width (um) on 1 mA, in one operating point."""
    lines = session.models(f"crosscheck: rppd probe, {corner['name']}, {session.number(corner['temp'])} C", corner, [])
    lines.append("* l = 1.12 um, as the degeneration resistor of a tail")
    for width in widths:
        lines += [
            f"Xprobe{width} probe{width} 0 0 rppd w={width}u l=1.12u b=0",
            f"Iprobe{width} 0 probe{width} {PROBE_MA}m",
        ]
    lines += [".control", "set num_threads = 1", "op"]
    for width in widths:
        lines += [
            f"let ohm = v(probe{width}) / {PROBE_MA}m",
            f"echo \"check.{probe_name(width)} = $&ohm\"",
        ]
    lines += ["echo \"check.done = 1\"", ".endc", ".end", ""]
    return "\n".join(lines)


def probe_name(width):
    return f"ohm_w{width}"


def toggle_deck(cell, corner, extracted):
    """The toggle sine just below and just above the reported rate, longer and finer than char's sweep."""
    text = char.sweep_deck(cell, corner, extracted).rstrip().removesuffix(".end")
    rate = corner["toggle_ghz"]
    first, second = (output.lower() for output in cell.functions)
    lines = [text, ".control", "set num_threads = 1"]
    for name, ghz in (("below", rate * (1 - TOGGLE_SPAN)), ("above", rate * (1 + TOGGLE_SPAN))):
        period = 1e-9 / ghz
        stop = PERIODS * period
        since = (PERIODS - MEASURED_PERIODS) * period
        step = period / POINTS_PER_PERIOD
        lines += [
            f"alter @vdiff[sin] = [ 0 {session.SWING} {session.number(ghz * 1e9)} ]",
            f"tran {session.number(step)} {session.number(stop)} 0 {session.number(step)}",
            f"let output = v({first}) - v({second})",
            f"meas tran top max output from={session.number(since)} to={session.number(stop)}",
            f"meas tran bottom min output from={session.number(since)} to={session.number(stop)}",
            "let amplitude_mv = 500 * (top - bottom)",
            f"echo \"check.{name}_mv = $&amplitude_mv\"",
        ]
    lines += ["echo \"check.done = 1\"", ".endc", ".end", ""]
    return "\n".join(lines)


def read(text, names):
    figures = printed.read(text, "check")
    for name in (*names, "done"):
        if name not in figures:
            raise Error(f"the check printed no check.{name}")
    return figures


# judging

def near(found, expected, what, tolerance=TOLERANCE):
    if expected <= 0 or abs(found - expected) > tolerance * expected:
        raise Error(f"{what}: {found:.4g} against {expected:.4g} by hand, more than {100 * tolerance:.0f} % apart")


def judge_tail(data, resistor):
    """The tail current in every state against Vdeg over the probe's resistance."""
    lines = []
    for state in sorted(data["tail_ma"]):
        tail = data["tail_ma"][state]
        hand = data["vdeg_mv"][state] / resistor
        near(tail, hand, f"{data['cell']} {data['corner']} {state}: tail current (mA)")
        lines.append(f"{data['cell']} {data['corner']} {state}: tail {tail:.4g} mA against {hand:.4g}")
    return lines


def judge_swing(data, resistor):
    """The swing against the tail current times the load and its pin stack.

    The hand swing takes the whole tail on one side, which holds where the cell switches
    completely, so it is held in the state of the greatest swing and the others are printed.
    """
    lines = []
    for state in sorted(data["swing_mv"]):
        swing = data["swing_mv"][state]
        hand = data["tail_ma"][state] * (resistor + STACK_OHM)
        lines.append(
            f"{data['cell']} {data['corner']} {state}: swing {swing:.4g} mV against {hand:.4g}, "
            f"{100 * (swing - hand) / hand:+.1f} %"
        )
    widest = max(data["swing_mv"], key=lambda state: data["swing_mv"][state])
    near(
        data["swing_mv"][widest], data["tail_ma"][widest] * (resistor + STACK_OHM),
        f"{data['cell']} {data['corner']} {widest}: swing (mV)",
    )
    return lines


def judge_toggle(data, figures):
    """The rule-1 swing must lie between the amplitudes just below and just above the rate."""
    limit = char.RULE1_FACTOR * data["full_switch_mv"]
    below, above = figures["below_mv"], figures["above_mv"]
    rate = data["toggle_ghz"]
    if not below >= limit > above:
        raise Error(
            f"{data['cell']} {data['corner']}: the toggle rate {rate:g} GHz does not lie between the second runs "
            f"({below:.1f} mV at -{100 * TOGGLE_SPAN:.0f} %, {above:.1f} mV at +{100 * TOGGLE_SPAN:.0f} %, "
            f"rule-1 swing {limit:.1f} mV)"
        )
    return [
        f"{data['cell']} {data['corner']}: toggle {rate:g} GHz, {below:.1f} mV below and {above:.1f} mV above "
        f"against {limit:.1f} mV"
    ]


def table_delay(grid, slew, load):
    """A delay table read between its grid points, slew along the rows and load along each row."""
    rows = [float(np.interp(load, session.LOADS_FF, row)) for row in grid]
    return float(np.interp(slew, session.SLEWS_PS, rows))


def judge_delay(data, buffer):
    """The fanout-of-one delay against the cell's own table at the chain's point.

    The chain's driver is a cml_buf fed by an 8 ps ramp and loaded by the cell's first input,
    and its load is a cml_buf, so the table is read at the driver's rising transition into
    that input and at the input capacitance of a cml_buf. The mean of rise and fall must lie
    within 40 % of the table's mean there, which a delay off by a factor of 2 misses.
    """
    first = (data["clock_tables"]["Q"] if data.get("kind") == "ff"
             else next(arc for name, arc in sorted(data["tables"].items()) if name.endswith(">Y")))
    pin = "CLK" if data.get("kind") == "ff" else "A"
    slew = table_delay(buffer["tables"]["A>Y"]["transition_rise"], session.CHAIN_SLEW_PS, data["capacitance_ff"][pin])
    load = buffer["capacitance_ff"]["A"]
    expected = (table_delay(first["delay_rise"], slew, load) + table_delay(first["delay_fall"], slew, load)) / 2
    found = data["delay_ps"]
    text = (f"{data['cell']} {data['corner']}: fanout-of-one delay {found:.2f} ps against {expected:.2f} ps "
            f"from its table at {slew:.1f} ps and {load:.1f} fF, {100 * (found / expected - 1):+.0f} %")
    if not abs(found / expected - 1) <= DELAY_SPAN:
        raise Error(text + f", more than {100 * DELAY_SPAN:.0f} % apart")
    return [text]


def judge_supply(supply, vdeg_mv, resistor):
    """The bcs supply current against Vdeg over the probe's resistance at the same point.

    The VCC of a cell without followers feeds only the loads of its switch pair, so its current
    is the tail's emitter current less the three base currents, which come from VCS and the
    inputs. Vdeg is read at the tail emitter, ahead of the wiring to the resistor, which puts
    the hand figure high as in the tail check. Both keep the current a few per cent under
    Vdeg / R, inside the 5 % of the other hand checks, which a factor of 2 either way misses
    by far.
    """
    hand = vdeg_mv / resistor
    where = f"{supply['cell']} {supply['point']['name']} {supply['temp']:g} C, state {supply['state']}"
    near(supply["supply_ma"], hand, f"{where}: supply current (mA)")
    return [
        f"{where}: supply {supply['supply_ma']:.4g} mA against {hand:.4g} mA by hand "
        f"({vdeg_mv:.1f} mV over {resistor:.1f} ohm), {100 * (supply['supply_ma'] / hand - 1):+.1f} %"
    ]


# what char left in the build

def load(path, keys):
    try:
        data = json.loads(Path(path).read_text())
    except OSError as error:
        raise Error(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise Error(f"{path} is not JSON: {error}") from None
    if not isinstance(data, dict):
        raise Error(f"{path} is not a result")
    missing = [key for key in keys if key not in data]
    if missing:
        raise Error(f"{path} has no {missing[0]}")
    return data


def point_path(build, kind, cell, corner):
    if kind == "supply":
        return build / "char" / cell / corner / "supply.json"
    return build / "char" / cell / corner / "result.json"


def results(build):
    """Every result.json under build/char by (cell, corner), after each point is found there."""
    for kind, cell, corner in POINTS:
        path = point_path(build, kind, cell, corner)
        if not path.is_file():
            raise Error(f"no {path}, which the {kind} check needs; run python3 -m apexcml char {cell} first")
    known = char.characterised()
    rows = {}
    for path in sorted((build / "char").glob("*/*/result.json")):
        data = load(path, ROW_KEYS)
        if (data["cell"], data["corner"]) != (path.parent.parent.name, path.parent.name):
            raise Error(f"{path} holds {data['cell']} at {data['corner']}")
        if data["cell"] not in known:
            raise Error(f"{path} holds {data['cell']}, which char does not know")
        rows[data["cell"], data["corner"]] = data
    for cell, corner in rows:
        if ("cml_buf", corner) not in rows:
            raise Error(f"no cml_buf result at {corner}, whose tables the delay check reads")
    return rows


def supply_figures(build, cell):
    """The bcs supply result and the Vdeg of its state, from the supply session's own log."""
    supply = load(point_path(build, "supply", cell, char.SUPPLY_POINT["name"]), SUPPLY_KEYS)
    if supply["point"] != char.SUPPLY_POINT:
        raise Error(f"{cell}: the supply result was taken at {supply['point']}, not at {char.SUPPLY_POINT}")
    folder = build / "char" / cell / char.SUPPLY_POINT["name"] / char.temperature_folder(supply["temp"])
    log = folder / "supply.log"
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise Error(f"cannot read {log}: {error.strerror}") from None
    try:
        figures = char.read_figures(text)
    except Error as error:
        raise Error(f"{log}: {error}") from None
    state = supply["state"]
    for key in ("supply_ma", "vdeg_mv"):
        if f"dc.{state}.{key}" not in figures:
            raise Error(f"{log} has no char.dc.{state}.{key}")
    # Hold the log to the result, so that a log of another char run is never read.
    if round(figures[f"dc.{state}.supply_ma"], 5) != supply["supply_ma"]:
        raise Error(f"{log} gives {figures[f'dc.{state}.supply_ma']:.5f} mA in state {state}, "
                    f"the supply result {supply['supply_ma']:.5f} mA")
    return supply, figures[f"dc.{state}.vdeg_mv"]


def cell_with_ports(name):
    cell = char.characterised()[name]
    cell.ports = char.cdl.subckt_ports(char.ROOT / "cells" / name / f"{name}.cdl", name)
    return cell


def point(kind):
    return next((cell, corner) for known, cell, corner in POINTS if known == kind)


# sessions

def divider_work(cell, corner, rate):
    def work(folder):
        return toggle.confirm(folder, corner, char.netlists(cell), rate)
    return work


def toggle_work(cell, corner):
    def work(folder):
        text = session.ngspice(folder, {"check.sp": toggle_deck(cell, corner, char.netlists(cell))}, "check.sp")
        return read(text, ("below_mv", "above_mv"))
    return work


def probe_work(corner, widths):
    def work(folder):
        text = session.ngspice(folder, {"probe.sp": probe_deck(corner, widths)}, "probe.sp")
        figures = read(text, [probe_name(width) for width in widths])
        return {width: figures[probe_name(width)] for width in widths}
    return work


def sessions(build, rows):
    """(name, folder, work) of every ngspice session, the longest first."""
    table = session.corners()
    known = char.characterised()
    root = build / "crosscheck"
    found = []

    cell, corner = point("divider")
    work = divider_work(cell_with_ports(cell), table[corner] | {"name": corner}, rows[cell, corner]["toggle_ghz"])
    found.append(("divider", root / f"divider_{cell}_{corner}", work))

    cell, corner = point("toggle")
    setting = table[corner] | {"name": corner, "toggle_ghz": rows[cell, corner]["toggle_ghz"]}
    found.append(("toggle", root / f"toggle_{cell}_{corner}", toggle_work(cell_with_ports(cell), setting)))

    # one probe at each corner of the rows, with a resistor of every width they use
    for corner in sorted({corner for _, corner in rows}):
        widths = sorted({known[cell].units for cell, at in rows if at == corner})
        found.append((f"probe {corner}", root / f"probe_{corner}", probe_work(table[corner] | {"name": corner}, widths)))

    cell, corner = point("supply")
    if corner in {at for _, at in rows}:
        raise Error(f"the supply point {corner} is also a corner of the rows")
    supply, _ = supply_figures(build, cell)
    setting = char.SUPPLY_POINT | {"temp": supply["temp"]}
    found.append((f"probe {corner}", root / f"probe_{corner}", probe_work(setting, [known[cell].units])))
    return found


def run(build, jobs=1):
    build = Path(build)
    rows = results(build)
    planned = sessions(build, rows)

    # one ngspice thread each, as many at once as there are jobs
    def one(session):
        name, folder, work = session
        try:
            return work(folder)
        except Error as error:
            raise Error(f"{name} session in {folder}: {error}") from None

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        outcomes = dict(zip((name for name, *_ in planned), pool.map(one, planned)))

    known = char.characterised()
    lines = []
    for name, outcome in outcomes.items():
        if name.startswith("probe "):
            widths = ", ".join(f"{ohm:.1f} ohm at w = {width} um" for width, ohm in outcome.items())
            lines.append(f"{name}: rppd {widths}")
    for (cell, corner), data in sorted(rows.items()):
        resistor = outcomes[f"probe {corner}"][known[cell].units]
        try:
            lines += judge_tail(data, resistor) + judge_swing(data, resistor) + judge_delay(data, rows["cml_buf", corner])
        except KeyError as error:
            raise Error(f"the result of {cell} at {corner} has no {error.args[0]}") from None
    lines += judge_toggle(rows[point("toggle")], outcomes["toggle"])
    cell, corner = point("divider")
    lines.append(f"{cell} {corner}: {outcomes['divider']}")
    cell, corner = point("supply")
    supply, vdeg = supply_figures(build, cell)
    lines += judge_supply(supply, vdeg, outcomes[f"probe {corner}"][known[cell].units])
    return lines


def main(argv=None):
    words = sys.argv[1:] if argv is None else list(argv)
    try:
        if len(words) != 1:
            raise Error("usage: python3 -m apexcml.crosscheck BUILD")
        for line in run(words[0], cores()):
            print(line)
    except Error as error:
        sys.stderr.write(f"crosscheck: {error}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
