"""Power rail droop along a row of cells: the paper's ladder, sized for the kit's thick metals.

Each cell draws its current from VCC to VEE through equal trunk segments, fed from one end
or both. The droops are solved in closed form and then by ngspice on a ladder of the same
resistors, and the trunk width is the least that meets the row droop, the bias-group
difference and the current density of the metal.
"""

import math
import os
import re
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

from . import ROOT, Error, cdl, finite_number, printed

KIT = "ihp-sg13g2"
TECH_LEF = Path("libs.ref") / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
LIMITS = ROOT / "signoff" / "apexcml.limits.toml"
CONFIG = ROOT / "signoff" / "apexcml.toml"
SUPPLY_TABLE = ROOT / "doc" / "supply_bcs.csv"
FIXTURE_NETLIST = ROOT / "build" / "extracted" / "bias_vcs.spice"

# "A large scale SiGe FPGA built from current-mode logic basic cells", section IV-C and
# the metal table beside it: sheet resistance of the two thick metals, the basic cell's
# pitch, its current, the row and the supply, and the width the paper arrived at.
PAPER_METALS = {"AM": 0.0070, "LY": 0.023}
PAPER_LENGTH_UM = 175.0
PAPER_CURRENT_MA = 1.0
PAPER_CELLS = 20
PAPER_SUPPLY_V = 2.8
PAPER_WIDTH_UM = 68.0

# SG13G2 Process Specification, 2.13: first-order temperature coefficient of each metal's
# sheet resistance, referred to 300 K. The technology LEF gives the resistance at 300 K only.
METAL_TC_PPM_K = {
    "Metal1": 3400, "Metal2": 3500, "Metal3": 3500, "Metal4": 3500, "Metal5": 3500,
    "TopMetal1": 3700, "TopMetal2": 3800,
}
REFERENCE_CELSIUS = 26.85

# one bias_vcs and the 16 clients that the bias-rail deck allows on a VCS track
GROUP_CELLS = 17
WIDTH_STEP_UM = 0.01
MOST_CELLS = 400
FEEDS = ("one", "both")


@dataclass
class Metal:
    name: str
    sheet_ohm: float
    min_width_um: float = 0.0
    density_ma_um: float = math.inf


@dataclass
class Row:
    """The row's cells, all alike, and the trunk that feeds them."""

    cells: int
    current_ma: float
    length_um: float
    sheet_ohm: float
    feed: str = "one"
    group: int | None = GROUP_CELLS

    def resistances(self, width_um):
        segment = self.sheet_ohm * self.length_um / width_um
        return [segment] * (self.cells + (1 if self.feed == "both" else 0))

    def currents(self):
        return [self.current_ma * 1e-3] * self.cells


# kit files

LAYER_START = re.compile(r"\s*LAYER\s+(\S+)\s*(#.*)?")


def read_tech_lef(path):
    """The routing layers of a technology LEF, by name: sheet resistance, width, DC current density.

    A layer is defined by a line "LAYER NAME" without a semicolon, up to "END NAME"; the
    "LAYER NAME ;" lines of via definitions only name a layer.
    """
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise Error(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise Error(f"{path} is not a text file") from None

    metals = {}
    name, fields = None, {}
    for number, line in enumerate(text.splitlines(), 1):
        start = LAYER_START.fullmatch(line)
        words = line.split("#", 1)[0].replace(";", " ").split()
        if name is None:
            if start:
                name, fields = start.group(1), {"start": number}
            continue
        if start:
            raise Error(f"{path} line {number}: LAYER {start.group(1)} inside LAYER {name}, which has no END")
        if not words:
            continue
        where = f"{path} line {number}"
        if words[0] == "END":
            if words[1:] != [name]:
                raise Error(f"{where}: END {' '.join(words[1:])} inside LAYER {name}")
            if fields.get("type") == "ROUTING":
                if "sheet" not in fields:
                    raise Error(f"{path}: routing layer {name} (line {fields['start']}) has no RESISTANCE RPERSQ")
                metals[name] = Metal(name, fields["sheet"], fields.get("width", 0.0), fields.get("density", math.inf))
            name = None
        elif words[0] == "TYPE" and len(words) > 1:
            fields["type"] = words[1]
        elif words[:2] == ["RESISTANCE", "RPERSQ"]:
            fields["sheet"] = finite_number(words[2] if len(words) > 2 else "", where)
        elif words[0] == "WIDTH" and len(words) == 2:
            fields["width"] = finite_number(words[1], where)
        elif words[:2] == ["DCCURRENTDENSITY", "AVERAGE"]:
            fields["density"] = finite_number(words[2] if len(words) > 2 else "", where)
    if name is not None:
        raise Error(f"{path}: LAYER {name} (line {fields['start']}) has no END")
    if not metals:
        raise Error(f"{path} has no routing layer with a sheet resistance")
    for metal in metals.values():
        if metal.sheet_ohm <= 0:
            raise Error(f"{path}: {metal.name} has a sheet resistance of {metal.sheet_ohm:g} ohm")
    return metals


def kit_root(kit):
    if kit != KIT:
        raise Error(f"unknown kit {kit} (apexcml is drawn for {KIT})")
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    folder = Path(pdk) / kit
    if not folder.is_dir():
        raise Error(f"no {kit} under PDK_ROOT {pdk}")
    return folder


def limits(path=LIMITS):
    """The bias-group limit, the nominal supply and the hottest corner of the specification."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise Error(f"cannot read {path}: {error}") from None
    rows = [row for row in data.get("spec", []) if row.get("figure") == "rail.bias_group_mv"]
    if len(rows) != 1 or "max" not in rows[0]:
        raise Error(f"{path} has no single row with a max for rail.bias_group_mv")
    corners = {corner.get("name"): corner for corner in data.get("corner", [])}
    if "tt" not in corners or not corners["tt"].get("vdd"):
        raise Error(f"{path} has no tt corner with a vdd")
    hottest = max(corner.get("temp", -math.inf) for corner in corners.values())
    return {"group_mv": float(rows[0]["max"]), "supply_v": float(corners["tt"]["vdd"]), "celsius": float(hottest)}


def cell_width(cell):
    from .char import size_of

    return size_of(ROOT / "lef" / f"{cell}.lef")[0]


def sheet_at(metal, celsius):
    """Sheet resistance of a kit metal at a temperature, from its LEF figure at 300 K."""
    if metal.name not in METAL_TC_PPM_K:
        raise Error(f"no temperature coefficient for {metal.name}")
    return metal.sheet_ohm * (1 + METAL_TC_PPM_K[metal.name] * 1e-6 * (celsius - REFERENCE_CELSIUS))


# the cell's own current at a sign-off corner

HEADER_TEMP = re.compile(r"^\s*\.temp\s+(\S+)", re.IGNORECASE | re.MULTILINE)
HEADER_VDD = re.compile(r"^\s*\.param\b.*?\bvdd\s*=\s*([^\s{}]+)", re.IGNORECASE | re.MULTILINE)


def header_corner(header, supply_v, celsius):
    """The corner of a signoff header file, held to the supply and temperature given with it."""
    path = Path(header)
    try:
        text = path.read_text()
    except OSError as error:
        raise Error(f"cannot read {header}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise Error(f"{header} is not a text file") from None
    for pattern, given, what, unit in ((HEADER_TEMP, celsius, ".temp", "C"), (HEADER_VDD, supply_v, ".param vdd", "V")):
        found = pattern.findall(text)
        if len(found) != 1:
            raise Error(f"{header} sets {what} {len(found)} times, not once")
        value = finite_number(found[0], f"{what} in {header}")
        if not math.isclose(value, given, rel_tol=1e-9, abs_tol=1e-12):
            raise Error(f"{header} sets {what} {value:g}, and the command was given {given:g} {unit}")
    return {"name": f"{supply_v:g} V", "vdd": supply_v, "temp": celsius, "header": str(path.resolve())}


def current_session(name, netlist, fixture=FIXTURE_NETLIST):
    """The cell on the ports of its own netlist, and the netlists that its supply deck includes."""
    from .char import characterised
    from .session import FIXTURE

    cells = characterised()
    if name not in cells:
        raise Error(f"{name} is not a cell that char knows (known: {', '.join(sorted(cells))})")
    cell = replace(cells[name], ports=cdl.subckt_ports(netlist, name))
    if not Path(fixture).is_file():
        raise Error(f"no extracted {FIXTURE} at {fixture} (make extract writes it)")
    cdl.subckt_ports(fixture, FIXTURE)
    return cell, [str(Path(netlist).resolve()), str(Path(fixture).resolve())]


def cell_current(cell, corner, extracted, folder):
    """(mA, state) of the greatest VCC current of the cell alone over its DC states, the bias
    cell of the fixture left out, as char's supply table reads it."""
    from .char import greatest_supply, supply_session

    currents = supply_session(cell, corner, Path(folder), extracted)
    current, _, state = greatest_supply({corner["temp"]: currents})
    if not current > 0:
        raise Error(f"{cell.name} draws {current:g} mA from VCC in state {state}, so there is no current to size a trunk for")
    return current, state


# ladder

def droops(currents, resistances, feed):
    """Droop of each cell's tap below its feed, in volts, in closed form."""
    count = len(currents)
    if feed == "one":
        if len(resistances) != count:
            raise Error(f"a ladder fed at one end needs {count} segments, not {len(resistances)}")
        passing, running = [], sum(currents)
        for current in currents:
            passing.append(running)
            running -= current
    else:
        if len(resistances) != count + 1:
            raise Error(f"a ladder fed at both ends needs {count + 1} segments, not {len(resistances)}")
        drawn_before, running = [], 0.0
        for current in currents + [0.0]:
            drawn_before.append(running)
            running += current
        first = sum(r * drawn for r, drawn in zip(resistances, drawn_before)) / sum(resistances)
        passing = [first - drawn for drawn in drawn_before]
    values, total = [], 0.0
    for index in range(count):
        total += resistances[index] * passing[index]
        values.append(total)
    return values


def groups(count, size):
    """(bias cell, clients) of each group, 0-based, groups laid from the first feed."""
    found = []
    for start in range(0, count, size):
        members = list(range(start, min(start + size, count)))
        bias = members[(len(members) + 1) // 2 - 1]
        found.append((bias, [member for member in members if member != bias]))
    return found


def group_difference(values, size):
    """Largest difference between a bias cell's tap and a client's in any group."""
    worst = 0.0
    for bias, clients in groups(len(values), size):
        for client in clients:
            worst = max(worst, abs(values[client] - values[bias]))
    return worst


def feed_current(currents, resistances, feed):
    """Largest current that enters the trunk at a feed, in amperes."""
    total = sum(currents)
    if feed == "one":
        return total
    values = droops(currents, resistances, feed)
    left = values[0] / resistances[0]
    return max(left, total - left)


def size(row, metal, droop_v, group_v):
    """Least width on the width step that meets the droop, the group difference and the density."""
    at_one = droops(row.currents(), row.resistances(1.0), row.feed)
    widths = {
        "droop": max(at_one) / droop_v,
        "group": group_difference(at_one, row.group) / group_v if row.group else 0.0,
        "density": 1e3 * feed_current(row.currents(), row.resistances(1.0), row.feed) / metal.density_ma_um,
        "layer": metal.min_width_um,
    }
    steps = math.ceil(max(widths.values()) / WIDTH_STEP_UM - 1e-9)

    # a width that lands on a limit within rounding is taken one step wider
    while True:
        width = round(steps * WIDTH_STEP_UM, 6)
        values = droops(row.currents(), row.resistances(width), row.feed)
        group = group_difference(values, row.group) if row.group else 0.0
        if max(values) <= droop_v and group <= group_v:
            return width, widths
        steps += 1


def most_cells(row, width_um, droop_v, group_v, limit=MOST_CELLS):
    """Largest row of these cells, up to the limit, whose droop and group difference hold at the width."""
    best = 0
    for cells in range(1, limit + 1):
        trial = Row(cells, row.current_ma, row.length_um, row.sheet_ohm, row.feed, row.group)
        values = droops(trial.currents(), trial.resistances(width_um), trial.feed)
        group = group_difference(values, trial.group) if trial.group else 0.0
        if max(values) > droop_v or group > group_v:
            break
        best = cells
    return best


# ngspice

def ladder_deck(row, width_um, supply_v):
    """Both rails of the row, each cell a current source from its VCC tap to its VEE tap."""
    resistances = row.resistances(width_um)
    count = row.cells
    lines = [
        f"apexcml rail: {count} cells, {row.feed} feed, {width_um:g} um trunks",
        "",
        "* feeds",
        f"Vvcc vcc_feed 0 {supply_v!r}",
        "Vvee vee_feed 0 0",
        "",
        "* trunks and cells",
    ]
    for index in range(count):
        before = "feed" if index == 0 else str(index)
        lines += [
            f"Rvcc{index + 1} vcc_{before} vcc_{index + 1} {resistances[index]!r}",
            f"Rvee{index + 1} vee_{before} vee_{index + 1} {resistances[index]!r}",
            f"Icell{index + 1} vcc_{index + 1} vee_{index + 1} {row.current_ma * 1e-3!r}",
        ]
    if row.feed == "both":
        lines += [
            f"Rvcc{count + 1} vcc_{count} vcc_feed {resistances[count]!r}",
            f"Rvee{count + 1} vee_{count} vee_feed {resistances[count]!r}",
        ]

    # droops in mV inside ngspice, so that printing loses nothing of them
    control = ["", ".control", "set num_threads = 1", "op"]
    for index in range(1, count + 1):
        control += [
            f"let droop = 1000 * (v(vcc_feed) - v(vcc_{index}))",
            f"echo \"rail.vcc.{index} = $&droop\"",
            f"let droop = 1000 * (v(vee_{index}) - v(vee_feed))",
            f"echo \"rail.vee.{index} = $&droop\"",
        ]
    control += ["echo \"rail.done = 1\"", ".endc", ".end", ""]
    return "\n".join(lines + control)


def simulate(row, width_um, supply_v, folder):
    """Droop of every tap on both rails in ngspice, in mV."""
    from .session import ngspice

    figures = printed.read(ngspice(Path(folder), {"rail.sp": ladder_deck(row, width_um, supply_v)}, "rail.sp"), "rail")
    if figures.get("done") != 1:
        raise Error("the ladder run ended before its last figure")
    found = {}
    for rail in ("vcc", "vee"):
        values = []
        for index in range(1, row.cells + 1):
            key = f"{rail}.{index}"
            if key not in figures:
                raise Error(f"the ladder run printed no droop for cell {index} on {rail.upper()}")
            values.append(figures[key])
        found[rail] = values
    return found


def agreement(analytic, simulated):
    """Largest difference between the two, in percent of the closed-form value."""
    if len(analytic) != len(simulated):
        raise Error(f"{len(analytic)} closed-form droops against {len(simulated)} simulated ones")
    worst = 0.0
    for expected, found in zip(analytic, simulated):
        if not expected > 0:
            raise Error(f"a closed-form droop of {expected:g} mV cannot be compared")
        worst = max(worst, 100 * abs(found - expected) / expected)
    return worst


# the study

def paper_term():
    """The paper's segment resistance times width, in ohm um."""
    return PAPER_METALS["AM"] * PAPER_LENGTH_UM


def paper_width(droop_pct):
    row = Row(PAPER_CELLS, PAPER_CURRENT_MA, PAPER_LENGTH_UM, PAPER_METALS["AM"])
    at_one = droops(row.currents(), row.resistances(1.0), row.feed)
    return max(at_one) / (droop_pct / 100 * PAPER_SUPPLY_V)


def study(row, metal, droop_pct, supply_v, group_mv, folder, width_um=None):
    """Figures of one row: the width, the droops both ways and their agreement, the density."""
    droop_v = droop_pct / 100 * supply_v
    needed, widths = size(row, metal, droop_v, group_mv * 1e-3)
    width = needed if width_um is None else width_um
    most = most_cells(row, width, droop_v, group_mv * 1e-3)

    currents, resistances = row.currents(), row.resistances(width)
    analytic = [1e3 * value for value in droops(currents, resistances, row.feed)]
    simulated = simulate(row, width, supply_v, folder)
    feed_ma = 1e3 * feed_current(currents, resistances, row.feed)
    worst_simulated = max(max(simulated["vcc"]), max(simulated["vee"]))
    size_of_group = row.group or row.cells
    group_analytic = group_difference(analytic, size_of_group) if row.group else 0.0
    group_simulated = {rail: group_difference(simulated[rail], size_of_group) if row.group else 0.0 for rail in ("vcc", "vee")}
    compared = [agreement(analytic, simulated[rail]) for rail in ("vcc", "vee")]
    if group_analytic > 0:
        compared += [agreement([group_analytic], [group_simulated[rail]]) for rail in ("vcc", "vee")]
    return {
        "width_um": width,
        "width_droop_um": widths["droop"],
        "width_group_um": widths["group"],
        "width_density_um": widths["density"],
        "width_layer_um": widths["layer"],
        "droop_mv": max(analytic),
        "spice_droop_mv": worst_simulated,
        "droop_pct": 100 * worst_simulated / (1e3 * supply_v),
        "bias_group_analytic_mv": group_analytic,
        "bias_group_vcc_mv": group_simulated["vcc"],
        "bias_group_vee_mv": group_simulated["vee"],
        "bias_group_mv": max(group_simulated.values()),
        "agreement_pct": max(compared),
        "most_cells": most,
        "feed_ma": feed_ma,
        "density_ma_um": feed_ma / width,
        "density_pct": 100 * feed_ma / width / metal.density_ma_um,
    }


def rows(paths=(LIMITS, CONFIG)):
    """The specification's rows on rail figures, from every file given."""
    found = []
    for path in paths:
        try:
            data = tomllib.loads(Path(path).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise Error(f"cannot read {path}: {error}") from None
        for row in data.get("spec", []):
            figure = row.get("figure", "")
            if not figure.startswith("rail."):
                continue
            if "min" not in row and "max" not in row:
                raise Error(f"{path}: row {row.get('name', '?')} has neither min nor max")
            found.append(row)
    if not found:
        raise Error("no specification row judges a rail figure")
    return found


def judge(figures, specification):
    """One line for each row, and whether every row holds."""
    lines, held = [], True
    for row in specification:
        key = row["figure"].split(".", 1)[1]
        if key not in figures:
            lines.append(f"miss {row['name']}: the study printed no {key}")
            held = False
            continue
        value = figures[key]
        low, high = row.get("min", -math.inf), row.get("max", math.inf)
        ok = low <= value <= high
        held = held and ok
        bounds = " to ".join(f"{bound:g}" for bound in (low, high) if math.isfinite(bound))
        kind = "from" if "min" in row and "max" in row else ("at least" if "min" in row else "at most")
        lines.append(f"{'holds' if ok else 'miss'} {row['name']}: {value:.6g} {row.get('unit', '')} ({kind} {bounds})".replace("  ", " "))
    return lines, held
