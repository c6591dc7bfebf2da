"""Second look at the datasheet figures that signoff does not simulate again.

For each characterised cell and corner, a separate ngspice session measures one
degeneration-sized rppd and repeats the toggle run just below and just above the
reported rate, with more periods and a finer step. The tail current is then held
against Vdeg over that resistance, the swing against the tail current times it, and the
toggle rate must sit between the two runs. A flip-flop's rate is the divide-by-two rate
of the toggle bench, which its second run confirms (apexcml.toggle).
"""

import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import Error, char, cores, printed, toggle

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


def deck(cell, corner, folder, extracted):
    text = char.sweep_deck(cell, corner, extracted).rstrip().removesuffix(".end")
    toggle = corner["toggle_ghz"]
    lines = [text, *probe_lines(cell)]
    outputs = [output.lower() for output in cell.functions]
    for name, ghz in (("below", toggle * (1 - TOGGLE_SPAN)), ("above", toggle * (1 + TOGGLE_SPAN))):
        period = 1e-9 / ghz
        stop = PERIODS * period
        step = period / POINTS_PER_PERIOD
        lines += [
            f"alter @vdiff[sin] = [ 0 {char.SWING} {char.number(ghz * 1e9)} ]",
            f"tran {char.number(step)} {char.number(stop)} 0 {char.number(step)}",
            f"let output = v({outputs[0]}) - v({outputs[1]})",
            f"meas tran top max output from={char.number((PERIODS - MEASURED_PERIODS) * period)} to={char.number(stop)}",
            f"meas tran bottom min output from={char.number((PERIODS - MEASURED_PERIODS) * period)} to={char.number(stop)}",
            "let amplitude_mv = 500 * (top - bottom)",
            f"echo \"check.{name}_mv = $&amplitude_mv\"",
        ]
    lines += ["echo \"check.done = 1\"", ".endc", ".end", ""]
    return "\n".join(lines)


def probe_deck(cell, corner, extracted):
    """The resistor probe alone, for a cell whose rate is checked by the toggle bench's second run."""
    lines = char.models(f"crosscheck {cell.name}: resistor probe, {corner['name']}", corner, extracted)
    lines += [*probe_lines(cell), "echo \"check.done = 1\"", ".endc", ".end", ""]
    return "\n".join(lines)


def probe_lines(cell):
    return [
        "* one load-sized resistor on 1 mA",
        f"Xprobe probe 0 0 rppd w={cell.units}u l=1.12u b=0",
        "Iprobe 0 probe 1m",
        ".control",
        "set num_threads = 1",
        "op",
        "let probe_ohm = v(probe) / 1m",
        "echo \"check.resistor_ohm = $&probe_ohm\"",
    ]


def read(text, names=("below_mv", "above_mv")):
    figures = printed.read(text, "check")
    for name in ("resistor_ohm", *names, "done"):
        if name not in figures:
            raise Error(f"the check printed no check.{name}")
    return figures


def near(found, expected, what):
    if expected <= 0 or abs(found - expected) > TOLERANCE * expected:
        raise Error(f"{what}: {found:.4g} against {expected:.4g} by hand, more than {100 * TOLERANCE:.0f} % apart")


def judge(data, figures):
    """Raises Error on the first figure that disagrees; returns lines for the log.

    The tail current is held in every state. The hand swing takes the whole tail on one
    side, which holds where the cell switches completely, so it is held in the state of
    the greatest swing, and the other states are only printed.
    """
    resistor = figures["resistor_ohm"]
    lines = []
    for state in sorted(data["tail_ma"]):
        tail = data["tail_ma"][state]
        vdeg = data["vdeg_mv"][state]
        near(tail, vdeg / resistor, f"{data['cell']} {data['corner']} {state}: tail current (mA)")
        lines.append(f"{data['cell']} {data['corner']} {state}: tail {tail:.4g} mA against {vdeg / resistor:.4g}")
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
    if data.get("kind") == "ff":
        return lines
    limit = char.RULE1_FACTOR * data["full_switch_mv"]
    below, above = figures["below_mv"], figures["above_mv"]
    rate = data["toggle_ghz"]
    if not below >= limit > above:
        raise Error(
            f"{data['cell']} {data['corner']}: the toggle rate {rate:g} GHz does not lie between the second runs "
            f"({below:.1f} mV at -{100 * TOGGLE_SPAN:.0f} %, {above:.1f} mV at +{100 * TOGGLE_SPAN:.0f} %, "
            f"rule-1 swing {limit:.1f} mV)"
        )
    lines.append(
        f"{data['cell']} {data['corner']}: toggle {rate:g} GHz, {below:.1f} mV below and {above:.1f} mV above "
        f"against {limit:.1f} mV"
    )
    return lines


def table_delay(grid, slew, load):
    """A delay table read between its grid points, slew along the rows and load along each row."""
    rows = [float(np.interp(load, char.LOADS_FF, row)) for row in grid]
    return float(np.interp(slew, char.SLEWS_PS, rows))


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
    slew = table_delay(buffer["tables"]["A>Y"]["transition_rise"], char.CHAIN_SLEW_PS, data["capacitance_ff"][pin])
    load = buffer["capacitance_ff"]["A"]
    expected = (table_delay(first["delay_rise"], slew, load) + table_delay(first["delay_fall"], slew, load)) / 2
    found = data["delay_ps"]
    text = (f"{data['cell']} {data['corner']}: fanout-of-one delay {found:.2f} ps against {expected:.2f} ps "
            f"from its table at {slew:.1f} ps and {load:.1f} fF, {100 * (found / expected - 1):+.0f} %")
    if not abs(found / expected - 1) <= DELAY_SPAN:
        raise Error(text + f", more than {100 * DELAY_SPAN:.0f} % apart")
    return [text]


def run(build, jobs=1):
    build = Path(build)
    paths = sorted((build / "char").glob("*/*/result.json"))
    if not paths:
        raise Error(f"no results under {build / 'char'}; run python3 -m apexcml char first")
    table = char.corners()
    sessions = []
    for path in paths:
        data = json.loads(path.read_text())
        known = char.characterised()
        if data["cell"] not in known:
            raise Error(f"{path} holds {data['cell']}, which char does not know")
        cell = known[data["cell"]]
        cell.ports = char.cdl.subckt_ports(char.ROOT / "cells" / cell.name / f"{cell.name}.cdl", cell.name)
        corner = table[data["corner"]] | {"name": data["corner"], "toggle_ghz": data["toggle_ghz"]}
        sessions.append((data, cell, corner, build / "crosscheck" / data["cell"] / data["corner"]))
    buffers = {data["corner"]: data for data, *_ in sessions if data["cell"] == "cml_buf"}
    for data, *_ in sessions:
        if data["corner"] not in buffers:
            raise Error(f"no cml_buf result at {data['corner']}, whose tables the delay check reads")

    def one(session):
        data, cell, corner, folder = session
        if data.get("kind") == "ff":
            extracted = char.netlists(cell)
            lines = judge(data, read(char.ngspice(folder, {"check.sp": probe_deck(cell, corner, extracted)}, "check.sp"), ()))
            confirmed = toggle.confirm(folder / "toggle", corner, extracted, data["toggle_ghz"])
            return lines + [f"{data['cell']} {data['corner']}: {confirmed}"] + judge_delay(data, buffers[corner["name"]])
        text = char.ngspice(folder, {"check.sp": deck(cell, corner, folder, char.netlists(cell))}, "check.sp")
        return judge(data, read(text)) + judge_delay(data, buffers[corner["name"]])

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        for lines in pool.map(one, sessions):
            for line in lines:
                print(line)


def main(argv=None):
    words = sys.argv[1:] if argv is None else list(argv)
    try:
        if len(words) != 1:
            raise Error("usage: python3 -m apexcml.crosscheck BUILD")
        run(words[0], cores())
    except Error as error:
        sys.stderr.write(f"crosscheck: {error}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
