"""Command line: python3 -m apexcml build|check|char|verilog|datasheet|rail|spread|paths."""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from . import ROOT, Error, cdl, cores
from .rail import FEEDS

CELL_NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")
TAIL_LINES = 20


def known_cells():
    names = set()
    for folder in ("cells", "arrays"):
        names.update(path.stem for path in (ROOT / "layout" / folder).glob("*.rb"))
    return names


def from_root(path):
    # Tools run from the repository root, so a folder given relative to the
    # caller's directory is handed on relative to the root, or absolute when
    # it lies outside the repository.
    path = Path(os.path.abspath(path))
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def parse_build(cells, outs):
    for index, cell in enumerate(cells):
        if not CELL_NAME.fullmatch(cell):
            raise Error(f"{cell!r} is not a cell name")
        if cell in cells[:index]:
            raise Error(f"cell {cell} given twice")
    if len(outs) > 1:
        raise Error("--out given twice")
    out = outs[0]
    if not out:
        raise Error("--out needs a folder")

    known = known_cells()
    unknown = [cell for cell in cells if cell not in known]
    if unknown:
        name = unknown[0]
        raise Error(f"unknown cell {name} (no layout/cells/{name}.rb or layout/arrays/{name}.rb)")
    if os.path.exists(out) and not os.path.isdir(out):
        raise Error(f"{out} exists and is not a folder")
    return out


def build(args, spare):
    # argparse takes the cells as one block, so cells given after --out
    # arrive here as spare words.
    cells = args.cells + spare
    out = parse_build(cells, args.out)

    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise Error("PDK_ROOT is not set")
    if not os.path.isdir(pdk):
        raise Error(f"PDK_ROOT {pdk} is not a folder")
    for script in ("kit.py", "build.rb"):
        if not (ROOT / "layout" / script).is_file():
            raise Error(f"layout/{script} is missing")

    # Read every port list now, so that a missing CDL stops us before the
    # minute-long layout run.
    ports = {}
    for cell in cells:
        source = ROOT / "cells" / cell / f"{cell}.cdl"
        if not source.is_file():
            raise Error(f"no CDL for {cell} (cells/{cell}/{cell}.cdl)")
        ports[cell] = cdl.subckt_ports(source, cell)

    # layout
    target = from_root(out)
    command = [
        "klayout", "-b",
        "-rm", "layout/kit.py",
        "-r", "layout/build.rb",
        "-rd", "cells=" + ",".join(cells),
        "-rd", "out=" + target,
    ]
    # The kit's PCell library writes its preprocessed modules under a fixed name in the
    # temporary folder and deletes them after loading, so two klayout runs that share that
    # folder can take each other's files away. Each run gets a folder of its own.
    try:
        with tempfile.TemporaryDirectory(prefix="apexcml-klayout-") as scratch:
            run = subprocess.run(
                command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace",
                env=dict(os.environ, TMPDIR=scratch),
            )
    except FileNotFoundError:
        raise Error("klayout is not on PATH") from None
    tail = run.stdout.splitlines()[-TAIL_LINES:]
    if run.returncode != 0:
        raise Error(f"klayout exited with status {run.returncode}, its last lines follow", tail)

    out = Path(out)
    missing = [cell for cell in cells if not (out / "gds" / f"{cell}.gds").is_file()]
    if missing:
        raise Error(f"klayout wrote no {out / 'gds' / (missing[0] + '.gds')}, its last lines follow", tail)
    sys.stdout.write(run.stdout)

    # klayout.db takes half a second to load, so it is imported only after
    # the arguments have been checked.
    from . import lef

    # netlists and LEF
    (out / "cdl").mkdir(exist_ok=True)
    (out / "lef").mkdir(exist_ok=True)
    for cell in cells:
        shutil.copyfile(ROOT / "cells" / cell / f"{cell}.cdl", out / "cdl" / f"{cell}.cdl")
        try:
            text = lef.from_gds(out / "gds" / f"{cell}.gds", cell, ports[cell])
        except Error as error:
            raise Error(f"{cell}: {error}") from None
        (out / "lef" / f"{cell}.lef").write_text(text)
    return 0


def check(args, spare):
    if spare:
        raise Error(f"check takes one build folder, got {args.folder} and {spare[0]}")
    if not (args.drc or args.lvs):
        raise Error("check needs --drc, --lvs or both")
    if not os.path.isdir(args.folder):
        raise Error(f"build folder {args.folder} does not exist")

    groups = [group for group in ("drc", "lvs") if getattr(args, group)]
    command = [
        "signoff", "run", "signoff/apexcml.toml",
        "--only", ",".join(groups),
        "-D", "build=" + from_root(args.folder),
    ]

    # signoff's own output and status are the verdict, so both go through
    # untouched.
    sys.stdout.flush()
    sys.stderr.flush()
    try:
        status = subprocess.call(command, cwd=ROOT)
    except FileNotFoundError:
        raise Error("signoff is not on PATH") from None
    return status if status >= 0 else 128 - status


def char(args, spare):
    if spare:
        raise Error(f"char takes cells, not {spare[0]}")
    from . import char as characteriser
    from . import datasheet, liberty

    for index, cell in enumerate(args.cells):
        if not CELL_NAME.fullmatch(cell):
            raise Error(f"{cell!r} is not a cell name")
        if cell in args.cells[:index]:
            raise Error(f"cell {cell} given twice")
        if cell not in characteriser.characterised():
            raise Error(f"{cell} is not a cell that char knows (known: {', '.join(sorted(characteriser.characterised()))})")
    words = args.corner or list(characteriser.CORNER_WORDS)
    if len(set(words)) != len(words):
        raise Error("a corner is given twice")
    build = Path(args.build)
    if not build.is_dir():
        raise Error(f"build folder {build} does not exist")

    if args.jobs < 1:
        raise Error(f"-j needs a count of 1 or more, not {args.jobs}")
    characteriser.characterise(args.cells, words, build, args.jobs)

    # libraries and datasheet from every result in the build folder
    everything = []
    for path in sorted((build / "char").glob("*/*/result.json")):
        everything.append(json.loads(path.read_text()))
    (build / "lib").mkdir(exist_ok=True)
    for corner in sorted({data["corner"] for data in everything}):
        text = liberty.library(corner, [data for data in everything if data["corner"] == corner])
        (build / "lib" / f"apexcml_{corner}.lib").write_text(text)
        print(f"wrote {build / 'lib' / f'apexcml_{corner}.lib'}")
    (build / "char" / "datasheet.csv").write_text(datasheet.write(everything))
    print(f"wrote {build / 'char' / 'datasheet.csv'}")

    # supply table from every supply result in the build folder
    supplies = [json.loads(path.read_text()) for path in sorted((build / "char").glob("*/bcs/supply.json"))]
    text = datasheet.write_supply(supplies, characteriser.SUPPLY_POINT, characteriser.SUPPLY_TEMPS)
    (build / "char" / "supply_bcs.csv").write_text(text)
    print(f"wrote {build / 'char' / 'supply_bcs.csv'}")
    return 0


def verilog(args, spare):
    if spare:
        raise Error(f"verilog takes no {spare[0]}")
    from . import char as characteriser
    from . import liberty

    text = liberty.read(args.lib)
    for cell in sorted(characteriser.characterised()):
        target = ROOT / "cells" / cell / f"{cell}.v"
        target.write_text(liberty.verilog(text, cell, args.lib))
        print(f"wrote {target.relative_to(ROOT)}")
    return 0


def sheet(args, spare):
    if spare:
        raise Error(f"datasheet takes one file, not {spare[0]}")
    from . import char as characteriser
    from . import datasheet

    cells = sorted(characteriser.characterised())
    rows = datasheet.check(args.file, cells, list(characteriser.CORNER_WORDS.values()))
    print(f"{args.file}: {len(rows)} rows, every cell at every corner, minimum and maximum in order")
    if args.supply:
        rows = datasheet.check_supply(args.supply, cells)
        print(f"{args.supply}: {len(rows)} rows, every cell with a current and its state")
    return 0


def positive(value, option):
    if value is not None and not (value > 0 and math.isfinite(value)):
        raise Error(f"{option} needs a number above 0, not {value:g}")


def rail(args, spare):
    if spare:
        raise Error(f"rail takes options only, not {spare[0]}")
    from . import rail as study

    # arguments first, so that a bad one writes nothing
    if args.cells < 1:
        raise Error(f"--cells needs a count of 1 or more, not {args.cells}")
    if args.group is not None and args.group < 2:
        raise Error(f"--group needs 2 cells or more (the bias cell and a client), not {args.group}")
    if args.droop_pct is not None and args.droop_mv is not None:
        raise Error("give --droop-pct or --droop-mv, not both")
    if args.droop_pct is None and args.droop_mv is None:
        args.droop_pct = 1.0
    for value, option in ((args.droop_pct, "--droop-pct"), (args.droop_mv, "--droop-mv"), (args.length_um, "--length-um"),
                          (args.current_ma, "--current-ma"), (args.width_um, "--width-um")):
        positive(value, option)
    if args.droop_pct is not None and args.droop_pct >= 100:
        raise Error(f"--droop-pct needs a share of the supply below 100, not {args.droop_pct:g}")
    if args.celsius is not None and not math.isfinite(args.celsius):
        raise Error("--celsius needs a number")
    positive(args.supply_v, "--supply-v")

    # the cell's current from its netlist at a sign-off corner
    if args.netlist is None:
        for value, option in ((args.header, "--header"), (args.supply_v, "--supply-v"), (args.fixture, "--fixture")):
            if value is not None:
                raise Error(f"{option} goes with --netlist")
    elif args.paper:
        raise Error("--netlist does not apply to the paper's row, which takes the paper's own figures")
    else:
        for value, option in ((args.header, "--header"), (args.supply_v, "--supply-v"), (args.celsius, "--celsius"), (args.cell, "--cell")):
            if value is None:
                raise Error(f"--netlist needs {option} as well")
        if args.current_ma is not None:
            raise Error("give --current-ma or --netlist, not both")

    if args.paper:
        for value, option in ((args.cell, "--cell"), (args.lef, "--lef"), (args.celsius, "--celsius")):
            if value is not None:
                raise Error(f"{option} does not apply to the paper's row, which takes the paper's own figures")
        if args.layer not in study.PAPER_METALS:
            raise Error(f"unknown layer {args.layer} in the paper's metal table (known: {', '.join(study.PAPER_METALS)})")
        metal = study.Metal(args.layer, study.PAPER_METALS[args.layer])
        supply_v, group_mv = study.PAPER_SUPPLY_V, study.limits()["group_mv"]
        current = args.current_ma or study.PAPER_CURRENT_MA
        length = args.length_um or study.PAPER_LENGTH_UM
        what, sheet_note = "basic cells of the paper", "the paper's metal table"
        sheet = metal.sheet_ohm
    else:
        from . import char as characteriser
        from . import datasheet

        kit = study.kit_root(args.kit)
        metals = study.read_tech_lef(args.lef or kit / study.TECH_LEF)
        if args.layer not in metals:
            raise Error(f"unknown layer {args.layer} (the kit's routing layers: {', '.join(metals)})")
        metal = metals[args.layer]
        if args.width_um is not None and args.width_um < metal.min_width_um:
            raise Error(f"--width-um {args.width_um:g} is below the least width of {metal.name}, {metal.min_width_um:g} um")
        bounds = study.limits()
        group_mv = bounds["group_mv"]
        if args.netlist is None:
            supply_v = bounds["supply_v"]
            celsius = bounds["celsius"] if args.celsius is None else args.celsius
        else:
            supply_v, celsius = args.supply_v, args.celsius
            corner = study.header_corner(args.header, supply_v, celsius)
            cell, extracted = study.current_session(args.cell, args.netlist, args.fixture or study.FIXTURE_NETLIST)
        sheet = study.sheet_at(metal, celsius)

        if args.netlist is None:
            table = datasheet.check_supply(study.SUPPLY_TABLE, sorted(characteriser.characterised()))
            if args.cell is None:
                args.cell = max(sorted(table), key=lambda name: table[name]["supply_ma"] * study.cell_width(name))
            elif args.cell not in table:
                raise Error(f"{args.cell} has no supply current at bcs (cells: {', '.join(sorted(table))})")
            current = args.current_ma or table[args.cell]["supply_ma"]
        length = args.length_um or study.cell_width(args.cell)
        what = args.cell
        sheet_note = f"{metal.sheet_ohm * 1e3:g} mohm/sq in the kit's LEF at 300 K, {sheet * 1e3:.2f} at {celsius:g} C"

    # The paper's row has no bias groups.
    group = args.group or (None if args.paper else study.GROUP_CELLS)
    if args.droop_mv is not None:
        droop_pct, paper_pct = (100 * args.droop_mv / (1e3 * volts) for volts in (supply_v, study.PAPER_SUPPLY_V))
    else:
        droop_pct = paper_pct = args.droop_pct
    if droop_pct >= 100:
        raise Error(f"--droop-mv {args.droop_mv:g} is not below the supply of {supply_v:g} V")
    if args.netlist is not None:
        current, state = study.cell_current(cell, corner, extracted, Path(args.run_folder) / "supply")
    row = study.Row(args.cells, current, length, sheet, args.feed, group)
    figures = study.study(row, metal, droop_pct, supply_v, group_mv, Path(args.run_folder) / "ladder", args.width_um)

    # report
    figures |= {"paper_term_ohm_um": study.paper_term(), "paper_width_um": study.paper_width(paper_pct)}
    print(f"paper: AM {study.PAPER_METALS['AM']:g} ohm/sq over {study.PAPER_LENGTH_UM:g} um, a segment of {figures['paper_term_ohm_um']:.4g}/w ohm")
    print(
        f"paper: {study.PAPER_CELLS} cells of {study.PAPER_CURRENT_MA:g} mA at {paper_pct:.3g} % of "
        f"{study.PAPER_SUPPLY_V:g} V need {figures['paper_width_um']:.2f} um; the paper gives {study.PAPER_WIDTH_UM:g} um"
    )
    if args.netlist is not None:
        figures["cell_ma"] = current
        states = len(characteriser.supply_states(cell))
        print(f"current: {args.cell} alone draws {current:.4f} mA from VCC in state {state}, the greatest of its {states} DC states at {supply_v:g} V and {celsius:g} C")
    print(f"row: {row.cells} {what}, {current:.3f} mA each, {length:g} um apart, fed at {'one end' if row.feed == 'one' else 'both ends'}, {f'bias groups of {group}' if group else 'no bias groups'}")
    limit = "no current limit" if math.isinf(metal.density_ma_um) else f"{metal.density_ma_um:g} mA/um allowed"
    print(f"metal: {metal.name}, {sheet_note}, {limit}")
    if args.width_um is None:
        print(
            f"width: {figures['width_um']:.2f} um (droop {figures['width_droop_um']:.2f}, bias group "
            f"{figures['width_group_um']:.2f}, current density {figures['width_density_um']:.2f}, layer {figures['width_layer_um']:g})"
        )
    keys = ["paper_term_ohm_um", "paper_width_um", *(["cell_ma"] if args.netlist else []), "width_um", "droop_mv", "spice_droop_mv", "droop_pct", "agreement_pct"]
    if group:
        keys += ["bias_group_analytic_mv", "bias_group_vcc_mv", "bias_group_vee_mv", "bias_group_mv"]
    keys += ["most_cells", "feed_ma", "density_ma_um"]
    if not math.isinf(metal.density_ma_um):
        keys.append("density_pct")
    printed = {key: figures[key] for key in keys}
    for key, value in printed.items():
        print(f"{key} = {value:.6g}")
    if not args.judge:
        return 0

    # the rail rows, judged here for make rail's bcs row, which no sign-off corner gives
    lines, held = study.judge(printed, study.rows())
    for line in lines:
        print(line)
    return 0 if held else 1


def paths(args, spare):
    if spare:
        raise Error(f"paths takes options only, not {spare[0]}")
    from . import paths as timing
    from .session import CORNER_WORDS

    known = timing.chains()
    names = args.chain or list(known)
    for index, name in enumerate(names):
        if name not in known:
            raise Error(f"unknown chain {name} (known: {', '.join(known)})")
        if name in names[:index]:
            raise Error(f"chain {name} given twice")
    words = args.corner or list(CORNER_WORDS)
    if len(set(words)) != len(words):
        raise Error("a corner is given twice")
    if args.jobs < 1:
        raise Error(f"-j needs a count of 1 or more, not {args.jobs}")
    positive(args.step_ps, "--step-ps")
    for folder, option in ((args.build, "--build"), (args.lib, "--lib")):
        if not os.path.isdir(folder):
            raise Error(f"{option} folder {folder} does not exist")
    for tool in ("sta", "ngspice"):
        if shutil.which(tool) is None:
            raise Error(f"{tool} is not on PATH")

    rows, lines, held = timing.run(names, words, args.build, args.lib, args.jobs, args.pending, args.step_ps)
    for line in lines:
        print(line)
    target = Path(args.build) / "paths" / "paths.csv"
    target.write_text(timing.write_csv(rows))
    print(f"wrote {target}")
    return 0 if held else 1


def spread_table(args, spare):
    from . import spread

    if spare:
        raise Error(f"unexpected argument {spare[0]}")
    for line in spread.table(spread.values_file(args.folder), args.config):
        print(line)
    return 0


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise Error(message)


def parser():
    top = Parser(prog="python3 -m apexcml", allow_abbrev=False)
    commands = top.add_subparsers(dest="command", metavar="COMMAND", required=True)

    # build
    command = commands.add_parser(
        "build",
        allow_abbrev=False,
        help="build cells into a folder",
        description="Run the Ruby macros of the cells in one klayout process and write GDS, CDL and LEF under DIR.",
    )
    command.add_argument("cells", nargs="+", metavar="CELL", help="cell name from layout/cells or layout/arrays")
    command.add_argument("--out", action="append", required=True, metavar="DIR", help="build folder")
    command.set_defaults(run=build)

    # check
    command = commands.add_parser(
        "check",
        allow_abbrev=False,
        help="run signoff on a build folder",
        description="Run the chosen signoff groups on DIR and return the status of signoff unchanged.",
    )
    command.add_argument("folder", metavar="DIR", help="build folder")
    command.add_argument("--drc", action="store_true", help="run the DRC group")
    command.add_argument("--lvs", action="store_true", help="run the LVS group")
    command.set_defaults(run=check)

    # char
    command = commands.add_parser(
        "char",
        allow_abbrev=False,
        help="characterise logic cells on their extracted netlists",
        description="Extract the cells with signoff, simulate each at each corner and at the bcs supply point "
        "in ngspice, and write Liberty under BUILD/lib and the datasheet rows and the supply table under BUILD/char.",
    )
    command.add_argument("cells", nargs="+", metavar="CELL", help="logic cell")
    command.add_argument("--corner", action="append", choices=["typ", "slow"], help="typ (tt) or slow (ss); both if not given")
    command.add_argument("--pex", choices=["magic"], default="magic", help="extractor (signoff extract runs Magic)")
    command.add_argument("--build", default="build", metavar="DIR", help="build folder with the cells' GDS and LEF")
    command.add_argument("-j", "--jobs", type=int, default=cores(), metavar="N", help="sessions at once (default: the cores this process may use)")
    command.set_defaults(run=char)

    # verilog
    command = commands.add_parser(
        "verilog",
        allow_abbrev=False,
        help="write the Verilog models of the logic cells from a Liberty file",
        description="Write cells/CELL/CELL.v for every logic cell, with delays from the Liberty file.",
    )
    command.add_argument("--lib", default="lib/apexcml_tt.lib", metavar="LIB", help="Liberty file (default lib/apexcml_tt.lib)")
    command.set_defaults(run=verilog)

    # datasheet
    command = commands.add_parser(
        "datasheet",
        allow_abbrev=False,
        help="check the datasheet rows",
        description="Read the datasheet back, and the bcs supply table if given, and fail on a missing, "
        "unreadable or disordered row.",
    )
    command.add_argument("file", metavar="FILE", help="datasheet CSV")
    command.add_argument("--supply", metavar="FILE", help="supply table of the bcs point, as char writes it")
    command.set_defaults(run=sheet)

    # rail
    command = commands.add_parser(
        "rail",
        allow_abbrev=False,
        help="size the power trunks of a row of cells",
        description="Solve the droop ladder of a row of cells fed through equal trunk segments, size the trunk width "
        "for the droop, the bias-group difference and the current density, and check every droop in ngspice.",
    )
    command.add_argument("--cells", type=int, required=True, metavar="N", help="cells in the row, bias cells included")
    command.add_argument("--droop-pct", type=float, metavar="P", help="largest droop of each rail, in percent of the supply (default 1)")
    command.add_argument("--droop-mv", type=float, metavar="MV", help="largest droop of each rail, in mV, in place of --droop-pct")
    command.add_argument("--layer", required=True, metavar="LAYER", help="trunk metal, a routing layer of the kit (TopMetal1, TopMetal2) or of the paper (AM, LY)")
    command.add_argument("--cell", metavar="CELL", help="cell of the row (default: the one with the largest current times width)")
    command.add_argument("--current-ma", type=float, metavar="MA", help="current of each cell (default: supply_ma at bcs from doc/supply_bcs.csv)")
    command.add_argument("--netlist", metavar="FILE", help="take the cell's current from this netlist of it instead: the greatest VCC current "
                         "of the cell alone over its DC states, simulated as apexcml char's supply table does; needs --header, "
                         "--supply-v, --celsius and --cell")
    command.add_argument("--header", metavar="FILE", help="with --netlist, signoff's header of the corner (models, .temp, .param vdd)")
    command.add_argument("--supply-v", type=float, metavar="V", help="with --netlist, the corner's supply, which the header must set as vdd")
    command.add_argument("--fixture", metavar="FILE", help="with --netlist, the bias_vcs netlist that makes VCS (default build/extracted/bias_vcs.spice)")
    command.add_argument("--length-um", type=float, metavar="UM", help="trunk length of each cell (default: the cell's width)")
    command.add_argument("--feed", choices=FEEDS, default="one", help="trunk fed at one end or both (default one)")
    command.add_argument("--group", type=int, metavar="N", help="cells of a bias group, its bias cell included (default 17; the paper's row has none)")
    command.add_argument("--width-um", type=float, metavar="UM", help="judge this trunk width instead of sizing one")
    command.add_argument("--celsius", type=float, metavar="C", help="metal temperature, and with --netlist the corner's, which the header must set as .temp (default: the hottest corner)")
    command.add_argument("--paper", action="store_true", help="the paper's row and metal table instead of the kit's")
    command.add_argument("--kit", default="ihp-sg13g2", metavar="KIT", help="process kit under PDK_ROOT (default ihp-sg13g2)")
    command.add_argument("--lef", metavar="LEF", help="technology LEF (default: the kit's)")
    command.add_argument("--judge", action="store_true", help="judge the figures against the rail rows of the specification; exit 1 on a miss")
    command.add_argument("--run", dest="run_folder", default="build/rail", metavar="DIR", help="run folder of the ngspice ladder and the supply run (default build/rail)")
    command.set_defaults(run=rail)

    # paths
    from .session import STEP_PS

    command = commands.add_parser(
        "paths",
        allow_abbrev=False,
        help="time short chains of cells with OpenSTA and with ngspice and compare them",
        description="Build chains of library cells at fanouts of 1, 2 and 4 and one mixed path, time each with OpenSTA "
        "on the Liberty files and with ngspice on the extracted netlists between differential crossings, and compare "
        "each stage within 10 %% and each path within 5 %%. A miss must stand in signoff/pending.",
    )
    command.add_argument("--chain", action="append", metavar="NAME", help="chain to run, such as cml_buf_fo4 or mixed (default: every chain)")
    command.add_argument("--corner", action="append", choices=["typ", "slow"], help="typ (tt) or slow (ss); both if not given")
    command.add_argument("--build", default="build", metavar="DIR", help="build folder with the extracted netlists; runs go to DIR/paths")
    command.add_argument("--lib", default="lib", metavar="DIR", help="folder of apexcml_tt.lib and apexcml_ss.lib (default lib)")
    command.add_argument("--pending", default=str(ROOT / "signoff" / "pending"), metavar="FILE", help="pending list (default signoff/pending)")
    command.add_argument("--step-ps", type=float, default=STEP_PS, metavar="PS", help=f"largest time step of ngspice (default {STEP_PS:g})")
    command.add_argument("-j", "--jobs", type=int, default=cores(), metavar="N", help="runs at once (default: the cores this process may use)")
    command.set_defaults(run=paths)

    # spread
    command = commands.add_parser(
        "spread",
        allow_abbrev=False,
        help="print the mismatch spread of the DC benches",
        description="Read the values that signoff run left under BUILD/signoff/apexcml/spec and print the least, greatest, "
        "mean and sigma of every sampled DC figure, and every sample outside its row.",
    )
    command.add_argument("folder", metavar="BUILD", help="build folder that holds signoff/apexcml/spec/values.csv")
    command.add_argument("--config", default=str(ROOT / "signoff" / "apexcml.toml"), metavar="CONFIG", help="signoff configuration with the sampled rows")
    command.set_defaults(run=spread_table)
    return top


def main(argv=None):
    words = sys.argv[1:] if argv is None else list(argv)
    if words[:1] == ["help"]:
        words = words[1:2] + ["--help"]
    try:
        args, spare = parser().parse_known_args(words)
        for word in spare:
            if word.startswith("-"):
                raise Error(f"unknown option {word} for {args.command}")
        return args.run(args, spare)
    except Error as error:
        message = " ".join(str(error).splitlines())
        sys.stderr.write(f"apexcml: {message}\n")
        for line in error.details:
            sys.stderr.write(line + "\n")
        return 1
