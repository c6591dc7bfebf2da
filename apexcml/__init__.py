"""SiGe current-mode logic cell kit for IHP SG13G2."""

import math
import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class Error(Exception):
    """A failure reported to the user as one line, optionally followed by tool output."""

    def __init__(self, message, details=()):
        super().__init__(message)
        self.details = list(details)


def cores():
    """The cores this process may run on, which a pinned CI job has fewer of than the machine."""
    try:
        return len(os.sched_getaffinity(0)) or 1
    except AttributeError:
        return os.cpu_count() or 1


def finite_number(word, what):
    """The number a word spells, or an Error naming what it was."""
    try:
        value = float(word)
    except ValueError:
        raise Error(f"{what} is not a number: {word!r}") from None
    if not math.isfinite(value):
        raise Error(f"{what} is not a number: {word!r}")
    return value
