"""Second look at the datasheet figures that signoff does not simulate again.

For each characterised cell and corner, a separate ngspice session measures one
degeneration-sized rppd and repeats the toggle run just below and just above the
reported rate, with more periods and a finer step. The tail current is then held
against Vdeg over that resistance, the swing against the tail current times it, and the
toggle rate must sit between the two runs. A flip-flop's rate is its divide-by-two
rate: the divider must still divide at the reported frequency, over a window three
times longer and with a time step four times finer than the sweep's, and miss one fine
step above it.
"""

import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import Error, char, flipflop, printed

TOLERANCE = 0.05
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


DIVIDER_WINDOW = 3
DIVIDER_FINER = 4


def divider_deck(flop, corner, extracted):
    """The sweep's divider at the reported rate and one fine step above, longer and finer."""
    text = flipflop.divider_deck(flop, corner, extracted).rstrip().removesuffix(".end")
    window = flipflop.DIVIDER_WINDOW_PERIODS * DIVIDER_WINDOW
    settle = flipflop.DIVIDER_SETTLE_PERIODS
    lines = [text, *probe_lines(flop)]
    for name, ghz in (("at", corner["toggle_ghz"]), ("above", corner["toggle_ghz"] + flipflop.DIVIDER_FINE_GHZ)):
        period = 1e-9 / ghz
        step = period / (flipflop.DIVIDER_POINTS_PER_PERIOD * DIVIDER_FINER)
        lines += [
            f"alter @vdiff[sin] = [ 0 {char.SWING} {char.number(ghz * 1e9)} ]",
            f"tran {char.number(step)} {char.number((settle + window) * period)} 0 {char.number(step)}",
            "let output = v(q) - v(q_n)",
            "let points = length(output)",
            "let above = output gt 0",
            f"let inside = time gt {char.number(settle * period)}",
            "let ups = (above[1,points-1] - above[0,points-2]) gt 0",
            "let count = mean(ups * inside[1,points-1]) * (points - 1)",
            "let amplitude_mv = 500 * (vecmax(output * inside) - vecmin(output * inside))",
            f"echo \"check.{name}_count = $&count\"",
            f"echo \"check.{name}_mv = $&amplitude_mv\"",
        ]
    lines += ["echo \"check.done = 1\"", ".endc", ".end", ""]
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


def judge_divider(data, figures):
    """The divider divides at the reported rate with the rule-1 swing and misses one step above."""
    limit = char.RULE1_FACTOR * data["full_switch_mv"]
    window = flipflop.DIVIDER_WINDOW_PERIODS * DIVIDER_WINDOW
    rate = data["toggle_ghz"]

    def divides(name):
        return abs(figures[f"{name}_count"] - window // 2) < 0.5 and figures[f"{name}_mv"] >= limit

    text = (f"{data['cell']} {data['corner']}: divider at {rate:g} GHz, {figures['at_count']:g} output periods "
            f"and {figures['at_mv']:.1f} mV; at {rate + flipflop.DIVIDER_FINE_GHZ:g} GHz, {figures['above_count']:g} "
            f"and {figures['above_mv']:.1f} mV; {window // 2} periods and {limit:.1f} mV make a pass")
    if not divides("at") or divides("above"):
        raise Error(text + ", so the toggle rate is not confirmed")
    return [text]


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
        return lines + judge_divider(data, figures)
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

    def one(session):
        data, cell, corner, folder = session
        if data.get("kind") == "ff":
            text = char.ngspice(folder, {"check.sp": divider_deck(cell, corner, char.netlists(cell))}, "check.sp")
            return judge(data, read(text, ("at_count", "at_mv", "above_count", "above_mv")))
        text = char.ngspice(folder, {"check.sp": deck(cell, corner, folder, char.netlists(cell))}, "check.sp")
        return judge(data, read(text))

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        for lines in pool.map(one, sessions):
            for line in lines:
                print(line)


def main(argv=None):
    words = sys.argv[1:] if argv is None else list(argv)
    try:
        if len(words) != 1:
            raise Error("usage: python3 -m apexcml.crosscheck BUILD")
        run(words[0], os.cpu_count() or 1)
    except Error as error:
        sys.stderr.write(f"crosscheck: {error}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
