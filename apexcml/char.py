"""Characterisation of the logic cells on their extracted netlists.

One ngspice session for each cell and corner runs three circuits: the cell with ideal
ramps and capacitive loads for the Liberty tables, a chain of driver, cell and load for
the fanout-of-one delay, and the cell on ideal differential sources for the DC sweep
and the toggle sweep. The session prints every figure as "char.NAME = value", which
is read back here, judged for completeness and written as JSON, Liberty and datasheet
rows.
"""

import json
import math
import os
import re
import shutil
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import ROOT, Error, cdl

CONFIG = "signoff/apexcml.toml"
LIMITS = ROOT / "signoff" / "apexcml.limits.toml"
CORNER_WORDS = {"typ": "tt", "slow": "ss"}
FIXTURE = "bias_vcs"

# level 1 and the bias pins, as in the cells' signoff entries
SWING = 0.36
VBB_BELOW_VDD = 0.18

# Liberty grid: 20 % to 80 % input transition and load on each output
SLEWS_PS = (2, 4, 8, 16, 32)
LOADS_FF = (1, 4, 10, 20, 40)
CAPACITANCE_POINT = (8, 10)
VERILOG_POINT = (8, 20)

# fanout-of-one chain and toggle sweep
CHAIN_SLEW_PS = 8
TOGGLE_GHZ = tuple(range(5, 205, 5))
TOGGLE_PERIODS = 6
TOGGLE_MEASURED_PERIODS = 2
TOGGLE_POINTS_PER_PERIOD = 100
RULE1_FACTOR = 1.5

EDGE_START_PS = 20
SETTLE_PS = 150
STEP_PS = 0.25

FIGURE = re.compile(r"char\.([A-Za-z0-9_.]+) = (\S*)")


@dataclass
class Logic:
    """What the characteriser needs to know of a logic cell."""

    name: str
    pairs: list
    functions: dict
    arcs: list
    units: int
    area: float = 0.0
    ports: list = field(default_factory=list)


LOGIC = {
    "cml_buf": Logic(
        name="cml_buf",
        pairs=[("A", "A_N")],
        functions={"Y": "A", "Y_N": "A_N"},
        arcs=[("A", "Y", "positive_unate"), ("A_N", "Y_N", "positive_unate")],
        units=2,
    ),
}


def corners(path=LIMITS):
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise Error(f"cannot read the corners from {path}: {error}") from None
    found = {}
    for corner in data.get("corner", []):
        try:
            found[corner["name"]] = {
                key: corner[key] for key in ("hbt", "res", "cap", "vdd", "temp")
            }
        except KeyError as error:
            raise Error(f"{path}: corner {corner.get('name', '?')} has no {error.args[0]}") from None
    for name in CORNER_WORDS.values():
        if name not in found:
            raise Error(f"{path} has no corner {name}")
    return found


def number(value):
    return f"{value:.6g}"


# decks

def header(title, corner, extracted):
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    lines = [
        title,
        f".lib {models}/cornerHBT.lib hbt_{corner['hbt']}",
        f".lib {models}/cornerRES.lib res_{corner['res']}",
        f".lib {models}/cornerCAP.lib cap_{corner['cap']}",
    ]
    for name in extracted:
        lines.append(f".include {name}")
    lines += [
        f".temp {number(corner['temp'])}",
        f".param vdd={number(corner['vdd'])}",
        ".options method=gear reltol=1e-4",
        "",
        "* supplies, bias and the cell's own VCC",
        "Vvcc vcc 0 {vdd}",
        "Vcell vcc vcc_cell 0",
        "Vvee vee 0 0",
        f"Vvbb vbb 0 {{vdd-{VBB_BELOW_VDD}}}",
        f"Xbias vcs vbb vcc vee {FIXTURE}",
    ]
    return lines


def instance(name, cell, nets):
    return f"{name} " + " ".join(nets[port] for port in cell.ports) + f" {cell.name}"


def cell_nets(cell, prefix="", supply="vcc_cell"):
    nets = {"VCC": supply, "VEE": "vee", "VCS": "vcs", "VBB": "vbb"}
    for pair in cell.pairs:
        for port in pair:
            nets[port] = port.lower()
    for output in cell.functions:
        nets[output] = prefix + output.lower()
    return nets


def pwl(values):
    return "[ " + " ".join(number(value) for value in values) + " ]"


def table_deck(cell, corner, extracted):
    vdd = corner["vdd"]
    high, low = vdd, vdd - SWING
    lines = header(f"char {cell.name}: tables, {corner['name']}", corner, extracted)
    lines.append("")
    lines.append("* inputs and loads")
    for first, second in cell.pairs:
        lines.append(f"V{first.lower()} {first.lower()} 0 pwl(0 {number(high)} 1 {number(high)})")
        lines.append(f"V{second.lower()} {second.lower()} 0 pwl(0 {number(low)} 1 {number(low)})")
    lines.append(instance("Xdut", cell, cell_nets(cell)))
    for output in cell.functions:
        lines.append(f"Cload_{output.lower()} {output.lower()} 0 1f")

    control = [".control", "set num_threads = 1"]
    (first, second), = cell.pairs
    source, partner = f"v{first.lower()}", f"v{second.lower()}"

    # DC states: the first input of the pair high, then low
    for state, (a, b) in (("high", (high, low)), ("low", (low, high))):
        control += [
            f"alter @{source}[pwl] = {pwl([0, a, 1, a])}",
            f"alter @{partner}[pwl] = {pwl([0, b, 1, b])}",
            "op",
            f"let cell_ma = 1000 * i(vcell)",
            f"let tail_ma = 1000 * (i(vcell) - i({source}) - i({partner}))",
            f"let power_uw = 1e6 * {number(vdd)} * i(vcell)",
            "let vdeg_mv = 1000 * v(xdut.te)",
            f"echo \"char.dc.{state}.vdeg_mv = $&vdeg_mv\"",
            f"echo \"char.dc.{state}.supply_ma = $&cell_ma\"",
            f"echo \"char.dc.{state}.tail_ma = $&tail_ma\"",
            f"echo \"char.dc.{state}.power_uw = $&power_uw\"",
        ]
        for output in cell.functions:
            node = output.lower()
            control += [
                f"let level = v({node})",
                f"set {state}_{node} = $&level",
                f"echo \"char.dc.{state}.{output} = $&level\"",
            ]
        outputs = list(cell.functions)
        control += [
            f"let swing_mv = 1000 * abs(v({outputs[0].lower()}) - v({outputs[1].lower()}))",
            f"echo \"char.dc.{state}.swing_mv = $&swing_mv\"",
        ]

    # output thresholds from the settled levels: 50 % for delay, 20 % and 80 % for transition
    for output in cell.functions:
        node = output.lower()
        control += [
            f"let lo = min($high_{node}, $low_{node})",
            f"let hi = max($high_{node}, $low_{node})",
            "let mid = (lo + hi) / 2",
            "let p20 = lo + 0.2 * (hi - lo)",
            "let p80 = lo + 0.8 * (hi - lo)",
            f"set mid_{node} = $&mid",
            f"set p20_{node} = $&p20",
            f"set p80_{node} = $&p80",
        ]

    mid_in = vdd - SWING / 2
    start = EDGE_START_PS * 1e-12
    for slew in SLEWS_PS:
        ramp = slew / 0.6 * 1e-12
        stop = start + ramp + SETTLE_PS * 1e-12
        for load in LOADS_FF:
            for direction, (a0, a1) in (("rise", (low, high)), ("fall", (high, low))):
                control += [
                    f"alter @{source}[pwl] = {pwl([0, a0, start, a0, start + ramp, a1, 1, a1])}",
                    f"alter @{partner}[pwl] = {pwl([0, a1, start, a1, start + ramp, a0, 1, a0])}",
                ]
                for output in cell.functions:
                    control.append(f"alter cload_{output.lower()} = {number(load * 1e-15)}")
                control.append(f"tran {number(STEP_PS * 1e-12)} {number(stop)} 0 {number(STEP_PS * 1e-12)}")
                for related, output, _ in cell.arcs:
                    node = output.lower()
                    moving = "rise" if (related == first) == (direction == "rise") else "fall"
                    edge_in = direction if related == first else ("fall" if direction == "rise" else "rise")
                    key = f"{related}.{output}.{moving}.{slew}.{load}"
                    tag = f"m_{related.lower()}_{node}_{moving}"
                    if moving == "rise":
                        slew_trig, slew_targ = f"$p20_{node}", f"$p80_{node}"
                    else:
                        slew_trig, slew_targ = f"$p80_{node}", f"$p20_{node}"
                    control += [
                        f"meas tran {tag}_d trig v({related.lower()}) val={number(mid_in)} {edge_in}=1"
                        f" targ v({node}) val=$mid_{node} {moving}=1",
                        f"meas tran {tag}_t trig v({node}) val={slew_trig} {moving}=1"
                        f" targ v({node}) val={slew_targ} {moving}=1",
                        f"let delay_ps = 1e12 * {tag}_d",
                        f"let transition_ps = 1e12 * {tag}_t",
                        f"echo \"char.delay.{key} = $&delay_ps\"",
                        f"echo \"char.transition.{key} = $&transition_ps\"",
                    ]
                if (slew, load) == CAPACITANCE_POINT:
                    # charge each input source delivers over the run, less its settled base
                    # current before and after the middle of its edge
                    end = stop - 1e-12
                    middle = start + ramp / 2
                    for pin, src in ((first, source), (second, partner)):
                        tag = f"q_{pin.lower()}"
                        control += [
                            f"meas tran {tag} integ i({src}) from={number(start)} to={number(end)}",
                            f"meas tran {tag}_i0 find i({src}) at={number(start)}",
                            f"meas tran {tag}_i1 find i({src}) at={number(end)}",
                            f"let settled = {tag}_i0 * {number(middle - start)} + {tag}_i1 * {number(end - middle)}",
                            f"let cap_ff = 1e15 * abs({tag} - settled) / {SWING}",
                            f"echo \"char.capacitance.{pin}.{direction} = $&cap_ff\"",
                        ]
    control += [f"source chain.cir", *chain_control(cell, corner), "source sweep.cir", *sweep_control(cell, corner)]
    control += ["echo \"char.done = 1\"", ".endc", ".end", ""]
    return "\n".join(lines + [""] + control)


def chain_deck(cell, corner, extracted):
    vdd = corner["vdd"]
    high, low = vdd, vdd - SWING
    lines = header(f"char {cell.name}: fanout-of-one chain, {corner['name']}", corner, extracted)
    (first, second), = cell.pairs
    outputs = list(cell.functions)
    lines += [
        "",
        "* driver, cell and load, each a cml_buf but the cell",
        f"Vin in 0 pwl(0 {number(low)} 1 {number(low)})",
        f"Vin_n in_n 0 pwl(0 {number(high)} 1 {number(high)})",
        "Xdriver in in_n " + f"{first.lower()} {second.lower()} vcs vbb vcc vee cml_buf",
        instance("Xdut", cell, cell_nets(cell)),
        f"Xload {outputs[0].lower()} {outputs[1].lower()} far far_n vcs vbb vcc vee cml_buf",
        ".end",
        "",
    ]
    return "\n".join(lines)


def chain_control(cell, corner):
    vdd = corner["vdd"]
    high, low = vdd, vdd - SWING
    (first, second), = cell.pairs
    outputs = [output.lower() for output in cell.functions]
    start = EDGE_START_PS * 1e-12
    ramp = CHAIN_SLEW_PS / 0.6 * 1e-12
    back = start + ramp + SETTLE_PS * 1e-12
    stop = back + ramp + SETTLE_PS * 1e-12
    return [
        f"alter @vin[pwl] = {pwl([0, low, start, low, start + ramp, high, back, high, back + ramp, low, 1, low])}",
        f"alter @vin_n[pwl] = {pwl([0, high, start, high, start + ramp, low, back, low, back + ramp, high, 1, high])}",
        f"tran {number(STEP_PS * 1e-12)} {number(stop)} 0 {number(STEP_PS * 1e-12)}",
        f"let input = v({first.lower()}) - v({second.lower()})",
        f"let output = v({outputs[0]}) - v({outputs[1]})",
        "meas tran chain_rise trig input val=0 rise=1 targ output val=0 rise=1",
        "meas tran chain_fall trig input val=0 fall=1 targ output val=0 fall=1",
        "let rise_ps = 1e12 * chain_rise",
        "let fall_ps = 1e12 * chain_fall",
        "echo \"char.fo1.rise_ps = $&rise_ps\"",
        "echo \"char.fo1.fall_ps = $&fall_ps\"",
    ]


def sweep_deck(cell, corner, extracted):
    vdd = corner["vdd"]
    (first, second), = cell.pairs
    outputs = list(cell.functions)
    lines = header(f"char {cell.name}: DC and toggle sweeps, {corner['name']}", corner, extracted)
    lines += [
        "",
        "* differential input around the middle of level 1, and a load",
        f"Vcm cm 0 {number(vdd - SWING / 2)}",
        f"Vdiff diff 0 dc 0 sin(0 {SWING} 1g)",
        f"E{first.lower()} {first.lower()} cm diff 0 0.5",
        f"E{second.lower()} {second.lower()} cm diff 0 -0.5",
        instance("Xdut", cell, cell_nets(cell)),
        f"Xload {outputs[0].lower()} {outputs[1].lower()} far far_n vcs vbb vcc vee cml_buf",
        "* an unloaded copy for the DC sweep, where a load's base current would tilt the side share",
        instance("Xbare", cell, cell_nets(cell, prefix="bare_", supply="vcc")),
        ".end",
        "",
    ]
    return "\n".join(lines)


def sweep_control(cell, corner):
    outputs = [output.lower() for output in cell.functions]
    control = [
        # side share from the load drops; the loads are equal
        "dc vdiff -0.4 0.4 0.5m",
        f"let drop_first = v(vcc) - v(bare_{outputs[0]})",
        f"let drop_second = v(vcc) - v(bare_{outputs[1]})",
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
        f"  let output = v({outputs[0]}) - v({outputs[1]})",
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
    figures = {}
    for number_, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if "Error" in line or line.endswith("failed!") or "no such vector" in line:
            raise Error(f"ngspice reported an error on line {number_}: {line}")
        if not line.startswith("char."):
            continue
        match = FIGURE.fullmatch(line)
        if not match:
            raise Error(f"line {number_} is not a figure: {line}")
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise Error(f"char.{name} is not a number: {word!r}") from None
        if not math.isfinite(value):
            raise Error(f"char.{name} is not a number: {word!r}")
        if name in figures:
            raise Error(f"char.{name} is printed twice")
        figures[name] = value
    if figures.get("done") != 1:
        raise Error("the session ended before its last figure")
    return figures


def expected_names(cell):
    names = ["done", "full_switch_mv", "fo1.rise_ps", "fo1.fall_ps"]
    outputs = list(cell.functions)
    for state in ("high", "low"):
        names += [f"dc.{state}.{key}" for key in ("supply_ma", "tail_ma", "power_uw", "vdeg_mv", "swing_mv", *outputs)]
    for related, output, _ in cell.arcs:
        for moving in ("rise", "fall"):
            for slew in SLEWS_PS:
                for load in LOADS_FF:
                    key = f"{related}.{output}.{moving}.{slew}.{load}"
                    names += [f"delay.{key}", f"transition.{key}"]
    for pin in cell.pairs[0]:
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
    outputs = list(cell.functions)
    states = ("high", "low")
    full = figures["full_switch_mv"]
    amplitudes = {ghz: figures[f"toggle.{ghz}"] for ghz in TOGGLE_GHZ if f"toggle.{ghz}" in figures}
    expected = TOGGLE_GHZ[: len(amplitudes)]
    if tuple(sorted(amplitudes)) != expected:
        raise Error(f"{cell.name} at {corner['name']}: the toggle sweep skipped a frequency")
    swings = [figures[f"dc.{state}.swing_mv"] for state in states]
    tails = [figures[f"dc.{state}.tail_ma"] for state in states]
    tables = {}
    for related, output, sense in cell.arcs:
        arc = {"sense": sense}
        for kind in ("delay", "transition"):
            for moving in ("rise", "fall"):
                arc[f"{kind}_{moving}"] = [
                    [round(figures[f"{kind}.{related}.{output}.{moving}.{slew}.{load}"], 4) for load in LOADS_FF]
                    for slew in SLEWS_PS
                ]
        tables[f"{related}>{output}"] = arc
    for name, values in tables.items():
        for kind, grid in values.items():
            if kind != "sense" and min(min(row) for row in grid) <= 0:
                raise Error(f"{cell.name} at {corner['name']}: {kind} of {name} is not positive everywhere")
    capacitance = {
        pin: round((figures[f"capacitance.{pin}.rise"] + figures[f"capacitance.{pin}.fall"]) / 2, 4)
        for pin in cell.pairs[0]
    }
    return {
        "cell": cell.name,
        "corner": corner["name"],
        "vdd": corner["vdd"],
        "temp": corner["temp"],
        "area": cell.area,
        "swing_min_mv": round(min(swings), 3),
        "swing_max_mv": round(max(swings), 3),
        "tail_min_ma": round(min(tails), 5),
        "tail_max_ma": round(max(tails), 5),
        "supply_ma": round(max(figures[f"dc.{state}.supply_ma"] for state in states), 5),
        "power_uw": {state: round(figures[f"dc.{state}.power_uw"], 2) for state in states},
        "vdeg_mv": {state: round(figures[f"dc.{state}.vdeg_mv"], 3) for state in states},
        "tail_ma": {state: round(figures[f"dc.{state}.tail_ma"], 5) for state in states},
        "swing_mv": {state: round(figures[f"dc.{state}.swing_mv"], 3) for state in states},
        "levels": {state: {output: figures[f"dc.{state}.{output}"] for output in outputs} for state in states},
        "full_switch_mv": round(full, 3),
        "delay_ps": round((figures["fo1.rise_ps"] + figures["fo1.fall_ps"]) / 2, 4),
        "delay_rise_ps": round(figures["fo1.rise_ps"], 4),
        "delay_fall_ps": round(figures["fo1.fall_ps"], 4),
        "toggle_ghz": round(toggle_rate(amplitudes, RULE1_FACTOR * full), 2),
        "toggle_mv": {str(ghz): round(value, 3) for ghz, value in amplitudes.items()},
        "capacitance_ff": capacitance,
        "tables": tables,
    }


def run_session(cell, corner, folder, extracted):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    init = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copyfile(init, folder / ".spiceinit")
    (folder / "char.sp").write_text(table_deck(cell, corner, extracted))
    (folder / "chain.cir").write_text(chain_deck(cell, corner, extracted))
    (folder / "sweep.cir").write_text(sweep_deck(cell, corner, extracted))

    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        with open(folder / "char.log", "w") as log:
            status = subprocess.call(
                ["ngspice", "-b", "char.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=environment
            )
    except FileNotFoundError:
        raise Error("ngspice is not on PATH") from None
    text = (folder / "char.log").read_text(errors="replace")
    if status != 0:
        raise Error(f"ngspice exited with status {status} for {cell.name} at {corner['name']}, see {folder / 'char.log'}")
    try:
        return read_figures(text)
    except Error as error:
        raise Error(f"{cell.name} at {corner['name']}: {error} (see {folder / 'char.log'})") from None


def extract(cells):
    command = ["signoff", "extract", CONFIG, *cells]
    try:
        run = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
    except FileNotFoundError:
        raise Error("signoff is not on PATH") from None
    if run.returncode != 0:
        raise Error(f"signoff extract exited with status {run.returncode}, its last lines follow", run.stdout.splitlines()[-20:])


def characterise(names, corner_words, build, jobs=1):
    known = [name for name in names if name in LOGIC]
    unknown = [name for name in names if name not in LOGIC]
    if unknown:
        raise Error(f"{unknown[0]} is not a logic cell that char knows (known: {', '.join(sorted(LOGIC))})")
    table = corners()
    chosen = [table[CORNER_WORDS[word]] | {"name": CORNER_WORDS[word]} for word in corner_words]

    build = Path(build)
    cells = []
    for name in known:
        cell = LOGIC[name]
        cell.ports = cdl.subckt_ports(ROOT / "cells" / name / f"{name}.cdl", name)
        gds = build / "gds" / f"{name}.gds"
        if not gds.is_file():
            raise Error(f"no {gds}; build the cell first (python3 -m apexcml build {name} --out {build})")
        cell.area = area_of(build / "lef" / f"{name}.lef")
        cells.append(cell)
    extract(sorted({cell.name for cell in cells} | {FIXTURE}))

    sessions = []
    for cell in cells:
        extracted = [str((ROOT / "build" / "extracted" / f"{name}.spice").resolve()) for name in (cell.name, FIXTURE)]
        if cell.name != "cml_buf":
            extracted.insert(1, str((ROOT / "build" / "extracted" / "cml_buf.spice").resolve()))
        for corner in chosen:
            sessions.append((cell, corner, build / "char" / cell.name / corner["name"], extracted))

    # one ngspice thread for each session, as many sessions at once as there are jobs
    def one(session):
        cell, corner, folder, extracted = session
        figures = run_session(cell, corner, folder, extracted)
        data = results(cell, corner, figures)
        (folder / "result.json").write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
        return data

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        written = list(pool.map(one, sessions))
    for data in written:
        print(
            f"{data['cell']} {data['corner']}: swing {data['swing_min_mv']:.1f} to {data['swing_max_mv']:.1f} mV, "
            f"tail {data['tail_min_ma']:.3f} to {data['tail_max_ma']:.3f} mA, delay {data['delay_ps']:.2f} ps, "
            f"toggle {data['toggle_ghz']:.1f} GHz"
        )
    return written


def area_of(lef):
    try:
        text = Path(lef).read_text()
    except OSError as error:
        raise Error(f"cannot read {lef}: {error.strerror}") from None
    match = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", text, re.MULTILINE)
    if not match:
        raise Error(f"{lef} has no SIZE")
    return round(float(match.group(1)) * float(match.group(2)), 4)
