"""Characterisation of the logic cells on their extracted netlists.

One ngspice session for each cell and corner runs three circuits: the cell with ideal
ramps and capacitive loads for the Liberty tables, a chain of driver, cell and load for
the fanout-of-one delay, and the cell on ideal differential sources for the DC sweep
and the toggle sweep. The session prints every figure as "char.NAME = value", which
is read back here, judged for completeness and written as JSON, Liberty and datasheet
rows. Two short sessions more for each cell take its VCC current in every DC state at the
bcs point, for the rail study.
"""

import itertools
import json
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import ROOT, Error, cdl, flipflop, printed
from .session import (
    CAPACITANCE_POINT, CHAIN_SLEW_PS, CORNER_WORDS, FIXTURE, HOT_CELSIUS, LOADS_FF, SLEWS_PS, STEP_PS, SWING,
    VBB_BELOW_VDD, corners, header, levels, ngspice, number, pwl, shared_results,
)

CONFIG = "signoff/apexcml.toml"

# toggle sweep
TOGGLE_GHZ = tuple(range(5, 205, 5))
TOGGLE_PERIODS = 6
TOGGLE_MEASURED_PERIODS = 2
TOGGLE_POINTS_PER_PERIOD = 100
RULE1_FACTOR = 1.5

EDGE_START_PS = 20
SETTLE_PS = 150


@dataclass
class Logic:
    """What the characteriser needs to know of a logic cell.

    Each input is a differential pair (A, A_N), whose two pins move together, or a
    single-ended pin against VBB. Functions are Liberty expressions over the pins.
    """

    name: str
    inputs: list
    functions: dict
    units: int
    vbb_below_vdd: float = VBB_BELOW_VDD
    tail: str = "xq3"
    tail_emitter: str = "te"
    area: float = 0.0
    ports: list = field(default_factory=list)

    @property
    def outputs(self):
        return list(self.functions)

    def pins(self):
        return [pin for group in self.inputs for pin in group]

    def groups(self):
        return list(self.inputs)

    def states(self):
        """Every input state, as a tuple of 0 and 1, one for each input."""
        return list(itertools.product((0, 1), repeat=len(self.inputs)))

    def values(self, state):
        found = {}
        for group, level in zip(self.inputs, state):
            found[group[0]] = level
            if len(group) == 2:
                found[group[1]] = 1 - level
        return found

    def output(self, name, state):
        return evaluate(self.functions[name], self.values(state))

    def sides(self, index):
        """The states of the other inputs under which input `index` moves some output."""
        found = []
        for state in self.states():
            if state[index] != 0:
                continue
            high = state[:index] + (1,) + state[index + 1:]
            if any(self.output(name, state) != self.output(name, high) for name in self.outputs):
                found.append(state)
        return found

    def arcs(self):
        """(related pin, output, sense, input index) for every pin an output depends on."""
        found = []
        for name, function in self.functions.items():
            for index, group in enumerate(self.inputs):
                for pin in group:
                    if not re.search(rf"\b{pin}\b", function):
                        continue
                    rises = set()
                    for state in self.sides(index):
                        high = state[:index] + (1,) + state[index + 1:]
                        low_out, high_out = self.output(name, state), self.output(name, high)
                        if low_out != high_out:
                            moves_with_pin = (high_out > low_out) == (pin == group[0])
                            rises.add(moves_with_pin)
                    if not rises:
                        continue
                    if len(rises) > 1:
                        raise Error(f"{self.name}: {name} is not unate in {pin}")
                    sense = "positive_unate" if rises.pop() else "negative_unate"
                    found.append((pin, name, sense, index))
        return found


def evaluate(function, values):
    text = function
    for pin in sorted(values, key=len, reverse=True):
        text = re.sub(rf"\b{pin}\b", str(values[pin]), text)
    if not re.fullmatch(r"[01!&|() ]*", text):
        raise Error(f"cannot evaluate {function!r}")
    text = text.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    return int(bool(eval(text, {"__builtins__": {}})))


def state_name(state):
    return "".join(str(level) for level in state)


LOGIC = {
    "cml_buf": Logic(
        name="cml_buf",
        inputs=[("A", "A_N")],
        functions={"Y": "A", "Y_N": "A_N"},
        units=2,
    ),
    "cml_and2": Logic(
        name="cml_and2",
        inputs=[("A", "A_N"), ("B", "B_N")],
        functions={"Y": "A&B", "Y_N": "A_N|B_N"},
        units=1,
        tail="xq8",
        tail_emitter="TE",
    ),
    "ecl_nor4": Logic(
        name="ecl_nor4",
        inputs=[("A",), ("B",), ("C",), ("D",)],
        functions={"Y": "!(A|B|C|D)", "Y_N": "A|B|C|D"},
        units=1,
        vbb_below_vdd=0.219,
        tail="xq6",
        tail_emitter="te",
    ),
}


# decks

def instance(name, cell, nets):
    return f"{name} " + " ".join(nets[port] for port in cell.ports) + f" {cell.name}"


def cell_nets(cell, prefix="", supply="vcc_cell", inputs=None):
    nets = {"VCC": supply, "VEE": "vee", "VCS": "vcs", "VBB": "vbb"}
    for pin in cell.pins():
        nets[pin] = (inputs or {}).get(pin, pin.lower())
    for output in cell.outputs:
        nets[output] = prefix + output.lower()
    return nets


def hold(cell, state, corner, moving=None):
    """alter lines that put every input of a state on its level, but the moving input."""
    low, high = levels(corner)
    lines = []
    for pin, level in cell.values(state).items():
        if moving is not None and pin in cell.inputs[moving]:
            continue
        value = high if level else low
        lines.append(f"alter @v{pin.lower()}[pwl] = {pwl([0, value, 1, value])}")
    return lines


def table_circuit(cell, corner, extracted, title):
    """The cell on pwl input sources, its outputs on 1 fF loads that a run may alter."""
    low, high = levels(corner)
    lines = header(title, cell, corner, extracted)
    lines.append("")
    lines.append("* inputs and loads")
    for pin in cell.pins():
        lines.append(f"V{pin.lower()} {pin.lower()} 0 pwl(0 {number(low)} 1 {number(low)})")
    lines.append(instance("Xdut", cell, cell_nets(cell)))
    for output in cell.outputs:
        lines.append(f"Cload_{output.lower()} {output.lower()} 0 1f")
    return lines


def dc_control(cell, corner):
    """An operating point in every input state, its figures echoed and its output levels kept
    as $level_STATE_OUTPUT for the thresholds of the tables."""
    first, second = (output.lower() for output in cell.outputs)
    control = []
    for state in cell.states():
        name = state_name(state)
        control += hold(cell, state, corner) + [
            "op",
            "let cell_ma = 1000 * i(vcell)",
            f"let tail_ma = 1000 * @q.xdut.{cell.tail}.qnpn13g2[ic]",
            f"let power_uw = 1e6 * {number(corner['vdd'])} * i(vcell)",
            f"let vdeg_mv = 1000 * v(xdut.{cell.tail_emitter})",
            f"let swing_mv = 1000 * abs(v({first}) - v({second}))",
        ]
        for key in ("supply_ma", "tail_ma", "power_uw", "vdeg_mv", "swing_mv"):
            vector = "cell_ma" if key == "supply_ma" else key
            control.append(f"echo \"char.dc.{name}.{key} = $&{vector}\"")
        for output in cell.outputs:
            node = output.lower()
            control += [
                f"let level = v({node})",
                f"set level_{name}_{node} = $&level",
                f"echo \"char.dc.{name}.{output} = $&level\"",
            ]
    return control


def table_deck(cell, corner, extracted):
    low, high = levels(corner)
    mid_in = (low + high) / 2
    lines = table_circuit(cell, corner, extracted, f"char {cell.name}: tables, {corner['name']}")
    control = [".control", "set num_threads = 1", *dc_control(cell, corner)]

    # one transient for each moving input, side state, input transition, load and edge
    start = EDGE_START_PS * 1e-12
    arcs = cell.arcs()
    for index, group in enumerate(cell.inputs):
        for side_number, side in enumerate(cell.sides(index)):
            before, after = side, side[:index] + (1,) + side[index + 1:]
            moved = [arc for arc in arcs if arc[3] == index and cell.output(arc[1], before) != cell.output(arc[1], after)]
            # output thresholds between the two settled states
            for output in {arc[1] for arc in moved}:
                node = output.lower()
                control += [
                    f"let lo = min($level_{state_name(before)}_{node}, $level_{state_name(after)}_{node})",
                    f"let hi = max($level_{state_name(before)}_{node}, $level_{state_name(after)}_{node})",
                    "let mid = (lo + hi) / 2",
                    "let p20 = lo + 0.2 * (hi - lo)",
                    "let p80 = lo + 0.8 * (hi - lo)",
                    f"set mid_{node} = $&mid",
                    f"set p20_{node} = $&p20",
                    f"set p80_{node} = $&p80",
                ]
            for slew in SLEWS_PS:
                ramp = slew / 0.6 * 1e-12
                stop = start + ramp + SETTLE_PS * 1e-12
                for load in LOADS_FF:
                    for direction in ("rise", "fall"):
                        control += hold(cell, before, corner, moving=index)
                        for position, pin in enumerate(group):
                            up = (direction == "rise") == (position == 0)
                            a0, a1 = (low, high) if up else (high, low)
                            control.append(
                                f"alter @v{pin.lower()}[pwl] = {pwl([0, a0, start, a0, start + ramp, a1, 1, a1])}"
                            )
                        for output in cell.outputs:
                            control.append(f"alter cload_{output.lower()} = {number(load * 1e-15)}")
                        control.append(f"tran {number(STEP_PS * 1e-12)} {number(stop)} 0 {number(STEP_PS * 1e-12)}")
                        for pin, output, sense, _ in moved:
                            node = output.lower()
                            pin_up = (direction == "rise") == (pin == group[0])
                            edge_in = "rise" if pin_up else "fall"
                            out_up = pin_up == (sense == "positive_unate")
                            moving = "rise" if out_up else "fall"
                            key = f"{pin}.{output}.{moving}.{slew}.{load}.{side_number}"
                            tag = f"m_{pin.lower()}_{node}"
                            trig, targ = (f"$p20_{node}", f"$p80_{node}") if out_up else (f"$p80_{node}", f"$p20_{node}")
                            control += [
                                f"meas tran {tag}_d trig v({pin.lower()}) val={number(mid_in)} {edge_in}=1"
                                f" targ v({node}) val=$mid_{node} {moving}=1",
                                f"meas tran {tag}_t trig v({node}) val={trig} {moving}=1 targ v({node}) val={targ} {moving}=1",
                                f"let delay_ps = 1e12 * {tag}_d",
                                f"let transition_ps = 1e12 * {tag}_t",
                                f"echo \"char.delay.{key} = $&delay_ps\"",
                                f"echo \"char.transition.{key} = $&transition_ps\"",
                            ]
                        if (slew, load) == CAPACITANCE_POINT and side_number == 0:
                            # charge each input source delivers over the run, less its settled base
                            # current before and after the middle of its edge
                            end = stop - 1e-12
                            middle = start + ramp / 2
                            for pin in group:
                                tag = f"q_{pin.lower()}"
                                control += [
                                    f"meas tran {tag} integ i(v{pin.lower()}) from={number(start)} to={number(end)}",
                                    f"meas tran {tag}_i0 find i(v{pin.lower()}) at={number(start)}",
                                    f"meas tran {tag}_i1 find i(v{pin.lower()}) at={number(end)}",
                                    f"let settled = {tag}_i0 * {number(middle - start)} + {tag}_i1 * {number(end - middle)}",
                                    f"let cap_ff = 1e15 * abs({tag} - settled) / {SWING}",
                                    f"echo \"char.capacitance.{pin}.{direction} = $&cap_ff\"",
                                ]
    control += ["source chain.cir", *chain_control(cell, corner), "source sweep.cir", *sweep_control(cell, corner)]
    control += ["echo \"char.done = 1\"", ".endc", ".end", ""]
    return "\n".join(lines + [""] + control)


def first_arc(cell):
    """The input, side state and driven pins that the chain and the sweeps use."""
    index = 0
    side = cell.sides(index)[0]
    return index, side


def first_input(cell, corner, net):
    """Nets of the first input, driven from net and net_n, and sources holding the others on
    the levels of its first side state."""
    low, high = levels(corner)
    index, side = first_arc(cell)
    group = cell.inputs[index]
    driven = dict(zip(group, (net, f"{net}_n")))
    held = [
        f"V{pin.lower()} {pin.lower()} 0 {number(high if level else low)}"
        for pin, level in cell.values(side).items()
        if pin not in group
    ]
    return driven, held


def chain_deck(cell, corner, extracted):
    low, high = levels(corner)
    driven, held = first_input(cell, corner, "drive")
    lines = header(f"char {cell.name}: fanout-of-one chain, {corner['name']}", cell, corner, extracted)
    lines += ["", "* a cml_buf driver and load around the cell, the other inputs held"]
    lines.append(f"Vin in 0 pwl(0 {number(low)} 1 {number(low)})")
    lines.append(f"Vin_n in_n 0 pwl(0 {number(high)} 1 {number(high)})")
    lines.append("Xdriver in in_n drive drive_n vcs vbb vcc vee cml_buf")
    lines += held
    first, second = (output.lower() for output in cell.outputs)
    lines.append(instance("Xdut", cell, cell_nets(cell, inputs=driven)))
    lines.append(f"Xload {first} {second} far far_n vcs vbb vcc vee cml_buf")
    lines += [".end", ""]
    return "\n".join(lines)


def chain_control(cell, corner):
    low, high = levels(corner)
    first, second = (output.lower() for output in cell.outputs)
    start = EDGE_START_PS * 1e-12
    ramp = CHAIN_SLEW_PS / 0.6 * 1e-12
    back = start + ramp + SETTLE_PS * 1e-12
    stop = back + ramp + SETTLE_PS * 1e-12
    return [
        f"alter @vin[pwl] = {pwl([0, low, start, low, start + ramp, high, back, high, back + ramp, low, 1, low])}",
        f"alter @vin_n[pwl] = {pwl([0, high, start, high, start + ramp, low, back, low, back + ramp, high, 1, high])}",
        f"tran {number(STEP_PS * 1e-12)} {number(stop)} 0 {number(STEP_PS * 1e-12)}",
        # timed from the driver's differential zero crossing, for a single-ended input too
        "let input = v(drive) - v(drive_n)",
        f"let output = v({first}) - v({second})",
        f"meas tran chain_rise trig input val=0 rise=1 targ output val=0 cross=1",
        f"meas tran chain_fall trig input val=0 fall=1 targ output val=0 cross=2",
        "let rise_ps = 1e12 * chain_rise",
        "let fall_ps = 1e12 * chain_fall",
        "echo \"char.fo1.rise_ps = $&rise_ps\"",
        "echo \"char.fo1.fall_ps = $&fall_ps\"",
    ]


def sweep_deck(cell, corner, extracted):
    low, high = levels(corner)
    driven, held = first_input(cell, corner, "ref")
    first, second = (output.lower() for output in cell.outputs)
    lines = header(f"char {cell.name}: DC and toggle sweeps, {corner['name']}", cell, corner, extracted)
    lines += [
        "",
        "* differential input around the middle of level 1",
        f"Vcm cm 0 {number((low + high) / 2)}",
        f"Vdiff diff 0 dc 0 sin(0 {SWING} 1g)",
        "Eref ref cm diff 0 0.5",
        "Eref_n ref_n cm diff 0 -0.5",
    ]
    lines += held
    lines += [
        "* the cell with a cml_buf load for the toggle sweep",
        instance("Xdut", cell, cell_nets(cell, inputs=driven)),
        f"Xload {first} {second} far far_n vcs vbb vcc vee cml_buf",
        "* The full-switching differential is that of the receiver, an unloaded cml_buf, where a",
        "* load's base current would tilt the side share.",
        "Xbare ref ref_n bare_y bare_y_n vcs vbb vcc vee cml_buf",
        ".end",
        "",
    ]
    return "\n".join(lines)


def sweep_control(cell, corner):
    first, second = (output.lower() for output in cell.outputs)
    control = [
        # side share from the load drops; the loads are equal
        "dc vdiff -0.4 0.4 0.5m",
        "let drop_first = v(vcc) - v(bare_y)",
        "let drop_second = v(vcc) - v(bare_y_n)",
        "let share = drop_second / (drop_first + drop_second)",
        "meas dc full_up when share=0.98",
        "meas dc full_down when share=0.02",
        "let full_mv = 1000 * max(full_up, -full_down)",
        "echo \"char.full_switch_mv = $&full_mv\"",
        "set full_mv = $&full_mv",
    ]
    # The sweep stops at the first frequency that misses the rule-1 swing.
    control += [
        f"let limit_mv = {RULE1_FACTOR} * $full_mv",
        "set limit_mv = $&limit_mv",
        f"foreach ghz {' '.join(str(ghz) for ghz in TOGGLE_GHZ)}",
        "  let period = 1e-9 / $ghz",
        f"  let stop = {TOGGLE_PERIODS} * period",
        f"  let measured = {TOGGLE_PERIODS - TOGGLE_MEASURED_PERIODS} * period",
        f"  let step = period / {TOGGLE_POINTS_PER_PERIOD}",
        "  let hertz = $ghz * 1e9",
        "  set stop = $&stop",
        "  set measured = $&measured",
        "  set step = $&step",
        f"  alter @vdiff[sin] = [ 0 {SWING} $&hertz ]",
        "  tran $step $stop 0 $step",
        f"  let output = v({first}) - v({second})",
        "  meas tran top max output from=$measured to=$stop",
        "  meas tran bottom min output from=$measured to=$stop",
        "  let amplitude_mv = 500 * (top - bottom)",
        "  echo \"char.toggle.$ghz = $&amplitude_mv\"",
        "  if amplitude_mv < $limit_mv",
        "    break",
        "  end",
        "end",
    ]
    return control


# session

def read_figures(text):
    figures = printed.read(text, "char")
    if figures.get("done") != 1:
        raise Error("the session ended before its last figure")
    return figures


def table_keys(cell):
    """Figure names of every table entry, by arc and edge, with their side states."""
    keys = {}
    for pin, output, sense, index in cell.arcs():
        group = cell.inputs[index]
        for side_number, side in enumerate(cell.sides(index)):
            high = side[:index] + (1,) + side[index + 1:]
            if cell.output(output, side) == cell.output(output, high):
                continue
            for moving in ("rise", "fall"):
                for slew in SLEWS_PS:
                    for load in LOADS_FF:
                        keys.setdefault((pin, output, moving, slew, load), []).append(
                            f"{pin}.{output}.{moving}.{slew}.{load}.{side_number}"
                        )
    return keys


def expected_names(cell):
    names = ["done", "full_switch_mv", "fo1.rise_ps", "fo1.fall_ps"]
    for state in cell.states():
        name = state_name(state)
        names += [f"dc.{name}.{key}" for key in ("supply_ma", "tail_ma", "power_uw", "vdeg_mv", "swing_mv", *cell.outputs)]
    for entries in table_keys(cell).values():
        for key in entries:
            names += [f"delay.{key}", f"transition.{key}"]
    for pin in cell.pins():
        names += [f"capacitance.{pin}.rise", f"capacitance.{pin}.fall"]
    return names


def toggle_rate(amplitudes, threshold):
    """Highest frequency at which the amplitude still reaches the threshold.

    The sweep must pass at its first point and fail somewhere, and the figure is the
    linear crossing between the last passing point and the first failing one.
    """
    points = sorted(amplitudes.items())
    if not points:
        raise Error("the toggle sweep is empty")
    if points[0][1] < threshold:
        raise Error(f"the output misses the rule-1 swing already at {points[0][0]} GHz")
    for (f0, a0), (f1, a1) in zip(points, points[1:]):
        if a1 < threshold:
            return f0 + (a0 - threshold) / (a0 - a1) * (f1 - f0)
    raise Error(f"the output still reaches the rule-1 swing at {points[-1][0]} GHz, the end of the sweep")


def results(cell, corner, figures):
    missing = [name for name in expected_names(cell) if name not in figures]
    if missing:
        raise Error(f"the session printed no char.{missing[0]}")
    states = [state_name(state) for state in cell.states()]
    full = figures["full_switch_mv"]
    amplitudes = {ghz: figures[f"toggle.{ghz}"] for ghz in TOGGLE_GHZ if f"toggle.{ghz}" in figures}
    if tuple(sorted(amplitudes)) != TOGGLE_GHZ[: len(amplitudes)]:
        raise Error(f"{cell.name} at {corner['name']}: the toggle sweep skipped a frequency")

    # each entry is the slowest side state's delay, with that state's transition
    keys = table_keys(cell)
    tables = {}
    for pin, output, sense, _ in cell.arcs():
        arc = {"sense": sense}
        for moving in ("rise", "fall"):
            delays, transitions = [], []
            for slew in SLEWS_PS:
                delay_row, transition_row = [], []
                for load in LOADS_FF:
                    entries = keys[(pin, output, moving, slew, load)]
                    slowest = max(entries, key=lambda key: figures[f"delay.{key}"])
                    delay_row.append(round(figures[f"delay.{slowest}"], 4))
                    transition_row.append(round(figures[f"transition.{slowest}"], 4))
                delays.append(delay_row)
                transitions.append(transition_row)
            arc[f"delay_{moving}"] = delays
            arc[f"transition_{moving}"] = transitions
        tables[f"{pin}>{output}"] = arc
    for name, values in tables.items():
        for kind, grid in values.items():
            if kind != "sense" and min(min(row) for row in grid) <= 0:
                raise Error(f"{cell.name} at {corner['name']}: {kind} of {name} is not positive everywhere")
    return shared_results(cell, corner, figures, states) | {
        "full_switch_mv": round(full, 3),
        "toggle_ghz": round(toggle_rate(amplitudes, RULE1_FACTOR * full), 2),
        "toggle_mv": {str(ghz): round(value, 3) for ghz, value in amplitudes.items()},
        "tables": tables,
    }


def netlists(cell):
    """The extracted netlists that a session of the cell includes: the cell, cml_buf and the fixture."""
    names = list(dict.fromkeys([cell.name, "cml_buf", FIXTURE]))
    return [str((ROOT / "build" / "extracted" / f"{name}.spice").resolve()) for name in names]


def run_session(cell, corner, folder, extracted):
    decks = {
        "char.sp": table_deck(cell, corner, extracted),
        "chain.cir": chain_deck(cell, corner, extracted),
        "sweep.cir": sweep_deck(cell, corner, extracted),
    }
    try:
        return read_figures(ngspice(folder, decks, "char.sp"))
    except Error as error:
        raise Error(f"{cell.name} at {corner['name']}: {error}") from None


# supply current at the bcs point

# The rail study sizes its trunks for the greatest current that a cell can draw, which is at
# rppd bcs and the highest supply.
SUPPLY_POINT = {"name": "bcs", "hbt": "typ", "res": "bcs", "cap": "typ", "vdd": 3.465}
SUPPLY_TEMPS = (-40, 125)


def supply_points():
    return [SUPPLY_POINT | {"temp": temp} for temp in SUPPLY_TEMPS]


def temperature_folder(temp):
    return f"{temp:g}C".replace("-", "m")


def supply_states(cell):
    """The states in which a supply session reads the cell's current, by name."""
    if cell.name in flipflop.FLOPS:
        return list(dict.fromkeys(flipflop.state_name(state) for state in flipflop.walk_states()))
    return [state_name(state) for state in cell.states()]


def supply_deck(cell, point, extracted):
    """The DC states of char's own sessions, the walk for a flip-flop, and nothing else."""
    title = f"char {cell.name}: supply at {point['name']}, {number(point['temp'])} C"
    if cell.name in flipflop.FLOPS:
        lines = flipflop.circuit(cell, point, extracted, title)
        control = flipflop.walk_control(cell, point)
    else:
        lines = table_circuit(cell, point, extracted, title)
        control = dc_control(cell, point)
    control = [".control", "set num_threads = 1", *control, "echo \"char.done = 1\"", ".endc", ".end", ""]
    return "\n".join(lines + [""] + control)


def supply_currents(cell, figures):
    """The cell's VCC current in mA by state."""
    found = {}
    for state in supply_states(cell):
        key = f"dc.{state}.supply_ma"
        if key not in figures:
            raise Error(f"the session printed no char.{key}")
        found[state] = figures[key]
    return found


def supply_session(cell, point, folder, extracted):
    try:
        text = ngspice(folder, {"supply.sp": supply_deck(cell, point, extracted)}, "supply.sp")
        return supply_currents(cell, read_figures(text))
    except Error as error:
        raise Error(f"{cell.name} at {point['name']}, {number(point['temp'])} C: {error}") from None


def greatest_supply(readings):
    """(mA, temperature, state) of the greatest current in {temperature: {state: mA}}; of equal
    currents the first one met is kept."""
    best = None
    for temp, currents in readings.items():
        for state, current in currents.items():
            if best is None or current > best[0]:
                best = (current, temp, state)
    if best is None:
        raise Error("there is no supply current to pick from")
    return best


def supply_result(cell, readings):
    current, temp, state = greatest_supply(readings)
    return {
        "cell": cell.name,
        "point": SUPPLY_POINT,
        "supply_ma": round(current, 5),
        "temp": temp,
        "state": state,
        "currents": {number(temp): {name: round(value, 5) for name, value in currents.items()}
                     for temp, currents in readings.items()},
    }


def extract(cells):
    command = ["signoff", "extract", CONFIG, *cells]
    try:
        run = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
    except FileNotFoundError:
        raise Error("signoff is not on PATH") from None
    if run.returncode != 0:
        raise Error(f"signoff extract exited with status {run.returncode}, its last lines follow", run.stdout.splitlines()[-20:])


def characterised():
    """Every cell that char knows, logic cells and flip-flops, by name."""
    return LOGIC | flipflop.FLOPS


def transients(cell):
    """Transients of a logic cell's Liberty tables, one for each side state, entry and edge."""
    sides = sum(len(cell.sides(index)) for index in range(len(cell.inputs)))
    return sides * len(SLEWS_PS) * len(LOADS_FF) * 2


def session_order(session):
    """Longest sessions first, so that the short ones fill the last gaps of the pool.

    A flip-flop's constraint searches make its sessions the longest, a session at 125 C takes
    about twice as long as the same one at 27 C, and among the rest the table transients
    count. The supply sessions are a few operating points each and come last.
    """
    cell, corner = session[0], session[1]
    if corner["name"] == SUPPLY_POINT["name"]:
        return (1, 0, 0, 0)
    flop = cell.name in flipflop.FLOPS
    return (0, not flop, corner["temp"] < HOT_CELSIUS, 0 if flop else -transients(cell))


def characterise(names, corner_words, build, jobs=1):
    everything = characterised()
    unknown = [name for name in names if name not in everything]
    if unknown:
        raise Error(f"{unknown[0]} is not a cell that char knows (known: {', '.join(sorted(everything))})")
    table = corners()
    chosen = [table[CORNER_WORDS[word]] | {"name": CORNER_WORDS[word]} for word in corner_words]

    build = Path(build)
    cells = []
    for name in names:
        cell = everything[name]
        cell.ports = cdl.subckt_ports(ROOT / "cells" / name / f"{name}.cdl", name)
        gds = build / "gds" / f"{name}.gds"
        if not gds.is_file():
            raise Error(f"no {gds}; build the cell first (python3 -m apexcml build {name} --out {build})")
        cell.area = area_of(build / "lef" / f"{name}.lef")
        cells.append(cell)
    extract(sorted({cell.name for cell in cells} | {FIXTURE, "cml_buf"}))

    sessions = []
    for cell in cells:
        extracted = netlists(cell)
        for corner in chosen:
            sessions.append((cell, corner, build / "char" / cell.name / corner["name"], extracted))
        for point in supply_points():
            folder = build / "char" / cell.name / SUPPLY_POINT["name"] / temperature_folder(point["temp"])
            sessions.append((cell, point, folder, extracted))

    # one ngspice thread for each session, as many sessions at once as there are jobs
    def one(session):
        cell, corner, folder, extracted = session
        if corner["name"] == SUPPLY_POINT["name"]:
            return supply_session(cell, corner, folder, extracted)
        if cell.name in flipflop.FLOPS:
            data = flipflop.results(cell, corner, flipflop.run_session(cell, corner, folder, extracted))
        else:
            data = results(cell, corner, run_session(cell, corner, folder, extracted))
        (folder / "result.json").write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
        return data

    sessions.sort(key=session_order)
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        outcomes = list(pool.map(one, sessions))

    written, readings = [], {}
    for (cell, corner, *_), outcome in zip(sessions, outcomes):
        if corner["name"] == SUPPLY_POINT["name"]:
            readings.setdefault(cell.name, {})[corner["temp"]] = outcome
        else:
            written.append(outcome)
    for cell in cells:
        data = supply_result(cell, readings[cell.name])
        path = build / "char" / cell.name / SUPPLY_POINT["name"] / "supply.json"
        path.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
        print(f"{cell.name} {SUPPLY_POINT['name']}: supply {data['supply_ma']:.3f} mA at {data['temp']:g} C, state {data['state']}")
    for data in written:
        print(
            f"{data['cell']} {data['corner']}: swing {data['swing_min_mv']:.1f} to {data['swing_max_mv']:.1f} mV, "
            f"tail {data['tail_min_ma']:.3f} to {data['tail_max_ma']:.3f} mA, delay {data['delay_ps']:.2f} ps, "
            f"toggle {data['toggle_ghz']:.1f} GHz"
        )
    return written


def size_of(lef):
    """Width and height of a cell's LEF, in um."""
    try:
        text = Path(lef).read_text()
    except OSError as error:
        raise Error(f"cannot read {lef}: {error.strerror}") from None
    match = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", text, re.MULTILINE)
    if not match:
        raise Error(f"{lef} has no SIZE")
    return float(match.group(1)), float(match.group(2))


def area_of(lef):
    width, height = size_of(lef)
    return round(width * height, 4)
