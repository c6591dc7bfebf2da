import importlib.util

import pytest
from conftest import CASES, ROOT

from apexcml import Error

spec = importlib.util.spec_from_file_location("wiring", ROOT / "benches" / "study" / "wiring.py")
wiring = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wiring)

TINY = (CASES / "wiring_tiny.spice").read_text()


def figures(text, nets):
    capacitors, known = wiring.parse(text)
    return wiring.totals(capacitors, known, nets)


def test_hand_sums_of_the_tiny_netlist():
    # Q: VEE 1.5 + 0.25 and VCC 0.5 to ground; Q_N 0.75 + 0.25 and A 0.4 coupling; Cw6 lies inside Q
    # Q_N: VCS 0.2 to ground, Q 1.0 coupling
    found = figures(TINY, ["Q", "Q_N", "ce"])
    assert found["Q"]["ground"] == pytest.approx(2.25e-15)
    assert found["Q"]["coupling"] == pytest.approx(1.4e-15)
    assert found["Q"]["partners"] == pytest.approx({"Q_N": 1.0e-15, "A": 0.4e-15})
    assert found["Q_N"]["ground"] == pytest.approx(0.2e-15)
    assert found["Q_N"]["coupling"] == pytest.approx(1.0e-15)
    assert found["ce"]["ground"] == 0
    assert found["ce"]["coupling"] == pytest.approx(1.0e-15)


def test_the_report_prints_the_hand_sums():
    lines = wiring.report(figures(TINY, ["Q"]))
    assert lines[1].split()[:4] == ["Q", "2.25", "1.40", "3.65"]
    assert lines[1].endswith("Q_N 1.00, A 0.40")


@pytest.mark.parametrize("a_ff, q_n_ff, first", [(0.4, 0.1, "A"), (0.1, 0.4, "Q_N")])
def test_largest_coupling_comes_first_in_both_orders(a_ff, q_n_ff, first):
    text = f"Cw0 Q A {a_ff}f\nCw1 Q Q_N {q_n_ff}f\nCw2 Q B 0.05f\n"
    partners = figures(text, ["Q"])["Q"]["partners"]
    assert [name for name, _ in wiring.largest(partners, 2)] == [first, "Q_N" if first == "A" else "A"]


def test_a_net_the_netlist_lacks_fails():
    with pytest.raises(Error, match="no net CK2"):
        figures(TINY, ["Q", "CK2"])


@pytest.mark.parametrize("line, message", [
    ("Cw9 Q VEE abc", "not a capacitance"),
    ("Cw9 Q VEE 1.0e-15x", "not a capacitance"),
    ("Cw9 Q VEE", "has no value"),
    ("Cw9 Q VEE -1e-15", "negative"),
])
def test_a_garbled_capacitor_fails(line, message):
    with pytest.raises(Error, match=message):
        wiring.parse(TINY + line + "\n")


def test_a_continuation_first_fails():
    with pytest.raises(Error, match="nothing to continue"):
        wiring.parse("+ 1e-15\n" + TINY)


def test_the_command_fails_on_a_missing_file(tmp_path, capsys):
    with pytest.raises(SystemExit, match="cannot read"):
        wiring.main([str(tmp_path / "absent.spice")])
    wiring.main([str(CASES / "wiring_tiny.spice"), "--net", "Q_N"])
    assert capsys.readouterr().out.splitlines()[1].split()[:4] == ["Q_N", "0.20", "1.00", "1.20"]
