#!/usr/bin/env python3
"""cml_and2 at schematic level: device voltages, tail headroom and swing in every input state.

usage: python3 benches/study/cml_and2.py RUNFOLDER   (from the repository root)
"""
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from apexcml import Error, session  # noqa: E402
MODELS = ("typ", "wcs")
TEMPERATURES = (-40, 27, 125)
SUPPLIES = (3.135, 3.3, 3.465)
FIGURE = re.compile(r"^(\w+) = (-?[0-9.]+(?:e[-+]?[0-9]+)?)$", re.IGNORECASE | re.MULTILINE)

# collector, base and emitter of every device, as named in the schematic
DEVICES = {
    "q1": ("y_n", "a", "xdut.ce1"),
    "q2": ("y", "a_n", "xdut.ce1"),
    "q3": ("xdut.ce1", "xdut.b2", "xdut.ce2"),
    "q4": ("xdut.cb", "xdut.bn2", "xdut.ce2"),
    "q5": ("y", "vcc_cell", "xdut.cb"),
    "q6": ("vcc_cell", "b", "xdut.b2"),
    "q7": ("vcc_cell", "b_n", "xdut.bn2"),
    "q8": ("xdut.tc", "vcs", "xdut.te"),
}

DECK = """\
cml_and2 schematic study, {hbt}, {temp} C, {vdd} V
.lib cornerHBT.lib hbt_{hbt}
.lib cornerRES.lib res_{hbt}
.lib cornerCAP.lib cap_{hbt}
.include {root}/cells/bias_vcs/bias_vcs.cdl
.include {root}/cells/cml_and2/cml_and2.cdl
.temp {temp}
.param vdd={vdd}

Vsupply vcc 0 {{vdd}}
Vcell vcc_cell 0 {{vdd}}
Vvbb vbb 0 {{vdd - 0.18}}
Xbias vcs vbb vcc 0 bias_vcs

* L1 inputs about VCC - 0.18 V
Vcm cm 0 {{vdd - 0.18}}
Va a cm 0.18
Ean a_n cm a cm -1
Vb b cm 0.18
Ebn b_n cm b cm -1
Xdut a a_n b b_n y y_n vcs vbb vcc_cell 0 cml_and2

.control
set num_threads = 1
save all @q.xdut.xq8.qnpn13g2[ic] @q.xdut.xq6.qnpn13g2[ie] @q.xdut.xq7.qnpn13g2[ie]

* states A + 2B: 00, 10, 01, 11
dc va -0.18 0.18 0.36 vb -0.18 0.18 0.36
{lets}
.endc
.end
"""


def lets():
    lines = []
    for name, (collector, base, emitter) in DEVICES.items():
        lines += [
            f"let vce_{name} = v({collector}) - v({emitter})",
            f"let rev_{name} = v({emitter}) - v({base})",
            f"let vce_{name}_v = vecmax(vce_{name})",
            f"let rev_{name}_v = vecmax(rev_{name})",
            f"echo \"vce_{name}_v = $&vce_{name}_v\"",
            f"echo \"rev_{name}_v = $&rev_{name}_v\"",
        ]
    lines += [
        "let swing = abs(v(y) - v(y_n)) * 1000",
        "let tail = @q.xdut.xq8.qnpn13g2[ic] * 1000",
        "let follower = (-@q.xdut.xq6.qnpn13g2[ie] - @q.xdut.xq7.qnpn13g2[ie]) * 1000",
        "let supply = -i(vcell) * 1000",
        "let tail_vce = v(xdut.tc) - v(xdut.te)",
        "let swing_min_mv = vecmin(swing)",
        "let swing_max_mv = vecmax(swing)",
        "let tail_min_ma = vecmin(tail)",
        "let tail_max_ma = vecmax(tail)",
        "let follower_max_ma = vecmax(follower)",
        "let follower_min_ma = vecmin(follower)",
        "let supply_ma = vecmax(supply)",
        "let tail_vce_min_v = vecmin(tail_vce)",
        "let tail_vce_max_v = vecmax(tail_vce)",
        "let y_state = v(y) - v(y_n)",
    ]
    for name in ("swing_min_mv", "swing_max_mv", "tail_min_ma", "tail_max_ma", "follower_min_ma",
                 "follower_max_ma", "supply_ma", "tail_vce_min_v", "tail_vce_max_v"):
        lines.append(f"echo \"{name} = $&{name}\"")
    lines += [
        "foreach state 0 1 2 3",
        "  let value = y_state[$state]",
        "  echo \"y_state_v = $&value\"",
        "end",
    ]
    return "\n".join(lines)


def run(folder, hbt, temp, vdd):
    try:
        text = session.ngspice(folder, {"deck.sp": DECK.format(hbt=hbt, temp=temp, vdd=vdd, root=ROOT, lets=lets())}, "deck.sp")
    except Error as error:
        raise SystemExit(f"cml_and2 study: {error}") from None
    if "error" in text.lower():
        raise SystemExit(f"cml_and2 study: ngspice failed in {folder}")
    figures = {}
    for name, value in FIGURE.findall(text):
        figures.setdefault(name, []).append(float(value))
    return figures


def main(argv):
    if len(argv) != 1:
        raise SystemExit(__doc__.strip().splitlines()[-1])
    top = Path(argv[0]).resolve()
    points = [(hbt, temp, vdd) for hbt in MODELS for temp in TEMPERATURES for vdd in SUPPLIES]
    with ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
        found = list(pool.map(lambda point: run(top / "_".join(map(str, point)), *point), points))

    names = [f"vce_{name}_v" for name in DEVICES]
    print("point " + " ".join(name.removesuffix("_v") for name in names)
          + " rev_max tail_vce swing_mv tail_ma follower_ma supply_ma states")
    for point, figures in zip(points, found):
        rev = max(figures[f"rev_{name}_v"][0] for name in DEVICES)
        states = " ".join(f"{value:+.3f}" for value in figures["y_state_v"])
        print(f"{point[0]},{point[1]},{point[2]} " + " ".join(f"{figures[name][0]:.3f}" for name in names)
              + f" {rev:.3f} {figures['tail_vce_min_v'][0]:.3f}..{figures['tail_vce_max_v'][0]:.3f}"
              f" {figures['swing_min_mv'][0]:.1f}..{figures['swing_max_mv'][0]:.1f}"
              f" {figures['tail_min_ma'][0]:.3f}..{figures['tail_max_ma'][0]:.3f}"
              f" {figures['follower_min_ma'][0]:.3f}..{figures['follower_max_ma'][0]:.3f}"
              f" {figures['supply_ma'][0]:.3f} {states}")


if __name__ == "__main__":
    main(sys.argv[1:])
