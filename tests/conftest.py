import os
import shutil
import subprocess
import sys
from concurrent.futures import Future
from pathlib import Path

import pytest
from pool import ENVIRONMENT, Jobs, Pool

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

for path in (ROOT, CASES):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

# every cell and array the macros draw, so that a new cell is checked from its first commit
LIBRARY = sorted(path.stem for folder in ("cells", "arrays") for path in (ROOT / "layout" / folder).glob("*.rb"))


# A module with slow runs defines start_runs(jobs, tmp_path_factory), which queues them and returns
# them by name, and its tests take the runs fixture. We queue every such module before the first test,
# in the order the modules will run, so both cores stay busy while pytest works through the quick tests.
# Folders are made here, in pytest's own thread, because tmp_path_factory is not thread-safe.
class Ahead:
    def __init__(self):
        self.started = {}

    def start(self, jobs, module, tmp_path_factory):
        try:
            self.started[module.__name__] = module.start_runs(jobs, tmp_path_factory)
        except Exception as error:
            self.started[module.__name__] = error

    def results(self, name):
        started = self.started[name]
        if isinstance(started, Exception):
            raise started
        return {key: value.result() if isinstance(value, Future) else value for key, value in started.items()}


@pytest.fixture(scope="session", autouse=True)
def ahead(request, tmp_path_factory):
    pool = Pool(workers=len(os.sched_getaffinity(0)))
    started = Ahead()
    modules = dict.fromkeys(item.module for item in request.session.items if isinstance(item, pytest.Function))
    for rank, module in enumerate(modules):
        if hasattr(module, "start_runs"):
            started.start(Jobs(pool, rank), module, tmp_path_factory)
    yield started
    pool.close()


@pytest.fixture(scope="module")
def runs(request, ahead):
    return ahead.results(request.module.__name__)


def build_library(folder):
    """Every cell and array of the library, built in one klayout session: the gds folder."""
    environment = dict(ENVIRONMENT, PDK_ROOT=ENVIRONMENT.get("PDK_ROOT", "/opt/pdk"), TMPDIR=str(folder))
    build = subprocess.run(
        ["klayout", "-b", "-rm", "layout/kit.py", "-r", "layout/build.rb",
         "-rd", f"cells={','.join(LIBRARY)}", "-rd", f"out={folder}"],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300,
    )
    assert build.returncode == 0, build.stdout + build.stderr
    return folder / "gds"


def library(jobs, tmp_path_factory):
    return jobs.shared("library", lambda: jobs.submit(build_library, tmp_path_factory.mktemp("library")))


def files_under(folder):
    return sorted(str(path.relative_to(folder)) for path in Path(folder).rglob("*"))


# recorded char sessions, a figure edited or left out

def with_line(name, value, text):
    lines = [f"char.{name} = {value}" if line.startswith(f"char.{name} = ") else line for line in text.splitlines()]
    return "\n".join(lines) + "\n"


def without(name, text):
    return "\n".join(line for line in text.splitlines() if not line.startswith(f"char.{name} = ")) + "\n"


def unequal_states(text, small, large, supply, tail=("1.9", "2.1")):
    """Two DC states with different swing, tail and supply figures, the smaller named first."""
    for key, (low, high) in (("swing_mv", ("340.5", "380.25")), ("tail_ma", tail), ("supply_ma", supply)):
        text = with_line(f"dc.{small}.{key}", low, with_line(f"dc.{large}.{key}", high, text))
    return text


def check_unequal_states(data, supply, tail=("1.9", "2.1")):
    assert (data["swing_min_mv"], data["swing_max_mv"]) == (340.5, 380.25)
    assert (data["tail_min_ma"], data["tail_max_ma"]) == tuple(float(value) for value in tail)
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
