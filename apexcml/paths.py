"""Path timing: OpenSTA on the Liberty files against ngspice on the extracted cells."""

import csv
import io
import math
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import ROOT, Error, cdl, char, finite_number, flipflop, printed
from .session import CHAIN_SLEW_PS, CORNER_WORDS, FIXTURE, STEP_PS, corners, header, levels, ngspice, number, pwl

FANOUTS = (1, 2, 4)
STAGES = 3
EDGES = ("rise", "fall")
STAGE_LIMIT_PCT = 10
PATH_LIMIT_PCT = 5

# one bias_vcs for at most 16 client cells, as in a row (architecture, Bias)
GROUP_CLIENTS = 16
SUPPLY_PINS = ("VCC", "VEE", "VCS", "VBB")

# start of the first input ramp, in ps
EDGE_START_PS = 20

PENDING = ROOT / "signoff" / "pending"
PENDING_KEY = "library:paths:"
RETIRED_ROW = "library:path_check"
# a quoted figure may differ from the run by this much, in points of percent
QUOTE_SLACK_PCT = 0.2

STA_TIMEOUT_S = 120
# The differential crossing of a pair and its first crossing of either sign are the same
# interpolation, so they agree to rounding.
SAME_CROSSING_PS = 1e-3


# cells as receivers

@dataclass(frozen=True)
class Receiver:
    """How a cell takes a driving pair: the pins the pair drives, the pins held at a level, and
    its output pair, the pin that follows the input first. The Liberty times the partner output
    from the last input pin, or from clock if given."""

    cell: str
    inputs: tuple
    outputs: tuple = ("Y", "Y_N")
    held: tuple = ()
    feedback: tuple = ()
    clock: str = ""

    @property
    def flop(self):
        return bool(self.feedback)

    @property
    def partner_input(self):
        return self.clock or self.inputs[-1]


RECEIVERS = {
    "cml_buf": Receiver("cml_buf", ("A", "A_N")),
    "cml_and2": Receiver("cml_and2", ("A", "A_N"), held=(("B", 1), ("B_N", 0))),
    "cml_and2.B": Receiver("cml_and2", ("B", "B_N"), held=(("A", 1), ("A_N", 0))),
    # Y_N is the OR output, so the chain keeps the input's edge, and Y carries as many side loads
    "ecl_nor4": Receiver("ecl_nor4", ("A",), ("Y_N", "Y"), held=(("B", 0), ("C", 0), ("D", 0))),
    # a divide-by-two stage, D from its own Q_N
    "cml_dff": Receiver("cml_dff", ("CLK", "CLK_N"), ("Q", "Q_N"), feedback=(("D", "Q_N"), ("D_N", "Q")), clock="CLK"),
}
LOGIC_CELLS = ("cml_buf", "cml_and2", "ecl_nor4", "cml_dff")


@dataclass(frozen=True)
class Chain:
    name: str
    stages: tuple
    fanout: int
    load: str
    # time after an input edge at tt, in ps, and after one that moves no flip-flop at either corner
    window_ps: float
    quiet_ps: float = None

    @property
    def flops(self):
        return any(RECEIVERS[key].flop for key in self.stages)


# Each window is about twice the span from the input edge to the last crossing at its corner.
# After a falling clock that moves no divider stage, the first stage's master takes its new D
# during the quiet window. Its next clock-to-Q still grows by 0.7 ps at tt from 40 ps to
# 190 ps of quiet, because the latch remembers its last state, so the clock stays low for
# 240 ps at either corner, as in char's clock-to-Q table before its falling Q.
WINDOW_PS = {"cml_buf": 35, "cml_and2": 45, "ecl_nor4": 55, "cml_dff": 85}
FANOUT_WINDOW_PS = {"cml_buf": 12.5, "cml_and2": 15, "ecl_nor4": 15, "cml_dff": 15}
QUIET_PS = {"cml_dff": 240, "mixed": 240}
SLOW_WINDOW = 1.3
# every crossing must lie in this share of its window
SETTLED_SHARE = 0.6


def chains():
    found = {}
    for cell in LOGIC_CELLS:
        for fanout in FANOUTS:
            name = f"{cell}_fo{fanout}"
            window = WINDOW_PS[cell] + FANOUT_WINDOW_PS[cell] * fanout
            found[name] = Chain(name, (cell,) * STAGES, fanout, cell, window, QUIET_PS.get(cell))
    found["mixed"] = Chain("mixed", ("cml_and2.B", "ecl_nor4", "cml_dff"), 1, "cml_buf",
                           WINDOW_PS["cml_dff"] + FANOUT_WINDOW_PS["cml_dff"], QUIET_PS["mixed"])
    return found


# the chain as instances

@dataclass
class Instance:
    name: str
    cell: str
    pins: dict


HELD_NETS = {1: "hold_high", 0: "hold_low"}


def receivers_of(pair, key, count, stage_name, load_prefix):
    """Instances of count receivers of kind key on a pair, the one named stage_name first.

    A single-ended receiver takes one pin, so count of them go on each pin of the pair to load
    both pins evenly. stage_name None makes every receiver a load."""
    receiver = RECEIVERS[key]
    if len(receiver.inputs) == 2:
        taps = [dict(zip(receiver.inputs, pair))] * count
    else:
        taps = [{receiver.inputs[0]: pair[0]}] * count + [{receiver.inputs[0]: pair[1]}] * count
    found = []
    for index, tap in enumerate(taps):
        name = stage_name if index == 0 and stage_name else f"{load_prefix}_{index + 1}"
        outputs = dict(zip(receiver.outputs, (f"{name}_{pin.lower()}" for pin in receiver.outputs)))
        pins = dict(tap)
        pins.update({pin: HELD_NETS[level] for pin, level in receiver.held})
        pins.update({pin: outputs[source] for pin, source in receiver.feedback})
        pins.update(outputs)
        found.append(Instance(name, receiver.cell, pins))
    return found


def assemble(chain):
    """(instances, timed pairs, flip-flop outputs) of a chain.

    The timed pairs are the shaper's output and each stage's output, each as (pin that follows
    the input, its partner). The pair of stage k drives the next stage and fanout - 1 loads,
    the last stage's pair fanout loads of kind chain.load, and the shaper's pair one stage."""
    instances = [Instance("shaper", "cml_buf", {"A": "in", "A_N": "in_n", "Y": "shaper_y", "Y_N": "shaper_y_n"})]
    pairs = [("shaper_y", "shaper_y_n")]
    for stage in range(1, STAGES + 2):
        last = stage > STAGES
        key = chain.load if last else chain.stages[stage - 1]
        count = 1 if stage == 1 else chain.fanout
        group = receivers_of(pairs[-1], key, count, None if last else f"x{stage}", f"load{stage - 1}")
        instances += group
        if not last:
            receiver = RECEIVERS[key]
            pairs.append(tuple(group[0].pins[pin] for pin in receiver.outputs))
    flops = []
    for instance in instances:
        if instance.cell == RECEIVERS["cml_dff"].cell:
            flops.append((instance.pins["Q"], instance.pins["Q_N"]))
    return instances, pairs, flops


def stage_pins(chain, partner=False):
    """(instance, input pin, output pin) of each stage's timed arc, or of the arc to its partner
    output."""
    found = []
    for stage, key in enumerate(chain.stages, 1):
        receiver = RECEIVERS[key]
        if partner:
            found.append((f"x{stage}", receiver.partner_input, receiver.outputs[1]))
        else:
            found.append((f"x{stage}", receiver.inputs[0], receiver.outputs[0]))
    return found


# which stage moves at which input edge

def ripple(chain, edges):
    """For each input edge, the edge of the shaper's pair and of each stage's pair, None where
    a pair stays. Every flip-flop starts with Q low."""
    stored = [0] * len(chain.stages)
    found = []
    for edge in edges:
        moves = [edge]
        for stage, key in enumerate(chain.stages):
            before = moves[-1]
            if before is None:
                moves.append(None)
            elif RECEIVERS[key].flop:
                if before == "rise":
                    stored[stage] ^= 1
                    moves.append("rise" if stored[stage] else "fall")
                else:
                    moves.append(None)
            else:
                moves.append(before)
        found.append(moves)
    return found


MOST_EDGES = 16


def input_edges(chain):
    """Alternating input edges from a rise, as many as it takes for every stage to move both
    ways and for a whole path to end in each edge."""
    edges = []
    while len(edges) < MOST_EDGES:
        edges.append(EDGES[len(edges) % 2])
        moves = ripple(chain, edges)
        stages = {(stage, move[stage]) for move in moves for stage in range(1, STAGES + 1)}
        ends = {move[-1] for move in moves if None not in move}
        if all((stage, edge) in stages for stage in range(1, STAGES + 1) for edge in EDGES) and set(EDGES) <= ends:
            return edges
    raise Error(f"{chain.name}: no {MOST_EDGES} input edges move every stage both ways")


def schedule(chain, corner):
    """Events as (run, start in ps, window in ps, edge of each pair).

    A chain of gates takes each input edge in a transient of its own from the operating point,
    as char's tables do, because an output that has just switched keeps a slow tail, which moved
    the next edge's path by up to 2 ps. A chain with a flip-flop ripples through every edge in
    one transient."""
    scale = SLOW_WINDOW if corner["name"] == "ss" else 1
    found = []
    time = EDGE_START_PS
    for move in ripple(chain, input_edges(chain)):
        flop_moves = any(RECEIVERS[key].flop and move[stage] is not None for stage, key in enumerate(chain.stages, 1))
        window = chain.window_ps * scale if flop_moves or not chain.flops else chain.quiet_ps
        if chain.flops:
            found.append((0, time, window, move))
            time += window
        else:
            found.append((len(found), EDGE_START_PS, window, move))
    return found


# Verilog and OpenSTA

def verilog(chain, instances, ports):
    nets = sorted({net for instance in instances for pin, net in instance.pins.items()} - {"in", "in_n", *HELD_NETS.values()})
    constant = {net: f"1'b{level}" for level, net in HELD_NETS.items()}
    lines = [
        f"// {chain.name}: generated by python3 -m apexcml paths",
        f"module {chain.name} (in, in_n);",
        "  input in, in_n;",
    ]
    lines += [f"  wire {net};" for net in nets]
    for instance in instances:
        logic = [pin for pin in ports[instance.cell] if pin not in SUPPLY_PINS]
        missing = [pin for pin in logic if pin not in instance.pins]
        if missing:
            raise Error(f"{chain.name}: {instance.name} leaves {instance.cell} pin {missing[0]} open")
        wiring = ", ".join(f".{pin}({constant.get(instance.pins[pin], instance.pins[pin])})" for pin in logic)
        lines.append(f"  {instance.cell} {instance.name} ({wiring});")
    lines += ["endmodule", ""]
    return "\n".join(lines)


def thresholds(text):
    """Slew thresholds (lower, upper) in percent and the derate of a Liberty file."""
    found = {}
    for name in ("slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_rise",
                 "slew_upper_threshold_pct_fall", "slew_derate_from_library"):
        match = re.search(rf"^\s*{name}\s*:\s*([^;\s]+)\s*;", text, re.MULTILINE)
        if not match:
            raise Error(f"the Liberty file has no {name}")
        found[name] = finite_number(match.group(1), name)
    return found


def input_transition(text):
    """Input transition in ps, rise and fall, that the Liberty's thresholds give the chain's ramp.

    The ramp runs from rail to rail in CHAIN_SLEW_PS / 0.6, as char's chains."""
    ramp = flipflop.ramp_ps(CHAIN_SLEW_PS)
    found = thresholds(text)
    derate = found["slew_derate_from_library"]
    if not derate > 0:
        raise Error(f"the Liberty file's slew_derate_from_library is {derate:g}")
    return {
        edge: ramp * (found[f"slew_upper_threshold_pct_{edge}"] - found[f"slew_lower_threshold_pct_{edge}"]) / 100 / derate
        for edge in EDGES
    }


def sta_script(chain, liberty, transition):
    """OpenSTA script: every stage's arc by the delay calculator, and for a chain with no
    flip-flop the whole path in one report."""
    lines = [
        f"read_liberty {liberty}",
        "read_verilog chain.v",
        f"link_design {chain.name}",
        f"set_input_transition -rise {transition['rise']:.6g} [get_ports {{in in_n}}]",
        f"set_input_transition -fall {transition['fall']:.6g} [get_ports {{in in_n}}]",
        # no set_load: every load of the chain is a cell, as in ngspice
    ]
    # A timing-edge property reads a delay the calculator has found with the slews it carried
    # along the chain, through the flip-flops' clock-to-Q arcs as well. The partner output's
    # arc is printed beside it and not judged.
    for kind, partner in (("arc", False), ("partner", True)):
        for stage, (instance, source, target) in enumerate(stage_pins(chain, partner), 1):
            lines += [
                f"set arcs [get_timing_edges -from [get_pins {instance}/{source}] -to [get_pins {instance}/{target}]]",
                "if {[llength $arcs] != 1} {",
                f"  puts \"paths.error = {instance}/{source} to {instance}/{target} has [llength $arcs] timing edges\"",
                "}",
            ]
            for edge in EDGES:
                lines.append(f"puts \"paths.{kind}.{stage}.{edge} = [get_property [lindex $arcs 0] delay_max_{edge}]\"")
    if not chain.flops:
        # OpenSTA carries no arrival through a clock-to-Q arc without clocks, so only a
        # chain of gates is reported as one path.
        lines.append("set_input_delay 0 [get_ports {in in_n}]")
        through = " ".join(f"-through [get_pins {instance}/{target}]" for instance, _, target in stage_pins(chain))
        for edge in EDGES:
            lines.append(
                f"report_checks -unconstrained -{edge}_from [get_ports in] {through} -format full"
                f" -fields {{input_pins}} -digits 4 > path_{edge}.rpt"
            )
    lines += ["puts \"paths.done = 1\"", ""]
    return "\n".join(lines)


def run_sta(folder, chain, verilog_text, liberty):
    """Runs sta on the chain; returns its standard output and the path reports by edge."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "chain.v").write_text(verilog_text)
    try:
        text = Path(liberty).read_text()
    except OSError as error:
        raise Error(f"cannot read {liberty}: {error.strerror}") from None
    (folder / "sta.tcl").write_text(sta_script(chain, Path(liberty).resolve(), input_transition(text)))
    log_path, notes_path = folder / "sta.log", folder / "sta.err"
    try:
        with open(log_path, "w") as log, open(notes_path, "w") as notes:
            status = subprocess.call(
                ["sta", "-no_init", "-no_splash", "-exit", "sta.tcl"], cwd=folder, stdout=log, stderr=notes,
                stdin=subprocess.DEVNULL, timeout=STA_TIMEOUT_S,
            )
    except FileNotFoundError:
        raise Error("sta is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise Error(f"sta ran over {STA_TIMEOUT_S} s, see {log_path}") from None
    if status != 0:
        raise Error(f"sta exited with status {status}, see {log_path} and {notes_path}")
    reports = {}
    if not chain.flops:
        for edge in EDGES:
            path = folder / f"path_{edge}.rpt"
            if not path.is_file():
                raise Error(f"sta wrote no {path}")
            reports[edge] = path.read_text(errors="replace")
    return log_path.read_text(errors="replace"), notes_path.read_text(errors="replace"), reports


def read_sta(log, notes, where="sta"):
    """Arc delays {(kind, stage, edge): ps} from sta's standard output, kind "arc" for the output
    that goes on and "partner" for the other one, edge that of the output.

    Standard error must be empty, and every line of standard output a figure."""
    for number_, line in enumerate(notes.splitlines(), 1):
        if line.strip():
            raise Error(f"{where} wrote to standard error, line {number_}: {line.strip()}")
    figures = {}
    pattern = re.compile(r"paths\.([a-z0-9_.]+) = (.*)")
    for number_, line in enumerate(log.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        match = pattern.fullmatch(line)
        if not match:
            raise Error(f"{where} line {number_} is not a figure: {line}")
        name, word = match.groups()
        if name == "error":
            raise Error(f"{where}: {word}")
        if name in figures:
            raise Error(f"{where} printed paths.{name} twice")
        figures[name] = finite_number(word, f"{where} paths.{name}")
    if figures.get("done") != 1:
        raise Error(f"{where} ended before its last figure")
    arcs = {}
    for kind in ("arc", "partner"):
        for stage in range(1, STAGES + 1):
            for edge in EDGES:
                key = f"{kind}.{stage}.{edge}"
                if key not in figures:
                    raise Error(f"{where} printed no paths.{key}")
                if figures[key] <= 0:
                    raise Error(f"{where} gives stage {stage} a {edge} delay of {figures[key]:g} ps")
                arcs[kind, stage, edge] = figures[key]
    return arcs


REPORT_LINE = re.compile(r"\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+([\^v])\s+(\S+)\s+\((\S+)\)\s*")


def read_report(text, pins, where="report"):
    """Arrival at the last of pins less that at the first, from one OpenSTA path report.

    pins holds (pin, 'rise' or 'fall') in the order of the path, and each must be on the
    report with that edge and no earlier than the one before it."""
    if "No paths found" in text:
        raise Error(f"{where}: OpenSTA found no path")
    if "data arrival time" not in text:
        raise Error(f"{where} has no data arrival time")
    arrivals = {}
    for line in text.splitlines():
        match = REPORT_LINE.fullmatch(line)
        if match:
            arrivals[match.group(4)] = (float(match.group(2)), "rise" if match.group(3) == "^" else "fall")
    before = None
    for pin, edge in pins:
        if pin not in arrivals:
            raise Error(f"{where} has no line for {pin}")
        time, moved = arrivals[pin]
        if moved != edge:
            raise Error(f"{where}: {pin} moves on its {moved}, not its {edge}")
        if before is not None and time < before:
            raise Error(f"{where}: {pin} arrives at {time:g} ps, before the pin ahead of it")
        before = time
    return arrivals[pins[-1][0]][0] - arrivals[pins[0][0]][0]


# ngspice

def deck(chain, corner, instances, pairs, flops, ports, extracted, step_ps=STEP_PS):
    """The chain's deck and its events, each (start in s, window in s, edge of each pair) with
    the start counted from its own transient."""
    low, high = levels(corner)
    planned = schedule(chain, corner)

    # shared supplies and the first bias_vcs come with the header; VBB at ecl_nor4's point
    lines = header(f"paths {chain.name}: chain of extracted cells, {corner['name']}", char.LOGIC["ecl_nor4"], corner, extracted)
    # KLU in place of Sparse 1.3, which spends nine tenths of a divider chain's run factoring
    # its matrix. The kit's .spiceinit leaves KLU off because it does not serve every
    # simulation, so the crossings of every chain were compared once under both.
    lines.append(".options klu")
    groups = math.ceil(len(instances) / GROUP_CLIENTS)
    size = math.ceil(len(instances) / groups)
    bias = ["vcs"] + [f"vcs{group + 1}" for group in range(1, groups)]
    lines += [f"Xbias{group + 1} {bias[group]} vbb vcc vee {FIXTURE}" for group in range(1, groups)]
    lines += [
        "",
        "* held inputs and the ideal differential ramp",
        f"V{HELD_NETS[1]} {HELD_NETS[1]} 0 {number(high)}",
        f"V{HELD_NETS[0]} {HELD_NETS[0]} 0 {number(low)}",
        f"Vin in 0 pwl(0 {number(low)} 1 {number(low)})",
        f"Vin_n in_n 0 pwl(0 {number(high)} 1 {number(high)})",
        "",
        "* shaper, stages and loads",
    ]
    for index, instance in enumerate(instances):
        nets = dict(instance.pins, VCC="vcc", VEE="vee", VCS=bias[index // size], VBB="vbb")
        lines.append(f"X{instance.name} " + " ".join(nets[port] for port in ports[instance.cell]) + f" {instance.cell}")
    if flops:
        # power-up with every Q low, as char's flip-flop sessions
        lines.append(".ic " + " ".join(f"v({q})={number(low)} v({q_n})={number(high)}" for q, q_n in flops))

    control = [".control", "set num_threads = 1"]
    ramp = flipflop.ramp_ps(CHAIN_SLEW_PS)
    step = number(step_ps * 1e-12)
    events = []
    for run in sorted({run for run, *_ in planned}):
        mine = [(start, window, move) for number_, start, window, move in planned if number_ == run]
        centres = [(start + ramp / 2, CHAIN_SLEW_PS) for start, _, _ in mine]
        level = 0 if mine[0][2][0] == "rise" else 1
        for name, first in (("in", level), ("in_n", 1 - level)):
            control.append(f"alter @v{name}[pwl] = {pwl(flipflop.edges(first, centres, corner))}")
        stop = (mine[-1][0] + mine[-1][1]) * 1e-12
        control.append(f"tran {step} {number(stop)} 0 {step}")
        timed = [(start * 1e-12, window * 1e-12, move) for start, window, move in mine]
        control += crossing_control(pairs, timed, len(events))
        events += timed
    control += ["echo \"paths.done = 1\"", ".endc", ".end", ""]
    return "\n".join(lines + [""] + control), events


def crossing_control(pairs, events, first=0):
    """Control lines that print the differential zero crossing of each moving pair in each
    event of the last transient as paths.cross.EVENT.PAIR, in ps, and its first crossing of
    either sign as paths.first.EVENT.PAIR. events holds (start in s, window in s, the edge of
    each pair or None), and the first is numbered first."""
    lines = [f"let diff{index} = v({true}) - v({complement})" for index, (true, complement) in enumerate(pairs)]
    for event, (start, _, moves) in enumerate(events, first):
        for index, edge in enumerate(moves):
            if edge is None:
                continue
            tag = f"{event}_{index}"
            lines += [
                f"meas tran edge_{tag} when diff{index}=0 {edge}=1 td={number(start)}",
                f"meas tran first_{tag} when diff{index}=0 cross=1 td={number(start)}",
                f"let ps = 1e12 * edge_{tag}",
                f"echo \"paths.cross.{event}.{index} = $&ps\"",
                f"let ps = 1e12 * first_{tag}",
                f"echo \"paths.first.{event}.{index} = $&ps\"",
            ]
    return lines


def read_crossings(text, events):
    """{(event, pair): ps} from ngspice's standard output.

    Each moving pair must cross first on its own edge, after the pair before it, and early
    enough in its window to settle before the next input edge."""
    figures = printed.read(text, "paths")
    if figures.get("done") != 1:
        raise Error("the run ended before its last figure")
    found = {}
    for event, (start, window, moves) in enumerate(events):
        before = start * 1e12
        latest = (start + SETTLED_SHARE * window) * 1e12
        for index, edge in enumerate(moves):
            if edge is None:
                continue
            names = [f"cross.{event}.{index}", f"first.{event}.{index}"]
            for name in names:
                if name not in figures:
                    raise Error(f"the run printed no paths.{name}")
            crossing, first = (figures[name] for name in names)
            if abs(crossing - first) > SAME_CROSSING_PS:
                raise Error(
                    f"pair {index} crosses first at {first:.3f} ps in event {event}, before its {edge} at {crossing:.3f} ps"
                )
            if crossing < before:
                raise Error(f"pair {index} crosses at {crossing:.3f} ps in event {event}, before the pair that drives it")
            if crossing > latest:
                raise Error(
                    f"pair {index} crosses at {crossing:.3f} ps in event {event}, later than {SETTLED_SHARE:.0%} of its "
                    f"window ({latest:.3f} ps); the window is too short"
                )
            found[event, index] = crossing
            before = crossing
    return found


def measured(crossings, moves):
    """(stage delays {(stage, edge): ps}, paths {edge: (ps, stage edges)}) from the crossings.

    A stage's delay is that of the first event in which it moves on that edge, and a path's
    that of the first event in which every stage moves and the last one on that edge."""
    stages, routes = {}, {}
    for event, move in enumerate(moves):
        for stage in range(1, len(move)):
            edge = move[stage]
            if edge is not None and (stage, edge) not in stages:
                stages[stage, edge] = crossings[event, stage] - crossings[event, stage - 1]
        if None not in move and move[-1] not in routes:
            routes[move[-1]] = (crossings[event, len(move) - 1] - crossings[event, 0], tuple(move[1:]))
    return stages, routes


# comparison

def error_pct(sta, spice):
    if not spice > 0:
        raise Error(f"ngspice delay of {spice:g} ps cannot be compared")
    return 100 * (sta - spice) / spice


OTHER = {"rise": "fall", "fall": "rise"}


def compare(chain_name, corner, arcs, stages, routes, reported=None):
    """Rows of the comparison, one a stage and edge and one a path and edge.

    A row is judged on the output that goes on. The partner output, which moves the other
    way, is carried along. reported, where OpenSTA gave a path in one report, holds its delay
    by edge, which must be the sum of the arcs."""
    rows = []
    for edge in EDGES:
        for stage in range(1, STAGES + 1):
            if (stage, edge) not in stages:
                raise Error(f"{chain_name} at {corner}: stage {stage} never moves on its {edge}")
            rows.append(row(chain_name, corner, edge, f"stage {stage}", arcs["arc", stage, edge], stages[stage, edge],
                            STAGE_LIMIT_PCT, arcs["partner", stage, OTHER[edge]]))
        if edge not in routes:
            raise Error(f"{chain_name} at {corner}: no path ends on a {edge}")
        spice, moves = routes[edge]
        total = sum(arcs["arc", stage, move] for stage, move in enumerate(moves, 1))
        partner = sum(arcs["partner", stage, OTHER[move]] for stage, move in enumerate(moves, 1))
        if reported is not None:
            if abs(reported[edge] - total) > 0.01:
                raise Error(
                    f"{chain_name} at {corner}: OpenSTA's {edge} path is {reported[edge]:.4f} ps and its arcs add up to {total:.4f} ps"
                )
            total = reported[edge]
        rows.append(row(chain_name, corner, edge, "path", total, spice, PATH_LIMIT_PCT, partner, moves))
    return rows


def row(chain_name, corner, edge, item, sta, spice, limit, partner=None, moves=None):
    error = error_pct(sta, spice)
    return {
        "chain": chain_name,
        "corner": corner,
        "edge": edge,
        "item": item,
        "stage_edges": " ".join(moves) if moves else edge,
        "sta_ps": sta,
        "ngspice_ps": spice,
        "error_pct": error,
        "limit_pct": limit,
        "miss": abs(error) > limit,
        "partner_ps": partner,
    }


def worst(rows):
    """The row of the greatest error in size; of equal ones the first."""
    if not rows:
        raise Error("there is no row to pick the worst from")
    best = rows[0]
    for candidate in rows[1:]:
        if abs(candidate["error_pct"]) > abs(best["error_pct"]):
            best = candidate
    return best


def quote(item):
    return f"{item['item']} {item['edge']} {item['sta_ps']:.1f} ps against {item['ngspice_ps']:.1f} ps ({item['error_pct']:+.1f} %)"


QUOTED = re.compile(r"((?:stage [0-9]+|path) (?:rise|fall)) [0-9.]+ ps against [0-9.]+ ps \(([+-][0-9]+\.[0-9]) %\)")


# open rows

def read_pending(path=PENDING):
    """Rows of the pending list by key, as (line number, text)."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise Error(f"cannot read {path}: {error.strerror}") from None
    found = {}
    for number_, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        found[key] = (number_, reason.strip())
    return found


def row_key(chain_name, corner):
    return f"{PENDING_KEY}{chain_name}/{corner}"


def judge(rows, pending, judged):
    """(lines, held) for the misses against the pending rows.

    judged holds (chain, corner) of every run. A miss must be quoted, with its error, on the
    row of its chain and corner; a row must quote exactly the misses of its run; a row of a
    chain and corner that did not run is left as it stands."""
    lines, held = [], True
    known = {row_key(chain_name, corner) for chain_name in chains() for corner in CORNER_WORDS.values()}
    if RETIRED_ROW in pending:
        lines.append(f"open rows: {RETIRED_ROW} stands for the path check, which runs now; remove it")
        held = False
    for key in sorted(pending):
        if key.startswith(PENDING_KEY) and key not in known:
            lines.append(f"open rows: {key} names no chain and corner of the path check")
            held = False
    for chain_name, corner in judged:
        key = row_key(chain_name, corner)
        misses = {f"{item['item']} {item['edge']}": item for item in rows
                  if item["chain"] == chain_name and item["corner"] == corner and item["miss"]}
        if key not in pending:
            if misses:
                held = False
                lines.append(f"MISS {chain_name} {corner}, no row in signoff/pending; the row would read:")
                lines.append(f"  {key}  OpenSTA against ngspice: " + ", ".join(quote(item) for item in misses.values()))
            continue
        quoted = {}
        for label, figure in QUOTED.findall(pending[key][1]):
            quoted[label] = float(figure)
        wrong = []
        for label, item in misses.items():
            if label not in quoted:
                wrong.append(f"{label} misses and is not quoted")
            elif abs(quoted[label] - item["error_pct"]) > QUOTE_SLACK_PCT:
                wrong.append(f"{label} is quoted at {quoted[label]:+.1f} % and is {item['error_pct']:+.1f} %")
        wrong += [f"{label} is quoted and does not miss" for label in quoted if label not in misses]
        if not misses:
            wrong = ["nothing misses, so the row must be removed"]
        if wrong:
            held = False
            lines.append(f"open rows: {key} (line {pending[key][0]}): " + "; ".join(wrong))
            if misses:
                lines.append(f"  {key}  OpenSTA against ngspice: " + ", ".join(quote(item) for item in misses.values()))
        else:
            lines.append(f"open {chain_name} {corner}: " + ", ".join(quote(item) for item in misses.values()) + f", listed as {key}")
    judged_keys = {row_key(*pair) for pair in judged}
    for key in sorted(pending):
        if key.startswith(PENDING_KEY) and key in known and key not in judged_keys:
            lines.append(f"note: {key} was not judged, its chain and corner did not run")
    return lines, held


# report

CSV_FIELDS = ("chain", "corner", "edge", "item", "stage_edges", "sta_ps", "ngspice_ps", "error_pct", "limit_pct", "miss",
              "partner_ps")


def write_csv(rows):
    out = io.StringIO()
    writer = csv.DictWriter(out, CSV_FIELDS, lineterminator="\n")
    writer.writeheader()
    for item in rows:
        writer.writerow({**item, **{key: "" if item[key] is None else f"{item[key]:.4f}"
                                    for key in ("sta_ps", "ngspice_ps", "error_pct", "partner_ps")},
                         "miss": "yes" if item["miss"] else "no"})
    return out.getvalue()


def table(rows):
    """Log lines: a chain, corner and edge a line, each stage and the path as OpenSTA / ngspice in ps and the error."""
    lines = ["chain           corner edge  " + "  ".join(f"{label:<23}" for label in ("stage 1", "stage 2", "stage 3", "path"))]
    keys = list(dict.fromkeys((item["chain"], item["corner"], item["edge"]) for item in rows))
    for key in keys:
        cells = []
        for item in (item for item in rows if (item["chain"], item["corner"], item["edge"]) == key):
            mark = "!" if item["miss"] else " "
            cells.append(f"{item['sta_ps']:6.2f} {item['ngspice_ps']:6.2f} {item['error_pct']:+6.1f}%{mark}")
        lines.append(f"{key[0]:<15} {key[1]:<6} {key[2]:<5} " + "  ".join(f"{text:<23}" for text in cells))
    return lines


# runs

def netlists(build, cells):
    found = []
    for name in [*cells, FIXTURE]:
        path = Path(build) / "extracted" / f"{name}.spice"
        if not path.is_file():
            raise Error(f"no {path}; extract the cells first (make extract)")
        found.append(str(path.resolve()))
    return found


def cell_ports():
    return {cell: cdl.subckt_ports(ROOT / "cells" / cell / f"{cell}.cdl", cell) for cell in LOGIC_CELLS}


def one_chain(chain, corner, build, liberty, ports, step_ps=STEP_PS):
    """Both timings of one chain at one corner: the comparison rows."""
    instances, pairs, flops = assemble(chain)
    folder = Path(build) / "paths" / chain.name / corner["name"]
    cells = sorted({instance.cell for instance in instances})
    extracted = netlists(build, cells)
    where = f"{chain.name} at {corner['name']}"

    try:
        log, notes, reports = run_sta(folder / "sta", chain, verilog(chain, instances, ports), liberty)
        arcs = read_sta(log, notes, f"sta in {folder / 'sta'}")
        reported = None
        if reports:
            # a chain of gates keeps the input's edge from stage to stage
            reported = {}
            for edge in EDGES:
                pins = [(f"x1/{stage_pins(chain)[0][1]}", edge)]
                pins += [(f"{instance}/{target}", edge) for instance, _, target in stage_pins(chain)]
                reported[edge] = read_report(reports[edge], pins, f"{folder / 'sta'}/path_{edge}.rpt")
    except Error as error:
        raise Error(f"{where}: {error}") from None

    text, events = deck(chain, corner, instances, pairs, flops, ports, extracted, step_ps)
    try:
        output = ngspice(folder / "spice", {"paths.sp": text}, "paths.sp")
        crossings = read_crossings(output, events)
    except Error as error:
        raise Error(f"{where}: {error}") from None
    stages, routes = measured(crossings, [move for _, _, move in events])
    return compare(chain.name, corner["name"], arcs, stages, routes, reported)


def order(job):
    """Longest runs first: ss before tt, flip-flops, then the larger fanouts."""
    chain, corner = job
    return (corner["name"] != "ss", not chain.flops, -chain.fanout * (2 if "ecl_nor4" in chain.stages else 1))


def run(names, corner_words, build_folder, lib_folder, jobs, pending_path=PENDING, step_ps=STEP_PS):
    """Rows of every chain at every corner, the log lines and whether the check holds."""
    every = chains()
    table_corners = corners()
    chosen = [table_corners[CORNER_WORDS[word]] | {"name": CORNER_WORDS[word]} for word in corner_words]
    selected = [every[name] for name in names]
    build_folder = Path(build_folder)
    libraries = {}
    for corner in chosen:
        path = Path(lib_folder) / f"apexcml_{corner['name']}.lib"
        if not path.is_file():
            raise Error(f"no Liberty file {path}")
        libraries[corner["name"]] = path
    for chain in selected:
        netlists(build_folder, sorted({instance.cell for instance in assemble(chain)[0]}))
    pending = read_pending(pending_path)
    ports = cell_ports()

    work = sorted(((chain, corner) for chain in selected for corner in chosen), key=order)

    def one(job):
        chain, corner = job
        return one_chain(chain, corner, build_folder, libraries[corner["name"]], ports, step_ps)

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        outcomes = dict(zip(((chain.name, corner["name"]) for chain, corner in work), pool.map(one, work)))

    rows = []
    for chain in selected:
        for corner in chosen:
            rows += outcomes[chain.name, corner["name"]]
    lines = table(rows)
    stages = [item for item in rows if item["item"] != "path"]
    whole = [item for item in rows if item["item"] == "path"]
    for label, group in (("stage", stages), ("path", whole)):
        item = worst(group)
        lines.append(f"worst {label}: {item['chain']} {item['corner']} {quote(item)}")
    judged = [(chain.name, corner["name"]) for chain in selected for corner in chosen]
    verdict, held = judge(rows, pending, judged)
    return rows, lines + verdict, held
