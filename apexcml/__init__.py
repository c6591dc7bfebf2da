"""SiGe current-mode logic cell kit for IHP SG13G2."""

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
