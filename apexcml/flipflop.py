"""Characterisation of cml_dff on its extracted netlist.

One ngspice session for each corner walks the latch through its states for the DC
figures, measures clock-to-Q on a grid of clock transitions and loads, searches the
setup and hold limits of D by bisection, measures the pin capacitances, and runs a
fanout-of-one chain. The toggle rate is that of the sign-off bench toggle_cml_dff, run
after the session on the same netlists. Results have the keys of a logic cell's, so the
datasheet and the crosscheck read both alike, plus the clock-to-Q and constraint tables.
"""

import re
from dataclasses import dataclass, field

from . import ROOT, Error, printed
from .session import (
    CAPACITANCE_POINT, CHAIN_SLEW_PS, LOADS_FF, SLEWS_PS, STEP_PS, SWING, VBB_BELOW_VDD, header, levels, models,
    ngspice, number, pwl, shared_results,
)

# clock-to-Q trial, times of the 50 % points in ps
QUICK_PS = 4
DATA_MOVE_PS = 40
FIRST_CLOCK_PS = 100
CLOCK_BACK_PS = 220
DATA_BACK_PS = 240
# Q must settle after its rise before the second clock. With the second edge at 340 ps the
# falling clock-to-Q at 140 fF and ss came out 3.4 ps under signoff's, which starts settled.
SECOND_CLOCK_PS = 460
TABLE_STOP_PS = 580

# setup and hold: constraint grid, bisection bracket and the push-out that sets the limit
CONSTRAINT_SLEWS_PS = (4, 8, 16)
CONSTRAINT_POINT = (8, 8)

# Slowest clock edge that Liberty allows on CLK and CLK_N, the top of the setup and hold tables.
# With slow edges both latches conduct while the clock crosses and the cell miscounts (the
# slow-clock bench at 1 GHz: right with 64 ps edges at tt and ss, wrong with 96 ps at both).
CLOCK_MAX_TRANSITION_PS = 16
PREAMBLE_PS = (20, 70)
HOLD_FIRST_PS = 120
TEST_CLOCK_PS = 200
CONSTRAINT_STOP_PS = 300
GAP_PS = (-40, 60)
FAR_GAP_PS = 100
BISECTIONS = 7
WARM_PS = 4
WARM_BISECTIONS = 3
# Against 0.25 ps this moves the clock-to-Q crossing of a search trial by 0.08 ps, and a trial
# takes a third of the time.
CONSTRAINT_STEP_PS = 1
PUSH_OUT = 0.10
ENDS_RIGHT = 0.3

# DC walk: (CLK, D) steps from power-up with Q low
WALK = ((0, 0), (0, 1), (1, 1), (1, 0), (0, 0), (0, 1), (0, 0), (1, 0), (1, 1))
WALK_STEP_PS = 100

# the sign-off bench whose search gives the toggle rate, its pass count of upward crossings and
# its grid step
TOGGLE_BENCH = ROOT / "benches" / "toggle_cml_dff.sp"
TOGGLE_CROSSINGS = 4
TOGGLE_STEP_GHZ = 2
FIGURE = re.compile(r"(\w+) = (-?[0-9.]+(?:e[-+]?[0-9]+)?)", re.IGNORECASE)


@dataclass
class Flop:
    """A D flip-flop with differential data and clock, and its two latch tails."""

    name: str
    data: tuple = ("D", "D_N")
    clock: tuple = ("CLK", "CLK_N")
    outputs: tuple = ("Q", "Q_N")
    tails: tuple = ("xq9", "xq16")
    tail_emitters: tuple = ("mte", "ste")
    units: int = 4
    vbb_below_vdd: float = VBB_BELOW_VDD
    area: float = 0.0
    ports: list = field(default_factory=list)

    def pins(self):
        return [*self.data, *self.clock]

    def groups(self):
        return [self.data, self.clock]


FLOPS = {"cml_dff": Flop(name="cml_dff")}


def walk_states():
    """(CLK, D, Q) after each step of the walk."""
    stored, shown, found = 0, 0, []
    for clock, data in WALK:
        if clock == 0:
            stored = data
        elif not found or found[-1][0] == 0:
            shown = stored
        found.append((clock, data, shown))
    return found


def state_name(state):
    clock, data, stored = state
    return f"c{clock}d{data}q{stored}"


def ramp_ps(slew):
    return slew / 0.6


def edges(start_level, moves, corner):
    """PWL points of a pin from its start level and (centre time, slew) of each move, in ps."""
    low, high = levels(corner)
    level = start_level
    points = [0, high if level else low]
    for centre, slew in moves:
        half = ramp_ps(slew) / 2 * 1e-12
        value = high if level else low
        level = 1 - level
        points += [centre * 1e-12 - half, value, centre * 1e-12 + half, high if level else low]
    return points + [1, high if level else low]


def drive(pair, start_level, moves, corner):
    """alter lines moving a differential pair together."""
    return [
        f"alter @v{pair[0].lower()}[pwl] = {pwl(edges(start_level, moves, corner))}",
        f"alter @v{pair[1].lower()}[pwl] = {pwl(edges(1 - start_level, moves, corner))}",
    ]


def loads(flop, farads):
    return [f"alter cload_{output.lower()} = {number(farads)}" for output in flop.outputs]


def tran(stop_ps, step_ps=STEP_PS):
    step = number(step_ps * 1e-12)
    return f"tran {step} {number(stop_ps * 1e-12)} 0 {step}"


# decks

def circuit(flop, corner, extracted, title=None):
    low, high = levels(corner)
    title = title or f"char {flop.name}: states, tables and constraints, {corner['name']}"
    lines = header(title, flop, corner, extracted)
    lines += ["", "* inputs and loads"]
    for pin in flop.pins():
        lines.append(f"V{pin.lower()} {pin.lower()} 0 pwl(0 {number(low)} 1 {number(low)})")
    nets = {"VCC": "vcc_cell", "VEE": "vee", "VCS": "vcs", "VBB": "vbb"}
    nets |= {pin: pin.lower() for pin in flop.pins() + list(flop.outputs)}
    lines.append("Xdut " + " ".join(nets[port] for port in flop.ports) + f" {flop.name}")
    for output in flop.outputs:
        lines.append(f"Cload_{output.lower()} {output.lower()} 0 1f")
    # power-up with Q low, so that the latch never starts from its balanced point
    lines.append(f".ic v(q)={number(low)} v(q_n)={number(high)}")
    return lines


def walk_control(flop, corner):
    tails = " ".join(f"@q.xdut.{tail}.qnpn13g2[ic]" for tail in flop.tails)
    control = [f"save all {tails}"]
    clock_moves, data_moves = [], []
    for step, (clock, data) in enumerate(WALK[1:], 1):
        before = WALK[step - 1]
        if clock != before[0]:
            clock_moves.append((step * WALK_STEP_PS, QUICK_PS))
        if data != before[1]:
            data_moves.append((step * WALK_STEP_PS, QUICK_PS))
    control += drive(flop.clock, WALK[0][0], clock_moves, corner)
    control += drive(flop.data, WALK[0][1], data_moves, corner)
    control += loads(flop, LOADS_FF[0] * 1e-15)
    control.append(tran(len(WALK) * WALK_STEP_PS))
    tail_sum = " + ".join(f"@q.xdut.{tail}.qnpn13g2[ic]" for tail in flop.tails)
    control += [
        f"let tails = {tail_sum}",
        "let cell = i(vcell)",
        "let swing = abs(v(q) - v(q_n))",
    ]
    names = set()
    for step, state in enumerate(walk_states()):
        name = state_name(state)
        if name in names:
            continue
        names.add(name)
        at = walk_at(name)
        control += [
            f"meas tran w_tail find tails at={at}",
            f"meas tran w_cell find cell at={at}",
            f"meas tran w_swing find swing at={at}",
            f"meas tran w_q find v(q) at={at}",
            f"meas tran w_qn find v(q_n) at={at}",
            f"meas tran w_me find v(xdut.{flop.tail_emitters[0]}) at={at}",
            f"meas tran w_se find v(xdut.{flop.tail_emitters[1]}) at={at}",
            "let tail_ma = 1000 * w_tail",
            "let supply_ma = 1000 * w_cell",
            f"let power_uw = 1e6 * {number(corner['vdd'])} * w_cell",
            "let vdeg_mv = 500 * (w_me + w_se)",
            "let swing_mv = 1000 * w_swing",
        ]
        for key in ("tail_ma", "supply_ma", "power_uw", "vdeg_mv", "swing_mv"):
            control.append(f"echo \"char.dc.{name}.{key} = $&{key}\"")
        control += [f"echo \"char.dc.{name}.Q = $&w_q\"", f"echo \"char.dc.{name}.Q_N = $&w_qn\""]
    return control


def threshold_control():
    """Middle and 20 / 80 % levels of each output, from the walk's settled levels."""
    high, low = walk_at("c1d1q1"), walk_at("c1d0q0")
    control = []
    for output, (top, bottom) in (("q", (high, low)), ("q_n", (low, high))):
        control += [
            f"meas tran l_top find v({output}) at={top}",
            f"meas tran l_bottom find v({output}) at={bottom}",
            "let mid = (l_top + l_bottom) / 2",
            "let p20 = l_bottom + 0.2 * (l_top - l_bottom)",
            "let p80 = l_bottom + 0.8 * (l_top - l_bottom)",
            f"set mid_{output} = \"$&mid\"",
            f"set p20_{output} = \"$&p20\"",
            f"set p80_{output} = \"$&p80\"",
        ]
    return control


def walk_at(name):
    for step, state in enumerate(walk_states()):
        if state_name(state) == name:
            return number(((step + 1) * WALK_STEP_PS - 5) * 1e-12)
    raise Error(f"the walk never reaches {name}")


def table_control(flop, corner):
    """Q rises at the first clock edge (D high) and falls at the second (D low)."""
    control = []
    clock_names = ("first", "second")
    for slew in SLEWS_PS:
        for load in LOADS_FF:
            clock_moves = [(FIRST_CLOCK_PS, slew), (CLOCK_BACK_PS, QUICK_PS), (SECOND_CLOCK_PS, slew)]
            data_moves = [(DATA_MOVE_PS, QUICK_PS), (DATA_BACK_PS, QUICK_PS)]
            control += drive(flop.clock, 0, clock_moves, corner)
            control += drive(flop.data, 0, data_moves, corner)
            control += loads(flop, load * 1e-15)
            control.append(tran(TABLE_STOP_PS))
            for which, centre in zip(clock_names, (FIRST_CLOCK_PS, SECOND_CLOCK_PS)):
                since = number((centre - ramp_ps(slew) / 2) * 1e-12)
                for output in ("q", "q_n"):
                    moving = "rise" if (output == "q") == (which == "first") else "fall"
                    trig, targ = ("p20", "p80") if moving == "rise" else ("p80", "p20")
                    key = f"{output.upper()}.{moving}.{slew}.{load}"
                    control += [
                        f"meas tran t_mid when v({output})=$mid_{output} {moving}=1 td={since}",
                        f"meas tran t_a when v({output})=${trig}_{output} {moving}=1 td={since}",
                        f"meas tran t_b when v({output})=${targ}_{output} {moving}=1 td={since}",
                        f"let delay_ps = 1e12 * (t_mid - {number(centre * 1e-12)})",
                        "let transition_ps = 1e12 * (t_b - t_a)",
                        f"echo \"char.clock.delay.{key} = $&delay_ps\"",
                        f"echo \"char.clock.transition.{key} = $&transition_ps\"",
                    ]
    return control


def capacitance_control(flop, corner):
    """Charge of each input source over one edge at the capacitance point, less its settled base current."""
    slew, load = CAPACITANCE_POINT
    control = []
    start, stop = 100, 300
    for pair, other in ((flop.data, flop.clock), (flop.clock, flop.data)):
        for direction, first in (("rise", 0), ("fall", 1)):
            control += drive(pair, first, [(start, slew)], corner)
            control += drive(other, 0, [], corner)
            control += loads(flop, load * 1e-15)
            control.append(tran(stop))
            begin = (start - ramp_ps(slew) / 2) * 1e-12
            end = (stop - 1) * 1e-12
            middle = start * 1e-12
            for pin in pair:
                tag = f"q_{pin.lower()}"
                control += [
                    f"meas tran {tag} integ i(v{pin.lower()}) from={number(begin)} to={number(end)}",
                    f"meas tran {tag}_i0 find i(v{pin.lower()}) at={number(begin)}",
                    f"meas tran {tag}_i1 find i(v{pin.lower()}) at={number(end)}",
                    f"let settled = {tag}_i0 * {number(middle - begin)} + {tag}_i1 * {number(end - middle)}",
                    f"let cap_ff = 1e15 * abs({tag} - settled) / {SWING}",
                    f"echo \"char.capacitance.{pin}.{direction} = $&cap_ff\"",
                ]
    return control


def constraint_trial(flop, corner, kind, edge, clock_slew, data_slew, gap):
    """alter and tran lines of one trial; gap is a control-language expression in seconds.

    D moves to the level of the edge, gap before the test clock (setup) or gap after it
    (hold). For setup the preamble stores the other level, for hold the edge's own level
    while D takes the other one early, so Q switches at the test clock either way.
    """
    low, high = levels(corner)
    level = 1 if edge == "rise" else 0
    clock_moves = [(PREAMBLE_PS[0], QUICK_PS), (PREAMBLE_PS[1], QUICK_PS), (TEST_CLOCK_PS, clock_slew)]
    control = drive(flop.clock, 0, clock_moves, corner)
    clock = number(TEST_CLOCK_PS * 1e-12)
    if kind == "setup":
        start, early, centre = 1 - level, [], f"({clock} - {gap})"
    else:
        start, early, centre = level, [(HOLD_FIRST_PS, QUICK_PS)], f"({clock} + {gap})"
    half = number(ramp_ps(data_slew) / 2 * 1e-12)
    control += [f"let t_a = {centre} - {half}", f"let t_b = {centre} + {half}"]
    for pin, inverted in zip(flop.data, (0, 1)):
        before = [number(value) for value in edges(start ^ inverted, early, corner)[:-2]]
        after = number(high if level ^ inverted else low)
        other = number(low if level ^ inverted else high)
        words = before + ["$&t_a", other, "$&t_b", after, "1", after]
        control.append(f"alter @v{pin.lower()}[pwl] = [ " + " ".join(words) + " ]")
    control += loads(flop, LOADS_FF[0] * 1e-15)
    control.append(tran(CONSTRAINT_STOP_PS, CONSTRAINT_STEP_PS))
    return control


def search(trial, steps):
    """Control lines of a bisection between $lo and $hi that keeps the passing end."""
    return [
        f"repeat {steps}",
        "  let middle = ($lo + $hi) / 2",
        "  set gap = \"$&middle\"",
        *("  " + line for line in trial),
        "  if passed",
        "    set hi = $gap",
        "    set passes = 1",
        "  else",
        "    set lo = $gap",
        "    set misses = 1",
        "  end",
        "end",
    ]


def constraint_control(flop, corner):
    """Bisection of each setup and hold limit on the constraint grid.

    A trial passes when Q ends within 30 % of its swing from the new level and its last
    crossing of the middle comes no more than 10 % later than in a trial with D moved 100 ps
    from the clock. The far trial has the same preamble, because a latch pair that carried no
    current keeps the voltage of its common emitter for nanoseconds, and Q rises about 2 ps
    later after a clock pulse than from the operating point. The first point
    of each grid is searched over the whole bracket, and every later one about its
    neighbour's limit, or over the whole bracket where that search never passed or never
    failed. A search that still saw only one outcome found no limit, and the session prints so. The search keeps the passing end, so a limit is on
    the safe side by one step.
    """
    low, high = levels(corner)
    control = []
    for kind in ("setup", "hold"):
        for edge in ("rise", "fall"):
            q_new = 1 if (edge == "rise") == (kind == "setup") else 0
            moving = "rise" if q_new else "fall"
            judge = [
                f"meas tran q_end find v(q) at={number((CONSTRAINT_STOP_PS - 1) * 1e-12)}",
                f"let away = abs(q_end - {number(high if q_new else low)}) / {SWING}",
                "let delay = 1",
                f"if away lt {ENDS_RIGHT}",
                f"  meas tran t_q when v(q)=$mid_q {moving}=last",
                f"  let delay = t_q - {number(TEST_CLOCK_PS * 1e-12)}",
                "end",
                "let passed = (away lt {}) * (delay le $limit)".format(ENDS_RIGHT),
            ]
            first = True
            for clock_slew in CONSTRAINT_SLEWS_PS:
                far = f"{kind}.{edge}.{clock_slew}"
                trial = constraint_trial(flop, corner, kind, edge, clock_slew, CONSTRAINT_SLEWS_PS[0], number(FAR_GAP_PS * 1e-12))
                control += trial + judge[:-1] + [
                    f"let limit = {1 + PUSH_OUT} * delay",
                    "set limit = \"$&limit\"",
                    "let far_ps = 1e12 * delay",
                    f"echo \"char.far.{far} = $&far_ps\"",
                ]
                for data_slew in CONSTRAINT_SLEWS_PS:
                    key = f"{kind}.{edge}.{clock_slew}.{data_slew}"
                    if first:
                        control += [f"set lo = {number(GAP_PS[0] * 1e-12)}", f"set hi = {number(GAP_PS[1] * 1e-12)}"]
                        steps = BISECTIONS
                    else:
                        control += [
                            f"let bound = $hi - {number(WARM_PS * 1e-12)}",
                            "set lo = \"$&bound\"",
                            f"let bound = $hi + {number(WARM_PS * 1e-12)}",
                            "set hi = \"$&bound\"",
                        ]
                        steps = WARM_BISECTIONS
                    first = False
                    trial = constraint_trial(flop, corner, kind, edge, clock_slew, data_slew, "$gap")
                    control += ["set passes = 0", "set misses = 0", *search(trial + judge, steps)]
                    if steps != BISECTIONS:
                        # a neighbour's bracket that held no limit: search the whole one
                        control += [
                            "if $passes * $misses eq 0",
                            f"  set lo = {number(GAP_PS[0] * 1e-12)}",
                            f"  set hi = {number(GAP_PS[1] * 1e-12)}",
                            *("  " + line for line in search(trial + judge, BISECTIONS)),
                            "end",
                        ]
                    control += [
                        "let found = $passes * $misses",
                        f"echo \"char.bracket.{key} = $&found\"",
                        "let limit_ps = 1e12 * $hi",
                        f"echo \"char.{key} = $&limit_ps\"",
                    ]
    return control


def chain_deck(flop, corner, extracted):
    """A cml_buf drives the clock, D comes from a source, and a cml_buf loads Q."""
    low, high = levels(corner)
    lines = header(f"char {flop.name}: fanout-of-one chain, {corner['name']}", flop, corner, extracted)
    lines += [
        "",
        f"Vin in 0 pwl(0 {number(low)} 1 {number(low)})",
        f"Vin_n in_n 0 pwl(0 {number(high)} 1 {number(high)})",
        "Xdriver in in_n drive drive_n vcs vbb vcc vee cml_buf",
        f"Vd d 0 pwl(0 {number(low)} 1 {number(low)})",
        f"Vd_n d_n 0 pwl(0 {number(high)} 1 {number(high)})",
        instance(flop, {"D": "d", "D_N": "d_n", "CLK": "drive", "CLK_N": "drive_n", "Q": "q", "Q_N": "q_n"}),
        "Xload q q_n far far_n vcs vbb vcc vee cml_buf",
        f".ic v(q)={number(low)} v(q_n)={number(high)}",
        ".end",
        "",
    ]
    return "\n".join(lines)


CHAIN_CLOCK_PS = (50, 200, 350)
CHAIN_DATA_PS = (120,)
CHAIN_STOP_PS = 500


def chain_control(flop, corner):
    clock = [(centre, CHAIN_SLEW_PS) for centre in CHAIN_CLOCK_PS]
    return [
        *drive(("in", "in_n"), 0, clock, corner),
        *drive(("d", "d_n"), 1, [(centre, QUICK_PS) for centre in CHAIN_DATA_PS], corner),
        tran(CHAIN_STOP_PS),
        "let input = v(drive) - v(drive_n)",
        "let output = v(q) - v(q_n)",
        "meas tran chain_rise trig input val=0 rise=1 targ output val=0 rise=1",
        "meas tran chain_fall trig input val=0 rise=2 targ output val=0 fall=1",
        "let rise_ps = 1e12 * chain_rise",
        "let fall_ps = 1e12 * chain_fall",
        "echo \"char.fo1.rise_ps = $&rise_ps\"",
        "echo \"char.fo1.fall_ps = $&fall_ps\"",
    ]


def instance(flop, nets):
    nets = {"VCC": "vcc", "VEE": "vee", "VCS": "vcs", "VBB": "vbb"} | nets
    return "Xdut " + " ".join(nets[port] for port in flop.ports) + f" {flop.name}"


def toggle_deck(corner, extracted):
    """The sign-off bench toggle_cml_dff on char's models and netlists, so that the datasheet's
    rate is the bench's figure by the same sweep and pass test."""
    title, _, body = TOGGLE_BENCH.read_text().partition("\n")
    return "\n".join(models(f"{title.strip()}, {corner['name']}", corner, extracted) + [body])


def toggle_figures(text):
    """(full switching, rule-1 swing, [(GHz, crossings, least peak)], max_ghz) as the bench prints them.

    The points come in the order that the bench's search visited them. The pass and the failure
    that it printed beside max_ghz must be among them."""
    found = {"point_ghz": [], "point_crossings": [], "point_amplitude_mv": []}
    single = {}
    for number_, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if "Error" in line or line.endswith("failed!"):
            raise Error(f"the toggle bench reported an error on line {number_}: {line}")
        match = FIGURE.fullmatch(line)
        if not match:
            continue
        name, value = match.group(1), float(match.group(2))
        if name in found:
            found[name].append(value)
        elif name in single:
            raise Error(f"the toggle bench printed {name} twice")
        else:
            single[name] = value
    for name in ("full_switch_mv", "rule1_mv", "passed_ghz", "failed_ghz", "max_ghz"):
        if name not in single:
            raise Error(f"the toggle bench printed no {name}")
    counts = {len(values) for values in found.values()}
    if len(counts) != 1:
        raise Error("the toggle bench printed its points unevenly")
    points = list(zip(*found.values()))
    visited = [point[0] for point in points]
    for name in ("passed_ghz", "failed_ghz"):
        if single[name] not in visited:
            raise Error(f"the toggle bench gives {name} = {single[name]:g}, which is none of its points")
    if single["failed_ghz"] - single["passed_ghz"] != TOGGLE_STEP_GHZ:
        raise Error(f"the toggle bench's pass and failure, {single['passed_ghz']:g} and {single['failed_ghz']:g} GHz, "
                    "are not one step apart")
    return single["full_switch_mv"], single["rule1_mv"], points, single["max_ghz"]


def toggle_rate(rule1, points, max_ghz):
    """The bench's max_ghz, held to its own points in any order: the highest pass, one grid step
    under the lowest miss, with no pass above a miss."""

    def passes(point):
        return round(point[1]) == TOGGLE_CROSSINGS and point[2] >= rule1

    passed = [point[0] for point in points if passes(point)]
    missed = [point[0] for point in points if not passes(point)]
    if not passed or not missed:
        raise Error(f"the toggle search has {len(passed)} passing and {len(missed)} missing points, and needs both")
    if max(passed) > min(missed):
        raise Error(f"the divider passes at {max(passed):g} GHz above a miss at {min(missed):g} GHz")
    if max_ghz != max(passed):
        raise Error(f"the toggle bench gives {max_ghz:g} GHz, and its highest passing point is {max(passed):g} GHz")
    if min(missed) - max(passed) != TOGGLE_STEP_GHZ:
        raise Error(f"the toggle search ended {max(passed):g} and {min(missed):g} GHz apart, not one step")
    return max_ghz


def session_decks(flop, corner, extracted):
    control = [".control", "set num_threads = 1"]
    control += walk_control(flop, corner)
    control += threshold_control()
    control += table_control(flop, corner)
    control += capacitance_control(flop, corner)
    control += constraint_control(flop, corner)
    control += ["source chain.cir", *chain_control(flop, corner)]
    control += ["echo \"char.done = 1\"", ".endc", ".end", ""]
    return {
        "char.sp": "\n".join(circuit(flop, corner, extracted) + [""] + control),
        "chain.cir": chain_deck(flop, corner, extracted),
    }


def run_session(flop, corner, folder, extracted):
    """Figures of the session and of the toggle bench, which runs after it in a folder of its own."""
    try:
        figures = printed.read(ngspice(folder, session_decks(flop, corner, extracted), "char.sp"), "char")
        if figures.get("done") != 1:
            raise Error("the session ended before its last figure")
        figures["toggle"] = toggle_figures(ngspice(folder / "toggle", {"toggle.sp": toggle_deck(corner, extracted)}, "toggle.sp"))
        return figures
    except Error as error:
        raise Error(f"{flop.name} at {corner['name']}: {error}") from None


# results

def expected_names(flop):
    names = ["done", "toggle", "fo1.rise_ps", "fo1.fall_ps"]
    for state in dict.fromkeys(state_name(state) for state in walk_states()):
        names += [f"dc.{state}.{key}" for key in ("supply_ma", "tail_ma", "power_uw", "vdeg_mv", "swing_mv", *flop.outputs)]
    for output in flop.outputs:
        for moving in ("rise", "fall"):
            for slew in SLEWS_PS:
                for load in LOADS_FF:
                    key = f"{output}.{moving}.{slew}.{load}"
                    names += [f"clock.delay.{key}", f"clock.transition.{key}"]
    for pin in flop.pins():
        names += [f"capacitance.{pin}.rise", f"capacitance.{pin}.fall"]
    for key in constraint_keys():
        names += [key, f"bracket.{key}", f"far.{key.rsplit('.', 1)[0]}"]
    return names


def constraint_keys():
    return [f"{kind}.{edge}.{clock}.{data}" for kind in ("setup", "hold") for edge in ("rise", "fall")
            for clock in CONSTRAINT_SLEWS_PS for data in CONSTRAINT_SLEWS_PS]


def results(flop, corner, figures):
    missing = [name for name in expected_names(flop) if name not in figures]
    if missing:
        raise Error(f"{flop.name} at {corner['name']}: the session printed no char.{missing[0]}")
    where = f"{flop.name} at {corner['name']}"
    states = list(dict.fromkeys(state_name(state) for state in walk_states()))
    for key in constraint_keys():
        if figures[f"bracket.{key}"] != 1:
            raise Error(f"{where}: the {key} search found no limit inside its bracket")
        far = key.rsplit(".", 1)[0]
        if not 0 < figures[f"far.{far}"] < FAR_GAP_PS:
            raise Error(f"{where}: Q does not switch in the far {far} trial")

    clock = {}
    for output in flop.outputs:
        arc = {}
        for moving in ("rise", "fall"):
            for kind in ("delay", "transition"):
                grid = [[round(figures[f"clock.{kind}.{output}.{moving}.{slew}.{load}"], 4) for load in LOADS_FF] for slew in SLEWS_PS]
                if min(min(row) for row in grid) <= 0:
                    raise Error(f"{where}: {kind} of CLK to {output} {moving} is not positive everywhere")
                arc[f"{kind}_{moving}"] = grid
        clock[output] = arc
    constraints = {}
    for kind in ("setup", "hold"):
        for edge in ("rise", "fall"):
            constraints[f"{kind}_{edge}"] = [
                [round(figures[f"{kind}.{edge}.{clock_slew}.{data_slew}"], 3) for data_slew in CONSTRAINT_SLEWS_PS]
                for clock_slew in CONSTRAINT_SLEWS_PS
            ]
    full, rule1, points, max_ghz = figures["toggle"]
    try:
        toggle = toggle_rate(rule1, points, max_ghz)
    except Error as error:
        raise Error(f"{where}: {error}") from None
    return shared_results(flop, corner, figures, states) | {
        "kind": "ff",
        "full_switch_mv": round(full, 3),
        "toggle_ghz": float(toggle),
        "toggle_points": [[ghz, crossings, round(peak, 3)] for ghz, crossings, peak in points],
        "clock_tables": clock,
        "constraints": constraints,
    }
