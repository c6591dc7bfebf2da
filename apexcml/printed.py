"""Figures that an ngspice control block echoes as "PREFIX.NAME = value"."""

import re

from . import Error, finite_number


def is_error(line):
    return "Error" in line or line.endswith("failed!") or "no such vector" in line


def check_notes(text, where):
    """Raises Error on the first error line of ngspice's notes (its standard error)."""
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if is_error(line):
            raise Error(f"ngspice reported an error on line {number} of {where}: {line}")


def read(text, prefix):
    """Every figure under the prefix; raises Error on an ngspice error or a line it cannot read."""
    pattern = re.compile(rf"{re.escape(prefix)}\.([A-Za-z0-9_.]+) = (\S*)")
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if is_error(line):
            raise Error(f"ngspice reported an error on line {number}: {line}")
        if not line.startswith(prefix + "."):
            continue
        match = pattern.fullmatch(line)
        if not match:
            raise Error(f"line {number} is not a figure: {line}")
        name, word = match.groups()
        value = finite_number(word, f"{prefix}.{name}")
        if name in figures:
            raise Error(f"{prefix}.{name} is printed twice")
        figures[name] = value
    return figures
