#!/usr/bin/env python3
"""Where the swing spread of cml_buf comes from, and what larger resistors or a centred swing do to it.

usage: python3 benches/study/mismatch.py RUNFOLDER [--samples N] [--jobs N]   (from the repository root, after make extract)
"""
import argparse
import csv
import math
import os
import re
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from apexcml import Error, cores, printed, session  # noqa: E402

STUDY = Path(__file__).resolve().parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
EXTRACTED = ROOT / "build" / "extracted"
SCHEMATIC = ROOT / "cells"

CORNERS = {"tt": {"hbt": "typ", "res": "typ", "cap": "typ", "temp": 27, "vdd": 3.3},
           "ss": {"hbt": "wcs", "res": "wcs", "cap": "wcs", "temp": 125, "vdd": 3.135}}
WINDOW_MV = (324, 396)
RULE3_MV = 400

# Devices that carry mismatch take a copy of the kit's mismatch subcircuit under a name of
# their own, so one deck can hold mismatched and nominal devices of the same kind side by side.
MISMATCH_SUBCIRCUITS = {"rppd": "resistors_mod_mismatch.lib", "npn13G2": "sg13g2_hbt_mod_mismatch.lib"}
SUFFIX = "_mm"

# where the mismatch goes: (kinds of device, cells that carry it)
SOURCES = {
    "resistors": (("rppd",), ("cml_buf", "bias_vcs")),
    "hbts": (("npn13G2",), ("cml_buf", "bias_vcs")),
    "both": (("rppd", "npn13G2"), ("cml_buf", "bias_vcs")),
    "bias cell": (("rppd", "npn13G2"), ("bias_vcs",)),
    "own devices": (("rppd", "npn13G2"), ("cml_buf",)),
}

# The drawn loads and degeneration are w = 2 um, l = 1.12 um. Option (a) scales the width by
# each factor and finds the length that keeps the resistance.
DRAWN = (2.0, 1.12)
LOADS = ("XR1", "XR2")
DEGENERATION = ("XR7",)
SCALES = (math.sqrt(2), 2.0)
LENGTH_GRID = 0.005
DEVICE_COUNT = 400

# Option (b) takes the tt and ss swings of the extracted cml_buf from the datasheet rows.
DATASHEET = ROOT / "doc" / "datasheet.csv"


# netlists

def mismatch_models():
    """The kit's mismatch rppd and npn13G2, renamed."""
    blocks = []
    for name, file in MISMATCH_SUBCIRCUITS.items():
        text = (KIT / file).read_text(errors="replace")
        match = re.search(rf"(?ims)^\.subckt {name} .*?^\.ends {name}\b", text)
        if not match:
            raise Error(f"no subcircuit {name} in {KIT / file}")
        block = re.sub(rf"(?im)^(\.subckt|\.ends) {name}\b", rf"\1 {name}{SUFFIX}", match.group(0))
        blocks.append(block)
    return "\n\n".join(blocks) + "\n"


def with_mismatch(netlist, kinds):
    """The netlist with every instance of these kinds on its mismatch copy."""
    wanted = {kind.lower() for kind in kinds}
    lines, moved = [], set()
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0][:1].lower() == "x":
            model = next((index for index, word in enumerate(words) if "=" in word), len(words)) - 1
            if words[model].lower() in wanted:
                moved.add(words[model].lower())
                words[model] += SUFFIX
                line = " ".join(words)
        lines.append(line)
    if moved != wanted:
        raise Error(f"the netlist has no instance of {', '.join(sorted(wanted - moved))}")
    return "\n".join(lines) + "\n"


def resized(netlist, sizes):
    """The cml_buf CDL with new w and l (um) on the named resistors."""
    lines, found = [], set()
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0] in sizes:
            found.add(words[0])
            width, length = sizes[words[0]]
            line = re.sub(r"\bw=\S+", f"w={width:.3f}u", line)
            line = re.sub(r"\bl=\S+", f"l={length:.3f}u", line)
        lines.append(line)
    if found != set(sizes):
        raise Error(f"the schematic has no {', '.join(sorted(set(sizes) - found))}")
    return "\n".join(lines) + "\n"


def renamed(netlist, old, new):
    return re.sub(rf"(?im)^(\.subckt|\.ends)\s+{old}\b", rf"\1 {new}", netlist)


def header(corner, seed=None, models_file=None, sections=""):
    """Models, seed, temperature and supply; sections = "_mismatch" takes the kit's own mismatch sections."""
    point = CORNERS[corner]
    lines = [
        f".lib {KIT}/cornerHBT.lib hbt_{point['hbt']}{sections}",
        f".lib {KIT}/cornerRES.lib res_{point['res']}{sections}",
        f".lib {KIT}/cornerCAP.lib cap_{point['cap']}",
    ]
    if models_file:
        lines.append(f".include {models_file}")
    lines += [f".option seed={seed}" if seed else "", f".temp {point['temp']}", f".param vdd={point['vdd']}", ".include cells.spice"]
    return [line for line in lines if line]


def deck(name, lines):
    title, body = (STUDY / name).read_text().split("\n", 1)
    return "\n".join([title, *lines, body])


# runs

def run(folder, deck_text, cells, models=None):
    decks = {"run.sp": deck_text, "cells.spice": cells}
    if models:
        decks["mismatch.lib"] = models
    return printed.read(session.ngspice(folder, decks, "run.sp"), "study")


def sample_runs(folder, cells, samples, sections=""):
    """(folder, deck, cells, models) of every sample, seeds 1 to samples."""
    models = None if sections else mismatch_models()
    return [(folder / f"sample_{seed}", deck("mismatch_cml_buf.sp", header("tt", seed, models and "mismatch.lib", sections)), cells, models)
            for seed in range(1, samples + 1)]


def swings(results):
    return [result[key] for result in results for key in ("swing_low_mv", "swing_high_mv")]


def summary(results):
    values = swings(results)
    return {"mean": statistics.fmean(values), "sigma": statistics.stdev(values),
            "least": min(values), "greatest": max(values),
            "over": sum(value > WINDOW_MV[1] for value in values), "over_rule3": sum(value > RULE3_MV for value in values),
            "tail_sigma": statistics.stdev([result["tail_low_ma"] for result in results]),
            "vcs_sigma": statistics.stdev([result["vcs_mv"] for result in results])}


def length_for(width, target, probed):
    """The rppd length, on the grid, that gives the target resistance at this width."""
    lengths = sorted(length for probed_width, length in probed if probed_width == width)
    for short, long in zip(lengths, lengths[1:]):
        low, high = probed[width, short], probed[width, long]
        if low <= target <= high:
            exact = short + (target - low) / (high - low) * (long - short)
            return round(exact / LENGTH_GRID) * LENGTH_GRID
    raise Error(f"no probed length of width {width:.3f} um reaches {target:.2f} ohm")


def extracted_swings():
    """The least swing of cml_buf at tt and ss in the datasheet rows."""
    with open(DATASHEET, newline="") as stream:
        rows = [row for row in csv.DictReader(line for line in stream if not line.startswith("#")) if row["cell"] == "cml_buf"]
    found = {row["corner"]: float(row["swing_min_mv"]) for row in rows}
    if set(found) != set(CORNERS):
        raise Error(f"{DATASHEET} has no cml_buf row at {', '.join(sorted(set(CORNERS) - set(found)))}")
    return found


PROBE = """rppd probe: resistance at tt on 1 mA
.lib {kit}/cornerRES.lib res_typ
.temp 27
{lines}
.control
set num_threads = 1
op
{echoes}
.endc
.end
"""


def probe(folder, sizes):
    """{(w, l): ohm} of one rppd of each size (um)."""
    lines, echoes, names = [], [], {}
    for index, (width, length) in enumerate(sizes):
        name = f"r{index}"
        names[name] = (width, length)
        lines += [f"X{name} n{name} 0 0 rppd w={width:.3f}u l={length:.3f}u b=0", f"I{name} 0 n{name} 1m"]
        echoes.append(f"let ohm = v(n{name}) / 1m\necho \"study.{name} = $&ohm\"")
    text = PROBE.format(kit=KIT, lines="\n".join(lines), echoes="\n".join(echoes))
    figures = printed.read(session.ngspice(folder, {"run.sp": text}, "run.sp"), "study")
    return {size: figures[name] for name, size in names.items()}


DEVICES = """device spread: {count} instances of each device at tt, each with its own mismatch draw
.lib {kit}/cornerHBT.lib hbt_typ
.lib {kit}/cornerRES.lib res_typ
.include mismatch.lib
.temp 27
{lines}
.control
set num_threads = 1
op
{echoes}
.endc
.end
"""


def device_spread(folder, resistors, transistors, count, seed=1):
    """{device: (nominal, mean, sigma)}: rppd in ohm on 1 mA, npn13G2 Vbe in mV at 0.5 mA an Nx, diode-connected."""
    lines, echoes, devices = [f".option seed={seed}"], [], {}
    for width, length in resistors:
        name = f"rppd w = {width:.3f} um, l = {length:.3f} um"
        devices[name] = ("r", len(devices), 1000)
        for index in range(count + 1):
            model = "rppd" if index == 0 else f"rppd{SUFFIX}"
            net = f"r{len(devices)}_{index}"
            lines += [f"X{net} {net} 0 0 {model} w={width:.3f}u l={length:.3f}u b=0", f"I{net} 0 {net} 1m"]
    for nx in transistors:
        name = f"npn13G2 Nx = {nx}, Vbe"
        devices[name] = ("q", len(devices), 1000)
        for index in range(count + 1):
            model = "npn13G2" if index == 0 else f"npn13G2{SUFFIX}"
            net = f"q{len(devices)}_{index}"
            lines += [f"X{net} {net} {net} 0 0 {model} Nx={nx} le=0.9u we=0.07u", f"I{net} 0 {net} {0.5 * nx}m"]
    for name, (kind, number, scale) in devices.items():
        for index in range(count + 1):
            net = f"{kind}{number + 1}_{index}"
            echoes.append(f"let value = v({net}) * {scale}\necho \"study.{net} = $&value\"")
    text = DEVICES.format(count=count, kit=KIT, lines="\n".join(lines), echoes="\n".join(echoes))
    figures = printed.read(session.ngspice(folder, {"run.sp": text, "mismatch.lib": mismatch_models()}, "run.sp"), "study")
    found = {}
    for name, (kind, number, scale) in devices.items():
        values = [figures[f"{kind}{number + 1}_{index}"] for index in range(1, count + 1)]
        found[name] = (figures[f"{kind}{number + 1}_0"], statistics.fmean(values), statistics.stdev(values))
    return found


def ladder(width):
    """Lengths on the grid around the drawn aspect ratio at this width."""
    guess = DRAWN[1] * width / DRAWN[0]
    return [(width, round(guess * (1 + step * 0.02) / LENGTH_GRID) * LENGTH_GRID) for step in range(-8, 9)]


def main(argv):
    parser = argparse.ArgumentParser(usage=__doc__.split("usage: ")[1].strip())
    parser.add_argument("folder")
    parser.add_argument("--samples", type=int, default=100)
    parser.add_argument("--jobs", type=int, default=cores())
    arguments = parser.parse_args(argv)
    if arguments.samples < 2:
        raise SystemExit("mismatch.py: --samples needs 2 or more")
    top = Path(arguments.folder).resolve()
    try:
        report(top, arguments.samples, arguments.jobs)
    except Error as error:
        raise SystemExit(f"mismatch.py: {error}") from None


def report(top, samples, jobs):
    extracted = {cell: (EXTRACTED / f"{cell}.spice").read_text() for cell in ("cml_buf", "bias_vcs")}
    schematic = {cell: (SCHEMATIC / cell / f"{cell}.cdl").read_text() for cell in ("cml_buf", "bias_vcs")}

    # resistor sizes of the two design answers
    widths = [DRAWN[0] * scale for scale in SCALES]
    probed = probe(top / "probe", [DRAWN, *[size for width in [DRAWN[0], *widths] for size in ladder(width)]])
    target = probed[DRAWN]
    variants = {"drawn": {}}
    for scale, width in zip(SCALES, widths):
        length = length_for(width, target, probed)
        variants[f"larger, x{scale * scale:.0f} area"] = {name: (width, length) for name in LOADS + DEGENERATION}

    # Option (b) puts tt and ss the same distance inside the window, so their sum is the window's.
    swing = extracted_swings()
    centring = sum(WINDOW_MV) / sum(swing.values())
    variants["centred"] = {name: (DRAWN[0], length_for(DRAWN[0], target * centring, probed)) for name in LOADS}

    chosen = sorted({size for sizes in variants.values() for size in sizes.values()})
    resistance = probe(top / "sizes", [DRAWN, *chosen])

    # what the kit's mismatch does to one device
    spread = device_spread(top / "devices", [DRAWN, *sorted({sizes["XR7"] for sizes in variants.values() if "XR7" in sizes})],
                           (1, 2, 4), DEVICE_COUNT)
    print(f"{'device, {0} instances at tt'.format(DEVICE_COUNT):<40} {'nominal':>8} {'mean':>8} {'sigma':>7} {'shift/sigma':>11}")
    for name, (nominal, mean, sigma) in spread.items():
        unit = "mV" if "Vbe" in name else "ohm"
        print(f"{name + ' (' + unit + ')':<40} {nominal:8.2f} {mean:8.2f} {sigma:7.3f} {(mean - nominal) / sigma:11.2f}")

    print(f"extracted cml_buf swing {swing['tt']:g} mV at tt and {swing['ss']:g} mV at ss, centred by a load of x{centring:.4f}")
    print(f"{'variant':<18} {'resistor':<10} {'w um':>6} {'l um':>6} {'ohm':>7} {'area um2':>8}")
    for name, sizes in variants.items():
        for resistor in LOADS + DEGENERATION:
            width, length = sizes.get(resistor, DRAWN)
            print(f"{name:<18} {resistor:<10} {width:6.3f} {length:6.3f} {resistance[width, length]:7.2f} {width * length:8.2f}")

    # every run, queued at once
    planned = {("sources", "kit sections"): sample_runs(top / "sources" / "kit_sections", "".join(extracted.values()), samples, "_mismatch"),
               ("sources", "none"): [(top / "sources" / "none", deck("mismatch_cml_buf.sp", header("tt")), "".join(extracted.values()), None)]}
    for case, (kinds, cells) in SOURCES.items():
        netlist = "".join(with_mismatch(extracted[cell], kinds) if cell in cells else extracted[cell] for cell in extracted)
        for item in sample_runs(top / "sources" / case.replace(" ", "_"), netlist, samples):
            planned.setdefault(("sources", case), []).append(item)
    for name, sizes in variants.items():
        buffer = resized(schematic["cml_buf"], sizes)
        netlist = with_mismatch(buffer, MISMATCH_SUBCIRCUITS) + with_mismatch(schematic["bias_vcs"], MISMATCH_SUBCIRCUITS)
        folder = top / "answers" / name.replace(" ", "_")
        for item in sample_runs(folder / "mismatch", netlist, samples):
            planned.setdefault(("answers", name), []).append(item)
        nominal = buffer + schematic["bias_vcs"]
        for corner in CORNERS:
            planned[("nominal", name, corner)] = [(folder / corner, deck("mismatch_cml_buf.sp", header(corner)), nominal, None)]
        variant = renamed(buffer, "cml_buf", "cml_buf_variant")
        planned[("fo1", name)] = [(folder / "fo1", deck("fo1_cml_buf.sp", header("tt")), schematic["cml_buf"] + variant + schematic["bias_vcs"], None)]

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {key: [pool.submit(run, *item) for item in items] for key, items in planned.items()}
    results = {key: [future.result() for future in found] for key, found in futures.items()}

    # where the spread comes from
    values = 2 * samples
    nominal = results[("sources", "none")][0]
    print(f"\nsources of the swing spread: extracted cml_buf and bias_vcs, tt, {samples} samples of both input states")
    print(f"no mismatch: swing {nominal['swing_low_mv']:.1f} and {nominal['swing_high_mv']:.1f} mV, tail {nominal['tail_low_ma']:.4f} mA, VCS {nominal['vcs_mv']:.1f} mV")
    print(f"{'mismatch in':<13} {'mean':>6} {'sigma':>6} {'share':>6} {'least':>6} {'greatest':>8} {'>396':>5} {'>400':>5} {'tail sigma':>11} {'VCS sigma':>10}")
    total = summary(results[("sources", "both")])["sigma"]
    for case in ["kit sections", *SOURCES]:
        found = summary(results[("sources", case)])
        print(f"{case:<13} {found['mean']:6.1f} {found['sigma']:6.2f} {found['sigma'] ** 2 / total ** 2:6.0%} {found['least']:6.1f} "
              f"{found['greatest']:8.1f} {found['over']:5d} {found['over_rule3']:5d} {found['tail_sigma'] * 1000:8.1f} uA {found['vcs_sigma']:7.2f} mV")
    kit = swings(results[("sources", "kit sections")])
    copies = swings(results[("sources", "both")])
    print(f"kit sections against renamed copies, same seeds: largest difference {max(abs(a - b) for a, b in zip(kit, copies)):.3g} mV of {values} values")

    # the design answers
    print(f"\ndesign answers on the cml_buf schematic: nominal swing at tt and ss, {samples} samples at tt, fanout-of-one at tt")
    print(f"{'variant':<18} {'tt':>6} {'ss':>6} {'mean':>6} {'sigma':>6} {'>396':>5} {'>400':>5} {'sigmas to 396':>13} {'FO1 ps':>7} {'rise':>6} {'fall':>6} {'power mW':>8}")
    for name in variants:
        found = summary(results[("answers", name)])
        tt = results[("nominal", name, "tt")][0]
        ss = results[("nominal", name, "ss")][0]
        fo1 = results[("fo1", name)][0]
        print(f"{name:<18} {min(tt['swing_low_mv'], tt['swing_high_mv']):6.1f} {min(ss['swing_low_mv'], ss['swing_high_mv']):6.1f} "
              f"{found['mean']:6.1f} {found['sigma']:6.2f} {found['over']:5d} {found['over_rule3']:5d} "
              f"{(WINDOW_MV[1] - found['mean']) / found['sigma']:13.2f} "
              f"{(fo1['rise_ps'] + fo1['fall_ps']) / 2:7.2f} {fo1['rise_ps']:6.2f} {fo1['fall_ps']:6.2f} {fo1['power_mw']:8.3f}")


if __name__ == "__main__":
    main(sys.argv[1:])
