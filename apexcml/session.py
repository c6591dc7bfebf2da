"""Deck pieces, the Liberty grid and the ngspice runner that char and its flip-flop part share."""

import os
import shutil
import subprocess
import tomllib
from pathlib import Path

from . import ROOT, Error, printed

LIMITS = ROOT / "signoff" / "apexcml.limits.toml"
CORNER_WORDS = {"typ": "tt", "slow": "ss"}
FIXTURE = "bias_vcs"

# level 1 and the VBB pin, as in the cells' signoff entries
SWING = 0.36
VBB_BELOW_VDD = 0.18

# Liberty grid: 20 % to 80 % input transition, and load on each output up to four inputs of
# the largest pin (cml_buf's A, about 20 fF) with wiring
SLEWS_PS = (2, 4, 8, 16, 32)
LOADS_FF = (1, 20, 40, 80, 140)
CAPACITANCE_POINT = (8, 20)
VERILOG_POINT = (8, 20)

# input transition of the fanout-of-one chains
CHAIN_SLEW_PS = 8

# Largest time step. Against 0.25 ps a clock-to-Q crossing of the extracted cml_dff moves by
# 0.03 ps, and a run takes half as long.
STEP_PS = 0.5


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

def models(title, corner, extracted):
    """Title, the kit's models at the corner, the netlists, temperature and supply.

    A corner that signoff wrote out as a header file (its key "header") brings its own models,
    temperature and supply, so the deck includes that file in their place."""
    netlists = [f".include {name}" for name in extracted]
    if "header" in corner:
        return [title, f".include {corner['header']}", *netlists]
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    return [
        title,
        f".lib {folder}/cornerHBT.lib hbt_{corner['hbt']}",
        f".lib {folder}/cornerRES.lib res_{corner['res']}",
        f".lib {folder}/cornerCAP.lib cap_{corner['cap']}",
        *netlists,
        f".temp {number(corner['temp'])}",
        f".param vdd={number(corner['vdd'])}",
    ]


HOT_CELSIUS = 100


def header(title, cell, corner, extracted):
    # At 125 C nearly every operating point fails its first Newton attempt and is solved by
    # gmin stepping, so there the attempt is skipped. The solution is the same, and a transient
    # of cml_dff takes a third less time.
    skip = " noopiter" if corner["temp"] >= HOT_CELSIUS else ""
    lines = models(title, corner, extracted)
    lines += [
        f".options method=gear reltol=1e-4{skip}",
        "",
        "* supplies, bias and the cell's own VCC",
        "Vvcc vcc 0 {vdd}",
        "Vcell vcc vcc_cell 0",
        "Vvee vee 0 0",
        f"Vvbb vbb 0 {{vdd-{number(cell.vbb_below_vdd)}}}",
        f"Xbias vcs vbb vcc vee {FIXTURE}",
    ]
    return lines


def pwl(values):
    return "[ " + " ".join(number(value) for value in values) + " ]"


def levels(corner):
    vdd = corner["vdd"]
    return vdd - SWING, vdd


def shared_results(cell, corner, figures, states):
    """The keys of a result that every kind of cell has: DC states, fanout-of-one delay, pins."""
    swings = [figures[f"dc.{state}.swing_mv"] for state in states]
    tails = [figures[f"dc.{state}.tail_ma"] for state in states]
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
        "levels": {state: {output: figures[f"dc.{state}.{output}"] for output in cell.outputs} for state in states},
        "delay_ps": round((figures["fo1.rise_ps"] + figures["fo1.fall_ps"]) / 2, 4),
        "delay_rise_ps": round(figures["fo1.rise_ps"], 4),
        "delay_fall_ps": round(figures["fo1.fall_ps"], 4),
        "capacitance_ff": pin_capacitances(cell, figures),
    }


def pin_capacitances(cell, figures):
    """One capacitance for each input pin, the mean of its rise and fall and of both pins of its
    pair, so that a pair loads its driver evenly in either direction."""
    found = {}
    for group in cell.groups():
        readings = [figures[f"capacitance.{pin}.{edge}"] for pin in group for edge in ("rise", "fall")]
        for pin in group:
            found[pin] = round(sum(readings) / len(readings), 4)
    return found


# ngspice

def ngspice(folder, decks, main):
    """Runs ngspice on the main deck in an emptied folder of its own; returns its standard output.

    ngspice writes its notes to standard error unbuffered and its echoed figures to a buffered
    standard output, so in one file a note can land inside a figure line. The two streams go
    to two files, the figures are read from the first alone, and an error line in either fails.
    """
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    init = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copyfile(init, folder / ".spiceinit")
    for name, text in decks.items():
        (folder / name).write_text(text)
    log_path = folder / (Path(main).stem + ".log")
    notes_path = folder / (Path(main).stem + ".notes")
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        with open(log_path, "w") as log, open(notes_path, "w") as notes:
            status = subprocess.call(["ngspice", "-b", main], cwd=folder, stdout=log, stderr=notes, env=environment)
    except FileNotFoundError:
        raise Error("ngspice is not on PATH") from None
    if status != 0:
        raise Error(f"ngspice exited with status {status}, see {log_path} and {notes_path}")
    printed.check_notes(notes_path.read_text(errors="replace"), notes_path)
    return log_path.read_text(errors="replace")
