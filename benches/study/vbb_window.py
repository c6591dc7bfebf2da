#!/usr/bin/env python3
"""VBB window of ecl_nor4: least steering over every input state against VBB = VCC - x.

usage: python3 benches/study/vbb_window.py RUNFOLDER [--extracted]   (from the repository root)
"""
import itertools
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from apexcml import Error, session  # noqa: E402

SCHEMATIC = {"cell": ROOT / "cells" / "ecl_nor4" / "ecl_nor4.cdl", "bias": ROOT / "cells" / "bias_vcs" / "bias_vcs.cdl"}
EXTRACTED = {"cell": ROOT / "build" / "extracted" / "ecl_nor4.spice", "bias": ROOT / "build" / "extracted" / "bias_vcs.spice"}

SWING = 0.36
INPUTS = ("A", "B", "C", "D")
STATES = ["".join(bits) for bits in itertools.product("01", repeat=len(INPUTS))]
REFERENCE_STATE = "0000"

# x from 50 mV to 350 mV below VCC in 1 mV steps
X_FIRST_MV = 50
X_STEPS = 301
LEVELS = (0.90, 0.98)

# points: models, temperature, supply; tt and ss are the binding corners
POINTS = [(hbt, temp, vdd) for hbt in ("typ", "wcs") for temp in (-40, 27, 125) for vdd in (3.135, 3.3, 3.465)]
BINDING = {"tt": ("typ", 27, 3.3), "ss": ("wcs", 125, 3.135)}

DECK = """\
vbb window: ecl_nor4 on bias_vcs, {hbt}, {temp} C, {vdd} V
.lib cornerHBT.lib hbt_{hbt}
.lib cornerRES.lib res_{hbt}
.lib cornerCAP.lib cap_{hbt}
.include {bias}
.include {cell}
.temp {temp}

Vsupply vcc 0 {vdd}
Vbelow vcc vbb dc 0.2
Xbias vcs vbb vcc 0 bias_vcs
{sources}
Xdut a b c d y y_n vcs vbb vcc 0 ecl_nor4

.control
set num_threads = 1
{states}
.endc
.end
"""


def point_name(point):
    hbt, temp, vdd = point
    for corner, binding in BINDING.items():
        if binding == point:
            return corner
    return f"{hbt}, {temp} C, {vdd} V"


def deck(point, netlists):
    hbt, temp, vdd = point
    low = vdd - SWING
    sources = "\n".join(f"V{pin.lower()} {pin.lower()} 0 dc {low:.6g}" for pin in INPUTS)
    lines = []
    for state in STATES:
        for pin, bit in zip(INPUTS, state):
            lines.append(f"alter v{pin.lower()} = {vdd if bit == '1' else low:.6g}")
        wanted = "y_n" if state == REFERENCE_STATE else "y"
        last = (X_FIRST_MV + X_STEPS - 1) / 1000
        lines += [
            f"dc vbelow {X_FIRST_MV / 1000:.3f} {last:.3f} 0.001",
            "let drop_y = v(vcc) - v(y)",
            "let drop_y_n = v(vcc) - v(y_n)",
            f"let steer = drop_{wanted} / (drop_y + drop_y_n)",
            f"wrdata steer_{state}.txt steer",
        ]
    return DECK.format(hbt=hbt, temp=temp, vdd=vdd, bias=netlists["bias"], cell=netlists["cell"],
                       sources=sources, states="\n".join(lines))


def read_curve(path):
    """Steering against x in mV from one wrdata file, checked against the sweep's grid."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SystemExit(f"vbb_window.py: cannot read {path}: {error.strerror}")
    values = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        try:
            x, value = (float(word) for word in words)
        except ValueError:
            raise SystemExit(f"vbb_window.py: {path} line {number} is not two numbers: {line!r}")
        expected = (X_FIRST_MV + len(values)) / 1000
        if abs(x - expected) > 1e-6:
            raise SystemExit(f"vbb_window.py: {path} line {number} is at x = {x}, not {expected}")
        if not 0 <= value <= 1:
            raise SystemExit(f"vbb_window.py: {path} line {number} has a share of {value}")
        values.append(value)
    if len(values) != X_STEPS:
        raise SystemExit(f"vbb_window.py: {path} holds {len(values)} of {X_STEPS} points")
    return values


def xs():
    return [X_FIRST_MV + index for index in range(X_STEPS)]


def sides(curves):
    """The reference side (every input low) and the least of the input-side states, at each x."""
    missing = [state for state in STATES if state not in curves]
    if missing:
        raise SystemExit(f"vbb_window.py: no curve for state {missing[0]}")
    reference = curves[REFERENCE_STATE]
    inputs = [min(curves[state][index] for state in STATES if state != REFERENCE_STATE) for index in range(X_STEPS)]
    return reference, inputs


def least(curves):
    reference, inputs = sides(curves)
    return [min(pair) for pair in zip(reference, inputs)]


def best(values):
    """(x in mV, value) where the curve is highest; the first of equal tops."""
    top = max(range(len(values)), key=lambda index: (values[index], -index))
    return xs()[top], values[top]


def crossing(values, level, rising):
    """x in mV where a monotonic side curve passes the level, linearly between grid points.

    A curve that never passes, or passes more than once, fails."""
    grid = xs()
    found = []
    for index in range(len(values) - 1):
        a, b = values[index], values[index + 1]
        if (rising and a < level <= b) or (not rising and a >= level > b):
            found.append(grid[index] + (level - a) / (b - a))
    if len(found) != 1:
        direction = "rising" if rising else "falling"
        raise SystemExit(f"vbb_window.py: the curve passes {level} {direction} {len(found)} times in the sweep")
    return found[0]


def window(curves, level):
    """Lowest and highest x (mV) at which every state steers at least the level. The low end is
    how far a high input must sit above VBB, and SWING less the high end how far a low input
    must sit below it. The low end lies above the high end when no VBB reaches the level."""
    reference, inputs = sides(curves)
    return crossing(inputs, level, rising=True), crossing(reference, level, rising=False)


def combined(curve_sets):
    """The least over several points of their least steering, at each x."""
    leasts = [least(curves) for curves in curve_sets]
    return [min(values) for values in zip(*leasts)]


def at(values, x_mv):
    grid = xs()
    if x_mv not in grid:
        raise SystemExit(f"vbb_window.py: x = {x_mv} mV is not on the sweep's grid")
    return values[grid.index(x_mv)]


def run(folder, point, netlists):
    place = folder / re.sub(r"[^a-z0-9.]+", "_", f"{point[0]}_{point[1]}_{point[2]}")
    try:
        log = session.ngspice(place, {"run.sp": deck(point, netlists)}, "run.sp")
    except Error as error:
        raise SystemExit(f"vbb_window.py: {error}") from None
    if re.search(r"^Error", log, re.MULTILINE):
        raise SystemExit(f"vbb_window.py: ngspice failed in {place}")
    return {state: read_curve(place / f"steer_{state}.txt") for state in STATES}


def main(argv):
    words = [word for word in argv if word != "--extracted"]
    if len(words) != 1 or len(argv) - len(words) > 1:
        raise SystemExit(__doc__.strip().splitlines()[2].split("   ")[0])
    netlists = EXTRACTED if "--extracted" in argv else SCHEMATIC
    for path in netlists.values():
        if not path.exists():
            raise SystemExit(f"vbb_window.py: {path} is missing")
    folder = Path(words[0]).resolve()

    with ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
        results = dict(zip(POINTS, pool.map(lambda point: run(folder, point, netlists), POINTS)))

    binding_x, binding_value = best(combined([results[point] for point in BINDING.values()]))
    chosen_x, chosen_value = best(combined(results.values()))
    print(f"netlists: {netlists['cell'].relative_to(ROOT)}, {netlists['bias'].relative_to(ROOT)}")
    print(f"tt and ss: least steering {binding_value:.4f} at x = {binding_x} mV")
    print(f"every point: least steering {chosen_value:.4f} at x = {chosen_x} mV")
    print()
    print("point                  best x  least   90 % window x (mV)  below/above VBB 90 %  98 %        least at"
          f" {chosen_x} mV")
    for point, curves in results.items():
        x, value = best(least(curves))
        (low90, high90), (low98, high98) = (window(curves, level) for level in LEVELS)
        print(
            f"{point_name(point):21}  {x:6}  {value:.4f}  {low90:7.1f} to {high90:7.1f}  "
            f"{1000 * SWING - high90:6.1f} / {low90:6.1f}       {1000 * SWING - high98:5.1f} / {low98:5.1f}  "
            f"{at(least(curves), chosen_x):.4f}"
        )


if __name__ == "__main__":
    main(sys.argv[1:])
