"""Mismatch spread of the DC benches, from the values that signoff run writes."""

import csv
import re
import statistics
import sys
import tomllib
from pathlib import Path

from . import ROOT, Error, finite_number

SAMPLES = 30
CONFIG = ROOT / "signoff" / "apexcml.toml"

# where signoff run leaves the values of every row, under the build folder
VALUES = Path("signoff") / "apexcml" / "spec" / "values.csv"
HEADER = ["row", "where", "value", "unit", "netlist"]

# every DC bench and the figures that the datasheet gives for it
FIGURES = {
    "dc_cml_buf": ("swing_mv", "tail_ma", "margin"),
    "dc_cml_and2": ("swing_mv", "tail_ma", "margin"),
    "dc_ecl_nor4": ("swing_mv", "tail_ma", "margin", "steer_min"),
    "dc_cml_dff": ("swing_mv", "tail_ma", "margin"),
    "dc_bias_vcs": ("unit_ma",),
}

# a sample's place, as "tt sample 7" or "tt op_only=1 sample 7"
SAMPLE = re.compile(r"(\S+)(?: [\w.]+=\S+)* sample (\d+)")


def config_rows(path):
    """Every [[spec]] row of the configuration and of the files it includes."""
    path = Path(path)
    if not path.is_file():
        raise Error(f"no configuration {path}")
    try:
        entries = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise Error(f"{path} is not TOML: {error}") from None
    rows = list(entries.get("spec", []))
    included = entries.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        rows += config_rows(ROOT / name)
    return rows


def sampled_rows(path):
    """{(bench, figure): [row, ...]} for the rows of the configuration that draw samples."""
    found = {}
    for row in config_rows(path):
        if not row.get("samples"):
            continue
        bench, _, figure = row.get("figure", "").partition(".")
        found.setdefault((bench, figure), []).append(row)
    return found


def read_values(path):
    """{row: {sample: [value, ...]}} for the sampled rows of values.csv; every line must be whole.

    signoff writes each value that a sample printed once, so two input states that print the same
    number count once here.
    """
    path = Path(path)
    if not path.is_file():
        raise Error(f"no values file {path}; run signoff run first")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != HEADER:
        raise Error(f"{path} does not start with the header {','.join(HEADER)}")

    values = {}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(HEADER) or not fields[0]:
            raise Error(f"line {number} of {path} is garbled: {','.join(fields)!r}")
        row, where, word = fields[:3]
        value = finite_number(word, f"the value on line {number} of {path}")
        if " sample " not in f" {where} ":
            continue
        match = SAMPLE.fullmatch(where)
        if not match:
            raise Error(f"line {number} of {path} names no sample: {where!r}")
        values.setdefault(row, {}).setdefault(int(match.group(2)), []).append(value)
    return values


def spread(numbers):
    """Least, greatest, mean and sigma; sigma is the sample deviation (n - 1), as signoff prints it."""
    if len(numbers) < 2:
        raise Error("a spread needs two values or more")
    return min(numbers), max(numbers), statistics.fmean(numbers), statistics.stdev(numbers)


def outside(row, samples):
    """(sample, value) of every value that misses the row's bounds."""
    low, high = row.get("min"), row.get("max")
    return [(sample, value) for sample, found in sorted(samples.items()) for value in found
            if low is not None and value < low or high is not None and value > high]


def bounds(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at least {low:g}" if high is None else f"at most {high:g}"


def table(values_path, config_path=CONFIG):
    """The lines of the spread table and of every sample outside its row."""
    rows = sampled_rows(config_path)
    values = read_values(values_path)

    figures, misses = [], []
    for bench, names in FIGURES.items():
        for figure in names:
            chosen = rows.get((bench, figure))
            if not chosen:
                raise Error(f"no row of {config_path} draws samples of {bench}.{figure}")
            first = None
            for row in chosen:
                samples = values.get(row["name"])
                if not samples:
                    raise Error(f"{values_path} has no sample of {row['name']} ({bench}.{figure})")
                if len(samples) != SAMPLES:
                    raise Error(f"{row['name']} has {len(samples)} samples in {values_path}, not {SAMPLES}")
                if first is not None and samples != first:
                    raise Error(f"the rows on {bench}.{figure} hold different samples ({chosen[0]['name']}, {row['name']})")
                first = samples
                unit = row.get("unit", "")
                misses += [(row, sample, value, unit) for sample, value in outside(row, samples)]
            numbers = [value for found in first.values() for value in found]
            figures.append((bench, figure, chosen[0].get("unit", ""), len(numbers), *spread(numbers)))

    lines = [f"Mismatch spread at tt, {SAMPLES} samples, from {values_path}",
             f"{'bench':<13} {'figure':<10} {'unit':<4} {'values':>6} {'least':>9} {'greatest':>9} {'mean':>9} {'sigma':>8}"]
    for bench, figure, unit, count, least, greatest, mean, sigma in figures:
        lines.append(f"{bench:<13} {figure:<10} {unit:<4} {count:>6} {least:>9.5g} {greatest:>9.5g} {mean:>9.5g} {sigma:>8.3g}")
    if misses:
        lines.append(f"Samples outside their rows: {len(misses)}")
        lines += [f"  {row['name']}: sample {sample}, {f'{value:g} {unit}'.strip()} ({bounds(row)})"
                  for row, sample, value, unit in misses]
    else:
        lines.append("Every sample holds its row.")
    return lines


def values_file(build):
    build = Path(build)
    if not build.is_dir():
        raise Error(f"no build folder {build}")
    return build / VALUES


def main(argv=None):
    words = sys.argv[1:] if argv is None else list(argv)
    try:
        if len(words) not in (1, 3) or len(words) == 3 and words[1] != "--config":
            raise Error("usage: python3 -m apexcml.spread BUILD [--config CONFIG]")
        config = words[2] if len(words) == 3 else CONFIG
        for line in table(values_file(words[0]), config):
            print(line)
    except Error as error:
        message = " ".join(str(error).splitlines())
        sys.stderr.write(f"spread: {message}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
