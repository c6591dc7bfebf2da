"""Command line: python3 -m apexcml build|check."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from . import ROOT, Error, cdl

USAGE = """\
usage: python3 -m apexcml build CELL... --out DIR
       python3 -m apexcml check DIR [--drc] [--lvs]
"""

CELL_NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")
TAIL_LINES = 20


def known_cells():
    names = set()
    for folder in ("cells", "arrays"):
        names.update(path.stem for path in (ROOT / "layout" / folder).glob("*.rb"))
    return names


def from_root(path):
    # Tools run from the repository root, so a folder given relative to the
    # caller's directory is handed on relative to the root, or absolute when
    # it lies outside the repository.
    path = Path(os.path.abspath(path))
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def parse_build(words):
    cells = []
    out = None
    index = 0
    while index < len(words):
        word = words[index]
        if word == "--out" or word.startswith("--out="):
            if out is not None:
                raise Error("--out given twice")
            if word == "--out":
                index += 1
                if index == len(words) or words[index].startswith("-"):
                    raise Error("--out needs a folder")
                out = words[index]
            else:
                out = word[len("--out="):]
            if not out:
                raise Error("--out needs a folder")
        elif word.startswith("-"):
            raise Error(f"unknown option {word} for build")
        else:
            if not CELL_NAME.fullmatch(word):
                raise Error(f"{word!r} is not a cell name")
            if word in cells:
                raise Error(f"cell {word} given twice")
            cells.append(word)
        index += 1

    if not cells:
        raise Error("build needs at least one cell")
    if out is None:
        raise Error("build needs --out DIR")
    known = known_cells()
    unknown = [cell for cell in cells if cell not in known]
    if unknown:
        name = unknown[0]
        raise Error(f"unknown cell {name} (no layout/cells/{name}.rb or layout/arrays/{name}.rb)")
    if os.path.exists(out) and not os.path.isdir(out):
        raise Error(f"{out} exists and is not a folder")
    return cells, out


def build(words):
    cells, out = parse_build(words)

    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise Error("PDK_ROOT is not set")
    if not os.path.isdir(pdk):
        raise Error(f"PDK_ROOT {pdk} is not a folder")
    for script in ("kit.py", "build.rb"):
        if not (ROOT / "layout" / script).is_file():
            raise Error(f"layout/{script} is missing")

    # Read every port list now, so that a missing CDL stops us before the
    # minute-long layout run.
    ports = {}
    for cell in cells:
        source = ROOT / "cells" / cell / f"{cell}.cdl"
        if not source.is_file():
            raise Error(f"no CDL for {cell} (cells/{cell}/{cell}.cdl)")
        ports[cell] = cdl.subckt_ports(source, cell)

    # layout
    target = from_root(out)
    command = [
        "klayout", "-b",
        "-rm", "layout/kit.py",
        "-r", "layout/build.rb",
        "-rd", "cells=" + ",".join(cells),
        "-rd", "out=" + target,
    ]
    try:
        run = subprocess.run(
            command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace"
        )
    except FileNotFoundError:
        raise Error("klayout is not on PATH") from None
    tail = run.stdout.splitlines()[-TAIL_LINES:]
    if run.returncode != 0:
        raise Error(f"klayout exited with status {run.returncode}, its last lines follow", tail)

    out = Path(out)
    missing = [cell for cell in cells if not (out / "gds" / f"{cell}.gds").is_file()]
    if missing:
        raise Error(f"klayout wrote no {out / 'gds' / (missing[0] + '.gds')}, its last lines follow", tail)
    sys.stdout.write(run.stdout)

    # klayout.db takes half a second to load, so it is imported only after
    # the arguments have been checked.
    from . import lef

    # netlists and LEF
    (out / "cdl").mkdir(exist_ok=True)
    (out / "lef").mkdir(exist_ok=True)
    for cell in cells:
        shutil.copyfile(ROOT / "cells" / cell / f"{cell}.cdl", out / "cdl" / f"{cell}.cdl")
        try:
            text = lef.from_gds(out / "gds" / f"{cell}.gds", cell, ports[cell])
        except Error as error:
            raise Error(f"{cell}: {error}") from None
        (out / "lef" / f"{cell}.lef").write_text(text)
    return 0


def parse_check(words):
    folder = None
    groups = set()
    for word in words:
        if word in ("--drc", "--lvs"):
            groups.add(word[2:])
        elif word.startswith("-"):
            raise Error(f"unknown option {word} for check")
        elif folder is not None:
            raise Error(f"check takes one build folder, got {folder} and {word}")
        else:
            folder = word

    if folder is None:
        raise Error("check needs a build folder")
    if not groups:
        raise Error("check needs --drc, --lvs or both")
    if not os.path.isdir(folder):
        raise Error(f"build folder {folder} does not exist")
    return folder, [group for group in ("drc", "lvs") if group in groups]


def check(words):
    folder, groups = parse_check(words)
    command = [
        "signoff", "run", "signoff/apexcml.toml",
        "--only", ",".join(groups),
        "-D", "build=" + from_root(folder),
    ]

    # signoff's own output and status are the verdict, so both go through
    # untouched.
    sys.stdout.flush()
    sys.stderr.flush()
    try:
        status = subprocess.call(command, cwd=ROOT)
    except FileNotFoundError:
        raise Error("signoff is not on PATH") from None
    return status if status >= 0 else 128 - status


VERBS = {"build": build, "check": check}


def main(argv=None):
    words = sys.argv[1:] if argv is None else list(argv)
    if words and words[0] in ("-h", "--help", "help"):
        sys.stdout.write(USAGE)
        return 0
    try:
        if not words:
            raise Error("no command given (build or check)")
        if words[0] not in VERBS:
            if words[0].startswith("-"):
                raise Error(f"unknown option {words[0]}")
            raise Error(f"unknown command {words[0]} (known: build, check)")
        return VERBS[words[0]](words[1:])
    except Error as error:
        message = " ".join(str(error).splitlines())
        sys.stderr.write(f"apexcml: {message}\n")
        for line in error.details:
            sys.stderr.write(line + "\n")
        return 1
