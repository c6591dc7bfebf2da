#!/usr/bin/env python3
"""Which devices of bias_vcs carry the swing spread of cml_buf, and what separate parallel devices do to it.

usage: python3 benches/study/bias_mismatch.py RUNFOLDER [--samples N] [--jobs N]   (from the repository root, after make extract)
"""
import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

STUDY = Path(__file__).resolve().parent
sys.path.insert(0, str(STUDY))
import mismatch  # noqa: E402
from mismatch import CORNERS, MISMATCH_SUBCIRCUITS, ROOT, SUFFIX, WINDOW_MV, header, run, sample_runs, summary  # noqa: E402

sys.path.insert(0, str(ROOT))
from apexcml import Error, cores, printed, session  # noqa: E402

BENCH = ROOT / "benches" / "dc_bias_vcs.sp"

# devices of bias_vcs, one group a case
GROUPS = {
    "Q1 follower": ("XQ1",),
    "Q2 amplifier": ("XQ2",),
    "Q3 delta diode": ("XQ3",),
    "Q4 clamp": ("XQ4",),
    "R1 follower load": ("XR1",),
    "R2 drive feed": ("XR2",),
    "R3 delta": ("XR3",),
    "R4-R6 ladder top": ("XR4", "XR5", "XR6"),
    "R7-R15 ladder foot": tuple(f"XR{number}" for number in range(7, 16)),
}

# Each variant lists (instance, copies in parallel, copies in series). Series copies sit on new
# inner nodes, so three of XR3 make a delta resistor of three units.
VARIANTS = {
    "drawn": (),
    "Q3 x4": (("XQ3", 4, 1), ("XR3", 1, 2)),
    "Q2 x2, Q3 x2": (("XQ2", 2, 1), ("XR2", 2, 1), ("XQ3", 2, 1), ("XR3", 2, 3)),
    "Q2 x2, Q3 x4": (("XQ2", 2, 1), ("XR2", 2, 1), ("XQ3", 4, 1), ("XR3", 1, 2)),
    "Q2 x4, Q3 x4": (("XQ2", 4, 1), ("XR2", 4, 1), ("XQ3", 4, 1), ("XR3", 1, 2)),
}


# netlists

def instance_line(netlist, instance):
    found = [line for line in netlist.splitlines() if line.split()[:1] == [instance]]
    if len(found) != 1:
        raise Error(f"bias_vcs has {len(found)} instances named {instance}")
    return found[0]


def with_mismatch_in(netlist, instances):
    """The netlist with only these instances on their mismatch copy."""
    for instance in instances:
        instance_line(netlist, instance)
    lines = []
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0] in instances:
            model = next(index for index, word in enumerate(words) if "=" in word) - 1
            if words[model] not in MISMATCH_SUBCIRCUITS:
                raise Error(f"{words[0]} is a {words[model]}, which has no mismatch model")
            words[model] += SUFFIX
            line = " ".join(words)
        lines.append(line)
    return "\n".join(lines) + "\n"


def split(line, copies, units):
    """copies of the instance in parallel, each as units of it in series."""
    words = line.split()
    name = words[0]
    lines = []
    for copy in range(1, copies + 1):
        nodes = [words[1], *[f"{name.lower()}_{copy}_{unit}" for unit in range(1, units)], words[2]]
        for unit in range(units):
            label = name + (f"_{copy}" if copies > 1 else "") + (f"_{unit + 1}" if units > 1 else "")
            lines.append(" ".join([label, nodes[unit], nodes[unit + 1], *words[3:]]))
    return lines


def variant(netlist, edits):
    for instance, copies, units in edits:
        line = instance_line(netlist, instance)
        netlist = netlist.replace(line, "\n".join(split(line, copies, units)))
    return netlist


def bench(corner):
    """dc_bias_vcs with the study's header, every figure under the prefix bench."""
    title, body = BENCH.read_text().split("\n", 1)
    body = body.replace('echo "', 'echo "bench.')
    extra = {
        "let zout_measured": ("zout_dc_ohm", "zout_peak_ohm", "zout_10g_ohm"),
        "let step_measured": ("step_dip_mv", "step_final_mv"),
    }
    for anchor, names in extra.items():
        if body.count(anchor) != 1:
            raise Error(f"{BENCH} has no single line '{anchor}'")
        line = next(line for line in body.splitlines() if line.startswith(anchor))
        echoes = "\n".join(f'echo "bench.{name} = $&{name}"' for name in names)
        body = body.replace(line, f"{line}\n{echoes}")
    return "\n".join([title, *header(corner), body])


# report

BENCH_FIGURES = ("vdeg_mv", "unit_ma", "icc_ma", "icc_idle_ma", "vce_max_v", "zout_dc_ohm", "zout_peak_ohm",
                 "step_dip_mv", "step_settle_ns", "startup_settle_ns")


def main(argv):
    parser = argparse.ArgumentParser(usage=__doc__.split("usage: ")[1].strip())
    parser.add_argument("folder")
    parser.add_argument("--samples", type=int, default=200)
    parser.add_argument("--jobs", type=int, default=cores())
    arguments = parser.parse_args(argv)
    if arguments.samples < 2:
        raise SystemExit("bias_mismatch.py: --samples needs 2 or more")
    try:
        report(Path(arguments.folder).resolve(), arguments.samples, arguments.jobs)
    except Error as error:
        raise SystemExit(f"bias_mismatch.py: {error}") from None


def report(top, samples, jobs):
    buffer = (mismatch.EXTRACTED / "cml_buf.spice").read_text()
    schematic = (mismatch.SCHEMATIC / "bias_vcs" / "bias_vcs.cdl").read_text()
    buffer_mismatched = mismatch.with_mismatch(buffer, MISMATCH_SUBCIRCUITS)

    # every run, queued at once
    def samples_of(folder, cells):
        return [(run, *item) for item in sample_runs(folder, cells, samples)]

    planned = {("sources", "every device"): samples_of(top / "sources" / "every_device",
                                                       buffer_mismatched + mismatch.with_mismatch(schematic, MISMATCH_SUBCIRCUITS))}
    for group, instances in GROUPS.items():
        folder = top / "sources" / re.sub(r"\W+", "_", group)
        planned[("sources", group)] = samples_of(folder, buffer + with_mismatch_in(schematic, instances))
    for name, edits in VARIANTS.items():
        cell = variant(schematic, edits)
        folder = top / "variants" / re.sub(r"\W+", "_", name)
        mismatched = mismatch.with_mismatch(cell, MISMATCH_SUBCIRCUITS)
        planned[("every device", name)] = samples_of(folder / "every_device", buffer_mismatched + mismatched)
        planned[("bias cell", name)] = samples_of(folder / "bias_cell", buffer + mismatched)
        planned[("swing", name)] = [(run, folder / "swing", mismatch.deck("mismatch_cml_buf.sp", header("tt")), buffer + cell, None)]
        for corner in CORNERS:
            planned[("bench", name, corner)] = [(run_bench, folder / f"bench_{corner}", bench(corner), cell)]

    # A run that finds no operating point is named and fails the script at the end, after the
    # figures of every run that did finish have been printed.
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {key: [pool.submit(*item) for item in items] for key, items in planned.items()}
    results, failed = {}, []
    for key, found in futures.items():
        results[key] = []
        for number, future in enumerate(found, 1):
            try:
                results[key].append(future.result())
            except Error as error:
                failed.append(f"{' '.join(key)}, run {number}: {error}")

    def spread(key):
        """summary of a case, or None when fewer than two of its runs finished."""
        return summary(results[key]) if len(results[key]) >= 2 else None

    def runs(key):
        return f"{len(results[key])}/{len(futures[key])}"

    # shares of the swing variance
    total = spread(("sources", "every device"))
    print(f"swing spread of the extracted cml_buf on the schematic bias_vcs, tt, {samples} samples of both input states")
    print(f"{'mismatch in':<20} {'runs':>7} {'mean':>6} {'sigma':>6} {'share':>6} {'greatest':>8} {'>396':>5} {'>400':>5} {'VCS sigma':>10}")
    for group in ["every device", *GROUPS]:
        found = spread(("sources", group))
        if not found or not total:
            print(f"{group:<20} {runs(('sources', group)):>7} no figures")
            continue
        print(f"{group:<20} {runs(('sources', group)):>7} {found['mean']:6.1f} {found['sigma']:6.2f} "
              f"{found['sigma'] ** 2 / total['sigma'] ** 2:6.1%} {found['greatest']:8.1f} {found['over']:5d} "
              f"{found['over_rule3']:5d} {found['vcs_sigma']:7.2f} mV")

    # variants
    print(f"\nvariants: {samples} samples at tt with every device mismatched, and with the bias cell's only")
    print(f"{'variant':<12} {'swing tt':>8} {'runs':>7} {'mean':>6} {'sigma':>6} {'>396':>5} {'>400':>5} {'sigmas to 396':>13} "
          f"{'runs':>7} {'bias sigma':>10} {'VCS sigma':>9}")
    for name in VARIANTS:
        every = spread(("every device", name))
        alone = spread(("bias cell", name))
        swing = results[("swing", name)]
        if not every or not alone or not swing:
            print(f"{name:<12} no figures")
            continue
        print(f"{name:<12} {min(swing[0]['swing_low_mv'], swing[0]['swing_high_mv']):8.1f} {runs(('every device', name)):>7} "
              f"{every['mean']:6.1f} {every['sigma']:6.2f} {every['over']:5d} {every['over_rule3']:5d} "
              f"{(WINDOW_MV[1] - every['mean']) / every['sigma']:13.2f} {runs(('bias cell', name)):>7} "
              f"{alone['sigma']:10.2f} {alone['vcs_sigma']:9.2f}")

    print("\nvariants on dc_bias_vcs (schematic), nominal")
    print(f"{'variant':<12} {'corner':<6} " + " ".join(f"{figure:>17}" for figure in BENCH_FIGURES))
    for name in VARIANTS:
        for corner in CORNERS:
            found = results[("bench", name, corner)]
            missing = [figure for figure in BENCH_FIGURES if not found or figure not in found[0]]
            if missing:
                failed.append(f"dc_bias_vcs on {name} at {corner} printed no {', '.join(missing)}")
                continue
            print(f"{name:<12} {corner:<6} " + " ".join(f"{found[0][figure]:17.4g}" for figure in BENCH_FIGURES))

    if failed:
        raise Error(f"{len(failed)} runs gave no figures:\n" + "\n".join(failed))


def run_bench(folder, deck_text, cells):
    return printed.read(session.ngspice(folder, {"run.sp": deck_text, "cells.spice": cells}, "run.sp"), "bench")


if __name__ == "__main__":
    main(sys.argv[1:])
