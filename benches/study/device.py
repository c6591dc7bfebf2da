#!/usr/bin/env python3
"""Vbe and fT of npn13G2 against collector current, and the unit tail at the rppd corners.

usage: python3 benches/study/device.py RUNFOLDER   (from the repository root, after make extract)
"""
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from apexcml import Error, session  # noqa: E402

EXTRACTED = ROOT / "build" / "extracted" / "bias_vcs.spice"

CORNERS = {"tt": ("typ", 27, 3.3), "ss": ("wcs", 125, 3.135)}
# Vbe sweep of each corner, 5 mV steps, from about 10 uA to past the peak fT
SWEEPS = {"tt": 0.74, "ss": 0.56}
STEPS = 81
BIASES = {"vce12": "Vce = 1.2 V", "vbc36": "Vbc = +0.36 V"}
# unit tail points: name, HBT and rppd models, temperature, supply
TAILS = [
    ("tt_bcs", "typ", "bcs", 27, 3.3),
    ("tt_typ", "typ", "typ", 27, 3.3),
    ("tt_wcs", "typ", "wcs", 27, 3.3),
    ("ss_bcs", "wcs", "bcs", 125, 3.135),
    ("ss_typ", "wcs", "typ", 125, 3.135),
    ("ss_wcs", "wcs", "wcs", 125, 3.135),
    ("hot_bcs_3v465", "typ", "bcs", 125, 3.465),
    ("cold_bcs_3v465", "typ", "bcs", -40, 3.465),
]
CURRENTS_MA = (0.25, 0.5, 0.75, 1.0, 1.25, 1.5, 2.0, 2.5)
POINT = re.compile(r"^point (\S+) (\S+) (\S+) (\S+) (\S+)$", re.MULTILINE)
FIGURE = re.compile(r"^(\w+) = (-?[0-9.]+(?:e[-+]?[0-9]+)?)$", re.IGNORECASE | re.MULTILINE)

DEVICE_DECK = """\
device study: npn13G2 Nx = {nx}, {corner}, {bias}
.lib cornerHBT.lib hbt_{hbt}
.temp {temp}

* The inductor holds the base bias and is open at the test frequencies, so the AC
* source drives the base with a current and the collector source shorts the output.
Vb bias 0 0.8
Lb bias b 1
Iin 0 b dc 0 ac 1
Vc c 0 1.2
XQ c b 0 0 npn13G2 Nx={nx} le=0.9u we=0.07u

.control
set num_threads = 1
foreach vbe {steps}
  alter vb = $vbe
  let collector = {vce}
  alter vc = $&collector
  op
  let ic = -i(vc)
  set ic = $&ic
  ac dec 20 1g 2t
  let h21 = mag(i(vc))
  let fh21 = h21 * frequency
  meas ac ft10 find fh21 at=10g
  meas ac ft40 find fh21 at=40g
  meas ac ftunity when h21=1
  echo "point $vbe $ic $&ft10 $&ft40 $&ftunity"
  destroy all
end
.endc
.end
"""

TAIL_DECK = """\
device study: unit tail on bias_vcs, HBT {hbt}, rppd {res}
.lib cornerHBT.lib hbt_{hbt}
.lib cornerRES.lib res_{res}
.lib cornerCAP.lib cap_{hbt}
.include {netlist}
.temp {temp}

Vsupply vcc 0 {vdd}
Rvbb vbb 0 1meg
XBIAS vcs vbb vcc 0 bias_vcs
XQ tc vcs te 0 npn13G2 Nx=1 le=0.9u we=0.07u
XR te 0 0 rppd w=1u l=1.12u b=0
Vtail tl tc 0
XRL vcc tl 0 rppd w=1u l=6.72u b=0

.control
set num_threads = 1
op
let unit_ma = i(vtail) * 1000
let vdeg_mv = v(te) * 1000
echo "unit_ma = $&unit_ma"
echo "vdeg_mv = $&vdeg_mv"
.endc
.end
"""


def run(folder, name, deck):
    """Runs one deck in its own folder and returns its log."""
    place = folder / name
    try:
        log = session.ngspice(place, {"run.sp": deck}, "run.sp")
    except Error as error:
        raise SystemExit(f"device.py: {error}") from None
    if re.search(r"^Error", log, re.MULTILINE):
        raise SystemExit(f"device.py: ngspice failed in {place}")
    return log


def device_deck(corner, bias, nx=1):
    hbt, temp, _ = CORNERS[corner]
    steps = " ".join(f"{SWEEPS[corner] + 0.005 * i:.3f}" for i in range(STEPS))
    vce = "1.2" if bias == "vce12" else "$vbe - 0.36"
    return DEVICE_DECK.format(corner=corner, bias=BIASES[bias], hbt=hbt, temp=temp, steps=steps, vce=vce, nx=nx)


def curve(log):
    """Rows of (vbe, ic, ft10, ft40, ftunity); a point with a failed measure voids the deck."""
    rows = [tuple(float(value) for value in match) for match in POINT.findall(log)]
    if len(rows) != STEPS:
        raise SystemExit(f"device.py: {len(rows)} of {STEPS} points")
    return rows


def at_current(rows, column, current):
    """Linear interpolation of one column at a collector current, on a rising current."""
    for low, high in zip(rows, rows[1:]):
        if low[1] <= current <= high[1]:
            share = (current - low[1]) / (high[1] - low[1])
            return low[column] + share * (high[column] - low[column])
    raise SystemExit(f"device.py: {current} A lies outside the sweep")


def peak_and_window(rows):
    """The row of highest fT at 10 GHz and the first and last rows of the unbroken run around it
    that stay within 10 % of it."""
    top = max(range(len(rows)), key=lambda index: rows[index][2])
    floor = 0.9 * rows[top][2]
    first = last = top
    while first > 0 and rows[first - 1][2] >= floor:
        first -= 1
    while last < len(rows) - 1 and rows[last + 1][2] >= floor:
        last += 1
    return rows[top], rows[first], rows[last]


def main():
    if len(sys.argv) != 2:
        raise SystemExit(__doc__.strip().splitlines()[2].split("   ")[0])
    if not EXTRACTED.exists():
        raise SystemExit(f"device.py: {EXTRACTED} is missing, run make extract first")
    folder = Path(sys.argv[1]).resolve()

    jobs = {}
    for corner in CORNERS:
        for bias in BIASES:
            jobs[f"ft_{corner}_{bias}"] = device_deck(corner, bias)
    # the kit's own fT condition, against its table
    jobs["ft_tt_vce12_nx4"] = device_deck("tt", "vce12", nx=4)
    for label, hbt, res, temp, vdd in TAILS:
        jobs[f"tail_{label}"] = TAIL_DECK.format(hbt=hbt, res=res, netlist=EXTRACTED, temp=temp, vdd=vdd)
    with ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
        logs = dict(zip(jobs, pool.map(lambda name: run(folder, name, jobs[name]), jobs)))

    for corner in CORNERS:
        for bias in BIASES:
            rows = curve(logs[f"ft_{corner}_{bias}"])
            peak, first, last = peak_and_window(rows)
            print(f"\n{corner}, {BIASES[bias]}")
            print("Ic (mA)  Vbe (V)  fT at 10 GHz (GHz)  fT at 40 GHz (GHz)  unity (GHz)")
            for current in CURRENTS_MA:
                values = [at_current(rows, column, current * 1e-3) for column in (0, 2, 3, 4)]
                print(f"{current:7.2f}  {values[0]:.4f}  {values[1] / 1e9:18.1f}  {values[2] / 1e9:18.1f}  {values[3] / 1e9:11.1f}")
            print(f"peak fT at 10 GHz: {peak[2] / 1e9:.1f} GHz at {peak[1] * 1e3:.2f} mA (Vbe {peak[0]:.3f} V)")
            print(f"fT within 10 % of its peak from {first[1] * 1e3:.2f} mA to {last[1] * 1e3:.2f} mA")

    peak, _, _ = peak_and_window(curve(logs["ft_tt_vce12_nx4"]))
    print(f"\nNx = 4, tt, Vce = 1.2 V: peak fT {peak[2] / 1e9:.1f} GHz at 10 GHz, {peak[3] / 1e9:.1f} GHz at 40 GHz, "
          f"at {peak[1] * 1e3:.2f} mA")

    print("\nunit tail on the extracted bias_vcs")
    print("point           HBT  rppd  temp (C)  VCC (V)  I_unit (mA)  Vdeg (mV)")
    for label, hbt, res, temp, vdd in TAILS:
        figures = {key: float(value) for key, value in FIGURE.findall(logs[f"tail_{label}"])}
        print(f"{label:14}  {hbt:3}  {res:4}  {temp:8}  {vdd:7}  {figures['unit_ma']:11.3f}  {figures['vdeg_mv']:9.1f}")

if __name__ == "__main__":
    main()
