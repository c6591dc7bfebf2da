#!/usr/bin/env python3
"""The divider of toggle_cml_dff again at the bench's max_ghz and one step above, longer and finer.

usage: python3 benches/study/toggle_second.py RUNFOLDER VALUES_CSV --corner tt|ss   (from the repository root)

VALUES_CSV is the spec/values.csv that signoff sim or signoff run left. Its netlist column says
whether the bench ran on the schematic or on the extracted layout, and the second run takes the same.
"""
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from apexcml import Error, session, toggle  # noqa: E402

USAGE = "python3 benches/study/toggle_second.py RUNFOLDER VALUES_CSV --corner tt|ss"


def main(argv):
    parser = argparse.ArgumentParser(usage=USAGE)
    parser.add_argument("folder")
    parser.add_argument("values")
    parser.add_argument("--corner", required=True, choices=sorted(session.CORNER_WORDS.values()))
    arguments = parser.parse_args(argv)
    try:
        max_ghz, kind = toggle.read_max_ghz(arguments.values, arguments.corner)
        corner = dict(session.corners()[arguments.corner], name=arguments.corner)
        print(toggle.confirm(Path(arguments.folder).resolve(), corner, toggle.netlists(kind), max_ghz))
    except Error as error:
        raise SystemExit(f"toggle_second.py: {error}") from None


if __name__ == "__main__":
    main(sys.argv[1:])
