import re
import subprocess
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest
from conftest import LIBRARY, ROOT, library
from pool import ENVIRONMENT

import bias_rail_cases as cases
from layouts import garbage

DECK = ROOT / "decks" / "bias_rail.drc"
LINE = re.compile(r"bias_rail: (?P<path>\S+?)(?: \((?P<cell>[^)]*)\))?: (?P<status>clean|\d+ violations?|cannot check)(?P<rest>.*)")


def deck(*options):
    command = ["klayout", "-b", "-r", str(DECK)]
    for name, value in options:
        command += ["-rd", f"{name}={value}"]
    return subprocess.Popen(command, cwd=ROOT, env=ENVIRONMENT, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)


class Run:
    def __init__(self, process):
        self.stdout, self.stderr = process.communicate(timeout=300)
        self.returncode = process.returncode
        self.inputs = {}
        current = None
        for line in self.stdout.splitlines():
            match = LINE.match(line)
            if match:
                current = {"status": match["status"], "rest": match["rest"], "findings": []}
                self.inputs[Path(match["path"]).name] = current
            elif line.startswith("  ") and current is not None:
                current["findings"].append(line.strip())

    def status(self, name):
        assert name in self.inputs, f"{name} not reported:\n{self.stdout}{self.stderr}"
        return self.inputs[name]["status"]

    def findings(self, name):
        assert self.status(name).endswith(("violation", "violations")), self.stdout
        return self.inputs[name]["findings"]


# Every case is written first, then the deck runs once for each batch, because a klayout session
# takes about five seconds to start.
BATCHES = ("clean", "faulty", "groups", "unreadable", "no_input", "unknown_check", "unwritable_report")


def write_cases(built, folder):
    """Copies of the built cells with their faults: the deck's options for each batch, by name."""
    gds = built.result()
    buf, bias, array = gds / "cml_buf.gds", gds / "bias_vcs.gds", gds / "abut_array.gds"
    case = folder / "cases"
    case.mkdir()

    clean = [
        *(gds / f"{name}.gds" for name in LIBRARY),
        cases.row(array, case / "row_mirrored.gds", ["cml_buf", "bias_vcs", "cml_buf"], mirrored=True),
    ]
    faulty = [
        cases.moved(buf, case / "vcs_up_5nm.gds", "VCS", 5),
        cases.moved(buf, case / "vbb_down_10nm.gds", "VBB", -10),
        cases.widened(buf, case / "vbb_wider_5nm.gds", "VBB", 5),
        cases.cut_short(buf, case / "vcs_short_right.gds", "VCS", right=5),
        cases.cut_short(bias, case / "vbb_short_left.gds", "VBB", left=480),
        cases.unlabelled(buf, case / "no_vcs_label.gds", "VCS"),
        cases.unlabelled(bias, case / "no_vbb_label.gds", "VBB"),
        cases.unlabelled(array, case / "array_no_vcs_t.gds", "VCS_T"),
        cases.row(array, case / "row_mirrored_labels_upright.gds", ["cml_buf", "bias_vcs"], mirrored=True, label_upright=True),
        cases.vbb_on_vee(buf, case / "vbb_on_vee.gds"),
        cases.unlabelled(buf, case / "no_vcc_label.gds", "VCC", metals=(cases.METAL1, cases.METAL2, cases.TOPMETAL1)),
        cases.bare(case / "bare.gds"),
        cases.bridged(buf, case / "vcs_to_vbb.gds"),
        cases.labelled(buf, case / "vcs_label_on_vbb.gds", "VCS", "VBB"),
        cases.row(array, case / "row_mixed.gds", ["cml_buf", "bias_vcs", "cml_buf"], flipped=(2,)),
        cases.row(array, case / "row_lifted.gds", ["cml_buf", "bias_vcs", "cml_buf"], lifted=(1,)),
    ]
    for kind in ("VCS", "VBB"):
        for supply in ("VCC", "VEE"):
            faulty.append(cases.joined(buf, case / f"{kind.lower()}_to_{supply.lower()}.gds", kind, supply))
    groups = [
        array,
        cases.row(array, case / "group_16_clients.gds", ["cml_buf"] * 8 + ["bias_vcs"] + ["cml_buf"] * 8),
        cases.row(array, case / "group_17_clients.gds", ["cml_buf"] * 9 + ["bias_vcs"] + ["cml_buf"] * 8),
        cases.row(array, case / "group_no_bias.gds", ["cml_buf"] * 3),
        cases.row(array, case / "group_two_bias.gds", ["cml_buf", "bias_vcs", "cml_buf", "bias_vcs"]),
        buf,
    ]
    unreadable = [
        case / "missing.gds",
        garbage(case / "random.gds"),
        cases.truncated(buf, case / "truncated.gds"),
        cases.no_cells(case / "no_cells.gds"),
        cases.without_boundary(buf, case / "no_boundary.gds"),
        cases.taller(buf, case / "taller_5nm.gds"),
        cases.with_second_top(buf, case / "two_tops.gds"),
        case / "garbled.gds",
    ]
    unreadable[-1].write_bytes(buf.read_bytes()[:64] + garbage(case / "tail.bin").read_bytes())

    def joined(paths):
        return ",".join(str(path) for path in paths)

    return {
        "clean": [("input", joined(clean)), ("report", folder / "clean.lyrdb")],
        "faulty": [("input", joined(faulty)), ("report", folder / "faulty.lyrdb")],
        "groups": [("input", joined(groups)), ("checks", "groups"), ("report", folder / "groups.lyrdb")],
        "unreadable": [("input", joined(unreadable))],
        "no_input": [],
        "unknown_check": [("input", buf), ("checks", "template,shorts")],
        "unwritable_report": [("input", buf), ("report", folder / "no_such_folder" / "cml_buf.lyrdb")],
    }


def check(written, name):
    return Run(deck(*written.result()[name]))


def start_runs(jobs, tmp_path_factory):
    folder = tmp_path_factory.mktemp("bias_rail")
    built = library(jobs, tmp_path_factory)
    written = jobs.submit(write_cases, built, folder, after=built)
    started = {name: jobs.submit(check, written, name, after=written) for name in BATCHES}
    started["folder"] = folder
    return started


def test_library_is_complete():
    assert {"cml_buf", "bias_vcs", "abut_array"} <= set(LIBRARY)


@pytest.mark.parametrize("name", [f"{name}.gds" for name in LIBRARY] + ["row_mirrored.gds"])
def test_drawn_cells_and_rows_pass(runs, name):
    assert runs["clean"].status(name) == "clean", runs["clean"].inputs[name]["findings"]


def test_clean_batch_exits_zero_and_counts_its_tracks(runs):
    run = runs["clean"]
    assert run.returncode == 0, run.stdout + run.stderr
    assert "1 row, 1 segment, 2 tracks" in run.inputs["cml_buf.gds"]["rest"]
    assert "3 rows, 3 segments, 6 tracks" in run.inputs["abut_array.gds"]["rest"]
    count = len(LIBRARY) + 1
    assert run.stdout.splitlines()[-1] == f"bias_rail: {count} inputs, {count} clean, 0 with violations, 0 not checked"


@pytest.mark.parametrize("name, kind", [("vcs_up_5nm.gds", "VCS"), ("vbb_down_10nm.gds", "VBB")])
def test_track_moved_by_one_grid_step_fails(runs, name, kind):
    findings = runs["faulty"].findings(name)
    assert any(line.startswith(f"1 height: {kind} track does not fill") for line in findings), findings
    assert any(line.startswith(f"1 height: Metal3 joins the {kind} track outside") for line in findings), findings


def test_track_one_step_wider_fails(runs):
    findings = runs["faulty"].findings("vbb_wider_5nm.gds")
    assert findings == ["1 height: Metal3 joins the VBB track outside y 29.45 to 30.25 (x 0 to 18.24, y 30.25 to 30.255)"]


@pytest.mark.parametrize("name, expected", [
    ("vcs_short_right.gds", "2 span: VCS track is open from x 18.235 to 18.24"),
    ("vbb_short_left.gds", "2 span: VBB track is open from x 0 to 0.48"),
])
def test_track_cut_short_fails(runs, name, expected):
    assert [line.split(" (")[0] for line in runs["faulty"].findings(name)] == [expected]


@pytest.mark.parametrize("name, expected", [
    ("no_vcs_label.gds", "3 label: VCS track has no VCS label"),
    ("no_vbb_label.gds", "3 label: VBB track has no VBB label"),
    ("array_no_vcs_t.gds", "3 label: VCS track has no VCS label"),
])
def test_missing_label_fails(runs, name, expected):
    assert [line.split(" (")[0] for line in runs["faulty"].findings(name)] == [expected]


def test_label_on_the_wrong_track_fails(runs):
    findings = [line.split(" (")[0] for line in runs["faulty"].findings("vcs_label_on_vbb.gds")]
    assert sorted(findings) == sorted([
        "3 label: label VCS on the VBB track",
        "3 label: VBB track carries several names",
        "3 label: label VCS names more than one track",
        "3 label: label VCS names more than one track",
    ])


def test_cells_out_of_their_row_fail(runs):
    mixed = [line.split(" (")[0] for line in runs["faulty"].findings("row_mixed.gds")]
    assert "placement: row 0 mixes upright and mirrored cells" in mixed
    assert "3 label: VCS track has no VCS label" in mixed
    lifted = [line.split(" (")[0] for line in runs["faulty"].findings("row_lifted.gds")]
    assert "placement: bias_vcs does not fill one row of the block" in lifted


def test_labels_follow_the_row_orientation(runs):
    findings = [line.split(" (")[0] for line in runs["faulty"].findings("row_mirrored_labels_upright.gds")]
    assert sorted(findings) == sorted([
        "3 label: label VCS_A is on no bias track",
        "3 label: label VBB_A is on no bias track",
        "3 label: VCS track has no VCS label",
        "3 label: VBB track has no VBB label",
    ])


@pytest.mark.parametrize("kind", ["VCS", "VBB"])
@pytest.mark.parametrize("supply", ["VCC", "VEE"])
def test_track_joined_to_a_supply_fails(runs, kind, supply):
    findings = runs["faulty"].findings(f"{kind.lower()}_to_{supply.lower()}.gds")
    assert len(findings) == 1, findings
    assert findings[0].startswith(f"4 short: {kind} track is joined to {supply}"), findings


def test_bias_tracks_joined_together_fail(runs):
    assert [line.split(" (")[0] for line in runs["faulty"].findings("vcs_to_vbb.gds")] == ["4 short: VCS and VBB tracks are joined"]


# Stand-in for the planted fault "VBB tied onto VEE" until ecl_nor4 and its patch exist
def test_vbb_strapped_to_vee_fails(runs):
    findings = runs["faulty"].findings("vbb_on_vee.gds")
    assert len(findings) == 1, findings
    assert findings[0].startswith("4 short: VBB track is joined to VEE"), findings


def test_missing_supply_label_fails(runs):
    assert [line.split(" (")[0] for line in runs["faulty"].findings("no_vcc_label.gds")] == ["4 supply: no VCC label on metal"]


def test_empty_cell_fails_every_rule(runs):
    findings = [line.split(" (")[0] for line in runs["faulty"].findings("bare.gds")]
    assert sorted(findings) == sorted([
        "1 height: no VCS track at y 6.92 to 7.72",
        "1 height: no VBB track at y 29.45 to 30.25",
        "3 label: VCS track has no VCS label",
        "3 label: VBB track has no VBB label",
        "4 supply: no VCC label on metal",
        "4 supply: no VEE label on metal",
        "4 supply: no Metal1 VEE rail under bare",
        "4 supply: no Metal1 VCC rail under bare",
    ])


def test_faulty_batch_exits_one_and_reports_every_finding(runs):
    run = runs["faulty"]
    assert run.returncode == 1, run.stdout + run.stderr
    assert all(entry["status"] != "clean" for entry in run.inputs.values())
    assert len(run.inputs) == 20
    items = ElementTree.parse(runs["folder"] / "faulty.lyrdb").getroot().findall("./items/item")
    assert len(items) == sum(len(entry["findings"]) for entry in run.inputs.values())


def test_one_bias_vcs_and_sixteen_clients_pass(runs):
    assert runs["groups"].status("group_16_clients.gds") == "clean"


@pytest.mark.parametrize("name, expected", [
    ("group_17_clients.gds", "S1 group: VCS track (VCS_A) holds 17 clients, more than 16"),
    ("group_no_bias.gds", "S1 group: VCS track (VCS_A) holds 0 bias_vcs, not exactly one"),
    ("group_two_bias.gds", "S1 group: VCS track (VCS_A) holds 2 bias_vcs, not exactly one"),
])
def test_bias_group_rule_fails(runs, name, expected):
    assert [line.split(" (x")[0] for line in runs["groups"].findings(name)] == [expected]


def test_abutment_array_breaks_the_bias_group_rule(runs):
    findings = [line.split(" (x")[0] for line in runs["groups"].findings("abut_array.gds")]
    # the middle row holds 20 bias_vcs and 81 logic cells on one VCS track, each outer row
    # 2 bias_vcs and 8 logic cells
    expected = [
        "S1 group: VCS track (VCS_B) holds 2 bias_vcs, not exactly one",
        "S1 group: VCS track (VCS_M) holds 20 bias_vcs, not exactly one",
        "S1 group: VCS track (VCS_M) holds 81 clients, more than 16",
        "S1 group: VCS track (VCS_T) holds 2 bias_vcs, not exactly one",
    ]
    assert sorted(findings) == sorted(expected)


def test_group_check_refuses_a_single_cell(runs):
    run = runs["groups"]
    assert run.status("cml_buf.gds") == "cannot check"
    assert "needs a block" in run.inputs["cml_buf.gds"]["rest"]
    assert run.returncode == 2


@pytest.mark.parametrize("name, message", [
    ("missing.gds", "no such file"),
    ("random.gds", "not a GDS file"),
    ("truncated.gds", "unreadable GDS"),
    ("no_cells.gds", "no top cell"),
    ("no_boundary.gds", "no prBoundary (189/4) in cml_buf"),
    ("taller_5nm.gds", "height 48.305 um is not a whole number of 48.3 um rows"),
    ("two_tops.gds", "several top cells"),
    ("garbled.gds", "unreadable GDS"),
])
def test_unreadable_input_is_not_checked(runs, name, message):
    run = runs["unreadable"]
    assert run.status(name) == "cannot check"
    assert message in run.inputs[name]["rest"]


def test_unreadable_inputs_exit_two(runs):
    run = runs["unreadable"]
    assert run.returncode == 2
    assert run.stdout.splitlines()[-1] == "bias_rail: 8 inputs, 0 clean, 0 with violations, 8 not checked"


def test_no_input_fails(runs):
    run = runs["no_input"]
    assert run.returncode == 2
    assert "no input given" in run.stderr


def test_unknown_check_fails(runs):
    run = runs["unknown_check"]
    assert run.returncode == 2
    assert "unknown check shorts" in run.stderr


def test_unwritable_report_fails(runs):
    run = runs["unwritable_report"]
    assert run.status("cml_buf.gds") == "clean"
    assert "cannot write the report" in run.stdout
    assert run.returncode == 2
