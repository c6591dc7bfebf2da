import re

import pytest
from conftest import CASES, ROOT

import decks
from decks import MODELS, errors, parameters, run

DECK = ROOT / "benches" / "dc_bias_vcs.sp"

# Looser than the shared pattern, so the .meas results, which pad the "=" and may end in an at= field,
# are read too and count in the checks that a figure is missing.
FIGURE = re.compile(r"^(\w+)\s*=\s*(-?[0-9.]+(?:e[-+]?[0-9]+)?)", re.IGNORECASE | re.MULTILINE)

# Offsets of the stand-in's inner nets. In A the worst Vce is Q1 and the worst
# reverse Vbe Q3, in B they are Q4 and Q1. The stand-in's inner nets move with
# its own VCS in both directions, so the loaded copy (lower VCS) is the worse one
# for some devices and the idle copy for the others.
CASE_A = dict(rout=6, fcol_v=2.7, drive_v=2.2, sink_v=-0.05, sense_v=-0.45, delta_v=0.1)
CASE_B = dict(rout=100, fcol_v=2.0, drive_v=1.85, sink_v=-1.0, sense_v=-0.5, delta_v=0.1)

# 100 uA into 4 ohm moves VCS by 0.4 mV, inside the 0.5 mV settling band, so the
# settling measure finds no crossing.
CASE_STILL = dict(CASE_A, rout=4)


def nets(case, vcs):
    """Net voltages of the stand-in at a given VCS."""
    return dict(
        vcs=vcs,
        fcol=case["fcol_v"],
        drive=case["drive_v"],
        sink=vcs + case["sink_v"],
        sense=vcs + case["sense_v"],
        delta=case["delta_v"],
    )


def device_figures(n):
    return {
        "vce_q1_v": n["fcol"] - n["vcs"],
        "vce_q2_v": n["sink"],
        "vce_q3_v": n["sense"] - n["delta"],
        "vce_q4_v": n["drive"] - n["sink"],
        "vbe_rev_q1_v": n["vcs"] - n["drive"],
        "vbe_rev_q2_v": -n["sense"],
        "vbe_rev_q3_v": n["delta"] - n["sense"],
        "vbe_rev_q4_v": n["sink"] - n["drive"],
    }


def start(jobs, folder, case, standin=None, late=""):
    """Queues ngspice on the deck with the stand-in cell, as signoff would run it at tt."""
    title, body = DECK.read_text().split("\n", 1)
    body, tail = body.rsplit(".end", 1)
    header = [title, *MODELS, ".temp 27", ".param vdd=3.3", parameters(case)]
    cell = standin if standin is not None else (CASES / "bias_vcs_standin.sp").read_text()
    return jobs.submit(run, folder, "\n".join(header) + "\n" + cell + body + late + ".end" + tail, 300)


def start_runs(jobs, tmp_path_factory):
    top = tmp_path_factory.mktemp("dc_bias_vcs")
    standin = (CASES / "bias_vcs_standin.sp").read_text()
    return {
        "a": start(jobs, top / "a", CASE_A),
        "b": start(jobs, top / "b", CASE_B, late=".param stress_ramp_ns=1\n"),
        "op_only": start(jobs, top / "op_only", CASE_A, late=".param op_only=1\n"),
        "still": start(jobs, top / "still", CASE_STILL),
        "no_sink": start(jobs, top / "no_sink", CASE_A, standin=standin.replace("Bsink sink ", "Bsink pull ")),
    }


def figures(log):
    return decks.figures(log, FIGURE)


@pytest.mark.parametrize("name, case, vce_worst, rev_worst", [
    ("a", CASE_A, "vce_q1_v", "vbe_rev_q3_v"),
    ("b", CASE_B, "vce_q4_v", "vbe_rev_q1_v"),
])
def test_each_device_takes_the_worse_copy(runs, name, case, vce_worst, rev_worst):
    status, log = runs[name]
    assert status == 0 and not errors(log), log[-2000:]
    printed = figures(log)
    loaded = printed["vcs_v"]
    idle = loaded + printed["vcs_shift_mv"] / 1000
    at_loaded = device_figures(nets(case, loaded))
    at_idle = device_figures(nets(case, idle))

    tolerance = 3e-5
    orders = set()
    for figure in at_loaded:
        assert abs(at_loaded[figure] - at_idle[figure]) > 10 * tolerance, figure
        orders.add(at_loaded[figure] > at_idle[figure])
        expected = max(at_loaded[figure], at_idle[figure])
        assert printed[figure] == pytest.approx(expected, abs=tolerance), figure
    assert orders == {True, False}

    vce = {key: printed[key] for key in printed if re.fullmatch(r"vce_q\d_v", key)}
    rev = {key: printed[key] for key in printed if re.fullmatch(r"vbe_rev_q\d_v", key)}
    assert len(vce) == 4 and len(rev) == 4
    assert max(vce, key=vce.get) == vce_worst
    assert max(rev, key=rev.get) == rev_worst
    assert printed["vce_max_v"] == vce[vce_worst]
    assert printed["vbe_rev_max_v"] == rev[rev_worst]


def test_stress_ramp_only_when_asked(runs):
    plain = figures(runs["a"][1])
    stressed = figures(runs["b"][1])
    assert not any(name.startswith("stress_") for name in plain)
    assert "stress_vce_max_v" in stressed and "stress_settle_ns" in stressed
    assert "startup_vce_max_v" in plain and "startup_slow_vce_max_v" in plain


def test_op_only_stops_after_the_operating_point(runs):
    status, log = runs["op_only"]
    assert status == 0 and not errors(log), log[-2000:]
    short = figures(log)
    whole = figures(runs["a"][1])
    assert short["unit_ma"] == whole["unit_ma"] and short["vce_max_v"] == whole["vce_max_v"]
    assert not any(name.startswith(("zout_", "step_", "startup_", "stress_")) for name in short)
    assert {"zout_dc_ohm", "step_settle_ns", "startup_vce_max_v"} <= set(whole)


def test_step_inside_the_settling_band_fails(runs):
    status, log = runs["still"]
    assert any("step_settled_s" in line for line in errors(log)), log[-2000:]
    assert "step_settle_ns" not in figures(log)


def test_cell_without_the_schematic_net_fails(runs):
    status, log = runs["no_sink"]
    assert status != 0 or errors(log), log[-2000:]
    assert "vce_max_v" not in figures(log)
