"""Bench decks run on ngspice with stand-in cells."""
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest
from pool import ENVIRONMENT

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice")
MODELS = [
    f".lib {KIT}/models/cornerHBT.lib hbt_typ",
    f".lib {KIT}/models/cornerRES.lib res_typ",
    f".lib {KIT}/models/cornerCAP.lib cap_typ",
]

# a figure as the benches echo it, alone on its line
FIGURE = re.compile(r"^(\w+) = (-?[0-9.]+(?:e[-+]?[0-9]+)?)$", re.IGNORECASE | re.MULTILINE)


LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "apexcml.limits.toml"
VDD = 3.3


def spec_row(name):
    """A row of the locked specification, by name."""
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    return next(entry for entry in rows if entry["name"] == name)


def spec_row_of_config(name):
    """A row of signoff/apexcml.toml, the project's own rows beside the locked ones, by name."""
    rows = tomllib.loads((LIMITS.parent / "apexcml.toml").read_text())["spec"]
    return next(entry for entry in rows if entry["name"] == name)


def parameters(values):
    return ".param " + " ".join(f"{name}={value}" for name, value in values.items())


def launch(folder, deck):
    """Writes the deck as run.sp in a new folder beside the kit's .spiceinit and starts ngspice on it."""
    folder.mkdir(parents=True)
    shutil.copyfile(os.path.join(KIT, ".spiceinit"), folder / ".spiceinit")
    (folder / "run.sp").write_text(deck)
    return subprocess.Popen(
        ["ngspice", "-b", "run.sp"],
        cwd=folder,
        env=dict(ENVIRONMENT, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"),
        stdout=subprocess.PIPE,
        stderr=subprocess.PIPE,
        text=True,
    )


class Log:
    """ngspice's standard output, which holds the figures, and its notes on standard error.

    The notes are written unbuffered and can split a figure line where both streams share
    one pipe, so they are kept apart and only searched for errors. Slicing gives the end of
    both, for assertion messages.
    """

    def __init__(self, out, notes):
        self.out = out
        self.notes = notes

    def __getitem__(self, key):
        return (self.out + "\n* notes\n" + self.notes)[key]


def bench(deck, case, cells, models=False):
    """A DC bench on stand-in cells, as signoff would run it at tt: its title, the kit's models where
    the bench draws devices of its own, the corner, the case's parameters, the cells and the rest of
    the deck."""
    title, body = Path(deck).read_text().split("\n", 1)
    kit = MODELS if models else []
    return "\n".join([title, *kit, ".temp 27", f".param vdd={VDD}", parameters(case), cells, body])


def run(folder, deck, seconds):
    """Runs ngspice on the deck to its end: the status and the Log."""
    process = launch(folder, deck)
    try:
        out, notes = process.communicate(timeout=seconds)
    finally:
        # A run past its time-out fails, and it is stopped rather than left behind.
        if process.poll() is None:
            process.kill()
            process.communicate()
    return process.returncode, Log(out, notes)


def figures(log, pattern=FIGURE):
    """The last value printed under each name."""
    return {name: float(value) for name, value in pattern.findall(log.out)}


def printed(log, pattern=FIGURE):
    """Every value printed under each name, in order."""
    values = {}
    for name, value in pattern.findall(log.out):
        values.setdefault(name, []).append(float(value))
    return values


def errors(log):
    return [line for text in (log.out, log.notes) for line in text.splitlines() if "error" in line.lower()]


def searched(passes, first, climb, low, high, most):
    """Points in the order that a bench's bisection visits them on a 2 GHz grid from low to high:
    from first up or down in climb steps to a bracket, then halved, most points at most."""
    visited, passed, failed, ghz = [], 0, 0, first
    while ghz and len(visited) < most:
        visited.append(ghz)
        if passes(ghz):
            passed = ghz
        else:
            failed = ghz
        following = 0
        if passed and failed:
            if failed - passed > 3:
                following = passed + 2 * ((failed - passed) // 4)
        else:
            if not failed and ghz < high:
                following = min(ghz + climb, high)
            if not passed and ghz > low:
                following = max(ghz - climb, low)
        ghz = following
    return visited


# Full switching of the DC benches' own Nx = 1 pair on two unit tails, as the pair bench gives it
# at tt on the extracted bias_vcs. In the bench tests it sits on the stand-in's VCS.
PAIR_2MA_MV = 163.11


def check_margin_dff(log):
    """A DC bench's margin against cml_dff: its least swing over its own 2 mA pair's full switching."""
    assert not errors(log), log[-2000:]
    values = printed(log)
    assert values["full_switch_dff_mv"] == [pytest.approx(PAIR_2MA_MV, rel=0.02)]
    least = min(values["swing_mv"])
    assert values["margin_dff"] == [pytest.approx(least / values["full_switch_dff_mv"][0], rel=1e-4)]
