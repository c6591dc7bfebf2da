import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

for path in (ROOT, CASES):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))


def files_under(folder):
    return sorted(str(path.relative_to(folder)) for path in Path(folder).rglob("*"))


# recorded char sessions, a figure edited or left out

def with_line(name, value, text):
    lines = [f"char.{name} = {value}" if line.startswith(f"char.{name} = ") else line for line in text.splitlines()]
    return "\n".join(lines) + "\n"


def without(name, text):
    return "\n".join(line for line in text.splitlines() if not line.startswith(f"char.{name} = ")) + "\n"


def unequal_states(text, small, large, supply):
    """Two DC states with different swing, tail and supply figures, the smaller named first."""
    for key, (low, high) in (("swing_mv", ("340.5", "380.25")), ("tail_ma", ("1.9", "2.1")), ("supply_ma", supply)):
        text = with_line(f"dc.{small}.{key}", low, with_line(f"dc.{large}.{key}", high, text))
    return text


def check_unequal_states(data, supply):
    assert (data["swing_min_mv"], data["swing_max_mv"]) == (340.5, 380.25)
    assert (data["tail_min_ma"], data["tail_max_ma"]) == (1.9, 2.1)
    assert data["supply_ma"] == float(supply[1])


def make_tool(folder, name, body):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / name
    path.write_text(f"#!{sys.executable}\n{body}")
    path.chmod(0o755)
    return path


def run_apexcml(*args, cwd, root=ROOT, path=None, env=None):
    environment = dict(os.environ)
    environment["PYTHONPATH"] = str(root)
    # A byte-code cache in the copied package would count as a written file.
    environment["PYTHONDONTWRITEBYTECODE"] = "1"
    if path is not None:
        environment["PATH"] = os.pathsep.join([str(path), environment.get("PATH", "")])
    environment.update(env or {})
    for name, value in list(environment.items()):
        if value is None:
            del environment[name]
    return subprocess.run(
        [sys.executable, "-m", "apexcml", *args],
        cwd=cwd,
        env=environment,
        capture_output=True,
        text=True,
        timeout=60,
    )


@pytest.fixture
def fake_repo(tmp_path):
    """A copy of the package with one known cell, demo, and its CDL."""
    repo = tmp_path / "repo"
    shutil.copytree(ROOT / "apexcml", repo / "apexcml", ignore=shutil.ignore_patterns("__pycache__"))
    (repo / "layout" / "cells").mkdir(parents=True)
    for name in ("kit.py", "build.rb", "cells/demo.rb"):
        (repo / "layout" / name).write_text("")
    (repo / "cells" / "demo").mkdir(parents=True)
    shutil.copyfile(CASES / "demo.cdl", repo / "cells" / "demo" / "demo.cdl")
    return repo
