"""Figures of the demo chain, read from its ngspice log and judged."""

import sys
import tomllib
from pathlib import Path

from . import ROOT, Error, printed

NAMES = (
    "vcs_v", "supply_ma", "stage_ma", "swing_mv",
    "delay_rise_ps", "delay_fall_ps", "trans_rise_ps", "trans_fall_ps", "half_period_ps",
)
EDGES = ("delay_rise_ps", "delay_fall_ps", "trans_rise_ps", "trans_fall_ps")
SWING_ROW = "swing_cml_buf"
LIMITS = ROOT / "signoff" / "apexcml.limits.toml"

# rise and fall delays may differ by this share of the smaller one
RISE_FALL_SPREAD = 0.10

# A single-pole edge crosses 50 % at 0.69 tau after a step and near tau after a slow
# ramp, and takes 1.39 tau from 20 % to 80 %, so the delay lies near 0.50 to 0.72 of
# the transition. The band is wider, and still catches a factor of 2.
DELAY_OVER_TRANSITION = (0.35, 0.85)


def read(text):
    figures = printed.read(text, "demo")
    missing = [name for name in NAMES if name not in figures]
    if missing:
        raise Error(f"the log holds no demo.{missing[0]}")
    return figures


def swing_limits(path=LIMITS):
    try:
        rows = tomllib.loads(Path(path).read_text())["spec"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise Error(f"cannot read the swing row from {path}: {error}") from None
    for row in rows:
        if row.get("name") == SWING_ROW:
            return row["min"], row["max"]
    raise Error(f"{path} has no row {SWING_ROW}")


def judge(figures, swing_min, swing_max):
    for name in EDGES:
        if figures[name] <= 0:
            raise Error(f"demo.{name} = {figures[name]:g} is not positive")
    limit = figures["half_period_ps"] / 2
    for name in ("delay_rise_ps", "delay_fall_ps"):
        if figures[name] >= limit:
            raise Error(f"demo.{name} = {figures[name]:g} is not under a quarter period ({limit:g} ps)")

    rise, fall = figures["delay_rise_ps"], figures["delay_fall_ps"]
    spread = abs(rise - fall) / min(rise, fall)
    if spread > RISE_FALL_SPREAD:
        raise Error(f"rise and fall delays differ by {100 * spread:.1f} % ({rise:g} and {fall:g} ps)")

    low, high = DELAY_OVER_TRANSITION
    for delay, transition in (("delay_rise_ps", "trans_rise_ps"), ("delay_fall_ps", "trans_fall_ps")):
        ratio = figures[delay] / figures[transition]
        if not low <= ratio <= high:
            raise Error(
                f"demo.{delay} is {ratio:.2f} of demo.{transition}, outside {low} to {high} for a single-pole edge"
            )

    swing = figures["swing_mv"]
    if not swing_min <= swing <= swing_max:
        raise Error(f"demo.swing_mv = {swing:g} lies outside the swing row, {swing_min:g} to {swing_max:g} mV")


def main(argv=None):
    words = sys.argv[1:] if argv is None else list(argv)
    try:
        if len(words) not in (1, 2):
            raise Error("usage: python3 -m apexcml.demo LOG [NOTES]")
        texts = []
        for word in words:
            try:
                texts.append(Path(word).read_text(errors="replace"))
            except OSError as error:
                raise Error(f"cannot read {word}: {error.strerror}") from None
        # ngspice's standard error, kept apart from the figures
        if len(texts) == 2:
            printed.check_notes(texts[1], words[1])
        figures = read(texts[0])
        judge(figures, *swing_limits())
    except Error as error:
        sys.stderr.write(f"demo: {error}\n")
        return 1
    for name in NAMES:
        print(f"demo.{name} = {figures[name]:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
