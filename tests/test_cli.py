import json
from pathlib import Path

import pytest
from conftest import CASES, ROOT, files_under, make_tool, run_apexcml

# Stand-in for klayout. It logs how it was called and then behaves as
# STUB_MODE says, writing the demo case from tests/cases as the GDS.
KLAYOUT = f"""
import json, os, sys
sys.path.insert(0, {str(CASES)!r})

args = sys.argv[1:]
with open(os.environ["STUB_LOG"], "w") as log:
    json.dump({{"args": args, "cwd": os.getcwd(), "tmpdir": os.environ.get("TMPDIR")}}, log)

values = dict(args[i + 1].split("=", 1) for i, word in enumerate(args) if word == "-rd")
mode = os.environ.get("STUB_MODE", "ok")
if mode == "fail":
    for number in range(30):
        print(f"klayout line {{number}}")
    sys.exit(2)
import layouts
gds = os.path.join(values["out"], "gds")
os.makedirs(gds, exist_ok=True)
for cell in values["cells"].split(","):
    target = os.path.join(gds, cell + ".gds")
    if mode == "ok":
        layouts.write(target, cell=cell)
    elif mode == "garbage":
        from pathlib import Path
        layouts.garbage(Path(target))
print("built", values["cells"])
"""

# Stand-in for signoff: fixed text on both streams and a fixed status.
SIGNOFF = """
import json, os, sys
with open(os.environ["STUB_LOG"], "w") as log:
    json.dump({{"args": sys.argv[1:], "cwd": os.getcwd()}}, log)
sys.stdout.write("signoff says: PASS drc\\nsecond line\\n")
sys.stderr.write("signoff warns: slow run\\n")
sys.exit({status})
"""


def assert_refused(result, before, folder):
    assert result.returncode != 0
    assert result.stdout == ""
    lines = result.stderr.splitlines()
    assert len(lines) == 1, result.stderr
    assert lines[0].startswith("apexcml: ")
    assert files_under(folder) == before


# argument errors

@pytest.mark.parametrize(
    "args",
    [
        ["frobnicate", "demo"],
        ["--fast"],
        [],
        ["build", "no_such_cell", "--out", "out"],
        ["build", "demo", "no_such_cell", "--out", "out"],
        ["build", "demo", "--fast", "--out", "out"],
        ["build", "demo", "--out"],
        ["build", "demo", "--out", "--fast"],
        ["build", "demo", "--out="],
        ["build", "demo"],
        ["build", "--out", "out"],
        ["build", "cells/demo", "--out", "out"],
        ["build", "../demo", "--out", "out"],
        ["build", "demo", "demo", "--out", "out"],
        ["build", "demo", "--out", "out", "--out", "other"],
        ["check", "missing", "--drc"],
        ["check", "work", "--drc", "--fast"],
        ["check", "work"],
        ["check", "--drc"],
        ["check", "work", "work", "--lvs"],
        ["build", "demo", "--ou", "out"],
        ["build", "demo", "--out", "out", "no_such_cell"],
        ["build", "demo", "--out", "-h"],
        ["check", "work", "--dr"],
        ["frobnicate", "-h"],
        ["help", "frobnicate"],
    ],
)
def test_bad_arguments_are_refused(fake_repo, tmp_path, args):
    work = tmp_path / "work"
    work.mkdir()
    log = tmp_path / "stub.json"
    make_tool(tmp_path / "bin", "klayout", KLAYOUT)
    make_tool(tmp_path / "bin", "signoff", SIGNOFF.format(status=0))
    before = files_under(tmp_path)

    result = run_apexcml(*args, cwd=tmp_path, root=fake_repo, path=tmp_path / "bin", env={"STUB_LOG": str(log)})

    assert_refused(result, before, tmp_path)
    assert not log.exists()


def test_abbreviated_and_late_words_are_named(fake_repo, tmp_path):
    (tmp_path / "work").mkdir()

    late = run_apexcml("build", "demo", "--out", "out", "no_such_cell", cwd=tmp_path, root=fake_repo)
    abbreviated = run_apexcml("check", "work", "--dr", cwd=tmp_path, root=fake_repo)

    assert late.stderr == "apexcml: unknown cell no_such_cell (no layout/cells/no_such_cell.rb or layout/arrays/no_such_cell.rb)\n"
    assert abbreviated.stderr == "apexcml: unknown option --dr for check\n"


def test_unknown_cell_and_verb_in_the_repository(tmp_path):
    for args in (["build", "no_such_cell", "--out", "out"], ["frobnicate"]):
        result = run_apexcml(*args, cwd=tmp_path)
        assert_refused(result, [], tmp_path)
    assert not (ROOT / "out").exists()


def test_build_without_pdk_root(fake_repo, tmp_path):
    log = tmp_path / "stub.json"
    make_tool(tmp_path / "bin", "klayout", KLAYOUT)
    before = files_under(tmp_path)

    result = run_apexcml(
        "build", "demo", "--out", "out",
        cwd=tmp_path, root=fake_repo, path=tmp_path / "bin",
        env={"PDK_ROOT": None, "STUB_LOG": str(log)},
    )

    assert_refused(result, before, tmp_path)
    assert "PDK_ROOT" in result.stderr


def test_build_without_cdl(fake_repo, tmp_path):
    (fake_repo / "cells" / "demo" / "demo.cdl").unlink()
    log = tmp_path / "stub.json"
    make_tool(tmp_path / "bin", "klayout", KLAYOUT)
    before = files_under(tmp_path)

    result = run_apexcml(
        "build", "demo", "--out", "out",
        cwd=tmp_path, root=fake_repo, path=tmp_path / "bin",
        env={"PDK_ROOT": str(tmp_path), "STUB_LOG": str(log)},
    )

    assert_refused(result, before, tmp_path)
    assert not log.exists()


# help

@pytest.mark.parametrize("args", [["--help"], ["-h"], ["help"]])
def test_help_names_the_commands(tmp_path, args):
    result = run_apexcml(*args, cwd=tmp_path)

    assert result.returncode == 0
    assert result.stderr == ""
    assert result.stdout.startswith("usage: python3 -m apexcml ")
    assert "build" in result.stdout
    assert "check" in result.stdout
    assert files_under(tmp_path) == []


@pytest.mark.parametrize(
    "args, words",
    [
        (["build", "--help"], ["usage: python3 -m apexcml build ", "--out DIR", "CELL"]),
        (["help", "build"], ["usage: python3 -m apexcml build ", "--out DIR", "CELL"]),
        (["check", "--help"], ["usage: python3 -m apexcml check ", "--drc", "--lvs", "DIR"]),
    ],
)
def test_command_help_names_the_options(tmp_path, args, words):
    result = run_apexcml(*args, cwd=tmp_path)

    assert result.returncode == 0
    assert result.stderr == ""
    for word in words:
        assert word in result.stdout
    assert files_under(tmp_path) == []


# A -h that argparse reaches wins over the errors it would have found later,
# and runs no tool.
@pytest.mark.parametrize(
    "args",
    [
        ["build", "demo", "--fast", "-h"],
        ["build", "no_such_cell", "--out", "out", "-h"],
        ["check", "missing", "-h"],
    ],
)
def test_help_in_a_bad_command_line(fake_repo, tmp_path, args):
    log = tmp_path / "stub.json"
    make_tool(tmp_path / "bin", "klayout", KLAYOUT)
    make_tool(tmp_path / "bin", "signoff", SIGNOFF.format(status=0))
    before = files_under(tmp_path)

    result = run_apexcml(*args, cwd=tmp_path, root=fake_repo, path=tmp_path / "bin", env={"STUB_LOG": str(log)})

    assert result.returncode == 0
    assert result.stderr == ""
    assert result.stdout.startswith(f"usage: python3 -m apexcml {args[0]} ")
    assert files_under(tmp_path) == before


# build with a stub klayout

@pytest.mark.parametrize("inside", [False, True])
def test_build_runs_klayout_once_and_writes_cdl_and_lef(fake_repo, tmp_path, inside):
    log = tmp_path / "stub.json"
    make_tool(tmp_path / "bin", "klayout", KLAYOUT)
    cwd = fake_repo if inside else tmp_path
    out = cwd / "out"

    result = run_apexcml(
        "build", "demo", "--out", "out",
        cwd=cwd, root=fake_repo, path=tmp_path / "bin",
        env={"PDK_ROOT": str(tmp_path), "STUB_LOG": str(log)},
    )

    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    called = json.loads(log.read_text())
    assert called["cwd"] == str(fake_repo)
    assert called["args"] == [
        "-b", "-rm", "layout/kit.py", "-r", "layout/build.rb",
        "-rd", "cells=demo", "-rd", "out=" + ("out" if inside else str(out)),
    ]
    assert (out / "cdl" / "demo.cdl").read_bytes() == (CASES / "demo.cdl").read_bytes()
    assert (out / "lef" / "demo.lef").read_bytes() == (CASES / "demo.lef").read_bytes()


@pytest.mark.parametrize("args", [["demo", "--out=out"], ["--out=out", "demo"], ["--out", "out", "demo"]])
def test_build_takes_out_in_any_form_and_place(fake_repo, tmp_path, args):
    log = tmp_path / "stub.json"
    make_tool(tmp_path / "bin", "klayout", KLAYOUT)

    result = run_apexcml(
        "build", *args,
        cwd=tmp_path, root=fake_repo, path=tmp_path / "bin",
        env={"PDK_ROOT": str(tmp_path), "STUB_LOG": str(log)},
    )

    assert result.returncode == 0, result.stderr
    assert json.loads(log.read_text())["args"][-2:] == ["-rd", f"out={tmp_path / 'out'}"]
    assert (tmp_path / "out" / "lef" / "demo.lef").is_file()


def test_build_reports_klayout_failure(fake_repo, tmp_path):
    make_tool(tmp_path / "bin", "klayout", KLAYOUT)

    result = run_apexcml(
        "build", "demo", "--out", "out",
        cwd=tmp_path, root=fake_repo, path=tmp_path / "bin",
        env={"PDK_ROOT": str(tmp_path), "STUB_LOG": str(tmp_path / "stub.json"), "STUB_MODE": "fail"},
    )

    assert result.returncode != 0
    lines = result.stderr.splitlines()
    assert lines[0].startswith("apexcml: klayout exited with status 2")
    assert lines[1:] == [f"klayout line {number}" for number in range(10, 30)]
    assert not (tmp_path / "out" / "lef").exists()


@pytest.mark.parametrize("mode, words", [("nogds", "wrote no"), ("garbage", "cannot read")])
def test_build_reports_bad_klayout_output(fake_repo, tmp_path, mode, words):
    make_tool(tmp_path / "bin", "klayout", KLAYOUT)

    result = run_apexcml(
        "build", "demo", "--out", "out",
        cwd=tmp_path, root=fake_repo, path=tmp_path / "bin",
        env={"PDK_ROOT": str(tmp_path), "STUB_LOG": str(tmp_path / "stub.json"), "STUB_MODE": mode},
    )

    assert result.returncode != 0
    assert result.stderr.startswith("apexcml: ")
    assert words in result.stderr.splitlines()[0]
    assert not (tmp_path / "out" / "lef" / "demo.lef").exists()


# check with a stub signoff

@pytest.mark.parametrize(
    "flags, groups, status",
    [
        (["--drc", "--lvs"], "drc,lvs", 0),
        (["--lvs", "--drc"], "drc,lvs", 3),
        (["--drc"], "drc", 3),
        (["--lvs"], "lvs", 0),
    ],
)
def test_check_passes_signoff_through(tmp_path, flags, groups, status):
    log = tmp_path / "stub.json"
    make_tool(tmp_path / "bin", "signoff", SIGNOFF.format(status=status))
    build = tmp_path / "build"
    build.mkdir()

    result = run_apexcml("check", "build", *flags, cwd=tmp_path, path=tmp_path / "bin", env={"STUB_LOG": str(log)})

    assert result.returncode == status
    assert result.stdout == "signoff says: PASS drc\nsecond line\n"
    assert result.stderr == "signoff warns: slow run\n"
    called = json.loads(log.read_text())
    assert called["cwd"] == str(ROOT)
    assert called["args"] == ["run", "signoff/apexcml.toml", "--only", groups, "-D", f"build={build}"]


def test_check_hands_a_folder_in_the_repository_on_relative(fake_repo, tmp_path):
    log = tmp_path / "stub.json"
    make_tool(tmp_path / "bin", "signoff", SIGNOFF.format(status=0))
    (fake_repo / "build").mkdir()

    result = run_apexcml("check", "build/", "--drc", cwd=fake_repo, root=fake_repo, path=tmp_path / "bin", env={"STUB_LOG": str(log)})

    assert result.returncode == 0
    assert json.loads(log.read_text())["args"][-1] == "build=build"


def test_check_without_signoff(tmp_path):
    (tmp_path / "build").mkdir()
    (tmp_path / "bin").mkdir()

    result = run_apexcml("check", "build", "--drc", cwd=tmp_path, env={"PATH": str(tmp_path / "bin")})

    assert result.returncode != 0
    assert result.stderr == "apexcml: signoff is not on PATH\n"


def test_each_klayout_run_has_a_temporary_folder_of_its_own(fake_repo, tmp_path):
    # The kit's PCell library shares fixed file names in the temporary folder.
    log = tmp_path / "stub.json"
    make_tool(tmp_path / "bin", "klayout", KLAYOUT)
    folders = []
    for out in ("one", "two"):
        result = run_apexcml(
            "build", "demo", "--out", out,
            cwd=tmp_path, root=fake_repo, path=tmp_path / "bin",
            env={"PDK_ROOT": str(tmp_path), "STUB_LOG": str(log)},
        )
        assert result.returncode == 0, result.stderr
        folders.append(json.loads(log.read_text())["tmpdir"])
    assert all(Path(folder).name.startswith("apexcml-klayout-") for folder in folders)
    assert folders[0] != folders[1]
    assert not any(Path(folder).exists() for folder in folders)
