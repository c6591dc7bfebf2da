"""SiGe current-mode logic cell kit for IHP SG13G2."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class Error(Exception):
    """A failure reported to the user as one line, optionally followed by tool output."""

    def __init__(self, message, details=()):
        super().__init__(message)
        self.details = list(details)
